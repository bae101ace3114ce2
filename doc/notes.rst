Design notes
============

Each entry is a failure met while building the rail, with its cause and the
fix. Figures are from the schematic, simulated with ngspice on the kit's
models, unless an entry names the extracted core. Runs named "scratch" were
made by hand outside the project's benches and are not kept.

First schematic: regulation loop
--------------------------------

Weak pass-gate pull-up could not start the pump
  With a permanent 0.8 uA pull-up on GATE, the gate took microseconds to rise,
  because the Miller capacitor of the amplifier loaded it. Worse, the
  amplifier's output sink is biased from VAMP and still drew about 0.8 uA with
  VAMP near VDD - 1.1 V, where its input stage can no longer pull up, so GATE
  stayed near 0.3 V and the pump never started. Fix: a 16 uA pull-up (ten
  units) that a timer in pass_stage enables after EN rises.

Start-up window too short at ss_cold
  With a 2 us window the rail never started at ss_cold and 50 uA: the load
  pulled VOUT down faster than the weak amplitude of the first microseconds
  could lift it. A 3 uA-per-unit pull-up started it but raised the start-up
  overshoot until the native gate of prereg saw 5.58 V at VDD = 3.6 V. Fix:
  the window is about 4 us (a 3.5 pF timer capacitor) and the pull-up stays at
  1.6 uA per unit; ss_cold at 50 uA then enters the window after 6.2 us and
  the oxide figure is 5.46 V.

Limiter and Miller amplifier formed a limit cycle
  ov_limit pulled GATE, which was also the output of a Miller-compensated
  amplifier. The Miller capacitor dragged the first-stage output with it, so
  on release the second stage sprang GATE back up, VOUT overshot again and the
  limiter tripped every 0.5 to 0.8 us. Resetting the integrator on a trip
  left GATE too low, and VOUT at 50 uA fell faster (1.7 V/us) than the
  amplifier could recover, until VAMP collapsed. Fix: GATE is now the diode of
  a 1:20 replica of the pass device and the amplifier drives it with a current.
  The integrating capacitor sits from the first-stage output to VAMP, so a
  limiter trip no longer disturbs the integrator. The limiter pulls GATE only
  to one pass-device VGS (a 40 um diode), not to VSS.

Output swing clamp too high for start-up
  With GATE free to rise to 2.4 V, the amplifier needed over 1 us to bring it
  back to about 1 V once VOUT crossed the set point, and VOUT - VDD reached
  4.9 V with the limiter disabled. The replica drive removes the problem,
  since GATE is never far above the VGS that carries the pass current.

Slew of the input pair
  In weak inversion the pair's slew is fixed by the loop dynamics at about
  0.15 V/us. Source degeneration (230 kOhm per side) with a 4 uA tail keeps
  gm1 near 4 uS and widens the linear input range to about 0.9 V. The cost is
  the amplifier's own gain, 42 dB to the integrator node at tt (row amp_gain,
  pending), which leaves a 5 mV set-point error over the load range.

Loop bandwidth limited near 300 kHz
  The overshoot of the stability bench at tt was 30 % with Rz = 340 kOhm and
  Cc = 1.9 pF (attempt 1). Doubling Cc to 3.9 pF gave 12 % (attempt 2, kept).
  Doubling the high-frequency gain, by Rz = 680 kOhm with Cc = 1.9 pF
  (attempt 3) or by a 1:40 replica (attempt 4), gave 70 % and 87 %, so a
  second pole near 1 MHz limits the crossover. With attempt 2 the step back to
  5 uA lifts VOUT - VDD to 2.71 V, the limiter trips and the loop keeps
  cycling between 2.47 and 2.68 V, so step_settle_light and
  step_crossings_light stay pending.

No recovery once VAMP has collapsed
  The amplifier is supplied from VOUT through prereg and cannot drive its
  output up once VAMP falls near VDD, while its sink, biased from VAMP, still
  holds GATE low. If VOUT falls below about VDD + 1.8 V after the start-up
  window, nothing restarts the pump until EN is cycled. This is why powerup fails: while VDD ramps, the
  start-up window ends before the pump has reached VDD + 2 V.

Second schematic: regulation loop
---------------------------------

Light-load ringing of the first loop settings
  With an ideal transconductor of 14.5 uS in place of the amplifier, 5 pF and
  20 kOhm, the real pump rang at light load with a period near 4.5 us
  (scratch runs, tt). The plant pole falls from 500 kHz at 55 uA to 200 to
  400 kHz at light load, below the crossover. Fix: the zero moved onto the
  light-load pole (97 kOhm, 330 kHz) and Gm rose to 29 uS. With 20 uS the
  step back to 5 uA took 2.5 us; with 40 uS it undershot by 47 mV at ff_hot.

Mirror poles of a long-channel first stage
  PMOS and NMOS mirrors of L = 16 um put poles near 10 MHz on the INN path,
  and the step back to 5 uA undershot to 2.44 V at ff_hot (scratch). Fix:
  mirrors of L = 8 um.

First-stage gain
  With plain mirrors the amplifier and pass stage gave 54.9 dB from
  INP - INN to GNDCP at tt (row amp_gain, 60 dB). Fix: cascodes on both output
  branches. The NMOS cascodes, first biased from the tail's diode, pushed the
  output mirror into triode and halved Gm to 15 uS, because that diode's VGS
  is below the cascode's own. They are now biased from a 0.5/16 diode of
  their own.

Integrator windup at the end of the hold-on
  With the Miller branch opened for the whole armed window and the gate left
  to the amplifier, the amplifier drove the bare gate between its limits and
  the output peaked at 3.9 V (tt) and 4.2 V (ss, 3.6 V), then undershot to
  1.83 V at ss, 3.6 V, after the branch closed (scratch, stand-in cells).
  Closing the branch at the end of the hold-on with the branch held by a
  diode gave peaks of 2.50 to 2.88 V, but at ss_cold, 2.7 V and 50 uA the
  rail never started: the held level gave 60 to 80 uA of pass current
  against the 184 uA that the load needs, so VOUT sagged below the
  detector's trip and the hold-on cycled with a 1.4 us period (stability
  bench, ss_cold, 50 uA, 62 % overshoot).

Branch charged below VSS at enable
  With EN low GNDCP sits near VDD - 0.5 V. When the hold-on pulls it to VSS,
  the 5 pF Miller capacitor pulled the held branch to -1.85 V and the gate
  node to -0.7 V; at the end of the hold-on the gate followed and the pass
  device turned off (scratch, ss_cold). Fix: pass_stage grounds GNDCP while
  EN is low, so the branch starts uncharged.

Limiter without authority over a held gate
  With the gate held by a diode and 40 uA, the limiter's 1:20 replica diode
  in parallel moved the pass current by a few per cent, and VOUT rose to
  4.25 V at ff_hot, 0 uA, during the armed window (scratch). Fix: the
  limiter's switch pulls the gate to VSS. The final hand-over: during the
  armed window the Miller branch is open and held at the VGS that carries
  about 200 uA, the gate is held at the same level (both 40 uA into 1:5
  diodes), and the limiter cuts the gate while VOUT is above its trip. The
  branch closes when ARM falls, with Cc charged near its regulation voltage.

Cascode node swung below VSS at a fast gate edge
  The hold-on PMOS (2/0.5) lifted GATE by 3.5 V in 4 ns, and the node
  between the first stage's output mirror and its cascode, both off and of
  L = 8 um, swung to -4.7 V in the charge model, 6.4 V across the mirror's
  oxide (stress bench, every corner). With a 20 ns edge it stays at 1.6 V.
  Fix: the hold-on PMOS is 1/2, for an edge near 50 ns.

Quick re-enable skipped the start sequence
  READY stayed high through a 2 us disable, because VAMP keeps its charge,
  so neither the hold-on nor the armed window ran at the re-enable and the
  output peaked at 3.66 V at ff_hot. Fix: READY's inverter in hold_on is a
  NAND with EN, which discharges the arming delay while EN is low.

GNDCP grounded at disable overstressed C2
  A switch that grounded GNDCP while EN was low put VOUT across C2 right
  after a disable, 5.26 V at ff_hot. It was removed; the open Miller branch
  recovers from the enable step within the armed window.

Bias burst in prereg at re-enable
  With EN low the bias node of prereg floated to VDD through its 2 MOhm
  resistor, and at enable the mirror delivered a burst into the chain that
  lifted the native's gate to 5.52 V (stress bench, ss, -40 C, 3.6 V). An EN
  switch between the resistor and the node made it worse, because the
  resistor's own capacitance, charged to VDD, dumped into the node. Fix: a
  PMOS switches the resistor at its top, so the bias node rests at the
  diode while disabled.

CI time over budget
  The first sign-off run of this loop took 369 CPU-minutes (50 minutes on 8
  cores), about 25 CPU-seconds for each microsecond of a rail transient,
  because the clock edges hold the time step near 0.25 ns and 268 BSIM4
  devices are evaluated at each step. Fix: benches start 0.2 us after time
  zero and hold each level no longer than their rows need, and the
  simulator runs with tolerances of 0.1 nA, 10 uV and 0.1 fC.

Device bypass changed the loop's step response
  With ngspice's device bypass on as well, a 4 us start-up took 56 instead
  of 102 CPU-seconds, but the stability bench at ss_cold and 50 uA read
  26.7 and 28.3 % overshoot (two sign-off runs) against 11.1 % with bypass
  off and the same tolerances (stability bench, ss_cold, iload = 50 uA). A
  simulator shortcut that moves a judged figure by a factor of 2.5 is not
  kept: bypass is off.

CI time with bypass off
  The clean-clone CI run with bypass off took 1966 s on 8 cores and 238
  CPU-minutes, 112 of them in the 18 start-up runs; on 2 cores that is about
  two hours. Two changes that leave the figures in place were kept, from
  3 us of the start-up bench at tt and 50 uA (scratch runs, one process
  each): the KLU sparse solver (results equal to 6 digits) and a largest
  time step of 2 ns instead of the 0.5 ns that the print step implied
  (VOUT - VDD 2.51707 against 2.51694 V, ripple 29.72 against 29.58 mV).
  Together they cut that run from 53.4 to 40.0 CPU-seconds. The stability
  bench at ss_cold, 50 uA then reads 11.59 % against 11.11 %. Trapezoidal
  integration cut it to 29.6 s but moved the ripple to 28.0 mV, and a
  largest step of 5 ns moved VOUT by 1 mV; neither was kept. With both
  kept, the clean-clone CI run took 1514 s and 181.7 CPU-minutes, still
  above the aim of about 120; the count of long transients is set by the
  locked rows, the restart and cold-start rows and their corners.

Load-step bench pulled VOUT below VSS
  The bench's 5 uA sink ran from time zero, so before enable it pulled VOUT
  to -0.73 V at ss_cold, and VAMP with it. The start-up that followed took
  until 3.8 us after enable, and the ripple window 3.5 to 4 us read 230 to
  366 mV there. Fix: the load starts with the enable, as in the start-up
  bench, and the step comes 6 us after enable, when the loop has settled
  from the hand-over at every corner.

Pre-regulator and detector
--------------------------

Native gate over the limit
  The first sizing of the new prereg put the native's gate at 5.49 V at ss,
  3.6 V, with VOUT at VDD + 3.8 V: the 40/1 replica was narrow and the short
  bias device let the current grow with VOUT. Fix: an 80/1 replica and a
  400/1 follower at the same current density, L = 8 bias devices, a 2/1 NMOS
  diode and about 1 uA of bias.

Two-diode bias
  A bias of two stacked diodes with a cascoded sink gained 20 mV of gate
  margin but fell to 0.24 uA at ss_cold, 2.7 V, leaving VAMP at 0.94 V and
  the detector 0.14 V of margin. A single long diode is used.

Detector trip too close to VAMP
  A 6/1 detector tripped at 0.86 V at ss_cold against a VAMP of 0.94 to
  1.0 V, because its weak-inversion VGS spreads about 0.28 V over corners.
  Fix: 24/1, which trips at 0.80 V (ss_cold) and 0.51 V (ff_hot).

Slow restore of the hold-on
  With a 3 MOhm resistor pulling READY down, the hold-on returned 242 ns
  after VOUT was pulled down (tt): the resistor's own capacitance made a
  200 ns time constant. Fix: six 0.42/20 NMOS in series, gates on VDD, for
  66 to 113 ns.

Detector leakage with EN low
  The detector's drain junction in its p-well on VDD conducts through its
  pull-up resistor while VOUT sits below VDD: 42 nA from VDD into VOUT at
  ff_hot (11 nA at tt). It counts against the disabled current, which stays
  under its limit, and is left as it is.

Limiter
-------

Ratioed latch did not flip
  The arming latch from ARM into the VAMP domain was pulled down through the
  bias switch and diode against a PMOS, stuck at ss_cold and drew 29 uA.
  Fix: a cross-coupled level shifter with NMOS inputs.

Slow and costly disarm
  The reference resistor's end capacitance (about 185 fF) recharged from VAMP
  for 1.5 to 2 us after ARM fell, with crowbar peaks of 19 uA. Fix: RBOT is
  precharged at once, BN pulled low and N1 held high while disarmed.

False trip at enable
  With VAMP at VDD - 1.1 V and X at VDD - 1 V, the VDD-side input had no
  headroom, the X side took the tail current and the limiter pulled GATE to
  2.16 V against the hold-on (tt). Fix: a 1/0.5 NMOS from VDD holds N1 at or
  above min(VAMP, VDD - VT).

Limiter fought the hold-on at low VAMP
  In the rail, ARM rises with EN while VAMP is still near VDD - 1 V. The
  comparator then has no headroom, its output rests in the tripped state,
  and its switch pulled GATE down against the hold-on PMOS, so the pump
  started at part amplitude (load-step bench, ss_cold, scratch copy with
  internal nodes). Fix: a series NMOS gated by HOLDB opens the limiter's
  switch while the hold-on is active; the limiter acts only after the
  hand-over, while ARM is still high.

Trip window
  A pair ratio of 4 gave 61 to 81 mV and 3 gave 51 to 65 mV. The 7:2 pair
  centres it at 57 to 74 mV.

Drawn core
----------

Integer division in the layout script
  Tcl's 5 / 2 gave 2 and put the gate strap 0.5 um too high (Magic met1.2).
  Fixed with floating-point division.

Metal 3 pads
  The lone metal 3 pads of the stacked vias were 0.38 um square (met3.6).
  Fixed with 0.5 x 0.5 um pads.

High-voltage tap ring
  The kit's high-voltage substrate ring leaves a marker strip narrower than
  0.6 um (KLayout hvi.1). The outer VSS ring uses the low-voltage ring.

Stimulus cells without layout
  Listing phase_gen, cap_driver and pump_wells in the core's configuration
  without layouts failed core_drive. Only pump_core is listed; the bench
  includes the three netlists from ``build/netlist``.

MIM size
  The kit generator's dialog caps a MIM at 30 um, against the schematic's
  31.6 um. The draw procedure itself draws 31.6 um, and neither DRC deck
  objects.

Well areas
  The drawn deep n-well islands with their n-well rings cover 88 um2 (first
  switch) and 106 um2 (diode switch), against 120 and 170 um2 assumed in
  pump_wells, which now carries the drawn figures.

Devices and models
------------------

Long-channel stacks switched by EN
  Three nfet_g5v0d10v5 of L = 20 um in series, gated by EN, put their inner
  nodes at 10 to 21 V in transient, even with a 100 ns edge, while the DC
  solution stays below 1 V. It is the quasi-static charge model of such long
  channels, not a real stress, but it made the oxide figure 20 V. Fix: the
  reference of ov_limit is a 1.5 MOhm res_high_po and one short EN switch.

Deep n-well to p-well diode of the drivers
  The kit's pw2dn model has a series resistance of 900e-12 Ohm per unit area,
  which gave about 125 uA of false current into GNDCP and a time-step failure
  at ff_hot. It is drawn in cap_driver but left out of the netlist
  (spice_ignore); the substrate diode ps2dn stays in. The missing junction is
  under 70 fF against the 20 pF GNDCP decoupling.

Clock phases and drivers
------------------------

C1 gap too short
  The first cut gave 0.28 to 0.55 ns between the C1 highs, because the weak
  pull-down turned on 0.4 ns late. Fixed with a skewed taper and two more
  feedback inverters of L = 0.9 um, for 1.1 to 1.5 ns.

Both final devices on
  At full amplitude at ff_hot, 0.8 pC flowed through both final devices every
  two periods after the skew, and both switched together at EN edges. Fixed
  with four stage delays of dead time, a 3.5 um pull-down on the NMOS gate,
  and a delayed EN in the NAND4 and OAI22 output gates.

Slow edges at ss_cold
  With a 60 um pull-down and a 36 um pull-up the output reached under 90 % of
  a 1.25 V amplitude through the 1 kOhm switch. Fixed at 80 um and 56 um.

Error amplifier, limiter and pre-regulator
------------------------------------------

Output limiter and clamps
  A current-limit device in series with the second stage ran in triode and
  added a pole near 2 MHz; a clamp into the mirror node latched OUT at 3.9 V
  at ff_hot; a soft clamp leaked and cut the gain to 48 dB. The clamp now
  feeds the first-stage output through a mirror of its own.

Sneak paths with EN low
  A shared EN switch at the mirror sources let 2.4 uA flow from VAMP to OUT,
  and the second stage kept sourcing 1.6 uA at ff_hot. Each branch now has its
  own EN switch and the second stage a series device on the bias node.

Offset and trip spread
  The amplifier's offset sigma was 3.05 mV with a 10 um pair (20 um now). The
  first current-mode comparator of ov_limit had a 20.6 mV trip sigma (4.6 mV
  now, as a gain stage with one accurate mirror), and its delay reached 43 ns
  at ss_cold before the input pair and load were shortened.

Native gate overstress
  The first resistor split of prereg put the native's gate at 5.6 V with a
  3.2 V overshoot at ff_hot. A wider native and a smaller lower resistor bring
  it to 5.46 V, close to the 5.5 V limit.

Benches
-------

Load current before enable
  A 50 uA load present with EN low pulled VOUT below ground, since no DC path
  feeds VOUT from VDD while the pump is stopped. The startup bench now applies
  the load with EN.

Measures evaluated twice
  ``.meas`` lines with ``param=`` in a deck that also runs from ``.control``
  were evaluated a second time and failed. Such decks now measure inside
  ``.control``.

Top cell not a subcircuit
  xschem comments out the ``.subckt`` line of the top cell by default, so the
  netlists could not be included by hand. ``xschem/xschemrc`` sets
  ``top_is_subckt``.

Crossings of the specification's ranges
---------------------------------------

Each block bench was run once outside CI with ``build/crossings.toml``, a
copy of the block benches with the corners below and no rows (``signoff sim
build/crossings.toml BENCH --corner C``, schematic, options
``reltol=1e-3 method=gear``): ss_cold_27 (ss, -40 C, 2.7 V, high R and C),
ss_cold_36 (ss, -40 C, 3.6 V, high R and C), ff_hot_27 (ff, 85 C, 2.7 V, low
R and C), ff_hot_highrc (ff, 85 C, 3.6 V, high R and C) and ss_cold_lowrc
(ss, -40 C, 2.7 V, low R and C). The figures against the limits of the own
rows, lowest to highest over the five crossings:

========================  ===================  ==================
Figure                    Five crossings       Row limit
========================  ===================  ==================
amp gain_db               53.3 to 78.7 dB      at least 60 (tt)
amp offset_mv             -0.24 to -0.03 mV    (sigma row at tt)
driver swing_pct          98.5 to 99.3 %       at least 90
driver edge_ns            0.79 to 4.14 ns      at most 5
prereg vamp_minus_vdd     0.801 to 1.020 V     0.8 to 1.3
prereg native_gate_v      5.04 to 5.45 V       at most 5.5 (3.6 V)
holdon_release_v          1.13 to 1.75 V       1.0 to 2.0
arm_window_us             1.12 to 1.98 us      0.8 to 3
holdon_restore_ns         63 to 117 ns         at most 300
phase c1_gap_ns           0.89 to 1.66 ns      at least 0.5
phase c2_gap_ns           1.39 to 1.84 ns      at least 0.5
limit trip_mv             55.0 to 75.7 mV      33 to 100
limit delay_ns            14.6 to 20.0 ns      at most 30
limit idle_ua             0.0008 to 0.0016 uA  at most 0.01
ceiling level_v           1.759 to 1.873 V     1.7 to 1.95
ceiling hold_v            1.884 to 1.989 V     at most 2.05
ceiling sink_ua           29.9 to 84.6 uA      at least 25
ceiling idle_ua           1.0e-6 to 3.1e-5 uA  at most 0.01
supply_ok delay_ns        1.42 to 1.98 ns      at most 20
supply_ok hold_off_ns     0 to 287 ns          at least 100
========================  ===================  ==================

The limiter rows are those of the cell that the ceiling replaced. The ceiling
and supply_ok rows were added later, from one run of the same file with the
two benches on the cells of commit 9527245 (the ceiling with its sink mirror
of 4 and its lower string of 3 x 50 squares). Before that ceiling, sink_ua
read 22.4 uA at ff_hot_27 (see "Ceiling sink at fast, hot and 2.7 V").

Every block works at every crossing, and every limit in the table holds
there except the amplifier's gain, whose row is judged at typical alone, and
supply_ok's hold-off, which is 0 at ss_cold_27 and ss_cold_lowrc: at -40 C no
device of the cell conducts at VDD = 1.0 V, as at ss_cold, where its row is
not judged and the rail's supply_return rows hold the dip instead.
Two figures to watch:

Amplifier gain at fast and hot
  gain_db reads 54.0 dB at ff_hot_27 and 53.3 dB at ff_hot_highrc, against
  77 to 79 dB when slow and cold. The row amp_gain is the specification's
  gain budget at typical (65.4 dB) and is met there. The fall at fast and
  hot was not traced further to a device. With the pump's
  gain of about 2 from GNDCP to VOUT and the sense divider, 53 dB leaves a
  set-point error of a few millivolts over the load range, inside the
  regulation window; regulation at ff_hot is met at 0 and 50 uA. Listed, not
  mended.

Pre-regulator headroom at fast, hot and 2.7 V
  vamp_minus_vdd reads 0.801 V at ff_hot_27, 1 mV above the row's lower
  limit, which the row checks only at ff_hot, 3.6 V (0.822 V at
  ff_hot_highrc). The amplifier needs about 0.1 V of VAMP headroom (review
  of the loop plan), so the margin in function is wide. Listed, not mended.

The hold_on bench's disabled VOUT current at fast and hot reads -41 and
-32 nA, the leakage of the detector's path from VOUT; the rail's
disabled_current row, at 85 C, is met.

Real-number model
-----------------

The runs below were made with ``benches/model.tcl`` by hand on the netlists
that signoff writes for the bench at tt (schematic with the extracted core),
before the bench was in the configuration; the last one is run B of the
datasheet.

Output resistance fitted at full amplitude
  Holding VOUT at VDD + 1.5 and 2.5 V at full amplitude gave 656 and 570 uA,
  a slope of 11.6 kOhm and an open-circuit output of 9.1 V above VDD, far
  above what two stages of 3.3 V can give. At such currents the switches, not
  the capacitors, set the drop. Fix: Rout comes from a load step of 100 to
  200 uA with GNDCP held 1.1 V above VSS, near the amplitudes that the start-up
  and regulation use (5.79 kOhm), and the full-amplitude point only sets the
  open-circuit output.

Output capacitance taken from a small-signal run
  An AC run at VOUT with the clock stopped gave 30.5 pF, but the droop of
  VOUT during start-up called for about 50 pF: while the pump runs, the
  flying capacitors' charge must follow VOUT. Fix: Ctot is the load step's
  time constant over Rout (41.3 pF).

Loop pole from the wrong step, and a limiter that stopped the pump at once
  With the pole taken from the recovery after a limiter trip (193 ns, which
  holds the limiter's own release delay) and the amplitude driven to zero
  while limited, the model overshot to 3.45 V and entered the window after
  1.97 us, against 1.26 us on the transistors (57 %). The transistors' gate
  falls to its clamp within about 40 ns of the hold-on release, and when the
  limiter acts GNDCP rises at once only until the pump stops delivering, then
  slowly. Fix: the pole comes from the hold-on release (39.8 ns), the limited
  amplitude drops at once to the level at which the pump stops and then decays
  with the measured TAU_DROP, and the gate is held low for the measured
  recovery delay (148 ns) after VOUT falls below the set point. The error is
  then 6.2 %.

Weak hold-on fault not caught
  The planned fault, the hold-on PMOS ten times weaker (L = 20 where 2 was
  meant), leaves the transistors' start-up at 1.255 us against 1.257 us
  (scratch run with the patched netlist, and the model bench on it: 5.8 %).
  The hold-on only lifts the pass gate, which has about 0.3 pF on it while
  ARM holds the Miller branch open, so a tenth of its current still does it
  in tens of nanoseconds. A top level without its tank capacitor was tried as
  well (scratch): the transistors enter the window after 1.134 us and the
  model's error stays near 4 %. The fault stays in, listed in
  ``signoff/pending``. A third slip is caught: the C1 driver of chain B
  wired to chain A's phases in the top level (``signoff sim`` of the model
  bench on a patched copy at tt). The transistors then start without
  overshoot and enter the window after 0.917 us, while the model, whose pump
  figures come from the core deck's own wiring, needs 2.404 us (162 %). With
  the final bench it needs 2.287 us (149 %).

Pump fit outside its range at ss_cold
  With GNDCP held 1.1 V above VSS and 500 uA at full amplitude, the fit at
  ss_cold gave a = 2.03 and VD = 3.1 V, because 2.7 V of supply cannot carry
  500 uA near the operating point. Fix: the full-amplitude point holds VOUT at
  VDD + 2 V and reads the current, and the reduced amplitude is the armed
  amplitude that the loop run measures just before. The fit is then physical
  at tt and ff_hot (a = 0.92 and 0.89); at ss_cold a = 1.12. The model meets
  its row at tt (6.1 %) and is 49.7 % and 46.2 % off at ss_cold and ff_hot,
  where the limiter's delay at the start-up's own rise rate, not at the
  bench's 2 V/us, sets the number of trips. Not mended; the row is judged at
  tt.

Closed-loop start-up
--------------------

The runs below are scratch runs of the schematic cells with the extracted
core (ngspice with the sign-off's options, 4 to 9 us transients), made while
the start-up plan was written.

Pass gate held on a replica diode
  Holding GATE on the 1:5 diode of the armed window during the hold-on, so
  that the pump drew a limited current, gave 215 uA of pass current at
  ss_cold and about 1 mA at ff_hot, since the diode's feed came from VDD
  through a resistor. ss_cold at 50 uA never started (VOUT fell to 2 V below
  VDD) and ff_hot at 0 uA peaked at 3.83 V. Fix: the hold-on paces the
  amplitude through the closed Miller branch and a ceiling bounds it.

Ceiling of two PMOS diodes
  A ceiling set by two PMOS VSG from VDD to GNDCP sat near 2.6 V at ss_cold
  (each VSG about 1.3 V at a few microamperes and -40 C), which is the full
  amplitude there, and near 1.6 V at ff_hot, below what 50 uA needs. The
  restart at ss_cold, 50 uA peaked at 3.28 V. Fix: a res_high_po divider
  across the amplitude against REFN, which puts the ceiling at
  1.25 V / 0.625 = 2.0 V at every corner.

Full amplitude at enable
  With EN low the pass device's leakage pulled GNDCP to VSS at ff_hot (it
  sat near VDD - 0.5 V at tt), so the first period after enable ran at full
  amplitude and the paced hold-on had nothing to pace: 3.67 V at ff_hot,
  0 uA. Fix: a PMOS holds GNDCP at VDD while EN is low.

Ceiling comparator
  The first ceiling was a five-transistor comparator whose output drove the
  GATE sink. Its output could not fall below the pair's tail node, 1.2 to
  2 V at ff_hot, so the sink was always on and the rail never started there.
  With a PMOS second stage it worked but cycled with a 150 ns period, GATE
  swinging between 0.07 and 1.5 V. Fix: no second stage; the pair steers its
  tail, and the REFN side's current is mirrored with a gain of 8 into the
  sink.

Soft ceiling
  With a degenerated pair (W/L = 1/2) the sink balanced the amplifier's 4 uA
  well below 2 V, and at 50 uA VOUT - VDD sagged to 1.6 V while armed (tt,
  restart). Fix: a pair of W/L = 4/1; the sag is now 2.27 to 2.35 V.

Supply return with the ceiling disarmed
  VDD falling to 1.8 V for 0.7 us and returning: GNDCP followed the return by
  only about half, since the pump capacitors in their low phase load it as
  much as its decoupling, so the amplitude jumped from 1.3 to 2.05 V at
  ff_hot while VOUT - VDD was at 1.4 V. VAMP kept its headroom, the hold-on
  did not act, and the loop alone overshot to 2.84 V (ff_hot, 50 uA). Fix:
  error_amp reports a deficit (LOWB), which keeps ARM and the ceiling on
  while VOUT - VDD is below about 2 V. The peak after the return is then
  2.52 to 2.54 V at 50 uA.

Deficit threshold
  With a sink of an eighth of the tail, LOWB fell at VOUT - VDD of 2.05 to
  2.16 V, within 0.1 V of the ceiling's sag at 50 uA, and a sag below it
  would have kept the rail armed. Fix: a sixteenth of the tail, 1.95 to
  2.07 V (X 0.14 to 0.18 V below VDD).

Start-up beyond the rated load
  At 100 uA from enable the rail starts at tt and ff_hot (3.7 us), and at
  ss_cold it does not: the ceiling holds the amplitude near 2 V where the old
  hold-on gave the full 2.7 V, and at -40 C that does not lift VOUT against
  twice the rated load. The specification's 50 uA starts at every corner.
  Not mended.

Native gate against its substrate at slow, cold and 3.6 V
  The stress figure at ss_cold, VDD = 3.6 V, is set in steady regulation by
  prereg's PG node, the gate of the two natives, whose body is the
  substrate: PG sits one NMOS VGS and one native VGS above VDD. The target
  of 5.3 V needs PG lower by about 0.13 V there, while VAMP - VDD at ff_hot
  must stay at or above 0.8 V (prereg_headroom). Scratch operating points of
  prereg alone, VOUT at VDD + 2.5 V and 12 uA on VAMP, PG at ss_cold, 3.6 V
  and VAMP - VDD at ff_hot:

  ========================================  ========  ===============
  Attempt                                    PG        VAMP - VDD, ff
  ========================================  ========  ===============
  as drawn (diode W = 2 um)                  5.434 V   0.850 V
  1: diode W = 8 um                          5.342 V   0.739 V
  2: chain current halved (mirror W = 2)     5.387 V   0.786 V
  3: diode W = 8 um, replica W = 160 um      5.322 V   0.713 V
  ========================================  ========  ===============

  Every change that lowers PG at slow and cold lowers the headroom at fast
  and hot by about as much, because both follow the same NMOS VGS, and none
  of the three meets both. The cells stay as drawn and stress_margin stays
  open at ss_cold with its figure.

Supply return from 1.0 V at slow and cold
  The sign-off run of c9ffbc2 read 2.826 V at ss_cold, 50 uA, after VDD
  returned from 1.0 V (row supply_return_peak). The 50 uA load discharges
  VOUT during the dip, so VOUT - VDD is 1.36 V at the return; VAMP is then
  only 0.33 V above VDD, so LOWB, sourced by the amplifier, stays high; the
  hold-on's detector does not drop HOLDB within the 0.3 us that VAMP is low;
  and supply_ok, at -40 C with VDD at 1.0 V, never withdrew the enable. The
  return couples GATE up to 1.23 V and the amplitude to 2.1 V with ARM low,
  and the loop alone overshoots. Attempts on that deck (scratch copies of the
  sign-off run): as drawn, 2.826 V; the LOWB sink doubled (MLR W = 1 um),
  2.823 V; supply_ok's first inverter skewed further (8/0.5 against
  0.42/8), 2.826 V. None is kept; the row stays open at ss_cold. A scratch
  run with REFN, EN and the clock held at their steady levels through the
  dip had read 2.53 V for the same case, which is why it was missed before
  the sign-off run.

Start-up bench on a rail that never starts
  The planted fault of a hold-on ten times weaker keeps VOUT below VSS at
  50 uA, and the start-up bench's post-processing stopped on "never
  settles", so signoff saw no value and counted no catch. The bench now gives
  a rail that is still outside the window at the end the whole window of
  15 us, a lower bound that fails startup_time and startup_goal.

Clock path current and drawn blocks
-----------------------------------

Zero-load current of the clock path
  The rail drew 208.2 uA at zero load at tt. Scratch runs of phase_gen and
  the four drivers with GNDCP held 1.4 V below VDD and VOUT held at
  VDD + 2.5 V (schematic, extracted core, tt) split it as follows, before
  and after the drivers were resized:

  ==================================  ========  ========
  Current at tt                       Before    After
  ==================================  ========  ========
  phase_gen from VDD                  29.6 uA   29.7 uA
  drivers from VDD                    115.7 uA  74.8 uA
  of which drivers VDD to VSS         73.2 uA   26.6 uA
  of which into GNDCP                 40.6 uA   47.9 uA
  ==================================  ========  ========

  The VDD-to-VSS part was the gate charge of the output stages (PMOS
  W = 56 um, NMOS W = 80 um) and their pre-stages, swung over the whole VDD
  four times per period. In the whole rail (scratch idle deck, tt) the
  drivers drew 158.1 uA, phase_gen 29.5 uA and the core's first switches
  20.7 uA, and the rail drew 20.8 uA from VOUT itself (5.0 uA in the
  divider, 11.5 uA in the amplifier through prereg, 2.9 uA in prereg and
  1.4 uA in hold_on).

  The edge row bounds the output stage. At ss_cold with 1.25 V of amplitude
  the driver output falls short of 90 % of the swing within 5 ns as soon as
  its resistance is no longer small against the pump switch, so halving both
  output devices (PMOS 28 um, NMOS 40 um, pre-stages halved) gave a 9.7 ns
  edge and NMOS 48 um gave 7.3 ns. Attempts on idle_goal, each in the
  scratch idle deck with the driver bench at ss_cold:

  ===========================================================  ========  =======
  Driver                                                       Idle, tt  Edge
  ===========================================================  ========  =======
  as before (PMOS 56 um, NMOS 80 um, pull-down gate from VSS)  208.2 uA  1.96 ns
  1: pull-down inverter M8 on GNDCP in the isolated p-well     190.9 uA  1.88 ns
  2: as 1, PMOS 40 um, its pre-stage scaled (M3 3.2, M4 1.1)   182.6 uA  4.34 ns
  3: as 2, NMOS 64 um                                          177.8 uA  4.38 ns
  ===========================================================  ========  =======

  Attempt 3 is the drawn driver. M8 on its own source halves the charge of
  the NMOS gate, which now swings over the amplitude, and leaves its
  overdrive as it was. M8 with its source on GNDCP but its body on VSS lost
  so much drive to the body effect that both output devices conducted
  together, and the drivers drew 257 uA more in the split deck; it shares
  M10's p-well instead.
  idle_goal stays open: 178.6 uA with the blocks on their schematics
  (sign-off run of the rail) and 191.6 uA with phase_gen, the drivers and the
  divider drawn and extracted (run D of the README), whose wiring adds about
  13 uA. Of the drivers' remaining current about 100 uA is the pump's
  own charge for the 20.8 uA drawn from VOUT, against 41.6 uA for ideal
  plates, so the rest would come from R27 and the plates' parasitics, not
  from the drivers.

Phase generator layout
  With one gate pad the kit's generator moves the diffusion 0.18 um (PMOS)
  or 0.155 um (NMOS) off the origin, which gave 1810 Magic errors on the
  first draw. The script applies the offsets where it places each gate.
  The 2.5 um and 0.84 um PMOS pairs of the PD gates could not share a strip
  between subcells, so they sit on two diffusions joined in metal 1. The
  metal 2 to metal 4 stack of the feedback crossing broke the metal 3
  minimum area and got 0.5 um pads, as in the core.

Phase gaps after extraction
  The extracted generator gives C1 gaps of 1.91, 2.53 and 1.79 ns (tt,
  ss_cold, ff_hot, signoff/phase_gen.toml) against 1.36, 1.73 and 1.29 ns on
  the schematic. The taps a1, a2, a5 and a6 run 20 to 35 um to the output
  gates and carry 8 to 17 fF, where the schematic had 5 fF on a6 and b6
  alone.

Driver layout
  M10's and M8's guard rings overlapped, and their high-voltage n+ implants
  were 0.66 um apart (hvntm.2 asks 0.7); the rings are now 0.6 um apart. M8
  reached into the deep n-well's ring (nwell.5a) and M7's n-well sat 0.07 um
  off it (nwell.2a, nwell.7); both were moved. A 0.02 um gap between the
  pull-up columns broke nwell.8 and hvi.5 and was filled. The net3 riser
  started above M5's drain and left an LVS open.

Driver edge with resistance extracted
  The extracted driver's rise at ss_cold is 4.85 ns with resistance
  extracted, 0.47 ns slower than the schematic. Shorting each net's
  resistance in copies of the run put 0.57 ns on OUT and 0.48 ns on VDD,
  about 90 % of it in the p+ diffusion contacts of M9's strips, which wider
  metal cannot reduce. A C-only extraction gave 4.20 ns because it drops
  that resistance and the schematic's nrd and nrs, so the block
  configurations extract the driver with resistance.

Well diode of the drivers
  Magic extracts no deep n-well diode, so the driver's ps2dn junction moved
  to driver_wells (four diodes of 219 um2 and 59 um, the drawn deep n-well
  with its n-well ring), which the rail places beside the drivers, as
  pump_wells does for the core.

Cells of a bench without layout
  A configuration of kind analog counts a row as met on the schematic alone
  while its bench holds a listed cell with no layout. phase_gen.toml and
  cap_driver.toml therefore list both drawn cells, so each block's row is
  judged with the generator and the drivers extracted. sense_pair's bench
  includes the amplifier's netlist itself, as the core's bench includes its
  drivers.

Sense divider layout
  A 384 um unit drawn straight would make a column of 390 um beside a core
  of 166 um. Each unit is three 128 um segments in series; Magic extracts a
  segment at the generator's length and netgen merges three into the
  schematic's unit. The locked row draws its mismatch samples at tt only, so
  an own row, sense_set_point_corners, holds the same figure at ss_cold and
  ff_hot.

Planted fault on a drawn block
  The fault that bypasses EN gating patched phase_gen's schematic only. Once
  the rail simulated the extracted generator, disabled_current no longer saw
  it. The patch now makes the same change in the schematic and in the layout
  script (the front end's enable track is split after the ENB inverter and
  its other part tied to VDD), so the patched layout still matches its
  patched schematic and the extraction carries the bug.

CI time with the drivers extracted with resistance
  With every block drawn and the drivers extracted with resistance, ``.ci/run``
  took 2278 s and 229 CPU-minutes on 8 cores (clean clone of 1b9b88e), which
  on 2 cores would approach the 120 minute limit. The idle bench at tt took
  235 s with the drivers' resistance and 155 s without it, for 191.71 against
  191.58 uA. The rail now extracts cap_driver with capacitance only, and the
  edge that the resistance slows is held by the own row driver_edge in
  ``signoff/cap_driver.toml``, extracted with resistance (4.93 ns at ss_cold
  against 5 ns).

Start-up from a discharged output
---------------------------------

Amplifier wells clamped the pass gate
  A 50 uA load that keeps drawing while EN is low, as the switch load of a
  duty-cycled radio does, holds VOUT 5 to 19 mV above VSS at enable. prereg
  then gives VAMP at VOUT, and the unpowered amplifier's output PMOS, whose
  drain is GATE and whose n-well is VAMP, clamped GATE a diode drop above
  VAMP. The hold-on's current went into that junction, so it could not raise
  the amplitude, and VOUT stayed near VSS. The start-up bench with the load
  drawing from before enable read VOUT - VDD = -2.637 V 15 us after enable at
  ss_cold, with 331.6 uA from VDD (``signoff sim`` of the start-up bench at
  ss_cold with ipre = 50 uA). No bench had reached this state, because each
  switched its load on with EN, from a VOUT a switch drop below VDD. Fix
  (first attempt): an NMOS of W/L = 2/0.5 in pass_stage in series with the
  amplifier's output, its gate on HOLDB, opens the amplifier from the gate
  while the hold-on acts. In regulation it passes the gate's 1.0 to 1.1 V with
  VDD on its gate. In run F the rail enters the window 1.38 to 2.28 us after
  enable with the load drawing from before enable at the three corners, and up
  to 2.45 us at 2.7 V and 85 C, with start-up peaks of 2.509 to 2.528 V. The
  start-up with the load switched on at enable moved by less than 0.05 us
  (1.434, 2.192 and 1.326 us against run D's 1.469, 2.143 and 1.292 us).

Model ceiling against the amplifier's full slew
  With the amplifier no longer taking part of the hold-on's current, the
  hold-on's ramp at ff_hot rose from 2.45 to 3.72 V/us, and the model bench
  read start-up errors of 26.7 % at ff_hot, 13.1 % at tt and 1.9 % at ss_cold
  (``signoff sim`` of the model bench at each corner, before the model
  change). The model's ceiling took a fixed share of whatever drive reached
  the gate, so it balanced the amplifier's full slew at the same amplitude as
  the small drive near the set point where VCLK_CEILING is measured. After the
  release it held the amplitude 0.05 to 0.1 V below the transistors, and VOUT
  rose more slowly. A scratch start-up at ff_hot with the sink, the
  amplifier's output and the Miller branch probed showed the sink following
  the amplitude: 0.4 to 1.5 uA at 1.55 to 1.66 V while the amplifier gave 4.6
  uA, where the model's share took 30 to 100 % of it. Fix: the model's sink is
  a function of the amplitude, equal to the drive at which each level is
  measured (SLOPE_HOLD at VCLK_HELD, CEILING_DRIVE, KI times 0.1 V, at
  VCLK_CEILING), and grows an e-fold per CEILING_WIDTH. Run F reads 3.2, 3.3
  and 4.2 % (tt, ss_cold, ff_hot).

CI time with the loaded start-up rows
  The rows with the load drawing from before enable add 14 start-up runs of
  15 us (three corners, four runs at 2.7 V, six mismatch samples and the
  duty-cycled frame). In run E (``.ci/run`` on a clean clone of 58aa645) CI
  took 2983 s and 327 CPU-minutes on 8 cores, the start-up bench 135 of
  them over 36 runs and the 14 new runs about 52; run D had taken 165.6
  CPU-minutes for the checks without them. A start-up deck at tt took 167 to
  185 s alone and 224 s on average with eight runs at once, so much of the
  rise is the machine and its load. Saving only the measured nodes cut the
  start-up deck's memory from 430 to 180 MB and its time alone by a tenth;
  the same change in six other rail benches gave no gain with seven runs at
  once and was left out. startup_peak_36 no longer repeats at ff_hot the two
  runs of startup_peak. On 2 cores the checks would take about 170 minutes
  at run E's CPU time, over CI's 120 (an estimate, not a run).

Ceiling at the crossings
------------------------

Ceiling sink at fast, hot and 2.7 V
  The crossing run at ff_hot_27 (ff, 85 C, 2.7 V, low R and C) gave a
  ceiling sink of 22.4 uA at 2.4 V of amplitude against the 25 uA of
  ceiling_sink, which the three corners never showed, since only ss_cold
  runs at 2.7 V (25.8 uA there). The tail is half a hold-on current, drawn
  by a PMOS whose VSG is VDD, so it falls with VDD. A sink gain of 8 in
  place of 6 (MK W = 4 um) lowered the levels by about 25 mV, and the lower
  string of 3 x 49 squares in place of 3 x 48 took back only 14 mV of it;
  3 x 50 (ratio 0.625) puts them back within 5 mV. Ceiling bench
  (``signoff sim`` of build/crossings.toml, schematic):

  ==========================  ==============================  ==============================
  Corner                      Before: level, hold, sink       After: level, hold, sink
  ==========================  ==============================  ==============================
  tt                          1.801 V, 1.917 V, 42.6 uA       1.803 V, 1.912 V, 56.8 uA
  ss_cold                     1.868 V, 1.984 V, 25.8 uA       1.873 V, 1.975 V, 34.7 uA
  ff_hot                      1.756 V, 1.887 V, 49.0 uA       1.754 V, 1.879 V, 65.1 uA
  ff_hot_27                   1.832 V, 2.024 V, 22.4 uA       1.827 V, 1.989 V, 29.9 uA
  ==========================  ==============================  ==============================

  The own row ceiling_sink_27 keeps the case. In run F the listed misses
  read as before or lower (supply_return_peak 2.815 V against 2.817 V,
  stress_margin 5.457 V, idle_goal 191.6 uA).
