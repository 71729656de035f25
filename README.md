# walkchargesizer

walkchargesizer sizes a self-powered dual-rail rectifier for a low-frequency electromagnetic vibration harvester (a coil of 1100 turns and 98 ohm, about 1.4 V peak-to-peak at 8 Hz). The rectifier is an AC/DC doubler with two active diodes, whose comparators run on tens of nanoamps from a passive quadrupler. The tool sizes the cells from the specification's limits file, writes their SPICE netlists and Magic layouts from one description of each cell, and hands them to the sign-off command.

This release builds the positive active diode on SKY130: the comparator comp1 and the PMOS pass switch switch_p, through layout, DRC, LVS, extraction and the offset bench.

## Set-up and test

On a fresh machine of the project's kind, these two commands install the Python packages and run every test and the sign-off:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make test
```

`make test` builds the sizes, netlists and layouts from source, runs pytest, and runs `signoff run signoff/rectifier_sky130.toml`. It fails when pytest fails or when signoff ends in FAIL or ERROR. CI runs the same through `.ci/run`, which creates the virtual environment first and prints the open items of `signoff/pending` at the end.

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
| `make` or `make layout` | sizes, netlists and layouts of comp1 and switch_p under `build/sky130/` |
| `make sizes` | `build/sky130/sizes.json`: sizes, bias currents, predictions and the equation behind each size |
| `make netlists` | `build/sky130/netlists/CELL.spice` |
| `make signoff` | `signoff run signoff/rectifier_sky130.toml` |
| `make transient` | comp1 with switch_p for four 8 Hz cycles; prints the settled output, the reverse charge and the CPU time of one cycle |
| `make tables`, `make views`, `make predict` | not built in this release; they stop with a message |

You can point the sizing step at another limits file with the same rows: `.venv/bin/python -m walkchargesizer sizes --limits FILE`. An unknown kit, a missing sizes file or a garbled limits file stops the tool with an error message and exit code 2.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| comp1 | IN VOUTP GP VDDC VSSC VSSQ IBIAS | native common-gate input pair (subcell `comp1_pair` in a closed substrate-tap ring), matched sink on VOUTP, PMOS fold into a sink on VSSC, two current-starved stages and a driver for the switch gate GP |
| switch_p | IN VOUTP GP VSSQ | PMOS pass switch in its own n-well on VOUTP, in a substrate-tap ring on VSSQ |

Bias comes in as a current into IBIAS (10 nA) until the reference cell exists. VSSQ is the only net that taps the substrate, and the supply VSSC is a separate pin, so a bench can measure the comparator current on its own. Every device is drawn by Magic's SKY130 device generators, and every port is labelled on metal2 in the top cell.

Sizes come from first-cut equations in `walkchargesizer/sizing.py`, fed by Table 1 of the Rectifier sizer architecture (section Headroom) and a few constants read off single ngspice operating points (see `walkchargesizer/kits.py`). The device tables of the next issue replace these constants.

## Results

The figures below come from `make test` and `make transient` on this machine (8 cores) on 2026-12-23, with the sizes that `make sizes` writes from the locked SKY130 limits.

| Figure | Value | Run |
|---|---|---|
| offset_comp1, after extraction | mean 8.6 mV, 3-sigma from 5.1 to 12.1 mV over 30 samples at tt (limit plus and minus 20 mV) | `signoff run`, bench offset |
| comp1 supply current, switch off | 40.1 nA at tt, 39.4 nA at ss_cold, 40.8 nA at ff_hot (predicted 41 nA) | `tests/test_comp1_sim.py` |
| VGS of the diode-connected native at ff_hot | 0.195 V (predicted 0.186 V, 4 kT/q is 0.123 V) | `tests/test_comp1_sim.py` |
| Net current that comp1 draws from VOUTP | 1.7 nA at tt, 2.1 nA at ss_cold, 1.5 nA at ff_hot | `tests/test_comp1_sim.py` |
| switch_p on-resistance | 401 ohm predicted at VSG = 1.9 V (not simulated) | `make sizes` |
| VOUTP over the last of 4 open-load cycles from 0.688 V, tt | mean 0.6906 V, still rising 0.25 mV a cycle | `make transient` |
| Reverse charge, last cycle, tt | 0.81 pC against 12.19 nC forward (0.0067%) | `make transient` |
| CPU time of one 8 Hz cycle of comp1 with switch_p | 2.2 s at tt (1.8 s to 2.5 s over the three corners and repeated runs), plus about 4 s a run to load the models | `make transient` |
| Whole CI run | 57 s wall time on 8 cores, 75 s held to 2 cores with taskset (about 90 s of CPU in all) | `.ci/run` on a clean clone |
| Sign-off | `SIGNOFF OPEN`: lock, drc, lvs and pex pass for comp1 and switch_p; spec passes offset_comp1 | `signoff run signoff/rectifier_sky130.toml` |

The CPU time of a cycle revises the CI budget of the Rectifier sizer architecture (section Sign-off and CI). At about 2.2 s a cycle for one active diode, and at least twice that for the whole block, the open_load and loaded benches at three corners fit their 8 CPU minutes only below about 15 cycles each. The open-load output closes on its final value by a factor of about 0.65 a cycle in the transient above, so those benches must start close to their final values.

The first-cut trip point of comp1 (12.4 mV) is 1.44 times the mean after extraction, so it stands as a `predict:` row until the device tables replace the first-cut constants.

## What is not built yet

The rest of the block is open and listed in `signoff/pending`: comp2, switch_n, the quadrupler, the reference, the clamp and the whole rectifier layout, the benches open_load, loaded and startup, the planted faults, the device tables, the SG13G2 block, the hand-over views, the own layout rules, and the rating, charge-up and corner-crossing runs.

A probe of paused motion fails and is kept as a listed miss (`miss:sky130:pause_drain`): with the comparator rails collapsed to 0 V and the coil at rest, switch_p drains 79.5 nA from VOUTP at 0.7 V and 650 uA at 1.58 V, because nothing holds its gate at VOUTP. The fix belongs to the whole block, a turn-off path powered by the outputs, with a bench that stops and restarts the EMF.

The review cases and what covers each are in `doc/design_review.rst`.
