// duty-cycled enable through the model: two 500 us frames, each with a receive
// slot at 5 uA and a transmit slot at 50 uA, the rail disabled between them

`timescale 1ns / 1ps

module duty_tb #(
    parameter real VDD = 3.3
);

    real vdd = VDD, vss = 0.0, refn = VDD - 1.25, iload = 0.0, vout;
    logic en = 0, clk = 0;
    real charge = 0.0, lowest = 1e9, highest = -1e9;
    real settle_start;

    rail dut (.vdd, .vss, .en, .clk, .refn, .iload, .vout);

    always #25 clk = !clk;

    // supply charge, the highest VOUT - VDD of each slot, start-up included, and the
    // lowest once the slot has had 10 us to start
    always #1 begin
        charge = charge + dut.idd * 1e-9;
        if (en && vout - vdd > highest) highest = vout - vdd;
        if (en && $realtime >= settle_start + 10000.0 && vout - vdd < lowest) lowest = vout - vdd;
    end

    task automatic slot(input real load, input real length);
        settle_start = $realtime;
        iload = load;
        en = 1;
        #(length);
        en = 0;
    endtask

    initial begin
        repeat (2) begin
            slot(5e-6, 150000.0);
            #150000;
            slot(50e-6, 150000.0);
            iload = 0.0;
            #50000;
        end
        $display("duty_idd_avg_ua = %e", charge / 1e-3 * 1e6);
        $display("duty_lowest_v = %e", lowest);
        $display("duty_highest_v = %e", highest);
        $finish;
    end

endmodule
