.. ===========================================================================
.. active_diode.rst    first datasheet draft of the active diode
.. ===========================================================================

=====================================
rudrect-primitives: active MOS diode
=====================================

The active diode is the self-driven half-wave rectifier of *High Frequency
Limitations of Active Rectifier Circuits for RFID Applications*, section II.A,
drawn on SG13G2 thick-oxide devices. M1 passes charge from IN to OUT, M2 sets
G1 one threshold below OUT while M4 sinks its bias through Rb2, and M5 with
Rb5 drives X so that M3 clamps G1 to OUT in the reverse phase. The top cell
``rectifier`` adds a 100 pF cap_cmim store. This draft covers the schematic
only, and no layout exists yet.


1. Sizing
=========

The sizes come from ``rudrect/sizing.py``, which the schematic writer reads,
so no size is typed twice. The first sizing is listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 24 40

   * - Device
     - Size
     - Basis
   * - M1
     - 60 um in 12 fingers, L 0.45 um
     - W1 of the plan, swept later by the W1 study
   * - M2, M3, M4, M5
     - 4, 3, 3 and 1 um, L 0.45 um
     - start sizes of the plan
   * - Rb2
     - 590 kOhm, rhigh 0.5 um, 9 segments
     - 1.5 uW drawn from OUT at the low resistor extreme (0.60)
   * - Rb5
     - 120 kOhm, rhigh 0.5 um, 2 segments
     - X edge time constant of 0.86 ns at the high extreme (1.46)
   * - Cstore
     - 12 cap_cmim units of 74.48 um square
     - 100 pF, each unit under the MIM.g area

Note that the two Rb2 budgets do not close. The turn-on edge needs 18.8 uA to
move 59 fC in a quarter of the 12.57 ns window (VCE of 86 %), which allows at
most 35 kOhm at the high resistor extreme, while the bias loss asks for at
least 587 kOhm. The sizing therefore follows the loss and accepts a late
turn-on. The Rb5 chosen for the turn-off edge draws 7.3 uW from OUT at the low
resistor extreme, above the plan's budget. Both are the subject of the design
closure that follows this draft.


2. First schematic measurement
==============================

The rect bench ran once on the schematic at tt and 13.56 MHz, with the
command ``signoff sim signoff/rectifier.toml rect --schematic --corner tt
--at freq=13.56e6 --samples 0`` at commit b424318. It settled after 100
cycles. The other corners, the other frequencies and the mismatch samples
were not run for this draft. The figures are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 16 30

   * - Figure
     - tt, 13.56 MHz
     - Row
   * - PCE
     - 64.07 %
     - pce_13m56, at least 75 %, missed
   * - VCE
     - 70.43 %
     - vce_13m56, at least 82 %, missed
   * - reverse charge
     - 0.012 %
     - reverse_13m56, at most 5 %, met
   * - loss balance
     - 1.6e-11 %
     - loss_balance_13m56, at most 2 %, met
   * - G1 turn-on delay
     - 13.83 ns
     -
   * - G1 turn-off delay
     - 1.29 ns
     -
   * - vgate_max
     - 3.41 V
     - gate_stress (stretch), at most 3.3 V, missed

The loss split at the same point is listed below, as a share of Pin - Pout
(Pin 43.97 uW, Pout 28.17 uW).

.. list-table::
   :header-rows: 1
   :widths: 20 14

   * - Device
     - Loss
   * - M1
     - 75.99 %
   * - M2
     - 0.00 %
   * - M3
     - 0.63 %
   * - M4
     - 1.70 %
   * - M5
     - 8.50 %
   * - Rb2
     - 2.99 %
   * - Rb5
     - 10.20 %
   * - Cstore
     - -0.02 %

The turn-on delay is longer than the conduction window, so M1 conducts as a
plain diode for most of the window. This matches the sizing note above and
finding S4 of the design review table.

Note that the loss balance is close to zero by construction on the schematic,
because every element other than the two sources is probed. On the extracted
netlist the unprobed wiring capacitance enters it.

The worst gate stress is M1's gate to source in the reverse phase. It is a
breach of the kit's 3.3 V rating.
