// self-checking testbench of the model: enable, start-up, load step, disable

`timescale 1ns / 1ps

module rail_tb;

    real vdd = 3.3, vss = 0.0, refn = 3.3 - 1.25, iload = 0.0, vout;
    logic en = 0, clk = 0;
    integer failures = 0;
    real entered = -1.0, lowest, highest, vdiff;

    rail dut (.vdd, .vss, .en, .clk, .refn, .iload, .vout);

    always #25 clk = !clk;

    task automatic check(input string what, input real value, input real low, input real high);
        if (value != value || value > 1e30 || value < -1e30) begin
            $display("FAIL %s: %g is not a number", what, value);
            failures++;
        end else if (value < low || value > high) begin
            $display("FAIL %s: %g outside %g to %g", what, value, low, high);
            failures++;
        end else
            $display("pass %s: %g", what, value);
    endtask

    // every nanosecond: no NaN or infinity, and the first entry into 2.2 to 2.8 V
    always #1 begin
        vdiff = vout - vdd;
        if (vdiff != vdiff || vdiff > 1e30 || vdiff < -1e30) begin
            $display("FAIL VOUT is not a number at %t", $realtime);
            failures++;
            $finish;
        end
        if (en && entered < 0.0 && vdiff > 2.2 && vdiff < 2.8) entered = $realtime;
    end

    task automatic ramp_load(input real to);
        real from = iload;
        for (int k = 1; k <= 100; k++) #1 iload = from + (to - from) * k / 100.0;
    endtask

    task automatic extremes(input real duration);
        lowest = vout - vdd;
        highest = lowest;
        repeat (int'(duration)) begin
            #1;
            if (vout - vdd < lowest) lowest = vout - vdd;
            if (vout - vdd > highest) highest = vout - vdd;
        end
    endtask

    initial begin
        // disabled: VOUT sits a switch drop below VDD
        #1000 check("VOUT - VDD disabled", vout - vdd, -1.0, 0.0);

        // start-up at 50 uA: from below, with no overshoot out of the window
        en = 1;
        ramp_load(50e-6);
        extremes(14900);
        check("highest VOUT - VDD in the start-up at 50 uA", highest, 2.45, 2.8);
        check("VOUT - VDD 15 us after enable at 50 uA", vout - vdd, 2.45, 2.55);
        check("enable to the 2.2 to 2.8 V window (us)", (entered - 1000.0) * 1e-3, 0.05, 10.0);

        // load step from 5 to 50 uA and back, 100 ns edges
        ramp_load(5e-6);
        #10000 check("VOUT - VDD at 5 uA", vout - vdd, 2.45, 2.55);
        ramp_load(50e-6);
        extremes(3000);
        check("lowest VOUT - VDD after the step to 50 uA", lowest, 2.2, 2.55);
        check("VOUT - VDD 3 us after the step to 50 uA", vout - vdd, 2.47, 2.53);
        #7000 ramp_load(5e-6);
        extremes(3000);
        check("highest VOUT - VDD after the step to 5 uA", highest, 2.45, 2.8);
        check("VOUT - VDD 3 us after the step to 5 uA", vout - vdd, 2.47, 2.53);

        // disable: the pump stops and the load discharges VOUT
        #7000 en = 0;
        #30000 check("VOUT - VDD 30 us after disable at 5 uA", vout - vdd, vss - vdd, 0.0);

        if (failures == 0) $display("PASS model testbench");
        else $display("FAIL model testbench: %0d checks failed", failures);
        $finish;
    end

endmodule
