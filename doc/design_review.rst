Design review findings
======================

The plan in *boxsizer architecture* was examined before any design work, and
*Design review of the architecture* reports seven faults in it, each shown by
a concrete failing case. Rows 8 and 9 come from a second reading of the plan,
which was made by reading only, with nothing simulated. Rows 10 to 13 are
findings 8, 10, 11 and 12 of the second review in *Design review of the
architecture*. For every finding the table below gives the fix that the plan
takes and the test or sign-off row that covers it. The tests named here run in
``make test``, and the runs in
``signoff run signoff/pcf_ota.toml``, both in CI. Where the part is not built
yet, the table names the pending row that stands for it, and you will see that
row in the pending list that CI prints until the part passes.
Row 14 was found by a random draw of small-signal sets after the population
form of the loop figures had landed, and its figures come from that draw.
Row 15 is finding 21 of the fourth review in *Design review of the
architecture*, and rows 16 and 17 are finding 14 of its third review and
finding 20 of its fourth. Rows 18 and 19 are findings 13 and 15 of its third
review, and rows 20 to 23 are findings 17, 18, 19 and 22 of its fourth; they
belong to the buffer classab_buffer, whose runs are ``signoff run
signoff/classab_buffer.toml``, on the schematic until the buffer has a layout.
Row 24 came from runs of the buffer over its whole input range; its figures are
those that ``tests/test_classab_benches.py`` prints for the earlier sizing.
Figures in the failing cases of rows 1 to 13 are quoted from those two
sources and were not rerun for this table. Equation and table numbers refer to *High gain two-stage
amplifier with positive capacitive feedback compensation*.

.. list-table::
   :header-rows: 1
   :widths: 4 16 7 28 25 20

   * - No.
     - Finding
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - 1
     - A gain magnitude hides an inverted, latched first stage.
     - high
     - When M3b is a little wider than M3a, the servo holds the outputs at the
       unstable middle point and the stage reads more gain than a sound one,
       with the wrong sign. An amplifier just past the sign change of R1 would
       then pass dc_gain.
     - The ac and mc benches sign gain_db by the real part of the gain at the
       reading frequency, so an inverted stage reads negative. The ac bench
       counts the margin of an inverted stage from zero, so it reads negative
       too. The planted fault sizes M3b just past the sign change of R1 at
       every corner.
     - The ac bench is tested on a macromodel with negative first-stage gain
       in ``tests/test_ac_bench.py`` (``test_negative_first_stage_reads_negative``).
       The planted fault m3b_wider of ``signoff run`` widens M3b just past
       the sign change of R1 at every corner (``tests/faults/m3b_wider.py``
       writes it, and ``tests/test_faults.py`` holds it just past) and must
       fail dc_gain. The mc bench signs its gain the same way and
       reads negative on the bistable macromodels in
       ``tests/test_pcf_benches.py`` (``test_mc_flags_bistable``), and mc_gain
       runs in ``signoff run``.
   * - 2
     - The Monte Carlo rows cannot see a violated stability bound (24).
     - high
     - A sizing with gm5R1 = 4 and Cc = 1 pF meets (24) at 5 pF, but a
       mismatch sample that raises R1 2.5 times turns alpha negative and puts
       poles in the right half plane. R1 stays positive and the DC sweep stays
       monotonic, so neither mc_latched nor mc_gain fails.
     - The binding row mc_unstable flags a right-half-plane pole of the open
       loop at 5 pF in every sample at every corner. The tool also checks (24)
       at 5 pF with the largest R1 that its 4.5 sigma mismatch gives.
     - ``tests/test_pcf.py`` holds bound (24) at a case just inside and one
       just past it (``test_bound_24_edge``), where the poles of (16) move
       into the right half plane while R1 stays positive, and the failing
       case of this finding itself (``test_review_case_of_finding_2``).
       mc_unstable runs in ``signoff run`` over 30 samples at the five
       corners. The mc bench reads unstable on a macromodel with alpha below
       zero and R1 positive, and on one just past bound (24), in
       ``tests/test_pcf_benches.py`` (``test_mc_flags_alpha_below_zero`` and
       ``test_mc_unstable_at_bound``). The optimiser's check of (24) with the
       largest mismatched R1 is a constraint of the optimiser, moved just
       inside and just past in ``tests/test_optimize.py``
       (``test_constraint_just_inside_and_past``).
   * - 3
     - The budget's R2 of 7 MOhm breaks the 4.5 sigma latch limit.
     - high
     - With 20 uA in each load device, a 10/10 um sg13_hv_nmos load allows
       an R2 of only about 1.75 MOhm at 4.5 sigma. A 7 MOhm design with
       100 um2 loads latches at about 1.1 sigma, so at least one of the 30
       seeds is almost certain to latch.
     - R2 is held near 2 MOhm by the mismatch limit, which is evaluated with
       the outputs balanced. The second-stage gain is taken from gm5 (90 to
       180 uS at 40 uA a side).
     - The first sizing is a hand sizing that keeps R2 near 2 MOhm (see the
       note "pcf_ota first sizing"). The optimiser holds R2 under the same
       limit, tested in ``tests/test_optimize.py``
       (``test_constraint_just_inside_and_past``). mc_latched runs in
       ``signoff run``, and its bench
       is tested on bistable macromodels in ``tests/test_pcf_benches.py``.
   * - 4
     - The budget sized GBW from a single-pole estimate.
     - medium
     - Sizing 73 dB and 20 MHz at 5 pF from A0 times p1 asks for a gm5 of
       25 uS into 7.1 MOhm, which needs about 3 V of overdrive. The crossover
       lies above p2, as Table 2 of the paper shows, so GBW follows A0 p1 p2
       over the zero.
     - GBW and phase margin are computed from (16) with p2, the zero and the
       cascode pole, and the tool never sizes from A0 times p1 alone.
     - ``tests/test_pcf.py`` feeds the values of Table 1 of the paper and
       compares A0, p1, p2 and the zero with the estimated column of Table 2
       (``test_paper_table2``), and shows GBW well below A0 times p1 and near
       the paper's simulation at 5 to 50 pF
       (``test_gbw_is_not_a0_times_p1``). ``tests/test_pcf_macromodel.py``
       compares the GBW and phase margin of (16) with the cascode node
       against ngspice on a macromodel (``test_gbw_and_margin_match_macromodel``).
       The optimiser computes GBW and margin from (16) in the same way, and
       its predictions are compared with simulation in the note "pcf_ota
       sizing".
   * - 5
     - The DC servo corrupts the gain reading.
     - medium
     - The servo loop with its 0.01 Hz corner crosses over near 45 Hz in a
       73 dB amplifier, so a gain read against the bench source is far too
       low at 1 Hz and 10 Hz. The usable window also moves with every corner
       and sample.
     - The ac and mc benches take the gain as the output over the block's own
       input pins, where the servo drops out at every frequency.
     - The ac bench takes the gain at the block's own pins, and
       ``tests/test_ac_bench.py`` tests it on a macromodel of known A0, GBW
       and phase margin.
   * - 6
     - A common-centroid pair cannot be one subcell per instance.
     - medium
     - M1 with 8 fingers is one schematic instance, but a 2 x 2 centroid
       places it in two or four cells. The area report then either raises an
       error or compares one piece with the whole of M1.
     - Matched devices are drawn as unit subcells named after the instance
       with a unit suffix. LVS merges the parallel units, and the area report
       sums them.
     - The layout script splits matched devices into unit subcells named
       M1_u0, M1_u1 and so on, and LVS in ``signoff run signoff/pcf_ota.toml``
       merges them. The area report test is pending under
       boxsizer:area_report.
   * - 7
     - The buffer's planted fault cannot pass while the buffer has no layout.
     - medium
     - Without a layout every row of the buffer fails on the clean copy too,
       so a fault aimed at the row proves nothing. If the build recomputed the
       prediction from the patched sizing, the measured and predicted currents
       would move together and the ratio would stay near 1.
     - The fault names the item quiescent_current/schematic until the layout
       exists. The prediction is stored when the buffer is sized and is never
       recomputed by the build. The buffer layout is the last step before a
       release.
     - Not built. The rows are pending under classab_buffer:faults and
       boxsizer:fault_classab_bias.
   * - 8
     - The buffer has no compensation, and an oscillating follower passes
       every binding row.
     - high
     - The buffer has two gain stages in unity feedback and no compensation
       capacitor, and a hand estimate with assumed values puts unity loop gain
       near 40 MHz with about 10 degrees of margin before the cascode poles
       are counted. Its binding rows are DC figures, which ngspice finds even
       where the loop is unstable, and its phase_margin row is a stretch row.
     - The buffer gets Miller compensation, a stated range of load
       capacitance and a minimum phase margin over that range at every corner
       and across the input range. The margin must be an optimiser constraint
       and a project test, because the optimiser minimises area under binding
       rows only and would shrink an unconstrained capacitor to nothing.
     - Not built. The rule goes into the buffer's plan, and the work is
       pending under classab_buffer:spec and boxsizer:buffer_sizing.
   * - 9
     - The check of the left-out corner crossings cannot see a loss of gain,
       margin or stability.
     - medium
     - The crossings are run once with the op bench, which prints only
       idd_ua. At fast, -40 C with wcs capacitors, Cc grows while the 5 pF
       load does not, so a sizing near bound (24) at ff_cold can gain a
       right-half-plane pole there at almost the same supply current.
     - The ac bench at every load and the mc bench are run at each crossing
       for every final sizing, not only the first. A failing crossing joins
       the optimiser's corners and the design is mended. It never becomes a
       new pending row, because only rows whose reason starts with 'tool:'
       may be added to the pending list.
     - signoff/pcf_ota.toml adds the six crossings as corners, so every
       signoff run holds the ac bench at all five loads and the op bench to
       them, for whatever sizing is current. The mc bench runs at the five
       corners of the specification. Its rows at the crossings and the
       buffer's crossings are pending under boxsizer:crossings.
   * - 10
     - The load-mismatch rule asked for the wrong quantity.
     - high
     - The first sizing has a designed gm9a minus gm9b of 0.33 uS against a
       4.5 sigma of 0.40 uS, yet its 1/R2 of 0.536 uS stays positive. A rule
       that keeps the designed difference itself above 4.5 sigma rejects this
       sound sizing.
     - The optimiser holds 1/R1 and 1/R2 positive under a 4.5 sigma shift of
       each gm difference, at every corner, with the outputs balanced and the
       widths on the drawing grid.
     - ``tests/test_optimize.py`` accepts the first sizing at tt
       (``test_mismatch_accepts_the_first_sizing``) and moves each of 1/R1 and
       1/R2 just inside and just past its limit
       (``test_constraint_just_inside_and_past``). mc_latched runs in
       ``signoff run`` over 30 samples at the five corners.
   * - 11
     - A Verilog-A model with fixed poles cannot match at both loads.
     - high
     - In the first sizing p1 moves from 15.8 kHz at 5 pF to 1.67 kHz at
       50 pF and GBW from 42.6 to 8.5 MHz, so a model fitted at one load
       misses GBW by a factor of 5 at the other.
     - The model is built from gm1, R1, C1, gm5, R2, C2, Cc and the cascode
       pole of the sizing at tt, and the load connected outside adds to C2,
       so it sets the poles as it does in the transistor netlist.
     - ``tests/test_verilog_a.py`` runs the model and the transistor netlist
       at tt in the open loop of the ac bench at 5 pF and at 50 pF and holds
       gain, GBW and phase margin to 1 dB, 10 percent and 5 degrees
       (``test_model_agrees_with_netlist``), and magnitude and phase at ten
       frequencies to 1 dB and 5 degrees
       (``test_model_follows_netlist_at_ten_frequencies``). The model's gain
       and GBW at 5 pF are held to a hand calculation from its own values
       (``test_model_against_hand_calculation``).
   * - 12
     - A rebuilt check on the model compared the file with itself.
     - medium
     - ``boxsizer verilog-a`` wrote straight into designs/pcf_ota, so the
       [[rebuilt]] entry had no separate built copy and could not fail.
     - ``make all`` writes build/pcf_ota/pcf_ota.va, ``make views`` copies
       it into designs/pcf_ota, and ``make model`` compiles the built copy.
       The file carries no date or run name.
     - The [[rebuilt]] entry of the model in signoff/pcf_ota.toml, which
       ``signoff run`` checks. ``tests/test_verilog_a.py`` checks that the
       entry names a built copy apart from the committed one
       (``test_rebuilt_entry_compares_a_built_copy``) and that the text is
       repeatable and undated (``test_model_text_is_repeatable_and_undated``).
   * - 13
     - The datasheet re-judged rows and plotted curves that no run keeps.
     - medium
     - Picking each row's worst value and status in the datasheet would
       repeat a judgement that ``signoff`` already makes, and could differ
       from it. spec/values.csv holds one figure for each row and point, not
       a frequency curve, so the gain and phase plots had nothing to read.
     - ``boxsizer datasheet`` copies the worst value, place and status of
       every row from signoff's spec table and adds only the margin. It
       fails when the report, the table or values.csv lacks a row, disagree
       with one another, or hold a garbled value or an unknown status. The
       ac bench writes its curve (ac_curve.txt) into its run folder, and the
       datasheet holds the curve's unity-gain frequency to the run's gbw and
       gbw_50p within 1 %.
     - ``tests/test_datasheet.py`` fails the generator on a missing report
       (``test_missing_report_fails``), on a table or report without a row
       (``test_table_without_a_row_fails``,
       ``test_report_without_a_row_fails``), on garbled values
       (``test_garbled_worst_fails``, ``test_garbled_value_fails``,
       ``test_garbled_figure_fails``, ``test_garbled_curve_fails``), on an
       unknown status (``test_unknown_status_fails``) and on a curve of
       another design (``test_curve_of_another_design_fails``). It checks the
       sign of the margin just inside and just past a minimum and a maximum
       (``test_margin_sign``), prints missed and unmeasured rows
       (``test_missed_and_not_measured_rows_are_printed``), runs the ac bench
       on a macromodel for its curve (``test_ac_bench_writes_its_curve``) and
       holds the committed datasheet to every row of the specification
       (``test_committed_datasheet``). CI writes the datasheet from its own
       ``signoff run``.
   * - 14
     - The population form of the loop figures took a crossing at infinity.
     - high
     - With no cascode pole (C3 = 0) the cubic in ``|N|^2 - |D|^2`` that
       ``boxsizer.pcf.loop_figures_many`` solves drops a degree, and the
       missing root came back as +inf. It passed as a real, positive root,
       was turned into a crossing at 1.8e308 rad/s, and could set the least
       margin. In 400 sets drawn log-uniformly from 0.3 to 3 times the centre
       values (numpy seed 20261225), the margin without a cascode pole
       differed from the margin with one at 1e16 rad/s by up to 11 degrees,
       and by up to 101 degrees with the transconductance delays of M1 and M5
       added.
     - Only finite, positive, real roots of the cubic are crossings, and the
       phase is read only at those. The scalar ``unity_crossings`` solves its
       polynomial with ``numpy.roots``, which strips zero leading
       coefficients and returns no root at infinity. The same single cases
       run through both forms.
     - ``tests/test_pcf_crossings.py`` checks every GBW and margin of 800
       drawn sets, half of them with no cascode pole, with and without the
       delays, against a logarithmic sweep of the gain with each crossing
       refined by bisection, within 0.1 % and 0.1 degree
       (``test_population_against_a_sweep``). It holds the figures without a
       cascode pole to those with one at 1e16 rad/s
       (``test_no_cascode_pole_equals_a_far_one``), and runs single cases
       through ``loop_figures_many`` and ``loop_figures``: a gain that never
       reaches unity, a gain with two falling crossings, a top coefficient of
       exactly zero, and a set with C3 = 0 whose margin is above 90 degrees.
       The code before the fix fails six of these eight tests.
   * - 15
     - A Monte Carlo miss at a crossing could not be listed as pending.
     - medium
     - The locked mc rows are held at the five corners, so ``signoff run``
       never runs them at the six crossings. A pending row for one of them
       names nothing that fails, which signoff reports as a failure of its
       own.
     - The mc bench is run once at each crossing outside CI with the sample
       count and seeds of signoff's own run. A miss that stays becomes a row
       of the project's own at that crossing (30 samples, its corner named,
       with a reason), whose item may then stand in signoff/pending.
     - The record in *pcf_ota at the crossings of the specification*:
       ``signoff sim signoff/pcf_ota.toml mc``
       at each of the six crossings with 30 samples, for the committed
       sizing and for the one before it. No sample latched or had a
       right-half-plane pole, the least gain was 72.59 dB (ff_cold_wcs) and
       the largest offset sigma 1.92 mV, so no row of the project's own was
       needed.
   * - 16
     - Loading the tables per corner cannot meet the sizing budget.
     - high
     - Nine table sets took 7.4 GB in double precision, and a search that
       evaluates one candidate at every corner in turn reloads a set on
       every call, so one generation takes minutes.
     - The search takes a block module that evaluates a whole population at
       one corner, corner by corner. The nine sets are read once per run,
       memory-mapped and looked up in single precision, with only the
       gathered nodes widened to double precision.
     - The sizing benchmark (``scripts/sizing_benchmark.py``, recorded in
       *Sizing benchmark*): 1496 MB peak for pcf_ota on one core against
       7273 MB for the base, within the 2 GB budget. The time, 193 s, is
       outside the 60 s budget and stands in signoff/pending as
       boxsizer:sizing_budget. ``tests/test_blocks.py`` holds the
       evaluation of a population at one corner equal to that of each
       member alone, and ``tests/test_tables_precision.py`` holds the
       single-precision lookups to double precision.
   * - 17
     - The diagnosis of the sizing budget was wrong, and its fix would
       have slowed the run.
     - medium
     - The tables were already single precision on disk and the evaluation
       already went corner by corner. The 7.4 GB were the double-precision
       copies made on loading, and the 204 s were evaluation. Holding one
       corner's tables at a time would have read a set thousands of times a
       run.
     - The sets are read once and used without copies, and the run was
       profiled before its time was worked on.
     - The profiles before and after the change in *Sizing benchmark*. The
       one before put 367 of 452 s in the operating point and most of that
       in the many small numpy calls of each lookup, so the groups of one
       kind are now looked up together and each lookup makes fewer calls.
       The one after puts the largest share in the logarithm of the
       gathered nodes.
   * - 18
     - The buffer's stability budget met one row at the expense of the
       other.
     - medium
     - Without gm control the input gm doubles at VDD/2, where the output
       also carries no load current, so a follower that just meets 2 MHz at
       0.5 V loses its margin at VDD/2 and 50 pF, and one that just meets
       50 degrees there is slow at the ends.
     - The margin is held at VDD/2 and 50 pF with both pairs and the GBW at
       the ends with one pair: phase_margin_loads and gbw_loads cover all
       four loads at all three input levels. The compensation capacitors
       go to the cascode nodes of the summing stage, which raised the least
       margin at ff_cold from 50.2 to 64.1 degrees over capacitors at the
       output gates, in ngspice runs of the exploration netlist that
       *classab_buffer: first sizing* describes (not committed).
     - phase_margin_loads/schematic and gbw_loads/schematic in ``signoff
       run signoff/classab_buffer.toml``, with the figures of the generated
       sizing recorded in *classab_buffer* (least margin and GBW at every
       corner, beside the loop model's).
       ``tests/test_classab_benches.py`` compares the ac bench's loop gain
       with an open-loop run at one point. The sizing tool checks the
       margin with both pairs and the GBW with one, at every load and input
       level, by a loop model built from the small-signal circuit of the
       topology; ``tests/test_classab_search.py`` holds that model to the ac
       bench at tt, VDD/2 and 50 pF, at tt, 0.5 V and 2 pF and at fs_cold,
       VDD/2 and 50 pF (margin within 3 degrees, GBW within 10 percent),
       and fails it with the pairs swapped at ff_cold, 0.5 V and 50 pF. At
       tt, 0.5 V and 2 pF the swapped model stays within the bounds on the
       committed sizing, whose pairs run at equal currents, and that case
       is a listed miss.
   * - 19
     - A fault written as absolute widths loses its meaning when a block is
       sized again.
     - medium
     - A patch that sets a width to an old value stops being a fault once a
       new sizing moves that value, and a changed context line makes it
       fail to apply.
     - The buffer's fault is written by ``tests/faults/classab_bias.py``
       from the committed sizing: the shortest length of the class-AB bias
       pair, MND1 and MPD1, on the sizing's grid at which the supply that
       boxsizer.classab predicts lies past 1.32 times the stored prediction
       at every corner and crossing.
     - ``tests/test_faults.py`` holds the committed patch equal to what the
       script writes, past 1.32 at all eleven corners and one grid step
       shorter not past it at some corner; the faults check of ``signoff
       run signoff/classab_buffer.toml`` finds
       quiescent_current/schematic failing with it.
   * - 20
     - The buffer relied on a schematic writer that took only pcf_ota.
     - high
     - The sizing reader, the topology and the schematic writer knew only
       pcf_ota's device groups, so the buffer's sizing file could not be
       read or drawn without writing its name into shared modules.
     - The sizing reader and the schematic writer take the block named in
       the sizing file from its package (boxsizer/blocks/classab_buffer
       with its own topology), and mirrors may copy a second reference
       diode, as the buffer's NMOS mirrors do.
     - The buffer's schematic is a [[rebuilt]] item of ``signoff run
       signoff/classab_buffer.toml``; ``tests/test_blocks.py`` holds the
       shared modules free of block names, and ``tests/test_schematic.py``
       holds the committed schematic current and its netlist to the
       topology's nets.
   * - 21
     - The swing test could not catch a factor of 2 or a wrong sense.
     - high
     - The output comes within a few mV of each rail, so against 5 mV a
       prediction of 0, 10 or -5 mV passes a bound of 50 mV.
     - boxsizer.classab predicts high_v and low_v with each output device
       in triode, its current extended below the tables' first VDS of
       0.1 V as a*VDS + b*VDS^2 through the origin and the first two
       columns.
     - ``tests/test_classab.py`` holds the predicted swing to the swing
       bench within 20 percent or 1 mV, whichever is larger, at tt, ss_hot
       and ff_cold, and the extension to a direct operating point within 3
       percent at 20, 50 and 80 mV.
   * - 22
     - The bias-pair fault moved the wrong current.
     - medium
     - iq_ratio is the whole supply over its stored prediction, so a patch
       that raises only the output pair by 30 percent moves the supply by
       less than 20 percent and is not caught.
     - The fault's script holds the predicted whole supply current, divided
       as the post script of the op bench divides it, past 1.32 times the
       stored prediction at every corner and crossing.
     - The fault generator's tests in ``tests/test_faults.py`` and the
       faults check of ``signoff run signoff/classab_buffer.toml``.
   * - 23
     - A follower that passes every sweep can latch at a rail after
       power-up.
     - high
     - A probe of this topology stayed at VDD after power-up with 0.5 V at
       its input at ss_cold, while a DC sweep from 0 V tracked the input.
     - start_up, a binding row of the project's own, powers the follower up
       from 0 V in 10 us at three input levels, with and without 10 kOhm,
       at every corner and crossing, and holds OUT within 10 mV of INP
       20 us after the ramp.
     - start_up/schematic in ``signoff run signoff/classab_buffer.toml``
       at the five corners and six crossings, ss_cold among them; the
       largest error of each sizing is recorded in *classab_buffer*.
   * - 24
     - The follower oscillated at cold corners, input 0.9 to 1.4 V.
     - high
     - ff_cold, 1.15 V, 10 pF: second crossing at 88 MHz, -11.8 degrees.
     - More summing-branch current, balanced class-AB split, loop peaks held
       3 dB down.
     - margin_all_levels in signoff.
