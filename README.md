# Supply-referenced boost rail, SKY130

A charge-pump rail for the gates of the T/R antenna switch of a 2.4 GHz radio. It holds VOUT at VDD + 2.5 V for loads up to 50 uA over VDD 2.7 to 3.6 V and -40 to 85 C, without trim, and drives 20 pF of switch gates and decoupling. Two anti-phase, two-stage Dickson chains on cap_mim_m3_1 capacitors are clocked at 20 MHz between VDD and a floating ground, GNDCP. The rail regulates the clock amplitude VDD - GNDCP instead of clamping its output, so at zero load the pump draws little more than what it delivers. All devices are 5 V devices of the kit (nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_05v0_nvt), with cap_mim_m3_1 and res_high_po passives.

The technique follows F. Bîzîitu, "On-chip 500uA at 5V above battery Dual-Chain Dickson Charge Pump with Regulated Clock Supply", CAS 2013, section II: the Miller capacitor spans the pass transistor, so the dominant pole sits at the pass gate and GNDCP is held as a voltage, while the pump's own output pole closes the outer loop.

## Block diagram

```
 VDD ─┬───────────────┬────────────────────────────┬───────────────┐
      │               │                            │               │
 CLK ─┤ phase_gen ────┤ cap_driver x4 ── P1A P2A ── pump_core ──────┴── VOUT ── tank_cap ── VDD
 EN ──┤ supply_ok:    │ (last stage     P1B P2B    (drawn, Magic)  │
      │ ENI, held off │  VDD/GNDCP)     N1A N1B ── pump_wells      ├── sense_pair: Rsense VOUT-X,
      │ after a dip   GNDCP                                        │   Rref X-REFN, EN switch
      │               │                                            ├── prereg (native follower) ── VAMP
      │         pass_stage ◄── GATE ◄─┬── error_amp (from VAMP) ◄──┤   INN = X, INP = VDD;
      │         NMOS pass device,     │   LOWB low while X is 0.14 to 0.18 V below VDD
      │         Miller Cc + Rz,       ├── ceiling (while ARM: sinks GATE current once
      │         20 pF GNDCP-VDD,      │   0.635 (VDD - GNDCP) passes VDD - REFN)
      │         hold-on source        └── hold_on (HOLDB while VAMP lacks headroom;
      │                                   ARM with it, while LOWB is low and 1.5 us after)
 VSS ─┴── bench: REFN held 1.25 V below VDD by its own source; 20 pF and the load current on VOUT
```

The amplifier holds X, the junction of Rsense (500 kOhm) and Rref (250 kOhm), at VDD, so VOUT - VDD = 1.25 V x Rsense/Rref. error_amp is a symmetrical OTA with an NMOS input pair and cascoded outputs (Gm about 30 uS); its second stage is the pass device in pass_stage, an NMOS of W = 80 um that sinks the pump's input current from GNDCP, with a 5 pF MIM capacitor in series with 97 kOhm from its gate to GNDCP. prereg feeds the amplifier from VOUT, about 1 V above VDD.

Start-up and restart: the rail never runs at full amplitude while VOUT rises. With EN low a PMOS holds GNDCP at VDD, so the amplitude starts at zero. While VAMP lacks headroom (VOUT - VDD below about 1.2 to 1.6 V), hold_on's HOLDB turns on a PMOS of W/L = 0.42/2 in pass_stage that sources 10 to 20 uA into the pass gate through the Miller branch, which is never opened, so the amplitude ramps at 2 to 4 V/us. While ARM is high (from enable, through the hold-on, while the amplifier's LOWB reports VOUT well below its set point, and for about 1.5 us after), the ceiling cell compares 0.635 of the amplitude, from a res_high_po divider, with VDD - REFN in an NMOS pair and sinks current from the gate: it takes the hold-on's current near 1.9 V of amplitude and the amplifier's own 4 uA near 1.8 V, just above the 1.6 to 1.8 V that regulation needs. VOUT then approaches the set point from below on the pump's own output time constant and the loop, closed throughout, trims the amplitude. Any event that drops VOUT far enough re-arms the same sequence, with no timer. supply_ok withdraws the rail's internal enable for 150 to 230 ns after VDD returns from a dip below its range, so a deep dip restarts the rail from zero amplitude.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 2.7 to 3.6 V |
| VSS | ground | substrate |
| EN | input | enable, VDD logic levels |
| CLK | input | 20 MHz clock, VDD logic levels |
| REFN | input | lower end of Rref, held 1.25 V below VDD by a source whose current is not supply current |
| VOUT | output | VDD + 2.5 V, 0 to 50 uA, 20 pF of external load to VSS |

## Results

All figures below come from one run of `.ci/run` (which runs `signoff run signoff/rail.toml` and `signoff run signoff/core.toml`) on a clean clone of commit c9ffbc2, on 2026-12-23, with an empty HOME; they were copied from that run's `build/signoff/rail/spec/values.csv` and `build/signoff/core/spec/values.csv`. Corners: tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, high R and C) and ff_hot (3.6 V, 85 C, low R and C); a row with VDD 3.6 V or 85 C runs every corner at that supply or temperature. The netlist column says what was simulated: "rail, S+X" is the whole rail from the schematics with estimated wire loads and the pump core drawn and extracted; "block, S" is a block bench on schematics alone; "model" is the real-number model against one rail start-up. Two own rows are unmet and stand in `signoff/pending`: stress_margin and supply_return_peak, both at ss_cold. In that run the planted fault weak_holdon was not counted as caught, because the start-up bench's post-processing stopped on a rail that never started; the bench now reports such a rail as 15 us, and that change was made after the run.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt, 50 uA | 2.2 to 2.8 V | 2.501 |  |  | rail, S+X | met |
| regulation, 0 uA | 2.2 to 2.8 V | 2.500 | 2.500 | 2.502 | rail, S+X | met |
| regulation, 50 uA | 2.2 to 2.8 V | 2.501 | 2.500 | 2.501 | rail, S+X | met |
| regulation_mismatch, 0 uA, 3sigma of 10 samples | 2.2 to 2.8 V | 2.480 / 2.527 |  |  | rail, S+X | met |
| startup_time, 50 uA | at most 10 us | 1.432 | 2.105 | 1.264 | rail, S+X | met |
| startup_goal, 50 uA | at most 3 us | 1.432 | 2.105 | 1.264 | rail, S+X | met |
| startup_peak, 0 / 50 uA | at most 2.8 V | 2.507 / 2.518 | 2.503 / 2.517 | 2.514 / 2.525 | rail, S+X | met |
| startup_peak_36, 0 / 50 uA, VDD 3.6 V | at most 2.8 V | 2.507 / 2.523 | 2.502 / 2.526 | 2.514 / 2.525 | rail, S+X | met |
| ripple, 50 uA | at most 75 mV | 23.84 | 20.18 | 27.09 | rail, S+X | met |
| load_current, 50 uA | at most 600 uA | 359.6 |  |  | rail, S+X | met |
| step_settle_heavy | at most 3 us | 1.104 | 1.184 | 0.935 | rail, S+X | met |
| step_settle_light | at most 3 us | 0.978 | 1.078 | 0.952 | rail, S+X | met |
| step_crossings_heavy | at most 1 | 0 | 0 | 0 | rail, S+X | met |
| step_crossings_light | at most 1 | 0 | 0 | 0 | rail, S+X | met |
| idle_ratio | at most 0.5 | 0.1116 | 0.1300 | 0.1160 | rail, S+X | met |
| idle_current | at most 250 uA | 208.2 |  |  | rail, S+X | met (stretch) |
| disabled_current, 85 C | at most 1 uA | 0.0102 | 0.0052 | 0.0176 | rail, S+X | met |
| stability, 0 uA | at most 20 % | 5.93 | 7.01 | 6.98 | rail, S+X | met |
| stability, 50 uA | at most 20 % | 7.26 | 10.35 | 5.93 | rail, S+X | met |
| powerup, 0 uA | 2.2 to 2.8 V | 2.500 | 2.500 | 2.502 | rail, S+X | met |
| restart, 0 / 50 uA | 2.2 to 2.8 V | 2.500 / 2.500 | 2.500 / 2.500 | 2.502 / 2.501 | rail, S+X | met |
| restart_peak, 0 / 50 uA | at most 2.8 V | 2.658 / 2.532 | 2.671 / 2.524 | 2.642 / 2.534 | rail, S+X | met |
| supply_return, 50 uA, dip to 1.0 / 1.8 V | 2.2 to 2.8 V | 2.501 / 2.501 | 2.500 / 2.500 | 2.501 / 2.501 | rail, S+X | met |
| supply_return_peak, 50 uA, dip to 1.0 / 1.8 V | at most 2.8 V | 2.521 / 2.531 | 2.826 / 2.564 | 2.522 / 2.528 | rail, S+X | missed at ss_cold, 1.0 V (pending) |
| cold_start, 0 / 50 uA, VDD 3.6 V | 2.2 to 2.8 V |  | 2.500 / 2.500 |  | rail, S+X | met |
| light_ripple | at most 75 mV | 8.37 | 6.34 | 10.37 | rail, S+X | met |
| oxide_stress, VDD 3.6 V | at most 5.5 V | 5.239 | 5.459 | 5.054 | rail, S+X | met |
| stress_margin, VDD 3.6 V | at most 5.3 V | 5.239 | 5.459 | 5.054 | rail, S+X | missed at ss_cold (pending) |
| stress_started, VDD 3.6 V | 2.2 to 2.8 V | 2.499 to 2.501 | 2.495 to 2.500 | 2.502 | rail, S+X | met |
| stress_mim, VDD 3.6 V | at most 5 V | 3.659 | 3.650 | 3.670 | rail, S+X | met |
| model_startup | at most 15 % | 9.99 |  |  | model and rail, S+X | met |
| model_startup_corners | at most 15 % |  | 3.34 | 1.08 | model and rail, S+X | met |
| model_reference | 1 | 1 | 1 | 1 | rail, S+X | met |
| amp_polarity | 1 | 1 |  |  | block, S | met |
| amp_gain | at least 60 dB | 65.45 |  |  | block, S | met |
| amp_offset_sigma, sigma of 10 samples | at most 3 mV | 2.070 |  |  | block, S | met |
| amp_low_trip | -250 to -100 mV | -166.8 | -143.6 | -183.2 | block, S | met |
| driver_low_amplitude | at least 90 % |  | 98.48 |  | block, S | met |
| driver_low_amplitude_edge | at most 5 ns |  | 1.838 |  | block, S | met |
| prereg_headroom | 0.8 to 1.3 V | 0.9167 | 0.9923 | 0.8455 | block, S | met |
| prereg_gate, VDD 3.6 V | at most 5.5 V | 5.251 | 5.453 | 5.071 | block, S | met |
| holdon_release | 1 to 2 V | 1.448 | 1.641 | 1.238 | block, S | met |
| arm_window | 0.8 to 3 us | 1.489 | 1.880 | 1.174 | block, S | met |
| holdon_restore | at most 300 ns | 85.9 | 65.5 | 108.8 | block, S | met |
| holdon_steady | -0.1 to 0.1 V | 0 | 0 | -2e-06 | block, S | met |
| arm_steady | -0.1 to 0.1 V | 5.3e-09 | 5.1e-09 | 3.0e-09 | block, S | met |
| phase_c1_gap | at least 0.5 ns | 1.136 | 1.510 | 1.063 | block, S | met |
| phase_c2_gap | at least 0.5 ns | 1.552 | 1.835 | 1.487 | block, S | met |
| ceiling_level | 1.7 to 1.95 V | 1.801 | 1.868 | 1.756 | block, S | met |
| ceiling_hold | at most 2.05 V | 1.917 | 1.984 | 1.887 | block, S | met |
| ceiling_sink | at least 25 uA | 42.6 | 25.8 | 49.0 | block, S | met |
| ceiling_idle | at most 0.01 uA | 1.4e-06 | 1.0e-06 | 2.2e-05 | block, S | met |
| supply_ok_delay | at most 20 ns | 1.52 | 1.98 | 1.42 | block, S | met |
| supply_ok_hold_off | at least 100 ns | 153.4 |  | 230.5 | block, S | met |

regulation_mismatch gives the mean minus and plus three sigma of 10 fixed-seed mismatch samples. Both ripple rows are the peak to peak of VOUT, clock ripple included: ripple from 14.0 to 15.0 us after enable at 50 uA (start-up bench), light_ripple over the 0.5 us before the load step, at 5 uA (load-step bench). Peaks are the largest instantaneous VOUT - VDD, clock ripple included. Transient figures are from ngspice with the kit's models, tolerances of 0.1 nA, 10 uV and 0.1 fC, the KLU solver and steps of at most 2 ns between clock edges.

CI time of that run: 1560 s wall on 8 cores, 158.6 CPU-minutes (157.5 user, 1.1 system). On 2 cores the same run would take about 80 minutes (an estimate from the CPU time, not a run).

## Model

`model/rail.sv` is a real-number SystemVerilog model of the rail with its ports (`vdd`, `vss`, `refn` and `vout` real, `en` and `clk` logic, the load current `iload` real). It integrates Ctot dVOUT/dt = S - Iload - Isense with S = max(0, min((VDD + 2 a Vclk - VD - VOUT)/Rout, CHARGE_GAIN (Vclk - VCLK_ON))) and a fixed step of 1 ns. The amplitude Vclk moves through the Miller branch: the hold-on's ramp while the amplifier lacks supply, the loop's integral with a slew limit after that, and the ceiling's share while armed, as `doc/datasheet.rst` describes. The bench `model` (`benches/model.tcl`, decks in `benches/model/`) takes every parameter from block runs at the same corner, runs the model in Icarus and one transistor start-up at 50 uA, and prints `startup_error_pct` and whether the transistors entered the window. `model/rail_tb.sv` is the model's own self-checking testbench (`make model-test`, also run by `tests/model.test` with three broken copies of the model that must fail). `make duty` runs the model bench at each corner and the model through a duty-cycled enable of 1 ms.

## Drawn core

`layout/pump_core.tcl` draws pump_core in Magic with the kit's device generators and explicit wiring: both chains, C1 and C2 of each as cap_mim_m3_1 arrays, the first switches, the diode switches and the last switches with their bulk switches, chain B mirrored from chain A about the centre line, wells and guard rings tied as in the plan's wells table, and every port labelled on metal in the top cell. `make layout` writes `build/layout/pump_core.gds`; only the script is committed. `make layout-png` draws `doc/pump_core_layout.png` with KLayout's Python module (`layout/pump_core_png.py`).

![pump_core layout](doc/pump_core_layout.png)

`signoff/core.toml` checks the drawn core alone (DRC, LVS, extraction) and runs the bench `core`: the extracted core clocked at full amplitude by its phase_gen and four cap_drivers (schematics), GNDCP at VSS, VOUT held at VDD + 2.8 V by a source. In `signoff/rail.toml` the core's extraction replaces its schematic in every bench, so every row of the rail is judged with the drawn core; the other blocks are schematics with estimated wire loads.

Results of `signoff run signoff/core.toml` in the same run, on the drawn and extracted core:

| Check or row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| DRC (Magic and the kit's KLayout rules, run by signoff; density and antenna rules were not run) | no violation | no violation | | | met |
| LVS (Netgen) | match | 16 devices and 9 ports match | | | met |
| core_drive: current into VOUT held at VDD + 2.8 V, full amplitude | at least 50 uA | 530.8 | 352.1 | 576.1 | met |
| area of pump_core | | 24,336 um2 (146.42 x 166.21 um) | | | |
| extracted wiring capacitance | | 1922 fF | | | |
| planted fault: via missing between C1A's top plate and node 1A | caught | caught by LVS | | | met |

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf cells, one xschem schematic and symbol each: phase_gen, cap_driver, pump_core, pump_wells, tank_cap, sense_pair, error_amp, prereg, hold_on, pass_stage, ceiling, supply_ok |
| `spice/rail.spice` | the rail, a SPICE subcircuit of the leaf cells |
| `xschem/rail.sym` | the rail's symbol for xschem testbenches, which has no schematic of its own. Its netlist line is an instance of `rail`, and the netlist of a testbench that places it includes `spice/rail.spice` |
| `layout/` | the Magic Tcl script of the pump core and the script of its PNG |
| `benches/` | ngspice decks, one per bench, their post-processing in `benches/post/`, and the model bench `model.tcl` with its block decks in `benches/model/`. The disabled bench is drawn as the xschem testbench `disabled.sch`, which `make netlist` netlists with `benches/xschemrc` as a top-level deck into `build/benches/disabled.spice` |
| `model/` | the real-number model, its testbench, the start-up and duty-cycle testbenches, `run.tcl`, which runs a testbench with a set of parameters, and `duty.tcl` |
| `tcl/measure.tcl` | period averaging, settling, band crossings, overshoot, oxide stress, two-level swing and level crossings |
| `tests/` | tests of the measurement procedures and of the model's testbench; `tests/faults/` holds the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | datasheet with its curves, design review table, design notes and the layout plot |

## Tools

The project needs xschem, ngspice, Magic, Netgen and KLayout (the last two run by the sign-off for LVS and DRC), Icarus Verilog 13 (`iverilog -g2012`, `vvp`), Tcl 8.6 with tcllib, GNU make, patch and the sky130A kit under `$PDK_ROOT`; `make layout-png` also needs the klayout module in `$PYTHON_EXE`, and `make plots` (the datasheet's curves, `doc/plots.tcl`) needs gnuplot from the Debian package gnuplot-nox. Sign-off is the `signoff` command installed on the machine (see `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

    make signoff    # netlists every schematic and runs the rail's sign-off
    make check      # the test command: netlists, the drawn core, the Tcl tests, then signoff run on every configuration

`make check` is what `.ci/run` calls. It ends with the open items, the wall and CPU time, a line "N passed, N failed" for the project's own tests and the verdict of each configuration, and fails on SIGNOFF FAIL. `make test` runs the Tcl tests alone.
