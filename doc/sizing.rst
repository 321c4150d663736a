.. ===========================================================================
.. sizing.rst    sizing search of the active diode
.. ===========================================================================

=========================================
rudrect-primitives: sizing search
=========================================

The sizes of the active diode come from a search over the rect bench. It
starts from the sizes that closed the three locked corners (*rudrect-
primitives: active MOS diode*, section 8) and scores each point by its least
margin over the four binding rows: PCE and VCE at 13.56 MHz, PCE at
27.12 MHz and reverse charge at 13.56 MHz. The margin is taken at the locked
corners less 1 point, at every crossing of the operating range less
0.3 point (*rudrect-primitives: crossings study*), and at every configured
mismatch sample of the three crossings of least margin, also less 0.3 point.
Sections 2 to 4 record the searches on the sizes of the first layouts, at
L of 0.45 um. Section 5 records the searches at the kit's rated lengths,
which made the present record, and section 6 the sizing of the power-on
reset. The result of a search is written as the
committed record by ``python3 -m rudrect.sizing --from-search``, and the
record names the command and commit that made it.


1. Method
=========

Each round runs the kept point at every condition and both frequencies, and
then tries every continuous variable up and down by the step (W of M1 to M5,
Rb2 and Rb5) and, where asked, every discrete choice. The kept point is
followed before its neighbours run, so that a neighbour is scored against
the margins of the point it surrounds. A neighbour reruns only the
conditions and frequencies where the kept point's margin lies within
2.5 points of its least margin, and keeps the kept point's margins
elsewhere. The best neighbour is kept if it improves the score, and the step
is halved otherwise. A moved-to point stands only once its own full run
beats the point it left. The number of bench runs is capped, each ngspice
run has one thread, and the mismatch runs use fixed seeds. A failed bench
run counts as the worst possible margin, and a search that scores no point
fails.

The searches of sections 2 to 4 used an earlier form of this objective, with
one mismatch sample (the worst of a sign-off run) at one crossing, no margin
kept at the crossings and discrete choices of L of 0.45 or 0.5 um on M1 and
M2 and on M3 and 0.45 or 0.6 um on M4 and M5. Since the search of section 5,
M1, M3, M4 and M5 may not go below the kit's rated lengths (0.5 um PMOS,
0.6 um NMOS), and the discrete choices are L of 0.5 or 0.55 um on M1, 0.45 or
0.5 um on M2, 0.5 or 0.6 um on M3, 0.6 or 0.7 um on M4 and M5, and rppd or
rhigh for each resistor.


2. Result
=========

The search below was run at commit 23c4ec4 by ``python3 -m
rudrect.study.search --crossings --discrete --values
build/signoff/fig_rect/spec/values.csv --step 0.15 --rounds 5 --limit 4000
--workers 7``, with sample 6 of the sign-off run at commit 9126cdc as the
worst mismatch sample. It took 3418 bench runs and about 80 minutes on
8 cores. Every evaluated point is listed in appendix A.1. The result moved only
M5, from 2.44 to 4.265 um, and raised the score from -0.79 to -0.62 points.
The record was written from it at commit 50b1ced, and replaced by the result
of the last stage (section 4) at commit b8bccb6.

That point kept at least 1 point in every binding row at the locked corners
on the schematic (least margin 1.32 points, reverse charge 3.68 % at
ff_cold) and after extraction. It missed five crossings on the schematic,
listed below from the crossings study at commit e23f62d.

.. list-table::
   :header-rows: 1
   :widths: 18 34 22 16

   * - Crossing
     - Condition
     - Figure
     - Row
   * - ss_hot_1v8
     - ss, 125 C, wcs, 1.8 V
     - VCE 81.34 %
     - at least 82 %
   * - sf_hot_1v8
     - sf, 125 C, wcs, 1.8 V
     - VCE 81.80 %
     - at least 82 %
   * - fs_cold_split
     - fs, -40 C, rhigh wcs, rppd bcs, 2.0 V
     - reverse 5.60 %
     - at most 5 %
   * - fs_hot
     - fs, 125 C, bcs, 2.0 V
     - PCE 74.64 %
     - at least 75 %
   * - fast_hot_1v8
     - ff, 125 C, bcs, 1.8 V
     - PCE 74.87 %
     - at least 75 %


3. Why the crossings stay open on the schematic
===============================================

The two worst crossings pull the sizes apart. VCE at ss_hot_1v8 wants more
gate overdrive on M1 (more bias through Rb2, a wider M1 or a smaller M2),
while reverse charge at fs_cold_split wants G1 clamped sooner after IN falls
below OUT. At fs_cold_split Rb5 is an rhigh resistor at its wcs sheet and at
-40 C, about 1.45 times nominal, so X falls slowly, while Rb2 is an rppd
resistor at its bcs sheet, about 0.89 times nominal, so the bias and the
overdrive are at their largest. Of the 101 points of appendix A.1, 53 have
their least margin at VCE of ss_hot_1v8 and 34 at reverse charge of
fs_cold_split, and the kept point of every round sits between the two. The
discrete moves lost more: Rb5 in rppd fell to -5.7 points (PCE at 27.12 MHz,
because its body capacitance slows X), Rb2 in rhigh to -2.7 points (PCE at
fs_hot), and the longer channels to -0.9 to -2.1 points. The hot PCE misses
follow from Rb5 at about 0.6 times nominal (rhigh bcs at 125 C), where M5 and
Rb5 draw the most bias.

Three attempts on the schematic were recorded, and a fourth on the
extracted layouts (section 4). Their best figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 36 14 40

   * - Attempt
     - Score
     - Run
   * - sizes closed at the locked corners, measured at the crossings
     - -0.79
     - crossings study of the record at commit 9126cdc, run at commit 6e8fa16
   * - coordinate search over the full objective with discrete choices
     - -0.62
     - section 2
   * - 16 points drawn around the search result, every variable scaled by a
       log-normal factor of 25 % spread, locked corners and crossings only
     - -1.62
     - ``python3 -m rudrect.study.search --crossings --values
       build/study/final_spec/values.csv --sample 16 --seed 2 --spread 0.25``
       at commit e23f62d, 576 bench runs
   * - the search on extracted layouts, scored on the extracted netlists
     - +0.007
     - section 4

The record of section 4 was measured at every crossing, without mismatch and
with each of the 8 configured mismatch samples, on three netlists: the
schematic (*rudrect-primitives: crossings study*), the extracted netlist of
the sign-off run (*rudrect-primitives: crossings study, extracted*), and the
same netlist with the kit's pre-layout device capacitance, pre_layout=1 on its
transistors (*rudrect-primitives: crossings study, extracted with pre-layout
caps*), in the versions of those reports committed at 2359721. All three
were run at commit 4b1f905, after ``signoff run signoff/rectifier.toml`` at
that commit, with the bench settling OUT to 1 mV. The reports now hold the
record of section 5. Every crossing that misses a row on any of the three is listed below
with its worst figure over the runs without and with mismatch, and the
sample that gave it in parentheses.

.. list-table::
   :header-rows: 1
   :widths: 20 20 16 16 16 12

   * - Crossing
     - Figure
     - Schematic
     - Extracted
     - Pre-layout caps
     - Row
   * - ss_hot_1v8
     - VCE, 13.56 MHz
     - 81.10 % (4)
     - 81.81 % (8)
     - 80.13 % (8)
     - at least 82 %
   * - sf_hot_1v8
     - VCE, 13.56 MHz
     - 81.55 % (4)
     - 82.22 % (8)
     - 80.80 % (8)
     - at least 82 %
   * - slow_cold_1v8
     - VCE, 13.56 MHz
     - 83.14 % (4)
     - 84.01 % (8)
     - 81.79 % (8)
     - at least 82 %
   * - fs_cold_split
     - reverse, 13.56 MHz
     - 5.52 % (6)
     - 4.83 % (7)
     - 5.89 % (7)
     - at most 5 %
   * - fs_hot
     - PCE, 13.56 MHz
     - 74.44 % (1)
     - 74.96 % (7)
     - 73.98 % (7)
     - at least 75 %
   * - fast_hot_1v8
     - PCE, 13.56 MHz
     - 74.65 % (1)
     - 75.20 % (8)
     - 74.21 % (8)
     - at least 75 %
   * - sf_hot
     - PCE, 13.56 MHz
     - 74.91 % (1)
     - 75.35 % (8)
     - 74.46 % (8)
     - at least 75 %
   * - ss_hot_bcs
     - PCE, 13.56 MHz
     - 75.09 % (1)
     - 75.63 % (2)
     - 74.54 % (2)
     - at least 75 %
   * - ss_hot_split
     - PCE, 13.56 MHz
     - 75.39 % (1)
     - 75.96 % (8)
     - 74.75 % (8)
     - at least 75 %

On the netlist that sign-off characterises two crossings miss with mismatch:
VCE at ss_hot_1v8 (82.01 % without mismatch, 81.81 % with sample 8) and PCE
at fs_hot (75.03 % without, 74.96 % with sample 7). Nine miss with the
pre-layout device capacitance, which the post-layout model drops and Magic's
extraction does not put back (*rudrect-primitives: active MOS diode*,
section 4). The bench settled OUT to 1 mV in these runs, about 0.06 point of
VCE at 1.8 V, so a margin below that is not resolved. The crossings stay
open in ``signoff/pending`` with these figures. Closing them with room to
spare may need a change of the reference circuit (for example a turn-off path
for X that does not rest on the temperature coefficient of rhigh), which goes
through the design review first.


4. Last stage on extracted layouts
==================================

Once the layouts existed, the search of section 1 was run again with every
point drawn by the block generators and extracted (``python3 -m
rudrect.study.extracted``). For each new size it writes the rectifier's GDS
and schematic netlist, runs ``signoff extract`` on a configuration that
includes the rectifier's limits and names those two files (about 7 s a
layout), and runs the rect bench on the netlist that it writes. A size is
extracted once, and a layout that does not extract counts as the worst
margin. The objective is that of section 1, with sample 3 of the sign-off run
at commit 72f73bc as the worst mismatch sample (reverse charge 3.34 % at
ff_cold). The record of section 2 scored -0.218 points after extraction
(reverse charge at fs_cold_split with the sample), against -0.62 on the
schematic.

The stage ran twice, both listed in appendices A.2 and A.3. The first run
(commit 40fbdde, 1626 bench runs on 40 extracted layouts, 50 minutes on
8 cores) started at the record with the step at which the search of section 2
ended, 7.5 %. Round 1 moved M2 up to 3.51 um (-0.009 points) and round 2 moved
M4 down to 2.085 um (+0.007 points, VCE at ss_hot_1v8). Round 3 moved M2 back
to 3.265 um on a score of +0.093 points that was taken partly from the
margins of the point before: the mismatch sample ran at that point's worst
crossing, ss_hot_1v8, while the new point's worst crossing is fs_cold_split.
The second run (commit 058f23b, 626 bench runs on 15 layouts, 20 minutes)
started at that point, scored it -0.175 points in full, and moved back to
M2 of 3.51 um and M4 of 2.085 um, whose full run gives +0.007 points. That
point is the record. The search now reruns a round whose worst crossing
moved, and goes back when a moved-to point scores worse in its own full run
(commit 68da4cd, with tests); the two runs above were made before that
change, and the kept point is the best full run in their logs.

The record differs from the point of section 2 only in M2 (3.265 to 3.51 um)
and M4 (2.24 to 2.085 um). On the extracted netlist its least margin is
+0.007 points over the locked corners less 1 point, every crossing and the
worst sample at its worst crossing, and +1.97 points at the locked corners
as the specification states them (VCE at ss_hot). The active diode's
bounding box grew from 1016.8 to 1027.1 um2.

The extracted netlist gives every transistor the kit's post-layout device
capacitance (pre_layout=0), which lies below the pre-layout figure that the
schematic uses. The figures of this stage are therefore about one point
kinder than the same layout with the kit's pre-layout device capacitance
(*rudrect-primitives: active MOS diode*, section 4), and a margin of
0.007 points does not cover that difference.

5. Search at the kit's rated lengths
===================================

The kit rates the hv gate at 3.3 V for L of at least 0.5 um (PMOS) and
0.6 um (NMOS). The gates of M1, M3, M4 and M5 see the full swing, so the
record of section 4, at 0.45 um, was moved to those lengths and searched
again with the objective of section 1: the locked corners less 1 point,
every crossing less 0.3 point, and every configured mismatch sample at the
three crossings of least margin, less 0.3 point. A binding row counts as met
only where it holds on the extracted netlist as signed off and on the same
netlist with the kit's pre-layout device capacitance, which the extraction
drops (*rudrect-primitives: active MOS diode*, section 4).

Running both extracted netlists for every point would cost about four times
a schematic run, so the searches ran each point on the schematic with the
wiring capacitance of the sign-off's extracted netlist added between its
nets (``--wired``, netlist of the sign-off run at commit 4b1f905, 7.5 fF in
all on G1). The schematic keeps the kit's pre-layout device capacitance, so
this stands in for the pre-layout side. On the record it gives 75.49 % PCE at
ss_hot (attempt 2 below), against 75.31 % on the extracted netlist with
pre-layout caps and 76.94 % as signed off, so it lies about 0.2 point on the
kind side of the pre-layout netlist.

The attempts are listed below. Every point of the first two is in
appendix B and every point of the third in appendix C.

.. list-table::
   :header-rows: 1
   :widths: 16 44 18 22

   * - Attempt
     - Search
     - Score on the stand-in
     - Result
   * - 1
     - full objective from the record of section 4 at the rated lengths,
       step 15 %, 6 rounds, 4040 bench runs, commit 17e2b3c
     - -3.883 at start (VCE at ss_hot_1v8, sample 4), -2.195 at the end
       (PCE at fs_hot, sample 1)
     - Rb2 down to 117 kOhm, M1 up to 27.63 um, M4 and M5 narrower; PCE
       at ss_hot 74.96 % with pre-layout caps (``make prelayout`` at commit
       b40c07a), so the locked row missed on that netlist
   * - 2
     - the locked corners alone from the point of attempt 1, step 10 %,
       5 rounds, 252 bench runs, commit b40c07a
     - +0.140 at start, +0.489 at the end (PCE at ss_hot)
     - Rb2 up to 129 kOhm, Rb5 up to 638 kOhm, M3 down to 0.975 um, M5 up
       to 4.08 um; the record, commit 1d44f2e
   * - 3
     - full objective with the discrete choices from the record, step 10 %,
       1 round, 1188 bench runs, commit 55043d1
     - -2.659 at start (VCE at ss_hot_1v8, sample 3), -2.615 at the end
       (reverse charge at fs_cold_split, sample 5)
     - W4 up by 10 %; the record was left as it is (below)

The record of attempt 2 ends in SIGNOFF PASS at commit 1d44f2e, four faults
caught. At the locked corners its least margin is 1.60 points as signed off
(reverse charge 3.40 % at ff_cold, sample 1) and 0.31 point with pre-layout
caps (PCE 75.31 % at ss_hot), so the 1 point kept at the locked corners holds
only on the first. At the crossings, with every sample, two crossings miss on the extracted netlist as signed off (VCE 81.72 % at
ss_hot_1v8 with sample 7, reverse charge 5.81 % at fs_cold_split with
sample 1) and eleven with pre-layout caps, worst VCE 79.69 % at ss_hot_1v8,
reverse charge 7.12 % at fs_cold_split and PCE 73.77 % at fs_hot
(*rudrect-primitives: crossings study, extracted* and *extracted with
pre-layout caps*, both at commit 1d44f2e, with the bench settling OUT to
0.1 mV). Eight miss on the schematic (*rudrect-primitives: crossings
study*). The record of section 4 missed two, nine and six (section 3).

Attempt 1 started from the sizes of section 4 at the rated lengths, where VCE
at ss_hot_1v8 with sample 4 was 78.42 % on the stand-in, against 81.10 % for
the same sizes at 0.45 um on the schematic without wiring and 80.13 % on the
extracted netlist with pre-layout caps (section 3). The rated lengths alone
therefore cost about 1.7 points of VCE there. M1 drops more while it
conducts at 0.5 um, and M4 at 0.6 um sinks less of the Rb2 current in the
turn-on window. The search won back 1.7 points with more
bias current and a wider M1, and those moves cost PCE at ss_hot through the
bias loss, which attempt 2 had to give back. VCE at low input on slow, hot
corners and reverse charge on fast, cold corners pull Rb2 and Rb5 in
opposite directions, and no size of this circuit found so far holds both
with 0.3 point to spare.

A third attempt searched the discrete choices and every size together from
the record, with a step of 10 %, by ``python3 -m rudrect.study.search
--crossings --discrete --wired build/study/wiring_55043d1.spice --rounds 1
--step 0.1 --limit 4200 --workers 3`` at commit 55043d1, whose record is
the present one, on the wiring of the sign-off at that commit. It took 1188
bench runs. It scored the record -2.659 in its round 0 (VCE at ss_hot_1v8
with sample 3), and the best neighbour of its round 1 was W4 up by 10 %, at
-2.615 (reverse charge at fs_cold_split with sample 5), which its own full
run confirmed. No move of 10 % raised the score by more than 0.05 point,
and the least margin swapped between VCE at ss_hot_1v8 and reverse charge at
fs_cold_split from one neighbour to the next. Rb2 down by 10 % gave -3.195
(reverse charge), Rb2 up by 10 % gave -3.275 (VCE), W1 up by 10 % gave
-3.535, Rb2 in rhigh gave -9.116 and Rb5 in rppd gave no figure. Every point
is in appendix C. An earlier run of the same search with three rounds, at
commit fb8571b, printed the same figures for its first two rounds before the
machine that ran it was restarted, and its result file was lost. The record
was not moved to W4 up by 10 %, because that gain of 0.044 point leaves the
crossings 2.9 points short.

The three attempts show the conflict of section 3 from three starts. VCE at
1.8 V on the slow, hot corner wants more gate overdrive on M1, and reverse
charge on the fast, cold corner with the resistors split wants G1 clamped
sooner after IN falls below OUT, while the bias that both would need costs
PCE at the hot corners. Both margins sit about 2.6 points below the
0.3 point asked. The rated lengths cost about 1.7 points of VCE and the
pre-layout device capacitance about 2 points more at the same crossings
(section 3 and *rudrect-primitives: crossings study, extracted with
pre-layout caps*), which together exceed what the search can trade.
Closing the crossings needs a change of the circuit, not of its sizes, so the crossings row is
marked out of reach with the figures of the record.


6. Power-on reset
=================

The power-on reset is sized from its design equations, not by a search. ``python3
-m rudrect.sizing --por`` writes the ``por`` part of the record from the
inputs and equations of *rudrect-primitives: power-on reset design note*,
section 2, and keeps the rectifier's part as it stands. Its reference
current is 7.69 nA at tt (53.8 nA of iq over 7), R1 is 7.509 MOhm and R2
12.16 MOhm, for a rising trip of 1.19 V at tt.

The schematic brown-out trial at 200 nA or less, which the plan asks for
before any layout, was run as part of ``signoff run signoff/por.toml`` at
commit 5c8f595 on the schematic (the brownout and brownout_width rows, VDD
from 1.7 V down to 0.7 V for 5 us with 1 us edges). RST_N stayed at -0.31,
-0.33 and -0.31 mV at tt, ss_hot and ff_cold, the reset width after the dip
was 19.4, 19.3 and 17.8 us, and the same run measured iq of at most
71.1 nA (ss_hot, 2.0 V). A dip to 100 mV below the falling trip is not
caught (design note, section 6).


.. include:: sizing_points.rst
.. include:: sizing_points_rated.rst
.. include:: sizing_points_attempt3.rst
