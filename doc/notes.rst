Design notes
============

Each entry is a failure met while building the first schematic, with its
cause and the fix. Figures are from the schematic, simulated with ngspice on
the kit's models.

Regulation loop
---------------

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
