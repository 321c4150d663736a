.. ===========================================================================
.. active_diode.rst    datasheet of the active diode rectifier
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
cap_cmim store. Both cells are signed off: ``signoff run
signoff/rectifier.toml`` at commit 4b1f905 ended in SIGNOFF PASS, with every
binding row met on the extracted netlist at tt, ss_hot and ff_cold and under
mismatch. How the crossings of the operating range outside the locked
corners fare is in section 11.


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
which the schematic writer, the layout generator and the study netlists read.
The record holds M1, M3, M4 and M5 at or above the lengths for which the kit
rates the hv gate at 3.3 V (0.5 um PMOS, 0.6 um NMOS), because their gates
see the full swing. M2 sees only its own VGS and stays at 0.45 um. The record
was written by ``python3 -m rudrect.sizing --from-search`` at commit 1d44f2e
from the search at the rated lengths (*rudrect-primitives: sizing search*,
section 5). The sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 10 34 40

   * - Device
     - Size
     - Note
   * - M1
     - sg13_hv_pmos, 27.63 um in 6 fingers, L 0.5 um
     - pass device
   * - M2
     - sg13_hv_pmos, 3.51 um, L 0.45 um
     - below the rated length, sees its own VGS only
   * - M3
     - sg13_hv_pmos, 0.975 um, L 0.5 um
     -
   * - M4
     - sg13_hv_nmos, 1.58 um, L 0.6 um
     -
   * - M5
     - sg13_hv_nmos, 4.08 um, L 0.6 um
     -
   * - Rb2
     - rppd, 129 kOhm, 0.5 um wide, 12 bends
     - 0.89 to 1.12 of nominal over the operating range
   * - Rb5
     - rhigh, 638 kOhm, 0.5 um wide, 9 bends
     - 0.60 to 1.45 of nominal over the operating range
   * - Cstore
     - 12 cap_cmim units of 74.48 um square, 100 pF
     - each unit under the MIM.g area

The closed-form budgets of the first guess in ``rudrect/sizing.py`` do not
close. Its turn-on edge allows at most 35 kOhm for Rb2 while its bias loss
asks for at least 587 kOhm, and the first sizing built from it (W1 of 60 um,
Rb2 of 590 kOhm and Rb5 of 120 kOhm, both rhigh) missed VCE by 11.6 points.
The sizes above come from the design closure of section 10 and the sizing
search.


3. Layout
=========

The active diode is drawn by ``rudrect/blocks/active_diode.py`` from the
project's own switch, serpentine and ring generators. The PMOS row (M3, M2,
M1) shares one OUT well, each device in its own N+ ring, with the gate feeds
on one Metal2 line that is G1. The NMOS row (M5, M4) sits below, M4 mirrored
so that its drain lies under M2's drain. Rb5 sits left of the transistors and
Rb2 right of M4. No NMOS diffusion touches IN. The rectifier places the diode
beside the twelve MIM units inside one substrate ring. The figures below come
from the sign-off run at commit 1d44f2e. The wiring capacitance of a net is
the sum of the extracted capacitors between its pieces and every other net
of the rectifier's extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 36 20 30

   * - Figure
     - Value
     - Limit
   * - active_diode bounding box
     - 1003.9 um2
     - area row, at most 30000 um2
   * - rectifier bounding box
     - 78192 um2
     -
   * - wiring capacitance of G1
     - 7.50 fF
     -
   * - wiring capacitance of X
     - 2.07 fF
     -
   * - wiring capacitance of S4
     - 0.89 fF
     -
   * - store, extracted
     - 100.11 pF
     - hand figure 99.99 pF, within 3 % (tests/test_store.py)

Both cells are extracted with wire resistance ("rc"). The hand figure of the
store is twelve units of 1.5 fF/um2 over 74.48 um square plus 40 aF/um of
fringe, from the kit's cmim_core card.


4. Figures at the locked corners
================================

The input amplitude is 2.0 V and the load a 20 uA sink. Each cell gives the
schematic figure, the extracted figure and their difference.

.. include:: active_diode_corners.rst

Every binding row is met on both netlists, and the extracted netlist does
better than the schematic in every row. Both delays of G1 are shorter after
extraction, and the reverse charge falls most. The delays are signed and run
from the crossing of IN over OUT to G1 passing the middle of its swing, so
the negative turn-on at ff_cold is a G1 that falls just before IN passes OUT.

The gain comes from the kit's model, not from the layout. ``signoff
extract`` writes every transistor with pre_layout=0, and in the kit's hv
models that shortens the gate overlap length (PMOS 34.71 to 10.71 nm, NMOS
63.87 to 53.87 nm), moves the PMOS charge-length offset and drops the NMOS
fringe term. For M1 that is about 3.30 fF less overlap on each side (hand
figure: 4.97 fF/um2 at the kit's 6.945 nm overlap oxide, times 27.63 um,
times 24 nm), and the kit's Magic rules extract no gate-to-diffusion
capacitance to put it back. Four runs of the record at tt and 13.56 MHz
separate the two effects (appendix A): pre_layout=0 alone raises the
schematic's PCE from 77.35 to 78.60 %, and the extracted wiring takes it down
to 77.92 % again. With the kit's pre-layout device capacitance put back on
the extracted netlist (pre_layout=1 on its transistors), every binding row is
still met at the locked corners and under mismatch, with a least margin of
0.31 point (PCE 75.31 % at ss_hot) against 1.60 points as signed off. That
run is made in CI after the sign-off (``make prelayout``), and it fails where
a binding row misses. Where Magic's wiring capacitance already
holds part of the fringe, that run counts it twice, so it is the pessimistic
side of the two; which of them is nearer silicon was not measured here.

Reverse charge is the negative part of M1's channel current from IN to OUT,
taken from the kit model's ``[ids]`` times ``[sdint]`` for each finger. The
OUT-side terminal probes read 0.13 to 0.16 point less on the extracted
netlist at 13.56 MHz (2.25, 1.77 and 2.68 %), because about 2.3 fC of
displacement current per cycle leaves M1's gate into OUT as G1 rises. The
bench stops with an error when the forward charge of the two methods differs
by more than 10 %. On the extracted netlist the loss balance becomes a check,
because the wiring capacitance is not probed. The wiring resistors are
counted as a loss of their own (0.65 to 0.84 % of the loss at the locked
corners, 13.56 and 27.12 MHz).


5. Mismatch
===========

The mismatch rows run 8 samples at tt and 8 at ff_cold, at 13.56 MHz, from
the same runs as section 4. Every sample meets both rows on the schematic, on
the extracted netlist and on the extracted netlist with pre-layout device
capacitance (appendix A).

.. include:: active_diode_mismatch.rst


6. References and loss split
============================

The ideal bench measures the rectifier against four references in the same
run. Each replaces part of the circuit with an ideal element, so they are
bench cases only and no part of the signed-off block.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - What runs
   * - self-driven
     - the rectifier as drawn
   * - ideal timing
     - M1's gate cut from G1 and driven between the settled high and low
       levels of G1 from a self-driven run, switching at the crossings of IN
       over OUT in the same run; M2 to M5, Rb2 and Rb5 stay connected
   * - full swing
     - as ideal timing, with the gate driven between GND and OUT
   * - M1 alone, G1 levels
     - M1 and the store alone, gate at the G1 levels with ideal timing
   * - upper bound
     - M1 and the store alone, gate driven between GND and OUT with ideal
       timing

The drive is a tanh of 1 mV of IN over OUT, an edge filter of 1 kOhm and
45 fF (0.1 ns from 10 to 90 %) and a unity buffer. An ideal source returns
the gate energy on the other edge, so its net power says nothing of what a
driver would cost. A counter capacitor fed with M1's gate current measures
the charge that the source takes from the gate on each falling edge instead,
and the cost of the drive is that charge times V(OUT) times the frequency,
as if a driver supplied from OUT paid it. Every reference prints PCE, and PCE
with that cost taken from Pout. The table below gives both, from the sign-off
run named in its first line.

.. include:: active_diode_references.rst

The upper bound lies at 95.70, 95.47 and 95.35 % at tt and 13.56, 27.12 and
54.24 MHz on the extracted netlist, 91.14, 87.07 and 76.58 % with its drive
paid. The self-driven circuit gives 77.92, 73.90 and 63.80 %. The gap of
17.79 points at 13.56 MHz splits into 1.61 points of timing, 5.34 of gate
swing and 10.83 of bias network. Removed in the other order, the bias
network takes 10.53 points and the swing 5.64. So the bias current of Rb2 and
Rb5 costs the most at every frequency, the low G1 level (about 0.95 V at
tt, so M1 is never fully on) comes next, and the timing alone grows from
1.61 points at 13.56 MHz to 4.90 at 27.12 MHz and 15.24 at 54.24 MHz. The
gaps at every corner are given below.

.. include:: active_diode_gaps.rst

The loss split of each case at tt is given below for each frequency. Each
loss is a share of Pin - Pout, and the gate charge, drive cost and PCE with
the drive paid are left out for the self-driven case, which has no drive.

.. include:: active_diode_loss_13m56.rst

.. include:: active_diode_loss_27m12.rst

.. include:: active_diode_loss_54m24.rst

M1 takes 57 % of the loss at 13.56 MHz and 62 % at 27.12 MHz self-driven.
*High Frequency Limitations of Active Rectifier Circuits for RFID
Applications*, Table I, gives the same pattern for its optimised circuit in
AMS 0.35 um CMOS: M1 at 50 % of the loss at 13.56 MHz and 62 % at 27.12 MHz,
with PCE of 82.9 and 77.0 %. The rated lengths of section 2 cost most at the
higher frequencies: the record at L of 0.45 um gave 75.35 % at 27.12 MHz and
68.43 % at 54.24 MHz (sign-off at commit 4b1f905).

The full-swing gate charge of the upper bound is 70.4 fC on the extracted
netlist at tt and 13.56 MHz and about 99 fC on the schematic. The difference
is the hv gate overlap that the extraction drops with pre_layout=0
(section 12), so the schematic's drive cost is the one to take for a
driver. Each reference has been held to a second simulation at tt and
13.56 MHz on the schematic (tests/test_bench_runs.py): a deck of its own,
without the edge filter, gives PCE within 0.4 point of the bench for the
ideal timing, full swing and upper bound cases (0.10 to 0.22 point higher on
the record of commit fb8571b), and the upper bound's gate charge equals the
charge of a 0.1 ns step of M1's gate from OUT to GND within 5 %.

M1's conduction loss (its channel current times the drop from IN to OUT while
it conducts forward) is 5.47 uW at tt and 13.56 MHz on the extracted netlist.
A switch of fixed on-resistance would lose 20 uA x 0.8 x (2.0 V - 1.721 V) =
4.46 uW, with OUT at 1.721 V (Pout over the load). The measured loss is 23 %
above that, because M1 conducts as a diode until G1 has fallen. The test that
holds the schematic split to this hand figure within 20 % is kept as a listed
miss.


7. Gate stress
==============

The largest gate-to-terminal voltage is M1's gate to source at the negative
input peak, where G1 sits at OUT and IN at -2.0 V. On the extracted netlist it
is 3.72 V at tt, 3.68 V at ss_hot and 3.75 V at ff_cold (section 4), and the
crossings at 2.2 V input reach 4.15 V (ff, -40 C) and 4.07 V (ss, 125 C) on
the schematic (*rudrect-primitives: crossings study*, commit 1d44f2e). M1,
M3, M4 and M5 are at the lengths for which the kit states its 3.3 V rating. Every
figure is above the kit's 3.3 V rating for the thick oxide. This is a
breach of the kit's rating. M1's drain-source voltage reaches the same value,
below its 5.3 V breakdown, and the gates of M4 and M5 see the same swing
against their drains. A longer channel does not lower the voltage, and the
stress follows from a ground-referenced input with OUT at 1.64 V or more.
Lowering the reverse-phase level of G1 below OUT has not been tried.


8. Start-up
===========

The startup bench starts with the store empty, loads OUT with 82 kOhm and
counts the cycles until OUT stays within 2 % of its mean over the last 10 of
600 cycles. It exits with an error when that mean moves by more than 1 mV
against the 10 cycles before. The counts are in section 4.


9. Faults
=========

The four faults below are planted by the sign-off run in a copy of the
project, each from a patch in ``tests/faults/``. The run at commit 4b1f905
caught all four.

.. list-table::
   :header-rows: 1
   :widths: 20 44 36

   * - Fault
     - Patch
     - Caught by
   * - undersized_m4
     - the layout generator draws M4 at half its width
     - lvs of active_diode, device size
   * - undersized_m4_bias
     - M4 weakened to 1.58/10 um in the record and the schematic, so its
       sink no longer reaches the Rb2 current within the turn-on window
     - row vce_13m56, VCE 73.90 % at ss_hot extracted (71.45 % on the
       schematic)
   * - shorted_rb2
     - Metal1 from Rb2's P head to its ground ring
     - the project's connectivity test of the drawn block
       (tests/test_block_nets.py), because signoff's lvs stops with an
       error on a resistor whose ends share a net
   * - opened_m1_strap
     - the gate strap of a multi-finger switch stops one finger short
     - lvs of active_diode


10. Design closure
==================

The figures of this section belong to the sizes that closed the locked corners
before the sizing search, with M2 of 3.265, M4 of 2.24 and M5 of 2.44 um, and
were made at commit 9126cdc. The sizing search then moved them, first at
L of 0.45 um and then at the kit's rated lengths, to the record of section 2
(*rudrect-primitives: sizing search*). The closure ran the rect bench at the
three locked corners and at 13.56 and 27.12 MHz for each variant (``python3 -m
rudrect.study.closure``). The margin of a variant is its least margin over the
four binding rows (PCE and VCE at 13.56 MHz, PCE at 27.12 MHz, reverse charge
at 13.56 MHz) and the three corners. The attempts are listed below. Each row
was rerun at commit 9126cdc by ``python3 -m rudrect.study.closure --base
--variant LABEL:SETTINGS``, with the settings given in the table applied to
the record of that commit.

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
     - record before the search with M2.w=3.025, Rb5 569 kOhm
     - +0.99
     - reverse 4.01 % at ff_cold
   * - record before the search
     - section 2 with M2.w=3.265, M4.w=2.24, M5.w=2.44
     - +1.37
     - reverse 3.63 % at ff_cold

The review point is the start point of the plan. It reproduces the plan's PCE
and VCE within 0.05 point, and its reverse charge reads up to 0.15 point
higher, because the plan took it from the OUT-side probe. search1 is a
coordinate search from the review point (``python3 -m rudrect.study.search``,
846 bench runs), which stalled between VCE at ss_hot, reverse charge at
ff_cold and PCE at ss_hot. random18 is the best of 40 points drawn around
search1 (``python3 -m rudrect.study.search --sample 40 --seed 1`` with
search1's sizes as ``--set``), and a rerun of that command at commit 5b5385e
drew the same point with the same margin. The record is a coordinate search
from random18 with a step of 8 % (426 bench runs). The two coordinate searches
ran from the work tree while the code of commit 9126cdc was written, and were
not rerun. Lengths of 0.5 um on M1 and M2, or 0.6 um on M4 and M5, cost 1.2
and 0.5 points of VCE at ss_hot in single trials on search1, made the same
way, and were not kept.

The Rb5 sweep below holds the rest of that record and was made at commit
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


.. include:: active_diode_curves.rst


12. Open items
==============

The following items are not met and are tracked in ``signoff/pending``.

* Two crossings of the operating range miss on the extracted netlist with
  mismatch: VCE 81.72 % at ss, 125 C, wcs and 1.8 V (sample 7) and reverse
  charge 5.81 % at fs, -40 C with rhigh at wcs and rppd at bcs (sample 1).
  Eleven miss on the same netlist with the kit's pre-layout device
  capacitance, worst VCE 79.69 % and reverse charge 7.12 % at the same
  crossings. Three recorded attempts of the sizing search found no size
  that holds both worst crossings with the 0.3 point asked, so the row is
  marked out of reach (*rudrect-primitives: sizing search*, section 5).
* The locked corners keep 1.60 points of margin as signed off but only
  0.31 point with pre-layout device capacitance (PCE 75.31 % at ss_hot),
  where the sizing search asks for 1 point.
* The rect bench gives no figure for the record at 108.48 MHz, because G1
  rises while IN is still above OUT there, as for W1 of 45 um in
  *rudrect-primitives: W1 study*. The bench test of that frequency runs M1
  narrowed to 20 um.
* The gate stress breaches the kit's rating (section 7).
* The stretch rows pce_54m24 (61.59 % at ss_hot after extraction) and
  reverse_27m12 (6.64 % at ss_hot after extraction) are missed. Both were
  better at L of 0.45 um (67.16 % and 4.68 %).


.. include:: prelayout.rst
