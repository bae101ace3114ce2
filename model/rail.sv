// real-number model of the boost rail
//
//   Ctot dVOUT/dt = max(0, VDD + 2 a Vclk - VD - VOUT) / Rout - Iload - Isense
//
// The pump's switches conduct one way, so the source term never goes negative.
// Vclk = VDD - GNDCP is the clock amplitude, which the regulation loop sets.

`timescale 1ns / 1ps

// defaults: the model bench at tt (3.3 V, 27 C), schematic with the extracted core
module rail #(
    parameter real VCLK_FULL = 3.188,          // driver swing with GNDCP at VSS (V)
    parameter real ROUT = 5.77e3,              // pump output resistance (Ohm)
    parameter real COUPLING = 0.918,           // a = Cp / (Cp + Cs), fitted
    parameter real VD = 0.230,                 // switch drop (V)
    parameter real CTOT = 42.3e-12,            // capacitance that VOUT charges, flying capacitors included (F)
    parameter real ISENSE = 22.4e-6,           // drawn from VOUT by the sense path, pre-regulator and loop (A)
    parameter real RATIO = 1.9987,             // Rsense / Rref
    parameter real V_RELEASE = 1.498,          // VOUT - VDD at which the hold-on lets go (V)
    parameter real T_ARM = 1.488e-6,           // arming window of the limiter (s)
    parameter real V_TRIP = 2.858,             // VOUT - VDD at which the armed limiter pulls the gate down (V)
    parameter real VCLK_ARMED = 2.064,         // amplitude while armed, pass gate on its clamp (V)
    parameter real TAU_LOOP = 44.6e-9,         // pole of the amplitude's response (s)
    parameter real TAU_DROP = 1.30e-6,         // decay of the amplitude once the limited pump has stopped (s)
    parameter real T_RECOVER = 146e-9,         // gate held low after VOUT falls back below the set point (s)
    parameter real KP = 0.498,                 // loop gain from VOUT error to amplitude
    parameter real KI = 2.33e6,                // integral gain of the loop (1/s)
    parameter real IDD_GAIN = 2.783,           // supply current per ampere of pump output
    parameter real IDD_PER_VOLT = 95.3e-6,     // supply current per volt of amplitude, at no output (A/V)
    parameter real STEP = 1e-9             // fixed time step (s)
) (
    input  real  vdd,
    input  real  vss,
    input  logic en,
    input  logic clk,
    input  real  refn,
    input  real  iload,
    output real  vout
);

    real vclk = 0.0;
    real integral = 0.0;
    real vdiff, vset, error, target, source, sense;
    real idd = 0.0;  // supply current, read by testbenches as dut.idd
    real released_at = -1.0;
    real below_at = -1.0;
    real last_edge = -1.0;
    bit  holding = 0;
    bit  armed = 0;
    bit  limiting = 0;

    // clock present: an edge within the last two periods of 20 MHz
    always @(posedge clk) last_edge = $realtime * 1e-9;

    function automatic real clip(input real value, input real low, input real high);
        return value < low ? low : (value > high ? high : value);
    endfunction

    initial begin
        vout = 0.0;
        #0 vout = vdd - VD;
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

        // hold-on, arming window and limiter
        if (!en) begin
            holding = 0;
            armed = 0;
            limiting = 0;
            released_at = -1.0;
        end else if (vdiff < V_RELEASE) begin
            holding = 1;
            limiting = 0;
        end else if (holding) begin
            holding = 0;
            released_at = now;
        end
        armed = en && !holding && released_at >= 0.0 && now - released_at < T_ARM;
        if (!armed) limiting = 0;
        else if (vdiff > V_TRIP) limiting = 1;
        if (!limiting || vdiff >= vset) below_at = -1.0;
        else if (below_at < 0.0) below_at = now;
        else if (now - below_at >= T_RECOVER) limiting = 0;

        // amplitude
        if (!running) begin
            vclk = vclk - vclk * STEP / TAU_LOOP;
            integral = 0.0;
        end else if (holding) begin
            vclk = VCLK_FULL;
            integral = vclk - KP * error;
        end else if (limiting) begin
            // GNDCP rises at once until the pump stops, then only on the drivers' own charge
            vclk = vclk - vclk * STEP / TAU_DROP;
            if (vclk > (vdiff + VD) / (2.0 * COUPLING)) vclk = (vdiff + VD) / (2.0 * COUPLING);
            integral = vclk - KP * error;
        end else if (armed) begin
            vclk = vclk + (VCLK_ARMED - vclk) * STEP / TAU_LOOP;
            integral = vclk - KP * error;
        end else begin
            target = integral + KP * error;
            if ((target < VCLK_FULL || error < 0.0) && (target > 0.0 || error > 0.0))
                integral = integral + KI * error * STEP;
            vclk = vclk + (clip(target, 0.0, VCLK_FULL) - vclk) * STEP / TAU_LOOP;
        end

        // output node
        source = (vdd + 2.0 * COUPLING * vclk - VD - vout) / ROUT;
        if (source < 0.0) source = 0.0;
        sense = en && vout > vdd ? ISENSE : 0.0;
        vout = vout + (source - iload - sense) * STEP / CTOT;
        idd = running ? IDD_GAIN * source + IDD_PER_VOLT * vclk : 0.0;
    endtask

endmodule
