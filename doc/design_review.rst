Design review
=============

The plan was reviewed before any design work by reviewers who had no part in
it and who were given only the requirements and the plan. Every finding below
names the case that fails, its severity, the fix that the plan now carries, and
the test or run that covers it. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With body effect counted, VBT needs 1.73 V at tt and about 1.81 V at
       ss_cold, above the 1.71 V supply, which leaves the bottom quad 0.09 V.
     - high
     - Operating point lowered (SP and SN 0.45 V, mid nodes 0.62 V, tail drain
       0.20 V with no DC in the degeneration). Body effect is budgeted in VBB
       and VBT, and VBT must stay under VDD - 0.2 V at ss_cold. Isolated
       p-wells for the top quads are the fallback.
     - ``core_op`` bench at tt, ss_cold, ss_hot and ff_hot (figures in the
       core notes), and the ``conversion_gain`` row at ss_cold.
   * - R2
     - R_L is 17% high at ss_hot, so a 0.55 V drop grows to 0.64 V and the top
       switch keeps 0.22 V, which compresses the stack 6 dB below the clip.
     - high
     - The load drop is held to 0.65 V at ss_hot with the mid nodes lowered,
       so the top switch keeps at least 0.44 V.
     - ``core_op`` at ss_hot, the ``twotone`` bench and its slope checks at
       every corner.
   * - R3
     - A soft sinusoidal LO puts the 2LO coefficient 2 to 4 dB under 2/pi, so
       the gain falls to about 5.8 dB at ss_hot or ff_hot.
     - high
     - The gain budget carries c_sw, eta and R_L/(R_S + 1/gm) with 10 dB at tt
       and 8 dB at every corner as targets. Switches and polyphase are sized
       together for an LO peak of twice the full-steering voltage. No LO
       buffer is added without another review.
     - ``conversion_gain`` row at every corner and the ``lo_swing`` bench,
       which prints the LO at each switch pair and each core's current.
   * - R4
     - RC moves from 0.77 to 1.33 times nominal, so poles at 0.95 and 1.55 GHz
       leave 1.22 GHz outside the pair at ss_hot and ff_hot.
     - medium
     - Poles near 0.9 and 1.7 GHz.
     - ``ppf`` bench (quadrature phase and amplitude error with the real load)
       at every corner, and the ``lo2_rf_isolation`` row at ss_hot and ff_hot.
   * - R5
     - A floor taken with the RF off equals the leakage measurement itself, and
       an 80 dB result against a -90 dBm floor would read as unmet.
     - high
     - Floors come from empty bins of the same record. A product within 20 dB
       of its floor is printed as the bound that the floor allows.
     - Measurement tests with known answers (63 dB for a -60 dBm tone, and a
       record with IIP2 +55 dBm and IIP3 +5 dBm that reads as met).
   * - R6
     - IM2 at -40 dBm per tone needs a floor under 0.5 uV, below the default
       vntol, and a 4 MHz product in bin 1 picks up settling drift.
     - medium
     - IIP2 is taken at the upper level with tight tolerances. The two-tone
       record is 500 ns after settling (150 ns since F5), so IM2 sits in bin 2 with
       empty odd bins beside it for the floor, and drift raises the floor
       rather than the product.
     - ``twotone`` bench at tt without mismatch (floor and bound in its notes)
       and the ``iip2`` row over 10 seeds.
   * - R7
     - The CI time budget left out the second two-tone level, the conversion
       corners and the floor runs, about 280 CPU minutes.
     - medium
     - Both levels in one deck, floors from the same record, a 50-period
       leakage record, 10 isolation seeds per corner in CI and longer sweeps
       as make targets.
     - Bench times and the CI time recorded in the notes.
   * - R8
     - The later divide-by-two LO is driven at exactly 2LO, and about 4 fF of
       unbalanced coupling to the RF nets breaks the isolation limit.
     - medium
     - Later work. The divider and its input wiring will be fully
       differential, mirrored about the RF axis, guarded, drawn and extracted.
     - Not built yet. Listed as ``divider`` on the pending list.

Second review
-------------

A second reading of the plan and the specification raised two more cases.
Each was checked with the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The fifth-order product 3f1-2f2 also converts to 4 MHz and needs no
       mismatch. In antiphase with IM2 it can make a seed that misses the IIP2
       limit by 2 dB read as passing.
     - high
     - Each level runs a second time with both tones inverted, in the same
       ngspice run. IIP2 comes from the half-sum of the two 4 MHz products,
       the even-order part, and the fifth-order product falls in the
       half-difference. The case held: at ff_hot without mismatch a 4 MHz
       product at -35 dBm rose 35 dB for 10 dB. A first fix with a third
       level, which stepped down a pair, has been replaced.
     - Measurement tests (a fifth-order product in antiphase leaves the true
       IIP2 in the even-order part), and the ``twotone`` bench, which records
       two levels, each also with both tones inverted.
   * - S2
     - The trim search acts on the sign of IM2, a 4 MHz tone that is known only
       after correlation with the f2-f1 beat. A search that decides one bit
       per 10 MHz clock reads a stale or instantaneous sign and still asserts
       done.
     - high
     - The search raises a measurement request after each code change and
       acts only on the polarity sampled while the valid flag is high. It
       raises the next request only after valid has fallen, so a result that
       lingers is never taken for the new code.
     - ``trim_rtl`` bench (``trim_logic_bench`` row), whose plant holds valid
       low for 4 to 9 clocks after each request and drives the wrong sign
       until then, and the planted fault ``trim_polarity_before_valid``.

Review of the first cut
-----------------------

The first cut was read as a netlist and as waveforms: the sign-off run of a
clean clone, a probe of the inner nodes at tt, a deck that drove both cores
from four exact quadrature phases, and the leakage bench with both cores wired
alike. The findings and what became of them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The 2LO residue at SP and SN follows the polyphase's quadrature error
       (2.85 degrees at tt gave 2.1 mV of ripple and 72.8 dB; exact
       quadrature gave 1 uV).
     - high
     - Poles moved to 0.97 and 1.49 GHz (C1 293 fF, C2 142 fF), which brings
       the worst quadrature error over the corners and crossings from 2.85 to
       1.34 degrees on the schematic. The drawn core gives the four LO phases
       equal wire loads (within 0.65%) and crossings. With its extracted
       wiring the error is at most 1.88 degrees, and the worst isolation over
       every corner and seed is 80.6 dB.
     - ``ppf`` bench at every corner and crossing (polyphase notes,
       crossings), ``lo2_rf_isolation`` on the extracted core at every corner
       and seed.
   * - F2
     - IIP2 misses at tt: +32.8 dBm at seed 1, two seeds not established.
     - high
     - The dominant term was found with one known offset at a time and with
       blocks frozen at a seed: common-mode IM2 from a tail at the edge of
       triode, turned differential by the loads, switches and followers, and
       above all the threshold offsets of the bottom switches against the RF
       voltage at SP and SN. The tail was widened, the followers moved into
       isolated p-wells. Two more attempts are recorded with their ten
       seeds. The row is still missed (+31.3 dBm at seed 4) and stays
       pending with that figure and the analysis.
     - ``iip2`` row over ten seeds, extracted (IIP2 notes).
   * - F3
     - IIP3 had 0.6 dB and gain 1.55 dB of margin at ff_hot on the schematic,
       before extraction.
     - medium
     - The drawn core was reworked for the least capacitance on the LO, SP,
       SN and mid nodes, the LO coupling doubled to 0.8 pF and the
       degeneration cut to 96 ohm. On the extracted core ff_hot reads 6.67 dB
       of gain and -9.07 dBm of IIP3, margins of 0.67 and 0.93 dB. The
       extraction itself costs 2.0 to 2.7 dB of gain and gives back up to
       0.7 dB of IIP3.
     - ``conversion`` and ``twotone`` at every corner on the extracted core
       (schematic-against-extracted notes).
   * - F4
     - The switch current follows the bleed error, 0.33 mA at ff_hot against
       0.40 mA planned.
     - medium
     - Partly fixed. The tail now holds 1.466 to 1.483 mA over the corners,
       but the bleed still moves from 1.085 to 1.137 mA because its Vsd
       exceeds its reference's at high supply, so the switch current moves
       from 0.343 to 0.410 mA. A cascode has no headroom at ss_hot and a
       longer channel doubles the capacitance at SP. Left open.
     - ``core_op`` at every corner and crossing, ``iip3`` at ff_hot.
   * - F5
     - The gain settled with about 40 ns after the LO started, and the
       two-tone deck spent 300 ns of every level settling.
     - low
     - VBB and VBT replicas at four times the current (settled within 60 ns),
       and the RF input coupling's gate bias cut to about 2.5 kohm, which was
       the node that set the 4 MHz floor. The two-tone settling is 150 ns.
     - ``twotone`` floor and bound at tt, bench run times.
   * - F6
     - The compensation core wired like the main core reads 50.04 dB at tt,
       which passes the isolation row, so that slip is no planted fault.
     - medium
     - The circuit fault kept is the polyphase outputs connected in the wrong
       order in the top cell, which drops the gain under 6 dB at every
       corner. The layout fault wires the compensation core's LO as in the
       main core in the drawing script, which LVS refuses.
     - The faults check of the sign-off.

Review of the model and the trim
--------------------------------

The model and the trim were read against their own runs: the model bench at
every corner against the transistor gain, the DAC's step bench at every
corner, and the IM2 study of the trim at seeds 1 and 4 on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - A DAC that adds current into SP or SN takes it from that side's
       switches and scales the seed's IM2 up. Seed 4 kept its best IIP2,
       +33.0 dBm, at code zero.
     - high
     - The DAC supplies a pedestal of 15 units a side beside a bleed cut to
       0.95 mA, and a code takes units off one side. Seed 4 reaches +45.2 dBm
       at code +15.
     - ``trim_dac`` at every corner, the IM2 study and the trim run
       (IIP2 trim DAC notes).
   * - T2
     - The pedestal's unit drains, switched into SP and SN, cost 0.43 dB of
       gain at tt.
     - medium
     - A PMOS cascode per side with its gate at ground, and the bits switched
       at their gates. The cost is 0.08 dB at tt and 0.09 dB at ff_hot.
     - ``conversion`` at every corner in the sign-off.
   * - T3
     - The model's transconductor polynomial alone gives an IIP3 of +2.2 dBm
       against -8.6 dBm on transistors.
     - low
     - The model also fits the whole path into held outputs at every frozen
       LO phase and reads -8.1 dBm, which it uses for its blocker records.
     - ``model`` bench (printed as iip3_dbm and gm_iip3_dbm).

Review of the drawn core, the model and the trim
------------------------------------------------

The landed design was read as netlists, layout script and extracted netlist,
and run from a clean clone as CI runs it. G5 to G7 are left to the next
stage of work, which redraws the mixer block and extends the model.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The README's results had become prose that pointed to the datasheet.
     - high
     - The README opens with the IP, its block diagram and a table of every
       row at every corner for both top cells, with its view and the run that
       made it.
     - Reading the README.
   * - G2
     - The datasheet named its run by a machine's folder with no commit.
     - medium
     - The generator names the commit of the clone that made the run, the
       command (``make check``) and the run folder inside that clone, and
       fails where the run lies in no clone.
     - ``test_whole_run_names_its_commit_and_no_machine_folder`` and
       ``test_run_outside_a_clone_fails`` in the datasheet tests.
   * - G3
     - The unmet stretch rows were missing from the pending list.
     - medium
     - Every unmet figure stands in ``signoff/pending`` with its best figure,
       the stretch rows among them.
     - The list that CI prints.
   * - G4
     - Three IIP2 seeds gave no figure. Their 4 MHz product missed its 2:1
       slope at the floor of the middle and lower levels, not because of a
       fifth-order product.
     - high
     - Each level runs again with both tones inverted. IIP2 comes from the
       even-order half-sum, with the floor's bound only where that part lies
       within 20 dB of the floor at the upper level, and never better than
       the measured part. The lower level is gone.
     - ``iip2`` prints ten values, and the measurement tests of the split and
       of a +33 dBm seed over a floor that would allow +50 dBm.
   * - G5
     - The model has no IIP2 terms and no 2LO leakage figure.
     - high
     - IM2 and IF offset per unit offset of each matched group with the
       PDK's mismatch deviations, and the 2LO at SP and SN through common-mode
       and differential reverse paths (H1 to H4).
     - The rows ``model_iip2_p90``, ``model_if_offset_p90``,
       ``model_lo2_isolation`` and their divlo_ twins, and the model tests.
   * - G6
     - The input pair, tail halves and bleed sources are not matched in the
       drawing, and the quad rows have no dummies.
     - medium
     - The redraw interleaves the input pair, the tail halves, the bleed
       sources and the bleed resistors about the axis, and puts a dummy at
       both ends of every quad row and on both sides of its centre.
     - The symmetry table (``make symmetry``, symmetry notes): every matched
       group has its centroid on the axis, and every switch unit has a
       neighbour 1.5 um away on both sides. DRC, LVS and ``block_gain`` at
       tt, ss_cold and ff_hot.
   * - G7
     - The LO nets couple unequally onto SP, SN, OUTP and OUTN, and onto each
       other. The LO drivers show the same coupling: 4.6 fF from LOIN to
       LOQN against 0.62 fF from LOQN to LOQP add 1.8 degrees of quadrature
       error at the high-impedance LO nets.
     - medium
     - The redraw runs each LO line between its own drops with VSS shield
       lines, so that no quadrature pair lies side by side, walls the LO
       capacitors, and mirrors everything near the LO with I and Q swapped.
     - The symmetry table: 2LO-weighted coupling within 0.015 fF between P
       and N, quadrature imbalance at most 0.14 fF. ``lodrv_quadrature``
       reads 0.061 to 0.067 degrees.
   * - G8
     - The post scripts fixed the tone frequencies in code.
     - medium
     - Every deck states its frequencies as plain ``.param`` lines, which the
       post scripts read from the run deck. A missing, duplicated,
       non-numeric or off-bin frequency fails.
     - The deck reader's tests, with the garbled-frequency case in
       ``tests/cases``.

Review of the plan for the divide-by-two variant
------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With LOP beside RFP and LON beside RFN, each RF net takes the
       near-minus-far difference of an antiphase pair, a purely differential
       2LO that no P/N imbalance shows.
     - high
     - The top cell carries all four capacitances of each 2.44 GHz pair to
       RFP and RFN, equal by the floor plan. The sweep gives the layout's
       budget.
     - ``make coupling`` at tt (extracted core): 1.5 fF of near-far
       difference or about 1.6 fF of P/N skew brings the isolation to 56 dB,
       and 5 fF near with 1 fF far reads 47.6 dB. ``divlo_lo2_rf_isolation``
       at every corner and seed.
   * - D2
     - A floor-bound fallback could pass a +33 dBm seed over a floor that
       allows +50 dBm.
     - high
     - The bound stands only where the upper level's even-order part lies
       within 20 dB of the floor, and no figure is better than the measured
       part.
     - ``test_failing_seed_over_a_generous_floor_reads_its_own_figure``.
   * - D3
     - A square LO lifts SP, SN and the mid nodes by nearly its peak, which
       leaves the top switches 0.33 V of Vds at ss_hot.
     - medium
     - nuklo_divlo sets its own VBB and VBT (replica resistors lbb=23 and
       lbt=35 against 31 and 44.2), which brings the stack back to the
       polyphase variant's levels.
     - ``core_op_divlo`` at ss_hot and ss_cold (divide-by-two notes) and
       ``divlo_iip3`` at every corner.
   * - D4
     - An inverter held at its trip point has little gain at ss_cold, so a
       static CMOS divider may not divide from -3 dBm.
     - medium
     - Current-mode latches and input in the divider, and a differential pair
       as the drivers' first stage.
     - ``divider_sensitivity`` at every corner, and ``lodrv_stage`` (AC gain
       of the first stage at 1.22 GHz, 10.45 dB at ss_cold).
   * - D5
     - The inverted two-tone runs and the second variant's rows would bring
       CI to about 42 minutes.
     - medium
     - The two-tone deck dropped its lower level and runs with a 10 ps
       maximum step, which halves its time at the same floor.
     - The CI time on a clean clone (run-time notes).

Review of the divide-by-two variant and of the plan for the model terms and the redraw
----------------------------------------------------------------------------------------

The divide-by-two variant was read at its netlists, notes and CI records, and
the plan's model and layout paragraphs were read against the code and notes.
H1 to H5 are faults of the plan, found before the work, with the fix that the
plan then carried.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H0a
     - ``lodrv_quadrature`` reads 1.76 to 1.89 degrees against 0.5, from
       4.6 fF between LOIN and LOQN against much less between other
       quadrature neighbours, into drivers whose outputs are capacitive
       dividers of high impedance.
     - medium
     - The redraw runs each LO line between its own drops with VSS shield
       lines, so that no quadrature pair lies side by side, and walls the LO
       capacitors. Each phase couples to its two quadrature neighbours within
       0.14 fF.
     - ``lodrv_quadrature`` on the new extraction (0.061 to 0.067 degrees in
       the layout notes' runs), and the symmetry table.
   * - H0b
     - The README's table named a run that ended SIGNOFF FAIL, and repeated
       the run's name in every row.
     - low
     - The generator refuses a run that did not end SIGNOFF OPEN or PASS, and
       names the run once above the table.
     - ``test_run_that_did_not_end_open_or_pass_writes_nothing`` and
       ``test_open_run_is_named_once_above_the_table``.
   * - H1
     - A frozen-phase DC sweep has no charge at SP and SN, which moves the
       dominant bottom-switch term by 9 dB, and an offset ahead of a gate held
       through 1 H changes nothing, so the drivers and the divider read zero.
     - high
     - The switch, driver and divider terms come from one two-tone transient
       per group at tt, plain and inverted, in the benches ``model_iip2`` and
       ``model_iip2_divlo`` that run at tt alone.
     - ``model_iip2_p90`` and ``divlo_model_iip2_p90``, and the per-group
       terms beside the transistor seeds (model IIP2 notes).
   * - H2
     - The path deck clamped OUTP and OUTN, so the loads, the followers and
       every IF offset read zero.
     - high
     - The IF-side groups are read at IFP and IFN with the outputs free, from
       a DC sweep at each frozen phase, and their offsets from the operating
       point with and without the offset. Checks with the LO running show
       that this reading gets the offsets right and the IM2 of the loads and
       followers wrong in size or sign, which stays open in the pending list.
     - ``model_if_offset_p90`` and ``divlo_model_if_offset_p90`` beside the
       ten seeds' offsets, the IM2 model tests, and the running checks in the
       model IIP2 notes.
   * - H3
     - One PDK parameter and one device per group understate the spread.
     - high
     - The spread sums every merged device and every parameter that the
       PDK's statistical model draws. In the library that the sign-off
       includes, the MOS devices draw delvto alone and res_high_po its head
       and body, and the geometry factors on the delvto line put a switch at
       2.21 mV.
     - ``make model-iip2-seeds`` with every group but one frozen, ten seeds,
       for the dominant group of each variant (model IIP2 notes).
   * - H4
     - SP and SN both follow the highest phase at their bottom gates, so the
       quadrature residue is common-mode, while the model's reverse deck drove
       SP and SN in antiphase and the leakage bench counts power per source
       half.
     - high
     - The model forms the residue at SP and SN from the LO measured at the
       gates, carries its common-mode and differential parts through their
       own reverse paths, counts the power in both source halves, adds the
       top cell's labelled coupling as phasors, and prints its isolation as
       nominal.
     - ``model_lo2_isolation`` and ``divlo_model_lo2_isolation`` at every
       corner beside the leakage benches (model notes), the near-far and skew
       cases of the coupling sweep, and the model's leakage tests.
   * - H5
     - With dummies at the row ends only, device 4 of each quad alone faces
       the centre gap, a systematic shift on one switch, which is the pattern
       of the dominant IM2 term.
     - medium
     - Each quad row is drawn D 1 2 3 4 D D 4 3 2 1 D, so every switch unit has
       a neighbour 1.5 um away on both sides.
     - The symmetry table's neighbour distances, and the drawn block's DRC,
       LVS and ``block_gain``.

Review of the model terms and the redraw, and of the plan for the drivers behind the polyphase
------------------------------------------------------------------------------------------------

The redrawn block and the model's terms were read at their netlists, notes
and CI records (clean clone of 140f316). J0a to J0c are faults of the design
as it stood, and J1 to J5 faults of the plan for the drivers behind the
polyphase and the cost of the two-tone runs, found before that work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - J0a
     - ``conversion_gain`` of the polyphase variant reads 6.29 dB at ff_hot
       against 6, because the soft sine's commutation follows the LO
       amplitude and the drawn gate nets carry more capacitance. Any further
       load on the LO path takes the row under its limit.
     - medium
     - The four LO drivers go behind the polyphase (IIP2 attempt 5). They
       lifted the gain at ff_hot to 9.33 dB, but the attempt was reverted
       for its CI time, so the finding stays open.
     - ``conversion_gain`` at every corner with the attempt (IIP2 attempt 5
       notes).
   * - J0b
     - Of about 370 CPU minutes of CI, the divide-by-two variant's fourteen
       two-tone runs take about 170, and 44% of each run is lead-in.
     - medium
     - The LO nets settle faster, the four records of a two-tone run share
       one lead-in that the settling benches set, and the count of every
       changed bench is recorded.
     - The run-time notes (count and CI time).
   * - J0c
     - The README's results table has 92 rows, so the worst figure of each
       specification row for each top cell must be searched out.
     - low
     - The README opens its results with one line per specification row,
       giving each top cell's worst figure with its corner or seed and the
       view. The per-corner table moves to the datasheet.
     - ``test_summary_of_a_min_row_takes_the_lowest_seed_of_any_corner``,
       ``test_summary_of_a_max_row_takes_the_highest_corner`` and the other
       summary tests of the datasheet generator.
   * - J1
     - A shorter record or a window cannot make a two-tone run cheap: a
       250 ns record leaves no empty bin for the floor, and a Hann window on
       500 ns spreads the tones far above -125 dBV.
     - high
     - The lead-in is the lever. The LO nets settle faster, and the four
       records follow one lead-in in one transient, with the tones changing
       sign and level over ramps inside short guards. The lead-in is the
       settling benches' slowest figure, because a skirt that inverts with
       the tones cancels from the even-order part only where the plain and
       inverted records start together.
     - The two-tone tests of a drifting IF tone that inverts and one that
       does not, and of records that start at different times, the settling
       rows, and the run times in the run-time notes.
   * - J2
     - The drivers take 1.6 to 1.8 mA, so a rule that no row's margin may
       fall reverts attempt 5 by construction.
     - high
     - Attempt 5 is kept only with supply current at most 6.0 mA at tt, gain
       agreement within 0.5 dB at every corner with 32 frozen phases,
       isolation at least 15 dB over its limit, the iip2 row met at every
       seed, and every other row at least at its present margin.
     - The rows of nuklo with the attempt (IIP2 attempt 5 notes), which met
       the rule before the attempt was reverted for its CI time.
   * - J3
     - The CI budget left out what attempt 5 and the model's running terms
       add: 32 frozen phases in nuklo's model bench with its fault's rerun,
       and the running pairs.
     - medium
     - Every changed bench is counted at its measured time before the
       attempt is judged, and CI is held under 60 minutes. The running pairs
       are counted at their estimated cost and built later.
     - The count and the CI time in the run-time notes.
   * - J4
     - The divider's start-up bench holds no driver, LO net, block or IF, so
       it reads 32 to 43 ns whatever the LO nets do, while the two-tone deck
       needed 400 ns.
     - medium
     - A settling bench of each top cell ramps VDD with the LO and both RF
       tones running and prints when the LO nets, VBB, VBT and the IF tone
       amplitudes stay within the bound of a -125 dBV floor. The two-tone
       lead-ins are set from its slowest corner.
     - ``settling`` and ``divlo_settling`` at every corner, and the settle
       tests.
   * - J5
     - With the divide-by-two variant's levels, the compensation core's top
       switches kept 0.438 V at ss_hot and its bottom switches 0.108 V at
       ss_cold.
     - medium
     - Each top cell's levels are set from a core_op run of that cell on its
       own LO source at ss_cold and ss_hot, reading both cores after
       settling.
     - ``core_op_divlo`` at ss_cold and ss_hot, and the runs of nuklo with
       its drivers (IIP2 attempt 5 notes).

Review of the model's noise groups and the divider's documented sensitivity
---------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - The datasheet gave the divider's sensitivity as the product's, but its
       bench loads the outputs with 30 fF in place of the four drivers.
     - low
     - The datasheet and divider notes name that load wherever the
       sensitivity appears.
     - The datasheet's view table.
   * - K2
     - The model's noise groups kept only ngspice's resistor names, so every
       transistor was left out of the noise figure.
     - high
     - Every device counts once by its total, and the bench fails where the
       devices do not add up to ngspice's total.
     - ``test_noise_names.py``, a real ``.noise`` run.
