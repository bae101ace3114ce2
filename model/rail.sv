// real-number model of the boost rail
//
//   Ctot dVOUT/dt = max(0, VDD + 2 a Vclk - VD - VOUT) / Rout - Iload - Isense
//
// The pump's switches conduct one way, so the source term never goes negative, and it
// never exceeds what the first switches pass, CHARGE_GAIN (Vclk - VCLK_ON).
// Vclk = VDD - GNDCP is the clock amplitude. The pass device holds it, and its Miller
// branch (Rz in series with Cc, from GATE to GNDCP) sets how it moves:
//
//   Vclk = Vc + TZ r,  dVc/dt = r
//
// where r is the current into GATE over the Miller capacitance: the hold-on's while the
// amplifier lacks supply, the amplifier's (KI times the error of VOUT - VDD, at most SLEW)
// after that, less the ceiling's sink while ARM is high. The sink is a current set by the
// amplitude alone, an e-fold per CEILING_WIDTH: it equals the hold-on's drive at VCLK_HELD,
// and CEILING_DRIVE, the amplifier's drive with VOUT 0.1 V short of its set point, at
// VCLK_CEILING.

`timescale 1ns / 1ps

// defaults: the model bench at tt (3.3 V, 27 C), schematic with the extracted core
module rail #(
    parameter real ROUT = 5.67e3,            // pump output resistance (Ohm)
    parameter real COUPLING = 0.984,         // a = Cp / (Cp + Cs), from the open-circuit output
    parameter real VD = 0.519,               // switch drop (V)
    parameter real CTOT = 32.3e-12,          // capacitance that VOUT charges while the pump is at its limit (F)
    parameter real CHARGE_GAIN = 349e-6,     // most the pump delivers per volt of amplitude above VCLK_ON (A/V)
    parameter real VCLK_ON = 1.087,          // amplitude at which the first switches start to pass charge (V)
    parameter real ISENSE = 20.8e-6,         // drawn from VOUT by the sense path, pre-regulator and loop (A)
    parameter real RATIO = 2.0,              // Rsense / Rref
    parameter real T_HOLD = -0.241e-6,       // enable to the start of the hold-on's ramp, negative for a step at enable (s)
    parameter real SLOPE_HOLD = 2.79e6,      // the hold-on's ramp of the amplitude (V/s)
    parameter real V_RELEASE = 1.513,        // VOUT - VDD at which the hold-on lets go (V)
    parameter real V_RETURN = 1.032,         // VOUT - VDD below which it takes hold again (V)
    parameter real VCLK_HELD = 1.849,        // ceiling while the hold-on drives the gate (V)
    parameter real VCLK_CEILING = 1.705,     // ceiling while the amplifier drives it (V)
    parameter real CEILING_WIDTH = 0.0701,   // amplitude per e-fold of the ceiling's sink (V)
    parameter real CEILING_DRIVE = 0.177e6,  // the amplifier's drive at which the sink is measured at VCLK_CEILING (V/s)
    parameter real V_DEFICIT = 2.084,        // VOUT - VDD below which the amplifier reports a deficit (V)
    parameter real T_ARM = 1.47e-6,          // ARM stays high this long after the hold-on and the deficit end (s)
    parameter real TZ = 0.523e-6,            // Rz times the Miller capacitance (s)
    parameter real KI = 1.77e6,              // rate of the amplitude per volt of VOUT error (1/s)
    parameter real SLEW = 0.618e6,           // the amplifier's full current over the Miller capacitance (V/s)
    parameter real V_OFF = -0.316,           // VOUT - VDD with EN low and no load (V)
    parameter real IDD_GAIN = 2.94,          // supply current per ampere of pump output
    parameter real IDD_PER_VOLT = 100e-6,    // supply current per volt of amplitude, at no output (A/V)
    parameter real STEP = 1e-9               // fixed time step (s)
) (
    input  real  vdd,
    input  real  vss,
    input  logic en,
    input  logic clk,
    input  real  refn,
    input  real  iload,
    output real  vout
);

    // EN low holds GATE at VSS and GNDCP at VDD, which leaves the Miller capacitor a gate
    // VGS short of the amplitude; the hold-on's ramp then starts from there
    localparam real PRESET = -SLOPE_HOLD * (T_HOLD + TZ);

    real vclk = 0.0;
    real miller = PRESET;
    real vdiff, vset, error, level, drive, rate, source, limit, sense;
    real idd = 0.0;  // supply current, read by testbenches as dut.idd
    real armed_until = -1.0;
    real last_edge = -1.0;
    bit  enabled = 0;
    bit  holding = 0;
    bit  deficit = 0;
    bit  armed = 0;

    // clock present: an edge within the last two periods of 20 MHz
    always @(posedge clk) last_edge = $realtime * 1e-9;

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    // the ceiling's sink over the Miller capacitance (V/s), set by the amplitude alone: at its
    // level, the drive with which that level was measured; an e-fold more or less for each
    // CEILING_WIDTH above or below it
    function automatic real sink(input real amplitude, input real drive);
        if (!armed || drive <= 0.0) return 0.0;
        return (holding ? SLOPE_HOLD : CEILING_DRIVE)
            * $exp(clip((amplitude - level) / CEILING_WIDTH, -200.0, 200.0));
    endfunction

    // Vclk = Vc + TZ (drive - sink(Vclk)), solved by bisection, since the sink is far
    // too steep for the fixed step to take it explicitly
    function automatic real amplitude_of(input real charge, input real drive);
        real high = charge + TZ * drive;
        real low = (high < level ? high : level) - 40.0 * CEILING_WIDTH;
        real middle;
        if (!armed || drive <= 0.0) return high;
        repeat (40) begin
            middle = 0.5 * (low + high);
            if (middle - charge - TZ * (drive - sink(middle, drive)) > 0.0) high = middle;
            else low = middle;
        end
        return 0.5 * (low + high);
    endfunction

    initial begin
        vout = 0.0;
        #0 vout = vdd + V_OFF;
        forever begin
            #(STEP * 1e9);
            step_once($realtime * 1e-9);
        end
    end

    task automatic step_once(input real now);
        bit running;
        vdiff = vout - vdd;
        vset = RATIO * (vdd - refn);
        error = vset - vdiff;
        running = en && last_edge >= 0.0 && now - last_edge < 100e-9;

        // hold-on, deficit and arming window
        if (en && !enabled) begin
            armed_until = now + T_ARM;
            holding = vdiff < V_RELEASE;
        end
        enabled = en;
        holding = en && (holding ? vdiff < V_RELEASE : vdiff < V_RETURN);
        deficit = en && !holding && vdiff < V_DEFICIT;
        if (holding || deficit) armed_until = now + T_ARM;
        armed = en && now < armed_until;

        // amplitude
        if (!en) begin
            vclk = 0.0;
            miller = PRESET;
        end else begin
            drive = holding ? SLOPE_HOLD : clip(KI * error, -SLEW, SLEW);
            level = holding ? VCLK_HELD : VCLK_CEILING;
            vclk = amplitude_of(miller, drive);
            rate = drive - sink(vclk, drive);
            // GNDCP stays between VSS and VDD, and GATE above VSS
            if (vclk > vdd) begin
                vclk = vdd;
                rate = (vdd - miller) / TZ;
            end
            miller = miller + rate * STEP;
            if (miller < PRESET) miller = PRESET;
            if (vclk < 0.0) vclk = 0.0;
        end

        // output node
        source = (vdd + 2.0 * COUPLING * vclk - VD - vout) / ROUT;
        limit = CHARGE_GAIN * (vclk - VCLK_ON);
        if (source > limit) source = limit;
        if (!running || source < 0.0) source = 0.0;
        sense = en && vout > vdd ? ISENSE : 0.0;
        vout = vout + (source - iload - sense) * STEP / CTOT;
        // junctions to the substrate clamp VOUT at VSS
        if (vout < vss) vout = vss;
        idd = running ? IDD_GAIN * source + IDD_PER_VOLT * vclk : 0.0;
    endtask

endmodule
