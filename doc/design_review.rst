.. ===========================================================================
.. design_review.rst    findings against the first-release plan
.. ===========================================================================

====================
Design review table
====================

This table holds every finding raised against *rudrect-primitives:
Architecture*, the first-release plan of the active diode rectifier. The
rectifier is the self-driven MOS diode of *High Frequency Limitations of Active
Rectifier Circuits for RFID Applications*, section II.A, drawn on SG13G2
thick-oxide devices. Each row gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. The primitive library
with its sign-off, the active diode and rectifier layouts with their
sign-off, the rect, ideal and startup benches, the faults, the sizing search
and the crossings study are built.

Findings R1 to R8 and N1 to N3 come from *Design review of the first-release
plan*. Their figures are from schematic-level ngspice trials of the reference
circuit with the kit's HV models (start sizes, 100 pF store, 20 uA sink, 2 V
sine) and are not results of the product. Cases S1 to S5 come from a second
review of the plan. They were found by reading the plan only, and none of them
has been simulated yet. Findings P1 to P5 are those of the review of the
power-on reset plan, and D1 to D5 come from the review of the power-on
reset's reference circuit, which replaced the detector of the plan.


1. Serious findings
===================

The serious findings of *Design review of the first-release plan*, section 1,
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 7 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - The kit's device current readouts carry no direction.
     - A 3/0.45 um HV PMOS with source at 1.64 V and gate at 0.6 V reads
       ``[ide]`` = +20.8 uA at VD = 1.0 V and +75.4 uA at VD = 2.0 V. A 0 V
       probe reads -20.8 and +75.4 uA. Only ``[sdint]`` flips, so a reverse
       charge built on the readouts is 0 % and the loss balance is 2 to 12 %
       off.
     - serious
     - The rect and ideal benches feed every device terminal through a 0 V
       source in their copy of the netlist. ``[ids]`` times ``[sdint]`` is
       the second method (Architecture, section 4). S3 moves the reverse_pct
       figure to that second method.
     - * one-PMOS probe deck in tests/test_bench_netlist.py: the probe reads
         -20.80 and +75.38 uA at VD = 1.0 and 2.0 V, equal to a series
         source; the kit readout agrees only as -[ids] times [sdint] for the
         PMOS, and the form with a plus sign stands as a listed miss
       * rect bench copy with G1 tied low through 1 mOhm, reverse_pct and the
         probe figure both above 50 % (tests/test_bench_runs.py)
       * the rect bench stops when the forward charge of the channel and of
         the terminal probes differ by more than 10 %
       * loss_balance_13m56 and loss_balance_27m12 rows, which are no check on
         the schematic, where every element is probed (2e-9 %), and become
         one after extraction, where it reads 0.0015 to 0.0028 % with the
         wiring resistors counted and the wiring capacitance unprobed
   * - R2
     - The specification rows do not catch an undersized M4.
     - M4 cut from 3 to 0.3 um moved pce_27m12 from 68.24 to 67.79 % at tt,
       69.15 to 68.99 % at ss_hot and 68.91 to 68.78 % at ff_cold. Only
       0.3/10 um failed the row at tt (63.2 %). Rb2, not M4, sets the sink
       current.
     - serious
     - Two fault entries (Architecture, section 5). undersized_m4 is drawn
       narrower than the schematic and caught by LVS on device size.
       undersized_m4_bias shrinks M4 in the sizing record until it cannot
       sink the bias current within the turn-on window, and names the row
       the patched run fails. The design is not weakened to catch either, and
       an uncaught form stays listed as a miss with its reason.
     - faults check of ``signoff run``, entries undersized_m4 (caught by lvs)
       and undersized_m4_bias (M4 weakened to 2.085/10 um, caught by row
       vce_13m56 with VCE of 75.14 % at ss_hot extracted and 72.69 % on the
       schematic), run ``signoff run signoff/rectifier.toml`` at commit
       1ef28f2. The design
       is more sensitive to M4 than the plan's start point, because Rb2 is
       smaller: M4 of 0.3/2 um already gives 78.40 %.
   * - R3
     - The thick oxide is overstressed on every cycle.
     - At the negative input peak G1 sits at OUT, and abs(V(G1) - V(IN)) is
       3.61 V at tt, 3.70 V at ff_cold and 4.0 to 4.1 V at 2.2 V input. The
       gates of M4 and M5 see the same against their drains, and M1's VDS
       reaches 3.6 V, against the kit's 3.3 V rating. VCE of 82 % forces OUT
       to 1.64 V or more.
     - serious
     - A stress check of the project prints the worst abs(VGS), abs(VGD)
       and abs(VDS) of every device as the gate_stress stretch row. Stress
       is lowered where no binding row pays for it, the datasheet states the
       remaining breach of the kit's rating, and the crossings add 2.2 V
       input (Architecture, sections 1.1, 4 and 7.2).
     - * stress check, cases at 3.29 and 3.31 V and the 3.6 V hand case in
         tests/test_bench_stress.py
       * rect bench on the schematic of the closed sizing: vgate_max 3.71,
         3.67 and 3.75 V at tt, ss_hot and ff_cold (M1 gate to source), run
         ``signoff sim signoff/rectifier.toml rect --schematic`` at commit
         9126cdc
       * crossings study at 2.2 V input: 4.15 V at ff and -40 C, 4.07 V at
         ss and 125 C, *rudrect-primitives: crossings study*
   * - R4
     - The loss budget was split wrongly.
     - At VCE of 82 % the current-weighted drop across M1 is
       0.8 x (2.0 - 1.64) = 0.29 V, so conduction alone is 5.7 uW, not the
       3.6 uW budgeted. M1's gate charge is 59 fC per cycle, 1.3 uW rather
       than 3.5 uW. The trial at tt lost 11.8 uW (PCE 72.8 %), 9.0 uW of it
       in M1.
     - serious
     - The loss budget is rebuilt (Architecture, section 8.1). The design
       point moves to VCE of 85 to 87 % with reverse charge of 3 % or less,
       where the budget closes with about 2 uW to spare. S4 finds that
       margin missing.
     - rect bench, M1 conduction loss against the hand formula at tt within
       20 % (tests/test_bench_runs.py). It is a listed miss on the searched
       record, 5.57 uW against 4.54 uW by hand on the schematic (22.7 %
       over) and 5.34 uW against 4.41 uW extracted (21 % over), because M1
       conducts as a diode until G1 has fallen. On the plan's start point it came within
       20 %.
   * - R5
     - The timing budget used the period and left out the turn-off edge. The
       Rb2 bound was inverted.
     - The conduction window is 14.3 ns at 13.56 MHz and 7.2 ns at
       27.12 MHz. A 1 MOhm rhigh puts about 16 fF at the X end. X falls
       with a time constant near 28 ns, and M1 still carries -56 uA at
       137 degrees. Reverse charge is 14.5 % with the kit's rhigh and 7.9 %
       with an ideal Rb5.
     - serious
     - Both edges are budgeted against the window, Rb5 and its body
       capacitance become design variables, and the Rb2 bounds are corrected
       (Architecture, section 8.2). Trials use the kit's rhigh model.
     - * rect bench, signed G1 turn-on and turn-off delays, held by
         synthetic waveforms in tests/test_bench_rect.py; on the closed
         sizing the turn-off edge takes 4.0 to 4.2 ns at 13.56 MHz
       * Rb5 sweep from 250 kOhm to 1 MOhm at the three corners, *rudrect-
         primitives: active MOS diode*, section 8, run ``python3 -m
         rudrect.study.closure --sweep Rb5.ohms=...`` at commit 9126cdc
   * - R6
     - The start point misses every 13.56 MHz row at every corner.
     - PCE, VCE and reverse charge were 72.7, 78.2 and 12.1 % at ss_hot,
       72.8, 79.1 and 14.5 % at tt, and 74.8, 82.2 and 14.9 % at ff_cold. The
       rhigh sheet corners and its -2300 ppm/K coefficient move Rb2 and Rb5
       between 0.60 and 1.46 times nominal over the crossings.
     - serious
     - The start point is stated as a start only, both edges are budgeted at
       the resistor extremes, and the rows must pass on the schematic at all
       three corners before layout (Architecture, sections 1.3 and 8.2).
     - * rect bench at tt, ss_hot and ff_cold on the schematic: every binding
         row met, least margin 1.37 points (reverse charge 3.63 % at
         ff_cold), run ``signoff sim signoff/rectifier.toml rect
         --schematic`` at commit 9126cdc
       * the same on the extracted netlist of the searched record: every
         binding row met, VCE 83.97 % at ss_hot and reverse charge 2.81 % at
         ff_cold, run ``signoff run signoff/rectifier.toml`` at commit
         1ef28f2
   * - R7
     - A fixed run length never settles above about 50 MHz.
     - OUT moved 1.4 mV between the last two 10-cycle windows at 54.24 MHz
       and 10 mV at 108.48 MHz. pce_54m24 would not print and the W1 study
       could not bisect. OUT relaxes with a time constant near 0.7 us, which
       is 75 cycles at 108 MHz.
     - serious
     - The bench runs in 50-cycle chunks until OUT moves by less than 1 mV,
       stops with an error at 2000 cycles, and a sweep may start from the
       settled OUT of the point before (Architecture, section 4).
     - rect bench, the 108.48 MHz point printing and agreeing with a
       1000-cycle run within 1 mV (tests/test_bench_runs.py). The 1 mV
       criterion alone stopped 7.7 mV short, because OUT relaxes by a ratio
       of 0.89 per 10 cycles there. Each chunk now starts from the level that
       its last three windows extrapolate to, and the bench stops only when
       less than 1 mV is still to come. Since commit 121c048 the limit is
       0.1 mV, or a chunk that starts within 10 uV of where the one before
       started, because the restart from OUT alone leaves about 0.24 mV at
       108.48 MHz; a run at 1 mV and one at 0.1 mV agree within 0.1 mV at
       ss, 125 C and 1.8 V (tests/test_bench_runs.py).
   * - R8
     - An ideal drive timed from a self-driven first pass is no upper bound.
     - Edges at the self-driven crossing (IN = 1.61 V) let the ideal drive
       lift OUT to 1.85 V, and M1 then switched while IN was below OUT. PCE
       was 80.1 % with 37 % reverse charge at 13.56 MHz, against 87.5 % and
       3.8 % with edges at its own crossing.
     - serious
     - The ideal drive switches at the crossings of v(IN) over v(OUT) in the
       same run (Architecture, section 4).
     - ideal bench, whose upper bound (M1 alone, gate switched from GND to
       OUT at the crossings of IN over OUT) must beat the self-driven PCE
       and reverse charge in every run, or the run fails
       (rudrect/bench/ideal.py, tests/test_bench_ideal.py). On the
       extracted netlist at tt, sign-off at commit 344415d, the upper bound
       is 95.70, 95.47 and 95.35 % at 13.56, 27.12 and 54.24 MHz against
       77.92, 73.90 and 63.80 % self-driven.


2. Minor findings
=================

The minor findings of *Design review of the first-release plan*, section 2,
are listed below. They are unnumbered there and are named N1 to N3 here in
the order given.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 7 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - N1
     - Mismatch ran only at tt, though reverse charge is nearest its limit at
       ff_cold.
     - Reverse charge of 5.2 % at ff_cold with resistors 25 % low, against
       the specification's 5 % limit.
     - minor
     - The mismatch rows run at tt and ff_cold, and the worst sample is rerun
       at every crossing (Architecture, sections 2 and 7.2).
     - * rect bench, pce_13m56_mc and reverse_13m56_mc at tt and ff_cold on
         the schematic: reverse charge up to 4.07 % (ff_cold, sample 6), run
         ``signoff sim signoff/rectifier.toml rect --schematic`` at commit
         9126cdc
       * crossings study, the worst sample of the sign-off run at every
         crossing, *rudrect-primitives: crossings study*, section 2
   * - N2
     - The size of M2 conflicted with unit fingers of M1.
     - M2 needs 2 to 8 um against M1's 5 um fingers.
     - minor
     - M2 keeps M1's finger orientation and has its own width
       (Architecture, section 1.3). It kept M1's L until the record moved
       M1 to its rated 0.5 um at commit b40c07a, where M2 stays at 0.45 um.
     - sizing record and lvs of active_diode on device size, run ``signoff
       run signoff/rectifier.toml`` at commits 50b1ced and 1d44f2e
   * - N3
     - The CI run count was underestimated.
     - About 40 rect-run equivalents, not 28.
     - minor
     - The CI time estimate is updated (Architecture, section 8.4). A step of
       T/300 to T/500 kept PCE within 0.01 point of T/1500 in the trials.
     - ``.ci/run`` with the rectifier sign-off inside 60 minutes; the whole
       rectifier sign-off on the extracted netlists, faults included, took
       201 s on 8 cores at commit 50b1ced


3. Second review of the plan
============================

The cases of the second review of the plan are listed below. They were found
by reading the plan and the specification only. S3 and S4 have since been
measured on the schematic of the closed sizing, and S1, S2 and S5 wait for the
crossings study. Each threatens a binding row and is rated serious, and the
fix column states the rule that its part must follow.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 7 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - S1
     - The 27.12 MHz efficiency is never run with high resistor values.
     - Sheet corner and temperature cancel in the locked corners (ss_hot
       1.25 x 0.78 = 0.97, ff_cold 0.75 x 1.15 = 0.87, tt 1.00). Only the
       crossings reach about 1.45 times nominal (wcs at -40 C), and they run
       at 13.56 MHz only. In the 7.2 ns window at 27.12 MHz Rb5 sets the
       turn-off edge. A design that just passes at the three corners has a
       time constant about 45 % longer on a cold, high-resistance chip and
       loses pce_27m12 to reverse conduction.
     - serious
     - Every crossing of the crossings study (Architecture, section 7.2) also
       runs at 27.12 MHz against the specification's 65 % limit, including ff
       at -40 C with wcs resistors.
     - crossings study (``python3 -m rudrect.study.crossings``), the
       27.12 MHz columns at every crossing, *rudrect-primitives: crossings
       study*, section 2
   * - S2
     - No run uses skewed NMOS and PMOS corners, which move both switching
       edges most.
     - M3 releases G1 as IN passes OUT + VTN5 - abs(VTP3) and clamps it near
       the same level, so the edges follow the difference of two thresholds,
       which ss and ff hardly move. At VCE of 86 % IN exceeds OUT by at most
       0.28 V. A slow NMOS and fast PMOS, 80 mV each, delay the release by
       0.16 V, and the opposite skew delays the clamp by as much and raises
       reverse charge.
     - serious
     - The crossings add the kit's sf and fs transistor corners at -40 and
       125 C, at both binding frequencies (13.56 and 27.12 MHz). M3, M5 and
       Rb5 are sized to pass there.
     - crossings study, rows sf_cold, fs_cold, sf_hot and fs_hot at both
       binding frequencies, *rudrect-primitives: crossings study*, section 2
   * - S3
     - Gate charge hides part of the reverse charge in reverse_pct.
     - A 0 V probe on the OUT side also carries displacement current. As G1
       rises at the end of reverse conduction, about half of the 59 fC gate
       charge leaves M1 into OUT as forward current and cancels real reverse
       current. Forward charge is 20 uA / 13.56 MHz = 1.48 pC, and 30 fC of
       it is 2 points. A true 6.5 % reads 4.5 % against the specification's
       5 % limit. A cross-check meant to catch a factor of 2 accepts this.
     - serious
     - The reverse_pct figure is taken from the channel current (``[ids]``
       times ``[sdint]``, summed over the fingers). The terminal probe stays
       as the cross-check, and the displacement charge is stated
       (Architecture, section 4).
     - rect bench, reverse_pct from the channel current with the terminal
       probe printed beside it (reverse_probe_pct). On the closed sizing the
       probe reads 0.17 to 0.23 point less at 13.56 MHz, with about 3.5 fC
       of displacement charge per cycle, the direction the case predicts and
       a tenth of its size.
   * - S4
     - The turn-on budget needs over twice the current Rb2 allows, and the
       loss budget cannot pay for it.
     - G1 must reach its low level within a quarter of the 14.3 ns window,
       and 59 fC in 3.6 ns takes 16 uA. M4 with Rb2 at 200 kOhm sinks at most
       (2.0 - 0.7) / 200k = 6.5 uA, and under 2 uA at 700 kOhm. Rb2 near
       80 kOhm draws about 4 uA from OUT, 7 uW with the gate charge. With
       4.5 uW conduction and 0.8 uW reverse loss that is 12.3 uW against the
       11.5 uW allowed, before Rb5.
     - serious
     - The turn-on and loss budgets are redone with one G1 sink current and
       the late turn-on it gives (Architecture, sections 8.1 and 8.2). If they
       do not close, a pull-down that acts only during turn-on goes to design
       review before layout starts, because it changes the reference circuit.
     - * sizing code: the first guess reproduces the case (35 kOhm for the
         edge against 587 kOhm for the loss)
       * the closed sizing takes a late turn-on instead of a new pull-down:
         Rb2 is 154 kOhm rppd, the turn-on delay is 0.26 to 1.79 ns and every
         binding row is met at the three corners, so no change of the
         reference circuit was needed
   * - S5
     - The lowest input amplitude is run only with fast, hot transistors.
     - The operating range includes 1.8 V at -40 C, but the crossings use
       1.8 V only at ff and 125 C. M4 sinks (IN - VTN) / Rb2, and with a slow,
       cold VTN near 1.05 V (body effect included) the peak falls from
       0.95 V / Rb2 at 2.0 V to 0.75 V / Rb2 at 1.8 V, about 21 % below any
       slow and cold run. G1 must also fall furthest there, because abs(VTH1)
       is highest.
     - serious
     - A crossing is added at ss, -40 C, wcs resistors and 1.8 V input, held
       to the specification's PCE, VCE and reverse-charge limits
       (Architecture, sections 2 and 7.2).
     - crossings study, row slow_cold_1v8, *rudrect-primitives: crossings
       study*, section 2


4. Review of the sizing change
==============================

The findings of *Design review of the first-release plan*, section 4, are
listed below. They were reproduced by that review on schematic decks of the
plan's start point, and the figures are that review's.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 7 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - C1
     - VCE at ss_hot has 0.18 point of margin, so it fails after extraction.
     - 2 fF on G1 gives 81.98 %, 5 fF on G1 with 3 fF on X and S4 gives
       81.78 %, and Rb2 at +4.6 % gives 81.99 %.
     - serious
     - The search keeps at least 1 point in each row at the locked corners
       and reruns on the extracted netlist of each candidate once a layout
       exists (Architecture, section 1.3).
     - * sizing search objective, which subtracts 1 point from the least
         margin at the locked corners (rudrect/study/search.py, tests in
         tests/test_study.py)
       * the last sizing stage, which runs the search on the netlist that
         ``signoff extract`` writes for each candidate layout
         (rudrect/study/extracted.py, tests in tests/test_study_extracted.py;
         *rudrect-primitives: sizing search*, section 4)
       * extracted rect bench at ss_hot: VCE 83.97 % against 83.42 % on the
         schematic, with 6.79 fF of wiring on G1, run ``signoff run
         signoff/rectifier.toml`` at commit 1ef28f2
   * - C2
     - Slow and hot at 1.8 V input was not a crossing.
     - ss, 125 C, wcs and 1.8 V gives VCE of 79.86 %.
     - serious
     - ss and sf at 125 C, wcs and 1.8 V are crossings and enter the search
       objective (Architecture, section 7.2).
     - crossings study, rows ss_hot_1v8 and sf_hot_1v8
   * - C3
     - Rb2 (rppd) and Rb5 (rhigh) no longer track each other.
     - fs at -40 C with rhigh at 1700 and rppd at 234 Ohm/sq gives reverse
       charge of 5.78 %, and 6.05 % with the worst mismatch sample. ss at
       125 C with rhigh at 1020 and rppd at 286 Ohm/sq gives VCE of 81.89 %.
     - serious
     - Two split-resistor crossings set rsh_rhigh and rsh_rppd apart, and
       the search includes both.
     - crossings study, rows fs_cold_split and ss_hot_split, which set
       ``.param rsh_rhigh`` and ``.param rsh_rppd`` after the kit's corner
       library (tests/test_study.py holds the two settings)
   * - C4
     - A crossing fails once the worst mismatch sample is added.
     - fs, -40 C, wcs gives 4.87 % reverse charge, and 5.11 % with the worst
       ff_cold sample.
     - serious
     - The worst crossing with the worst mismatch sample enters the search
       objective.
     - * crossings study, the sample rows of every crossing, including
         fs_cold
       * search objective, which adds the worst sample at the worst crossing
         (tests/test_study.py)
   * - C5
     - Budget figures were stale.
     - Section 8.1 budgeted the gate charge of a 60 um M1 and the bias of a
       590 kOhm Rb2, and the rhigh range was given as 0.57 to 1.48.
     - minor
     - Sections 8.1 and 8.3 of the plan are updated, and the loss terms come
       from the rect bench's split.
     - rect bench loss split, *rudrect-primitives: active MOS diode*,
       section 5


5. Review of the power-on reset plan
====================================

The findings of *Design review of the first-release plan*, section 5, are
listed below. They come from that review's schematic trial of a plausible
power-on reset (a 30 MOhm rhigh divider into an NMOS, Schmitt triggers and
an RC hold stage), which is not the product, and the figures are that
review's.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 7 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - P1
     - The no_discharge fault is not caught by power_cycle.
     - With the hold capacitor fed from VDD, it empties through its own
       5 MOhm during the 10 us at 0 V, with or without the discharge NMOS.
     - serious
     - The fault names spec:brownout (Architecture, section 10.4).
     - In the product's circuit the brown-out row does not catch it either
       (section 6, D3), and the falling trip does:
       test_no_discharge_is_caught_by_the_falling_trip and the listed miss
       test_no_discharge_fails_the_brownout_row (tests/test_por_runs.py).
       The fault itself is not planted yet (signoff/pending).
   * - P2
     - The rising trip maximum lay above the rail inside the operating range.
     - The rectifier with the POR at ss_hot and 1.8 V input settles at
       1.43 V, above a 1.44 V trip that passed every row.
     - serious
     - trip_rise at most 1.38 V and trip_fall at most 1.33 V in the locked
       limits, and a release_cycles row at 1.8 V input.
     - trip_rise/schematic of ``signoff run signoff/por.toml``, highest
       1.304 V at ss_hot at commit 523ceb3; release_cycles_1v8 waits for the
       rail bench (signoff/pending).
   * - P3
     - An rhigh detector within the current budget is too slow for the
       brown-out dip.
     - A 30 MOhm detector keeps RST_N at 0.70 V through the 5 us dip at tt.
     - serious
     - Every detector node settles within 1 us, and a brown-out trial at
       200 nA or less comes before layout.
     - The brown-out trial is the brownout row of ``signoff run
       signoff/por.toml`` on the schematic (lowest RST_N -0.3 mV, iq at most
       71.1 nA, commit 523ceb3). No resistor of the product's detector sees
       the rail, but its gate bias node gd settles over about 12 us, so the
       1 us budget is not met; test_dip_just_below_the_falling_trip_asserts_reset
       (tests/test_por_runs.py), a listed miss until MFN was drawn 0.5/10 um
       at commit f665d39, and section 6, D2.
   * - P4
     - The hold capacitor kept its charge when VDD collapsed.
     - Fed from the first Schmitt output, it kept 0.54 to 0.59 V through
       10 us at 0 V, and RST_N released before VDD passed 1.0 V.
     - serious
     - A path that empties the hold capacitor without gate drive, and a
       note on how RST_N is held low below the thresholds.
     - test_hold_cap_empties_without_gate_drive (tests/test_por_runs.py),
       which removes both gate-driven discharge devices and still finds a
       reset width of at least 1 us after 10 us at 0 V; the note is
       *rudrect-primitives: power-on reset design note*, section 3.
   * - P5
     - The rail_hold bench was the costliest run and tested the wrong
       region.
     - 2000 cycles took 333 s on the schematic, and 1.0 V input left the
       rail at 0.54 V, below the 0.6 V floor of the rows.
     - serious
     - rail_hold starts from a charged store, runs 200 cycles at 1.24 V
       input.
     - not covered yet: the rail bench on tag_supply is not written
       (signoff/pending).


6. Review of the power-on reset reference circuit
=================================================

The detector of the plan (a threshold against an rhigh divider of the rail)
was replaced before the power-on reset entered the project. A PTAT
reference of a beta multiplier (I = n Ut ln 8 / R1) feeds 5.5 I into an rhigh
R2 while reset is asserted and 4 I after release, and a long PMOS (MDET)
between that node (gd) and VDD is compared with a sink of I. The rising
trip is VSG(MDET) + 5.5 I R2, so no resistor sees the rail and Ig R2 depends
on the ratio of R2 to R1. The hold capacitor is charged from a 4 I mirror
only, and a fast-fall path (RM, CM, MFP and three NMOS) clears the detector,
the hold node and RST_N when VDD falls by more than a threshold within about
10 us. Before the sizes of the record were set, a fresh reviewer ran plain
ngspice trials of that proposal's schematic at the locked corners, at the
crossings and with 16 mismatch samples at tt and ff_cold. Its findings and
what was done are listed below, and what it did not check follows the
table.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 7 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - D1
     - The trips leave the window under mismatch at ff_cold.
     - 16 samples at ff_cold: trip_rise 0.935, 0.979 and 0.995 V in three
       of them, and trip_fall 0.845 V in one; spread 0.935 to 1.183 V at
       ff_cold and 1.029 to 1.276 V at tt.
     - serious
     - MNA 4/8, MNB 32/8 and ML 4/8 um, and the trip raised by about
       40 mV.
     - Done in the record (rising trip 1.19 V at tt). trip_rise_mc and
       trip_fall_mc of ``signoff run signoff/por.toml`` hold on the
       schematic at commit 523ceb3, least 1.039 V and 0.929 V (ff_cold,
       sample 13). Larger PMOS mirrors were also tried and dropped, because
       their gate on p stalled the simulator's step at the trips.
   * - D2
     - The detector does not settle within 1 us, so dips just below the
       falling trip are missed (P3).
     - After a 1 us edge to 30 mV below the falling trip RST_N falls 13.7,
       13.0 and 12.6 us later at tt, ss_hot and ff_cold, and a 5 us dip to
       100 mV below the falling trip does not assert reset at any corner. gd
       is pulled down through its capacitance to VDD and recovers through
       R2.
     - serious
     - A gd that settles within 1 us (a smaller R2 with more current, or a
       buffered gate bias), and a dip 100 mV below trip_fall in the
       brown-out bench.
     - not fixed in the detector; test_dip_just_below_the_falling_trip_asserts_reset
       (tests/test_por_runs.py), which passes at tt since MFN is 0.5/10 um
       (section 9), because the fast-fall path then asserts RST_N on the
       0.75 V drop from 1.7 V; other corners and rails not run. The locked
       brownout row (dip to 0.7 V)
       holds. A trial on the record with cap_cmim added on gd (up to
       2.4 pF) and on n (0.6 pF) asserted reset on the dip at all three
       corners, but released RST_N at 0.32 to 0.40 V on the 10 ms ramp at
       two hot crossings and stretched the 1 us ramp's width to 53.4 us at
       ss_hot, so it was not taken. That trial found the whole reference
       upset by the 1 us edge (p lags VDD, so MG1 carries about a quarter
       of its current for about 10 us, and ML's gate n dips), and measured
       21 to 23 us for the present cell's response to a step 30 mV below
       the falling trip. A fix needs a reference that holds its currents
       through a fast rail step. A second trial on the record of commit
       4481a8a drove gd from an NMOS follower whose gate sits on a diode in
       series with R2, and tried it with a larger CP (C1), with MDET and ML
       at 4 I (C2), and with a smaller reference at 2 I in the detector
       (C3). C3 asserted reset 2.1 to 3.2 us into the 5 us dip and held
       every row on the schematic, but neither gd nor d settled within
       1 us (gd 22.3 to 24.4 us), a step 30 mV below the falling trip took
       13.6 to 15.1 us, and iq reached 197.4 nA at 2.0 V at the 125 C
       crossings with bcs passives, so none was taken. A CP large enough to
       hold p through the edge stopped the slow-ramp start-up at 125 C.
   * - D3
     - The brownout row does not catch the no_discharge fault.
     - With MDIS removed the brown-out and power-cycle trials pass at every
       corner, because MFH and MFR clear the hold node and RST_N on the 1 us
       edges. The 10 ms ramp finds no falling trip.
     - serious
     - The fault entry names spec:trip_fall.
     - test_no_discharge_is_caught_by_the_falling_trip and the listed miss
       test_no_discharge_fails_the_brownout_row (tests/test_por_runs.py).
       The fault no_discharge of ``signoff/por.toml`` is planted. A fault
       that names spec:trip_fall is not caught by signoff, because the
       ramp run that finds no falling trip is void, not failed, so the
       entry runs the slow-ramp test of tests/test_por_runs.py on the
       patched build and is caught by its message "RST_N never fell
       through VDD/2".
   * - D4
     - The trip rises with temperature.
     - Across the crossings the rising trip ran from 1.043 V (ff, -40 C,
       wcs) to 1.331 V (ss, 125 C, bcs), 288 mV of the 380 mV window.
     - minor
     - A smaller share of the trip from Ig R2.
     - not changed; the crossings of the record are run by ``python3 -m
       rudrect.study.por_crossings`` (*rudrect-primitives: power-on reset
       design note*, section 4).
   * - D5
     - The stretch row iq_low is missed.
     - 55.4, 74.7 and 50.0 nA at 1.7 V at tt, ss_hot and ff_cold.
     - minor
     - A fix of D1 or D2 that raises the current must be checked against
       200 nA at the worst crossing first.
     - iq_low of ``signoff run signoff/por.toml``, printed as missed.

The review found sound, on the proposal: the trips at the locked corners and
at the crossings inside the window, a 2.0 V rail moving the trips by less
than 1 mV, reset widths of 9.3 to 39.1 us, low_max of at most 23 mV, the
stall at 0.95 V and at 0.7 V, start-up on 100 ms ramps (release at 1.063 and
1.142 V), the brown-out, glitch and power-cycle trials at every corner, no
false reset on dips ending just above the falling trip, and iq of at most
127.8 nA (ff, 125 C, bcs, 2.0 V). It did not check extraction, layout, LVS,
the rail benches, mismatch at the crossings or on the other rows, a 1.45 V
rail and gate stress. The sizes changed after it (D1) were not given to
the reviewer again.


7. Review of the power-on reset output stage
=============================================

The first extraction of the power-on reset layout failed the power_cycle row
at ff_cold. After 10 us at 0 V the output trigger's node hb sat at -0.34 V,
pushed below ground through the gate of P24 on the 1 us falling edge, so on
the return edge P24 pulled RST_N up to 0.60 V at VDD = 0.84 V before the
trigger drove hb, and the bench read a release 0.19 us before VDD reached
1.0 V. The change proposed was one device, CB, a 6 um square cap_cmim from
VDD to hb, so that hb follows fast rail edges. Before it was taken, a fresh
reviewer given the plan of the power-on reset, its locked limits, the
present and proposed schematic netlists and the present extraction (with
the CB line added for the proposed case) ran 318 plain ngspice trials. Its
findings and what was done are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 7 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - E1
     - The present extracted cell releases RST_N on the return edge of a
       short outage.
     - Power cycle at ff_cold on the extracted netlist: 7 of 15 combinations
       of edge (0.1 to 10 us) and off time (1 to 100 us) gave widths of
       -2.76 to -0.17 us, with RST_N up to 0.68 V before VDD reached 1.0 V,
       and three mismatch seeds gave -0.20 to -0.18 us. With CB every
       combination gave 19.44 to 20.39 us and early RST_N of at most 27 mV.
     - serious
     - CB taken into the record and the layout.
     - power_cycle of ``signoff run signoff/por.toml`` on the extracted
       netlist (section 6 of *rudrect-primitives: power-on reset design
       note*).
   * - E2
     - CB lifts hb further on fast upward rail steps while released.
     - A 1.45 to 2.0 V step with 1 ns edges at ss_hot raised hb to 0.390 V
       against 0.113 V without CB, 40 mV below VTN at that corner. No case
       gave a false reset (lowest RST_N over VDD 0.821 against 0.825). At
       10 ns edges the peak was 0.11 V or less.
     - minor
     - None taken. The rail is the rectifier's store, whose steps are far
       slower than 1 ns.
     - not covered by a bench; the glitch row holds (0.9998).
   * - E3
     - db, the detector trigger's output, is pushed below ground on the
       falling edge as hb was, and CB does not cover it.
     - db at -0.47 V on the extracted netlist (ff_cold, 0.1 us edges), and
       0.15 to 0.28 V when VDD crossed 1.0 V on the return, so MHG charged
       h during the edge. h rose by at most 0.05 V and every width stayed
       at 19.3 us or more.
     - minor
     - None taken. A smaller CH or a stronger MHC and MHG would need a cap
       like CB on db first.
     - not covered by a bench.
   * - E4
     - hb now falls to about -0.5 V on a fast falling edge.
     - hb minimum -0.54 V on the schematic and -0.50 V extracted (ff_cold),
       against -0.36 and -0.34 V without CB.
     - minor
     - Not evaluated. The drain junctions of N21, N22 and N24 come near
       forward bias, and the models show no harm.
     - not covered.

With CB the reviewer found every row of the sign-off benches holding on the
schematic at the three corners, with the figures within 0.4 us and 7 mV of
the present circuit, no false reset on dips ending 20 and 50 mV above the
falling trip, and the mismatch rows holding on four seeds at ff_cold. It did
not run the rail rows, the area, a real extraction of the changed layout,
the ramp, stall, brown-out, glitch and iq benches on the extracted netlist,
the full 16 samples, the crossings or a 1.45 V rail. The changed layout was
then signed off as section 6 of the design note gives.


8. Crossings of the extracted power-on reset
=============================================

``python3 -m rudrect.study.por_crossings`` on the extracted por of the
sign-off at commit 55e1ed5 (rails 1.45 and 2.0 V, mismatch sample 13, runs
at commit e82f99d) missed at 18 of its 192 runs. The node voltages of the
failing runs (d, db, h, hb, f, m, gd, p, n and s) were read back from plain
ngspice runs of the same decks with those nodes saved, and the misses fall
in the three groups below.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 7 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - F1
     - At -40 C the detector answers a 100 us fall too late for the
       triggers.
     - RST_N never fell on the 100 us ramp at the eight -40 C crossings
       with 2.0 V and the four with wcs at 1.45 V. At ff, -40 C, bcs,
       2.0 V d fell at VDD = 0.75 V, against a falling trip of 0.92 V on
       the 10 ms ramp, and db rose at 0.6 V, but P21 and P22 could not lift
       hb against the 1 nA that CB draws at 20 mV/us, so P24 kept RST_N on
       VDD. At ss, -40 C, wcs, 2.0 V d had not reached the trigger's
       threshold by 0.6 V. ML sinks I, about 2.5 nA at -40 C.
     - serious
     - ML at 4 I (16/8 um) and MDET at 1.68/10 um, with R2 10 % shorter
       to keep the trips.
     - The crossings below.
   * - F2
     - The brown-out dip to 0.7 V is missed or cut short at -40 C.
     - From 1.45 V, m stood only 0.72 V above VDD in the dip, so MFP (1/1
       um) did not outweigh MFN and f reached 12 mV, and the detector,
       with gd pulled near ground by the edge, did not assert (ss, ff and fs
       at -40 C, bcs). From 2.0 V, f fired and cleared d, h and RST_N, but
       hb stood at -0.15 V through CB, so P24 released RST_N about 2 us into
       the dip once f decayed (width -3.32 us at ff, -40 C, bcs).
     - serious
     - MFP at 4/1 um, CM doubled to 2 pF for a 20 us lag, and MFB, an NMOS
       from VDD to hb with its gate on f, which lifts hb while f is high.
     - The crossings below.
   * - F3
     - RST_N is released below 0.45 V at 125 C.
     - At sf and ss, 125 C, bcs, 2.0 V, the 10 ms ramp read trip_rise at
       0.316 and 0.407 V. Between VDD = 0.28 and 0.42 V the reference had
       not started (n at most 0.1 V) while the start-up kick held p low, so
       MHC charged h and MDET, with gd near ground, held d high. s sat at
       about 0.19 V, and MBAD (1/1 um) lost to MDET.
     - serious
     - MBAD at 8/1 um.
     - The crossings below.

Each fix was tried before it was taken on edited copies of the extracted
netlist, with the new and resized devices added without layout parasitics,
through the crossings study's own runner at commit 1aa8719; the trial
scripts were not committed. The runs were the failing ones of each group,
the hot trip crossings at 1.45 V, the three locked corners (trips, 1 us and
100 us ramps, brown-out, glitch, power cycle) and iq at 125 C, bcs, 2.0 V.
The main steps are listed below.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Trial
     - Change on the extracted netlist
     - Result
   * - T1
     - MFB as a PMOS from m to hb, gate on VDD, and MDR, an NMOS from RST_N
       to GND with its gate on db
     - F2 at 2.0 V and F1 at ff mended; F1 at ss and fs and F2 at 1.45 V
       still missed
   * - T2
     - T1 with ML and MDET at four times their width
     - F1 at fs mended; F1 at ss still missed, F3 still at 0.373 V
   * - T4
     - T2 with MFP at 4/1 um, MFN at 0.5/16 um and CM doubled
     - F2 at 1.45 V and F1 at ss mended (falling trip 0.44 V on the 100 us
       ramp); F3 still missed
   * - T5
     - MBAD at 8/1 um alone
     - F3 mended at both crossings (1.236 and 1.314 V); the locked runs
       within 2 mV and 0.2 us of the present cell
   * - T6
     - T4 with MBAD at 8/1 um
     - F3 back (0.327 and 0.426 V): four MDET outweigh MBAD
   * - T8
     - MFP, MFN, CM and MBAD as in T4 and T5, no MFB, MDR or detector change
     - F2 and F3 mended; F1 at ff and fs still missed
   * - T10
     - T1, T8, ML at 4 I and MDET at twice its width
     - every run of F1 to F3 passed, but trip_rise rose to 1.363 V at
       ss_hot and to 1.387 V at ss, 125 C, bcs, 2.0 V, over its 1.38 V, and
       the 100 us width at ss, -40 C, wcs, 2.0 V was 50.66 us, over its
       50 us
   * - T12
     - T10 with MFB as an NMOS from VDD to hb with its gate on f, MFN back
       at 0.5/4 um, R2 10 % shorter and CH 15 % smaller
     - every run passed: trip_rise 1.325 V at ss, 125 C, bcs, 2.0 V and
       1.010 V at ff, -40 C, wcs, 2.0 V, 100 us width at most 44.5 us, iq
       171.8 nA at ss, 125 C, bcs, 2.0 V
   * - T13
     - T12 without MDR
     - every run of F1 and F2 passed (least falling trip on the 100 us ramp
       0.419 V at ss, -40 C, wcs, 2.0 V)

MDR was left out, because T13 passed every run of F1 and F2 without it, and
with it the detector trigger would clear RST_N on a slow fall without MDIS,
which would hide the no_discharge fault.

The proposal given to the reviewer was T12, with MDR, as a schematic netlist
and as the extracted netlist with the change patched in. The reviewer was
given the plan of the power-on reset and its locked limits, and ran plain
ngspice trials of the sign-off benches. Its findings and what was done are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 7 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R1
     - RST_N is released for about 13 us at 0.72 V on the 10 ms ramp at
       sf, -40 C, bcs, 1.45 V, where the present cell held.
     - trip_rise 0.726 V and low_max 0.727 V (sample 13), 0.715 to 0.721 V
       without mismatch and at samples 1 and 2; the present extraction gave
       1.066 V. It held on 1.6 and 1.7 V rails. d rose at VDD = 0.61 V with
       gd at 0 V while n was at 0.02 V, and s at 0.46 to 0.53 V left MBAD
       off. Once the start-up kick pulled p down, MHC charged h past the
       output trigger before ML pulled d low. With CH at its former size it
       gave 0.728 V, and with MDET at 0.84/10 um 1.110 V, but then 1.423 V
       at ss, 125 C, bcs, 2.0 V.
     - serious
     - Hold d low, or keep h empty, until the reference runs.
     - not fixed; the crossings of the taken change (below).
   * - R2
     - The same early release on a 100 ms ramp, in the present cell too.
     - sf, -40 C, bcs: 0.641 V (1.45 V rail) and 0.652 V (2.0 V); the
       present extraction 0.593 and 0.604 V.
     - serious
     - As R1, and a 100 ms ramp at sf, -40 C among the crossings.
     - not fixed; not in the crossings study.
   * - R3
     - From 1.45 V the brown-out dip still releases RST_N at fs, -40 C,
       bcs.
     - brownout_width -4.88 us with low_min -0.7 mV: f peaked at 0.63 V for
       about 0.5 us, MFH took h only from 0.80 to 0.665 V, MFB could not
       lift hb, and db rose only from 305 us. The present extraction found
       no release after the dip.
     - serious
     - Keep f high through the dip (a weaker MFN, or a latch cleared by
       db), and an MFH that empties h at about 0.6 V of gate drive.
     - not fixed; the crossings of the taken change (below).
   * - R4
     - The falling trip on the 100 us ramp comes late at -40 C.
     - trip_fall 0.423, 0.464 and 0.571 V at ss, fs and sf, -40 C, wcs,
       2.0 V; the present extraction found none at ss and sf.
     - serious
     - A longer RM CM, or a detector whose falling trip does not hang on
       the reference current.
     - not fixed; no locked row reads it.
   * - R5
     - iq rises by about 48 nA at 125 C with bcs passives.
     - 161.4 nA at ff, 125 C, bcs, 2.0 V against 112.9 nA at ss on the
       present extraction.
     - minor
     - Accepted.
     - iq of ``signoff run signoff/por.toml``.
   * - R6
     - The rising trip comes closer to its lower limit at cold wcs.
     - 1.007 V at ff, -40 C, wcs, 1.45 V against 1.013 V.
     - minor
     - Check again with the fix of R1.
     - the crossings of the taken change (below).

The reviewer found the locked rows met on the patched extraction at the
three corners, mismatch samples 1 to 8 at ff_cold within the window
(trip_rise 1.060 to 1.142 V), the widths of the 100 us ramp at the 32
crossings between 20.9 and 44.5 us, no false reset on glitches from a 2.0 V
rail at 125 C, on dips ending 50 mV above the falling trip, on 1.45 to
2.0 V steps in 100 ns or on 2.0 to 1.45 V steps in 1 us, start-up on 100 ms
ramps at ss_hot, ff_cold, sf, 125 C, bcs and ss, -40 C, wcs, hb at most
3.4 mV above VDD with MFB, and at most 1.76 V from gate to drain on MFB. It
did not run the rail benches, the area, mismatch at tt or the full 16
samples, or the stall bench at the crossings.

T13, the reviewed T12 without MDR, was taken, because in the trials it passed
every run of F1 and F2 that it was given (T13 itself did not run the F3
crossings or the locked corners, which T12 passed), while R1 and R3 stay
open with the crossings row.

The taken change was signed off at commit fd68235 (``signoff run
signoff/por.toml``: SIGNOFF PASS on por and tag_supply) and its crossings
were run on that extraction with sample 16, the sample with the lowest
trips in that sign-off (*rudrect-primitives: power-on reset*, section 4).
F1 and F3 held at every crossing, and F2 at every crossing but ss, -40 C,
bcs, 1.45 V, where RST_N was still released in the dip (R3, width
-2.12 us) while the reviewer's fs case held (10.75 us). R1 was found there
at sf, -40 C, bcs on both rails (0.725 and 0.737 V). R6 gave 1.027 V at
ff, -40 C, wcs, 1.45 V.


9. Start-up kick and the cold dip
==================================

R1 and R3 of section 8, and R2, were read from node waveforms (d, db, h, hb,
f, m, gd, p, n and s saved) of plain ngspice runs of the sign-off decks on the
extracted por of commit fd68235 with mismatch sample 16, made through the
crossings study's own runner at commit baf373e.

* R1 and R2. At sf, -40 C, bcs on the 10 ms ramp, d rose with VDD from about
  0.55 V, because gd sat at 0 V and MBAD, with s at about 0.75 VDD, did not
  outweigh MDET, so db was low from 0.6 V. h stayed below 0.07 V until the
  start-up kick pulled p to 0.20 V at VDD = 0.72 V. MHC then filled CH
  within 100 us, and RST_N followed VDD until ML, once n was up, pulled d
  low at about 0.8 V. On the 100 ms ramp the kick came at 0.65 V.
* R3. At ss, -40 C, bcs, 1.45 V, f peaked at 0.68 V for about 1.5 us in the
  dip to 0.7 V. MFH took h from 0.83 to 0.58 V, and d fell by 302 us, but db
  reached only 0.42 V by 306 us, so MDIS never emptied h, and P24 lifted
  RST_N through VDD/2 at about 304 us.

The trials below were made on edited copies of that netlist, the new device
without layout parasitics, through the same runner, with sample 16. The
trial scripts were not committed.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Trial
     - Change on the extracted netlist
     - Result
   * - T14
     - MHX, a PMOS (1/1 um) from VDD to MHC's source with its gate on s
     - R1 mended (trip_rise 1.089 V on a 2.0 V rail and 1.086 V on 1.45 V,
       10 ms ramp) and R2 (1.079 V, 100 ms ramp, 1.45 V); R3 still missed
       (width -2.17 us)
   * - T15
     - T14 with MFH at 8/1 um
     - width 13.64 us at the R3 case; R1 and R2 as in T14; 15 further runs
       met their rows (ramps at ss and sf, 125 C, bcs, 2.0 V, at ff, -40 C,
       wcs, 1.45 V and at the locked corners, brown-outs at ss, fs and ff,
       -40 C and ss, 125 C, power cycle, glitch, iq 169.8 nA at ff, 125 C,
       bcs, 2.0 V)
   * - T16
     - T14 with P11 and P12 at 4/1 um
     - R3 still missed (-2.30 us)
   * - T17
     - T14 with MDIS at 8/1 um
     - R3 still missed (-2.18 us)

T15 was given to a fresh reviewer with the plan of the power-on reset and
its locked limits, and the reviewer ran the sign-off decks on the proposal
and on the signed-off extraction. Its findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 14 28 7 24 22

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - R7
     - T15 does not assert RST_N in the cold dip, and the brown-out bench
       does not see it.
     - ss, -40 C, bcs, 1.45 V, sample 16: RST_N stayed between 0.69 and
       0.73 V from 301 to 306 us. The wider MFH loads f, whose peak fell
       from 0.688 to 0.593 V, so MFR no longer pulled RST_N down, and db did
       not rise at 0.7 V. RST_N fell only on the return edge at VDD near
       1.1 V, inside the bench's window for low_min (300 to 307 us), so the
       row read 16 uV and the width 13.64 us.
     - serious
     - MFH kept at 2/1 um and MFN drawn 0.5/10 um (T18, T19). The bench
       reads low_min from 301 to 306 us, while VDD sits at the dip.
     - T19 below; tests/test_por_runs.py, a stand-in cell pulled down from
       305.5 us (asserted) and from 306.5 us (not asserted).
   * - R8
     - MHX holds only while d falls before s.
     - Once MNS clears s, p is still near 0.1 V and MHC fully on, so CH would
       fill if d were still high. d fell 99 us (1.45 V) and 144 us (2.0 V)
       before s on the 10 ms ramp at sf, -40 C, bcs, and 18.7 to 36 us
       before it on the 100 ms ramp over samples 1 to 16, where every
       sample held (trip_rise 1.079 to 1.194 V).
     - minor
     - Accepted. Both follow n, MNS on s and ML on d.
     - reviewer's runs; the 10 ms ramps of the crossings below.
   * - R9
     - The reset width grows by about 0.5 us.
     - 45.88 against 45.36 us on the 100 us ramp at ss, -40 C, wcs, 1.45 V,
       4.1 us from the 50 us limit. MHX opens only once MNS has cleared s.
     - minor
     - Accepted.
     - the crossings below.

The reviewer found no other figure moved by more than a few tenths of a
microsecond in its runs of ramps at 1 us to 100 ms, brown-outs, glitches,
power cycles, stall and iq at the cold and hot crossings, with s between
-0.15 and 0.89 V throughout. It did not run ramps at fs, -40 C, at sf and
ss, -40 C with wcs, or at 125 C with wcs, brown-outs at sf and fs, the
locked corners other than their 10 ms ramps, area or layout.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Trial
     - Change on the extracted netlist
     - Result
   * - T18
     - T14 with MFN at 0.5/16 um
     - highest RST_N from 301.5 to 306 us at most 0.16 mV at the R3 case
       (f peak 1.18 V) and at eight further dips (ss, -40 C, bcs, 2.0 V;
       fs, sf and ff, -40 C, bcs, ss, -40 C, wcs, ff, 125 C, bcs and ss,
       125 C, wcs, all at 1.45 V; tt); the runs of T15 met their rows
   * - T19
     - T14 with MFN at 0.5/10 um, the kit's longest gate (the sizing check
       refuses 16 um)
     - highest RST_N in the dip at most 0.15 mV at eight dips at -40 C (ss,
       bcs on both rails; fs, sf and ff, bcs, and ss, ff and fs, wcs, at
       1.45 V), f peak 1.07 V at the R3 case

T19 was taken. MFN is the only device whose gate sits on the rail in the
fast-fall path, so in a dip its drive falls with VDD while MFP's rises with
m - VDD, and the longer gate leaves f near m.

The change was drawn at commit f665d39 (area 19034 um2). Its sign-off at
commit ef8336a stalled at one mismatch run (ff_cold, sample 13, the time
step on p at a trip), which the ramp bench's charge tolerance of 0.01 fC
removed at commit 50cf204 (the same run gave trip_rise 1.1105 V with
chgtol 1e-17, reltol 5e-5 or a halved step limit). ``signoff run
signoff/por.toml`` at commit 50cf204 ended in SIGNOFF PASS on por and
tag_supply. Its lowest trips came from sample 6, because the new layout
listed its instances in another order, and the crossings with that sample
(*rudrect-primitives: power-on reset*, section 4) held R1 and R3 at every
crossing and missed the rising trip at ff, -40 C, wcs (0.989 and 0.993 V)
and one run whose step stalled on p.


10. Checked and found sound
===========================

*Design review of the first-release plan*, section 3, found the following
sound by its trials, and none of them needs a row here: the pending rows for
schematic-level results, the area estimate, the storage cap, start-up,
switch_ron, the inverter threshold, settling at 13.56 and 27.12 MHz, the N+
junctions (none forward-biased in the negative half-cycle) and the one-ended
gate strap. That review did not read extracted netlists, DRC, LVS and PEX run
times, *Improvement of Charging Characteristics for Weak Coupled Passive
RFID*, or mismatch samples.

Two of these now have figures from the product. On the extracted switch_p,
``signoff run signoff/primitives.toml`` at commit a6cf47d gave switch_ron of
134.5, 186.3 and 101.0 Ohm at tt, ss_hot and ff_cold against the review's
135, 186 and 101 Ohm, and an inverter threshold of 0.427, 0.445 and 0.407 of
vdd against its 0.41 to 0.44.
