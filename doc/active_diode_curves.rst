.. ===========================================================================
.. active_diode_curves.rst    curves of the active diode rectifier
.. ===========================================================================

11. Curves
==========

The curves give PCE and VCE of the rectifier against frequency, input
amplitude and load current at the three locked corners. Each sweep holds the
other two conditions at the point where the specification's binding rows are
taken (13.56 MHz, 2.0 V and 20 uA). PCE is Pout over the power into IN, and
VCE is mean OUT over the input amplitude. The rect bench ran the extracted
netlist of the rectifier that the last sign-off run (``signoff run
signoff/rectifier.toml``) wrote, at commit 344415d, which ended in SIGNOFF
PASS. The figures were made at the same commit by ``python3 -m
rudrect.study.curves --netlist
build/signoff/rectifier/netlists/rectifier.spice --workers 2 --out
build/study/curves.csv --rst build/study/active_diode_curves_table.rst
--svg-folder build/study``, and the table and plots were copied into this
folder. At the binding points they repeat the sign-off run's own figures to
the two decimals given (PCE 77.92, 76.94 and 77.79 % at tt, ss_hot and
ff_cold).

A binding row applies only at its own frequency with 2.0 V, 20 uA and an
ideal source. Each plot marks a row's limit with a bar where the row binds
and draws the same level dotted along the rest of the curve, where it is
information and no limit. Every binding row is met at the points where it
binds. The least margins are 1.94 points for PCE and 1.91 points for VCE at
13.56 MHz (both at ss_hot), 1.72 points for the reverse charge at 13.56 MHz
(tt) and 7.35 points for PCE at 27.12 MHz (ss_hot). The loss shares quoted
below are shares of Pin - Pout, as the bench splits it.


11.1 Frequency
--------------

PCE and VCE against frequency at 2.0 V and 20 uA are plotted below.

.. image:: curves_frequency.svg

PCE falls from 77.92 % at 13.56 MHz to 63.80 % at 54.24 MHz at tt. It drops
below the 75 % of the pce_13m56 row from 27.12 MHz on at every corner, and at
20 MHz already at ss_hot (74.92 %). At 54.24 MHz it is also below the 65 %
of the pce_27m12 row at tt (63.80 %) and ss_hot (61.59 %), though 66.27 % at
ff_cold. VCE drops below the 82 % of the vce_13m56 row at 27.12 MHz at ss_hot
(80.28 %), at 40 MHz at tt and ss_hot, and at 54.24 MHz at every corner.

The loss moves into M1. At tt its loss grows from 5.53 to 12.30 uW over the
sweep at the same load, and its share from 57 to 71 %. The bias current that
moves M1's gate charge does not grow with frequency (Rb2 loses between 1.33
and 1.45 uW at tt), so G1 falls later after IN passes OUT, with a turn-on
delay of 0.65 ns at 13.56 MHz and 2.10 ns at 54.24 MHz, and M1 conducts as a
diode until G1 has fallen. The turn-off delay at tt stays between 3.8 and
4.8 ns, which is 6 % of the period at 13.56 MHz and 25 % at 54.24 MHz. The
reverse charge per cycle stays between 54 and 60 fC at every corner while
the forward charge per cycle falls with the period (1708 to 480 fC at tt), so
the reverse charge rises from 3.28 to 11.94 % of the forward charge at tt.
It is above the 5 % of the reverse_13m56 row from 27.12 MHz on at every
corner.


11.2 Input amplitude
--------------------

PCE and VCE against the input amplitude at 13.56 MHz and 20 uA are plotted
below.

.. image:: curves_amplitude.svg

PCE stays at 75 % or more over the whole sweep, with its least value of
75.30 % at ss_hot and 1.6 V. VCE drops below the 82 % of the vce_13m56 row at
1.6 V at tt (81.68 %) and at 1.6, 1.7 and 1.8 V at ss_hot (78.84, 80.48 and
81.82 %).

OUT sits an almost fixed voltage below the amplitude (0.32 V at ss_hot and
2.0 V, 0.34 V at 1.6 V), so VCE falls as the amplitude falls. The drop grows
a little at low amplitude because M4 and M5 have their gates on IN and less
overdrive, so both edges of G1 come later (at ss_hot the turn-on delay is
1.19 ns at 2.0 V and 2.66 ns at 1.6 V, the turn-off delay 4.90 and 6.11 ns).
M1's loss stays near 6.4 uW at ss_hot while the bias network loses 3.65 uW at
2.0 V and 1.79 uW at 1.6 V, so M1's share rises from 63 to 78 %. At the top
of the sweep PCE falls again at tt and ff_cold (76.95 % at ff_cold and
2.2 V), because the bias current through M4 and Rb2 grows with the amplitude
on M4's gate. Rb2 loses 2.34 uW there against 1.67 uW at 2.0 V.


11.3 Load current
-----------------

PCE and VCE against the load current at 13.56 MHz and 2.0 V are plotted
below.

.. image:: curves_load.svg

PCE drops below the 75 % of the pce_13m56 row at 5 and 10 uA at every corner,
down to 58.60 % at ff_cold and 5 uA. VCE drops below the 82 % of the
vce_13m56 row at 40 uA at tt (81.10 %) and at 30 and 40 uA at ss_hot (80.86
and 78.24 %).

The bias network draws a nearly fixed current against a smaller load. At tt
Rb2 loses 1.42 uW at 5 uA and 1.33 uW at 20 uA, and M2 to M5 with Rb2 and Rb5
take 78 % of the loss at 5 uA against 43 % at 20 uA. The reverse charge per
cycle stays between 55 and 59 fC at tt, so it is 9.65 % of the smaller forward
charge at 5 uA and 5.91 % at 10 uA, above the 5 % of the reverse_13m56 row at
both loads and every corner. At the heavy end the drop across M1 grows with
its current. Its conduction loss at tt rises from 5.47 uW at 20 uA to
13.84 uW at 40 uA, and OUT falls from 1.721 to 1.622 V.


11.4 Source resistance
----------------------

A resistor in series with the source lowers OUT at every load. The load
sweep at tt with 2 kOhm in series is plotted below. It was made at the same
commit on the same netlist by ``python3 -m rudrect.study.curves --netlist
build/signoff/rectifier/netlists/rectifier.spice --rsource 2000 --curves
load --corners tt --workers 2 --folder build/study/curves_2000ohm --out
build/study/curves_2000ohm.csv --rst
build/study/curves_2000ohm.rst --svg-folder build/study``.

.. image:: curves_load_2000ohm.svg

VCE is still taken over the open-circuit amplitude of 2.0 V, so at 20 uA it
is 73.17 % against 86.07 % from the ideal source, and 60.31 % at 40 uA. PCE
is taken from the power into IN and leaves out the resistor's own loss. It
is 79.72 % at 20 uA. No row binds behind a source resistance, so these
figures are information.


11.5 Figures
------------

Every point of the three sweeps is listed in the tables below, with the loss
shares of M1 and Rb2 and the delays of G1 as the bench prints them. A
negative turn-on delay is a G1 that falls before IN passes OUT.

.. include:: active_diode_curves_table.rst

The power into IN behind a source resistance and the output power of a
load point are checked by tests/test_study_curves.py on the schematic. With
2 kOhm in series at tt and 13.56 MHz, the power that the ideal source
delivers in a deck of the test's own must equal the bench's Pin plus the
mean loss of the resistor within 1 %. At 10 uA, Pout must equal the load
current times mean OUT within 0.1 %, which the study also checks at every
point.
