.. ===========================================================================
.. sizing.rst    sizing search of the active diode
.. ===========================================================================

=========================================
rudrect-primitives: sizing search
=========================================

The sizes of the active diode come from a search over the rect bench on the
schematic. It starts from the sizes that closed the three locked corners
(*rudrect-primitives: active MOS diode*, section 8) and scores each point by
its least margin over the four binding rows: PCE and VCE at 13.56 MHz, PCE at
27.12 MHz and reverse charge at 13.56 MHz. The margin is taken at the locked
corners less 1 point, at every crossing of the operating range (*rudrect-
primitives: crossings study*), and at the worst crossing with the mismatch
sample that held the least margin in a sign-off run. The search result is
written as the committed record by ``python3 -m rudrect.sizing --from-search``,
and the record names the command and commit that made it.


1. Method
=========

Each round runs the kept point at every condition and both frequencies, and
then tries every continuous variable up and down by the step (W of M1 to M5,
Rb2 and Rb5) and every discrete choice (L of 0.45 or 0.5 um on M1 and M2 and
on M3, L of 0.45 or 0.6 um on M4 and M5, rppd or rhigh for each resistor). A
neighbour reruns only the conditions where the kept point's margin lies
within 2.5 points of its least margin and keeps the kept point's margins
elsewhere. The best neighbour is kept if it improves the score, and the step
is halved otherwise. The number of bench runs is capped, each ngspice run has
one thread, and the mismatch runs use fixed seeds. A failed bench run counts
as the worst possible margin.


2. Result
=========

The search below was run at commit 23c4ec4 by ``python3 -m
rudrect.study.search --crossings --discrete --values
build/signoff/fig_rect/spec/values.csv --step 0.15 --rounds 5 --limit 4000
--workers 7``, with sample 6 of the sign-off run at commit 9126cdc as the
worst mismatch sample. It took 3418 bench runs and about 80 minutes on
8 cores. Every evaluated point is listed in appendix A.1. The result moved only
M5, from 2.44 to 4.265 um, and raised the score from -0.79 to -0.62 points.
The record was written from it at commit 50b1ced.

The record keeps at least 1 point in every binding row at the locked corners
on the schematic (least margin 1.32 points, reverse charge 3.68 % at
ff_cold) and after extraction (*rudrect-primitives: active MOS diode*,
section 4). It misses five crossings, listed below from the crossings study
at commit e23f62d.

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


3. Why the crossings stay open
==============================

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

Three attempts were recorded. Their best figures are listed below.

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

The crossings therefore stay open in ``signoff/pending`` with their best
figures. Closing them needs a change of the reference circuit (for example a
turn-off path for X that does not rest on the temperature coefficient of
rhigh), which goes through the design review first.

.. include:: sizing_points.rst
