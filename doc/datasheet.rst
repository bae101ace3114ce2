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
   EN ──┤ supply_ok    │                 P1B P2B   (drawn, Magic) │
        │ (ENI)        │                 N1A N1B ─ pump_wells     ├── sense_pair: Rsense VOUT-X,
        │            GNDCP                                        │   Rref X-REFN
        │              │                                          ├── prereg ── VAMP
        │        pass_stage ◄── GATE ◄─┬── error_amp ◄── X ───────┤
        │        (pass NMOS, Miller    │   (LOWB: VOUT well low)
        │         Cc + Rz, 20 pF,      ├── ceiling (armed by ARM)
        │         hold-on source)      └── hold_on (HOLDB, ARM)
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

- S+X: the whole rail, leaf cells from their schematics with junction areas and
  estimated wire loads, the pump core drawn and extracted;
- S: a block bench on schematics;
- X: the drawn and extracted pump core alone;
- M: the real-number model.

The figures of S+X, S and X come from run A, ``.ci/run`` on a clean clone of
commit 0928534 (2026-12-23), file ``build/signoff/rail/spec/values.csv``. The
schematics were redrawn after that run with their netlists unchanged.

======================================  ======  ======  ======  =======  ======  ======
Parameter                               Min     Typ     Max     Limit    Unit    Source
======================================  ======  ======  ======  =======  ======  ======
VOUT - VDD, 0 uA, 15 us after enable    2.500   2.500   2.502   2.2-2.8  V       S+X
VOUT - VDD, 50 uA, 15 us after enable   2.500   2.501   2.501   2.2-2.8  V       S+X
VOUT - VDD, 0 uA, mismatch (3 sigma)    2.483           2.518   2.2-2.8  V       S+X
Enable to 2.2-2.8 V, 50 uA              0.597   1.257   1.257   10       us      S+X
Ripple, 50 uA                           20.1    23.6    27.0    75       mV pp   S+X
Ripple, 5 uA                            8.84    10.1    10.3    75       mV pp   S+X
Load step 5 to 50 uA, settling to 30 mV 0.965   1.117   1.190   3        us      S+X
Load step 50 to 5 uA, settling to 30 mV 0.961   0.995   1.111   3        us      S+X
Band crossings during a load step       0       0       0       1                S+X
Overshoot, 2 % reference step, 0 uA     0.07    5.02    6.01    20       %       S+X
Overshoot, 2 % reference step, 50 uA    4.80    7.56    11.6    20       %       S+X
Supply current, 50 uA                           358.5           600      uA      S+X
Supply current, 0 uA                            207.3           250      uA      S+X
Zero-load current / full-amplitude core 0.111   0.111   0.132   0.5              S+X
Disabled supply current, 85 C           0.005   0.0099  0.0171  1        uA      S+X
VOUT - VDD after a VDD ramp with EN on  2.500   2.500   2.502   2.2-2.8  V       S+X
VOUT - VDD after a restart, 50 uA       2.500   2.500   2.501   2.2-2.8  V       S+X
Largest gate oxide voltage, VDD 3.6 V   5.113   5.271   5.466   5.5      V       S+X
Largest MIM voltage, VDD 3.6 V          3.700   4.228   4.886   5.0      V       S+X
Amplifier gain                                  65.4            60 min   dB      S
Amplifier offset (sigma)                        2.07            3        mV      S
Limiter trip, X above VDD               56.4    66.1    74.1    33-100   mV      S
Core output current, VOUT = VDD + 2.8 V 352.1   530.8   576.1   50 min   uA      X
======================================  ======  ======  ======  =======  ======  ======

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

With EN low the phases are held, the sense path is open and the amplifier and
limiter have no bias. VOUT sits a switch drop below VDD. When EN rises, hold_on
pulls the pass gate to VDD, so the pass device is in triode, GNDCP sits near VSS
and the pump runs at full amplitude. Once VAMP has headroom (VOUT - VDD of 1.24
to 1.64 V over corners, block bench) the hold-on releases and ARM stays high for
a further 1.17 to 1.88 us. While ARM is high the pass gate sits on a clamp, the
Miller branch is open, and ov_limit pulls the gate to VSS whenever X rises
56 to 74 mV above VDD, which is VOUT - VDD of about 2.7 V. At tt the start-up
goes through two such trips before ARM falls, so VOUT - VDD peaks near 2.95 V
and enters 2.2 to 2.8 V for good 1.26 us after enable. When ARM falls the
branch closes, the limiter is disarmed and the loop regulates.

The hold-on has no timer. Any later event that takes the amplifier's headroom
away, such as a clock gap, an EN glitch or a VDD ramp, starts it again. After
VOUT is pulled to VDD through 1 kOhm for 1 us at 50 uA, the rail is back at
2.500 to 2.501 V 10 us later at every corner (S+X, run A).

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

  Ctot dVOUT/dt = max(0, VDD + 2 a Vclk - VD - VOUT) / Rout - Iload - Isense

where Vclk = VDD - GNDCP. The clamp at zero stands for the pump's switches,
which conduct one way. Vclk is held at its full value while the hold-on acts,
follows the clamp level with the loop pole while the limiter is armed, decays
while the limiter holds the gate (at once down to the amplitude at which the
pump stops, then with TAU_DROP), and is set by the regulation loop
(Vclk = KP e + KI integral of e, with e the error of VOUT - VDD, through the same
pole) once ARM has fallen. The supply current is IDD_GAIN times the pump's output
current plus IDD_PER_VOLT times Vclk.

Every parameter comes from block runs of the bench ``model`` at the same corner,
made in the same run that uses them (``benches/model.tcl``):

- the core and its drivers with GNDCP held at VSS at 500 uA, then with GNDCP
  1.1 V above VSS at 100 and 200 uA: full amplitude, Rout, Ctot from the step's
  time constant, a, VD and the supply-current terms;
- the rail with its clock stopped and VOUT held at VDD + 2.5 V: Isense and the
  resistor ratio;
- the rail with VOUT held by a source and moved through the hold-on release, the
  limiter's trip, a drop back below the set point and steps of 0.1 V about the
  set point: the release level, the trip level, the arming window, the clamp
  amplitude, the loop pole, the recovery delay and the loop gains.

Run B is ``signoff sim signoff/rail.toml model --corner C`` for each corner C
(S+X block runs, model in Icarus 13). The parameters below were made before the
last six schematics were redrawn, on netlists with the same devices and
connections. The final sources at tt give the same figures within 0.2 %
(Rout 5.768 kOhm, VD 0.231 V) and the start-up error quoted below. Its
parameters:

=============  ==========  ==========  ==========  =====================================
Parameter      tt          ss_cold     ff_hot      Meaning
=============  ==========  ==========  ==========  =====================================
VCLK_FULL      3.188 V     2.603 V     3.486 V     driver swing with GNDCP at VSS
ROUT           5.77 kOhm   5.90 kOhm   6.28 kOhm   pump output resistance
COUPLING       0.918       1.12        0.890       a, fitted
VD             0.230 V     1.030 V     -0.010 V    switch drop, fitted
CTOT           42.3 pF     46.7 pF     40.5 pF     capacitance charged by VOUT
ISENSE         22.4 uA     17.3 uA     23.9 uA     drawn from VOUT by the rail itself
V_RELEASE      1.498 V     1.688 V     1.294 V     VOUT - VDD at the hold-on release
T_ARM          1.488 us    1.880 us    1.174 us    arming window
V_TRIP         2.858 V     2.858 V     2.858 V     limiter acts, ramp of 2 V/us
VCLK_ARMED     2.064 V     1.811 V     2.326 V     amplitude while armed
TAU_LOOP       44.6 ns     46.0 ns     30.2 ns     pole of the amplitude
TAU_DROP       1.30 us     1.40 us     1.14 us     decay of the amplitude while limited
T_RECOVER      146 ns      196 ns      124 ns      gate held low after VOUT falls back
KP             0.498       0.459       0.460       proportional gain
KI             2.33 /us    2.56 /us    2.20 /us    integral gain
IDD_GAIN       2.78        2.71        2.77        supply current per ampere of output
IDD_PER_VOLT   95.3 uA/V   103.5 uA/V  99.2 uA/V   supply current per volt of amplitude
=============  ==========  ==========  ==========  =====================================

COUPLING and VD are a straight-line fit of the open-circuit output between the
armed and the full amplitude. At ss_cold the fit gives a above 1, which shows
that the output is not linear in the amplitude there.

The model's start-up time at 50 uA is measured as for the transistors (enable
to the period-averaged VOUT - VDD inside 2.2 to 2.8 V for good), and 1.178 us against
at tt the model enters the window 1.180 us after enable against 1.257 us on the
transistors, an error of 6.1 % (limit 15 % at tt, run B). At ss_cold the error
is 49.7 % (0.300 against 0.597 us) and at ff_hot 46.2 % (1.792 against
1.226 us). The limiter's trip level is taken on a ramp of 2 V/us, so it holds
the limiter's delay at that rate only. The slow rise at ss_cold trips the
transistors near 2.71 V, and the fast rise at ff_hot overshoots to 3.15 V, so
the number of trips in the arming window differs from the model there. The
model is therefore characterised at tt only. A planted fault of the top level
that feeds the C1 driver of chain B with chain A's phases moves the figure to
149 % (transistors 0.917 us, model 2.287 us, ``signoff sim`` on a patched copy
at tt). The model's own
testbench (``model/rail_tb.sv``, run by ``make model-test`` and by the
project's tests) checks enable, start-up, a load step and disable, and fails on
any NaN output or a figure out of range. Its test feeds it three broken copies
of the model, each of which must fail.

Duty-cycled operation (model)
-----------------------------

``make duty`` runs the model bench at each corner and then the model through two
frames of 500 us. Each frame holds a receive slot of 150 us at 5 uA and a
transmit slot of 150 us at 50 uA, with the rail disabled for 150 us and 50 us
after them. The results are from the model, with the parameters of run B
(``tclsh model/duty.tcl`` on each corner's parameters file). The start-up
peaks at ss_cold and ff_hot carry the model's errors stated above.

=========================================  ========  ========  ========
Figure (model)                             tt        ss_cold   ff_hot
=========================================  ========  ========  ========
Average supply current over 1 ms (uA)      178.2     179.2     180.2
Lowest VOUT - VDD, 10 us into a slot (V)   2.498     2.500     2.498
Highest VOUT - VDD in a slot (V)           2.859     2.858     3.010
=========================================  ========  ========  ========

Layout
------

The pump core (both chains, their capacitors, switches and bulk switches) is
drawn by ``layout/pump_core.tcl`` in Magic, with chain B mirrored from chain A
about the centre line. It measures 146.42 x 166.21 um (24,336 um2). It is clean
under Magic's and the kit's KLayout DRC rules as run by signoff (density and
antenna rules were not run), and matches its schematic under Netgen (16 devices,
9 ports, run A). The rest of the rail is not drawn.

.. image:: pump_core_layout.png

Views
-----

=========================  ===================================================
View                       File
=========================  ===================================================
xschem symbol              ``xschem/rail.sym`` (netlists as the subcircuit
                           ``rail``; ``benches/disabled.sch`` places it)
SPICE                      ``spice/rail.spice`` and the leaf cells in
                           ``xschem/``
Magic layout script        ``layout/pump_core.tcl``
Real-number model          ``model/rail.sv``
=========================  ===================================================

Open items
----------

``signoff/pending`` lists what is not met. The planted fault of a hold-on ten
times weaker is not caught: with the hold-on PMOS at L = 20 um in place of 2 um
the transistors still enter the window 1.255 us after enable, against 1.257 us,
and the model agrees with them to 5.8 %. The hold-on only lifts the pass gate,
about 0.3 pF with the Miller branch open, and a tenth of its current still does
so in tens of nanoseconds. Only the pump core is drawn.
