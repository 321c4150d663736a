.. ===========================================================================
.. primitives.rst    datasheet of the layout primitive library
.. ===========================================================================

=====================================
rudrect-primitives: primitive library
=====================================

The library draws every cell from SG13G2 kit layers with ``klayout.db``. No kit
PCell is used. Each cell has a generated xschem symbol and schematic, and is
signed off by ``signoff run signoff/primitives.toml`` (the kit's KLayout DRC,
Magic and Netgen LVS, Magic extraction, and the benches in ``benches/`` on the
extracted netlists). The figures below come from that run at commit a6cf47d.


1. Cells
========

The signed-off instances are listed below, with their bounding box area as
reported by the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 14 44 14 14

   * - Cell
     - Instance
     - Ports
     - Area (um2)
   * - switch_p
     - sg13_hv_pmos, W 60 um in 12 fingers, L 0.45 um, N+ well ring
     - D G S B
     - 119.9
   * - switch_n
     - sg13_hv_nmos, W 20 um in 4 fingers, L 0.45 um, P+ substrate ring
     - D G S B
     - 50.0
   * - pair_p
     - two diode-connected sg13_hv_pmos, W 8 um in 4 units each, L 1 um,
       ABBA twice with a dummy at each end, N+ well ring
     - A B S W
     - 97.7
   * - inverter
     - sg13_hv_pmos 3 um over sg13_hv_nmos 3 um, L 0.45 um, common gate
     - IN OUT VDD VSS
     - 61.4
   * - res_rhigh
     - rhigh serpentine, 0.5 um wide, 11 segments, target 699.98 kOhm
     - P M B
     - 231.2
   * - res_rppd
     - rppd serpentine, 0.5 um wide, 2 segments, target 19.999 kOhm
     - P M B
     - 83.4
   * - cap_array
     - four cap_cmim units of 72.975 um square, target 32.00 pF
     - PLUS MINUS
     - 21948
   * - guard_sub
     - P+ substrate ring around an empty 20 x 10 um field
     - B
     - 233.6
   * - guard_well
     - N+ n-well ring around an empty 20 x 10 um well
     - B
     - 262.6

The gate strap of a switch is Metal1 along the lower end of the fingers and is
fed only at its left end, where a Via1 lands it on Metal2. Sources join a
Metal1 strap at the upper end and drains a Metal2 plate over the fingers. The
pair's A and B straps are equally long on Metal1, A below the row and B above.
The dummies of the pair sit on A's outer drain columns with their gates on A,
so they are shorted and LVS drops them.


2. Specification rows
=====================

Every row of the primitive specification is met on the extracted netlists.
The results are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 22 14 14 14

   * - Row
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - switch_ron
     - at most 220 Ohm
     - 134.5
     - 186.3
     - 101.0
   * - pair_offset
     - mean +/- 3 sigma within +/- 15 mV
     - -4.98 to +5.27
     -
     -
   * - inverter_threshold
     - 0.35 to 0.65 of vdd
     - 0.427
     - 0.445
     - 0.407
   * - rhigh_error
     - at most 3 %
     - 0.0002 %
     -
     -
   * - rppd_error
     - at most 3 %
     - 0.00002 %
     -
     -
   * - cap_error
     - at most 3 %
     - 0.14 %
     -
     -

The pair offset is taken over 16 mismatch samples at tt. The mean is 0.15 mV
and 3 sigma is 5.12 mV.

Note that the extraction carries the schematic's l and b into the resistor
devices, so the two resistor rows compare the generator's target formula with
the kit model and not the drawn length. The drawn body is held to the plan by
its own test (straight length, bends and body area). The resistor target uses
both width offsets of the kit model: the subcircuit narrows w by 0.04 um for
rhigh (widens by 0.006 um for rppd), and the r3_cmc card does so once more.
With the first offset alone the rhigh target was 9.5 % off the simulated value
in an earlier run of the same bench.

The capacitor error of 0.14 % is the extracted wiring capacitance (about 46 fF
between the plates and from TopMetal1 to the substrate) on top of the units.


3. Open items
=============

The two guard ring cells pass DRC and extraction, but signoff's LVS fails any
schematic that holds no device, and a ring alone holds none. Both rows stay
pending with a reason that starts with 'tool:'. The ring test of the project
(one closed Activ and Metal1 ring, contacts on it within the LU.d distance, the
port on the ring) stands in.
