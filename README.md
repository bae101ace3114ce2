# Supply-referenced boost rail, SKY130

A charge-pump rail for the gates of the T/R antenna switch of a 2.4 GHz radio. It holds VOUT at VDD + 2.5 V for loads up to 50 uA over VDD 2.7 to 3.6 V and -40 to 85 C, without trim, and drives 20 pF of switch gates and decoupling. Two anti-phase, two-stage Dickson chains on cap_mim_m3_1 capacitors are clocked at 20 MHz between VDD and a floating ground, GNDCP. The rail regulates the clock amplitude VDD - GNDCP instead of clamping its output, so at zero load the pump draws little more than what it delivers. All devices are 5 V devices of the kit (nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_05v0_nvt), with cap_mim_m3_1 and res_high_po passives.

The technique follows F. Bîzîitu, "On-chip 500uA at 5V above battery Dual-Chain Dickson Charge Pump with Regulated Clock Supply", CAS 2013, section II.

## Block diagram

```
 VDD ─┬───────────────┬────────────────────────────┬───────────────┐
      │               │                            │               │
 CLK ─┤ phase_gen ────┤ cap_driver x4 ── P1A P2A ── pump_core ──────┴── VOUT ── tank_cap ── VDD
 EN  ─┤ C1 phases:    │ (last stage     P1B P2B    N1A N1B ── pump_wells  │
      │ highs apart;  │  VDD/GNDCP)                                       ├── sense_pair: Rsense VOUT-X,
      │ C2 phases:    │                                                   │   Rref X-REFN, EN switch
      │ lows apart    GNDCP                                               │
      │               │                                                   │
      │         pass_stage ◄── GATE ──┬── error_amp ◄── VAMP ── prereg ◄──┘
      │         (1:20 replica,        │   INN = X, INP = VDD   (native follower)
      │          start-up pull-up,    └── ov_limit (X above VDD + 70 mV pulls GATE
      │          GNDCP decoupling)         to one pass-device VGS)
 VSS ─┴── bench: REFN held 1.25 V below VDD by its own source; 20 pF and the load current on VOUT
```

The amplifier holds X, the junction of Rsense (500 kOhm) and Rref (250 kOhm), at VDD, so VOUT - VDD = 1.25 V x Rsense/Rref. Its output is a current into the diode of a 1:20 replica of the pass device, which sinks the pump's input current from GNDCP. For about 4 us after EN rises, a timed pull-up in pass_stage feeds the replica, so the pump starts at full amplitude while the amplifier has no supply yet. ov_limit pulls GATE down within about 20 ns if VOUT - VDD passes about 2.7 V.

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

All figures come from one run of `signoff run signoff/rail.toml` on 2026-12-23, on the schematic (every block as transistors, no layout yet), on the kit's models at the corners tt (3.3 V, 27 C), ss_cold (2.7 V, -40 C, high R and C) and ff_hot (3.6 V, 85 C, low R and C). Rows in `signoff/pending` are open and printed as such.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| function_tt: VOUT - VDD at 50 uA, 15 us after enable | 2.2 to 2.8 V | 2.499 | | | met |
| regulation, 0 uA | 2.2 to 2.8 V | 2.503 | 2.502 | 2.504 | met |
| regulation, 50 uA | 2.2 to 2.8 V | 2.499 | 2.498 | 2.499 | met |
| regulation_mismatch, 0 uA, mean +/- 3 sigma of 10 samples | 2.2 to 2.8 V | 2.420 to 2.580 | | | met |
| startup_time at 50 uA | at most 10 us | 4.31 | 6.17 | 2.13 | met |
| ripple at 50 uA | at most 75 mV | 22.7 | 20.2 | 26.3 | met |
| load_current at 50 uA | at most 600 uA | 374 | | | met |
| step_settle_heavy, 5 to 50 uA | at most 3 us | 2.71 (a) | 3.04 (a) | 2.64 | open |
| step_crossings_heavy | at most 1 | 1 (a) | 1 (a) | 1 | open |
| step_settle_light, 50 to 5 uA | at most 3 us | never settles | never settles | 3.39 | open |
| step_crossings_light | at most 1 | | | 5 | open |
| idle_ratio | at most 0.5 | 0.110 | 0.128 | 0.114 | met |
| idle_current (stretch) | at most 250 uA | 204 | | | met |
| disabled_current at 85 C | at most 1 uA | 0.0043 | 0.000005 | 0.0094 | met |
| stability, 0 uA | at most 20 % | 0.0 | 44.3 | 38.3 | open |
| stability, 50 uA | at most 20 % | 12.1 | 2.1 | 16.7 | open |
| powerup, 15 us after the VDD ramp starts | 2.2 to 2.8 V | -1.62 | 2.38 | -2.10 | open |
| oxide_stress at VDD = 3.6 V | at most 5.5 V | 5.46 | 4.32 | 5.41 | met |
| model_startup | at most 15 % | | | | open: no model yet |
| amp_polarity (own row) | +1 | +1 | | | met |
| amp_gain (own row) | at least 60 dB | 42.2 | | | open |
| driver_low_amplitude, swing at 1.25 V amplitude (own row) | at least 90 % | | 98.5 | | met |
| driver_low_amplitude_edge (own row) | at most 5 ns | | 1.84 | | met |
| prereg_headroom, VAMP - VDD (own row) | 0.8 to 1.3 V | 0.908 | 0.969 | 0.881 | met |
| phase_c1_gap (own row) | at least 0.5 ns | 1.14 | 1.51 | 1.06 | met |
| phase_c2_gap (own row) | at least 0.5 ns | 1.55 | 1.84 | 1.49 | met |

(a) Printed by the load_step post script before it stopped on the light step of the same run, which never settles; signoff keeps no value from such a run.

The supply current at full amplitude, the reference of idle_ratio, is 1.86 mA at tt. The run took 11.9 minutes on 8 cores; no single ngspice run took more than 3.5 minutes (startup, 16 us, about 140 s).

## Layout of the repository

| Path | Content |
|---|---|
| `xschem/` | leaf cells, one xschem schematic and symbol each |
| `spice/rail.spice` | the rail, a SPICE subcircuit of the leaf cells |
| `benches/` | ngspice decks, one per bench, and their post-processing in `benches/post/` |
| `tcl/measure.tcl` | period averaging, settling, band crossings, overshoot and oxide stress |
| `tests/` | tests of the measurement procedures; `tests/faults/` holds planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the list of open items |
| `doc/` | design review table and design notes |

## Tools

The project needs xschem, ngspice, Tcl 8.6 with tcllib, GNU make, patch and the sky130A kit under `$PDK_ROOT`. Sign-off is the `signoff` command installed on the machine (see `signoff help`). Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict is SIGNOFF OPEN.

Two commands do all the set-up:

    make signoff    # netlists every schematic and runs the rail's sign-off
    make check      # the test command: netlists, the Tcl tests, then signoff run on every configuration

`make check` is what `.ci/run` calls. It ends with a line "N passed, N failed" for the project's own tests and the verdict of each configuration, and fails on SIGNOFF FAIL. `make test` runs the Tcl tests alone.
