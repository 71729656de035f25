# walkchargesizer

walkchargesizer sizes a self-powered dual-rail rectifier for a low-frequency electromagnetic vibration harvester (a coil of 1100 turns and 98 ohm, about 1.4 V peak-to-peak at 8 Hz). The rectifier is an AC/DC doubler with two active diodes, whose comparators run on tens of nanoamps from a passive quadrupler. The tool sizes the cells from the specification's limits file, writes their SPICE netlists and Magic layouts from one description of each cell, and hands them to the sign-off command.

This release builds the device tables and the supply study of both kits (SKY130 and SG13G2): the choice of the quadrupler's diodes, its netlist, and the rails that it gives on the pumps bench. On both kits, and through the same functions, it derives the largest input that the chosen devices' ratings allow, and it sizes the four-transistor reference, the clamp across the pump rails, the keep-off path that holds the block while motion pauses, the comparators comp1 and comp2 on the reference's current, and the pass switches switch_p and switch_n. On SKY130, comp1 and switch_p go through layout, DRC, LVS, extraction and the offset and pause benches; every other cell on both kits is a netlist, held to its schematic.

## Set-up and test

On a fresh machine of the project's kind, these two commands install the Python packages and run every test and the sign-off:

```
python3 -m venv .venv && .venv/bin/pip install -r requirements.txt
make test
```

`make test` builds, for both kits, the device tables, the supply study and sizes, the netlists, the pumps bench and the predictions (`make predict`, which also runs the reference and clamp benches and reads the offset sigmas from the committed `reports/offset_KIT.txt`), then the SKY130 layouts, and runs pytest. On SG13G2 the build includes the Newton-limited copy of the kit's PSP 103 that every SG13G2 transient loads (`make model`, section Transistor model on SG13G2). It then starts `signoff run signoff/rectifier_sky130.toml` and `signoff run signoff/rectifier_sg13g2.toml` together, both with the benches offset and pause. On SG13G2 no cell has a layout yet, so signoff fails every specification row there and judges it on the schematic in an item of its own (ROW/schematic), which gates. The offset rows are on the locked list of open items; the pause rows are the project's own, and the lock lets the project add a row for them only with a reason that begins with 'tool:', so `rectifier_sg13g2:spec:pause_drain` and `:pause_restart` stand in `signoff/pending` as such rows until comp1 is laid out. It fails when pytest fails or when either signoff run ends in FAIL or ERROR. CI runs the same through `.ci/run`, which creates the virtual environment first and prints the open items of `signoff/pending` at the end.

The tool needs these programs, which the machine provides:

| Program | Used for |
|---|---|
| `signoff` | the project's sign-off (DRC, LVS, extraction, specification rows) |
| Magic 8.3 with `$PDK_ROOT/sky130A` | device generators, placement and wiring, GDS |
| ngspice 45 | benches and the project's own simulation tests |
| OpenVAF (`openvaf-r`, else `openvaf`) | compiles the project's Newton-limited copy of SG13G2's PSP 103 (section Transistor model on SG13G2) |
| netgen, KLayout | called by `signoff` |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. This release ends in `SIGNOFF OPEN`: every row that fails is on the list of open items, `signoff/pending`, and no release may be cut while that list holds a row.

## Use

| Command | What it does |
|---|---|
| `make model` | on SG13G2, the Newton-limited copy of the kit's PSP 103 under `build/sg13g2/model/`, which every SG13G2 transient loads; on SKY130 it builds nothing |
| `make tables` | the kit's device tables under `build/KIT/tables/` |
| `make sizes` | the supply study and `build/KIT/sizes.json`: the quadrupler, the predicted rails, the largest input, the keep-off path, the clamp, the reference and its bias unit, comp1, comp2, switch_p and switch_n with each comparator's headroom and least input peak at every corner, the supply current at each corner and the rails and drain of a pause, each size with the equation behind it |
| `make netlists` | `build/KIT/netlists/CELL.spice` for the quadrupler, reference, keepoff, clamp, comp1, comp2, switch_p and switch_n |
| `make pumps` | the pumps bench at every corner; writes the simulated rails into `build/KIT/sizes.json` |
| `make benches` | the reference and clamp cell benches at every corner, into `build/KIT/benches.json` |
| `make pause` | the pause bench at every corner on the schematics; writes `reports/pause_KIT.txt` and stops with exit 1 when a run stops early or a pause row fails |
| `make block` | the whole block at every corner from preset rails (0.7 V, open load and 22 uA, 8 cycles) and from 0 V (0.4 V and 0.55 V, 24 cycles), outside CI; writes `reports/block_KIT.txt` and stops with exit 1 when ngspice stops a run |
| `make corpus` | the limiter study on SG13G2, outside CI: each candidate copy of the model on the same 61 runs (the block, cell-supply and pause runs, eight crossings, and three fault copies); writes `reports/corpus_sg13g2.txt` |
| `make modelcheck` | on SG13G2, the six preset runs of `make block` on the limited copy at the bench's own step against the kit's compiled model at its 1 us bound, outside CI (about 80 CPU minutes); writes `reports/modelcheck_sg13g2.txt`, which names its commit. Run it again after any change of the limiter or of the simulator options |
| `make cellsupply` | the whole block at open load at every corner from 0.4 V to the kit's largest input (6 cycles each), outside CI; writes `reports/cellsupply_KIT.txt` with the supply current of the reference, comp1 and comp2 at their VDDC pins and stops with exit 1 when ngspice stops a run |
| `make rating` | the rating bench at every corner (outside CI); writes `reports/rating_KIT.txt` |
| `make predict` | the study's diode drops against the pumps bench, each comparator's supply current, trip point and delay, comp2's mean current over one cycle at the largest input, the reference's current, the clamp's and keep-off's leakage and the whole supply current against ngspice, and each offset sigma against the committed report of `make offsets`, which must have run on the build's comparators; with a check that `signoff/pending` lists every pair beyond a factor of 1.3 |
| `make offsets` | the offset runs, 200 one-copy decks of each comparator at tt with each mismatch type alone and both, outside CI; writes `reports/offset_KIT.txt` with the hash of what they ran on. Run it after any change to a comparator, its bias or the rails, and commit the report |
| `make` or `make layout` | layouts of comp1 and switch_p under `build/sky130/` |
| `make signoff` | `signoff run signoff/rectifier_KIT.toml` |
| `make transient` | comp1 with switch_p for four 8 Hz cycles on the pumps bench's rails; prints the settled output, the reverse charge and the CPU time of one cycle |
| `make snapshot` | copies SKY130's `sizes.json` and netlists from the build to `tests/cases/sky130_snapshot/`, which `tests/test_snapshot.py` holds the build to; run it only after a change that is meant to move them |
| `make views` | not built in this release; it stops with a message |

Every target takes `KIT=sky130` (the default) or `KIT=sg13g2`. Layout is SKY130 only in this release, and on SG13G2 `make signoff` needs no layout, since every SG13G2 cell is held to its schematic.

You can point the sizing step at another limits file with the same rows: `.venv/bin/python -m walkchargesizer sizes --limits FILE`. An unknown kit, a missing sizes file or a garbled limits file stops the tool with an error message and exit code 2.

## Kits and roles

A cell description names each device by its role, and `walkchargesizer/kits.py` maps each role to the kit's device, its model, its instance line, its rating and the parameters that set its mismatch. Sizing, the netlist and layout writers, the supply study, the predict step and the benches take their devices from there, and no other module of the package names a kit's device or branches on a kit (`tests/test_kits.py`). A role that a kit lacks stops the tool with a message that names it.

| Role | SKY130 | SG13G2 |
|---|---|---|
| thick-oxide NMOS | nfet_g5v0d10v5 | sg13_hv_nmos |
| thick-oxide PMOS | pfet_g5v0d10v5 | sg13_hv_pmos |
| substrate native NMOS | nfet_05v0_nvt | none; the reference starts through thick-oxide devices |
| high-sheet poly resistor | res_xhigh_po | rhigh, 0.5 um wide, its corners from `cornerRES.lib` (res_typ, res_wcs, res_bcs) |
| pump diode, also the positive keep-off device | the supply study's choice, nfet_05v0_nvt | the supply study's choice, sg13_lv_pmos |
| instance line | `XNAME D G S B sky130_fd_pr__DEVICE W=.. L=.. nf=..`, microns | `XNAME D G S B DEVICE w=..u l=..u ng=..` |
| rating across any two terminals | 5.5 V (SkyWater SKY130 PDK documentation, Device Details) | 3.3 V thick (SG13G2 Process Specification, sections 2.4 and 2.5), 1.65 V thin (sections 2.1 and 2.2); no limit of rhigh's own was read, so it is held to the 3.3 V of the span it sits in |
| mismatch | one threshold slope for each device type, `sw_mm_vth0_sky130_fd_pr__DEVICE` in `models_global.spice` (8.2 mV um NMOS, 12 mV um PMOS), divided by sqrt(WL) in the models | four slopes for each device type in `sg13g2_moshv_mismatch.lib`, read in the sections `mos_tt_mismatch` and the like: threshold `sg13g2_hv_nmos_delvto_mm` (7 mV um, 4.5 mV um for the PMOS), mobility `..._factuo_mm`, width `..._dw_mm` and length `..._dl_mm` |

The predict step reads the mismatch parameters' names from the kit's model files and, in a run that varies one device type, sets every parameter of the other type to zero. A pair's slope is sqrt(2) times the threshold slope: 11.60, 16.97, 9.90 and 6.36 mV um for the four thick-oxide devices against 11.57, 18.20, 9.30 and 6.57 mV um from the tables' Monte Carlo (`tests/test_kits.py::test_threshold_slope_against_the_tables`, 2026-12-24).

## Device tables

`make tables` runs one batch ngspice deck for each corner of the kit's limits file and one Monte Carlo deck, as many at once as the process has cores (`--workers N` sets the count). Each deck loads the corner's models once and sweeps every device, finger width, length, VSB, VDS and VGS inside that run, one thread a run, each run in its own folder under `build/KIT/tables/runs/`. The decks are rendered from `walkchargesizer/templates/table.sp.j2` and `mismatch.sp.j2`, and the grids are in `walkchargesizer/kits.py`.

| Kit | Devices | Finger widths (um) | Lengths (um) | VSB, VDS, VGS |
|---|---|---|---|---|
| SKY130 | nfet_g5v0d10v5 | 1, 3, 10 | 0.5, 1, 2, 5, 20 | 6 points to 2.5 V, 8 points from 25 mV to 2.5 V, 0 to 2.5 V in 25 mV |
| SKY130 | pfet_g5v0d10v5 | 1, 3, 10 | 0.5, 1, 2, 5, 20 | as above, VSB to 1.2 V only (the PMOS sits in its own n-well) |
| SKY130 | nfet_05v0_nvt | 1, 3, 10 | 1, 2, 5, 20 | as the nfet, VSB to 4.8 V, where a pump diode sits at the waist level, and VGS from -0.4 V to 1.6 V |
| SG13G2 | sg13_hv_nmos, sg13_hv_pmos | 1, 3, 10 | 0.45 (0.4 for the PMOS), 1, 3, 10 | as SKY130, VGS to 2.0 V, and VSB of the PMOS from -0.4 V to 1.8 V, where comp2's pair sits with its n-well on VDDC (design review entry 39) |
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

`doc/supply_study.rst` describes the study, its rules and its figures. In short, with the figures of `make sizes` and `make pumps` on 2026-12-24:

| Kit | Chosen way | Quadrupler diodes | Rails at 0.7 V peak on the pumps bench, tt (ss_cold, ff_hot) |
|---|---|---|---|
| SKY130 | substrate natives, comp1 with an NMOS pair folded into PMOS common-gate devices | nfet_05v0_nvt, body on VSSQ: 100/20 um in 10 fingers in the positive pump, 10/20 um in the negative one | 0.710 V and -0.701 V (0.631 V and -0.632 V, 0.809 V and -0.764 V) |
| SG13G2 | sg13_lv_pmos in their own n-wells, the same folded input stage | sg13_lv_pmos, each n-well on its cathode: 400/0.3 um in 40 fingers in the positive pump, 20/0.3 um in 2 in the negative one | 0.999 V and -0.829 V (0.827 V and -0.683 V, 1.172 V and -1.004 V) |

Every way the study rejects, and why, is in the document. The pumps bench agrees with the study's diode drops within a ratio of 1.3 at every corner on both kits, so no `predict:` row is open for the pumps. The negative pump's diodes are the narrowest that keep both comparators' headroom and the reference's span, because while motion pauses they leak from GND into VSSQ and the keep-off path passes that on from VOUTN (design review entry 27). On SKY130 VDDQ sits about at the input peak, so only an input stage whose sources sit a VGS below its inputs works there: comp1 is an NMOS pair whose gates take IN and VOUTP, folded into PMOS common-gate devices (design review entry 24).

## Cells

| Cell | Ports | Contents |
|---|---|---|
| comp1 | IN VOUTP GP VDDC VSSC VSSQ IBIAS | thick-oxide NMOS pair on a tail sink, gates on IN and VOUTP (subcell `comp1_pair` in a closed substrate-tap ring), folded into PMOS common-gate devices whose bias diode holds the fold nodes below VDDC, an NMOS mirror load whose ratio sets the early turn-off, two current-starved stages and a driver for the switch gate GP. The driver lifts GP to VOUTP from its own n-well and pulls it down only through a device gated by IN |
| switch_p | IN VOUTP GP VSSQ | PMOS pass switch in its own n-well on VOUTP, in a substrate-tap ring on VSSQ |
| comp2 | IN VOUTN GN VDDC VSSC VSSQ IBIAS | the mirror of comp1: thick-oxide PMOS pair on a tail source, gates on IN and VOUTN (subcell `comp2_pair` in a substrate-tap ring), folded into NMOS common-gate devices, a PMOS mirror load, two current-starved stages and a driver that pulls GN to VOUTN and lifts it only through a device gated by IN and a narrow PMOS, on SKY130 also through a bias source of about four units (design review entry 58). Its first stage is a long PMOS over a copy of a fold sink, so that it holds GN on VOUTN as VDDC collapses (design review entry 25) (netlist only) |
| switch_n | IN VOUTN GN VSSQ | NMOS pass switch from VOUTN to IN, body on VSSQ, in a substrate-tap guard ring (netlist only) |
| quadrupler | GND FLYP FLYN VDDQ VSSQ | four diode-connected devices in two Greinacher pumps (netlist only, both kits); the flying and storage capacitors of 2.2 uF are outside |
| reference | VDDC VSSC VSSQ IBIAS1 IBIAS2 | a beta multiplier in weak inversion: an NMOS diode, an NMOS of eight of its fingers over a high-sheet poly resistor (sky130_fd_pr__res_xhigh_po), a 1:1 PMOS mirror, a start-up native, and one PMOS output for each comparator's IBIAS (netlist only) |
| keepoff | IN VOUTP VOUTN GP GN VDDQ VSSQ | a substrate native from VOUTP into VDDQ and a thick-oxide NMOS from VSSQ into VOUTN, each diode-connected, and two pull devices gated by IN that hold GP on VOUTP and GN on VOUTN while IN rests far from them (netlist only) |
| clamp | VDDQ VSSQ | a stack of diode-connected thick-oxide PMOS, each in its own n-well on its source (netlist only) |

Bias comes from the reference, whose current is mirrored into each comparator's IBIAS. VSSQ is the only net that taps the substrate, and the supply VSSC is a separate pin, so a bench can measure the comparator current on its own. Every device is drawn by Magic's SKY130 device generators, and every port is labelled on metal2 in the top cell.

The reference has four transistors and a resistor, a reading of the four-transistor reference of the Rectifier sizer architecture (section Reference) and the reference paper (section II.A) as a current source: the architecture's kit-device column names no resistor, and none of the kit's MOSFETs alone gives a current that holds at tens of nanoamps over the corners. Its zero-current state ends through the start-up native, whose gate sits on VSSC: with no current it conducts at VGS = 0 and pulls the PMOS gate down; once the reference runs, its VGS is minus the NMOS diode's, about -0.6 V, and the tables, read at their lowest VGS of -0.4 V, bound its current at 0.01 pA.

### How the cells are sized

Every size comes from equations in `walkchargesizer/sizing.py`, `reference.py` and `protection.py` that read the device tables and the study's predicted rails. They run in the order below, on both kits.

1. The largest input: the highest EMF peak, on a 10 mV step up to the reference paper's waist level of 1.58 V (section III), at which the pump diodes (on the supply study's rails model at that peak), the positive keep-off device and the thick-oxide devices between IN and an output (twice the peak) stay inside their ratings at every corner (`largest_input_v`). The clamp then holds what depends on the span.
2. The keep-off pair: for each side, the size with the least drop in a pause at ss_cold among those that pass under 1 nA at every corner while the pumps run (`size_keepoff`). The positive device is of the pump diodes' kind, with their body connection.
3. The clamp: among stacks of 3 to 8 thick PMOS diodes that draw under 1 nA at the 0.7 V-peak span at ff_hot and, at every corner, carry at the kit's thick-oxide rating what the pumps push there at the largest input, the one that draws least at the span that the keep-off path leaves in a pause at the largest input, or, among stacks within 10% of that least current, the one of least gate area (`size_clamp`). The pumps are first taken as ideal, with no diode drop: 8 Hz times 2.2 uF times 2 Vpk less half the span, 7.2 uA on SKY130. Where no stack holds that, they are taken with their own diodes' drops from the supply study's rails model, as the load at which the pumps' span falls to the rating (`pump_load_at_span_a`).
4. The reference: its resistor from (VGS1 - VGS2) / I in the tables, with the wide device's body bias I R in a fixed point, and its current at each corner from the operating point at that corner's resistance (`reference.size_reference`). The tables step measures the resistor at two lengths at each corner.
5. The bias unit: the largest on a 0.5 nA step whose supply current at ff_hot (twelve units: five for each comparator, two for the reference's branches, with the clamp's and keep-off's leakage) and every predicted pause drain fit 80% of 200 nA (`protection.unit_for_budget_a`, then a step down until both fit). The rest of the two limits is left for crowbar current and for leakage that the tables under-read in a pause.
6. comp1 and comp2 on the reference's current at each corner: each pair's area from its share of the offset sigma, the load mirror ratio from the designed turn-on (8 mV at tt) with the pair's slope factor from gm/ID, on SG13G2 a mirror finger that the switch's gate switches in while the switch is open, so that the early turn-off lies at 3 mV (section Whole-block transients), comp2's pull-up from VDDC through a 1.2/10 PMOS and, on SKY130, whose comparators have no hysteresis, through a copy of the bias source at a quarter of its length (section Supply current over the input range), the mirror's input 8 um wide or narrower where its output would need a finger wider than the tables hold, and the shortest cascode-bias diode that keeps every fold node 100 mV from its rail at every corner, on a 20 um cascode or, where no bias diode does that, a 40 um one. The cascode's body bias is taken as the margin itself. Every length is at most the longest that the kit's tables hold (20 um on SKY130, 10 um on SG13G2).
7. Both switches: 10 um fingers for 400 ohm at full gate drive on the rails at tt.
8. The supply current at every corner and a pause's rails and drain at every corner and level, with each switch's gate margin in a pause at ff_hot: the VGS at which the switch would pass 200 nA, less the 0 V that its pull device leaves, against 4 n kT/q.

The sizing step stops with exit 2 when the reference or a comparator has no headroom at 0.7 V peak at any corner, when no clamp or keep-off device meets its window, when a device passes its rating already at 0.7 V, or when a switch's gate margin in a pause is short. The comparators and switches of both kits, from `make sizes` and `make sizes KIT=sg13g2` on 2026-12-24 (W/L in um, with fingers):

| Device | SKY130 | SG13G2 |
|---|---|---|
| comp1 pair MN1, MN2 | 10/5 | 10/3 |
| comp1 tail and bias sinks MNT, MNB, MNP, MNC | 2/20 | 2/10 |
| comp1 PMOS sources MPB, MP1, MP2 | 10/20 | 10/10 |
| comp1 cascodes MC1, MC2; cascode bias MCB | 20/1 in 2; 1.2/5 | 20/1 in 2; 1.2/5 |
| comp1 loads MNL1, MNL2 | 8/10, 9.3/10 | 7.8/10, 10/10 |
| comp1 starve source MPO1, stage 1 MNO1, stage 2 MPO2, starve sink MNO2 | 5/20, 1.2/1, 1.2/1, 1.2/20 | 5/10, 1.2/1, 1.2/1, 1.2/10 |
| comp1 driver MPO3 (n-well on VOUTP), MNO3, MNG gated by IN | 4/0.5, 2/0.5, 4/0.5 | 4/0.5, 2/0.5, 4/0.5 |
| comp2 pair MP1, MP2 | 10/11.5 | 10/1.5 |
| comp2 sinks MNB, MNP, MNS1, MNS2 | 10/20 | 10/10 |
| comp2 PMOS tail and bias MPB, MPT, MPC | 10/20 | 10/10 |
| comp2 cascodes MNC1, MNC2; cascode bias MNCB | 20/1 in 2; 1.2/1 | 40/1 in 4; 1.2/5 |
| comp2 loads MPL1, MPL2 | 8/10, 9.5/10 | 8/10, 10/10 |
| comp2 stage 1 MPO1, its sink MNO1, stage 2 MNO2, starve source MPO2 | 1.2/3, 10/20, 1.2/2, 5/20 | 1.2/3, 10/10, 1.2/2, 5/10 |
| comp2 driver MPO3 through MPG gated by IN, MNO3 to VOUTN (since 2026-12-25) | 1.2/10, 8/0.5, 2/0.5, with the pull-up limit MPS 10/5 from VDDC into MPG | 1.2/10, 8/0.5, 2/0.5 |
| switch_p MSW | 80/0.5 in 8: 385 ohm at VSG = 1.32 V | 40/0.5 in 4: 311 ohm at VSG = 1.54 V |
| switch_n MSW | 20/0.5 in 2: 286 ohm at VGS = 1.43 V | 10/0.5: 290 ohm at VGS = 1.71 V |

Each switch's on-resistance is predicted from the tables at full gate drive on the study's rails at tt, not simulated. Neither kit's switches give reverse charge in the reverse-charge equation, since each comparator's early turn-off outlasts its delay on the ramp.

The other cells, from the same runs:

| Cell | SKY130 devices, W/L um and fingers | SG13G2 devices |
|---|---|---|
| reference | MN1 5/5; MN2 40/5 in 8; RR res_xhigh_po 0.35/1466.9 (10.8 Mohm at tt); MP1, MP2 and the outputs MP3, MP4 20/10 in 2; start-up MS 1/20 native | as SKY130 with L = 10 um mirrors; RR rhigh 0.5/2628.4 (8.5 Mohm at tt); start-up MS 1/10 PMOS from VDDC into NG, gated by SX, which the MOS capacitor MCS 10/5 and the pull-down MNS 3/0.45 hold on VSSC until the mirror copy MPS 1/10 lifts it |
| keepoff | MKP 40/5 in 4 native, body on VSSQ; MKN 40/5 in 4; pull-up MPU 4/0.5; pull-down MPD 2/0.5 | MKP sg13_lv_pmos 20/5 in 2, its n-well on VDDQ as the pump diodes'; MKN 40/5 in 4; MPU 4/0.5; MPD 2/0.5 |
| clamp | four PMOS diodes MC0 to MC3, 40/5 in 4 | eight PMOS diodes MC0 to MC7, 20/10 in 2 |

SG13G2 has no native device, so its reference starts through the thick PMOS MS. A prototype without the capacitor MCS started only between 0.5 s and 0.75 s at ss_cold, because MS's own gate capacitance dragged SX up with VDDC as the pumps ramped (design review entry 45).

| Figure | SKY130 tt / ss_cold / ff_hot | SG13G2 tt / ss_cold / ff_hot |
|---|---|---|
| Largest input (the lower of 1.58 V and the peak at which a device reaches its rating) | 1.58 V; the least margin is 0.60 V, pump diode D1 at ff_hot | 0.88 V; pump diode D2 (sg13_lv_pmos) reaches 1.660 V against its 1.65 V at 0.89 V and ff_hot |
| Bias unit at tt; worst predicted supply or pause drain against 160 nA | 7.5 nA; 152.6 nA | 6.5 nA; 150.4 nA |
| Reference current, predicted / reference bench | 7.50 / 7.27 nA (1.03), 5.64 / 5.07 nA (1.11), 10.00 / 10.27 nA (1.03) | 6.50 / 6.47 nA (1.00), 3.92 / 3.89 nA (1.01), 11.94 / 11.91 nA (1.00) |
| Reference current from the hand equation (kT/q) ln 8 / R | 4.97, 3.65, 6.98 nA | 6.32, 3.83, 11.51 nA |
| Span the reference needs / the pumps bench's span | 1.07 / 1.41 V, 1.18 / 1.26 V, 0.93 / 1.57 V | 0.69 / 1.83 V, 0.79 / 1.51 V, 0.58 / 2.18 V |
| Reference after starting from 0 V on ramping rails (12 cycles) / at the bench's rails | 7.23 / 7.27, 5.07 / 5.07, 10.19 / 10.27 nA | 6.47 / 6.47, 3.90 / 3.89, 11.91 / 11.91 nA |
| Whole supply current, predicted / cell benches | 90.0 / 85.5 nA (1.05), 67.6 / 58.7 nA (1.15), 120.5 / 122.4 nA (1.02) | 78.0 / 77.9 nA (1.00), 47.1 / 46.7 nA (1.01), 144.6 / 145.1 nA (1.00) |
| Clamp at the pumps bench's span, predicted / bench | below 1 pA, below 1 pA, 0.096 / 0.097 nA (1.01) | 3 pA on the bench, below 1 pA, 0.648 / 0.649 nA (1.00) |
| Positive keep-off device while running, predicted / bench | 6 pA, 0.5 pA on the bench, 0.307 / 0.303 nA (1.01) | 11 pA, 0.3 pA on the bench, 0.600 / 0.684 nA (1.14) |
| Clamp's largest span at the largest input, quadrupler and clamp from 0 V, 8 cycles | 3.66, 3.59, 3.65 V | 2.49, 2.19, 2.82 V |
| Span that the clamp holds at the rating, predicted | 4.93, 5.35, 4.47 V at the 7.2 uA of ideal pumps | not reached: the unloaded pumps with their drops give 3.17, 3.20, 3.11 V against 3.3 V |

The reference bench (`benches/reference.sp`) holds one copy on the pumps bench's rails and reads each output through a 0 V source into a diode load like a comparator's IBIAS, and starts another copy with the quadrupler from every node at 0 V behind the coil, so that its rails ramp as the pumps' do. The clamp bench (`benches/clamp.sp`) reads the clamp and each keep-off device through 0 V sources on the pumps bench's rails, and runs the quadrupler with the clamp alone at the kit's largest input from 0 V. The whole measured supply current is each comparator's current from its timing run, scaled by the reference bench's current over the predicted one, with the reference's own two branches, the clamp and both keep-off devices. At 1.58 V the SKY130 pumps stay near 3.65 V, well inside the 5.5 V rating, so the clamp's window at the rating is not reached on this bench: without the clamp the same pumps reach 3.667 V at tt against 3.660 V with it (`tests/test_clamp_sim.py`, a second simulation). The SG13G2 clamp bench's eight cycles from 0 V leave the span short of the unloaded pumps' 3.1 V to 3.2 V, which the rating bench runs for longer. `make benches` stops with exit 2 when the reference's start ends below 90% of its running current, or when the clamp passes the rating or draws over 1 nA at ff_hot. CPU time on 2026-12-24, three corners at once: reference bench 1.6 s to 2.0 s a corner on SKY130 and 4.1 s to 5.5 s on SG13G2, clamp bench 0.8 s to 0.9 s and 1.6 s to 2.8 s, pause bench 40 s to 62 s a corner on SKY130 (`make benches`, `make pause`).

| Comparator | Headroom at 0.7 V peak, tt / ss_cold / ff_hot | Headroom at 0.4 V peak | Least input peak, tt / ss_cold / ff_hot |
|---|---|---|---|
| SKY130 comp1 | 42 / 1 / 91 mV | -553 / -802 / -394 mV | 0.68 / 0.70 / 0.64 V |
| SKY130 comp2 | 35 / 22 / 52 mV | -248 / -508 / -91 mV | 0.66 / 0.69 / 0.59 V |
| SG13G2 comp1 | 49 / 25 / 79 mV | -66 / -470 / 79 mV | 0.57 / 0.69 / 0.40 V |
| SG13G2 comp2 | 22 / 1 / 50 mV | 22 / -349 / 50 mV | 0.40 / 0.70 / 0.40 V |

On SKY130 neither comparator works at 0.4 V peak at any corner, so neither switch closes the startup bench's pre-charge there and the sizing step prints no cycle count. On SG13G2 comp1 works at 0.4 V only at ff_hot and comp2 at tt and ff_hot, where the switches close the pre-charge in 2.3 cycles (switch_p, ff_hot) and 4.5 and 2.0 cycles (switch_n, tt and ff_hot). Both are listed misses (`miss:sky130:comparators_at_0v4`, `miss:sg13g2:comparators_at_0v4`) and the startup rows stay open. Every comparator keeps little headroom at ss_cold and 0.7 V, which the start study takes up (design review entry 41). Below the rails at which they work, both comparators on both kits hold their switches off all the way down to VDDC = 0 V with VSSC held, at 0.7 V and 0.4 V common mode and every corner (`tests/test_comp1_sim.py`, 24 cases).

`make predict` runs each comparator's schematic on the pumps bench's rails with the reference's predicted current at the corner as an ideal bias source: the supply current with the switch off and the trip point at every corner, and the delay from the ramp's crossing of the trip point to the output's crossing of 0 V on the EMF's own ramp of 14.25 V/s. It also runs comp2 driving switch_n over one 8 Hz cycle of an ideal sine at the kit's largest input, with VOUTN stored 20 mV short of the peak and the rails that the supply study gives at that peak, and compares the mean current from VDDC, bias input included, with the sizing step's static current: the bias does not follow the peak, and the switch closes only for a few milliseconds near the negative peak. GN must cross 0 V an even number of times and at least twice, so that the run has closed and opened the switch. This bench steps at most 5 us: at 200 us the trapezoidal rule rang on GN and W2 once the switch opened, and GN crossed 0 V 42 times at SKY130 tt against 2 at 20 us and at 5 us. Trip points are magnitudes. The offset sigma of each comparator comes from `make offsets`, which runs outside CI: 200 copies of the comparator at tt, first with only the NMOS mismatch on, then only the PMOS, then both (the kit's mismatch parameters of the other type set to zero, section Kits and roles). It writes `reports/offset_sky130.txt` or `reports/offset_sg13g2.txt`, committed, with each run's figures and pair and the SHA-256 of what the runs depend on: every offset deck, with the text of the comparator netlist that it includes, and both comparators' sizes with their predictions. So a change of a comparator's size, netlist, bias, rails, models, seeds or sweep makes the report stale, and a change of another cell's size does not. The predict step computes the same hash from its build and reads the sigma pairs from the report; it fails with a message that names `make offsets KIT=...` when the report is missing, garbled, of another kit, short of a run or stale (`tests/test_offsets.py`).

Each offset run pools its 200 trip points from 200 decks of one copy that run side by side, one thread a ngspice run, deck k on seed 17 + k, so the three runs of a comparator draw on the same seeds. The kit names its deck size, and a kit whose comparators have hysteresis must take one copy a deck: such a comparator is bistable between its trip points, and copies that share a DC sweep flip together, since when one flips Newton can carry the others with it (design review entry 57). In 40 SG13G2 decks of five copies on seeds 17 to 56 (both mismatch types, tt, 2026-12-25), four or five copies gave the same trip in 32 comp2 decks and 23 comp1 decks (36 and 26 with the NMOS mismatch alone, 36 and 30 with the PMOS alone), and the five copies of comp2 on seed 17 all gave -2.206 mV, the trip that the first copy's draw gives alone (`tests/cases/offset_logs`). Each copy's sweep must cross 0 V exactly once, counted by the deck from the sign of the output at each sweep point; a copy that crosses twice or never, a missing or unreadable trip point or crossing count, or a trip point beyond the deck's copies fails the run, with the deck's folder, which names its seed. None of 240 SG13G2 decks of five copies (both comparators, each mismatch type, seeds 17 to 56) held a copy that crossed twice, so the test of a second crossing runs a behavioural stand-in output through the same lines; the count is checked against NumPy's on a sine with 16 crossings. The trip points come out on the sweep's 0.5 mV grid, because the output crosses from rail to rail between two points. That adds 0.14 mV in quadrature to each sigma, under 1% of the smallest one here (1.04 mV).

A sigma from n copies is known only within the chi-square distribution of its sample variance: at 95% the true sigma lies between 0.9107 and 1.1089 times a sigma from 200 copies (between 0.80 and 1.34 times one from 30). Each sigma pair therefore prints its ratio with the 95% interval of that ratio. A pair whose ratio is beyond 1.3 is a `predict:` row, and so is a pair whose ratio is within 1.3 but whose interval reaches past it, with a reason that says the comparison is undecided at that count. At 200 copies a pair is decided only where its ratio is within about 1.17 (prediction below ngspice) or 1.18 (above). The interval assumes normal trip points, so the predict step prints the pooled trips' excess kurtosis beside it, which is 0 for normal draws and has a standard error of about 0.35 at 200 copies. An excess kurtosis of 1 would widen the spread of the sigma by about a fifth. In the runs below it lies between -0.60 and 0.96, and the widest, SKY130 comp2's PMOS term at 0.96, belongs to a pair whose interval ends at 1.12.

In `.ci/run` held to two cores on 2026-12-24, the comparator runs took 690 s of CPU on SKY130, 670 s of it in the six offset runs (86 s to 156 s a run), and 245 s on SG13G2, 239 s of it in the offset runs (33 s to 47 s a run). Since the offset runs left CI, the predict step's comparator runs took 14.8 s of CPU on SKY130 and 9.9 s on SG13G2 (`make predict`, 2026-12-25), to which comp2's three cycle runs at the largest input add about 10 s and 107 s. comp2's 1.2/10 pull-up lifts GN more slowly, so its delay on SG13G2 moved from 259, 257 and 241 us to 270, 270 and 240 us. `make offsets` took about 540 s of CPU on SKY130 (68 s to 115 s a run) and about 320 s on SG13G2 (50 s to 57 s a run), four decks at once (2026-12-25). Supply current, trip point and delay from `make predict` and `make predict KIT=sg13g2` on 2026-12-24, with SKY130 comp2's delay, the SG13G2 rows and the cycle rows of 2026-12-25 below, after comp2's driver changed; the offset sigmas from `make offsets` and `make offsets KIT=sg13g2` on 2026-12-25, in one-copy decks on both kits:

| Pair | comp1, predicted / ngspice (ratio) | comp2, predicted / ngspice (ratio) |
|---|---|---|
| SKY130 supply current (nA), tt, ss_cold, ff_hot | 37.5 / 36.2 (1.04), 28.2 / 26.4 (1.07), 50.0 / 49.1 (1.02) | 37.5 / 36.7 (1.02), 28.2 / 27.0 (1.04), 50.0 / 49.6 (1.01) |
| SKY130 trip point (mV) | 7.89 / 6.81 (1.16), 6.65 / 5.32 (1.25), 9.42 / 8.18 (1.15) | 7.97 / 8.31 (1.04), 6.72 / 7.82 (1.16), 9.51 / 9.18 (1.04) |
| SKY130 delay (us) | 125 / 132 (1.06), 116 / 118 (1.01), 122 / 130 (1.07) | 63.3 / 60.7 (1.04), 59.6 / 65.0 (1.09), 58.0 / 57.2 (1.01) |
| SKY130 comp2's mean current over one cycle at 1.58 V (nA) | | 37.5 / 39.8 (1.06), 28.2 / 29.8 (1.06), 50.0 / 53.0 (1.06) |
| SKY130 offset sigma (mV) over 200 copies, NMOS term, PMOS term, total, with the ratio's 95% interval | 2.03 / 1.98 (1.02, 1.00 to 1.13), 2.60 / 2.28 (1.14, 1.03 to 1.26), 3.30 / 2.86 (1.15, 1.04 to 1.27) | 1.37 / 1.53 (1.12, 1.02 to 1.24), 2.51 / 2.47 (1.02, 1.00 to 1.12), 2.86 / 2.76 (1.04, 1.00 to 1.14) |
| SKY130 trips' excess kurtosis, NMOS, PMOS, total | 0.41, 0.29, -0.17 | -0.04, 0.96, 0.31 |
| SG13G2 supply current (nA), on the reference's current | 32.5 / 32.7 (1.01), 19.6 / 19.6 (1.00), 59.7 / 60.3 (1.01) | 32.5 / 32.5 (1.00), 19.6 / 19.6 (1.00), 59.7 / 59.9 (1.00) |
| SG13G2 trip point (mV), the early turn-off since the hysteresis of 2026-12-25 | 3.16 / 3.31 (1.05), 2.67 / 2.81 (1.05), 3.77 / 3.93 (1.04) | 3.02 / 2.93 (1.03), 2.55 / 2.56 (1.00), 3.60 / 3.42 (1.05) |
| SG13G2 delay (us), on the limited copy since 2026-12-25 | 157 / 184 (1.17), 161 / 191 (1.19), 138 / 163 (1.18) | 241 / 269 (1.11), 235 / 269 (1.14), 224 / 239 (1.07) |
| SG13G2 comp2's mean current over one cycle at 0.88 V (nA), on the limited copy | | 32.5 / 33.3 (1.02), 19.6 / 20.0 (1.02), 59.7 / 61.3 (1.03) |
| SG13G2 offset sigma (mV) over 200 copies, NMOS term, PMOS term, total, with the ratio's 95% interval | 1.95 / 2.26 (1.16, 1.06 to 1.29), 1.02 / 1.03 (1.01, 1.00 to 1.12), 2.20 / 2.40 (1.09, 1.00 to 1.21) | 1.85 / 1.97 (1.07, 1.00 to 1.18), 1.82 / 1.89 (1.04, 1.00 to 1.15), 2.59 / 2.62 (1.01, 1.00 to 1.12) |
| SG13G2 trips' excess kurtosis, NMOS, PMOS, total | -0.05, -0.04, 1.00 | 0.27, -0.54, 0.26 |

No pair is beyond a factor of 1.3 and every interval ends inside it, so no sigma pair is undecided. The SKY130 sigmas are those of the earlier one-copy runs, to the digit. On SG13G2 the decks of five copies had given comp2's NMOS term 1.48 mV (ratio 1.25, interval to 1.37, undecided, with excess kurtosis 2.79) and comp2's pooled mean -4.69 mV against -2.83 mV now; in one-copy decks the term reads 1.98 mV and `predict:sg13g2:comp2_sigma_nmos` is gone. SG13G2 comp1's total has an excess kurtosis of 1.04, set mostly by one trip at -5.27 mV, 3.6 sigma below the mean (0.62 without the two extremes); each deck holds one copy and crossed once, so the draw is the kit's own. An excess kurtosis of 1 widens the spread of a sigma by about a fifth, which would take that pair's interval from 1.22 to about 1.24, still inside 1.3. The SG13G2 trip and delay rows come from `make predict KIT=sg13g2` on 2026-12-25, with the hysteresis; the rows before them read 8.05 mV and 8.03 mV for the trips at tt. SG13G2 comp1's total sigma, which read 3.11 mV (ratio 1.42) over the earlier 30 copies, read 2.50 mV over 200 on the kit's 10 nA unit and reads 2.54 mV on the reference's current (design review entry 44). The SG13G2 rows come from `make predict KIT=sg13g2` after the comparators were sized again on the reference's current (6.5 nA at tt, 3.92 nA at ss_cold, 11.94 nA at ff_hot); its offset runs took 305 s of CPU on 8 cores.

The delay is that of the node D2 between the load mirror's output and the cascode, which drives the first output stage, and then of the first stage's output (design review entry 38). The load mirror's output current rises with its VDS, so D2 leaves its rail before the ramp reaches the trip point and then lags the input by about its capacitance over the mirror's output conductance; the sizing step integrates C dV/dt = G S t + I(VDS) - I(flip) from the tables, with G = I k / ((1 + k) n kT/q), the stage's gate capacitance and 0.5 fF a micron of drain. The equation before this release took D2 as resting on its rail until the trip, and its G and drain capacitance were each about twice too large, which overstated comp2's delay 2.3 to 2.6 times and cancelled in comp1.

### Paused motion

When the wearer stands still the pumps rest. On SKY130 the keep-off pair then holds VDDQ 0.12 V to 0.19 V below VOUTP and VSSQ 0.33 V to 0.37 V above VOUTN, so at 0.7 V the span is 0.84 V to 0.88 V, below the 1.2 V that the reference and comparators need at ss_cold: unlike the Rectifier sizer architecture's expectation (section Paused motion), they do not keep running from the outputs (design review entry 26). What holds the switches off there is the drivers' off paths to the outputs, the pull devices gated by IN, and the IN-gated on paths, none of which needs bias. At 1.58 V the span is about 2.3 V and the comparators run.

The pause bench (`benches/pause.sp`) runs two copies of the block, one at 0.7 V and one at the kit's largest input (1.58 V on SKY130, 0.88 V on SG13G2): quadrupler, clamp, keepoff, reference, comp1 with switch_p and comp2 with switch_n, with ideal bench capacitors. The outputs start 20 mV short of each peak and the pump rails at the keep-off's predicted pause values; the coil rests for 2 s, then the EMF restarts at the same peak for 3 cycles. drain_na is the current that leaves the worse output over the last second of the rest, and restart_mv the change of VOUTP - VOUTN over the restart. Both are the project's own rows of `signoff/rectifier_sky130.toml` (pause_drain at most 200 nA, pause_restart at least 0 mV), judged by signoff at the three corners on the extracted comp1 and the other cells' schematics; `make pause` runs it on the schematics on either kit and checks the same rows. SKY130 figures from `make pause` on 2026-12-24:

| Corner | drain at 0.7 V: VOUTP / VOUTN | drain at 1.58 V: VOUTP / VOUTN | restart at 0.7 V / 1.58 V | rails at rest, 0.7 V / 1.58 V |
|---|---|---|---|---|
| tt | 15.3 / 52.1 nA | 76.8 / 110.4 nA | 25.0 / 32.7 mV | 0.535 and -0.312 V / 1.122 and -1.161 V |
| ss_cold | 3.8 / 38.7 nA | 37.2 / 80.7 nA | 25.4 / 31.1 mV | 0.487 and -0.355 V / 1.065 and -1.209 V |
| ff_hot | 81.9 / 141.1 nA | 121.7 / 179.1 nA | 27.5 / 31.2 mV | 0.558 and -0.323 V / 1.180 and -1.190 V |

On SG13G2 the pause bench runs on the limited copy of section Transistor model on SG13G2, at its own 200 us step, as a command bench of `signoff/rectifier_sg13g2.toml` (`benches/pause.py sg13g2`) that writes the project's start-up file into each run folder and fails when a log lacks its marker. With the kit's compiled model ngspice stopped it at every corner at that step (design review entry 48), and at the 1 us bound that ended it each corner took about 3,100 s of CPU. signoff judges pause_drain and pause_restart at the three corners on the schematics, and both rows stay open only until comp1 has a layout, as the offset rows do. Figures of `make pause KIT=sg13g2` on 2026-12-25 (`reports/pause_sg13g2.txt`, 29 s to 30 s of CPU a corner):

| Corner | drain at 0.7 V: VOUTP / VOUTN | drain at 0.88 V: VOUTP / VOUTN | restart at 0.7 V / 0.88 V |
|---|---|---|---|
| tt | 64.5 / 86.8 nA | 65.0 / 87.3 nA | 24.6 / 26.8 mV |
| ss_cold | 27.4 / 45.4 nA | 45.0 / 62.2 nA | 21.7 / 26.1 mV |
| ff_hot | 168.3 / 127.5 nA | 170.8 / 128.3 nA | 26.5 / 28.0 mV |

The sizing step predicts at most 150.4 nA of drain at ff_hot on SG13G2 against the bench's 170.8 nA (ratio 1.14), and rails at rest of 0.62 and -0.39 V at tt and 0.88 V, where the reference's 0.69 V of span is covered, but not at 0.7 V (0.66 V).

The sizing step predicts at most 149.8 nA at 0.7 V and 152.6 nA at 1.58 V at ff_hot, taking the comparators and reference at their running current at both levels. The bench reads 179.2 nA at 1.58 V (ratio 1.17); the difference is leakage that the tables do not hold, such as switch_n with its body forward-biased by the keep-off drop. The keep-off pair's predicted drops are upper bounds: the negative device's body sits on its gate and is forward-biased in a pause, which the tables do not hold, so VSSQ rests 0.18 V to 0.41 V lower than predicted at 0.7 V. The probe of `tests/test_pause_probe.py`, comp1 and switch_p with both rails at 0 V and no bias, passes: under 0.002 nA through switch_p with VOUTP held at 0.7 V and at 1.58 V.

### Ratings

Each kit's largest input is the lower of 1.58 V peak and the peak at which a device reaches its rating (design review entry 35). The sizing step derives it before it sizes the clamp, and the datasheet of the block will state it.

| Kit | Largest input | What sets it |
|---|---|---|
| SKY130 | 1.58 V peak | the reference paper's waist level; the nearest device, pump diode D1, keeps 0.60 V of its 5.5 V rating at ff_hot |
| SG13G2 | 0.88 V peak | the sg13_lv_pmos pump diodes, rated 1.65 V: D2 is predicted at 1.640 V at 0.88 V and at 1.660 V at 0.89 V, at ff_hot |

`make rating KIT=sky130` (or `KIT=sg13g2`) runs the whole block from every node at 0 V at the kit's largest input, for 48 cycles of 8 Hz at each corner of the kit's limits file, three corners at once. For every device of every cell it takes the largest voltage across each pair of its terminals, body included, over the whole run, and compares the largest with the kit's rating of that device. The report `reports/rating_KIT.txt` lists each device at each corner with that voltage, its pair, its rating and the document and section that give the rating, names the worst device at each corner (the one nearest its rating), and gives the final voltages of the outputs and pump rails and the CPU time a cycle. The target takes the sizes and netlists in `build/KIT` as they stand, so run `make netlists` after the sizes change; it stops when a built netlist differs from the cell description. When a run stops early or a figure is missing, it exits with 2 and writes no report. When a device is over its rating, it writes the report and then exits with 2, and `tests/test_rating.py` fails until a `miss:KIT:rating` row in `signoff/pending` names that device. The deck runs with the gear method and a 20 us step, because the trapezoidal method rang at comp1's node GX between -1.7 V and 15 V on alternate 200 us steps, and longer steps let the comparators' edges slip between points.

Results of `make rating` on 2026-12-24 (SKY130) and 2026-12-25 (SG13G2, on the limited copy of section Transistor model on SG13G2):

| Kit, corner | Worst device | Largest voltage / rating | Final VOUTP, VOUTN, VDDQ, VSSQ | CPU a cycle |
|---|---|---|---|---|
| SKY130 tt | quadrupler.MD1, source to body (FLYP to VSSQ) | 4.720 / 5.5 V | 1.572, -1.573, 1.841, -2.063 V | 8.8 s |
| SKY130 ss_cold | quadrupler.MD1 | 4.749 / 5.5 V | 1.574, -1.575, 1.814, -2.107 V | 7.8 s |
| SKY130 ff_hot | quadrupler.MD1 | 4.504 / 5.5 V | 1.570, -1.571, 1.852, -1.847 V | 9.6 s |
| SG13G2 tt | quadrupler.MD2, drain to source | 1.579 / 1.65 V | 0.871, -0.871, 1.398, -1.144 V | 5.6 s |
| SG13G2 ss_cold | quadrupler.MD2 | 1.501 / 1.65 V | 0.874, -0.873, 1.241, -1.102 V | 5.3 s |
| SG13G2 ff_hot | quadrupler.MD2 (MD1 equal to 0.1 mV) | 1.643 / 1.65 V | 0.867, -0.869, 1.524, -1.253 V | 5.7 s |

Every SKY130 device stays inside its 5.5 V rating at 1.58 V; after the pump diodes, the nearest are the comparators' output stages at 3.93 V. The sizing step's pump-diode voltages at 1.58 V, 4.82, 4.71 and 4.90 V, lie within 9% of the bench's. Every SG13G2 device stays inside its rating at 0.88 V. The pump diodes come nearest, MD1 and MD2 at 1.643 V of their 1.65 V at ff_hot, where the sizing step predicts 1.640 V, so the largest input leaves them 7 mV (`test_largest_input_prediction_against_the_rating_bench` holds both kits' predictions to the bench within 15%). The nearest thick-oxide device is comp1's MNO1 at 2.79 V of 3.3 V at ff_hot. With the kit's compiled model ngspice stopped the bench at every corner (design review entry 48), and the step bound of before would have needed about 6 million steps a corner.

### Whole-block transients

`make block` runs the block of cells (quadrupler, clamp, keepoff, reference, comp1 with switch_p and comp2 with switch_n) behind the coil's 98 ohm, with ideal 2.2 uF pump and flying capacitors and 47 uF outputs (`benches/block.sp`), twelve runs a kit: at 0.7 V peak with open load and with 22 uA between the outputs, 8 cycles each, and at 0.4 V and 0.55 V from every node at 0 V, 24 cycles each, at tt, ss_cold and ff_hot. A 0.7 V run starts with the outputs 20 mV short of the peak, the pump rails where the pumps bench left them at that peak, and the flying nodes at the peak less the study's diode drop. Those six nodes are held on sources through bench switches while ngspice finds the operating point, so that every node inside the cells starts consistent with them, and the switches open within the first 2 us. The report `reports/block_KIT.txt` gives, over the last cycle of each run, the deviation (twice the peak less the mean output span), the change of the span over that cycle, the mean supply current from VDDQ into both comparators and the reference, the output span, and under load the efficiency: load energy over the energy that the harvester delivers at IN less what the bench capacitors gained, and the run's CPU time, whole and over its cycles. A run that ngspice stops is written with ngspice's message. The runs take the netlists and rails in `build/KIT` as they stand. CI runs none of them; `tests/test_block.py` fails when either committed report lacks a run or holds one that ngspice stopped, and checks the bench's figures against a hand calculation on stand-in cells (`tests/cases/block_standin/`: fixed rails and outputs, 10, 20 and 40 Mohm across the supplies of the reference, comp1 and comp2, and 1 kohm in place of switch_n).

Every transient that the project reads prints its end, `run_end_s`, and fails when ngspice gave the run up, quoting ngspice's own line ("Timestep too small ..."), or when the end falls short of the stop time (`walkchargesizer/runend.py`; `tests/test_runend.py` reads the committed log of a stopped SG13G2 run).

On SG13G2 two things mend the stop that ngspice gave every whole-block run: the comparators switch in hysteresis, and every SG13G2 transient loads the project's copy of the kit's PSP 103 with Newton limiting (section Transistor model on SG13G2). SKY130 keeps its cells and each bench's own step (200 us here). With the kit's compiled model at the bench's own 200 us, ngspice stopped 11 of the 12 SG13G2 runs with "Timestep too small" (trouble with node in), from 26 ms to 0.76 s into the run (runs of `make block KIT=sg13g2` on 2026-12-25). PSP 103 is compiled from Verilog-A, and ngspice evaluates it at its last Newton iterate. The kit's source never calls `$limit`, so nothing bounds the iterate's step, where SKY130's BSIM4 limits VGS and VDS. Across a comparator's flip in a long step, a node that a saturated current source drives against a device that just turned off (W1 of comp1, in the traced case 34 V past its rail after the second iteration) has almost no conductance in the linearized circuit, so the iterate runs off to kilovolts and the model's currents overflow. ngspice gives every step at least 100 iterations and starts the shorter retry from the last of them, so the NaN stays and the step falls to its least. With the kit's model, steps of 20 us stopped the open-load run at all three corners, and steps of 5 us, 2 us and 1 us still stopped it at ff_hot until the comparators had hysteresis. Until the copy, the SG13G2 benches therefore ran at steps of at most 1 us, 85 s to 109 s of CPU a cycle.

Those late stops fall where the loop of comparator, switch and IN chatters. Once a switch closes, IN moves toward the output by the coil's share of the overdrive, so the switch's drop is about Ron / (Ron + 98 ohm), 0.75 to 0.8, of the overdrive that closed it, and a comparator that opens the switch at the same threshold opens it again at once near the edges of each conduction window. The SG13G2 comparators therefore close their switch at the designed 8 mV and open it at 3 mV: a load-mirror finger (MNL3 with its switch MNH in comp1, MPL3 with MPH in comp2) adds to the mirror's output while the switch's gate (GP, GN) holds the switch open. Until 2026-12-25 W1 switched the finger, and W1 can stall short of its swing while W2 and the gate flip, so the finger stayed in and the loop went on chattering (section Supply current over the input range). The sizing step predicts 8.14 mV and 3.16 mV for comp1 and -8.03 mV and -3.02 mV for comp2 at tt, and ngspice sweeps give 7.45 and 3.35 mV and -8.24 and -2.94 mV (`tests/test_hysteresis.py`). The 3 mV early turn-off still outlasts the comparators' delay on the EMF's ramp, so the reverse-charge equation still gives none. The offset benches now sweep each comparator from its switch closed to its switch open, the edge of the early turn-off. With the finger, ff_hot's open-load run at 1 us ran to its end. The IN-gated devices and the 24 fail-safe cases are untouched (`tests/test_comp1_sim.py`). SKY130 keeps its comparators: its chatter stays (design review entry 50), and its BSIM4 models end every run. A 1.2 um finger at 14.5 um, the size that the SKY130 tables give, left a bistable band from 2.8 mV to 5.9 mV in an ngspice sweep against the 3.2 mV and 8.1 mV designed, since narrow devices there carry less than their W/L share.

With the copy, every SG13G2 run of `make block` ends at the bench's own 200 us step, at 0.6 s to 1.4 s of CPU a cycle against 85 s to 109 s at the old 1 us bound, and every figure lies within 0.8 mV of deviation, 0.8 mV of output, 0.1 nA of supply and 0.1 points of efficiency of the committed report of the 1 us runs. Under the kit's model at the bound and the copy at 200 us, the six preset runs agree within the tolerances of section Transistor model on SG13G2.

Results of `make block` on 2026-12-25 on both kits, with the comp2 of design review entry 58 (`reports/block_KIT.txt`; SKY130 on the kit's models, SG13G2 on the limited copy, all twelve SG13G2 runs in about 3 minutes, two at once):

| Kit, corner | open load: deviation, change, supply | loaded: output, efficiency, supply | 0.4 V from 0 V: output after 24 cycles | 0.55 V from 0 V: output after 24 cycles |
|---|---|---|---|---|
| SKY130 tt | 17.7 mV, 0.82 mV, 87.3 nA | 1.2194 V, 91%, 89.2 nA | 0.0601 V | 0.9764 V |
| SKY130 ss_cold | 15.5 mV, 0.66 mV, 60.8 nA | 1.1846 V, 88.7%, 61.9 nA | 0.0001 V | 0.5031 V |
| SKY130 ff_hot | 18.7 mV, 0.27 mV, 123.6 nA | 1.2138 V, 89.1%, 126.1 nA | 0.4972 V | 1.0752 V |
| SG13G2 tt | 16.2 mV, 0 mV, 78.0 nA | 1.2220 V, 91.3%, 79.5 nA | 0.6399 V | 1.0839 V |
| SG13G2 ss_cold | 14.1 mV, 0 mV, 46.8 nA | 1.2075 V, 90.5%, 47.6 nA | 0.0495 V | 1.0772 V |
| SG13G2 ff_hot | 18.6 mV, 0 mV, 143.8 nA | 1.2272 V, 90.6%, 146.9 nA | 0.7798 V | 1.0803 V |

CPU time a cycle of each run (its whole CPU time over its cycles, the models' load included), from the same reports:

| Kit, corner | open load, 8 cycles | loaded, 8 cycles | 0.4 V from 0 V, 24 cycles | 0.55 V from 0 V, 24 cycles |
|---|---|---|---|---|
| SKY130 tt, 200 us | 2.4 s | 0.5 s | 0.2 s | 0.5 s |
| SKY130 ss_cold, 200 us | 1.5 s | 0.5 s | 0.2 s | 0.2 s |
| SKY130 ff_hot, 200 us | 3.5 s | 0.7 s | 8.6 s | 10.7 s |
| SG13G2 tt, 200 us | 1.1 s | 1.4 s | 0.9 s | 1.0 s |
| SG13G2 ss_cold, 200 us | 1.4 s | 1.4 s | 0.6 s | 1.2 s |
| SG13G2 ff_hot, 200 us | 1.0 s | 1.3 s | 0.9 s | 0.9 s |

At 0.4 V from 0 V only SG13G2 at ff_hot doubles (deviation 20.2 mV), which matches the comparators' least input peaks of `miss:sky130:comparators_at_0v4` and `miss:sg13g2:comparators_at_0v4`; at ss_cold both kits' outputs stay within 0.06 V of 0 V. These runs are not the startup bench of the specification, which starts with the outputs 100 mV short of twice the peak. The "change" column is the span's change over the last cycle: where it is more than a few millivolts, as in several runs from 0 V (SG13G2 at tt and 0.4 V, SKY130 at 0.55 V), the outputs were still rising after 24 cycles. Before the repair SG13G2's open-load supply at ff_hot read 169.1 nA, 25 nA of it comp2's excess, and deviation 20.9 mV. SKY130's chatter makes its 8-cycle figures move from run to run: under load at ff_hot the same bench gave 89.1% here and 91.5% over 16 cycles, and 89.5% over 8 cycles with the comp2 of before the repair.

### Transistor model on SG13G2

Every SG13G2 transient of the project loads a copy of the kit's PSP 103 with Newton limiting, which `make model KIT=sg13g2` builds under `build/sg13g2/model/`. The build copies the kit's Verilog-A source from `$PDK_ROOT/ihp-sg13g2/libs.tech/verilog-a/psp103`, and in the voltage-affectation block of `PSP103_module.include` it takes each of the five terminal voltages that the model reads (V(GP, SI), V(DI, SI), V(SI, BP), V(SI, BS) and V(DI, BD)) once through `$limit(..., "limitlog", 0.5)`, ahead of the NMOS and PMOS sign choice. At the first transient point the reads stay raw (below). Each edit is an exact text replacement that stops the build with a message when its text is missing or found more than once, and no file is written until every edit has applied. The copy is compiled with `openvaf-r` (or `openvaf`) with `-D__NGSPICE__ --target_cpu generic`, the kit's own flags, in about 11 s of CPU. `build/sg13g2/model/digest` is the SHA-256 of the limited source and the compile flags, and each SG13G2 run report gives it on its `# model` line, so a report made on another model shows as stale (`tests/test_limiting.py`). Nothing of the kit's source is committed, and the kit under `$PDK_ROOT` is not changed. Limiting changes the path of the Newton iteration and leaves every converged point where it was.

A transient's run folder gets the project's start-up file: the kit's `.spiceinit` with the copy in place of `psp103.osdi` and a marker line echoed after it, and a run whose log lacks the marker fails. The device tables, the offset runs and every DC run keep the kit's own `.spiceinit`, as the specification asks (design review entry 64). signoff's start-up file for a deck bench loads the kit's compiled models first, and ngspice takes the first library that defines PSP103VA, so the copy is never added through a configuration's OSDI list: every SG13G2 bench in signoff that holds a comparator is a command bench that writes the project's start-up file (design review entry 60). The SG13G2 pause bench is the first of these.

The limiter was chosen by a study of three candidates on one corpus of 61 runs (`make corpus KIT=sg13g2`, `reports/corpus_sg13g2.txt`, 2026-12-25): the twelve runs of `make block`, 16 preset runs at eight crossings of process, temperature and passives, the twelve runs of `make cellsupply`, the pause bench at three corners, and three fault copies at open load and 22 uA at three corners (comp1's inputs swapped, comp1's tail ten times wider, switch_p at a tenth of its width), each made as a copy of the netlists in the corpus folder.

| Candidate | Runs that ended, of 61 | Stops | CPU of the runs that ended |
|---|---|---|---|
| limitlog 0.5 V on the five reads at every point | 59 | cell supply at ff_hot and 0.55 V at 10.4 ns, switch_p at a tenth at tt open load at 17.1 ns, both with trouble at vflyn#branch | 577 s |
| the same with `.option itl4=200` | 61 | | 638 s |
| limitlog 0.5 V with the raw reads at the first transient point (built) | 61 | | 674 s |

Both stops of the first candidate came within the first 20 ns, while the bench's hold switches were still closed. On the cell-supply deck at ff_hot and 0.55 V the cause is the first transient point. There ngspice's OSDI load keeps the charges of that evaluation as those at time 0, and the limiter's previous value comes from the state vector, not from the operating point, so the copy is evaluated at limited voltages whose charges differ from the operating point's. The next step then sees a charge kick that the circuit never had: with limiting, comp2's W1 moved from -0.710 V to -0.687 V and D1 from 0.401 V to 0.384 V in the first nanosecond, with -254 nA through the flying node's source, where the kit's model moved nothing. With the reads raw at that point (`analysis("ic")`), the copy gives the kit's model's first step (1.4069e-10 A through the same source against 1.4070e-10 A) and the deck runs to its end. The raised `itl4` ends both decks as well, but only by letting Newton iterate past the kick, so it was not adopted: it would hide such a fault (design review entry 62).

Three checks hold the copy to the kit's compiled model:

| Check | What it compares | Result |
|---|---|---|
| `tests/test_modelcompare.py`, in CI | Id-Vgs sweeps of sg13_hv_nmos and sg13_hv_pmos (10/1 um) and sg13_lv_pmos (20/5 um) at six drain voltages, at tt and ff_hot, each model in its own ngspice process with an abstol of 1 fA; every current above 1 pA within 1e-3 relative | worst 3.1e-9 relative |
| `tests/test_sg13g2_stop.py`, in CI | the committed stop deck at 200 us: the kit's model stops it, the project's start-up file ends it, and a start-up file of signoff's form with the copy appended stops it | as stated |
| `make modelcheck KIT=sg13g2`, outside CI | the six preset runs of `make block` on the kit's model at a 1 us bound and on the copy at the bench's own 200 us, within 1 mV of deviation, 2 mV of output, 2% of supply current and 0.3 points of efficiency | within every tolerance at every corner: at most 0.47 mV of deviation and 0.47 mV of output (ff_hot, open load), 0.03 nA of supply and 0.02 points of efficiency apart (`reports/modelcheck_sg13g2.txt`, at commit 3903e83, 2026-12-25); the kit's model took 84 s to 95 s of CPU a cycle, the copy 1.0 s to 1.5 s |

At the default abstol of 1 pA, the DC sweeps of both models stop their Newton iteration up to 1.7% apart at tens of picoamps, which is the simulator's tolerance and not the model's, so the test sets the abstol to a thousandth of its floor.

CPU time of the SG13G2 benches on the copy, from the reports of 2026-12-25:

| Bench | Step | CPU |
|---|---|---|
| `make block`, 8 and 24 cycles | 200 us | 0.6 s to 1.4 s a cycle (85 s to 109 s at the old 1 us bound) |
| `make cellsupply`, 6 cycles | 200 us | 5 s to 10 s a run, 0.8 s to 1.7 s a cycle |
| `make pause`, two copies over 2.375 s | 200 us | 29 s to 30 s a corner (about 3,100 s at 1 us) |
| `make rating`, 48 cycles | 20 us | 5.3 s to 5.7 s a cycle |
| `make corpus`, 183 runs | each bench's own | 1,889 s over the runs that ended, about 12 minutes with six at once |

### Supply current over the input range

The specification binds the supply current at 0.7 V peak only, but no cell may draw more as the peak grows. `make cellsupply` runs the block at open load at 0.4 V, 0.55 V and 0.7 V, then in steps of 0.3 V up to the kit's largest input, at every corner, for 6 cycles from the outputs 20 mV short of the peak and the pump rails and flying nodes where the supply study puts them at that peak. The block bench reads the reference, comp1 and comp2 each at its VDDC pin, through its own 0 V source from VDDQ, and the report `reports/cellsupply_KIT.txt` gives each cell's mean current at that pin over the last cycle, their sum, and comp2's distance from comp1 as a share of comp1's current, which follows the reference. comp2 must lie within 20% of comp1 at every peak and corner, and the three cells must draw at most 200 nA together at the largest input. This bound holds at the VDDC pins only. While comp1 chatters near the positive peak, its driver also draws a current from VOUTP into VSSQ that this bench does not read, and with that current the three SKY130 cells draw more than 200 nA at 1.58 V at every corner. `tests/test_cellsupply.py` fails when a run of either committed report misses and no `miss:KIT:cellsupply` row in `signoff/pending` names it, or when such a row stays listed after every run passes. The per-cell sources are checked against Ohm's law on the stand-in cells, which now draw 10, 20 and 40 Mohm across their supplies (`tests/test_block.py`), and comp2's current at tt and 0.7 V against the four units that it draws from VDDC at open load.

Until 2026-12-25 comp2's current grew with the peak. Runs of the block at open load with a 0 V source in every terminal of comp2 gave 109 nA for comp2 against 39.5 nA for comp1 at SKY130 tt and 1.58 V (113 nA at 5 us steps), and 200.5 nA against 49.1 nA at SG13G2 ff_hot and 0.88 V. The excess flowed from VDDC through MPG, MPO3 and MNO3 into VOUTN, all within the negative conduction window, where GN crossed 0 V 184 times (SKY130) and 216 times (SG13G2) in one window. Each time W2 passed slowly through the driver's middle, the driver drew up to 50 uA. On SG13G2 W1 stayed low while W2 and GN flipped, so the hysteresis finger, switched by W1 then, never left the mirror and the loop went on chattering. comp1's gate crossed as often, but its driver lifts GP from VOUTP and pulls it down to VSSQ, so none of that charge is drawn from VDDC. The driver's span, VDDC - VOUTN, is about twice the peak, so the excess grew with it. The sizing step's five units count the bias branches with the switch at rest, and the predict step had run comp2 on one ramp with an ideal IN, where GN crosses once.

The mend has three parts (design review entry 58). comp2's pull-up MPO3 is 1.2/10 on both kits, which holds the driver's crowbar to about a microamp. On SG13G2 the switch gates switch the hysteresis fingers (GN for comp2's MPH, GP for comp1's MNH), so the finger engages once the switch has moved. On SKY130, whose comparators have no hysteresis and keep chattering (design review entry 50), MPS, a copy of the bias source at a quarter of its length, sits between VDDC and MPG and bounds the pull-up to about four units. A source like it on SG13G2, of 4 or 20 units, made ngspice stop 8 of 12 block runs there with "Timestep too small", so SG13G2 has none. MPG, MNO3 and the keep-off devices are unchanged, MPS and MPO3 pass current only while GN rises, and the 24 fail-safe cases pass (`tests/test_comp1_sim.py`). On SKY130 the start from 0 V at ss_cold and 0.55 V is slower: after 24 cycles the outputs span 0.503 V against 0.615 V before, still rising 43 mV a cycle.

Results of `make cellsupply` on 2026-12-25 (SG13G2 on the limited copy), with each cell's mean current at its VDDC pin over the last of 6 cycles at open load (share: comp2's distance from comp1 over comp1's current):

| Kit, corner | 0.7 V: reference, comp1, comp2 | Largest input: reference, comp1, comp2, sum | Widest share from 0.7 V up | Below 0.7 V |
|---|---|---|---|---|
| SKY130 tt | 29.5, 28.4, 28.9 nA | 1.58 V: 39.2, 40.8, 43.6, 123.6 nA | 7.0% at 1.58 V | every cell below 0.1 nA at 0.4 V; 5.0% at 0.55 V |
| SKY130 ss_cold | 21.0, 19.6, 19.9 nA | 29.8, 30.7, 33.2, 93.7 nA | 8.1% at 1.58 V | below 0.1 nA at 0.4 V; 0.6 against 0.4 nA at 0.55 V (57%, listed) |
| SKY130 ff_hot | 41.1, 40.5, 41.2 nA | 50.9, 52.9, 55.7, 159.5 nA | 5.3% at 1.58 V | 6.8 against 5.0 nA at 0.4 V (36%, listed); 1.2% at 0.55 V |
| SG13G2 tt | 25.9, 26.1, 26.0 nA | 0.88 V: 26.1, 26.6, 26.3, 78.9 nA | 1.3% at 0.88 V | 1.3% at 0.4 V; 1.0% at 0.55 V |
| SG13G2 ss_cold | 15.6, 15.7, 15.6 nA | 15.7, 16.0, 15.8, 47.5 nA | 1.2% at 0.88 V | below 0.1 nA at 0.4 V (66%, listed); 0.1% at 0.55 V |
| SG13G2 ff_hot | 47.6, 48.6, 47.9 nA | 48.1, 49.1, 48.6, 145.7 nA | 1.4% at 0.7 V | 0.0% at 0.4 V; 0.6% at 0.55 V |

On SKY130 the reference and the comparators have not started at 0.4 V at tt and ss_cold, nor at 0.55 V at ss_cold, where every cell draws 1.1 nA or less, and at ff_hot and 0.4 V the reference gives about a quarter of its running current. The two runs whose share passes a fifth lie there, below the comparators' least input peaks, and `miss:sky130:cellsupply` lists them. Each SKY130 run took 2 s to 61 s of CPU. On SG13G2 the cells have not started at 0.4 V and ss_cold, the one run that `miss:sg13g2:cellsupply` lists. On the kit's model at the 1 us bound ngspice stopped the run at tt and 0.55 V at 0.216 s (design review entry 49); on the limited copy at the bench's own step every run ends, at 5 s to 10 s of CPU a run against 554 s to 843 s at the bound.

## Results

The figures below come from `make test`, `make tables`, `make pumps`, `make pause` and `make transient` on this machine (8 cores), with the sizes that `make sizes` writes from the locked limits; the date is given where a row was run again on 2026-12-24. Every comparator bench drives its comparator from the pumps bench's mean rails at its corner and, since 2026-12-24, with the reference's predicted current at that corner.

| Figure | Value | Run |
|---|---|---|
| offset_comp1, after extraction, on the pumps bench's rails | mean 6.9 mV, 3-sigma from -1.8 to 15.7 mV over 30 samples at tt (limit plus and minus 20 mV; predicted trip 7.9 mV and sigma 3.3 mV) | `signoff run`, bench offset, 2026-12-24 |
| offset_comp2, schematic, on the pumps bench's rails | mean -7.6 mV, 3-sigma from -16.4 to 1.2 mV over 30 samples at tt (predicted trip -8.0 mV and sigma 2.9 mV) | `signoff run`, bench offset, 2026-12-24, with this release's comp2 |
| SG13G2 offset_comp1 and offset_comp2, schematics, on SG13G2's pumps bench rails and the reference's predicted current (6.5 nA at tt), on the early turn-off edge of the comparators with hysteresis | comp1 mean 3.6 mV, 3-sigma from -2.6 to 9.7 mV; comp2 mean -2.7 mV, 3-sigma from -10.5 to 5.0 mV, 30 samples at tt (predicted trips 3.2 and -3.0 mV, sigmas 2.2 and 2.6 mV); both met on the schematic and held open until the layouts exist | `signoff run signoff/rectifier_sg13g2.toml` in `.ci/run`, bench offset, 2026-12-25 |
| pause_drain and pause_restart, comp1 extracted and the other cells' schematics | worst drain 179.2 nA (ff_hot, 1.58 V; limit 200 nA), least restart 25.0 mV (tt, 0.7 V; limit 0 mV), over 3 corners and 2 levels | `signoff run`, bench pause, 2026-12-24 |
| SG13G2 pause_drain and pause_restart, schematics, on the limited PSP 103 | worst drain 170.8 nA (ff_hot, 0.88 V; limit 200 nA), least restart 21.7 mV (ss_cold, 0.7 V; limit 0 mV), over 3 corners and 2 levels; met on the schematic, and open until comp1 has a layout (below) | `signoff run signoff/rectifier_sg13g2.toml`, bench pause, 2026-12-25 |
| comp1 trip point on the schematic | 6.90 mV at tt, 5.31 mV at ss_cold, 8.10 mV at ff_hot on the reference's predicted current (predicted 7.89, 6.65 and 9.42 mV) | `tests/test_comp1_sim.py`, 2026-12-24 |
| comp1 supply current, switch off | 36.2 nA at tt, 26.4 nA at ss_cold, 49.1 nA at ff_hot on the reference's predicted current (predicted 37.5, 28.2 and 50.0 nA) | `make predict`, 2026-12-24 |
| Fold nodes below VDDC | 146 mV at tt, 106 mV at ss_cold, 195 mV at ff_hot (predicted 142, 101 and 191 mV) | `tests/test_comp1_sim.py`, 2026-12-24 |
| Switches held off as VDDC falls to 0 V with IN 40 mV on the off side of each output | neither switch driven on by comp1 or comp2 at 0.7 V and 0.4 V common mode at any corner, on both kits | `tests/test_comp1_sim.py`, 2026-12-24 |
| switch_p on-resistance | 385 ohm predicted at full gate drive on the study's rails, VSG = 1.32 V at tt (from the tables, not simulated) | `make sizes`, 2026-12-24 |
| VOUTP over the last of 4 open-load cycles from 0.688 V, on the pumps bench's rails | mean 0.6917 V at tt, 0.6924 V at ss_cold, 0.6907 V at ff_hot, still rising 0.3 mV to 0.7 mV a cycle | `make transient` (`--corner`), 2026-12-23, with the earlier comp1 and rails |
| Reverse charge, last cycle | 0.18 pC against 17.4 nC forward at tt (0.0010%), 0.0006% at ss_cold, 0.0038% at ff_hot | `make transient`, 2026-12-23, with the earlier comp1 and rails |
| CPU time of one 8 Hz cycle of comp1 with switch_p | 1.39 s at tt, 0.85 s at ss_cold, 1.46 s at ff_hot with the three corners run at once, plus about 4 s a run to load the models | `make transient`, 2026-12-23 |
| CPU time of the device tables | SKY130 38.8 s to 45.2 s over three runs, SG13G2 43.8 s to 50.1 s over three runs (goal under 60 s a kit); 36 s to 40 s on SKY130 with the resistor runs on 2026-12-24 | `make tables` held to 2 cores with taskset, 2 runs at once, and in `.ci/run` |
| CPU time of the supply study and the pumps bench | study 23.6 s (SKY130) and 22.9 s (SG13G2), one process; pumps bench of 24 cycles 15.8 s and 12.9 s on 2026-12-24 | `make sizes`, `make pumps` |
| CPU time of the cell benches | reference 1.1 s, clamp 0.5 s, pause 23 s to 55 s, a corner | `make benches`, `make pause`, 2026-12-24 |
| CPU time of the offset runs, six runs a kit of 200 copies each | 670 s on SKY130 (1200 decks of one copy) and 239 s on SG13G2 (240 decks of five) while they ran in CI (`.ci/run` held to 2 cores, 2026-12-24); outside CI since 2026-12-25, about 540 s on SKY130 and 320 s on SG13G2, 1200 decks of one copy each | `make offsets`, four decks at once, 2026-12-25 |
| Pumps bench against the study's diode drops, 0.7 V peak | ratios within 1.3 on both kits | `make predict`, 2026-12-24 |
| Tables against ngspice operating points, off the bias grid | ID and gm within 1.6% and cgg within 3.4% at sizes on the grid, ID and gm within 6% between them, gds within 11%, VGS of a diode at 100 nA within 0.5 mV | `tests/test_tables.py::test_points_match_an_operating_point` |
| gm/ID in deep weak inversion against 1/(n kT/q), n from the slope | 25.83 against 25.81 1/V (nfet_g5v0d10v5, n = 1.498), 27.58 against 27.58 1/V (sg13_hv_nmos, n = 1.402) | `tests/test_tables.py::test_weak_inversion_gm_over_id` |
| AVT against 100 pairs of a 3/3 device on another seed | 3.86 mV predicted against 3.84 mV (nfet_g5v0d10v5), 1.70 mV against 1.72 mV (sg13_lv_nmos) | `tests/test_tables.py::test_mismatch_slope_matches_pairs` |
| Whole CI run | 850 s wall time held to 2 cores with taskset, with an empty HOME, building the tables, supply study, pumps bench and predictions of both kits (the offset sigmas read from the committed reports) and SG13G2's limited PSP 103, pytest (463 tests, 172 s) and both kits' sign-off started together; SKY130's spec check (offset bench, 30 samples, and pause bench at three corners) took 475 s and SG13G2's (offset bench, 30 samples, and pause bench at three corners on the limited copy) 123 s of it, side by side. The same run took 942 s on 60e9c88, without the SG13G2 pause bench, and 1366 s on db87b6f, with the 200-copy offset runs in CI. The offset, whole-block, corpus, model-check, cell-supply and rating runs are not part of it, and no SG13G2 block bench is built yet | `.ci/run` on a clean clone of 205dba8, 2026-12-25 |
| Sign-off | `SIGNOFF OPEN` on both kits. SKY130: drc, lvs and pex pass for comp1 and switch_p, offset and pause rows met. SG13G2: no cell has a layout, so drc, lvs and pex have nothing to judge, and the offset and pause rows are met on the schematics. Every failing spec row is listed, the SG13G2 pause rows as 'tool:' rows (section Set-up and test) | `signoff run signoff/rectifier_sky130.toml` and `signoff/rectifier_sg13g2.toml` in `.ci/run`, 2026-12-25 |

The CPU time of a cycle revises the CI budget of the Rectifier sizer architecture (section Sign-off and CI). The first comp1 took 2.2 s a cycle on ideal rails. At up to 1.5 s a cycle for one active diode, and at least twice that for the whole block, the open_load and loaded benches at three corners fit their 8 CPU minutes only below about 50 cycles each. The open-load output still rose 0.3 mV to 0.7 mV a cycle after four cycles in the transient above, so those benches must start close to their final values. The pause bench takes about 2 CPU minutes for its three corners, its budget line. The offset line of that budget (2 CPU minutes a kit for the offset bench and the predict step's Monte Carlo) was set for 30 copies. With 200 copies a run the predict step's Monte Carlo alone took about 11 CPU minutes on SKY130 and 4 on SG13G2, and the whole CI run about 22 minutes on 2 cores. Those runs now go through `make offsets` outside CI, so the whole CI run, SG13G2's pause bench included, takes about 14 minutes on 2 cores and leaves about 45 of its 60 for the whole-block benches and the faults. On the limited PSP 103 an SG13G2 block cycle takes 0.6 s to 1.4 s of CPU, well inside the Rectifier sizer architecture's target of about 4 s (section Benches).

## What is not built yet

The rest of the block is open and listed in `signoff/pending`: the layouts of comp2, switch_n, the quadrupler, the reference, the keep-off path, the clamp and the whole rectifier on SKY130, and of every SG13G2 cell; the benches open_load, loaded and startup, of which `make block` runs the 0.7 V cases and two start levels outside signoff; the planted faults; the hand-over views; the own layout rules; and the charge-up and corner-crossing runs. `make transient` takes `--kit` but was run on SKY130 only. On SG13G2 the block benches must be command benches that load the limited PSP 103 (section Transistor model on SG13G2), and the reverse charge at the benches' 200 us step does not yet settle with the step (design review entry 61).

The start at 400 mV is further off than before: narrowing the negative pump cut the span at 0.4 V peak at ss_cold from 0.51 V to 0.33 V (`miss:sky130:comparators_at_0v4`).

The review cases and what covers each are in `doc/design_review.rst`.
