Design review
=============

The review of the Rectifier sizer architecture, before any design work, worked
concrete cases from its device table and weak-inversion relations. A second
reading of the architecture and the specification added cases 12 and 13, and
building comp1 added case 14. Entries 15 to 20 are the architecture's second review
round. Building the device tables added case 21, the supply study cases 22 to 24,
sizing comp2 case 25, and sizing the reference, clamp and keep-off path with the
pause bench cases 26 to 32. Entries 33 to 37 are the architecture's third review round,
sizing the comparators and switches on SG13G2 through the kit seam added cases 38 to
43, the repair of the predict step's offset runs case 44, and sizing the SG13G2
reference, clamp and keep-off path with the largest input of each kit cases 45 to
48, and the whole-block transients of both kits cases 49 to 51, and the repair of comp2's
supply current over the input range case 58, and the study of a step method
for the SG13G2 block benches case 59. Entries 52 to 55 and 57 are the
architecture's fourth review round, numbered as there: the repair of the offset
runs covers 53 and 57, and the step study 52, 54 and 55. Its entry 56 comes
with the faults, not built yet. Entries 60 to 64 are the architecture's fifth
review round, and the limited PSP 103 on SG13G2 added case 66, which replaced the
step study; that round's entry 65 comes with the block benches' integration
method, not built yet. A reading of the cell-supply figures added case 67.
The numbers in the
"failing case" column of entries 1 to 11, 13 and 17 to 20 are hand estimates, the
others come from the named runs. No limit of the specification was changed for
any entry.

An entry whose part is not built yet names the open item in ``signoff/pending``
that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - SG13G2, 0.7 V peak. An sg13_hv_nmos diode drops about 0.47 V at the
       pump's 2 uA peak, so VDDQ is about 0.46 V, below Comp1's common mode.
       Every row fails on SG13G2.
     - high
     - A supply study before any SG13G2 sizing compares lv NMOS diodes, hv
       PMOS diodes in their own wells and input source followers. Sizing stops
       when a comparator has no headroom at 0.7 V.
     - ``make sizes`` on SG13G2 (the supply study, ``doc/supply_study.rst``);
       ``test_rules_at_their_limits``; ``test_sizing_stops_when_the_rails_leave_no_headroom``
       (comp1 on SKY130); ``make sizes KIT=sg13g2`` prints both SG13G2
       comparators' headroom at every corner (entry 41).
   * - 2
     - SKY130, tt. A diode-connected 10/1 native at 10 nA sits in triode and
       moves Comp1's trip point by tens of millivolts.
     - high
     - Every diode-connected native holds VGS of at least 4 kT/q at ff_hot.
       comp1 now has no native (entry 24). comp2's native loads are drawn
       long and narrow in the supply study.
     - Signoff row offset_comp1 after extraction, offset_comp2 on the
       schematic, and both rows on SG13G2's schematics.
   * - 3
     - 22 uA load. A late turn-off threshold on a low-ohm switch lets reverse
       current build after the crossing (about 2.6% at 10 ohm and 1 mV).
     - high
     - comp1 has a designed early turn-off (the load mirror's ratio), 7.1 mV
       mean after extraction against a 3-sigma spread of 8.5 mV. switch_p is
       sized for about 400 ohm. ``reverse_charge_c`` keeps the equation.
     - ``test_reverse_charge_*`` (hand integration); ``make transient``
       prints the reverse charge of comp1 with switch_p. The row is open:
       ``rectifier_sky130:spec:reverse_charge``.
   * - 4
     - SKY130 native quadrupler diodes. A diode wide enough for 0.1 V at
       ss_cold leaks microamps at ff_hot and costs efficiency.
     - high
     - Sizing prints the diode window and stops when it is empty. The study
       takes the size inside the window with the most headroom.
     - ``test_empty_window_of_the_chosen_way_stops_sizing``; ``make sizes``
       (natives 100/20 um, 303 nA at ff_hot against 432 nA). Efficiency is
       open: ``rectifier_sky130:spec:efficiency``.
   * - 5
     - SKY130 at 0.4 V peak and ss_cold. The rails leave Comp1 no output swing
       and a small switch needs hundreds of cycles to charge 47 uF.
     - high
     - Start at 400 mV and ss_cold is a sizing case, and the startup bench's
       cycle count comes from its prediction.
     - Not built: ``rectifier_sky130:spec:startup``.
   * - 6
     - Waist position, 1.58 V peak. The unclamped rail span exceeds the device
       ratings of both kits, and signoff does not judge device voltages.
     - high
     - A clamp across VDDQ and VSSQ, and an own rating bench at 1.58 V peak.
     - SKY130 clamp sized and on its bench: with the chosen quadrupler the
       pumps reach 3.65 V of span at 1.58 V peak with or without it, inside
       the 5.5 V rating, which refutes the 6 V estimate for this quadrupler;
       the clamp holds 5.35 V at ss_cold against the 7.2 uA that a pump could
       push at the rating. Its layout and the rating bench are open:
       ``todo:sky130:cell/clamp``, ``todo:sky130:rating``.
   * - 7
     - CI on 2 cores. Faults, corners and start-up from 0 V exceed 60 minutes
       if run one kit after the other.
     - high
     - Budget in CPU minutes a kit with both kits started together, counts
       shortened by count only. The CPU time of one 8 Hz cycle is measured.
     - ``make transient`` (CPU time a cycle, recorded in the README); CI wall
       time recorded in the README.
   * - 8
     - The loaded bench pre-charged 100 mV low reads a 95% block as 69%, and
       the IN pin misses the flying capacitors' current.
     - medium
     - Efficiency is taken after the 98 ohm, over settled whole cycles, less
       the change of stored energy in every bench capacitor.
     - Not built: ``rectifier_sky130:spec:efficiency``.
   * - 9
     - switch_tenth on a 100 ohm switch is caught by neither efficiency nor
       the stretch row.
     - medium
     - The sizing step predicts each fault's figures, a second entry
       switch_tenth_output fails spec:loaded_output, and Rsw from entry 3
       makes both likely to fail.
     - Not built: ``todo:sky130:fault/switch_tenth``,
       ``todo:sky130:fault/switch_tenth_output``.
   * - 10
     - Comp1's common-gate stage puts its bias into VOUTP and returns it
       nowhere, so the open-load output drifts above the peak on silicon.
     - medium
     - comp1's inputs are now gates (entry 24), so it draws no bias from
       VOUTP and the matched sink went.
     - ``test_voutp_sees_only_a_gate`` (ngspice, under 10 pA at three
       corners). The settled deviation is open:
       ``rectifier_sky130:spec:deviation``.
   * - 11
     - Tails biased from a flat reference voltage change about fourfold from
       27 C to 85 C, and slow output inverters draw crowbar current.
     - medium
     - Bias is the reference's current mirrored into each comparator's IBIAS,
       and comp1's first two output stages are current-starved, drawing
       current only while the switch is on. The bias unit is set from the
       supply current at ff_hot (entry 28).
     - ``test_supply_current_against_prediction`` and ``make predict``: the
       whole supply current at ff_hot 120.5 nA predicted, 122.4 nA from the
       cell benches. The row is open until the whole block's bench exists:
       ``rectifier_sky130:spec:supply_current``.
   * - 12
     - Motion pauses: the comparator rails decay, comp1 can no longer hold
       the switch gate high, and switch_p drains VOUTP back into the coil.
       VSSQ also rises above VOUTN.
     - high
     - The keep-off path and the drivers' off paths to the outputs (entry 26).
     - ``tests/test_pause_probe.py``, which now passes (under 0.002 nA through
       switch_p with both rails at 0 V); pause bench rows.
   * - 13
     - SG13G2 supply study. sg13_lv_nmos diodes of the positive pump see
       about 2.4 V from their VDDQ terminal to their body on VSSQ at 0.7 V
       peak, far above a 1.2 V core device's rating, and the rating bench
       comes only after sign-off.
     - high
     - The supply study rejects any way whose terminal voltages, body
       included, exceed the kit's rating at 0.7 V peak at any corner.
     - ``test_rules_at_their_limits``, ``test_rating_of_thin_oxide_diodes``;
       ``make sizes`` on SG13G2 rejects the lv NMOS (2.16 V against 1.65 V)
       and chooses lv PMOS in their own n-wells (1.28 V).
   * - 14
     - SKY130 comp1 as the architecture first drew it. The native common-gate
       stage's drain swings only between IN and VDDC (about 0.7 V to 1.2 V), which cannot
       turn on a thick-oxide PMOS whose threshold is about 0.9 V, so no plain
       inverter after it reaches the switch gate.
     - high
     - The input branch is folded through a PMOS common-gate device into a
       sink on VSSC, whose node swings rail to rail and drives three
       current-starved or plain stages to the switch gate.
     - Superseded by entry 24: the present comp1 folds an NMOS pair, not a
       native common-gate stage, into PMOS common-gate devices and a mirror
       load on VSSC. ``test_switch_held_off_below_the_trip`` (ngspice at three
       corners) still covers the output stages.
   * - 15
     - SKY130 comp1, offset sigma. The first-cut prediction (1.29 mV) counts the
       PMOS sources alone, while the kit's models also vary the native, so the
       pair agrees with a Monte Carlo only because one term is missing and the
       other is about twice too large.
     - high
     - The prediction counts every device type that the kit varies, and the
       predict step compares each term with a Monte Carlo in which every other
       type's mismatch is set to zero.
     - ``make predict``: each term against 200 copies with only that type's
       mismatch on (entry 44). On the reference's current, comp1's NMOS term
       reads 2.03 against 1.98 mV, its PMOS term 2.60 against 2.28 mV and its
       total 3.30 against 2.86 mV; comp2's terms 1.37 against 1.53 mV and 2.51
       against 2.47 mV.
   * - 16
     - SKY130 positive pump at 0.7 V peak. The substrate natives of the output
       diode see about 1.5 V of body bias, so VDDQ settles well below the
       2 (Vpk - Vd) that comp1 was sized for.
     - high
     - The supply study runs on both kits before any comparator is sized, sizes
       the quadrupler from the tables at each diode's real body bias, and the
       benches that stand in for the pumps use the pumps bench's rails.
     - ``make sizes`` and ``make pumps``: VDDQ 0.653 V at tt on the bench (0.660 V
       predicted), see ``doc/supply_study.rst``. The offset bench and
       ``make transient`` read those rails.
   * - 17
     - SKY130 keep-off while the pumps run. A native from VSSQ to VOUTN with
       gate, drain and body on VSSQ is reversed at VGS = 0 and VSB = 0 and leaks
       from VOUTN into VSSQ, which the supply-current bench never sees.
     - high
     - Each keep-off device blocks at the VGS and VSB that it has while the pumps
       run, and the keep-off currents run through 0 V sources. The negative
       device is a thick-oxide NMOS, 40/5.
     - clamp bench: the negative device passes 2 pA to 5 pA from VOUTN into
       VSSQ while running; ``make sizes`` holds each device under 1 nA at every
       corner. The whole block's open_load bench is not built yet.
   * - 18
     - Pause bench. Restarting the 1.58 V case at 0.7 V leaves VOUTP above the
       EMF, and rails starting at 0 V make the pause-averaged drain exceed
       200 nA.
     - high
     - Rails preset to the keep-off's predicted pause values, the drain taken
       over the late half of the pause, each level restarted at its own peak.
     - pause bench, rows pause_drain and pause_restart; restart 14 mV to 34 mV
       at every corner and level.
   * - 19
     - Startup at 400 mV. The real pump gives switch_p about 1 V of gate drive,
       so a switch of about 400 ohm is tens of kilohms there and charging 47 uF
       takes hundreds of cycles.
     - high
     - The CI startup bench starts from pre-charged outputs, and the switch is
       sized to close that in the bench's count at ss_cold.
     - Not built yet: ``rectifier_sky130:spec:startup``. Confirmed worse: on the
       pump's rails at 0.4 V peak (0.225 V and -0.326 V at ss_cold) neither
       comparator has headroom at tt or ss_cold, so ``make sizes`` predicts no
       switch closure there at all.
   * - 20
     - CI budget. The plan's budget left out the pause bench, the per-term Monte
       Carlo and a fifth fault.
     - medium
     - Budget lines for each bench, measured before any count is fixed.
     - README: CPU time of the tables, the supply study, the pumps bench and
       the cell benches (pause: 27 s to 59 s a corner, about 2 minutes for
       three), and the wall time of CI on two cores.
   * - 21
     - Device tables as the architecture drew them: current density ID/(W/L)
       at one width, scaled by W. In weak inversion at tt the SKY130
       pfet_g5v0d10v5 carries 3.8 nA per micron at W = 1 um and 0.71 nA per
       micron at W = 10 um (L = 1 um, VSG = 0.9 V, one ngspice operating
       point), and sg13_lv_nmos changes by 2.7 times the other way, so a
       table at one width misstates a narrow device's current up to five
       times.
     - high
     - Every table has a finger-width axis (1, 3 and 10 um) beside length,
       VSB, VDS and VGS. Lookups interpolate per micron of finger width over
       log W and log L and refuse a finger outside the axis.
     - ``test_points_match_an_operating_point`` (ngspice operating points on
       and off the size grid, both kits).
   * - 22
     - A pump diode in its own well with the body on its source, as the
       architecture drew the isolated low-threshold NMOS. When the diode blocks,
       its drain is below the p-well (or above the n-well) by the whole reverse
       voltage, so the drain junction conducts and the diode no longer blocks.
     - high
     - A diode in its own well has its body on its gate and drain. That
       forward-biases the source junction by one drop while it conducts, which
       lowers its threshold, and the tables reach VSB = -0.4 V to read it.
     - ``test_quadrupler_diodes_point_from_gnd_to_vddq_and_from_vssq_to_gnd``;
       ``make predict`` on SG13G2, whose lv PMOS drops agree with the pumps bench
       within a ratio of 1.09.
   * - 23
     - SG13G2 quadrupler of sg13_hv_nmos, as the architecture's cell table
       lists it. Its drops of 0.6 V to 0.7 V leave both comparators no headroom
       at 0.7 V peak, and lv NMOS on the substrate exceed their 1.65 V rating.
     - high
     - The quadrupler uses sg13_lv_pmos diodes, 400/0.3 um in 40 fingers, each in
       its own n-well on its cathode (supply study, way lv_pmos_well).
     - ``make sizes`` and ``make pumps`` on SG13G2: rails of plus and minus
       1.000 V at tt on the bench, largest terminal voltage 1.28 V.
   * - 24
     - SKY130 comp1 on the rails that the chosen pump really gives (VDDC 0.653 V
       at tt). Its native common-gate stage needs about 1.1 V, and its output
       then sticks at VSSC, holding switch_p on, instead of failing safe.
     - high
     - The input stage became a thick-oxide NMOS pair whose gates take IN and
       VOUTP, folded into PMOS common-gate devices, sized from the tables on the
       study's rails. Its inputs draw no current from VOUTP, so the matched return
       sink went. With the rails too low, its output rests at VDDC.
     - ``test_comp1_never_drives_switch_p_on_as_vddc_falls`` (ngspice, VDDC from the pump's
       rail to 0 V at 0.7 V and 0.4 V common mode, three corners);
       ``test_trip_against_prediction``; signoff row offset_comp1 after extraction
       on the pumps bench's rails (mean 7.1 mV, 3-sigma -1.4 mV to 15.6 mV).
   * - 25
     - SKY130 comp2 with VDDC alone falling below about 0.1 V while VSSC holds.
       Its NMOS sinks stay biased and pull its output node down, so GN rises
       to VDDC, which is still 0.7 V to 0.95 V above IN and turns switch_n on.
     - medium
     - comp2's first-stage sink is a copy of a fold sink (10/20 um), and its
       first stage a 1.2/3 um PMOS, which can draw at most about half of the
       load diode's current; that current never exceeds a fold sink's, so as
       VDDC collapses W1 stays low and GN on VOUTN. The second stage is 1.2/2
       um, so that leakage at ff_hot and 0.4 V cannot lift W2's gate. The
       same sizes hold on SG13G2, where 2 of 6 cases failed before.
     - ``test_comp2_never_drives_switch_n_on_as_vddc_falls`` (ngspice, all six
       cases on each kit pass); ``make predict`` trip and delay pairs of comp2.
   * - 26
     - SKY130 paused motion at 0.7 V. The keep-off pair alone leaves a span of
       0.84 V to 0.88 V, below the 1.2 V that the reference and comparators need at
       ss_cold, so the comparators do not keep running from the outputs as the
       architecture expects. Pause runs of two trial versions (prototype
       decks, 2 s at rest from preset rails): with the pair alone, at tt, GP
       sat at VSSQ and GN at VDDQ for most of the rest and the switches passed
       1.2 uA and 1.4 uA; with each driver's off level also on its output, at
       ss_cold, the same state held and they passed 0.8 uA and 2.0 uA.
     - high
     - A deviation from the architecture (Paused motion). Each driver returns
       its switch's off level to the switch's output: comp1's PMOS driver
       sources from VOUTP in its own n-well, comp2's NMOS driver sinks to VOUTN.
       Each driver's on path runs through a device gated by IN, so switch_p can
       close only while IN is high and switch_n only while IN is low. The
       keep-off cell adds two bias-free pull devices gated by IN that hold each
       gate on its output while IN rests far from it.
     - pause bench, rows pause_drain and pause_restart at three corners;
       ``tests/test_pause_probe.py`` (rails at 0 V, no bias: under 0.002 nA
       through switch_p at 0.7 V and 1.58 V); ``make sizes`` gate margins in a
       pause at ff_hot.
   * - 27
     - SKY130 pause at ff_hot. The negative pump's natives (100/20) sit at
       VGS = 0 and VSB = 0 while the pump rests and leak from GND into VSSQ,
       and the keep-off device passes that on from VOUTN: 246 nA out of VOUTN
       at 0.7 V with the comparators nearly stopped.
     - high
     - The supply study narrows the negative pump to the narrowest diode that
       keeps both comparators' headroom and the reference's span at every
       corner (10/20). D4 has no body bias while it conducts, so that pump had
       drop to spare. VSSQ is 0.2 V less negative at 0.7 V peak, and the start
       at 0.4 V moves further off.
     - ``supply.narrow_negative_pump``; pumps bench; pause bench (drain 141 nA
       at 0.7 V, ff_hot).
   * - 28
     - SKY130 pause at 1.58 V, ff_hot. The comparators and the reference run
       there, so the drain is their supply current with the negative pump's
       leakage on top: 215.7 nA at a 10 nA bias unit, over the 200 nA row.
     - high
     - The sizing step takes the largest bias unit on a 0.5 nA step whose
       supply current at ff_hot and every predicted pause drain fit 80% of
       200 nA: 7.5 nA at tt. The comparators are sized and simulated on the
       reference's current at each corner.
     - pause bench (179 nA at ff_hot, 1.58 V); ``test_unit_for_budget_by_hand``;
       ``make predict`` supply pairs.
   * - 29
     - SKY130 reference. The beta multiplier's current is about PTAT over a
       resistor whose value ngspice holds at every temperature in this kit's
       model (the resistor runs of the tables step read exactly the corner's
       sheet ratio, 1.15 and 0.85), so it rises 1.37 times from tt to ff_hot.
       The hand equation (kT/q) ln K / R reads 35% low, since the core sits in
       moderate inversion.
     - medium
     - The sizing step solves the core from the tables at each corner's
       resistance, and the scale from tt to ff_hot sets the bias unit (entry
       28).
     - ``make predict`` reference current pairs (ratios 1.03 to 1.11);
       ``test_tables_and_hand_equation_agree_within_the_slope_factor``.
   * - 30
     - The pause bench with a 2 ms step. The switches conduct for a few
       milliseconds near each peak, and the step let the restart slip between
       them: restart_mv read -70.7 mV at ff_hot where 100 us reads +37.8 mV.
     - medium
     - The bench's largest step is 200 us (+38.5 mV at 1.58 V, ff_hot, 4
       cycles).
     - pause bench.
   * - 31
     - comp1's driver sources from VOUTP, so VOUTP feeds the driver's leakage
       with the switch off: up to 132 pA at ff_hot, where it fed only a gate
       before.
     - low
     - None needed: 1 nA over a cycle moves the 47 uF output by 2.7 uV.
     - ``test_voutp_feeds_only_a_gate_and_the_driver_leakage`` (bound 1 nA).
   * - 32
     - SKY130 running rails against the keep-off pair. The architecture takes
       the positive keep-off device as reversed by about Vpk - 2Vd while the
       pumps run; with substrate natives VDDQ sits about at VOUTP (0.71 V at
       tt, 0.63 V at ss_cold against 0.68 V), so it is forward-biased by up to
       50 mV there.
     - low
     - The positive device is a substrate native whose body, on VSSQ, raises
       its threshold by the span: it passes 0.3 nA at ff_hot, within the 1 nA
       that the sizing step allows each keep-off device.
     - ``make predict`` pair keepoff_positive_ff_hot; clamp bench.
   * - 33
     - Startup bench on SKY130 failing at 400 mV. A 50 mV scan up to the least
       working peak is about 20 runs a kit of about 24 cycles from pump rails at
       0 V, at about 26 s of CPU a cycle at 0.4 V: hours against a 6-minute line.
     - high
     - CI runs two peaks a corner, 400 mV and then the next lower peak, or the
       least peak that the start study recorded. The scan is the make target's.
     - Not built: ``rectifier_sky130:spec:startup``, ``rectifier_sg13g2:spec:startup``.
   * - 34
     - tail_wide in the folded comparators. The tail sink draws only what the
       fold sources supply, so ten times its width leaves the supply current
       where it was and stops the comparator instead.
     - high
     - tail_wide stays listed as uncaught with its analysis; tail_wide_deviation
       fails the deviation row. The design is not changed to catch it.
     - Not built: ``todo:sky130:fault/tail_wide_deviation``,
       ``todo:sg13g2:fault/tail_wide_deviation``.
   * - 35
     - SG13G2 clamp and the largest input. The lv PMOS pump diodes are rated
       1.65 V, and no diode stack holds each rail near 1.54 V while drawing
       under 1 nA at 1.17 V at ff_hot.
     - high
     - The sizing step derives each kit's largest input from the ratings of the
       chosen devices before it sizes the clamp: the pump diodes on the supply
       study's rails model, the positive keep-off device and the devices
       between IN and an output, on a 10 mV step up to 1.58 V. It gives 1.58 V
       on SKY130 and 0.88 V on SG13G2, where pump diode D2 reaches 1.660 V
       against 1.65 V at 0.89 V and ff_hot. The clamp, the clamp bench and the
       pause bench's upper level use that input.
     - ``test_largest_input_just_inside_and_just_past``; ``make sizes`` on
       both kits; the rating bench, ``make rating``: every SKY130 device inside
       5.5 V at 1.58 V (worst 4.75 V, pump diode MD1 at ss_cold), and every
       SG13G2 device inside its rating at 0.88 V on the limited copy of entry
       66 (worst 1.643 V of 1.65 V, pump diodes MD1 and MD2 at ff_hot,
       2026-12-25); ``tests/test_rating.py`` reads each last report, and
       ``test_largest_input_prediction_against_the_rating_bench`` holds the
       prediction to it on both kits.
   * - 36
     - Start bound written as a span. At 0.4 V and ss_cold on SKY130, rails that
       meet a 1.1 V span can still leave comp2's pair without VDDQ.
     - high
     - The bound is written per rail and per corner, and every attempt is
       judged on both rails.
     - Not built: ``rectifier_sky130:spec:startup``, ``rectifier_sg13g2:spec:startup``.
   * - 37
     - out_of_reach on a locked row. A second startup row in the project's
       configuration would stop the spec check.
     - medium
     - The project keeps three attempts as records of its own and the row in
       signoff/pending with its best figure.
     - Not built: ``rectifier_sky130:spec:startup``, ``rectifier_sg13g2:spec:startup``.
   * - 38
     - SKY130 comp2's delay, predicted 2.3 to 2.6 times ngspice's at every
       corner. The equation takes the output node D2 as resting on its rail
       until the trip, but the PMOS load mirror's output conductance (350 pS
       to 435 pS) gives the folded stage a gain of only 150 to 200, so D2 has
       covered 66% to 88% of its swing by the trip and then lags by about C /
       gds. The node's transconductance was also twice the circuit's, k / (1 +
       k) of the tail per n kT/q, and its drain capacitance twice the 0.44 to
       0.52 fF a micron read from ngspice's admittance of D2; these two cancelled
       in comp1.
     - medium
     - ``output_node_delay`` integrates D2 with the mirror's current against its
       VDS from the tables, on the corrected transconductance and 0.5 fF a
       micron of drain, and adds the first stage's own output node. The
       reverse-charge equation reads this delay.
     - ``make predict`` delay pairs, both kits (ratios 1.01 to 1.08 on SKY130,
       1.11 to 1.18 on SG13G2); ``test_trip_transconductance_by_hand``,
       ``test_mirror_lag_of_a_steep_mirror_against_its_closed_form``.
   * - 39
     - SG13G2 comp2, 0.7 V peak. Its PMOS pair's n-well sits on VDDC and its
       sources one VSG above minus the peak, up to about 1.45 V of body bias at
       ff_hot, past the 0.8 V at which the sg13_hv_pmos table ended.
     - low
     - The sg13_hv_pmos table reaches 1.8 V of body bias.
     - ``make sizes KIT=sg13g2`` (comp2's margins and slope factor read there).
   * - 40
     - SG13G2 comp1's load mirror. The pair's slope factor of 1.26 sets a
       mirror ratio of 1.28 for the 8 mV early turn-off, so an 8 um input
       device asks for a 10.2 um output finger, wider than any finger that the
       tables hold.
     - low
     - ``load_mirror`` narrows the input device to 7.8 um, so the output is
       10 um. SKY130's ratios of 1.16 and 1.19 keep 8 um.
     - ``test_load_mirror_keeps_its_output_inside_the_widest_finger``;
       ``test_trip_against_prediction`` on SG13G2.
   * - 41
     - SG13G2 comparators at ss_cold. comp2 keeps only 7 mV of headroom at 0.7 V
       peak and works from 0.70 V, comp1 30 mV and from 0.68 V, and at 0.4 V
       neither works at ss_cold and comp1 not at tt either.
     - medium
     - None in this release: the start study sets out the bound per rail and
       its attempts.
     - ``make sizes KIT=sg13g2`` prints each comparator's headroom and least
       input peak; ``miss:sg13g2:comparators_at_0v4``.
   * - 42
     - SG13G2 comparators biased on the kit's 10 nA unit at every corner, as an
       ideal source, because no SG13G2 reference is sized yet. Their supply
       current, delay and offset, on the bench and in signoff, do not yet follow
       a reference's current over temperature.
     - low
     - The comparators are sized again on the SG13G2 reference's current
       (6.5 nA at tt, 3.92 nA at ss_cold, 11.94 nA at ff_hot).
     - ``make predict KIT=sg13g2``, every pair within 1.3; the offset bench in
       ``signoff run signoff/rectifier_sg13g2.toml``.
   * - 43
     - Both comparators with VDDC falling to about 0.1 V while a reference on the
       same VDDC still gives picoamps and no keep-off device holds VDDC up. A
       probe deck at ss_cold and 0.7 V common mode, with the SKY130 reference in
       place of the ideal bias, drove switch_n on at VDDC of 0.09 V to 0.10 V
       (GN - IN 0.760 V against 0.742 V), and comp1 drove switch_p on at
       ss_cold, 0.7 V and at ff_hot, 0.4 V.
     - medium
     - None yet. With no bias current every node of the chain is set by
       leakage. In the block the keep-off path holds VDDC near VOUTP in a
       pause, which the pause bench covers; a start from 0 V is the startup
       bench's case.
     - No test of its own yet; pause bench (``pause_drain``, SKY130).
   * - 44
     - Offset sigma pairs from 30 copies. At 95% the true sigma lies between
       0.80 and 1.34 times a sigma from 30 copies, so a pair that agrees within
       1.1 can read beyond 1.3 and one that misses can read within it. SG13G2
       comp1's total read 2.19 mV predicted against 3.11 mV (1.42) over 30
       copies, and against 2.50 mV (1.14) over 200.
     - medium
     - Every offset run pools 200 copies from decks of a fixed size on fixed
       seeds. Each sigma pair carries the 95% interval of its ratio from the
       chi-square distribution of the sample variance, and a pair whose
       interval reaches past 1.3 is a ``predict:`` row that says it is
       undecided. At 200 copies a pair is decided only within about 1.17 to
       1.18. The Monte Carlo then takes about 11 CPU minutes on SKY130 and 4
       on SG13G2, against the 2 a kit of the budget's offset line, so the
       whole-block benches have about 38 minutes of CI left.
     - ``tests/test_offset_sigma.py``; ``make predict`` and ``make predict
       KIT=sg13g2``, every sigma pair decided within 1.3.
   * - 45
     - SG13G2 reference start-up. The kit has no native device, so the start-up
       is a thick PMOS from VDDC into the diode's gate, held on while its gate
       rests on VSSC and lifted off by a narrow copy of the mirror. In a
       prototype run at ss_cold, the start-up's own gate capacitance dragged
       its gate up with VDDC as the pumps ramped (0.32 V at 0.5 s with VDDQ at
       0.73 V), so the reference started only between 0.5 s and 0.75 s, and
       not at all with a pull-down too weak to hold the gate.
     - medium
     - A 10/5 um MOS capacitor holds the start-up's gate on VSSC, against the
       1/10 um start-up device, and a 3/0.45 um pull-down at VGS = 0 resets it
       after a pause. Once running, the start-up leaks under 0.05 nA.
     - Reference bench start from every node at 0 V on ramping rails at the
       three corners (``make benches KIT=sg13g2``: 6.47, 3.90 and 11.91 nA
       after 12 cycles against 6.47, 3.89 and 11.91 nA on fixed rails);
       ``test_startup_of_each_kit``, ``test_thick_startup_leak_by_table``.
   * - 46
     - SG13G2 clamp at the largest input. Against ideal pumps at 0.88 V peak
       the clamp would have to carry about 1.9 uA at the 3.3 V rating while
       drawing under 1 nA at the 2.17 V running span at ff_hot, a span ratio
       of 1.52 for more than three decades of current. No stack of thick PMOS
       diodes does both, so sizing stopped.
     - medium
     - The clamp holds against ideal pumps wherever a stack can (SKY130), and
       otherwise against the pumps with their own diodes' drops from the
       supply study's rails model. On SG13G2 the unloaded pumps reach only
       3.11 V to 3.20 V at 0.88 V, so every stack under 1 nA at the running
       span holds the rating there, and the eight-diode stack that draws least
       in a pause is taken. The clamp bench measures the span at the largest
       input from 0 V.
     - ``test_pump_load_at_span_by_hand``, ``test_clamp_bound_of_each_kit``;
       clamp bench, ``make benches KIT=sg13g2``; rating bench.
   * - 47
     - SG13G2 comp2 on the reference's current. At 6.5 nA at tt the current at
       ss_cold falls to 3.9 nA, and even the longest cascode-bias diode (10 um,
       the longest that the tables hold) left the fold nodes 98 mV to 100 mV
       above VSSC on the 20 um cascode, short of the 100 mV margin.
     - low
     - ``shortest_cascode_bias`` widens the cascode to 40 um in 4 fingers when
       no bias diode keeps the margin on 20 um. SKY130 keeps 20 um.
     - ``make sizes KIT=sg13g2`` (fold margins 122, 101 and 150 mV); ``make
       predict KIT=sg13g2`` delay pairs.
   * - 48
     - SG13G2 pause bench. ngspice stops it with "Timestep too small" (trouble
       with node in) at every corner: during the rest at tt (0.963 s), at the
       first step at ff_hot, and on the restart at ss_cold. With ngspice's
       debug output on, node in is NaN at every retry after the first. In a
       copy of the kit's PSP 103 source, compiled here with OpenVAF and with
       prints of any terminal voltage over 20 V, the Newton iterate of
       comp1's and comp2's internal nodes reaches tens of volts to hundreds of
       kilovolts within the failing step, and the model's currents overflow.
       ngspice's OSDI load (read in ngspice's source) evaluates the model at
       the last iterate, with no limit on its step, so once a NaN appears
       every shorter retry starts from it. One copy restarted at tt runs to
       its end without comp1, without comp2, or on fixed rails, and still
       stops without switch_p or without switch_n. An earlier split, comp1
       and switch_p with the quadrupler alone, stopped as switch_p closed
       with IN 8 mV above VOUTP, and switch gates preset on their outputs
       moved the stop without curing it.
     - high
     - Entry 49 finds the cause and bounds SG13G2's step at 1 us, and the
       bench now runs outside CI (entry 51). Before that, no setting tried
       ended all three corners (runs of 2026-12-24). The gear method, reltol, rshunt, cshunt, gmin, pivtol,
       KLU and an itl4 of 500 each moved the stop; an itl4 of 3 to 6 left it
       in place. With steps of at most 10 us after the restart and a start
       from the operating point (no ``uic``), tt and ff_hot end, but at
       ss_cold the operating point fails and the transient operating point
       that ngspice falls back on ignores the presets, so the outputs start
       near 0 V and the rows would pass on a false start. rshunt of 10 GOhm
       lets that operating point converge, but adds 12 nA of drain at ff_hot
       and the ss_cold run still stops at 2.35 s; with the gear method as
       well, ss_cold ends and tt and ff_hot stop at 2.34 s and 2.22 s.
       ``uic`` with 10 us steps throughout ends at ss_cold and stops at the
       first step at tt and ff_hot. Charging the presets from every node at
       0 V by current pulses over 20 ms stops during the charge at every
       corner. The bench stays out of signoff.
     - ``make pause KIT=sg13g2``. The rating bench stopped the same way at
       0.88 V, also with a 10 us step (1.218 s at tt). Both now end on the
       limited copy of entry 66, and the pause bench is in signoff.
   * - 49
     - SG13G2 whole block. At the benches' own 200 us step ngspice stopped 11
       of the 12 runs of ``make block KIT=sg13g2`` with "Timestep too small"
       (trouble with node in), from 26 ms (tt, loaded) to 0.76 s (tt, 0.4 V
       from 0 V); only ss_cold at 0.4 V, where the comparators never start,
       ran to its end. In a copy of the kit's PSP 103 compiled here with a
       print of every device's terminal voltages, the first Newton iteration
       of the failing 200 us step at tt takes comp1's D2 down 1.1 V as comp1
       opens switch_p, and the second puts W1, which the saturated MPO1 now
       drives against the off MNO1, 34 V above its rail. Within the step the
       iterate reaches kilovolts and the pump diodes' gate current overflows
       to NaN. ngspice raises any iteration limit below 100 to 100 and its
       OSDI load reads the model at the last iterate, so each retry starts
       from the drift of the failed one, and the NaN stays down to the least
       step. BSIM4 on SKY130 limits each iterate's VGS and VDS, so the same
       deck ends there. The chatter of entry 50 makes such flips hundreds a
       cycle. At 200 us, with the IN-gated devices of comp1 and comp2
       removed, open load still stopped at every corner (tt at 27.7 ms).
       From the operating point, open load stopped at 0.154, 0.594 and
       0.343 s (tt, ss_cold, ff_hot) with 20 us steps, and at ff_hot at
       0.969 s with 5 us, 0.532 s with 2 us and 0.342 s with 1 us, each in a
       chatter window of entry 50. absdv, reldv, nodedamping and chgtol down to 1e-18 moved no stop.
     - high
     - In the SG13G2 cells and in the benches. The SG13G2 comparators get
       the hysteresis of entry 50, which ends the chatter that the last
       stops fell in. ``comparator_step_s`` of the SG13G2 kit, 1 us, bounds
       the step of every bench that holds the comparators (block, pause,
       rating, the active-diode transient and the predict step's ramp);
       SKY130 keeps its cells and each bench's own step. A preset run starts
       from an operating point with its six stored nodes held on sources
       through bench switches that open within 2 us, where ``uic`` left
       every internal node at 0 V and stopped ss_cold at its first step.
       comp2's IN-gated PMOS and the 24 fail-safe cases stand. Entry 66
       replaced the bound with a Newton-limited copy of the model.
     - ``make block KIT=sg13g2`` (``reports/block_sg13g2.txt``); the 200 us
       runs with the bound removed; ``tests/test_block.py`` reads both
       kits' reports; ``tests/test_runend.py`` with the committed log of the
       stopped tt run.
   * - 50
     - Both kits. The active-diode loop chatters at the edges of each
       conduction window. Once the switch closes, IN moves toward the output
       by the coil's share of the overdrive, so the switch's drop is about
       Ron / (Ron + 98 ohm), 0.75 to 0.8, of the overdrive that closed it,
       and the comparator opens it again at the same 8 mV early turn-off.
       SKY130, tt, open load at 200 us steps: switch_p's gate crossed its on
       level 460 times and switch_n's 728 times in 8 cycles, up to 132 and
       138 times in one window as the outputs settle. SG13G2, ff_hot, at
       5 us steps: 134 to 378 times a window for switch_p and up to 238 for
       switch_n, about every 25 us.
     - medium
     - SG13G2: a load-mirror finger (comp1's MNL3 with its switch MNH,
       comp2's MPL3 with MPH) that W1 switches in while the switch is open
       holds the turn-on at the designed 8 mV and moves the early turn-off
       to 3 mV, below 0.75 of it; at tt 8.14 and 3.16 mV are predicted for
       comp1 against 7.45 and 3.35 mV in ngspice, -8.03 and -3.02 mV for
       comp2 against -8.24 and -2.94 mV. The offset benches measure the
       turn-off edge. SKY130: none in this release. There the finger is
       1.2 um at 14.5 um, narrow devices carry less than their W/L share,
       and an ngspice sweep left a bistable band from 2.8 to 5.9 mV against
       the designed 3.2 and 8.1 mV; its BSIM4 models end every run with the
       chatter, and its figures include it.
     - ``tests/test_hysteresis.py`` (the finger's size, the thresholds
       against ngspice, the turn-off below 0.75 of the turn-on); waveform
       runs of the block on 2026-12-25 (SKY130 tt at 200 us, SG13G2 ff_hot at
       5 us), gate crossings counted from the saved waveforms.
   * - 51
     - CPU time at the SG13G2 bound. An 8-cycle block run takes 757 s to
       915 s of CPU, a 24-cycle start run 2410 s to 2456 s, and the pause
       bench's two copies about an hour a corner, against the Rectifier
       sizer architecture's budget
       (section Sign-off and CI) of 8 CPU minutes for open_load and loaded at
       three corners and 2 for the pause bench.
     - high
     - The SG13G2 pause bench runs outside CI (``make pause KIT=sg13g2``
       writes ``reports/pause_sg13g2.txt``), and no test judges its rows
       from that report (entry 52). The SG13G2 open_load, loaded and
       startup benches cannot meet their budget lines at 1 us; the step
       study of entry 59 found no method that ends them sooner.
     - ``reports/block_sg13g2.txt`` CPU columns. On the limited copy of
       entry 66 the block runs take 0.6 to 1.4 s a cycle and the pause bench
       29 to 30 s a corner, and the pause bench is in signoff
       (``reports/pause_sg13g2.txt``, 2026-12-25).
   * - 52
     - SG13G2 fallback (the shared design review's fourth round). Tool rows
       for SG13G2's block rows, with a test that judges them from the
       committed ``make block`` report, would pass a landing that cut
       switch_p to a tenth, since the report keeps its old figures; signoff
       runs those benches to their end at the 1 us bound, so it is neither
       wrong nor unable.
     - high
     - No 'tool:' reason and no test that judges a row from a committed
       report. SG13G2's block rows and spec faults stay in
       ``signoff/pending`` as not built, their reasons naming the figures of
       ``make block KIT=sg13g2``. The pause rows are judged by signoff on
       the limited copy of entry 66. ``tests/test_pause_sg13g2.py`` tests
       only the reader of ``reports/pause_sg13g2.txt``.
     - ``signoff/pending`` (``rectifier_sg13g2:spec:*``,
       ``todo:sg13g2:fault/*``); ``tests/test_pause_sg13g2.py``.
   * - 53
     - CI budget at 10 s a cycle (the shared design review's fourth round).
       SG13G2's block benches need about 336 cycles in CI, 56 CPU minutes at
       10 s a cycle against 24 budgeted, and the predict step's 200-copy
       offset runs took 670 s of CPU on SKY130 and 239 s on SG13G2 in
       ``.ci/run`` on 2026-12-24.
     - high
     - For the part that this release builds: the 200-copy offset runs left
       CI. ``make offsets`` runs them and writes a committed report with the
       SHA-256 of every offset deck, the comparator netlists that they
       include and both comparators' sizes; the predict step computes the
       same hash and fails on a missing, garbled or stale report with a
       message that names the target. The block benches' target of about 4 s
       a cycle belongs to the SG13G2 step method and the block benches, not
       built yet (``rectifier_sg13g2:spec:*`` rows in ``signoff/pending``).
     - ``tests/test_offsets.py`` (stale hash, missing report, each garbled
       line); the predict step in ``.ci/run``; the README's CI wall time.
   * - 54
     - SG13G2 pause bench at the 1 us bound (the shared design review's
       fourth round). Cost follows the step count, about 0.84 ms a step, so
       each second of rest costs about 840 s of CPU and the bench's six
       runs about an hour.
     - medium
     - The limited copy of entry 66 runs the whole bench at its own
       200 us step, 29 to 30 s of CPU a corner, and the bench is in
       signoff.
     - ``make pause KIT=sg13g2`` (``reports/pause_sg13g2.txt``); the pause
       bench of ``signoff/rectifier_sg13g2.toml`` in ``.ci/run``.
   * - 55
     - Acceptance of a step method (the shared design review's fourth
       round). Whether a run ends does not change smoothly with the bound,
       so a method that stops 3% of runs passes 24 runs about half the
       time and then fails about two landings in three.
     - medium
     - A method needs 60 runs without a stop before any SG13G2 bench takes
       it. No step method of entry 59 ended its first six runs. The limited
       copy of entry 66 ended all 61 runs of its corpus (the block runs,
       eight crossings, the cell-supply runs, the pause bench at three
       corners and three fault copies at two loads and three corners).
     - ``reports/corpus_sg13g2.txt`` (``make corpus KIT=sg13g2``);
       ``tests/test_corpus.py``.
   * - 57
     - SG13G2 offset runs in decks of five copies. The comparators have
       hysteresis, so copies that share a sweep flip together: in 40 decks of
       five on seeds 17 to 56 at tt (2026-12-25), four or five copies gave
       the same trip in 32 comp2 decks and 23 comp1 decks. The predict
       step's five-copy runs of db87b6f, run again on 2026-12-25, pooled
       trips with an excess kurtosis of 2.67 (comp1) and 3.46 (comp2), both
       types on, and a comp2 mean of -4.69 mV against -2.83 mV from one-copy
       decks.
     - high
     - Offset decks of a kit whose comparators have hysteresis take one
       copy, and the offset runs refuse another size there. Each copy's sweep
       must cross 0 V exactly once, counted in the deck; a run with a copy
       that crosses twice or never fails and names the deck's folder, which
       holds its seed. Every sigma pair of both kits was measured again from
       one-copy decks: all twelve meet 1.3 with intervals inside it, and
       comp2's NMOS term on SG13G2 reads 1.85 mV predicted against 1.98 mV
       (1.07, 1.00 to 1.19), so ``predict:sg13g2:comp2_sigma_nmos`` is gone.
     - ``tests/test_offsets.py`` (a committed five-copy log that fails, a
       one-copy log that passes, stand-in outputs that cross once, twice and
       never); ``reports/offset_sky130.txt`` and
       ``reports/offset_sg13g2.txt`` from ``make offsets`` on 2026-12-25.
   * - 58
     - comp2's supply current grows with the input peak. In the block at
       open load (6 cycles, 0 V sources in every comp2 terminal, 2026-12-25)
       comp2 drew 109 nA against comp1's 39.5 nA at SKY130 tt and 1.58 V
       (113 and 39.5 nA at 5 us steps), and 200.5 against 49.1 nA at SG13G2
       ff_hot and 0.88 V. All of the excess ran from VDDC through MPG, MPO3
       and MNO3 into VOUTN, inside the negative conduction window, where GN
       crossed 0 V 184 times (SKY130) and 216 times (SG13G2) in one window,
       with spikes to 50 uA each time W2 passed the driver's middle. On
       SG13G2 W1 stayed between -0.9 and -1.15 V while W2 and GN flipped, so
       the hysteresis finger, switched by W1, never left the mirror. comp1's
       gate crossed as often, but its driver lifts GP from VOUTP and pulls it
       down to VSSQ, so none of it reaches VDDC. The excess grows with the
       driver's span, VDDC - VOUTN, about twice the peak. The sizing step's
       five units describe the bias branches with the switch at rest, and the
       predict step drove one ramp with an ideal IN and no loop.
     - high
     - Both kits: comp2's pull-up MPO3 is 1.2/10 where it was 4/0.5, which
       holds the driver's crowbar to about a microamp; with an ideal IN at
       the largest input comp2 then drew 61.5 nA at ff_hot over the cycle
       (59.7 nA predicted) where the 4/0.5 device drew 74.7 nA, bouncing 14
       times at its turn-on edge with up to 36 uA for about 12 us. SG13G2:
       GN switches comp2's finger (MPH) and GP comp1's (MNH), so the
       hysteresis engages once the switch's gate has moved; at 1 us comp2
       then drew 26.0 and 48.5 nA against comp1's 26.1 and 49.0 nA (tt at
       0.7 V, ff_hot at 0.88 V, open load) with no crossing in the last
       cycle, and 50.3 against 50.0 nA at 22 uA. A source of 4 or 20 bias
       units in series with the pull-up made ngspice stop 8 of 12 SG13G2
       runs, so SG13G2 has none; a 1.2/2 pull-up stopped one of 13 (ff_hot at
       0.88 V from the study's rails, at 0.217 s), a run that the 4/0.5 and
       1.2/10 devices took to its end. SKY130: MPS, the PMOS bias source at
       a quarter of its length, between VDDC and MPG bounds the pull-up to
       about four units; the chatter of entry 50 stays, at no cost to VDDC.
       A 1.2/2 pull-up without MPS left comp2 26% and 29% above comp1 at
       1.58 V at tt and ss_cold. A unit-finger hysteresis on SKY130 was
       tried and not kept: with the 4/0.5 driver and no limit it let W2 rest
       at mid-rail for 0.33 ms at ff_hot and 1.58 V (397 nA). The fail-safe
       devices are unchanged, and MPS and MPO3 pass current only while GN
       rises. Costs: on SKY130 at ss_cold and 0.55 V from 0 V the outputs
       end 24 cycles at 0.503 V against 0.615 V, still rising 43 mV a
       cycle; comp1's driver keeps its crowbar, which draws on VOUTP and
       VSSQ (GP crossed 12 to 38 times a cycle on SG13G2 at 0.88 V and
       ff_hot). In ``make cellsupply KIT=sg13g2`` ngspice stopped the run at
       tt and 0.55 V at 0.216 s, a deck that 0.5 us steps and the comp2 of
       before the repair took to its end (``miss:sg13g2:cellsupply``).
       ``make block KIT=sg13g2`` was not run again; its 0.7 V runs were.
     - ``make cellsupply`` (``reports/cellsupply_KIT.txt``, every corner
       from 0.4 V to the largest input, ``tests/test_cellsupply.py``); the
       predict step's ``comp2_supply_largest`` pairs from one cycle at the
       largest input; the 24 fail-safe cases in ``tests/test_comp1_sim.py``;
       ``make block`` on 2026-12-25.
   * - 59
     - SG13G2 step method. The Rectifier sizer architecture (section
       Benches) asks for about 4 s of CPU a cycle, and the kit's 1 us bound takes 85 to 109 s a cycle in ``make block
       KIT=sg13g2``. At the bench's own 200 us step ngspice stops all six
       preset runs of ``make block`` (0.7 V, open load and 22 uA, three
       corners) 26 ms to 98 ms in, at the comparators' first flips. With
       both comparators taken out the same runs end at 0.21 to 0.23 s a
       cycle, and with the quadrupler replaced by sources at the pumps
       bench's rails 5 of 6 end at 0.9 to 1.5 s a cycle, so a method that
       ended every run near that step would meet the target. A comparator
       with its switch on fixed rails and an ideal bias ran to its end in
       42 scratch runs (either comparator, three corners, 0 to 22 uA,
       outputs 20 and 100 mV short, 0.7 and 0.88 V peak); adding the keep-off path,
       switch_p held off, the clamp and the flying capacitors on floating
       nodes gives a deck that stops at 0.098 s and ends at 1 us.
     - high
     - Three attempts, none kept, each on the six preset runs at 200 us
       (``make stepstudy KIT=sg13g2``, 2026-12-25). (1) ngspice options:
       the gear method, trtol of 1, both, Sparse 1.3 in place of KLU and
       an itl4 of 100 ended 0 of 30 runs, with stops from 26 ms to 0.48 s;
       an xmu of 0.3 in a scratch run ended 0 of 6. (2) A step bound held
       only while either comparator's input difference lies within -5 to
       15 mV: a sine whose amplitude that window sets, on a 1 nF capacitor,
       meant to hold the step by its truncation error, ended 1 of 12 (ss_cold
       open load at 51.37 kHz, 5.4 s a cycle); ngspice kept 200 us steps
       while it ran, since the sampled sine aliases. An XSPICE triangle at
       2.5 kHz outside the window and 250 kHz inside, whose corners are
       breakpoints, ended 0 of 6: each stopped at 25 to 26 ms, as the
       window opened, with trouble at comp2's or VOUTP's 0 V source, as
       the DAC pacer's edges stopped SKY130; a 2 us bound on every step, in
       a scratch run of the same six, ended all six at 44 to 52 s a cycle,
       which points at the breakpoints or the pacer's sudden onset, not
       at the length of the steps. (3) 1 pF from the bench on
       the comparators' high-impedance nodes (D2, W1, W2 or the switch
       gates of both, or all eight), a stand-in for node capacitance in
       the cells: 0 of 30 ended. The best stays the 1 us bound, under which
       every run of ``make block`` ends. SG13G2's block rows, pause rows
       and spec faults stayed in ``signoff/pending`` as not built (entry
       52), and no bench took a method, until the limited model of entry 66
       replaced the bound.
     - ``make stepstudy KIT=sg13g2`` on 2026-12-25, removed with entry 66,
       whose variants all assumed the kit's model (its figures stay here);
       ``tests/test_sg13g2_stop.py`` on the committed stop deck
       ``tests/cases/sg13g2_stop.sp``.
   * - 60
     - Which model signoff loads (the shared design review's fifth round).
       signoff's start-up file for a deck bench loads the kit's four compiled
       models before any that the configuration adds, and ngspice takes the
       first library that defines PSP103VA without a warning. The stop deck
       at 200 us stopped at 0.0977 s under the kit's file alone, with the
       copy appended after it and under signoff's form with the copy added;
       it ended only with the copy alone or loaded first. Deck benches for
       open_load, loaded, startup and the spec faults would therefore run on
       the kit's model and stop.
     - high
     - Every SG13G2 bench that holds a comparator is a command bench that
       writes the project's start-up file (the kit's, with the copy in place
       of ``psp103.osdi`` and a marker echoed) into its run folder, and
       fails when its log lacks the marker. The copy is never added through
       the configuration's OSDI list. The SG13G2 pause bench in
       ``signoff/rectifier_sg13g2.toml`` is such a bench; the block benches
       are not built yet (``rectifier_sg13g2:spec:*``).
     - ``tests/test_sg13g2_stop.py`` (the kit's model stops the stop deck,
       the project's start-up file ends it, signoff's form with the copy
       appended stops it); ``tests/test_limiting.py`` (a log without the
       marker fails); the pause bench in ``.ci/run``.
   * - 61
     - Reverse charge at the 200 us step (the shared design review's fifth
       round). The comparators' delays, 138 to 241 us predicted, are about
       one step. The loaded block on the copy with itl4 at 200 gave a
       reverse charge of 0.21%, 0.067% and 0.011% at 200, 20 and 5 us at
       tt, and 0.0024%, 0.023% and 0.24% at ff_hot, so the figure does not
       converge with the step while the row is met by a factor of ten.
     - medium
     - None yet: the loaded bench that measures reverse charge is not
       built. Its measured cycle is to run at a step bound halved until
       reverse_pct and the gate-crossing count settle, on both kits.
     - ``rectifier_sg13g2:spec:reverse_charge`` and
       ``rectifier_sky130:spec:reverse_charge`` in ``signoff/pending``.
   * - 62
     - Early stops hidden by itl4 (the shared design review's fifth round).
       Which deck stopped moved with every small change of the limiter or
       the bench, every stop fell 10 to 14 ns after the start at
       vflyn#branch while the hold switches were closed, and only the
       setting with itl4 at 200 ended all 61 runs of the corpus that chose
       it. At one stop in 61, the SG13G2 transients of one CI run would stop
       about two runs in five.
     - medium
     - The cause was found before any option was adopted (entry 66), and
       the chosen copy adds no option. The review's 21 further runs at
       other peaks, loads and phases, kept apart from the corpus, were not
       made in this release, and the corpus runs are rendered by the project's
       benches, not by signoff; only the pause bench runs as signoff runs
       it, in CI.
     - ``reports/corpus_sg13g2.txt`` (``make corpus KIT=sg13g2``); the
       pause bench in ``.ci/run``.
   * - 63
     - A stale baseline (the shared design review's fifth round). The six
       preset runs on the kit's model at the 1 us bound take about 80 CPU
       minutes, more than SG13G2's whole CI share, and a committed report
       without the build's hash would hold the copy to figures of other
       sizes.
     - medium
     - The six-run comparison is made once at a named commit, and again
       only when the limiter or the simulator options change; its report
       names the commit and the copy's digest. The standing check in CI is
       the DC comparison of the copy with the kit's compiled model.
     - ``make modelcheck KIT=sg13g2`` (``reports/modelcheck_sg13g2.txt``,
       ``tests/test_modelcheck.py``); ``tests/test_modelcompare.py``.
   * - 64
     - The tables and the kit's start-up file (the shared design review's
       fifth round). The specification runs the SG13G2 tables with the
       kit's .spiceinit. comp1's and comp2's trips were the same with both
       models at tt, nominal and with six mismatch seeds.
     - low
     - The tables, the offset runs and every DC run keep the kit's own
       .spiceinit; only transients load the copy. The offset report's hash
       covers every compiled model that its runs load.
     - ``tests/test_limiting.py`` (the tables' and the pumps bench's run
       folders hold the kit's and the transient start-up file);
       ``tests/test_offsets.py``.
   * - 66
     - SG13G2's PSP 103 has no Newton limiting. The kit's Verilog-A source
       never calls ``$limit``, so ngspice's OSDI load evaluates it at the raw
       Newton iterate (entries 48 and 49), and every SG13G2 bench with a
       comparator needed the 1 us bound, 85 to 109 s of CPU a cycle.
       A first copy limited with limitlog at 0.5 V on its five terminal
       reads ended 59 of the 61 runs of the corpus; both stops came within
       the first 20 ns (at 10.4 and 17.1 ns) with trouble at
       vflyn#branch, while the hold switches were closed. On the stopped
       cell-supply deck (ff_hot, 0.55 V) the cause is the first transient
       point: there ngspice's OSDI load (read in ngspice's source) keeps the
       charges of that evaluation as those at time 0, and the limiter's
       previous value comes from the state vector, not from the operating
       point, so the copy is evaluated at limited voltages and the next
       step sees a charge kick that the circuit never had (comp2's W1 from
       -0.710 to -0.687 V and D1 from 0.401 to 0.384 V in 1 ns, -254 nA
       through the flying node's source, where the kit's model moved
       nothing).
     - high
     - The build copies the kit's source, limits the five reads with
       limitlog at 0.5 V and keeps them raw at the first transient point
       (``analysis("ic")``), which gives the kit's model's first step
       (1.4069e-10 A against 1.4070e-10 A through the same source), and
       compiles it with OpenVAF. Of three candidates on the same 61 runs
       (the block, cell-supply and pause runs, eight crossings, three fault
       copies at two loads and three corners): limitlog alone ended 59,
       limitlog with itl4 at 200 ended 61 and the built copy ended 61, with
       no option added. Every SG13G2 transient loads it through the
       project's start-up file (entry 60), and the tables and DC runs keep
       the kit's (entry 64). The 1 us bound is gone; the predict step's
       trip-point ramp keeps a step of a 2000th of its length for its
       resolution.
     - ``make corpus KIT=sg13g2`` (``reports/corpus_sg13g2.txt``,
       ``tests/test_corpus.py``); ``tests/test_modelcompare.py`` (DC sweeps
       of the three devices within 1e-3 above 1 pA, in CI);
       ``tests/test_sg13g2_stop.py``; ``make modelcheck KIT=sg13g2``
       (``reports/modelcheck_sg13g2.txt``); ``tests/test_limiting.py``; the
       reruns of ``make block``, ``make cellsupply``, ``make pause``,
       ``make rating``, ``make offsets`` and ``make predict`` on SG13G2 on
       2026-12-25.
   * - 67
     - The cell-supply figures read only the VDDC pins. SKY130 comp1's
       chattering driver also draws from VOUTP into VSSQ.
     - low
     - The documents hold the 200 nA bound to the VDDC pins. No requirement
       is missed.
     - None: no bench reads comp1's VOUTP pin.
