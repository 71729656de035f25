Design review
=============

The review of the Rectifier sizer architecture, before any design work, worked
concrete cases from its device table and weak-inversion relations. A second
reading of the architecture and the specification added cases 12 and 13,
building comp1 added case 14, and building the device tables added case 21
(numbers 15 to 20 are the architecture's second review round, not entered yet).
The numbers in the "failing case" column of entries 1 to 11 and 13 are hand
estimates, those of 12, 14 and 21 come from the named runs. No limit of the
specification was changed for any entry.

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
     - ``test_headroom_check_refuses_rails_too_low_for_the_stage`` (sizing
       raises). The study itself is open: ``todo:sg13g2:supply_study``.
   * - 2
     - SKY130, tt. A diode-connected 10/1 native at 10 nA sits in triode and
       moves Comp1's trip point by tens of millivolts.
     - high
     - Every diode-connected native holds VGS of at least 4 kT/q at ff_hot.
       comp1's 20/2 natives are sized to 1.5 times that at their real body
       bias (VSB of about 1.9 V).
     - ``test_native_diode_holds_4kt_at_ff_hot`` (hand calculation);
       ``test_native_diode_above_4kt_at_ff_hot`` (ngspice, 0.195 V against
       0.123 V); signoff row offset_comp1 after extraction.
   * - 3
     - 22 uA load. A late turn-off threshold on a low-ohm switch lets reverse
       current build after the crossing (about 2.6% at 10 ohm and 1 mV).
     - high
     - comp1 has a designed early turn-off (fold sink and a smaller input
       branch), 8.6 mV mean against a 3-sigma spread of 3.5 mV. switch_p is
       sized for about 400 ohm. ``reverse_charge_c`` keeps the equation.
     - ``test_reverse_charge_*`` (hand integration); ``make transient``
       prints the reverse charge of comp1 with switch_p. The row is open:
       ``rectifier_sky130:spec:reverse_charge``.
   * - 4
     - SKY130 native quadrupler diodes. A diode wide enough for 0.1 V at
       ss_cold leaks microamps at ff_hot and costs efficiency.
     - high
     - Sizing prints the diode window and stops when it is empty.
     - Not built: ``todo:sizing:quadrupler``.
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
     - Not built: ``todo:sky130:cell/clamp``, ``todo:sky130:rating``.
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
     - A matched sink from VOUTP to VSSC at 1.1 times the stage's current.
       comp1 draws 1.7 nA net from VOUTP at tt (1.5 to 2.1 nA over corners).
     - ``test_return_sink_discharges_voutp_at_every_corner`` (ngspice, with a
       hand value). The settled deviation is open:
       ``rectifier_sky130:spec:deviation``.
   * - 11
     - Tails biased from a flat reference voltage change about fourfold from
       27 C to 85 C, and slow output inverters draw crowbar current.
     - medium
     - Bias is a mirrored current (an IBIAS pin until the reference exists),
       and comp1's first two output stages are current-starved, drawing
       current only while the switch is on.
     - ``test_supply_current_against_prediction`` (40 nA at every corner).
       The row is open: ``rectifier_sky130:spec:supply_current``.
   * - 12
     - Motion pauses: the comparator rails decay, comp1 can no longer hold
       the switch gate high, and switch_p drains VOUTP back into the coil.
       VSSQ also rises above VOUTN.
     - high
     - None yet. The suggested turn-off path powered by the outputs belongs
       to the whole block, with a bench that stops and restarts the EMF.
     - ``tests/test_pause_probe.py`` (kept in as a listed miss):
       ``miss:sky130:pause_drain``.
   * - 13
     - SG13G2 supply study. sg13_lv_nmos diodes of the positive pump see
       about 2.4 V from their VDDQ terminal to their body on VSSQ at 0.7 V
       peak, far above a 1.2 V core device's rating, and the rating bench
       comes only after sign-off.
     - high
     - The supply study must reject any choice whose terminal voltages, body
       included, exceed the kit's rating at 0.7 V peak at any corner, and
       should consider isolated p-wells for lv diodes of the positive pump.
     - Not built: ``miss:sg13g2:supply_rating``, ``todo:sg13g2:supply_study``.
   * - 14
     - SKY130 comp1 as the architecture first drew it. The native common-gate stage's drain
       swings only between IN and VDDC (about 0.7 V to 1.2 V), which cannot
       turn on a thick-oxide PMOS whose threshold is about 0.9 V, so no plain
       inverter after it reaches the switch gate.
     - high
     - The input branch is folded through a PMOS common-gate device into a
       sink on VSSC, whose node swings rail to rail and drives three
       current-starved or plain stages to the switch gate.
     - ``test_switch_held_off_below_the_trip`` (ngspice at three corners);
       signoff row offset_comp1 after extraction (8.6 mV mean, 3-sigma
       5.1 mV to 12.1 mV over 30 samples).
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
