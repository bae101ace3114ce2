// start-up of the model at 50 uA, as the transistor bench runs it; writes VOUT - VDD

`timescale 1ns / 1ps

module startup_tb #(
    parameter real VDD = 3.3,
    parameter real STOP = 6e-6
);

    real vdd = VDD, vss = 0.0, refn = VDD - 1.25, iload = 0.0, vout;
    logic en = 0, clk = 0;
    integer out;

    rail dut (.vdd, .vss, .en, .clk, .refn, .iload, .vout);

    always #25 clk = !clk;

    // enable at 0.2 us, load ramped to 50 uA over the next 0.1 us
    initial begin
        #200 en = 1;
        repeat (100) begin
            #1 iload = iload + 0.5e-6;
        end
    end

    initial begin
        out = $fopen("model_startup.txt", "w");
        $fdisplay(out, "time vdiff");
        forever begin
            #1 $fdisplay(out, "%e %e", $realtime * 1e-9, vout - vdd);
        end
    end

    initial begin
        #(STOP * 1e9);
        $fclose(out);
        $finish;
    end

endmodule
