Boost rail for T/R switch gates, SKY130
=======================================

Description
-----------

The rail holds VOUT at VDD + 2.5 V for the gates of the T/R antenna switch of a
duty-cycled 2.4 GHz radio. It supplies 0 to 50 uA into 20 pF of switch gates and
decoupling, reaches regulation within 10 us of enable, and needs no trim over VDD
2.7 to 3.6 V and -40 to 85 C. Two anti-phase two-stage Dickson chains on
cap_mim_m3_1 capacitors are clocked at 20 MHz between VDD and a floating ground,
GNDCP. A linear regulator moves GNDCP, so the clock amplitude VDD - GNDCP is what
the load needs and the zero-load supply current falls with it. The set point is
the ratio of two matched res_high_po resistors.

All devices are 5 V devices of the kit (nfet_g5v0d10v5, pfet_g5v0d10v5,
nfet_05v0_nvt) with cap_mim_m3_1 and res_high_po. No gate oxide sees more than
5.5 V at VDD = 3.6 V.

Block diagram
-------------

::

   VDD ─┬──────────────┬──────────────────────────┬───────────────┐
        │              │                          │               │
   CLK ─┤ phase_gen ───┤ cap_driver x4 ─ P1A P2A ─ pump_core ─────┴── VOUT ── tank_cap ── VDD
   EN ──┤ supply_ok    │ (drawn)         P1B P2B   (drawn)        │
        │ (ENI)        │ driver_wells    N1A N1B ─ pump_wells     ├── sense_pair (drawn):
        │            GNDCP                                        │   Rsense VOUT-X, Rref X-REFN
        │              │                                          ├── prereg ── VAMP
        │        pass_stage ◄── GATE ◄─┬── error_amp ◄── X ───────┤
        │        (pass NMOS, Miller    │   (LOWB: VOUT well low)
        │         Cc + Rz, 20 pF,      ├── ceiling (armed by ARM)
        │         hold-on source,      └── hold_on (HOLDB, ARM)
        │         amplifier switch)
   VSS ─┴── REFN held 1.25 V below VDD by the user's reference

The error amplifier holds X, the junction of Rsense (500 kOhm) and Rref
(250 kOhm), at VDD, so VOUT - VDD = 1.25 V x Rsense / Rref. Its second stage is
the pass device, which sinks the drivers' current from GNDCP, with a 5 pF
capacitor in series with 97 kOhm from its gate to GNDCP.

Ports
-----

======  =========  ============================================================
Port    Direction  Description
======  =========  ============================================================
VDD     supply     2.7 to 3.6 V
VSS     ground     substrate
EN      input      enable, VDD logic levels
CLK     input      20 MHz clock, VDD logic levels
REFN    input      lower end of Rref, held 1.25 V below VDD by a reference
                   whose current is not counted as supply current
VOUT    output     VDD + 2.5 V, 0 to 50 uA, with 20 pF of load to VSS
======  =========  ============================================================

Operating conditions
--------------------

===========================  ==============  =================================
Quantity                     Range           Note
===========================  ==============  =================================
Supply VDD                   2.7 to 3.6 V
Temperature                  -40 to 85 C
Clock                        20 MHz          edges of about 1 ns, 1 kOhm source
Load current                 0 to 50 uA      from VOUT to VSS
Load capacitance             20 pF           switch gates and decoupling
REFN                         VDD - 1.25 V    sets the output, 5 uA flows in
===========================  ==============  =================================

Electrical characteristics
--------------------------

Minimum, typical and maximum are taken over the three corners: tt (3.3 V, 27 C),
ss_cold (2.7 V, -40 C, high R and C) and ff_hot (3.6 V, 85 C, low R and C). The
typical value is the one at tt. A row marked VDD 3.6 V or 85 C runs every corner
at that supply or temperature. The source column says what was simulated:

- S+X: the whole rail with the pump core, phase_gen, the four drivers and the
  sense divider drawn and extracted, and the other leaf cells from their
  schematics with junction areas and estimated wire loads;
- S: a block bench on schematics;
- X: a block bench on drawn and extracted blocks (the core; phase_gen with its
  drivers; the divider, whose load is the amplifier's schematic);
- M: the real-number model.

The figures of S+X, S and X come from run F, ``.ci/run`` on a clean clone of
commit 9527245 (2026-12-24), files ``build/signoff/*/spec/values.csv``.

=======================================  ======  ======  ======  =========  ======  ======
Parameter                                Min     Typ     Max     Limit      Unit    Source
=======================================  ======  ======  ======  =========  ======  ======
VOUT - VDD, 0 uA, 15 us after enable     2.500   2.500   2.501   2.2-2.8    V       S+X
VOUT - VDD, 50 uA, 15 us after enable    2.500   2.500   2.501   2.2-2.8    V       S+X
Same, 50 uA drawn from before enable     2.500   2.501   2.501   2.2-2.8    V       S+X
VOUT - VDD, 0 uA, mismatch (3 sigma)     2.478           2.518   2.2-2.8    V       S+X
Enable to 2.2-2.8 V, 50 uA               1.326   1.434   2.192   10         us      S+X
Same, 50 uA drawn from before enable     1.382   1.588   2.278   10         us      S+X
Same, VDD 2.7 V, and 2.7 V at 85 C       1.717   1.982   2.455   10         us      S+X
Peak VOUT - VDD at start-up, 0/50 uA     2.502   2.519   2.525   2.8        V       S+X
Peak at start-up, VDD 3.6 V              2.502   2.524   2.527   2.8        V       S+X
Peak after a restart, 0/50 uA            2.520   2.589   2.628   2.8        V       S+X
Peak after VDD returns from 1.0/1.8 V    2.519   2.531   2.815   2.8        V       S+X
Ripple, 50 uA                            19.5    23.1    26.0    75         mV pp   S+X
Ripple, 5 uA                             6.29    7.92    9.94    75         mV pp   S+X
Load step 5 to 50 uA, settling to 30 mV  0.929   1.095   1.178   3          us      S+X
Load step 50 to 5 uA, settling to 30 mV  0.937   0.986   1.122   3          us      S+X
Band crossings during a load step        0       0       0       1                  S+X
Overshoot, 2 % reference step, 0 uA      5.42    5.42    7.21    20         %       S+X
Overshoot, 2 % reference step, 50 uA     5.92    7.46    10.9    20         %       S+X
Supply current, 50 uA                            343.9           600        uA      S+X
Supply current, 0 uA                             191.6           250        uA      S+X
Zero-load current / full-amplitude core  0.103   0.103   0.123   0.5                S+X
Disabled supply current, 85 C            0.0062  0.0113  0.0181  1          uA      S+X
VOUT - VDD after a VDD ramp with EN on   2.500   2.500   2.501   2.2-2.8    V       S+X
VOUT - VDD after a restart, 0/50 uA      2.500   2.500   2.501   2.2-2.8    V       S+X
Largest gate oxide voltage, VDD 3.6 V    5.052   5.238   5.457   5.5        V       S+X
Largest MIM voltage, VDD 3.6 V           3.650   3.659   3.670   5.0        V       S+X
Amplifier gain                                   65.4            60 min     dB      S
Amplifier offset (sigma)                         2.07            3          mV      S
Driver swing, 1.25 V amplitude           97.3    98.2    98.8    90 min     %       X
Driver edge, 1.25 V amplitude                    4.93            5          ns      X
C1 phase gap                             1.79    1.91    2.53    0.5 min    ns      X
Divider set point, mismatch (3 sigma)    2.492           2.505   2.45-2.55  V       X
Ceiling at the amplifier's 4 uA          1.754   1.803   1.873   1.7-1.95   V       S
Ceiling at 15 uA                         1.879   1.912   1.975   2.05       V       S
Ceiling sink, 2.4 V of amplitude         34.7    56.8    65.1    25 min     uA      S
LOWB trip, X below VDD                   143.6   166.8   183.2   100-250    mV      S
Core output current, VOUT = VDD + 2.8 V  349.8   528.4   574.2   50 min     uA      X
=======================================  ======  ======  ======  =========  ======  ======

The peak after VDD's return at ss_cold from 1.0 V, 2.815 V, exceeds its limit,
the largest gate oxide voltage at ss_cold, 5.457 V, exceeds the own limit of
5.3 V (it meets the specification's 5.5 V), and the zero-load current, 191.6 uA,
exceeds the own goal of 160 uA; all three stand in ``signoff/pending``. The
driver edge at ss_cold, with the driver extracted with resistance, is within its
5 ns by 0.07 ns. The rows with 50 uA drawn from before enable start from a VOUT
5 to 19 mV above VSS; at 2.7 V they run at each corner's temperature and at
85 C. The ceiling's sink at 2.4 V of amplitude is 29.9 uA at ff, 2.7 V, 85 C.
The driver, the phase gap and the divider rows are read from
their own configurations (``signoff/cap_driver.toml``, ``signoff/phase_gen.toml``,
``signoff/sense_pair.toml``), the divider's at every corner. The rail extracts
the drivers with capacitance only.

The ripple is the peak to peak of VOUT over 1 us, from 14.0 to 15.0 us after
enable at 50 uA, and over the 0.5 us before the load step at 5 uA. It is read
from the transient with the clock ripple included and without averaging. No
output-noise figure is given. ngspice has no periodic noise analysis and its
devices are silent in transient, so a noise figure would be an estimate from
``.noise``, and no such estimate was run.

Settling and band crossings are judged on VOUT - VDD averaged over each 50 ns
clock period, because the clock ripple alone would fill much of the 30 mV band.

Start-up and restart
--------------------

With EN low the phases are held, the sense path is open, the amplifier has no
bias, GATE is at VSS and GNDCP is held at VDD, so the clock amplitude is zero.
With no load current, VOUT sits a switch drop below VDD. A load current that
flows while EN is low pulls VOUT toward VSS.

When EN rises, the amplifier has no supply yet, so hold_on's HOLDB turns on a
PMOS that sources 10 to 20 uA into the pass gate, and an NMOS in series with the
amplifier's output opens it from the gate. The amplifier's PMOS wells sit on
VAMP, which follows VOUT, so with VOUT near VSS they would clamp the gate a
diode drop above VAMP and hold the amplitude below what lifts VOUT. The Miller
branch is never opened, so once the gate reaches the pass device's VGS the
amplitude ramps at 1.5 to 3.7 V/us (model bench, run F). From enable, and for as
long as the hold-on acts or VOUT - VDD is below about 2.0 V, and for about 1.5
us after, ARM is high and the ceiling sinks current from the gate once 0.625 of
the amplitude exceeds VDD - REFN. It balances the hold-on's current at about 1.9
V of amplitude and the amplifier's own 4 uA at about 1.8 V, just above the 1.6
to 1.8 V that regulation needs, and well below the full 2.7 to 3.6 V. The
hold-on releases once VAMP has headroom (VOUT - VDD of 1.3 to 1.7 V). VOUT then
approaches its set point from below on the pump's own output time constant, and
the loop, closed from the release, trims the amplitude. There is no limiter and
no trip. The same sequence starts the rail from a VOUT near VSS, within 2.5 us
at 50 uA at every corner and at 2.7 V.

Nothing in this sequence has a timer. A fall of VOUT that takes VAMP's headroom
away restarts the hold-on, and a fall of VOUT - VDD below about 2.0 V re-arms the
ceiling through the amplifier's LOWB output. After VDD dips below its range,
supply_ok holds the rail's internal enable off for 150 to 230 ns once VDD is
back (tt and ff_hot), so a deep dip restarts the rail from zero amplitude. At
ss_cold no device of supply_ok conducts at VDD = 1.0 V and the enable stays on;
a dip to 1.0 V there peaks at 2.815 V at 50 uA (run F), above the 2.8 V
limit.

After a re-enable with VOUT still charged at 0 uA, VOUT - VDD falls to about
1.35 V and re-enters the window 1.4 to 3.8 us after EN returns, because VAMP
keeps its headroom and the amplitude grows only at the amplifier's slew (review
runs, schematic with the extracted core). At 50 uA it re-enters within 0.4 to
1.8 us.

The curves below were made by ``make plots`` (``doc/plots.tcl``) on the tree of
commit 1b9b88e, whose rail extracted the drivers with resistance; each names its
run.

.. image:: startup.png

.. image:: restart.png

Load and supply current
-----------------------

.. image:: load_step.png

.. image:: supply_current.png

The model
---------

``model/rail.sv`` is a real-number SystemVerilog model with the rail's ports
(``vdd``, ``vss``, ``refn`` and ``vout`` real, ``en`` and ``clk`` logic) and the
load current ``iload`` as a real input. It steps every 1 ns and integrates

  Ctot dVOUT/dt = S - Iload - Isense,
  S = max(0, min((VDD + 2 a Vclk - VD - VOUT) / Rout, CHARGE_GAIN (Vclk - VCLK_ON)))

where Vclk = VDD - GNDCP. The clamp at zero stands for the pump's switches, which
conduct one way, and the second limit for its first switches, which set the
current while VOUT is far below its set point. The amplitude moves as the Miller
branch lets it,

  Vclk = Vc + TZ r,  dVc/dt = r,

with r the current into the gate over the Miller capacitance: SLOPE_HOLD while
the hold-on acts, KI times the error of VOUT - VDD, at most SLEW, once it has
released, less the ceiling's sink while ARM is high. The sink is set by the
amplitude alone and grows an e-fold per CEILING_WIDTH. It equals SLOPE_HOLD at
VCLK_HELD while the hold-on acts and CEILING_DRIVE at VCLK_CEILING after the
release, CEILING_DRIVE being the amplifier's drive with VOUT 0.1 V below its set
point, where that level is measured. ARM is high from enable, while the hold-on
acts, while VOUT - VDD is below V_DEFICIT, and for T_ARM after. With EN low the
amplitude is zero. The supply current is IDD_GAIN times S plus IDD_PER_VOLT
times Vclk.

Every parameter comes from block runs of the bench ``model`` at the same corner,
made in the same run that uses them (``benches/model.tcl``, decks in
``benches/model/``): the core and drivers with GNDCP held by a source at three
amplitudes near open circuit (a and VD from the slope and intercept), and at four
amplitudes through 390 Ohm with VOUT held low and at VDD + 2.4 V (CHARGE_GAIN,
VCLK_ON, supply-current terms); load steps at the current limit and near the set
point (Ctot, Rout); the pass stage alone (TZ); the ceiling alone (its width); the
rail with EN low (V_OFF), with its clock stopped (Isense, the ratio) and with VOUT
held by a source along a fixed sequence (the hold-on's ramp and release, the two
ceilings, the deficit level, the arming window, KI and SLEW).

Run F (``.ci/run`` on a clean clone of commit 9527245, 2026-12-24) made these
parameters in its model bench (S+X block runs, model in Icarus 13):

==============  ============  ============  ============  ========================================
Parameter       tt            ss_cold       ff_hot        Meaning
==============  ============  ============  ============  ========================================
ROUT            5.65 kOhm     5.05 kOhm     6.24 kOhm     pump output resistance
COUPLING        0.993         0.994         0.990         a, open-circuit fit over 1.7 to 2.5 V
VD              0.577 V       0.668 V       0.474 V       switch drop, same fit
CTOT            32.3 pF       30.5 pF       33.1 pF       capacitance charged at the current limit
CHARGE_GAIN     344 uA/V      320 uA/V      314 uA/V      current limit per volt of amplitude
VCLK_ON         1.083 V       1.115 V       0.955 V       amplitude at which charge starts to pass
ISENSE          20.7 uA       16.6 uA       24.2 uA       drawn from VOUT by the rail itself
T_HOLD          -201 ns       34 ns         -191 ns       start of the hold-on's ramp (negative: a
                                                          step at enable)
SLOPE_HOLD      2.65 V/us     1.49 V/us     3.72 V/us     the hold-on's ramp of the amplitude
VCLK_HELD       1.829 V       1.735 V       1.806 V       ceiling against the hold-on
V_RELEASE       1.506 V       1.691 V       1.308 V       VOUT - VDD at the hold-on release
V_RETURN        1.032 V       1.238 V       0.828 V       VOUT - VDD at which it takes hold again
VCLK_CEILING    1.708 V       1.786 V       1.651 V       ceiling against the amplifier
CEILING_WIDTH   72.1 mV       59.6 mV       84.9 mV       amplitude per e-fold of the ceiling's sink
CEILING_DRIVE   0.175 V/us    0.180 V/us    0.180 V/us    the amplifier's drive where VCLK_CEILING
                                                          is measured, KI x 0.1 V
V_DEFICIT       2.084 V       2.154 V       2.029 V       VOUT - VDD below which LOWB falls
T_ARM           1.473 us      1.866 us      1.159 us      ARM after the hold-on and deficit end
TZ              523 ns        684 ns        402 ns        Rz times the Miller capacitance
KI              1.76 /us      1.80 /us      1.80 /us      amplitude rate per volt of VOUT error
SLEW            0.617 V/us    0.479 V/us    0.743 V/us    the amplifier's full current over Cc
V_OFF           -0.316 V      -0.497 V      -0.224 V      VOUT - VDD with EN low, no load
IDD_GAIN        2.96          2.98          2.98          supply current per ampere of output
IDD_PER_VOLT    90.0 uA/V     80.0 uA/V     91.9 uA/V     supply current per volt of amplitude
==============  ============  ============  ============  ========================================

The fitted a stays below 1 by only 0.6 to 1.0 % at every corner; over the
narrower range of 1.6 to 2.0 V of amplitude every fit tried gave a slope near
2.0 to 2.05, so a circuit change that moves it can make the bench reject its own
fit.

The model's start-up time at 50 uA is measured as for the transistors (enable to
the period-averaged VOUT - VDD inside 2.2 to 2.8 V for good). In run F the model
enters the window 1.479, 2.137 and 1.381 us after enable against 1.434, 2.209
and 1.326 us on the transistors (tt, ss_cold, ff_hot), an error of 3.2, 3.3 and
4.2 % (limit 15 %).
The bench also prints whether the transistors entered the window in its run (row
model_reference); where they do not, the error it prints is only a lower bound.
A planted fault of the top level that feeds the C1 driver of chain B with chain
A's phases keeps the transistors out of the window for the whole 5.95 us of the
model bench's run while the model enters it after 1.53 us, so both model rows
fail (73.3 % as a lower bound, the fault's run at tt in run F). The model's own
testbench (``model/rail_tb.sv``, run by ``make model-test`` and by the project's
tests) checks enable, start-up and its peak, a load step and disable, and fails
on any NaN output or a figure out of range. Its test feeds it three broken
copies of the model, each of which must fail.

Duty-cycled operation (model)
-----------------------------

``make duty`` runs the model bench at each corner and then the model through two
frames of 500 us. Each frame holds a receive slot of 150 us at 5 uA and a
transmit slot of 150 us at 50 uA, with the rail disabled for 150 us and 50 us
after them. The results are from the model, with the parameters of the model
bench run by ``make duty`` on the tree of commit 9527245 (``tclsh
model/duty.tcl`` on each corner's parameters file). On transistors, the first
slot of such a frame at ss_cold, with the 5 uA receive load drawing through the
time off (VOUT 53 mV above VSS at enable) and 50 uA from enable, enters the
window 2.275 us after enable (row duty_start, run F).

=========================================  ========  ========  ========
Figure (model)                             tt        ss_cold   ff_hot
=========================================  ========  ========  ========
Average supply current over 1 ms (uA)      177.5     160.7     185.3
Lowest VOUT - VDD, 10 us into a slot (V)   2.4999    2.4997    2.5000
Highest VOUT - VDD in a slot (V)           2.5000    2.4999    2.5000
=========================================  ========  ========  ========

Layout
------

Four blocks are drawn in Magic, each by its own script with the kit's device
generators and explicit wiring. Each is clean under Magic's and the kit's
KLayout DRC rules and matches its schematic under Netgen, as run by signoff in
run D (density and antenna rules were not run).

==========  ==================  ==========  ==========================================
Block       Size                Area        Matching
==========  ==================  ==========  ==========================================
pump_core   146.42 x 166.21 um  24,336 um2  chain B mirrored from chain A
phase_gen   119.37 x 27.50 um   3,283 um2   half B mirrored from half A, the front end
                                            on the centre line
cap_driver  25.50 x 25.70 um    655 um2     one cell placed four times in one
                                            orientation
sense_pair  38.40 x 147.40 um   5,660 um2   six units interleaved about one centroid,
                                            a dummy unit at each end, the switch and its
                                            dummy side by side
==========  ==================  ==========  ==========================================

Every row of the rail is judged with these four blocks extracted (the drivers
with capacitance only); the other cells are schematics with estimated wire
loads.

.. image:: pump_core_layout.png

.. image:: phase_gen_layout.png

.. image:: cap_driver_layout.png

.. image:: sense_pair_layout.png

Views
-----

=========================  ===================================================
View                       File
=========================  ===================================================
xschem symbol              ``xschem/rail.sym`` (netlists as the subcircuit
                           ``rail``; ``benches/disabled.sch`` places it)
SPICE                      ``spice/rail.spice`` and the leaf cells in
                           ``xschem/``
Magic layout scripts       ``layout/pump_core.tcl``, ``layout/phase_gen.tcl``,
                           ``layout/cap_driver.tcl``, ``layout/sense_pair.tcl``
Real-number model          ``model/rail.sv``
=========================  ===================================================

Open items
----------

``signoff/pending`` lists what is not met. The largest gate oxide voltage at
ss_cold, VDD = 3.6 V, is 5.457 V in steady regulation, on the gate of prereg's
natives against their substrate body, above the own limit of 5.3 V and inside
the specification's 5.5 V. The peak after VDD returns from 1.0 V at ss_cold,
50 uA, is 2.815 V against 2.8 V. The zero-load current is 191.6 uA at tt against
the own goal of 160 uA; the drivers are as small as their edge allows, and most
of the rest is the pump's charge for the rail's own 20.7 uA from VOUT. The
error amplifier, pre-regulator, hold-on, pass stage, ceiling, supply monitor and
tank capacitor are not drawn yet.
