# walkchargesizer

walkchargesizer sizes a self-powered dual-rail rectifier for a low-frequency electromagnetic vibration harvester (a coil of 1100 turns and 98 ohm, about 1.4 V peak-to-peak at 8 Hz). The rectifier is an AC/DC doubler with two active diodes, whose comparators run on tens of nanoamps from a passive quadrupler. The tool sizes the cells from the specification's limits file, writes their SPICE netlists and Magic layouts from one description of each cell, and hands them to the sign-off command.

This release builds the device tables and the supply study of both kits (SKY130 and SG13G2): the choice of the quadrupler's diodes, its netlist, and the rails that it gives on the pumps bench. On SKY130 it also sizes both active diodes from the tables: the comparators comp1 and comp2 and the pass switches switch_p and switch_n. comp1 and switch_p go through layout, DRC, LVS, extraction and the offset bench on the pumps bench's rails; comp2 and switch_n are netlists, held to their schematics.

## Set-up and test

On a fresh machine of the project's kind, these two commands install the Python packages and run every test and the sign-off:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make test
```

`make test` builds, for both kits, the device tables, the supply study and sizes, the netlists, the pumps bench and the predictions (`make predict`), then the SKY130 layouts, runs pytest, and runs `signoff run signoff/rectifier_sky130.toml`. It fails when pytest fails or when signoff ends in FAIL or ERROR. CI runs the same through `.ci/run`, which creates the virtual environment first and prints the open items of `signoff/pending` at the end.

The tool needs these programs, which the machine provides:

| Program | Used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, specification rows) |
| Magic 8.3 with `$PDK_ROOT/sky130A` | device generators, placement and wiring, GDS |
| ngspice 45 | benches and the project's own simulation tests |
| netgen, KLayout | called by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. This release ends in `SIGNOFF OPEN`: every row that fails is on the list of open items, `signoff/pending`, and no release may be cut while that list holds a row.

## Use

| Command | What it does |
|---|---|
| `make tables` | the kit's device tables under `build/KIT/tables/` |
| `make sizes` | the supply study and `build/KIT/sizes.json`: the quadrupler, the predicted rails and, on SKY130, comp1, comp2, switch_p and switch_n, with the equation behind each size |
| `make netlists` | `build/KIT/netlists/CELL.spice` (the quadrupler on both kits, comp1, comp2, switch_p and switch_n on SKY130) |
| `make pumps` | the pumps bench at every corner; writes the simulated rails into `build/KIT/sizes.json` |
| `make predict` | the study's diode drops against the pumps bench and, on SKY130, each comparator's supply current, trip point, delay and offset sigma against ngspice, with a check that `signoff/pending` lists every pair beyond a factor of 1.3 |
| `make` or `make layout` | layouts of comp1 and switch_p under `build/sky130/` |
| `make signoff` | `signoff run signoff/rectifier_sky130.toml` |
| `make transient` | comp1 with switch_p for four 8 Hz cycles on the pumps bench's rails; prints the settled output, the reverse charge and the CPU time of one cycle |
| `make views` | not built in this release; it stops with a message |

Every target takes `KIT=sky130` (the default) or `KIT=sg13g2`. Layout, signoff and transient are SKY130 only in this release.

You can point the sizing step at another limits file with the same rows: `.venv/bin/python -m walkchargesizer sizes --limits FILE`. An unknown kit, a missing sizes file or a garbled limits file stops the tool with an error message and exit code 2.

## Device tables

`make tables` runs one batch ngspice deck for each corner of the kit's limits file and one Monte Carlo deck, as many at once as the process has cores (`--workers N` sets the count). Each deck loads the corner's models once and sweeps every device, finger width, length, VSB, VDS and VGS inside that run, one thread a run, each run in its own folder under `build/KIT/tables/runs/`. The decks are rendered from `walkchargesizer/templates/table.sp.j2` and `mismatch.sp.j2`, and the grids are in `walkchargesizer/kits.py`.

| Kit | Devices | Finger widths (um) | Lengths (um) | VSB, VDS, VGS |
|---|---|---|---|---|
| SKY130 | nfet_g5v0d10v5 | 1, 3, 10 | 0.5, 1, 2, 5, 20 | 6 points to 2.5 V, 8 points from 25 mV to 2.5 V, 0 to 2.5 V in 25 mV |
| SKY130 | pfet_g5v0d10v5 | 1, 3, 10 | 0.5, 1, 2, 5, 20 | as above, VSB to 1.2 V only (the PMOS sits in its own n-well) |
| SKY130 | nfet_05v0_nvt | 1, 3, 10 | 1, 2, 5, 20 | as the nfet, VGS from -0.4 V to 1.6 V |
| SG13G2 | sg13_hv_nmos, sg13_hv_pmos | 1, 3, 10 | 0.45 (0.4 for the PMOS), 1, 3, 10 | as SKY130 |
| SG13G2 | sg13_lv_nmos, sg13_lv_pmos | 1, 3, 10 | 0.13, 0.3, 1, 3, 10 | 6 points to 1.5 V, 8 points from 25 mV to 1.5 V, VGS from -0.4 V (-0.3 V for the PMOS) to 1.5 V |

Each point holds ID, gm, gds and the gate capacitance cgg as the model reports them, and the lookup gives gm/ID and ID/(W/L) from them. Every length also has a diode-connected sweep (VDS = VGS) at each VSB. Voltages are magnitudes, so a PMOS entry is read at VSG, VSD and VBS. The models give a current per micron that changes by up to five times between fingers of 1 um and 10 um (design review entry 21), so the finger width is an axis of its own. No length or width goes below the kit's least size, which the lookup refuses like any other point outside the table.

The lookup is `walkchargesizer.tables.Table`:

```python
table = Table.load("build/sky130/tables", "nfet_g5v0d10v5", "tt")
table.point(w=6.0, l=2.0, vgs=0.6, vds=0.45, vsb=0.4, fingers=2)   # id, gm, gds, cgg, gm_id, id_density
table.diode(w=3.0, l=8.0, vgs=0.25, vsb=0.4)                      # the same, diode-connected
table.vgs_at(100e-9, w=3.0, l=8.0, vsb=0.4)                        # VGS at a drain current; vds=None is diode-connected
```

It interpolates linearly over log W, log L, VSB, VDS and VGS, currents and conductances in log, and stops with an error that names the axis when a query lies outside the table. `tables.avt(folder, device)` gives the mismatch slope. The slope AVT is that of a pair, sigma of the difference of two devices' VGS over 1/sqrt(WL), from 60 diode-connected devices at 100 nA a square for each of 1/1, 2/2 and 4/4 um, fitted through the origin, at tt with the kit's mismatch models (seed 11).

The tables reproduce Table 1 of the Rectifier sizer architecture (section Headroom), the gate voltages at 10 nA and 1 uA of a 10/1 device at |VDS| = 0.1 V, within 5 mV at tt, and give them at every corner. These figures come from `make tables` on 2026-12-23 on this machine.

| Device | VGS at 10 nA, tt / ss_cold / ff_hot (V) | VGS at 1 uA, tt / ss_cold / ff_hot (V) | AVT (mV um) |
|---|---|---|---|
| SKY130 nfet_g5v0d10v5 | 0.527 / 0.665 / 0.363 | 0.781 / 0.879 / 0.667 | 11.6 |
| SKY130 pfet_g5v0d10v5 | 0.811 / 0.975 / 0.618 | 1.046 / 1.176 / 0.896 | 18.2 |
| SKY130 nfet_05v0_nvt | -0.059 / 0.045 / -0.184 | 0.111 / 0.190 / 0.018 | 8.8 |
| SG13G2 sg13_hv_nmos | 0.439 / 0.549 / 0.301 | 0.610 / 0.696 / 0.507 | 9.3 |
| SG13G2 sg13_hv_pmos | 0.471 / 0.604 / 0.309 | 0.680 / 0.784 / 0.557 | 6.6 |
| SG13G2 sg13_lv_nmos | 0.035 / 0.142 / -0.089 | 0.185 / 0.268 / 0.091 | 5.1 |
| SG13G2 sg13_lv_pmos | 0.202 / 0.301 / 0.080 | 0.362 / 0.436 / 0.271 | 2.5 |

The supply study and the sizing of the comparators and switches read the tables.

## Supply study and rails

`doc/supply_study.rst` describes the study, its rules and its figures. In short, with the figures of `make sizes` and `make pumps` on 2026-12-23:

| Kit | Chosen way | Quadrupler diodes | Rails at 0.7 V peak on the pumps bench, tt (ss_cold, ff_hot) |
|---|---|---|---|
| SKY130 | substrate natives, comp1 with an NMOS pair folded into PMOS common-gate devices | nfet_05v0_nvt, 100/20 um in 10 fingers, body on VSSQ | 0.653 V and -0.904 V (0.578 V and -0.816 V, 0.756 V and -0.965 V) |
| SG13G2 | sg13_lv_pmos in their own n-wells, the same folded input stage | sg13_lv_pmos, 400/0.3 um in 40 fingers, each n-well on its cathode | 1.000 V and -1.000 V (0.827 V and -0.827 V, 1.172 V and -1.172 V) |

Every way the study rejects, and why, is in the document. The pumps bench agrees with the study's diode drops within a ratio of 1.27 at every corner on both kits, so no `predict:` row is open for the pumps. On SKY130 VDDQ sits about at the input peak, so the native common-gate stage of the first comp1 did not work there: on these rails its output stayed at VSSC and held switch_p on. comp1 now has an NMOS pair whose gates take IN and VOUTP, folded into PMOS common-gate devices (design review entry 24).

## Cells

| Cell | Ports | Contents |
|---|---|---|
| quadrupler | GND FLYP FLYN VDDQ VSSQ | four diode-connected devices in two Greinacher pumps (netlist only, both kits); the flying and storage capacitors of 2.2 uF are outside |
| comp2 | IN VOUTN GN VDDC VSSC VSSQ IBIAS | the mirror of comp1: thick-oxide PMOS pair on a tail source, gates on IN and VOUTN (subcell `comp2_pair` in a substrate-tap ring), folded into NMOS common-gate devices, a PMOS mirror load, two current-starved stages and a driver for GN (netlist only) |
| switch_n | IN VOUTN GN VSSQ | NMOS pass switch from VOUTN to IN, body on VSSQ, in a substrate-tap guard ring (netlist only) |
| comp1 | IN VOUTP GP VDDC VSSC VSSQ IBIAS | thick-oxide NMOS pair on a tail sink, gates on IN and VOUTP (subcell `comp1_pair` in a closed substrate-tap ring), folded into PMOS common-gate devices whose bias diode holds the fold nodes below VDDC, an NMOS mirror load whose ratio sets the early turn-off, two current-starved stages and a driver for the switch gate GP |
| switch_p | IN VOUTP GP VSSQ | PMOS pass switch in its own n-well on VOUTP, in a substrate-tap ring on VSSQ |

Bias comes in as a current into IBIAS (10 nA) until the reference cell exists. VSSQ is the only net that taps the substrate, and the supply VSSC is a separate pin, so a bench can measure the comparator current on its own. Every device is drawn by Magic's SKY130 device generators, and every port is labelled on metal2 in the top cell.

comp1's and comp2's sizes come from equations in `walkchargesizer/sizing.py` that read the device tables and the study's predicted rails: each pair's area from its share of the offset sigma, the load mirror ratio from the designed early turn-off (8 mV at tt) with the pair's slope factor from gm/ID, and the shortest cascode-bias diode that keeps every fold node 100 mV from its rail at every corner. Both switches get 10 um fingers for 400 ohm at full gate drive on the rails at tt, their resistance read from the tables. The sizing step stops with exit 2 when a comparator has no headroom at 0.7 V peak at any corner, and prints each comparator's headroom at both peaks, its least input peak and each switch's cycles to close the startup bench's pre-charge at 400 mV. Figures from `make sizes` on 2026-12-24:

| Cell | Devices, W/L um and fingers |
|---|---|
| comp1 | pair MN1, MN2 10/5; tail and bias sinks MNT, MNB, MNP, MNC 2/20; PMOS sources MPB, MP1, MP2 10/20; cascodes MC1, MC2 20/1 in 2; cascode bias MCB 1.2/5; loads MNL1 8/10, MNL2 9.4/10; starve source MPO1 5/20, stage 1 MNO1 1.2/1, stage 2 MPO2 1.2/1, starve sink MNO2 1.2/20; driver MPO3 4/0.5, MNO3 2/0.5 |
| comp2 | pair MP1, MP2 10/11.5; sinks MNB, MNP, MNS1, MNS2 10/20; PMOS tail and bias MPB, MPT, MPC 10/20; cascodes MNC1, MNC2 20/1 in 2; cascode bias MNCB 1.2/1; loads MPL1 8/10, MPL2 9.5/10; stage 1 MPO1 1.2/1, starve sink MNO1 5/20, stage 2 MNO2 1.2/1, starve source MPO2 5/20; driver MPO3 4/0.5, MNO3 2/0.5 |
| switch_p | MSW 50/0.5 in 5 fingers: 379 ohm at VSG = 1.57 V |
| switch_n | MSW 20/0.5 in 2 fingers: 346 ohm at VGS = 1.36 V, VSB = 0.17 V |

| Comparator | Headroom at 0.7 V peak, tt / ss_cold / ff_hot | Least input peak, tt / ss_cold / ff_hot |
|---|---|---|
| comp1 | 60 / 7 / 125 mV | 0.66 / 0.70 / 0.58 V |
| comp2 | 50 / 32 / 74 mV | 0.66 / 0.68 / 0.57 V |

Neither comparator works at 0.4 V peak at tt and ss_cold, so neither switch closes the startup bench's pre-charge there and the sizing step prints no cycle count; this is a listed miss (`miss:sky130:comparators_at_0v4`) and the startup row stays open. Below the rails at which it works, comp1 holds switch_p off all the way down to VDDC = 0 V. comp2 holds switch_n off too, except where VDDC alone falls below about 0.1 V with VSSC held, which is a listed miss (`miss:sky130:comp2_vddc_collapse`).

`make predict` runs each comparator's schematic on the pumps bench's rails: the supply current with the switch off and the trip point at every corner, the delay from the ramp's crossing of the trip point to the output's crossing of 0 V on the EMF's own ramp of 14.25 V/s, and the offset sigma from 30 copies of the comparator at tt, first with only the NMOS mismatch on, then only the PMOS, then both (the kit's mismatch parameter of the other type set to zero). Figures from `make predict` on 2026-12-24, 194 s to 221 s of CPU for the comparator runs:

| Pair | comp1, predicted / ngspice (ratio) | comp2, predicted / ngspice (ratio) |
|---|---|---|
| supply current, tt | 50 / 48.5 nA (1.03) | 50 / 49.1 nA (1.02) |
| trip point, tt / ss_cold / ff_hot | 8.26 / 7.18 mV (1.15), 6.96 / 5.80 (1.20), 9.85 / 8.68 (1.13) | -8.10 / -7.95 mV (1.02), -6.83 / -7.45 (1.09), -9.66 / -8.57 (1.13) |
| delay, tt / ss_cold / ff_hot | 111 / 113 us (1.02), 113 / 87 (1.30), 103 / 137 (1.34) | 121 / 43 us (2.81), 122 / 34 (3.61), 116 / 48 (2.45) |
| offset sigma, NMOS term | 2.01 / 2.32 mV (1.15) | 1.40 / 1.40 mV (1.00) |
| offset sigma, PMOS term | 2.52 / 3.15 mV (1.25) | 2.52 / 2.90 mV (1.15) |
| offset sigma, total | 3.23 / 4.48 mV (1.39) | 2.89 / 3.17 mV (1.10) |

The six pairs beyond a factor of 1.3 are `predict:` rows in `signoff/pending`. The delay equation integrates the stage's net current on the node before the first output stage, whose capacitance it estimates from the tables' gate capacitance and 1 fF a micron of drain, and it overstates comp2's delay about threefold. comp1's total sigma from its 30 copies is above the root sum of its two terms (3.91 mV), and signoff's own 30 samples after extraction give 2.83 mV, so 30 copies are too few to settle this pair.

## Results

The figures below come from `make test`, `make tables`, `make pumps` and `make transient` on this machine (8 cores) on 2026-12-23, with the sizes that `make sizes` writes from the locked limits. Every comp1 bench drives comp1 from the pumps bench's mean rails at its corner.

| Figure | Value | Run |
|---|---|---|
| offset_comp1, after extraction, on the pumps bench's rails | mean 7.1 mV, 3-sigma from -1.4 to 15.6 mV over 30 samples at tt (limit plus and minus 20 mV; predicted trip 8.3 mV and sigma 3.2 mV) | `signoff run`, bench offset |
| offset_comp2, schematic, on the pumps bench's rails | mean -8.3 mV, 3-sigma from -17.0 to 0.3 mV over 30 samples at tt (predicted trip -8.1 mV and sigma 2.9 mV) | `signoff run`, bench offset |
| comp1 trip point on the schematic | 7.28 mV at tt, 5.88 mV at ss_cold, 8.69 mV at ff_hot (predicted 8.26, 6.96 and 9.85 mV) | `tests/test_comp1_sim.py` |
| comp1 supply current, switch off | 48.5 nA at tt, 47.5 nA at ss_cold, 49.4 nA at ff_hot (predicted 50 nA) | `tests/test_comp1_sim.py` |
| Fold nodes below VDDC | 148 mV at tt, 110 mV at ss_cold, 195 mV at ff_hot (predicted 160, 108 and 225 mV) | `tests/test_comp1_sim.py` |
| Switch held off as VDDC falls to 0 V with IN 40 mV below VOUTP | never driven on at 0.7 V and 0.4 V common mode at any corner | `tests/test_comp1_sim.py` |
| switch_p on-resistance | 403 ohm predicted at full gate drive on the study's rails, VSG = 1.57 V at tt (first-cut equation, not simulated) | `make sizes` |
| VOUTP over the last of 4 open-load cycles from 0.688 V, on the pumps bench's rails | mean 0.6917 V at tt, 0.6924 V at ss_cold, 0.6907 V at ff_hot, still rising 0.3 mV to 0.7 mV a cycle | `make transient` (`--corner`) |
| Reverse charge, last cycle | 0.18 pC against 17.4 nC forward at tt (0.0010%), 0.0006% at ss_cold, 0.0038% at ff_hot | `make transient` |
| CPU time of one 8 Hz cycle of comp1 with switch_p | 1.39 s at tt, 0.85 s at ss_cold, 1.46 s at ff_hot with the three corners run at once, plus about 4 s a run to load the models | `make transient` |
| CPU time of the device tables | SKY130 38.8 s to 45.2 s over three runs, SG13G2 43.8 s to 50.1 s over three runs (goal under 60 s a kit) | `make tables` held to 2 cores with taskset, 2 runs at once, and in `.ci/run` |
| CPU time of the supply study and the pumps bench | study 23.6 s (SKY130) and 22.9 s (SG13G2), one process; pumps bench 18.3 s and 10.1 s, held to 2 cores | `make sizes`, `make pumps` |
| Pumps bench against the study's diode drops, 0.7 V peak | ratios 1.00 to 1.27 on SKY130 and 1.02 to 1.09 on SG13G2 | `make predict` |
| Tables against ngspice operating points, off the bias grid | ID and gm within 1.6% and cgg within 3.4% at sizes on the grid, ID and gm within 6% between them, gds within 11%, VGS of a diode at 100 nA within 0.5 mV | `tests/test_tables.py::test_points_match_an_operating_point` |
| gm/ID in deep weak inversion against 1/(n kT/q), n from the slope | 25.83 against 25.81 1/V (nfet_g5v0d10v5, n = 1.498), 27.58 against 27.58 1/V (sg13_hv_nmos, n = 1.402) | `tests/test_tables.py::test_weak_inversion_gm_over_id` |
| AVT against 100 pairs of a 3/3 device on another seed | 3.86 mV predicted against 3.84 mV (nfet_g5v0d10v5), 1.70 mV against 1.72 mV (sg13_lv_nmos) | `tests/test_tables.py::test_mismatch_slope_matches_pairs` |
| Whole CI run | 783 s wall time held to 2 cores with taskset, with the tables, supply study, pumps bench and predictions of both kits; signoff's offset bench, 30 samples of comp1 and comp2, takes 377 s of it | `.ci/run` on a clean clone |
| Sign-off | `SIGNOFF OPEN`: lock, drc, lvs and pex pass for comp1 and switch_p; every failing spec row is listed | `signoff run signoff/rectifier_sky130.toml` |

The CPU time of a cycle revises the CI budget of the Rectifier sizer architecture (section Sign-off and CI). The first comp1 took 2.2 s a cycle on ideal rails. At up to 1.5 s a cycle for one active diode, and at least twice that for the whole block, the open_load and loaded benches at three corners fit their 8 CPU minutes only below about 50 cycles each. The open-load output still rises 0.3 mV to 0.7 mV a cycle after four cycles in the transient above, so those benches must start close to their final values.

## What is not built yet

The rest of the block is open and listed in `signoff/pending`: comp2, switch_n, the quadrupler's layout, the reference, the clamp and the whole rectifier layout, the layouts of comp2 and switch_n, the benches open_load, loaded and startup, the planted faults, the SG13G2 comparators and switches, the hand-over views, the own layout rules, and the rating, charge-up and corner-crossing runs.

A probe of paused motion fails and is kept as a listed miss (`miss:sky130:pause_drain`): with the comparator rails collapsed to 0 V and the coil at rest, switch_p drains 79.5 nA from VOUTP at 0.7 V and 650 uA at 1.58 V, because nothing holds its gate at VOUTP. The fix belongs to the whole block, a turn-off path powered by the outputs, with a bench that stops and restarts the EMF.

The review cases and what covers each are in `doc/design_review.rst`.
