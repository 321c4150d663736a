.. ===========================================================================
.. por.rst    datasheet of the power-on reset
.. ===========================================================================

====================================
rudrect-primitives: power-on reset
====================================

The cell ``por`` watches the rectified rail and holds the tag's logic in
reset while the rail is too low. RST_N stays low until VDD has passed the
rising trip and a hold time has run out, and falls again once VDD drops below
the falling trip. A PTAT reference sets a current I, and a long PMOS (MDET)
against a sink of 4 I compares the rail with a gate bias Ig R2, so the trip
combines a threshold that falls with temperature and a resistor drop that
rises with it. A Schmitt trigger squares the detector output and switches
the gate bias between 5.5 I and 4 I for the hysteresis. A hold capacitor
charged from a 4 I mirror sets the reset width, a fast-fall path clears it
and lifts the output trigger on a sudden drop, and a second Schmitt trigger
drives RST_N. The hold source is cut while the start-up node is up, so the
start-up kick of the reference cannot charge the hold capacitor. The cell holds no reference other than device
thresholds and resistor ratios, and no ideal element. Its equations, sizing
and behaviour below the device thresholds are given in *rudrect-primitives:
power-on reset design note*. The top cell ``tag_supply`` places it on OUT
of the signed-off rectifier.

``signoff run signoff/por.toml`` at commit 50cf204 ended in SIGNOFF PASS on
both cells: every binding row met on the extracted netlists at tt, ss_hot
and ff_cold and under mismatch, DRC, LVS and extraction passed, and both
planted faults were caught. The stretch row iq_low is missed.


1. Ports
========

The ports of both cells are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 14 12 50

   * - Port
     - Cell
     - Direction
     - Description
   * - VDD
     - por
     - supply
     - watched rail, OUT of the rectifier in tag_supply
   * - IN
     - tag_supply
     - input
     - RF input of the rectifier
   * - OUT
     - tag_supply
     - output
     - rectified rail, 100 pF store
   * - RST_N
     - both
     - output
     - reset, low while asserted, drives 50 fF
   * - GND
     - both
     - supply
     - ground and substrate


2. Specification
================

The figures below are the extracted netlists' at the three locked corners, as
``signoff run signoff/por.toml`` at commit 50cf204 wrote them to its
spec/values.csv, from which they were copied. The ramp rows use the ramp time
the row names (10 ms for the trips, the worst of 1 us and 100 us for width
and low level), the iq row the worse of 1.7 and 2.0 V, and the rail rows the
rectifier's input amplitude at 13.56 MHz with a 20 uA load.

.. list-table::
   :header-rows: 1
   :widths: 20 18 14 14 14 14

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
     - Least margin
   * - trip_rise
     - 1.00 to 1.38 V
     - 1.186 V
     - 1.299 V
     - 1.092 V
     - 81.4 mV
   * - trip_fall
     - 0.85 to 1.33 V
     - 1.047 V
     - 1.119 V
     - 0.980 V
     - 130 mV
   * - hysteresis
     - 50 to 300 mV
     - 140 mV
     - 180 mV
     - 112 mV
     - 62 mV
   * - width, 1 us ramp
     - 1 to 50 us
     - 19.6 us
     - 19.9 us
     - 17.9 us
     - 14.7 us (both ramps)
   * - width, 100 us ramp
     - 1 to 50 us
     - 30.2 us
     - 35.3 us
     - 23.6 us
     -
   * - low_ramp
     - at most 0.2 V
     - 36.4 mV
     - 29.7 mV
     - 39.0 mV
     - 161 mV (all ramps)
   * - stall
     - at most 0.2 V
     - 0.0 mV
     - 0.0 mV
     - 0.0 mV
     - 200 mV
   * - brownout
     - at most 0.2 V
     - 0.0 mV
     - 0.0 mV
     - 0.0 mV
     - 200 mV
   * - brownout_width
     - at least 1 us
     - 20.1 us
     - 20.3 us
     - 18.4 us
     - 17.4 us
   * - glitch
     - at least 0.8
     - 0.9999
     - 0.9998
     - 0.9999
     - 0.20
   * - power_cycle
     - at least 1 us
     - 19.6 us
     - 19.9 us
     - 17.9 us
     - 16.9 us
   * - iq
     - at most 200 nA
     - 76.9 nA
     - 102.4 nA
     - 69.6 nA
     - 97.6 nA
   * - release_cycles, 2.0 V
     - at most 2000
     - 265
     - 274
     - 241
     - 1726
   * - release_cycles_1v8
     - at most 2000
     - 287
     - 335
     - 249
     - 1665
   * - rail_hold, 1.24 V
     - at most 0.2 V
     - 0.26 mV
     - 0.27 mV
     - 0.24 mV
     - 200 mV
   * - iq_low (stretch)
     - at most 50 nA
     - 76.9 nA
     - 102.4 nA
     - 69.6 nA
     - missed by 52.4 nA

The least margin of each row on the three netlists is listed below. The
schematic and pre-layout columns were made at commit 35fc3e6 by ``python3 -m
rudrect.study.por_prelayout``, the first on the schematic netlist of commit
50cf204 with pre_layout=0 marked on every transistor, which the study turns
back to the models' default, the second on the sign-off's extracted por of
commit 50cf204. Each ran 59 runs, none of which failed. The rail rows and
area are not in that study. The schematic lists its instances in an order
of its own, and its lowest sample is 13.

.. list-table::
   :header-rows: 1
   :widths: 20 26 26 28

   * - Row
     - Schematic
     - Extracted
     - Extracted, pre_layout=1
   * - trip_rise
     - 83.2 mV (ss_hot)
     - 81.4 mV (ss_hot)
     - 79.7 mV (ss_hot)
   * - trip_fall
     - 131 mV (ff_cold)
     - 130 mV (ff_cold)
     - 129 mV (ff_cold)
   * - hysteresis
     - 59.2 mV (ff_cold)
     - 61.7 mV (ff_cold)
     - 64.0 mV (ff_cold)
   * - trip_rise_mc
     - 33.0 mV (ff_cold, 13)
     - 22.0 mV (ff_cold, 6)
     - 23.5 mV (ff_cold, 6)
   * - trip_fall_mc
     - 84.3 mV (ff_cold, 13)
     - 75.6 mV (ff_cold, 6)
     - 74.3 mV (ff_cold, 6)
   * - width
     - 14.3 us (ff_cold)
     - 14.7 us (ss_hot)
     - 13.6 us (ss_hot)
   * - low_ramp
     - 183 mV (ff_cold)
     - 161 mV (ff_cold)
     - 157 mV (ff_cold)
   * - stall, brownout
     - 200 mV
     - 200 mV
     - 200 mV
   * - brownout_width
     - 14.7 us (ff_cold)
     - 17.4 us (ff_cold)
     - 17.5 us (ff_cold)
   * - glitch
     - 0.20
     - 0.20
     - 0.20
   * - power_cycle
     - 14.2 us (ff_cold)
     - 16.9 us (ff_cold)
     - 17.0 us (ff_cold)
   * - iq
     - 97.6 nA (ss_hot, 2 V)
     - 97.6 nA (ss_hot, 2 V)
     - 97.6 nA (ss_hot, 2 V)


3. Mismatch
===========

The mismatch rows run 16 samples at tt and at ff_cold, the corner with the
highest thresholds. The statistics of the extracted netlist in the sign-off
run of section 2 are listed below. Sample 6 gives the lowest trips at both
corners. The same seed gave other trips after each change of layout, and
the extracted netlists of those layouts list their instances in another
order, so a sample is not the same set of device offsets from one layout to
the next. The lowest rising
trip at ff_cold was 1.061 V (sample 16) in the sign-off at commit fd68235,
1.037 V (sample 14) with MHX added at commit f71602e and 1.022 V (sample 6)
here, while the trips without mismatch moved by at most 0.51 mV.

.. list-table::
   :header-rows: 1
   :widths: 18 12 14 14 14 14

   * - Row
     - Corner
     - Least
     - Greatest
     - Mean
     - Sigma
   * - trip_rise_mc
     - tt
     - 1.116 V
     - 1.286 V
     - 1.183 V
     - 41.3 mV
   * - trip_rise_mc
     - ff_cold
     - 1.022 V
     - 1.194 V
     - 1.089 V
     - 41.7 mV
   * - trip_fall_mc
     - tt
     - 0.992 V
     - 1.129 V
     - 1.045 V
     - 33.0 mV
   * - trip_fall_mc
     - ff_cold
     - 0.926 V
     - 1.065 V
     - 0.979 V
     - 33.6 mV


4. Crossings
============

The ramp, brown-out and iq benches ran once outside CI on the extracted
netlist of the sign-off run of section 2, at every skewed process and
temperature end, with the passive corners at bcs and at wcs, on rails of
1.45 and 2.0 V, and with the mismatch sample that gave the least trips in
that run (sample 6). The runs were made at commit 50cf204 by ``python3 -m
rudrect.study.por_crossings --netlist NETLIST --rails 1.45,2.0 --sample 6
--workers 6``, whose CSV is committed beside the report. The same crossings
at 1.7 V without mismatch ran on an earlier schematic (*rudrect-primitives:
power-on reset design note*, section 5), and those of the cells before MHX
and before the detector was resized are in *rudrect-primitives: design
review table*, sections 8 and 9.

The cell misses at three of the 192 runs, so its corners are not closed.
The misses are listed below.

* At ff, -40 C, wcs the rising trip on the 10 ms ramp was 0.989 V (1.45 V
  rail) and 0.993 V (2.0 V rail), under the 1.00 V limit, so RST_N also
  rose before VDD reached 1.0 V (low_max 0.999 and 0.998 V). Sample 6 moved
  the rising trip at ff_cold from 1.092 to 1.022 V in the sign-off run, and
  the wcs passives lower it by about 30 mV more.
* The 10 ms ramp at ff, -40 C, bcs, 2.0 V gave no value, because the time
  step stalled on the mirror gate p on the falling ramp at 25.6 ms. The same
  deck with reltol 5e-5, with a 5 us step limit or with chgtol 1e-18, run
  outside the study, gave a rising trip of 1.023 V and a falling trip of
  0.925 V.

The cases that the cell before MHX missed held. At sf, -40 C, bcs the rising
trip was 1.048 V (1.45 V rail) and 1.050 V (2.0 V rail), and at ss, -40 C,
bcs, 1.45 V RST_N stayed below 0.2 V while VDD sat in the dip, with 14.8 us
of reset after it. Every other run met its rows. The least margins there
were 4.2 us on the 100 us width (ss, -40 C, wcs, 1.45 V), 8.95 us on
brownout_width (fs, -40 C, bcs, 1.45 V) and 42.0 nA on iq (ff, 125 C, bcs,
2.0 V). The 100 ms ramp is not among the crossings. On the same extracted
netlist with sample 15 it gave a rising trip of 1.063 V (1.45 V rail) and
1.064 V (2.0 V rail) at sf, -40 C, bcs, in runs through the crossings
study's runner and decks at commit baf373e.

.. include:: por_crossings_extracted.rst


5. Current and area
===================

After release the cell draws the current of MPD and MPA (I each), ML and MG1
(4 I each), 10 I in all, and the rail moves it by less than 0.4 nA between
1.7 and 2.0 V (section 2). The cell ``por`` is 19034 um2 (its bounding box,
against the specification's 20000 um2), about half of it the rhigh
serpentines of R1, R2 and RM and a fifth the 2 pF of CM. ``tag_supply`` is
112900 um2, most of it the rectifier's store. With the power-on reset on
OUT the rectifier's PCE was lower by 0.25 to 0.38 points and its VCE by at
most 0.04 points at its three locked corners, on the extracted tag_supply
of the sign-off at commit fd68235 against the rectifier extracted by
``signoff extract signoff/rectifier.toml rectifier`` at the same layout, in
runs of ``python3 -m rudrect.study.supply_rect`` at commit 3963e5a
(*rudrect-primitives: rectifier with the power-on reset on OUT*). That
study was not run again on the cell of section 2, whose iq differs from
the cell of commit fd68235 by less than 0.1 nA at every locked corner.


6. Waveforms
============

The ramp bench at a 100 us ramp and the brown-out bench, on the extracted
netlist of the sign-off run of section 2 at the three corners, are shown
below. Both plots were drawn by ``python3 -m rudrect.study.por_waves``
with ``--netlist`` set to the netlists/por.spice of that run's folder.

.. image:: por_ramp.svg

.. image:: por_brownout.svg


7. Open items
=============

* The crossings of section 4 miss the rising trip at ff, -40 C, wcs with
  mismatch sample 6 (0.989 V), and one run there gave no value because the
  time step stalled on node p.
* The detector does not settle within 1 us (design review, D2). A 5 us dip
  from 1.7 V to 100 mV below the falling trip asserts RST_N at tt on the
  schematic only through the fast-fall path, which fires on that 0.75 V
  drop, and no other corner or rail was run for it.
* The falling trip on a 100 us ramp lies well below the 10 ms one at -40 C
  (design review table, section 8, R4), and no locked row reads it.
* iq_low, the stretch row, is missed at every locked corner.
