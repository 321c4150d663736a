.. ===========================================================================
.. active_diode.rst    datasheet draft of the active diode, schematic
.. ===========================================================================

=====================================
rudrect-primitives: active MOS diode
=====================================

The active diode is the self-driven half-wave rectifier of *High Frequency
Limitations of Active Rectifier Circuits for RFID Applications*, section II.A,
drawn on SG13G2 thick-oxide devices. M1 passes charge from IN to OUT. M2 sets
G1 one threshold below OUT while M4 sinks its bias through Rb2, so M1 turns on
close to the crossing of IN over OUT. M5 with Rb5 drives X, so that M3 clamps
G1 to OUT in the reverse phase. The top cell ``rectifier`` adds a 100 pF
cap_cmim store. This draft covers the schematic only. No layout of the block
exists yet, and every figure below is a schematic figure.


1. Ports
========

Both cells have the ports listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 12 50

   * - Port
     - Direction
     - Description
   * - IN
     - input
     - RF input, anode of the active diode
   * - OUT
     - output
     - rectified rail, cathode, top plate of the store
   * - GND
     - supply
     - ground and substrate


2. Sizing
=========

Every size lives once, in the committed record ``rudrect/sizing_record.json``,
which the schematic writer, the study netlists and later the layout read. The
record was written by ``python3 -m rudrect.sizing --record
rudrect/sizing_record.json --set M1.w=24.025 --set M1.ng=5 --set M2.w=3.265
--set M3.w=1.075 --set M4.w=2.24 --set M5.w=2.44 --set Rb2.model=rppd --set
Rb2.ohms=154e3 --set Rb5.ohms=527e3``, which applies the changes to the
closed-form first guess of ``rudrect/sizing.py``. The sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 34 40

   * - Device
     - Size
     - Note
   * - M1
     - sg13_hv_pmos, 24.025 um in 5 fingers, L 0.45 um
     - pass device
   * - M2
     - sg13_hv_pmos, 3.265 um, L 0.45 um
     - same L as M1
   * - M3
     - sg13_hv_pmos, 1.075 um, L 0.45 um
     -
   * - M4
     - sg13_hv_nmos, 2.24 um, L 0.45 um
     -
   * - M5
     - sg13_hv_nmos, 2.44 um, L 0.45 um
     -
   * - Rb2
     - rppd, 154 kOhm, 0.5 um wide, 14 bends
     - 0.89 to 1.12 of nominal over the operating range
   * - Rb5
     - rhigh, 527 kOhm, 0.5 um wide, 7 bends
     - 0.60 to 1.45 of nominal over the operating range
   * - Cstore
     - 12 cap_cmim units, 100 pF
     - each unit under the MIM.g area

The closed-form budgets of the first guess do not close. Its turn-on edge
allows at most 35 kOhm for Rb2 while its bias loss asks for at least
587 kOhm, and the first sizing built from it (W1 of 60 um, Rb2 of 590 kOhm
and Rb5 of 120 kOhm, both rhigh) missed VCE by 11.6 points. The sizes above
come from the design closure of section 8.


3. Figures at the locked corners
================================

The figures below were made at commit 9126cdc by ``signoff sim
signoff/rectifier.toml rect --schematic``, which runs every corner at 13.56,
27.12 and 54.24 MHz and the 16 mismatch samples. The input amplitude is
2.0 V and the load is a 20 uA sink. Every binding row is met on the
schematic.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 24

   * - Figure
     - tt
     - ss_hot
     - ff_cold
     - Row
   * - PCE, 13.56 MHz
     - 77.85 %
     - 76.79 %
     - 77.69 %
     - pce_13m56, at least 75 %
   * - VCE, 13.56 MHz
     - 85.74 %
     - 83.38 %
     - 87.46 %
     - vce_13m56, at least 82 %
   * - PCE, 27.12 MHz
     - 73.74 %
     - 72.41 %
     - 74.29 %
     - pce_27m12, at least 65 %
   * - reverse charge, 13.56 MHz
     - 3.07 %
     - 2.47 %
     - 3.63 %
     - reverse_13m56, at most 5 %
   * - reverse charge, 27.12 MHz
     - 5.88 %
     - 5.26 %
     - 6.27 %
     - reverse_27m12 (stretch), at most 5 %, missed
   * - PCE, 54.24 MHz
     - 63.89 %
     - 62.62 %
     - 65.68 %
     - pce_54m24 (stretch), at least 70 %, missed
   * - G1 turn-on delay, 13.56 MHz
     - 0.89 ns
     - 1.79 ns
     - 0.26 ns
     -
   * - G1 turn-off delay, 13.56 MHz
     - 4.16 ns
     - 4.01 ns
     - 4.15 ns
     -
   * - start-up, 82 kOhm load
     - 21 cycles
     - 26 cycles
     - 17 cycles
     - startup_cycles, at most 500

The start-up figures were made at the same commit by ``signoff sim
signoff/rectifier.toml startup --schematic --samples 0``. The delays are
signed and run from the crossing of IN over OUT to G1 passing the middle of
its swing. The turn-off delay is longer than the turn-on delay at every
corner, so the reverse charge is set by the turn-off edge, as the plan's
timing budget expects.

Reverse charge is the negative part of M1's channel current from IN to OUT,
taken from the kit model's ``[ids]`` times ``[sdint]`` for each finger. The
OUT-side terminal probes read 0.17 to 0.23 points less at 13.56 MHz (2.87,
2.24 and 3.46 %), because about 3.5 fC of displacement current per cycle
leaves M1's gate into OUT as G1 rises. The bench stops with an error when the
forward charge of the two methods differs by more than 10 %.


4. Mismatch
===========

The mismatch rows run 8 samples at tt and 8 at ff_cold, at 13.56 MHz, in the
same run as section 3. Every sample meets both rows.

.. list-table::
   :header-rows: 1
   :widths: 28 22 22 24

   * - Figure
     - tt, 8 samples
     - ff_cold, 8 samples
     - Row
   * - PCE
     - 77.71 to 77.96 %
     - 77.51 to 77.84 %
     - pce_13m56_mc, at least 75 %
   * - reverse charge
     - 2.66 to 3.44 %
     - 3.12 to 4.07 %
     - reverse_13m56_mc, at most 5 %


5. Loss split and the ideal drive
=================================

The ideal bench cuts M1's gate from G1 and drives it from a comparator of IN
over OUT in the same run. The comparator is a tanh of 1 mV followed by an
edge filter of 1 kOhm and 45 fF (0.1 ns from 10 to 90 %) and a unity buffer.
Its levels are the settled high and low levels of G1 from a self-driven run
of the same bench. M2 to M5 stay connected. The energy delivered into M1's
gate is printed as the drive power and is not part of Pin. The split below
was made at commit 9126cdc by the rect run of section 3 and by ``signoff sim
signoff/rectifier.toml ideal --schematic --samples 0``, at tt. Each loss is a
share of the total dissipation, which is Pin - Pout plus the drive power.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16

   * - Figure
     - self, 13.56 MHz
     - ideal, 13.56 MHz
     - self, 27.12 MHz
     - ideal, 27.12 MHz
   * - Pin
     - 44.06 uW
     - 43.71 uW
     - 44.59 uW
     - 43.90 uW
   * - Pout
     - 34.30 uW
     - 34.80 uW
     - 32.88 uW
     - 34.76 uW
   * - drive power
     -
     - -0.05 uW
     -
     - 0.09 uW
   * - PCE
     - 77.85 %
     - 79.63 %
     - 73.74 %
     - 79.16 %
   * - M1
     - 58.37 %
     - 54.85 %
     - 63.21 %
     - 52.95 %
   * - M2
     - 6.42 %
     - 8.33 %
     - 4.44 %
     - 7.90 %
   * - M3
     - 3.28 %
     - 2.63 %
     - 3.72 %
     - 2.71 %
   * - M4
     - 7.74 %
     - 8.18 %
     - 7.20 %
     - 8.74 %
   * - M5
     - 5.38 %
     - 6.09 %
     - 4.96 %
     - 7.02 %
   * - Rb2
     - 13.57 %
     - 14.76 %
     - 11.72 %
     - 14.30 %
   * - Rb5
     - 5.39 %
     - 5.95 %
     - 4.75 %
     - 6.08 %
   * - Cstore
     - -0.14 %
     - -0.78 %
     - -0.01 %
     - 0.30 %

The ideal PCE at tt is 79.63, 79.16 and 79.55 % at 13.56, 27.12 and
54.24 MHz, against 77.85, 73.74 and 63.89 % self-driven. The ideal drive
removes almost all of M1's reverse charge (under 0.01 %) and most of the
extra M1 loss at 27.12 MHz, so the gap at the higher frequencies is the
switching of G1. The storage cap's share is the change of its stored energy
over the 20 measured cycles, which the 1 mV settling criterion leaves.

Note that the loss balance is no check on the schematic. Every element other
than the source and the load is probed there, so the losses add up to
Pin - Pout within 2e-9 % by construction. It becomes a check on the
extracted netlist, where the wiring capacitance is not probed.

M1's conduction loss (its channel current times the drop from IN to OUT while
it conducts forward) is 5.60 uW at tt and 13.56 MHz. A switch of fixed
on-resistance would lose 20 uA x 0.8 x (2.0 V - 1.715 V) = 4.56 uW, 22.7 %
less, because M1 conducts as a diode until G1 has fallen. The test that holds
the split to this hand figure within 20 % is kept as a listed miss.


6. Gate stress
==============

The largest gate-to-terminal voltage is M1's gate to source at the negative
input peak, where G1 sits at OUT and IN at -2.0 V. It is 3.71 V at tt,
3.67 V at ss_hot and 3.75 V at ff_cold, above the kit's 3.3 V rating for the
thick oxide. This is a breach of the kit's rating. M1's drain-source voltage
reaches the same value, below its 5.3 V breakdown. The gates of M4 and M5 see
the same swing against their drains. A longer channel does not lower the
voltage, and the stress follows from a ground-referenced input with OUT at
1.64 V or more. Lowering the reverse-phase level of G1 below OUT is not tried
yet, and 2.2 V input has not been run.


7. Start-up
===========

The startup bench starts with the store empty, loads OUT with 82 kOhm and
counts the cycles until OUT stays within 2 % of its mean over the last 10 of
600 cycles. It exits with an error when that mean moves by more than 1 mV
against the 10 cycles before. The counts are in section 3.


8. Design closure
=================

The closure ran the rect bench at the three locked corners and at 13.56 and
27.12 MHz for each variant (``python3 -m rudrect.study.closure``). The margin
of a variant is its least margin over the four binding rows (PCE and VCE at
13.56 MHz, PCE at 27.12 MHz, reverse charge at 13.56 MHz) and the three
corners. The attempts are listed below. Each row was rerun at commit 9126cdc
by ``python3 -m rudrect.study.closure --base --variant LABEL:SETTINGS``, with
the settings given in the table applied to the record.

.. list-table::
   :header-rows: 1
   :widths: 12 40 14 26

   * - Attempt
     - Sizes
     - Least margin
     - Where
   * - first
     - M1.w=60, M1.ng=12, M2.w=4, M3.w=3, M4.w=3, M5.w=1, Rb2 rhigh
       590 kOhm, Rb5 120 kOhm
     - -11.57
     - VCE 70.43 % at tt
   * - review
     - M1.w=20, M1.ng=4, M2.w=2, M3.w=1, M4.w=3, M5.w=2, Rb2 rppd 200 kOhm,
       Rb5 550 kOhm
     - +0.11
     - VCE 82.11 % at ss_hot
   * - search1
     - review with M4.w=2.295, Rb2 167 kOhm
     - +0.86
     - VCE 82.86 % at ss_hot
   * - random18
     - record with M2.w=3.025, Rb5 569 kOhm
     - +0.99
     - reverse 4.01 % at ff_cold
   * - record
     - section 2
     - +1.37
     - reverse 3.63 % at ff_cold

The review point is the start point of the plan. It reproduces the plan's
PCE and VCE within 0.05 point, and its reverse charge reads up to 0.15 point
higher, because the plan took it from the OUT-side probe. search1 is a coordinate search from the review
point (``python3 -m rudrect.study.search``, 846 bench runs), which stalled
between VCE at ss_hot, reverse charge at ff_cold and PCE at ss_hot.
random18 is the best of 40 points drawn around search1 (``python3 -m
rudrect.study.search --sample 40 --seed 1`` with search1's sizes as
``--set``), and a rerun of that command at commit 5b5385e drew the same point
with the same margin. The record is a coordinate search from random18 with a step of
8 % (426 bench runs). The two coordinate searches ran from the work tree
while the code of commit 9126cdc was written, and were not rerun. Lengths of
0.5 um on M1 and M2, or 0.6 um on M4 and M5, cost 1.2 and 0.5 points of VCE
at ss_hot in single trials on search1, made the same way, and were not
kept.

The Rb5 sweep below holds the rest of the record and was made at commit
9126cdc by ``python3 -m rudrect.study.closure --sweep
Rb5.ohms=250e3,350e3,450e3,527e3,650e3,800e3,1000e3``. A smaller Rb5
shortens the turn-off edge and lowers reverse charge, and pays in bias loss
through M5. VCE hardly moves.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 18 16

   * - Rb5
     - PCE ss_hot
     - VCE ss_hot
     - reverse ff_cold
     - reverse ff_cold, 27.12 MHz
     - least margin
   * - 250 kOhm
     - 74.80 %
     - 82.96 %
     - 2.92 %
     - 5.01 %
     - -0.20
   * - 350 kOhm
     - 75.90 %
     - 83.19 %
     - 3.22 %
     - 5.44 %
     - +0.90
   * - 450 kOhm
     - 76.51 %
     - 83.32 %
     - 3.46 %
     - 5.87 %
     - +1.32
   * - 527 kOhm
     - 76.79 %
     - 83.38 %
     - 3.63 %
     - 6.27 %
     - +1.37
   * - 650 kOhm
     - 77.03 %
     - 83.42 %
     - 3.90 %
     - 7.14 %
     - +1.10
   * - 800 kOhm
     - 77.10 %
     - 83.43 %
     - 4.29 %
     - 8.51 %
     - +0.71
   * - 1 MOhm
     - 76.95 %
     - 83.38 %
     - 5.08 %
     - 10.46 %
     - -0.08


9. Open items
=============

The following items are not done and are tracked in ``signoff/pending``.

* The crossings of the operating range (slow and cold, 1.8 V input, skewed
  transistor corners, split resistor corners) have not been run on this
  record. The plan's review found its start point failing some of them.
* The search does not yet include the crossings or the worst mismatch sample.
* No layout exists, so no figure after extraction is known.
* The gate stress breaches the kit's rating (section 6).
