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

Changes after the review
------------------------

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
