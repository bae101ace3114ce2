# Supply-referenced boost rail, SKY130

A charge-pump rail for the gates of the T/R antenna switch of a 2.4 GHz radio. It holds VOUT at VDD + 2.5 V for loads up to 50 uA over VDD 2.7 to 3.6 V and -40 to 85 C, without trim, and drives 20 pF of switch gates and decoupling. Two anti-phase, two-stage Dickson chains on cap_mim_m3_1 capacitors are clocked at 20 MHz between VDD and a floating ground, GNDCP. The rail regulates the clock amplitude VDD - GNDCP instead of clamping its output, so at zero load the pump draws little more than what it delivers. All devices are 5 V devices of the kit (nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_05v0_nvt), with cap_mim_m3_1 and res_high_po passives.

The technique follows F. Bîzîitu, "On-chip 500uA at 5V above battery Dual-Chain Dickson Charge Pump with Regulated Clock Supply", CAS 2013, section II: the Miller capacitor spans the pass transistor, so the dominant pole sits at the pass gate and GNDCP is held as a voltage, while the pump's own output pole closes the outer loop.

## Block diagram

```
 VDD ─┬───────────────┬────────────────────────────┬───────────────┐
      │               │                            │               │
 CLK ─┤ phase_gen ────┤ cap_driver x4 ── P1A P2A ── pump_core ──────┴── VOUT ── tank_cap ── VDD
 EN ──┤ (drawn)       │ (drawn, last    P1B P2B    (drawn)         │
      │ supply_ok:    │  stage VDD/     N1A N1B ── pump_wells      ├── sense_pair (drawn):
      │ ENI, held off │  GNDCP)         driver_wells               │   Rsense VOUT-X, Rref X-REFN,
      │ after a dip   GNDCP                                        │   EN switch
      │               │                                            ├── prereg (native follower) ── VAMP
      │         pass_stage ◄── GATE ◄─┬── error_amp (from VAMP) ◄──┤   INN = X, INP = VDD;
      │         NMOS pass device,     │   LOWB low while X is 0.14 to 0.18 V below VDD
      │         Miller Cc + Rz,       ├── ceiling (while ARM: sinks GATE current once
      │         20 pF GNDCP-VDD,      │   0.625 (VDD - GNDCP) passes VDD - REFN)
      │         hold-on source,       └── hold_on (HOLDB while VAMP lacks headroom;
      │         amplifier switch          ARM with it, while LOWB is low and 1.5 us after)
 VSS ─┴── bench: REFN held 1.25 V below VDD by its own source; 20 pF and the load current on VOUT
```

The amplifier holds X, the junction of Rsense (500 kOhm) and Rref (250 kOhm), at VDD, so VOUT - VDD = 1.25 V x Rsense/Rref. error_amp is a symmetrical OTA with an NMOS input pair and cascoded outputs (Gm about 30 uS); its second stage is the pass device in pass_stage, an NMOS of W = 80 um that sinks the pump's input current from GNDCP, with a 5 pF MIM capacitor in series with 97 kOhm from its gate to GNDCP. prereg feeds the amplifier from VOUT, about 1 V above VDD.

Start-up and restart: the rail never runs at full amplitude while VOUT rises. With EN low a PMOS holds GNDCP at VDD, so the amplitude starts at zero. While VAMP lacks headroom (VOUT - VDD below about 1.2 to 1.6 V), hold_on's HOLDB turns on a PMOS of W/L = 0.42/2 in pass_stage that sources 10 to 20 uA into the pass gate through the Miller branch, which is never opened, so the amplitude ramps at 1.5 to 3.7 V/us. While HOLDB is low an NMOS in pass_stage also opens the amplifier's output from the gate: the amplifier's PMOS wells sit on VAMP, which follows VOUT, and with VOUT near VSS (a load that draws while EN is low) they would clamp the gate a diode drop above VAMP. While ARM is high (from enable, through the hold-on, while the amplifier's LOWB reports VOUT well below its set point, and for about 1.5 us after), the ceiling cell compares 0.625 of the amplitude, from a res_high_po divider, with VDD - REFN in an NMOS pair and sinks current from the gate: it takes the hold-on's current near 1.9 V of amplitude and the amplifier's own 4 uA near 1.8 V, just above the 1.6 to 1.8 V that regulation needs. VOUT then approaches the set point from below on the pump's own output time constant and the loop, closed throughout, trims the amplitude. Any event that drops VOUT far enough re-arms the same sequence, with no timer. supply_ok withdraws the rail's internal enable for 150 to 230 ns after VDD returns from a dip below its range, so a deep dip restarts the rail from zero amplitude.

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

All figures below come from run F, one run of `.ci/run` (which runs `signoff run` on `signoff/rail.toml`, `signoff/core.toml`, `signoff/phase_gen.toml`, `signoff/cap_driver.toml` and `signoff/sense_pair.toml`) on a clean clone of commit 9527245, on 2026-12-24, with an empty HOME; they were copied from that run's `build/signoff/*/spec/values.csv`. Corners: tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, high R and C) and ff_hot (3.6 V, 85 C, low R and C); a row with VDD 3.6 V, VDD 2.7 V or 85 C runs every corner at that supply or temperature, except where a cell names the row whose run already covers that corner. The netlist column says what was simulated: "rail, S+X" is the whole rail with the pump core, phase_gen, the four cap_drivers and sense_pair drawn and extracted and the other leaf cells from their schematics with estimated wire loads; "block, X" is a block bench whose blocks are all drawn and extracted (phase_gen with its four drivers); "block, S" is a block bench on schematics alone; "model" is the real-number model against one rail start-up. Three own rows are unmet and stand in `signoff/pending`: stress_margin and supply_return_peak at ss_cold, and idle_goal.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| function_tt, 50 uA | 2.2 to 2.8 V | 2.500 |  |  | rail, S+X | met |
| regulation, 0 uA | 2.2 to 2.8 V | 2.500 | 2.500 | 2.501 | rail, S+X | met |
| regulation, 50 uA | 2.2 to 2.8 V | 2.500 | 2.500 | 2.501 | rail, S+X | met |
| regulation_mismatch, 0 uA, 3sigma of 10 samples | 2.2 to 2.8 V | 2.478 / 2.518 |  |  | rail, S+X | met |
| startup_time, 50 uA | at most 10 us | 1.434 | 2.192 | 1.326 | rail, S+X | met |
| startup_goal, 50 uA | at most 3 us | 1.434 | 2.192 | 1.326 | rail, S+X | met |
| startup_peak, 0 / 50 uA | at most 2.8 V | 2.505 / 2.519 | 2.502 / 2.517 | 2.513 / 2.525 | rail, S+X | met |
| startup_peak_36, 0 / 50 uA, VDD 3.6 V | at most 2.8 V | 2.506 / 2.524 | 2.502 / 2.527 | (startup_peak) | rail, S+X | met |
| ripple, 50 uA | at most 75 mV | 23.08 | 19.54 | 25.95 | rail, S+X | met |
| load_current, 50 uA | at most 600 uA | 343.9 |  |  | rail, S+X | met |
| step_settle_heavy | at most 3 us | 1.095 | 1.178 | 0.929 | rail, S+X | met |
| step_settle_light | at most 3 us | 0.986 | 1.122 | 0.937 | rail, S+X | met |
| step_crossings_heavy | at most 1 | 0 | 0 | 0 | rail, S+X | met |
| step_crossings_light | at most 1 | 0 | 0 | 0 | rail, S+X | met |
| idle_ratio | at most 0.5 | 0.1032 | 0.1232 | 0.1069 | rail, S+X | met |
| idle_current | at most 250 uA | 191.6 |  |  | rail, S+X | met (stretch) |
| idle_goal | at most 160 uA | 191.6 |  |  | rail, S+X | missed (pending) |
| disabled_current, 85 C | at most 1 uA | 0.0113 | 0.0062 | 0.0181 | rail, S+X | met |
| stability, 0 uA | at most 20 % | 5.42 | 7.21 | 6.51 | rail, S+X | met |
| stability, 50 uA | at most 20 % | 7.46 | 10.86 | 5.92 | rail, S+X | met |
| powerup, 0 uA | 2.2 to 2.8 V | 2.500 | 2.500 | 2.501 | rail, S+X | met |
| restart, 0 / 50 uA | 2.2 to 2.8 V | 2.500 / 2.500 | 2.500 / 2.500 | 2.501 / 2.501 | rail, S+X | met |
| restart_peak, 0 / 50 uA | at most 2.8 V | 2.589 / 2.527 | 2.628 / 2.520 | 2.607 / 2.532 | rail, S+X | met |
| supply_return, 50 uA, dip to 1.0 / 1.8 V | 2.2 to 2.8 V | 2.500 / 2.500 | 2.500 / 2.500 | 2.501 / 2.501 | rail, S+X | met |
| supply_return_peak, 50 uA, dip to 1.0 / 1.8 V | at most 2.8 V | 2.519 / 2.531 | 2.815 / 2.522 | 2.520 / 2.528 | rail, S+X | missed at ss_cold, 1.0 V (pending) |
| cold_start, 0 / 50 uA, VDD 3.6 V | 2.2 to 2.8 V |  | 2.500 / 2.500 |  | rail, S+X | met |
| light_ripple | at most 75 mV | 7.92 | 6.29 | 9.94 | rail, S+X | met |
| oxide_stress, VDD 3.6 V | at most 5.5 V | 5.238 | 5.457 | 5.052 | rail, S+X | met |
| stress_margin, VDD 3.6 V | at most 5.3 V | 5.238 | 5.457 | 5.052 | rail, S+X | missed at ss_cold (pending) |
| stress_started, VDD 3.6 V | 2.2 to 2.8 V | 2.498 to 2.501 | 2.498 to 2.500 | 2.501 to 2.502 | rail, S+X | met |
| stress_mim, VDD 3.6 V | at most 5 V | 3.659 | 3.650 | 3.670 | rail, S+X | met |
| model_startup | at most 15 % | 3.17 |  |  | model and rail, S+X | met |
| model_startup_corners | at most 15 % |  | 3.26 | 4.17 | model and rail, S+X | met |
| model_reference | 1 | 1 | 1 | 1 | rail, S+X | met |
| loaded_start, 50 uA drawn from before enable | 2.2 to 2.8 V | 2.501 | 2.500 | 2.501 | rail, S+X | met |
| loaded_start_time | at most 10 us | 1.588 | 2.278 | 1.382 | rail, S+X | met |
| loaded_start_27 / loaded_start_time_27, VDD 2.7 V | 2.2 to 2.8 V / at most 10 us | 2.500 / 1.982 | (loaded_start) | 2.501 / 1.717 | rail, S+X | met |
| loaded_start_27_hot / loaded_start_time_27_hot, VDD 2.7 V, 85 C | 2.2 to 2.8 V / at most 10 us | 2.500 / 2.000 | 2.500 / 2.455 | (loaded_start_27) | rail, S+X | met |
| loaded_start_mismatch / loaded_start_time_mismatch, every one of 6 samples | 2.2 to 2.8 V / at most 10 us | 2.496 to 2.506 / 1.574 to 1.658 |  |  | rail, S+X | met |
| duty_start / duty_start_time, 5 uA drawn before enable, 50 uA from enable | 2.2 to 2.8 V / at most 10 us |  | 2.500 / 2.275 |  | rail, S+X | met |
| amp_polarity | 1 | 1 |  |  | block, S | met |
| amp_gain | at least 60 dB | 65.45 |  |  | block, S | met |
| amp_offset_sigma, sigma of 10 samples | at most 3 mV | 2.070 |  |  | block, S | met |
| amp_low_trip | -250 to -100 mV | -166.8 | -143.6 | -183.2 | block, S | met |
| driver_low_amplitude | at least 90 % |  | 97.62 |  | block, X | met |
| driver_low_amplitude_edge | at most 5 ns |  | 4.168 |  | block, X | met |
| prereg_headroom | 0.8 to 1.3 V | 0.9167 | 0.9923 | 0.8455 | block, S | met |
| prereg_gate, VDD 3.6 V | at most 5.5 V | 5.251 | 5.453 | 5.071 | block, S | met |
| holdon_release | 1 to 2 V | 1.448 | 1.640 | 1.238 | block, S | met |
| arm_window | 0.8 to 3 us | 1.489 | 1.880 | 1.174 | block, S | met |
| holdon_restore | at most 300 ns | 85.9 | 65.5 | 109.0 | block, S | met |
| holdon_steady | -0.1 to 0.1 V | 0 | 0 | -2e-06 | block, S | met |
| arm_steady | -0.1 to 0.1 V | 5.9e-09 | -3.6e-11 | 6.0e-09 | block, S | met |
| phase_c1_gap | at least 0.5 ns | 1.981 | 2.596 | 1.849 | block, X | met |
| phase_c2_gap | at least 0.5 ns | 1.900 | 2.323 | 1.802 | block, X | met |
| ceiling_level | 1.7 to 1.95 V | 1.803 | 1.873 | 1.754 | block, S | met |
| ceiling_hold | at most 2.05 V | 1.912 | 1.975 | 1.879 | block, S | met |
| ceiling_sink | at least 25 uA | 56.8 | 34.7 | 65.1 | block, S | met |
| ceiling_sink_27, VDD 2.7 V | at least 25 uA |  |  | 29.9 | block, S | met |
| ceiling_idle | at most 0.01 uA | 1.6e-06 | 1.0e-06 | 3.1e-05 | block, S | met |
| supply_ok_delay | at most 20 ns | 1.52 | 1.98 | 1.42 | block, S | met |
| supply_ok_hold_off | at least 100 ns | 153.4 |  | 230.5 | block, S | met |

regulation_mismatch gives the mean minus and plus three sigma of 10 fixed-seed mismatch samples. Both ripple rows are the peak to peak of VOUT, clock ripple included: ripple from 14.0 to 15.0 us after enable at 50 uA (start-up bench), light_ripple over the 0.5 us before the load step, at 5 uA (load-step bench). Peaks are the largest instantaneous VOUT - VDD, clock ripple included. Transient figures are from ngspice with the kit's models, tolerances of 0.1 nA, 10 uV and 0.1 fC, the KLU solver and steps of at most 2 ns between clock edges. driver_low_amplitude_edge reads the driver extracted with capacitance only; with resistance (row driver_edge of `signoff/cap_driver.toml`) the edge is 4.928 ns, 0.07 ns inside the limit, because the output stage was sized down to that edge to cut the zero-load current and the diffusion contacts of its PMOS add about 0.5 ns to the rise (`doc/notes.rst`).

CI time of that run: 3183 s wall on 8 cores, 347 CPU-minutes (345.2 user, 1.8 system), with `make duty` running beside it for its first 30 minutes. The start-up bench took 156 of those minutes over its 34 runs, 14 of them for the rows with the load drawing from before enable. Run E, the same checks on commit 58aa645 with nothing beside them, took 2983 s and 327 CPU-minutes, of which the 14 new runs took about 52. On 2 cores at the same CPU time the checks would take about 170 minutes, over CI's 120 (an estimate, not a run). Run D took 165.6 CPU-minutes for the same checks less those 14 runs on 2026-12-24, on a faster machine, and one start-up run takes about 3 minutes here alone against 4 to 5 minutes with eight at once (`doc/notes.rst`).

Planted faults, each a patch in `tests/faults/` that signoff applies to a copy of the project, and what caught it in run F:

| Fault | Configuration | Caught by |
|---|---|---|
| EN gating bypassed in phase_gen, in its schematic and its layout, so the drivers switch with EN low | rail | disabled_current |
| hold-on ten times weaker | rail | startup_goal |
| C1 driver of chain B fed with chain A's phases | rail | model_startup |
| via missing between C1A's top plate and node 1A | core | LVS of the core |

## Model

`model/rail.sv` is a real-number SystemVerilog model of the rail with its ports (`vdd`, `vss`, `refn` and `vout` real, `en` and `clk` logic, the load current `iload` real). It integrates Ctot dVOUT/dt = S - Iload - Isense with S = max(0, min((VDD + 2 a Vclk - VD - VOUT)/Rout, CHARGE_GAIN (Vclk - VCLK_ON))) and a fixed step of 1 ns. The amplitude Vclk moves through the Miller branch: the hold-on's ramp while the amplifier lacks supply, the loop's integral with a slew limit after that, and the ceiling's sink, set by the amplitude alone, while armed, as `doc/datasheet.rst` describes. The bench `model` (`benches/model.tcl`, decks in `benches/model/`) takes every parameter from block runs at the same corner, runs the model in Icarus and one transistor start-up at 50 uA, and prints `startup_error_pct` and whether the transistors entered the window. `model/rail_tb.sv` is the model's own self-checking testbench (`make model-test`, also run by `tests/model.test` with three broken copies of the model that must fail). `make duty` runs the model bench at each corner and the model through a duty-cycled enable of 1 ms.

## Drawn blocks

Four blocks are drawn in Magic, each by its own script in `layout/` with the kit's device generators and explicit wiring, and each port labelled on metal in its top cell. The scripts share the drawing primitives of `layout/draw.tcl`. `make layout` writes `build/layout/BLOCK.gds`; only the scripts are committed. `make layout-png` draws `doc/BLOCK_layout.png` with KLayout's Python module (`layout/png.py`).

| Block | Size | Area | Matching and placement |
|---|---|---|---|
| pump_core | 146.42 x 166.21 um | 24,336 um2 | chain B mirrored from chain A about the centre line, wells and guard rings tied as in the plan's wells table |
| phase_gen | 119.37 x 27.50 um | 3,283 um2 | rows of PMOS over NMOS; the B half is the A half mirrored about the centre line, with the enable and clock front end on it, and the two feedback crossings take equal lengths in metal 2 and metal 4; outputs on the upper edge under their drivers |
| cap_driver | 25.50 x 25.70 um | 655 um2 | one cell, placed four times in one orientation under the plates it drives; M8 and M10 in one isolated p-well on GNDCP inside a deep n-well on VDD; VDD, GNDCP and VSS straps across the whole cell |
| sense_pair | 38.40 x 147.40 um | 5,660 um2 | the six units side by side in one orientation as D S R S S R S D (S of Rsense, R of Rref, D a dummy on VSS), so both strings share a centroid; each unit three 128 um segments in series; the sense switch and its dummy PMOS side by side |

Areas and the DRC and LVS results are those of run F. In `signoff/rail.toml` the extraction of each drawn block replaces its schematic in every bench, so every rail row is judged with the core, phase_gen, the four drivers and the divider extracted (the drivers with capacitance only, because their resistance made the rail's benches 1.5 times slower for 0.1 uA of zero-load current; their edge is held with resistance by the own row driver_edge); error_amp, prereg, hold_on, pass_stage, ceiling, supply_ok, tank_cap and the two well cells (pump_wells, driver_wells, which carry the deep n-well junctions that Magic does not extract) are schematics. Each drawn block is also signed off on its own:

| Configuration | Checks and row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| `signoff/core.toml` | DRC (Magic and the kit's KLayout rules; density and antenna rules were not run) | no violation | no violation | | | met |
| | LVS (Netgen) | match | 16 devices and 9 ports match | | | met |
| | core_drive: current into VOUT held at VDD + 2.8 V, full amplitude (drivers from their schematics) | at least 50 uA | 528.4 | 349.8 | 574.2 | met |
| | planted fault: via missing between C1A's top plate and node 1A | caught | caught by LVS | | | met |
| `signoff/phase_gen.toml` | DRC and LVS of phase_gen and cap_driver | match | 108 devices and 13 ports; 10 devices and 6 ports | | | met |
| | phase_gap: C1 gap at the outputs of the four extracted drivers, 1.5 V amplitude | at least 0.5 ns | 1.914 | 2.526 | 1.788 | met |
| `signoff/cap_driver.toml` | DRC and LVS of cap_driver and phase_gen | match | as above | | | met |
| | driver_swing: share of a 1.25 V amplitude reached, 8 pF load | at least 90 % | 98.23 | 97.30 | 98.82 | met |
| | driver_edge (own row): slower 10 to 90 % edge at a 1.25 V amplitude, driver extracted with resistance | at most 5 ns | | 4.928 | | met |
| `signoff/sense_pair.toml` | DRC and LVS | match | 8 devices and 6 ports match | | | met |
| | sense_set_point: VOUT - VDD at X = VDD, mean -/+ 3 sigma of 10 mismatch samples | 2.45 to 2.55 V | 2.4917 / 2.5051 | 2.4916 / 2.5050 | 2.4917 / 2.5051 | met |

Extracted wiring capacitance: pump_core 1922 fF, phase_gen 266 fF, cap_driver 131 fF, sense_pair 38 fF (run D, on the same layouts). sense_set_point is held at ss_cold and ff_hot by the own row sense_set_point_corners; the locked row draws its samples at tt. The benches of phase_gen and cap_driver load each block with the other, both drawn; the sense_pair bench loads X with the error amplifier's schematic.

![pump_core layout](doc/pump_core_layout.png)

![phase_gen layout](doc/phase_gen_layout.png)

![cap_driver layout](doc/cap_driver_layout.png) ![sense_pair layout](doc/sense_pair_layout.png)

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf cells, one xschem schematic and symbol each: phase_gen, cap_driver, driver_wells, pump_core, pump_wells, tank_cap, sense_pair, error_amp, prereg, hold_on, pass_stage, ceiling, supply_ok |
| `spice/rail.spice` | the rail, a SPICE subcircuit of the leaf cells |
| `xschem/rail.sym` | the rail's symbol for xschem testbenches, which has no schematic of its own. Its netlist line is an instance of `rail`, and the netlist of a testbench that places it includes `spice/rail.spice` |
| `layout/` | one Magic Tcl script for each drawn block (pump_core, phase_gen, cap_driver, sense_pair), the drawing primitives that they share (`draw.tcl`) and the script of their PNGs (`png.py`) |
| `benches/` | ngspice decks, one per bench, their post-processing in `benches/post/`, and the model bench `model.tcl` with its block decks in `benches/model/`. The disabled bench is drawn as the xschem testbench `disabled.sch`, which `make netlist` netlists with `benches/xschemrc` as a top-level deck into `build/benches/disabled.spice` |
| `model/` | the real-number model, its testbench, the start-up and duty-cycle testbenches, `run.tcl`, which runs a testbench with a set of parameters, and `duty.tcl` |
| `tcl/measure.tcl` | period averaging, settling, band crossings, overshoot, oxide stress, two-level swing and level crossings |
| `tests/` | tests of the measurement procedures and of the model's testbench; `tests/faults/` holds the planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the list of open items |
| `doc/` | datasheet with its curves, design review table, design notes and the layout plots |

## Tools

The project needs xschem, ngspice, Magic, Netgen and KLayout (the last two run by the sign-off for LVS and DRC), Icarus Verilog 13 (`iverilog -g2012`, `vvp`), Tcl 8.6 with tcllib, GNU make, patch and the sky130A kit under `$PDK_ROOT`; `make layout-png` also needs the klayout module in `$PYTHON_EXE`, and `make plots` (the datasheet's curves, `doc/plots.tcl`) needs gnuplot from the Debian package gnuplot-nox. Sign-off is the `signoff` command installed on the machine (see `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

    make signoff    # netlists every schematic and runs the rail's sign-off
    make check      # the test command: netlists, the drawn blocks, the Tcl tests, then signoff run on every configuration

`make check` is what `.ci/run` calls. It ends with the open items, the wall and CPU time, a line "N passed, N failed" for the project's own tests and the verdict of each configuration, and fails on SIGNOFF FAIL. `make test` runs the Tcl tests alone.
