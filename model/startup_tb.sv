// start-up of the model at 50 uA, as the transistor bench runs it; writes VOUT - VDD

`timescale 1ns / 1ps

module startup_tb #(
    parameter real VDD = 3.3,
    parameter real STOP = 6e-6,
    parameter real VCLK_FULL = 3.3,
    parameter real ROUT = 6.0e3,
    parameter real COUPLING = 0.95,
    parameter real VD = 0.5,
    parameter real CTOT = 50e-12,
    parameter real ISENSE = 22e-6,
    parameter real RATIO = 2.0,
    parameter real V_RELEASE = 1.5,
    parameter real T_ARM = 1.5e-6,
    parameter real V_TRIP = 2.85,
    parameter real VCLK_ARMED = 2.1,
    parameter real TAU_LOOP = 100e-9,
    parameter real TAU_DROP = 1.3e-6,
    parameter real T_RECOVER = 100e-9,
    parameter real KP = 0.7,
    parameter real KI = 1.7e6,
    parameter real IDD_GAIN = 3.0,
    parameter real IDD_PER_VOLT = 50e-6
);

    real vdd = VDD, vss = 0.0, refn = VDD - 1.25, iload = 0.0, vout;
    logic en = 0, clk = 0;
    integer out;

    rail #(.VCLK_FULL(VCLK_FULL), .ROUT(ROUT), .COUPLING(COUPLING), .VD(VD), .CTOT(CTOT),
           .ISENSE(ISENSE), .RATIO(RATIO), .V_RELEASE(V_RELEASE), .T_ARM(T_ARM), .V_TRIP(V_TRIP),
           .VCLK_ARMED(VCLK_ARMED), .TAU_LOOP(TAU_LOOP), .TAU_DROP(TAU_DROP), .T_RECOVER(T_RECOVER), .KP(KP), .KI(KI),
           .IDD_GAIN(IDD_GAIN), .IDD_PER_VOLT(IDD_PER_VOLT))
        dut (.vdd, .vss, .en, .clk, .refn, .iload, .vout);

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
