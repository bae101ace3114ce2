Design review
=============

The plan was reviewed twice before design by reading and hand calculation, with
no simulation. Each finding below was checked against the plan, and the plan
was changed where it held. The last column names the run that covers it; a row
of ``signoff/rail.toml`` is named by its row name.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The pass device is a current sink, so the plant pole sits at 80 to
       125 kHz and not at 850 kHz. A plain Miller amplifier crossing at
       300 kHz keeps 5 to 40 degrees of margin and a 45 uA step rings for
       about 10 us.
     - blocks stability and the load-step rows
     - The amplifier is an integrator with a zero. In the first schematic the
       integrating capacitor (3.9 pF) and its series resistor (340 kOhm) sit
       from the first-stage output to VAMP, and the output is a current into a
       replica of the pass device (see Changes after the review).
     - stability, step_settle_heavy, step_settle_light, step_crossings_heavy,
       step_crossings_light at every corner
   * - R2
     - At enable the pump heads for VOUT - VDD = 5.9 V at ff_hot within
       0.2 us. The Miller-limited amplifier needs microseconds, so the diode
       switch oxide and the MIM capacitors are overstressed and the wound-up
       amplifier can start a limit cycle.
     - blocks oxide_stress
     - ov_limit pulls the pass gate down within 30 ns once VOUT - VDD passes
       about 2.7 V, to one pass-device VGS rather than to VSS.
     - oxide_stress with re-enable in its sequence (the stress bench also
       prints max_mim_v), startup_time, powerup
   * - R3
     - With EN low, VOUT sits near VDD - 0.5 V. Any branch from VOUT to VSS
       draws 3 to 5 uA from VDD through the well junctions.
     - blocks disabled_current
     - No branch fed from VOUT reaches VSS with EN low. The amplifier and
       limiter lose their bias, and the prereg leg returns only to VDD.
     - disabled_current at 85 C at every corner
   * - R4
     - X was drawn on INP while the cell table had the output falling with X,
       so a block built to its port names would close a positive loop.
     - blocks every regulation row
     - error_amp is conventional (OUT rises with INP - INN); X drives INN and
       VDD drives INP.
     - amp_polarity and amp_gain at tt; regulation
   * - R5
     - With its body on VSS, the drivers' final pull-down has a threshold of
       1.41 V at ss_cold, above the 1.25 V amplitude at which the drivers
       must still switch.
     - fails the stated driver case
     - The pull-down sits in an isolated p-well tied to GNDCP, in a deep
       n-well on VDD.
     - driver_low_amplitude and driver_low_amplitude_edge at ss_cold
   * - R6
     - The native NMOS of prereg carries a body effect of 0.5 to 0.8 V, so
       one PMOS VSG of gate bias leaves VAMP only 0.3 to 0.55 V above VDD.
     - costs amplifier headroom
     - The native's gate sits one PMOS VSG plus a resistor drop above VDD.
     - prereg_headroom at every corner; oxide_stress
   * - R7
     - A deep n-well on VOUT makes vertical bipolars that inject start-up
       charge into the substrate and return current from VOUT to node 2.
     - regulation and latch-up in silicon
     - Wells are tied as in the wells table, and their diodes are drawn into
       the schematic.
     - startup and load_current with the well diodes in the netlist
   * - R8
     - The planned fault "sense switch left on with EN low" moves the disabled
       current by at most 1.3 uA, so it may go uncaught.
     - a required fault not caught
     - The fault planted instead is "EN gating bypassed in phase_gen".
     - the fault's own run, ``tests/faults/en_gating_bypassed.patch``
   * - R9
     - The supply budget left out the charge of the pump nodes' own
       parasitics and underestimated the drivers.
     - costs margin on the stretch row
     - Cs is kept under 0.4 pF a node and each driver under 0.2 pF of gate
       charge.
     - load_current, idle_current (stretch)
   * - R10
     - About 40 runs with 1 ns edges may not fit a 30-minute CI on 8 cores.
     - costs the CI aim
     - The CPU time of each bench is measured on the first schematic;
       load_step, stability and idle start from an initial condition.
     - CI time printed by ``.ci/run``; the bench times in ``doc/notes.rst``

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A zero placed on the plant pole leaves that pole in the load response.
       With a 45 uA step into about 130 pF reflected and a 400 kHz
       crossover, 72 mV remain at 3 us, against a 30 mV band.
     - blocks step_settle_heavy and step_settle_light
     - Not fixed. Four recorded attempts in ``doc/notes.rst``: a higher
       crossover loses the margin to a second pole near 1 MHz, and the step
       back to 5 uA trips ov_limit. The rows stay pending.
     - step_settle_heavy, step_settle_light, step_crossings_heavy,
       step_crossings_light, stability
   * - S2
     - When both C2 phases are low at once, each cross-gated PMOS last switch
       sees about 2 V of gate drive and discharges VOUT into C2. Overlapping
       highs would instead discharge node 1 into VDD through the first
       switches.
     - ripple over 75 mV and lost charge
     - phase_gen gives the C1 drivers phases whose highs never overlap and
       the C2 drivers phases whose lows never overlap.
     - phase_c1_gap and phase_c2_gap at every corner; ripple
   * - S3
     - The deep n-wells of the diode switches sit on node 1. Their diodes to
       the substrate would vanish from a capacitance-only extraction of the
       drawn core, and LVS would compare schematic diodes against none.
     - the extracted core can pass with too little Cs
     - Nodes 1A and 1B are ports of pump_core, and the well diodes are in a
       cell of their own, pump_wells, kept beside both the schematic and the
       extracted core.
     - startup and ripple rows, which always include pump_wells

Changes in the first schematic
------------------------------

The first schematic changed the plan in three places. They were checked by
simulation only; no independent review of them was made.

* GATE is the diode of a 1:20 replica of the pass device, and the amplifier
  drives it with a current. A limiter trip therefore no longer winds up the
  integrator through a Miller capacitor.
* The weak permanent pull-up on GATE became a 10-unit pull-up that a timer
  enables for about 4 us after EN rises, because the amplifier's output sink,
  biased from VAMP, outweighed a weak pull-up before the amplifier could
  drive its output up. No circuit restarts the pump if VOUT collapses after
  the window, which is why powerup is open.
* The input pair of the amplifier is degenerated for slew, which costs its own
  gain (amp_gain is open).

Review of the first schematic
-----------------------------

The first schematic was reviewed from the waveforms of a clean-clone CI run at
every corner and from its netlists. The last column names the row or run of
the rebuilt loop that covers each case.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The start-up pull-up ends on a 4 us timer. An event that drops VOUT
       below about VDD + 1.8 V afterwards leaves the amplifier without supply
       and GATE low, and the rail stays off until EN is cycled. powerup read
       -1.6 V at tt and -2.1 V at ff_hot.
     - blocks powerup
     - A hold-on powered from VDD pulls GATE to VDD whenever EN is high and
       the amplifier lacks headroom, with no timer.
     - powerup and restart at every corner
   * - R12
     - Slow, -40 C, VDD = 3.6 V: the rail never started, because 16 uA of
       pull-up through the 1:20 replica capped the pass current near
       0.3 mA. The oxide figure of that run came from a rail that never
       started.
     - a dead start inside the specification's ranges
     - The hold-on drives the pass gate to VDD, so the pass device is in
       triode and GNDCP sits near VSS. The stress bench prints the output at
       the end of each enable.
     - cold_start at 0 and 50 uA; stress.started_v
   * - R13
     - ov_limit tripped 0.21 V above the set point with no hysteresis, and the
       rail cycled between 2.47 and 2.70 V at 5 uA, before the step and after
       the step back.
     - blocks the light step rows
     - ov_limit is armed only while the hold-on is active and for a short
       time after it releases.
     - step rows; light_ripple
   * - R14
     - With no GNDCP capacitor the plant pole sat near 50 kHz, below the
       120 kHz zero, so the loop was a double integrator near crossover.
     - blocks stability and step_settle_heavy
     - GNDCP is held as a voltage by a Miller capacitor around the pass
       device and 20 pF of decoupling (see the loop plan below).
     - stability and the step rows at every corner
   * - R15
     - No capacitor spanned a gain stage, so the amplifier was not the
       Miller-compensated two-stage amplifier of the specification. amp_gain
       read 42 dB.
     - departs from the specified circuit
     - The pass device is the second stage, with the Miller capacitor and its
       series resistor across it.
     - amp_gain
   * - R16
     - prereg's native gate followed the output overshoot and a PMOS VSG,
       5.46 V at tt during start-up.
     - oxide_stress at slow and cold, 3.6 V
     - The gate sits one NMOS VGS and one replica native VGS above VDD, fed
       by a current source from VOUT.
     - prereg_headroom; oxide_stress with a started rail
   * - R17
     - The load-step bench started 3 us before the step from an initial
       condition and was not settled there.
     - the step rows measured from an unsettled state
     - The load starts with the enable, the bench settles for 6 us, and it
       prints the ripple over the 0.5 us just before the step.
     - light_ripple
   * - R18
     - ov_limit's bench fed no row, so CI never ran it.
     - an untested block
     - Rows on its trip level, delay and trip spread.
     - limit_trip, limit_delay, limit_trip_sigma
   * - R19
     - cap_driver's comment cited a GNDCP decoupling capacitor that no cell
       had.
     - a false statement in a source
     - The 20 pF decoupling is in pass_stage.
     - reading
   * - R20
     - The load-step bench took the final value 3.5 to 4 us after each step,
       so a slow tail shortened the measured settling.
     - the step rows could pass on a slow tail
     - Each level is held 6 us, twice the settling limit, and the final value
       is the mean of its last 0.5 us.
     - load_step bench
   * - R21
     - No schematic had a wire, so a sheet read as a netlist laid on a grid.
     - review and reuse of every cell
     - Every leaf cell is joined by wires, supplies at top and bottom, with
       labels only for ports and nets that leave the sheet. The six cells
       redrawn last kept their netlists, compared before and after by Netgen
       and device by device.
     - reading; LVS of the drawn core against its redrawn schematic

Loop plan
---------

The plan below replaces the first schematic's regulation loop. It was written
before the transistor-level cells, from the measured plant and from runs of
the pump with an ideal transconductor in place of the amplifier (scratch runs,
not kept as benches).

Plant
~~~~~

With GNDCP held by a source through 10 Ohm and 20 pF of decoupling, the
schematic pump (phase_gen, four drivers, core, wells, tank, sense pair,
20 pF load) gives these figures at VOUT - VDD = 2.5 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Amplitude, 5 uA total load
     - Amplitude, 55 uA
     - GNDCP current, 5 uA / 55 uA
     - dVOUT / d amplitude
   * - tt
     - 1.58 V
     - 1.74 V
     - 83 / 187 uA
     - 1.94 to 1.98
   * - ss_cold
     - 1.63 V
     - 1.77 V
     - 81 / 184 uA
     - 1.96 to 2.00
   * - ff_hot
     - 1.53 V
     - 1.72 V
     - 79 / 182 uA
     - 1.93 to 1.96

A 20 mV amplitude step at tt settles with a time constant of 0.32 us at
55 uA, 0.42 us at 10 uA and 0.77 us at 5 uA, so the plant pole moves from
500 kHz down to 200 kHz as the load falls. The rail itself draws about 13 uA
from VOUT (sense, pre-regulator chain, amplifier, detector), which keeps the
pole near 400 kHz at zero external load. GNDCP sits at 0.93 to 1.07 V at
ss_cold, 1.56 to 1.72 V at tt and 1.88 to 2.07 V at ff_hot.

Amplifier and pass device
~~~~~~~~~~~~~~~~~~~~~~~~~

The amplifier is a two-stage Miller amplifier whose second stage is the pass
device. The first stage (error_amp, from VAMP) is a symmetrical OTA: an NMOS
pair at VDD common mode with 16 kOhm of degeneration per side and a 4 uA tail,
PMOS diode loads and 1:1 mirrors, so its output current is Gm (INP - INN) with
Gm = 29 uS and the output swings from 0.2 V to VAMP - 0.2 V. It drives the pass
gate directly. The pass device (pass_stage) is an nfet_g5v0d10v5 of W = 80 um,
L = 1 um, with a 5 pF MIM capacitor in series with 97 kOhm of res_high_po from
GATE to GNDCP, and 20 pF of MIM decoupling from GNDCP to VDD.

Between the dominant pole (OTA output resistance times the Miller-multiplied
Cc, below 1 kHz) and gm/Cd (about 17 MHz at 80 uA), GNDCP is held as a
voltage with an impedance near 1/gm of the pass device (0.3 to 0.45 kOhm), and
the OTA current integrates on Cc:

    d(GNDCP)/dt = -i / (Cc (1 + G1/gm))

where G1, about 1 mS, is the growth of the pump's input current with
amplitude at a fixed output. The loop gain is then

    L(s) = (Gm/3) (2a) (1 + s Rz Cc) / (s Cc (1 + G1/gm)) / (1 + s tau)

with 1/3 from the sense divider, 2a = 1.95 and tau the plant time constant.
The zero, 1/(2 pi Rz Cc) = 330 kHz, sits on the plant pole at light load, so
the loop crosses near 400 kHz as a single integrator at every load. The
pole-zero doublet at heavy load (500 kHz against 330 kHz) leaves a tail with
the plant's own 0.32 us time constant, short against the 3 us settling
limit. The non-dominant poles are gm/Cd (17 MHz), the sense node X
(167 kOhm with about 130 fF, 7 MHz) and the OTA mirrors (above 20 MHz); the
right-half-plane zero of the Miller capacitor is cancelled by Rz.

With an ideal transconductor of these values, the real pump and pass device
(scratch runs at the three corners): the 5 to 50 uA step dips 0.14 to 0.16 V
and enters the 30 mV band 1.0 to 1.2 us after the step, with no further
crossing; the step back peaks 0.14 to 0.16 V high and enters the band 1.1 to
1.3 us after the step, undershooting by at most 16 mV; a 2 % reference step
overshoots 0.1 % at 50 uA and 2 to 15 % with only the sense current as load.
A lower Gm (20 uS) settled the step back in 2.5 us, a higher one (40 uS)
undershot by 47 mV at ff_hot.

Offset: the pair's own mismatch, the degeneration resistors (1 % of 33 mV)
and the load mirrors (1.5 % of I/Gm = 69 mV) add to a sigma near 1.5 mV,
4.5 mV at VOUT.

Pre-regulator
~~~~~~~~~~~~~

A PMOS current source from VOUT (mirror of an EN-gated NMOS sink) feeds 2 uA
into a chain of a replica native diode and an NMOS diode (nfet_g5v0d10v5, its
p-well tied to its own source at VDD) into VDD. The native follower's gate
sits on top of that chain, so

    VAMP = VDD + VGS(NMOS diode) + VGS(replica native) - VGS(native follower)

and with the replica at the follower's current density VAMP - VDD is the NMOS
diode's VGS, 0.85 V (ff_hot) to 1.0 V (ss_cold), independent of the overshoot
and of any PMOS threshold. The native's gate is then at most
3.6 + 1.0 + 0.83 = 5.43 V (ss at 3.6 V, the native's VGS with 4.3 V of body
bias), under the 5.5 V limit. The chain needs VOUT - VDD above about 1.9 V to
stay in regulation; below that VAMP follows VOUT - 0.6 V.

The OTA needs VAMP - VDD above about 0.5 V (PMOS load VSG less the pair's
VGS with its body at VSS, plus the pair's saturation voltage).

Hold-on, detector and limiter arming
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A new cell, hold_on, decides whether the amplifier has headroom. An NMOS of
the same kind as the pre-regulator's diode, gate on VAMP and source and
p-well on VDD, pulls a node against a res_high_po pull-up from VOUT. When it
sinks more than ``|Vtp|/R``, a PMOS from VOUT turns on and, through an NMOS
cascode whose gate is at VDD, raises READY towards VDD - VT; otherwise a
resistor holds READY at VSS. The trip lies near VAMP - VDD = 0.7 V, reached at
VOUT - VDD of about 1.4 to 1.6 V while VOUT rises. Every path fails safe: with
VOUT or VAMP low, READY is low.

In the VDD domain, HOLDB = NAND(EN, not READY) drives a PMOS (W = 2 um) in
pass_stage from VDD to GATE. While EN is high and READY low, GATE is at VDD,
the pass device is in triode (about 0.1 kOhm) and GNDCP sits within 0.3 V of
VSS, so the pump runs at full amplitude. Nothing in this path has a timer.

ARM = EN and not READY', where READY' follows READY up after about 1.5 us (a
weak PMOS charging 1 pF) and down at once. ov_limit is biased only while ARM
is high: at enable, at any restart and for 1.5 us after the hold-on releases.
In regulation it draws nothing and cannot act on a load release.

ov_limit compares X with VDD + 67 mV (VOUT - VDD = 2.7 V) and, when tripped,
connects GATE to a 1:20 replica diode of the pass device (W = 4 um, L = 1 um).
GATE then falls within 30 ns to the VGS that carries twenty times the diode
current, so the pass current drops to the order of the regulation current and
GNDCP rises to about the amplitude that regulation needs, instead of cutting
the pump off.

Sequences
~~~~~~~~~

* Enable: HOLD and ARM rise with EN. VOUT rises from VDD - 0.5 V with a 0.3 to
  0.8 us time constant towards VDD + 2 a (VDD - 0.3 V) - VD (5.1 V at ss_cold,
  5.9 V at ff_hot). VAMP follows at VOUT - 0.6 V; READY rises near
  VOUT - VDD = 1.5 V and the hold-on releases, while the OTA, with X below
  VDD, keeps GATE high. At 2.7 V the limiter clamps GATE; VOUT peaks below
  3.2 V, the OTA takes over as X falls back, and ARM falls 1.5 us after READY.
* Restart: VOUT pulled down to VDD takes VAMP below the trip, READY falls,
  HOLD and ARM rise at once, and the sequence repeats from the new level.
* Power-up with EN tied high: the VDD-domain gates hold GATE at VDD from
  about VDD = 1 V, and the sequence runs as VDD ramps.
* Load steps: the light-load dip (2.3 V at worst) leaves VAMP at its
  regulated value, so READY stays high and the limiter stays disarmed.

New rows
~~~~~~~~

restart, cold_start (ss_cold at VDD = 3.6 V, 0 and 50 uA), light_ripple (ripple
at 5 uA before the load step), started_v (stress bench, output at the end of
each enable), limit_trip, limit_delay, amp_offset_sigma and limit_trip_sigma
(fixed-seed mismatch), amp_gain from INP - INN to GNDCP.

Review of the loop plan
-----------------------

One reviewer who had no part in the plan read the specification, the locked
rows and the plan above. The reviewer worked start-up at every corner and at
slow, cold and 3.6 V, a restart, the load steps and zero-load stability by
hand, from single-device ngspice runs of the kit's models at each corner and a
lumped charge balance of the plant. The rail and the loop were not simulated
in the review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - During the hold-on GATE is at VDD and GNDCP at 0.1 to 0.2 V, so Cc
       holds about 3.4 V. When the limiter ties GATE to its replica diode,
       the Rz-Cc branch pushes about 26 uA into GATE, against the OTA's 4 uA
       at most, so the pass device keeps at least 0.44 mA and the pump stays
       near full amplitude. As GNDCP rises, the branch adds 21 Cc dGNDCP/dt,
       so GNDCP behaves as 125 pF instead of 20 pF. The calculated start-up
       peak is 5.45 V (ff_hot, 0 uA) and 5.36 V (ss, 3.6 V, -40 C, 0 uA),
       over the 5.0 V MIM limit of the tank, and the OTA then needs over 2 us
       to recover.
     - blocks oxide_stress, cold_start and regulation at 0 uA
     - While ARM is high the Miller branch is opened at GATE by a switch, and
       its free end is held by a diode of its own (1:5 of the pass device,
       20 uA) that does not mirror into the pass device. The branch closes
       when ARM falls, with Cc charged near its regulation voltage. With this
       fix the reviewer's calculation ends the window at VOUT - VDD = 2.64 to
       2.68 V with GNDCP at its regulation level.
     - cold_start; regulation at 0 uA; restart; stress.max_mim_v
   * - L2
     - At ff_hot the output rises at 11 to 15 V/us when it crosses 2.7 V.
       The X node (22 ns) and the 30 ns gate fall add 0.56 to 0.80 V before
       the pass current changes, so the start-up peak is 3.55 to 3.78 V, not
       below 3.2 V.
     - low: MIM voltage stays near 4.1 V; about 1.5 us more decay at zero
       load
     - The peak budget is 3.8 V and the zero-load decay is budgeted in the
       15 us window.
     - stress.max_mim_v; regulation at 0 uA, ff_hot

Checks that held up in the review: the hold-on leaves 47 to 58 Ohm in the
pass device and GNDCP near 0.12 V at the 2 mA start current; an NMOS diode of
W/L = 4/1 at 2 uA puts VAMP at VDD + 0.76 V (ff_hot), 0.86 V (tt) and 0.97 V
(ss_cold); the native's gate reaches 5.39 to 5.44 V at ss, -40 C and 3.6 V
with a replica of W/L = 10 or more (a 5/2 replica gives 5.54 V); the
pre-regulator chain needs 1.9 to 2.1 V against the 2.34 V load-step dip; the
detector trips at VAMP - VDD of 0.57 to 0.85 V, so READY rises at
VOUT - VDD of 1.23 to 1.57 V; the OTA needs only about 0.1 V of VAMP
headroom, because the pair's body sits at VSS; READY reaches 1.38 to 1.58 V
against a 1.05 to 1.23 V inverter threshold at ss_cold; the 1:20 replica
matches the pass device within 8 mV; the loop crosses near 444 kHz with the
zero at 328 kHz; the local Miller loop is damped (poles near 6 and 8 MHz); a
restart through 1 kOhm leaves VOUT - VDD at 0.5 to 0.75 V, so READY falls at
once; with EN low no path runs from VOUT to VSS.

Changes after the loop review
-----------------------------

The cells built from the reviewed plan differ from it in the places below.
Each change was made after a simulation showed a failure (``doc/notes.rst``),
and was checked by simulation only.

* The first stage has cascodes on both output branches, for 77 dB from
  INP - INN to GNDCP with the pass stage (amp_gain).
* During the armed window the gate is held at the same level as the open
  Miller branch (a 1:5 diode at 40 uA each, about 200 uA in the pass device),
  so that the pump runs near the amplitude that 50 uA needs at ss_cold while
  the amplifier trims it. A held level of about 100 uA could not start the
  rail at ss_cold, 2.7 V and 50 uA.
* ov_limit pulls the gate to VSS instead of to a 1:20 replica diode, which
  had no effect against the held gate.
* pass_stage grounds GNDCP while EN is low, so the hold-on's drop of GNDCP at
  enable cannot charge the Miller branch below VSS (removed again after the
  next review, M3).
* The detector trips at VAMP - VDD of 0.51 V (ff_hot) to 0.80 V (ss_cold);
  READY rises at VOUT - VDD of 1.23 V to 1.64 V (hold_on bench).

Review of the built loop
------------------------

The changes above were reviewed by one more reviewer who had no part in them,
from the netlists, a sign-off run in progress, scratch runs of the final cells
and leaf-cell runs of the reviewer's own. The whole rail was not simulated in
this review.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - At enable the hold-on PMOS pulled GATE from 0 to 3.5 V in 4 ns, and the
       node between the output mirror and its cascode in error_amp swung to
       -4.7 V: 6.4 V gate to drain on the mirror device (6.28 to 6.41 V in the
       stress bench). A 20 ns edge gives 1.6 V; it is the charge model of two
       off L = 8 um devices in series, but the row fails either way.
     - blocks oxide_stress at every corner
     - The hold-on PMOS is 1/2 instead of 2/0.5, for an edge near 50 ns.
     - oxide_stress; holdon_restore
   * - M2
     - READY was not gated by EN and VAMP keeps its charge while disabled, so
       a re-enable within about 2 us skipped both the hold-on and the armed
       window, and the output peaked at 3.66 V (ff_hot) before undershooting
       to 2.11 V.
     - the start sequence does not run on a quick re-enable
     - READY's inverter is a NAND with EN, so EN low discharges the arming
       delay and every enable arms the limiter and holds the gate.
     - stress bench (re-enable after 2 us); stress_started
   * - M3
     - Grounding GNDCP with EN low put VOUT across C2: 5.26 V at ff_hot within
       0.3 us of the disable, against 2.5 V in regulation.
     - over the 5.0 V range of the MIM model
     - The GNDCP ground switch is removed; the open Miller branch recovers
       from its enable step within the armed window.
     - stress_mim (new row, 5.0 V)
   * - M4
     - The hold bias is 23, 38 and 50 uA per branch (ss_cold, tt, ff_hot), so
       the pass device carries 262 to 630 uA in the armed window and the
       limiter regulates by cycling. The gate sat 36 to 86 mV above the branch,
       because its diode had one more series switch. The start-up dips to
       2.29 to 2.35 V after ARM falls.
     - margin of 80 to 150 mV to the 2.2 V edge
     - The branch diode gets the same switch stack as the gate diode. The
       VDD-dependent bias is kept, because 50 uA at ss_cold, 2.7 V needs the
       held current to exceed 184 uA.
     - startup, regulation and regulation_mismatch at every corner

Checks that held up in this review: disabled current 0.0002 to 0.0107 uA at
85 C; restart and power-up at 2.500 to 2.5015 V; load steps settling in 0.96
to 1.23 us with no band crossing and the armed-window circuitry idle (ARM
below 0.1 uV); stability overshoot 1.3 to 11.7 %; the Miller switch adding
1.6 to 3.2 kOhm to Rz; every other new device's oxide at or below VDD, the
native gate at 5.454 V at ss, 3.6 V.

A stress run after these fixes found the native gate at 5.52 V on re-enable
at ss, -40 C, 3.6 V: with EN low the bias node of prereg floated to VDD, and
at enable the bias mirror delivered a burst into the chain. The bias
resistor is now switched at its top by a PMOS, so the bias node rests at the
diode while disabled and starts from there.

Two later changes were checked by simulation only. ov_limit's switch has a
series NMOS gated by HOLDB, so the limiter, whose comparator has no headroom
while VAMP is low, cannot pull the gate down against the hold-on. The
simulator's device bypass was turned off, because it moved the stability
figure at ss_cold, 50 uA from 11.1 to 26.7 % (``doc/notes.rst``).

Review of the drawn rail
------------------------

The rail with its pump core drawn and extracted was reviewed from the
waveforms of the clean-clone CI run of d1b160e and from runs with disturbances
that the benches did not apply. Every locked row was met; these findings are
about the start-up and restart, the model and two budgets.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The limiter acted on the pass gate with the Miller branch open, and the
       20 pF GNDCP decoupling held the amplitude up after it tripped. At
       ff_hot, VDD = 3.6 V, GATE fell to 0.06 V at 0.75 us, GNDCP then rose
       at 1 to 3 V/us and VOUT - VDD climbed from 2.8 to 3.28 V. The start-up
       peak was 3.18, 3.06 and 3.31 V (tt, ss_cold, ff_hot) and near 3.2 V
       after a restart, with prereg's native gate at 5.466 V at ss_cold.
     - VOUT leaves the window upward at every start; 0.6 % of oxide margin
     - The start-up plan below: no full-amplitude hold, a paced rise and an
       amplitude ceiling while armed, the loop closed throughout.
     - startup_peak, startup_peak_36, restart_peak, stress_margin
   * - R23
     - After the trip VOUT drifted down on the rail's own 22 uA and left the
       window from above at 1.7 us; the loop took over when ARM fell with the
       amplitude at 0.93 V and undershot to 2.35 V. The number of trips
       changed with the corner.
     - start-up shape depends on the corner
     - As R22: one sequence with no limiter trip.
     - startup_peak, startup_time, startup_goal
   * - R24
     - VDD falling below its range and returning within 1 us with EN high
       restarted the pump at full amplitude, and VOUT - VDD reached 4.18 V
       (VOUT = 7.8 V) at ff_hot for about 1 us.
     - VOUT far above its window after a supply event
     - As R22, and a bench of its own.
     - supply_return, supply_return_peak
   * - R25
     - The model agreed with the transistors at tt alone (6.1 %); 49.7 % and
       46.2 % off at ss_cold and ff_hot, where the trip count differed. Its
       fit at ss_cold gave a coupling of 1.12 and VD = 1.03 V.
     - the model cannot stand in for the rail away from tt
     - A start-up that a one-pole loop with a paced amplitude describes, and a
       pump fit that stays physical.
     - model_startup (tt), model_startup_corners (ss_cold, ff_hot)
   * - R26
     - The planted fault of a hold-on ten times weaker moved no figure: the
       hold-on only lifted about 0.3 pF of pass gate.
     - a planted fault not caught
     - No design is weakened to catch it. With the paced hold-on its current
       sets the rise; a hold-on ten times weaker leaves VOUT below VSS at
       50 uA at every corner (scratch runs), so the fault now fails
       startup_goal.
     - the weak_holdon fault, fails spec:startup_goal
   * - R27
     - The rail draws 22.4 uA from VOUT at tt against a budget of 15 uA; each
       microampere from VOUT costs about 2.8 uA from VDD.
     - efficiency margin
     - Still open: the rail draws 20.7 uA from VOUT (run D). The clock path
       was cut instead (drivers sized to their edge, pull-down gate swung
       from GNDCP), which took the zero-load current from 208.2 to 191.6 uA,
       short of the 160 uA goal.
     - idle_current, idle_goal (pending)
   * - R28
     - Bias and detector resistors total about 20,000 um of 0.35 um
       res_high_po (10,000 um in ov_limit), more area than the pump core once
       drawn.
     - area of the drawn rail
     - ov_limit goes with the new start-up, and pass_stage loses its two
       110-square bias resistors. The hold_on, error_amp and prereg strips
       (about 9,600 um) stay open for the step that draws those blocks. The
       new divider is 400 squares of 1 um res_high_po.
     - the area of each drawn block in the README

Start-up plan
-------------

This plan replaces the hold-on, the armed window and the limiter of the drawn
rail. It was written after scratch runs of the schematic cells with the
extracted core (the figures below), before the cells were redrawn.

Principle
~~~~~~~~~

The regulated amplitude is 1.59 to 1.79 V at 0 and 50 uA over the corners,
against a full amplitude of 2.7 to 3.6 V. At full amplitude the pump heads for
VOUT - VDD near 5.9 V with a 0.25 us constant, so VOUT crosses the window at
up to 15 V/us and a pump that delivers 0.2 to 0.4 V in each half period
cannot be stopped inside 2.8 V by a comparator that acts a clock period
later. The rail therefore never runs at full amplitude while starting. The
amplitude rises at a paced rate and is held under a ceiling a little above
what regulation needs, so VOUT approaches its set point from below on the
pump's own output constant, and the loop, closed from the moment the
amplifier has supply, trims the amplitude with its own Miller slew.

Sequence
~~~~~~~~

1. EN low: the phases stop, GATE is held at VSS and a PMOS holds GNDCP at VDD,
   so the amplitude is zero. Without it the pass device's leakage pulled
   GNDCP to VSS at ff_hot, and the first period after enable ran at full
   amplitude.
2. EN high, amplifier without supply (HOLDB low): the hold-on is a PMOS of
   W/L = 0.42/2 from VDD into GATE, 10 to 20 uA over the corners. The Miller
   branch (5 pF in series with 97 kOhm) is closed at all times, so GATE
   rises to the pass device's VGS and the amplitude then ramps at Ih/Cc,
   2 to 4 V/us. The pass device is held on, as before; only its drive is
   paced.
3. The ceiling: while ARM is high, a new cell compares a tap of a
   res_high_po divider across the amplitude (5 units from VDD to the tap, 3
   to GNDCP) with REFN in an NMOS pair, and mirrors the REFN side's current
   with a gain of 8 into a sink on GATE. The pair balances when 0.625 of the
   amplitude equals VDD - REFN = 1.25 V, so the ceiling is 2.0 V, set by a
   resistor ratio and the reference, with no threshold in it. The sink
   overcomes the hold-on's current, or the amplifier's own 4 uA after the
   release, about 0.1 to 0.2 V below that. ARM is high from enable through
   the hold-on, stays high while the amplifier reports that VOUT is well
   below its set point (step 6), and falls about 1.5 us after both have
   ended.
4. The hold-on releases when VAMP has headroom (VOUT - VDD of 1.2 to 1.6 V).
   The amplifier then drives GATE into the same closed Miller branch. At the
   ceiling the pump's open-circuit output is at most about 0.5 V above the
   set point, so VOUT approaches it at a few volts per microsecond and the
   amplifier, slewing the amplitude at about 1 V/us, takes up the difference.
   The integrator's state is the amplitude itself, so nothing winds up.
5. ARM falls: the ceiling's tail and divider switch off and its sink is
   pulled off. Regulation needs less than the ceiling at every corner, so
   nothing moves, except that at 50 uA the soft ceiling has held VOUT - VDD
   at 2.27 to 2.35 V, and the loop completes the last 0.15 to 0.25 V.
6. Deficit: error_amp gets a copy of the current in its INN-side load
   (LOWB). That current is half the tail in regulation and falls towards
   zero as X drops below VDD. A sink of a sixteenth of the tail pulls LOWB
   low once X is 0.14 to 0.18 V below VDD (VOUT - VDD of 1.95 to 2.07 V),
   and hold_on then holds its arming delay discharged, so ARM stays high. A
   5 to 50 uA step takes X about 50 mV below VDD, and the ceiling's sag at
   50 uA about 80 mV, so neither reaches it.

ov_limit and the open Miller branch of the armed window are removed. Nothing
opens the loop, and no start-up depends on a count of limiter trips.

Restart
~~~~~~~

Any fall of VOUT that takes VAMP's headroom drops HOLDB, and ARM with it, as
before and with no timer. The hold-on then sources into GATE as at enable,
and the ceiling holds the amplitude near 2 V while VOUT is held down, instead
of the full amplitude that the saturated amplifier and the old hold-on gave.
When the pull-down ends the rise is the one of step 4. An EN glitch runs the
whole sequence from step 1, because EN low presets GNDCP and resets the
hold-on's arming delay.

A supply that falls below its range and returns within 1 us keeps VOUT
nearly where it was while VDD is low, because only the load discharges it,
so VOUT - VDD is large during the dip (up to 3.29 V at ff_hot, VDD = 1.8 V)
and small right after VDD's return (1.4 V). VAMP keeps its headroom, so the
hold-on does not act. GNDCP follows VDD's return by only about half, since
the pump capacitors in their low phase load it as much as its decoupling, so
the amplitude jumps from 1.3 to 2.05 V at ff_hot. Without step 6 the loop
alone recovered the deficit with its Miller slew and overshot to 2.84 V at
ff_hot; with it the deficit arms the ceiling within about 0.2 us and the
return is a restart.

Scratch figures
~~~~~~~~~~~~~~~

Schematic cells with the extracted core, ngspice with the sign-off's options,
5 to 12 us transients (scratch runs, not kept as benches). Peak is the
largest VOUT - VDD after the event; entry is the time from the event to the
window for good (50 ns period averages). The restart is the restart bench's
1 kOhm pull-down to VDD for 1 us; the supply event is VDD to 1.8 V in
100 ns, 0.7 us there and back in 100 ns; peaks of the supply event are taken
after VDD's return.

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - ss_cold
     - ff_hot
   * - start-up, 0 uA: peak, entry
     - 2.51 V, 1.35 us
     - 2.49 V, 1.70 us
     - 2.52 V, 1.10 us
   * - start-up, 50 uA: peak, entry
     - 2.53 V, 1.60 us
     - 2.44 V, 2.10 us
     - 2.53 V, 1.65 us
   * - start-up at VDD = 3.6 V, 0 / 50 uA: peak
     - 2.51 / 2.54 V
     - 2.51 / 2.56 V
     - as above
   * - restart, 0 / 50 uA: peak
     - 2.57 / 2.54 V
     - 2.67 / 2.53 V
     - 2.53 / 2.54 V
   * - supply event, 0 / 50 uA: peak after return
     - 2.57 / 2.53 V
     - 2.50 / 2.52 V
     - 2.67 / 2.54 V
   * - EN low for 100 ns: peak
     -
     - 2.51 V (50 uA)
     - 2.51 V (0 uA)

Rows
~~~~

Own rows of ``signoff/rail.toml``, every corner unless stated:

* startup_peak: the largest VOUT - VDD from enable to the end of the start-up
  bench, at most 2.8 V, at 0 and 50 uA. startup_peak_36 is the same row at
  VDD = 3.6 V.
* startup_goal: enable to the window at 50 uA, at most 3 us.
* restart_peak: the largest VOUT - VDD after the restart bench's release, at
  0 and 50 uA, at most 2.8 V; restart keeps its settled value at 0 uA too.
* supply_return and supply_return_peak: a new bench, VDD to 1.8 V and back
  within 1 us at 50 uA; VOUT - VDD 10 us after VDD's return within 2.2 to
  2.8 V, and its largest value after the return at most 2.8 V. The value
  during the dip is printed and not judged: VDD is then outside the
  specification's range, and VOUT holds its charge.
* stress_margin: the stress bench's largest gate oxide voltage, at most 5.3 V,
  with a supply dip and return added to its sequence.
* model_startup_corners: model_startup at ss_cold and ff_hot, at most 15 %.
* ceiling_level and ceiling_idle: the new cell alone (amplitude at which the
  sink reaches 10 uA; GATE current with ARM low).

The rows of ov_limit (limit_trip, limit_delay, limit_trip_sigma,
limit_idle) go with the cell.

Questions for the review
~~~~~~~~~~~~~~~~~~~~~~~~

Whether the ceiling holds at every corner and at VDD 2.7 and 3.6 V, with
the sink against the hold-on's current; whether the soft ceiling can stop a
start at 50 uA at ss_cold; whether the supply event's 2.78 V at ff_hot hides
a worse depth or duration; and whether any path lets the amplitude reach full
value with VOUT low while EN is high.

Review of the start-up plan
---------------------------

One reviewer who had no part in the plan read the specification and the plan
above and worked the cases through scratch copies of the planned cells (about
120 transients of 4 to 12 us at the three corners, at 2.7 and 3.6 V, and six
mismatch seeds at ff_hot). The supply events of that review held REFN, EN and
the clock at their steady levels through the dip; the benches that followed
make them follow VDD.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - VDD dipping to 1.0 V or lower: after the return VOUT - VDD reached
       2.96 V (ff_hot, 0 uA, 0.3 us low), 3.05 V (ff_hot, 50 uA), 3.13 V
       (ff_hot, 50 uA, 0.5 V), 2.82 to 2.93 V at tt and 3.06 V at ss, 3.6 V.
       VAMP was below VDD for about 0.2 us after the return, so LOWB came from
       an unpowered amplifier and stayed high, READY stayed high and ARM low,
       while the return coupled GATE up to 1.27 V and the amplitude to 2.5 V
       with VOUT - VDD at 0.96 V.
     - the amplitude near full with VOUT low and EN high
     - A new cell, supply_ok, withdraws the rail's internal enable after VDD
       has dipped: a node charged from VDD follows it down through a drain
       junction and holds the enable off for 150 to 230 ns after the return,
       long enough to preset GNDCP, pull GATE down and reset the arming
       delay. At ss_cold no device of the cell conducts at 1.0 V, so the
       enable is not withdrawn there, and the return from 1.0 V at 50 uA
       peaks at 2.826 V (sign-off run of c9ffbc2); it stays open in
       ``signoff/pending`` after three attempts (``doc/notes.rst``).
     - supply_return and supply_return_peak at 1.0 and 1.8 V;
       supply_ok_delay, supply_ok_hold_off
   * - S2
     - The stress figure at ss_cold, VDD = 3.6 V, is 5.434 V in steady
       regulation: the gate of prereg's natives (PG) against their substrate
       body, with VAMP - VDD = 1.02 V. The start-up does not set it, so
       stress_margin cannot pass at ss_cold whatever the start-up does.
     - stress_margin at ss_cold
     - Lowering PG at slow and cold without losing VAMP headroom at fast and
       hot; see ``doc/notes.rst`` for the attempts.
     - stress_margin, prereg_gate, prereg_headroom
   * - S3
     - After the release the ceiling balanced the amplifier's 4 uA at 1.64
       to 1.72 V, below the 1.77 to 1.79 V that 50 uA needs, so VOUT - VDD
       was held at 2.23 V at ff_hot until ARM fell (2.20 to 2.28 V over six
       seeds, one seed below the window until 2.75 us). LOWB tripped about
       70 mV below that level, close to an arming that never ends.
     - start-up goal at ff_hot, 50 uA; a near lock-up
     - The pair is W/L = 20/1 in weak inversion, its tail a copy of half a
       hold-on current (so the sink tracks the current it fights), the sink
       gain 6, and the divider 5 : 2.88 (ceiling 1.97 V). The ceiling now
       takes 4 uA at 1.75 to 1.87 V and 15 uA at 1.88 to 1.98 V; LOWB trips
       at X 0.14 to 0.18 V below VDD, and the sag at 50 uA is gone.
     - ceiling_level, ceiling_hold, ceiling_sink, amp_low_trip, startup_goal
   * - S4
     - Re-enable with VOUT still charged, 0 uA: VOUT - VDD fell to 1.35 V
       once EN returned (ff_hot, EN low 1 us) and took 1.4 to 3.8 us to
       re-enter the window, because VAMP keeps its headroom, the hold-on does
       not act, and the amplitude grows only at the amplifier's slew from a
       gate at VSS.
     - slow re-entry at 0 uA; no limit broken
     - Not mended: at 50 uA, where the start-up goal is set, the re-entry
       takes 0.4 to 1.8 us, and no row bounds the 0 uA re-entry. It is
       stated in the datasheet.
     - stress_started (the stress bench re-enables after 2 us)

Checks that held up in this review: start-up peaks of 2.50 to 2.56 V with
entry in 1.1 to 2.1 us at 50 uA at every corner and at 2.7 and 3.6 V; restart
peaks of 2.53 to 2.76 V; the ceiling against the hold-on balancing at 1.84 to
1.95 V with 13 to 99 uA of spare sink at 2.7 V of amplitude; load steps
settling in 0.70 to 1.25 us with no crossing, X dipping 41 to 61 mV, ARM
never rising; EN low for 50 ns to 2 us with peaks at most 2.52 V; supply dips
to 1.4 V and above at most 2.72 V; 8.9 nA from VDD when disabled at ff_hot;
no lock-up over six seeds. The plan's text gave the LOWB sink as a quarter of
the tail where the netlist had an eighth; both are now a sixteenth.

Findings after the drawn blocks
-------------------------------

Two cases found by runs outside the rail's benches once the blocks were drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - 50 uA drawn before enable left VOUT near VSS; the amplifier's wells
       on VAMP clamped GATE and the rail never started.
     - no start-up from a discharged VOUT
     - An NMOS opens the amplifier's output while HOLDB is low.
     - loaded_start rows, duty_start
   * - F2
     - The armed ceiling sank 22.4 uA at 2.4 V of amplitude at ff, 2.7 V,
       85 C, against 25 uA.
     - own row missed at a crossing
     - Sink mirror x4, divider 3 x 50 squares below the tap.
     - ceiling_sink_27
