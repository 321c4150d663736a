.. ===========================================================================
.. study_w1.rst    frequency limit of the active diode against W1
.. ===========================================================================

=========================================
rudrect-primitives: W1 study
=========================================

The width of the pass device M1 sets both its conduction loss and the gate
charge that M2 to M4 must move in every cycle. This study rebuilds the active
diode for five widths of M1, keeps every other size of the sizing record of
commit b8bccb6, and runs the rect bench on the schematic at tt. The frequency
limit of a width is the highest frequency at which PCE is at least 70 %. It
is found on the grid of 13.56, 27.12, 54.24 and 108.48 MHz and then bisected
five times in log frequency between the last grid point that passes and the
first that fails, which resolves it to 2.2 % (one 32nd of an octave).


1. Results
==========

M1 is drawn in fingers of about 5 um. The bench settled OUT to 0.1 mV in
these runs.

.. include:: study_w1_table.rst

The limit falls steadily with W1, because the bias of M2 to M4 is sized for
the record's M1 of 24 um and must move a gate charge that grows with W1. The
record's own M1 of 24.025 um gives 64.71 % at 54.24 MHz at tt on the
schematic and 68.43 % extracted (*rudrect-primitives: active MOS diode*,
section 4), so its limit also lies between 27.12 and 54.24 MHz. This differs
from *High Frequency Limitations of Active Rectifier Circuits for RFID
Applications*, section III, where the limit rose from about 30 to about
50 MHz as W1 fell from 90 to 60 um with the rest of the circuit
re-optimised. The process is also different (AMS 0.35 um CMOS with Spectre
there, SG13G2 thick-oxide devices with ngspice here).

For W1 of 60 um and more the bench gives no figure at 108.48 MHz. G1 then
rises while IN is still above OUT, which the bench refuses as a wrong-way
edge. Those points lie above a grid point that already fails, so they do not
decide any limit.


2. Checks
=========

The runs use the study runner of ``rudrect/study/point.py``, whose figures
equal those of ``signoff sim`` at tt and 13.56 MHz within 0.01 point for the
record's sizes (tests/test_bench_runs.py). No point of the sweep itself was
rerun by ``signoff sim``, and no plot of the sweep is made.
