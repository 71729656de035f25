Supply study
============

The comparators run from the passive quadrupler, two Greinacher pumps whose flying
capacitors hang from IN and whose storage capacitors sit on VDDQ and VSSQ. Each pump
gives 2 Vpk less the drops of its two diodes at the pump's peak current, and the diodes
of the positive pump sit far above the substrate, so body bias can cut VDDQ well below
the 2 (Vpk - Vd) that the first cells assumed. The sizing step therefore studies, on
each kit and before any comparator is sized, the ways of powering the comparators, sizes
the quadrupler for the chosen way, and writes the rails that every later bench reads.

You run it with ``make sizes`` (the study and the quadrupler), ``make pumps`` (the
pumps bench) and ``make predict`` (predicted drops against the bench), with ``KIT=sky130``
or ``KIT=sg13g2``. The sizes step needs the device tables (``make tables``).

How a way is judged
-------------------

A way is a pump diode with its body connection, together with the comparator input stage
that goes with it. For each way the study reads every figure from the device tables at
the corner and at the body bias that each device really has:

* The pump current. 200 nA (the supply-current row) is delivered in about a tenth of each
  8 Hz cycle, so a conducting diode carries 2 uA, plus the leakage of the pump's two
  reversed diodes, read at half their largest reverse voltage.
* The rails. VDDQ is 2 Vpk less the drops of D1 (GND to FLYP) and D2 (FLYP to VDDQ), and
  VSSQ is minus 2 Vpk plus the drops of D3 (FLYN to GND) and D4 (VSSQ to FLYN). Each drop
  is the diode-connected VGS at the pump current and at the diode's body bias while it
  conducts, which depends on the rails, so the rails are found by iteration.
* The diode window. The largest reverse leakage of the four diodes at VGS = 0 and their
  largest reverse voltage at ff_hot may cost at most 5% of the loaded bench's power
  (22 uA at the loaded-output row's 1.1 V), which allows 432 nA a diode at 0.7 V peak.
  Diode sizes in fingers of 10 um, from 10 um to 400 um wide and over every length of the
  table, are inside the window when they meet that limit and leave both comparators
  headroom at ss_cold. Of these the study takes the size with the most headroom.
* The headroom of each comparator at 0.7 V and 0.4 V peak at every corner: the margin
  of comp1's input stage below VDDQ at a common mode of +Vpk, and of comp2's PMOS pair
  and diode loads above VSSQ at -Vpk, every device keeping 100 mV of drain-source margin.
  The native common-gate stage of the first comp1 needs the native diode's VGS plus 100 mV
  above the common mode. A thick-oxide NMOS pair folded into PMOS common-gate devices
  needs only 200 mV less its VGS, because its sources sit a VGS below the inputs. This
  is the study's first-order model; the sizing of comp1 then checks the margin of each
  of its devices on the chosen rails and stops when one is short.
* The largest voltage across two terminals of any pump diode over a cycle, body
  included, and the span VDDQ - VSSQ across the input stages, at 0.7 V peak.

Two rules reject a way: its headroom does not close at 0.7 V at every corner, or a
terminal voltage exceeds the kit's rating of that device at 0.7 V peak at any corner. The
rating below is applied to every pair of a device's terminals, body included, which is
the gate oxide's limit and errs on the safe side for the junctions. A
way whose diode window is empty is rejected too, since no quadrupler can be sized for it.

Among the passing ways the study takes one without an isolated well first, because an
isolated well costs area and needs a layout that signoff's LVS accepts. It then takes the
way with the widest span at 0.4 V peak at its worst corner, because the rules already
hold every passing way at 0.7 V and the block must also start at 400 mV. When no way
passes, the way with the most headroom at 0.7 V is carried on and the rows that it
misses stay in ``signoff/pending``.

A diode in its own well (a PMOS in an n-well, or an NMOS in an isolated p-well) has its
body on its gate and drain. Tied to the source instead, the well would forward-bias the
drain junction by the whole reverse voltage as soon as the diode blocks. On the gate the
body forward-biases the source junction by one drop while the diode conducts, which
lowers the threshold, so the tables carry VSB down to -0.4 V for these devices.

The ratings are the largest voltage across any two terminals:

.. list-table::
   :header-rows: 1

   * - Device
     - Rating
     - Source
   * - nfet_05v0_nvt, nfet_g5v0d10v5, pfet_g5v0d10v5
     - 5.5 V
     - SkyWater SKY130 PDK documentation, section Device Details (operating voltages
       where the SPICE models are valid)
   * - nfet_01v8_lvt, pfet_01v8_lvt
     - 1.95 V
     - as above
   * - sg13_lv_nmos, sg13_lv_pmos
     - 1.65 V
     - SG13G2 Process Specification, sections 2.1 and 2.2 (VGS up to 1.65 V)
   * - sg13_hv_nmos, sg13_hv_pmos
     - 3.3 V
     - SG13G2 Process Specification, sections 2.4 and 2.5 (VGS up to 3.3 V)

The ways on SKY130
------------------

Figures from ``make sizes`` on 2026-12-23 at 0.7 V peak unless a column says otherwise.
Headroom is the least over comp1 and comp2 and over the three corners. ``make sizes``
prints every way's rails, headroom and largest terminal voltage at each corner and at
both peaks, and keeps them in ``build/KIT/sizes.json``.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 12 14 10 20

   * - Way
     - Diodes (W/L um)
     - Least headroom
     - Largest terminal voltage (rating)
     - Leakage at ff_hot (limit 432 nA)
     - Span at 0.4 V, worst corner
     - Verdict
   * - substrate natives, native common-gate stage
     - 10/20
     - -650 mV
     - 1.70 V (5.5 V)
     - 30 nA
     - 0.10 V
     - fails: comp1 headroom, empty window
   * - substrate natives, folded NMOS pair
     - 100/20
     - 179 mV
     - 2.03 V (5.5 V)
     - 303 nA
     - 0.51 V
     - passes, chosen
   * - nfet_01v8_lvt in an isolated p-well, native common-gate stage
     - 10/8
     - -618 mV
     - 1.01 V (1.95 V)
     - below 1 nA
     - 0 V
     - fails: comp1 headroom, empty window
   * - nfet_01v8_lvt in an isolated p-well, folded NMOS pair
     - 400/2
     - 360 mV
     - 1.20 V (1.95 V)
     - 4 nA
     - 0.34 V
     - passes, needs an isolated well
   * - pfet_g5v0d10v5 in own n-wells, folded NMOS pair
     - 10/20
     - -410 mV
     - 1.44 V (5.5 V)
     - below 1 nA
     - 0 V
     - fails: both comparators' headroom, empty window
   * - pfet_01v8_lvt in own n-wells, folded NMOS pair
     - 400/1
     - 247 mV
     - 1.25 V (1.95 V)
     - 391 nA
     - 0.11 V
     - passes

The substrate natives are chosen. With the folded NMOS input pair they pass both rules
without an isolated well, and at 400 mV and ss_cold they give a span of 0.51 V, where
the low-threshold PMOS give 0.11 V. Their positive pump carries the body bias that the
architecture foresaw (VSB of about 1.5 V on D2), so VDDQ sits between 0.59 V and
0.77 V, about at the input peak, and only an input stage whose sources sit a VGS below its
inputs works there. The native common-gate stage of the first comp1 does not: it needs about 1.1 V.

The ways on SG13G2
------------------

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 12 14 10 20

   * - Way
     - Diodes (W/L um)
     - Least headroom
     - Largest terminal voltage (rating)
     - Leakage at ff_hot (limit 432 nA)
     - Span at 0.4 V, worst corner
     - Verdict
   * - sg13_lv_nmos on the substrate, folded NMOS pair
     - 50/10
     - 149 mV
     - 2.16 V (1.65 V)
     - 236 nA
     - 0.54 V
     - fails: D1's source to body exceeds the rating
   * - sg13_hv_pmos in own n-wells, folded NMOS pair
     - 10/10
     - -723 mV
     - 0.90 V (3.3 V)
     - below 1 nA
     - 0 V
     - fails: both comparators' headroom, empty window
   * - sg13_hv_nmos on the substrate, source followers before the folded pair
     - 10/10
     - -689 mV
     - 0.85 V (3.3 V)
     - below 1 nA
     - 0 V
     - fails: both comparators' headroom, empty window
   * - sg13_lv_pmos in own n-wells, folded NMOS pair
     - 400/0.3
     - 158 mV
     - 1.28 V (1.65 V)
     - 152 nA
     - 0.49 V
     - passes, chosen

The sg13_lv_pmos diodes are the only way that passes. The hv diodes drop 0.6 V to 1.1 V
each, so neither the hv PMOS pumps nor source followers behind hv NMOS pumps leave the
comparators any room, and lv NMOS diodes on the substrate put 2.2 V between D1's source
and its body.
Each lv PMOS diode sits in its own n-well on its cathode, so no diode sees more than
about twice the input peak, and the n-wells block against the substrate on VSSQ.

The negative pump
-----------------

While motion pauses, the pumps rest and their diodes sit at VGS = 0. The positive pump's
natives have their sources far above the substrate and leak little, but D4's source is
VSSQ, so it has no body bias, and the negative pump's leakage runs from GND into VSSQ and,
through the keep-off path, out of VOUTN for as long as the pause lasts. With the chosen
100/20 natives this was 246 nA at ff_hot, more than the pause bench allows (design review
entry 27). D4 also has no body bias while it conducts, so the negative pump has drop to
spare. After the choice of way, the study therefore narrows the negative pump's two
diodes, at the chosen length, to the narrowest width that still closes both comparators'
headroom at 0.7 V and leaves the reference the span that it needs at every corner
(``supply.narrow_negative_pump``). The quadrupler's netlist takes these sizes for MD3 and
MD4.

.. list-table::
   :header-rows: 1

   * - Kit
     - Positive pump (D1, D2)
     - Negative pump (D3, D4)
     - Span at 0.4 V peak, worst corner, equal widths / narrowed
   * - SKY130
     - nfet_05v0_nvt 100/20 in 10 fingers
     - nfet_05v0_nvt 10/20
     - 0.51 V / 0.33 V (ss_cold)
   * - SG13G2
     - sg13_lv_pmos 400/0.3 in 40 fingers
     - sg13_lv_pmos 20/0.3 in 2 fingers
     - 0.49 V / 0.34 V (ss_cold)

The start at 400 mV, open on both kits, moves further off. On SKY130 VDDQ rises at the
same time, because D2's body bias falls with VSSQ.

Rails
-----

The pumps bench (``benches/pumps.sp``) runs the quadrupler netlist behind the coil model,
a sine EMF behind 98 ohm at 0.7 V and 0.4 V peak, with 2.2 uF flying and storage
capacitors and a 200 nA load from VDDQ to VSSQ. It starts every node at the study's
predicted rails, each flying capacitor charged to the peak less its clamp drop, and runs
24 cycles. The figures are the means over the last cycle, whose change is below 2 mV on
every rail. This table from ``make pumps`` on 2026-12-24 is the one that the offset and
pause benches and ``make transient`` read from ``build/KIT/sizes.json``.

.. list-table::
   :header-rows: 1

   * - Kit, corner
     - VDDQ at 0.7 V, bench (study)
     - VSSQ at 0.7 V, bench (study)
     - VDDQ at 0.4 V, bench (study)
     - VSSQ at 0.4 V, bench (study)
   * - SKY130 tt
     - 0.710 V (0.731 V)
     - -0.701 V (-0.621 V)
     - 0.354 V (0.350 V)
     - -0.231 V (-0.120 V)
   * - SKY130 ss_cold
     - 0.631 V (0.656 V)
     - -0.632 V (-0.555 V)
     - 0.279 V (0.274 V)
     - -0.160 V (-0.057 V)
   * - SKY130 ff_hot
     - 0.809 V (0.818 V)
     - -0.764 V (-0.647 V)
     - 0.435 V (0.359 V)
     - -0.298 V (-0.144 V)
   * - SG13G2 tt
     - 0.999 V (1.013 V)
     - -0.829 V (-0.842 V)
     - 0.415 V (0.413 V)
     - -0.246 V (-0.242 V)
   * - SG13G2 ss_cold
     - 0.827 V (0.844 V)
     - -0.683 V (-0.699 V)
     - 0.240 V (0.244 V)
     - -0.098 V (-0.099 V)
   * - SG13G2 ff_hot
     - 1.172 V (1.160 V)
     - -1.004 V (-1.010 V)
     - 0.593 V (0.561 V)
     - -0.424 V (-0.410 V)

The ripple is 8 mV to 11 mV at tt and ss_cold, close to the 10.2 mV that 200 nA takes
from 2.2 uF over the nine tenths of a cycle in which a pump is off, and up to 16 mV at
ff_hot, where the reversed diodes leak. ``make predict`` compares each pump's mean drop
with the bench's, at 0.7 V peak. No pair misses by more than 1.3, so no ``predict:`` row
is open for the pumps. The study reads the narrowed negative pump's rail at 0.4 V peak
about 0.1 V short of the bench on SKY130; no pair is kept at 0.4 V.

What the rails mean for the rest of the block
---------------------------------------------

* The first comp1 had no trip point on the first rails of this study: at tt, with VDDC
  0.653 V, its output stayed at VSSC and held switch_p on over the whole offset sweep,
  after extraction too. Its input stage is now the folded NMOS pair that the study
  assumes, and it meets the offset row on these rails (README, Results).
* The reference needs 1.08 V to 1.20 V of span at 0.7 V peak; the narrowest, ss_cold's
  1.26 V on the bench, leaves it 65 mV.
* At 0.4 V peak comp2's PMOS pair with a thick-oxide tail lacks headroom on every way
  at ss_cold, so the startup row stays open until comp2 is sized for the start.
* No isolated well is chosen on either kit, so no device in one is laid out yet.
* The SG13G2 lv PMOS diodes reach their 1.65 V rating at about 0.9 V peak. The clamp
  must hold each rail, not only the span, below that at 1.58 V peak.

CPU time
--------

On this machine on 2026-12-23, the study takes about 23 s of CPU a kit (``make sizes``,
one process). On 2026-12-24 the pumps bench of 24 cycles took 15.8 s on SKY130 and
12.9 s on SG13G2 (three corners at once).
