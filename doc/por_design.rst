.. ===========================================================================
.. por_design.rst    design note of the power-on reset
.. ===========================================================================

==================================================
rudrect-primitives: power-on reset design note
==================================================

The cell ``por`` watches the rectified rail (VDD, OUT of the rectifier) and
holds RST_N low until VDD has passed the rising trip and a hold time has
run out. It pulls RST_N low again once VDD falls below the falling trip. It
holds no reference other than device thresholds and resistor ratios, and it
is built from sg13_hv_nmos, sg13_hv_pmos, rhigh and cap_cmim only. Its sizes
are the ``por`` part of the sizing record, written by ``python3 -m
rudrect.sizing --por`` from the equations of section 2, and the schematic
and the layout (``rudrect/blocks/por.py``) are generated from that record.

The ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Port
     - Direction
     - Description
   * - VDD
     - supply
     - rectified rail
   * - RST_N
     - output
     - reset, low while asserted, drives 50 fF
   * - GND
     - supply
     - ground and substrate


1. Circuit
==========

The cell has the four stages of *rudrect-primitives: Architecture*,
section 10.1, with the detector changed before the trial recorded in
*rudrect-primitives: design review table*, section 6.

.. list-table::
   :header-rows: 1
   :widths: 20 36 44

   * - Stage
     - Devices
     - Function
   * - reference
     - MPD, MPA, MNA, MNB, R1, CP; start-up CS, MNS, MK
     - beta multiplier, I = n Ut ln 8 / R1, PTAT and set by the rhigh sheet
   * - detector
     - MG1, MG2, MGS, R2, MDET, ML, MBAD
     - MDET (1.68/10 um) from VDD against a sink of 4 I, gate on gd = Ig R2
   * - Schmitt trigger
     - P11 to N13, inverter P14, N14
     - squares the detector output d into db and dg; dg switches MGS
   * - hold
     - MHX, MHC, MHG, CH, MDIS, MCL; fast fall RM, CM, MFP, MFN, MFD, MFH,
       MFR, MFB
     - CH charged from a 4 I mirror after the rail is good, emptied on a low
       rail
   * - output
     - P21 to N23, driver P24, N24, CB
     - second Schmitt trigger on the hold node and the RST_N driver

MG1 feeds 4 I into R2, and while RST_N is asserted MG2 adds 1.5 I through
MGS, so gd sits at 5.5 I R2 during power-up and at 4 I R2 after release. d
rises once VDD exceeds VSG of MDET at 4 I above gd. The rising trip is
therefore

    trip_rise = VSG(MDET, 4 I) + 5.5 I R2,  trip_fall = VSG(MDET, 4 I) + 4 I R2

VSG falls with temperature while I R2 rises, because I is PTAT, and I R2
depends on the ratio of R2 to R1 only, so the rhigh sheet corner moves it
little. No resistor sees the rail, so the branch currents are set by the
mirrors and change by less than 1 mV of trip between a 1.7 V and a 2.0 V
rail. After release the supply current is that of MPD and MPA (I each), ML
and MG1 (4 I each), 10 I in all. The detector sinks 4 I so that d falls
within a few microseconds of a rail drop at -40 C, where I is about 2.5 nA.
With a sink of I, d fell so late on a 100 us fall that the triggers, at
0.6 to 0.7 V of rail, could no longer drive db and hb.

The start-up is capacitive and draws no static current. On a fast ramp CS
lifts s, which turns on MK to pull p down and start the loop, and MBAD to
hold d low. MNS clears s once n carries current. On slow ramps the loop
starts from leakage, at about 0.5 V at tt and 0.42 V at 125 C. Below that
s sits near half the rail, and MBAD (8/1 um) must outweigh MDET, whose gate
is still near ground, or the detector reports a good rail at 0.3 V and the
hold node charges. At sf, -40 C MBAD does not outweigh MDET, and d rises with
the rail from about 0.55 V. The kick then pulls p to within 0.2 V of ground
while the reference is still starting, and MHC would fill CH in under 100 us.
MHX, a PMOS in series with MHC whose gate is on s, keeps the hold source off
until MNS has cleared s, and by then ML holds d low.

CH is charged through MHG from MHC, a 4 I mirror of the reference, while db
reports a good rail and s is low, and emptied by MDIS otherwise. The hold
time is C V / 4 I to the upper threshold of the output trigger (1.13 V at
1.7 V, tt). On a fast fall, m stays near the old rail on CM (RM CM about 20
us). Once m is a threshold above VDD, MFP drives f up to m, and f turns on
MFD, MFH and MFR, which clear d, the hold node and RST_N from the charge on
CM, and MFB, which lifts hb towards VDD against CB, so that P24 stays off
once f decays. On a 10 ms fall m lags VDD by 4 mV and the path stays off. In
a dip from 1.45 to 0.7 V at ss, -40 C the detector trigger drives db up too
slowly for MDIS, so the fast-fall path must hold h and RST_N low for the
whole dip. MFN's gate sits on the low rail there, and with MFN at 0.5/4 um f
rose to only 0.69 V for about 1.5 us. Drawn 0.5/10 um, MFN leaves f above 1
V through the dip. On a 100 us fall from 2.0 V it lags by about 0.4 V, and
at -40 C with slow PMOS the path can fire late in the fall, below the
falling trip.


2. Sizing
=========

The equations and inputs of ``rudrect/por_sizing.py`` are listed below. The
slope factor, VSG of MDET and the gain of MG1 over its mirror were read from
a trial run at tt on an earlier set of sizes, and the result was checked
against a full run (section 5).

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Quantity
     - Equation or input
     - Record
   * - I
     - iq target 76.86 nA / 10
     - 7.69 nA at tt
   * - R1
     - 1.073 Ut ln 8 / I
     - 7.509 MOhm, two rhigh serpentines
   * - R2
     - (1.19 V - 0.748 V) / (5.5 I x 0.963)
     - 10.86 MOhm, three rhigh serpentines
   * - hysteresis
     - 1.5 I R2 x 0.963
     - 121 mV at tt
   * - CH
     - 4 I x 10.6 us / 1.13 V
     - 288 fF, 13.865 um square
   * - RM, CM
     - 20 us lag
     - 10 MOhm, 2 pF (36.515 um square)

Each rhigh resistor is a string of serpentines of at most 5 MOhm, because one
serpentine of 0.5 um rhigh holds at most 6.77 MOhm within the kit's 100
bends. MNA, MNB and ML are drawn at 4/8, 32/8 and 16/8 um, four times the
area that their W/L needs, because in weak inversion a threshold offset
moves the current by 1/(n Ut) per volt, and with 1/2 um devices 16 mismatch
samples at ff_cold fell to 0.935 V (design review, D1). Larger PMOS mirrors
were tried as well and dropped, because their gate capacitance on p made the
simulator's step stall at the trips. Every gate that sees the rail has L of
at least 1 um. MDET is drawn at 1.68/10 um, twice the W/L of 1/12 um at
the longest gate of the kit's HV devices (10 um), and MNB and ML in fingers
of at most 8 um, the widest finger drawn. VSG of MDET at 4 I on 2/12 um is
the 0.695 V of the trial run at I on 1/12 um plus 53 mV, the step that a
diode-connected MDET shows between the two at tt. MFP is 4/1 um and MFN
0.5/10 um, so that MFP outweighs MFN once m is a threshold above the rail,
also in a dip where MFN's gate sits at 0.7 V.


3. RST_N below the thresholds
=============================

RST_N must stay low for VDD from 0.6 V up to the rising trip, including the
range where the devices are below threshold. CH can only be charged by MHC,
a mirror of the reference, through MHX, which is off while the start-up node
s is up, so until the reference carries current and has cleared s the hold
node stays at 0 V whatever the detector reports, and the output trigger and
driver keep RST_N low. These are CMOS stages whose inputs sit at VDD or at
0 V, so below threshold the conducting device still outweighs the other by
about exp(VDD / n Ut), and RST_N follows GND down to a few hundred millivolts
of VDD. On fast ramps CS also holds d low through MBAD. Once the reference
runs, ML holds d low until the rising trip. With MBAD left out of the
schematic at tt, the 10 ms ramp released RST_N at 0.48 V without MHX and at
the rising trip of 1.18 V with it (runs on the schematic of commit
f71602e through the crossings study's runner at commit baf373e; the case
is held in tests/test_por_runs.py). The highest RST_N while VDD
rose from 0.6 to 1.0 V was 19 mV (1 us ramp, ff_cold) in the sign-off run of
section 5.

A fast return of the rail after a short outage is the hard case. On the
1 us falling edge the output trigger's node hb is pushed below ground through
the gate capacitance of P24, and it stays there while VDD is at 0 V. On the
return edge P24 then conducts before the trigger drives hb, and the
extracted layout without CB pulled RST_N up to 0.60 V at VDD = 0.84 V
(power-cycle bench, ff_cold). CB, a 6 um square cap_cmim from VDD to hb,
carries hb up with the rail, so that N24 holds RST_N low until the trigger
takes over (*rudrect-primitives: design review table*, section 7).

CH also empties without gate drive when VDD collapses. The drain of MCL (p+
in a VDD-tied n-well, gate and source on VDD) forward-biases once h is a
diode drop above VDD, and MHG, MHC and MHX conduct backwards into VDD, so h
follows a falling VDD. With MDIS and MFH both removed, the power-cycle bench
still finds a reset width of at least 1 us after 10 us at 0 V
(tests/test_por_runs.py, review finding P4).


4. Layout
=========

The cell is 148.3 by 128.4 um (19034 um2). The PMOS devices stand in one row
at the top, the NMOS devices in a row turned over below it, so that every
gate strap faces the channel between the rows. Each device keeps its own
tie ring, and the rings of a row are joined on their channel side into one
VDD and one GND ring line. MFP, whose body is m, sits at the end of the
PMOS row in a well of its own, 1.86 um from the VDD well. The rhigh units
fill two rows under the NMOS row (R2 above R1 and the first RM unit), turned
over so that their P heads face up, and the last row holds the second RM
unit and the caps CS, CP, CH, CM and CB. The NMOS tie rings stand close
enough for their pSD to merge, or a pSD space apart, never between.
Sources on their body net are strapped to their ring in Metal1, and the GND
ends of R1 and R2 go to their own substrate rings.

Every other terminal is brought to its net's Metal4 track in the channel by
a Metal3 stub, after a short Metal2 jog inside its own ring where needed.
The stub positions are chosen by ``rudrect/blocks/channel.py``, which places
fixed positions first, then the longest stubs, and refuses a placement in
which two stubs of different nets come closer than the Metal3 space. Each
net has its own track, so no two tracks meet. The caps reach the stubs
through a Metal5 tab on the bottom plate and a TopMetal1 tab down to a Metal5
island for the top plate.

The devices whose ratios set the trip stand side by side in one orientation:
MPD, MPA, MG1, MG2 and MHC in the PMOS row, MNA, ML and MNB in the NMOS row,
and the units of R1 and R2 in two neighbouring rows with the same turn. The
hold capacitor's discharge device MDIS and the drain of MCL (p+ in the VDD
well) are drawn as in the schematic, and LVS holds them to it.

5. Crossings
============

The trips combine a VSG that falls with temperature and an I R2 that rises
with it. Over the crossings of the operating range (ss, ff, sf and fs at -40
and 125 C, each with the passive corner at bcs and wcs) the rising trip of
the reference circuit in the trial of section 6 of the design review table ran
from 1.043 to 1.331 V, so the resistor term grows faster than VSG falls and
the cancellation is partial (design review, D4). The crossings of the
record are run by ``python3 -m rudrect.study.por_crossings`` on the
schematic and listed below. Every row holds at every crossing. The rising
trip spans 1.07 to 1.36 V, and its least margin is 17.6 mV at ss, 125 C
with the passives at bcs, where the rhigh sheet is lowest and I is largest.
These runs have no mismatch, and the mismatch rows are configured at tt and
ff_cold only, so a sample at that crossing is not covered.

.. include:: por_crossings.rst

These crossings ran on the schematic of commit 88b6622, before MDET was
redrawn at 0.84/10 um and CB was added. The crossings of the signed-off
layout are in *rudrect-primitives: power-on reset*, section 4.


6. Figures
==========

The figures of the signed-off cell, on the schematic, on the extracted
netlist and on the extracted netlist with pre_layout=1, are in
*rudrect-primitives: power-on reset*, sections 2 and 3. The least margin in
volts was 32.4 mV on the schematic (sample 13), 61.0 mV extracted and
62.5 mV with pre_layout=1 (sample 16), each for trip_rise_mc at ff_cold.

The schematic brown-out trial at 200 nA or less, which the plan asks for
before layout, was the brownout row of ``signoff run signoff/por.toml`` at
commit 5c8f595 on the schematic: RST_N stayed at or below 0 V through the
5 us dip to 0.7 V at every corner, the reset width after it was at least
17.8 us, and iq was at most 71.1 nA.

One point of each figure kind was held to a hand figure at tt
(tests/test_por_runs.py): the rising and falling trip against the equation
of section 1 within 30 mV, the reset width on the 100 us ramp against the
ramp time from 1.0 V to the trip plus the hold time within 30 %, iq
against 10 I within 15 %, and the rail bench's release_cycles at 2.0 V input
against the reset width of the 1 us ramp times 13.56 MHz within 10 %.


7. Open items
=============

The following items are open.

* The detector's gate bias node gd is pulled through its capacitance to VDD
  on a fast edge and recovers through R2 over about 20 us, so a dip of 5 us
  to 100 mV below the falling trip is caught only by the fast-fall path
  (design review, D2), which since MFN is 0.5/10 um asserts RST_N on that
  dip from 1.7 V at tt; no other corner or rail was run for it. The locked
  brown-out row (a dip to 0.7 V) holds through the fast-fall path.
* db, the detector trigger's output, is pushed below ground on a fast
  falling edge as hb was, and nothing like CB holds it (design review
  table, section 7, E3).
* With the worst mismatch sample of the sign-off at commit 50cf204, the
  rising trip at ff, -40 C, wcs falls to 0.989 V, under the 1.00 V limit,
  and the simulator's step stalled on p at a trip in one mismatch run of
  the sign-off at commit ef8336a and in one crossing run at commit 50cf204
  (*rudrect-primitives: power-on reset*, section 4).
* MHX holds the hold node empty only while d falls before MNS clears s.
  In the reviewer's runs of trial T15 (MHX with MFH at 8/1 um, before MFN
  was lengthened) d led s by 18.7 us or more on 100 ms ramps at sf, -40 C,
  bcs, and the taken cell was not measured for it (design review table,
  section 9, R8).
* The falling trip on a 100 us ramp lay at 0.40 to 0.93 V at the -40 C
  crossings of the cell of commit fd68235 (0.40 V at ss, wcs, 2.0 V),
  below the logic's 1.0 V (R4). No locked row reads it, and the crossings
  of the present cell do not print it.
* The stretch row iq_low (50 nA) is missed at every locked corner (102.4 nA
  at ss_hot), because the detector now sinks 4 I.
