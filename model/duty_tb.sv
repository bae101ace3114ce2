// duty-cycled enable through the model: two 500 us frames, each with a receive
// slot at 5 uA and a transmit slot at 50 uA, the rail disabled between them

`timescale 1ns / 1ps

module duty_tb #(
    parameter real VDD = 3.3,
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
    real charge = 0.0, lowest = 1e9, highest = -1e9, latest = 0.0;
    real settle_start;

    rail #(.VCLK_FULL(VCLK_FULL), .ROUT(ROUT), .COUPLING(COUPLING), .VD(VD), .CTOT(CTOT),
           .ISENSE(ISENSE), .RATIO(RATIO), .V_RELEASE(V_RELEASE), .T_ARM(T_ARM), .V_TRIP(V_TRIP),
           .VCLK_ARMED(VCLK_ARMED), .TAU_LOOP(TAU_LOOP), .TAU_DROP(TAU_DROP), .T_RECOVER(T_RECOVER), .KP(KP), .KI(KI),
           .IDD_GAIN(IDD_GAIN), .IDD_PER_VOLT(IDD_PER_VOLT))
        dut (.vdd, .vss, .en, .clk, .refn, .iload, .vout);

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
