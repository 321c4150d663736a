.. ===========================================================================
.. study_w1.rst    frequency limit of the active diode against W1
.. ===========================================================================

=========================================
rudrect-primitives: W1 study
=========================================

The width of the pass device M1 sets both its conduction loss and the gate
charge that M2 to M4 must move in every cycle. This study rebuilds the active
diode for a range of M1 widths, keeps every other size of the sizing record,
and runs the rect bench on the schematic at tt. The frequency limit of a
width is the highest frequency at which PCE is at least 70 %. It is found on
the grid of 13.56, 27.12, 54.24 and 108.48 MHz and then bisected five times
in log frequency between the last grid point that passes and the first that
fails, which resolves it to 2.2 % (one 32nd of an octave).


1. Sweep
========

The widths run from half of the record's W1 up to 90 um. The first two are
read from the record when the study runs, so a new record moves them. For
the record of *rudrect-primitives: active MOS diode*, section 2, the study
draws the widths below.

.. list-table::
   :header-rows: 1
   :widths: 24 14 40

   * - W1
     - Fingers
     - Source
   * - 13.815 um
     - 3
     - half of the record's W1
   * - 27.63 um
     - 6
     - the record's own M1, unchanged
   * - 45, 60, 75, 90 um
     - 9, 12, 15, 18
     - fixed

Every width other than the record's is drawn in fingers of about 5 um on the
drawing grid. The record's own width takes the record's M1 as it stands,
finger count included, so its row measures the record itself. The option
``--widths`` replaces the list.

Each width runs the four grid points and then its five bisection points. PCE
is kept for every one of them, and Figure 1 draws each width through all of
its points in order of frequency.


2. Results
==========

The bench settled OUT to 0.1 mV in these runs. The table below gives PCE at
the grid points and the frequency limit of each width. Its first line names
the commit and the command of the run.

.. include:: study_w1_table.rst

.. figure:: study_w1.svg
   :width: 100 %

   Figure 1. PCE against frequency at tt on the schematic, from the same run
   as the table. Each width is drawn through its grid and bisection points.
   The star marks its frequency limit and the dashed line the 70 % level.

The limit falls steadily with W1, from 38.4 MHz at 13.8 um to 14.2 MHz at
90 um. The bias of M2 to M4 is sized for the record's M1 and must move a gate
charge that grows with W1, so a wider M1 switches later. The record's own M1 of
27.63 um reaches its limit at 30.9 MHz on the schematic, with 77.35 % at
13.56 MHz and 71.92 % at 27.12 MHz. Half of that width gives 2.3 points less
at 13.56 MHz but holds 70 % up to 38.4 MHz. This differs from *High
Frequency Limitations of Active Rectifier Circuits for RFID Applications*,
section III, where the limit rose from about 30 to about 50 MHz as W1 fell
from 90 to 60 um with the rest of the circuit re-optimised for each width.
The process is also different (AMS 0.35 um CMOS with Spectre there, SG13G2
thick-oxide devices with ngspice here).

For W1 of 27.63 um and more the bench gives no figure at 108.48 MHz. G1
rises while IN is still above OUT at 27.63 and 45 um, which the bench
refuses as a wrong-way edge, and OUT does not settle within 2000 cycles
from 60 um up. Those points lie above a grid point that already fails, so
they decide no limit.


3. Checks
=========

The runs use the study runner of ``rudrect/study/point.py``, whose figures
equal those of ``signoff sim`` at tt and 13.56 MHz within 0.01 point for the
record's sizes (tests/test_bench_runs.py). No point of the sweep itself was
rerun by ``signoff sim``.

The study stops without writing a table when a run that decides a limit
fails, when a figure is not a finite number, or when a limit does not sit on
a passing point with a failing point just above it. A failed run that
decides no limit is listed as no figure in the table and the legend of
Figure 1.

The table and Figure 1 are written by one run of
``python3 -m rudrect.study.w1`` with ``--rst`` and ``--svg``. The SVG names
that command and its commit in its description and holds no date, so a rerun
on the same commit with the same matplotlib writes the same file.
