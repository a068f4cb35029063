Design review
=============

The review of the first architecture found eleven faults (R1 to R11), and a second reading of the plan added three
cases (S1 to S3). Measuring the written models of the first bench on loads that it did not run yet found R12 to R14,
and a reading of the changed plan found R15 and R16. The grid of fixtures found R17 in the buffer netlist.
Measuring a clean clone of commit f549d13 found R18 and R19, and a review of the plan as changed then found R20 to
R24. R20 to R24 are built here, R21, R22 and R24 with the unterminated and overdrive loads. Building every buffer
at every corner found R25 to R28, and building those two loads found R29. Measuring commit f55bb17 found R30 to
R33, and a review of the plan as then changed found R34 to R38; R30 to R33, R36 and R37 are built here, and the
others name the issue that will cover them. A study of the pairs left out after R31 found R39, which is built here, and trains at other periods and phases found R50. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. A row whose part is not built yet names the issue that will cover it and stands in signoff/pending.

Tests are named as ``module::test`` under src/, or as the file under tests/.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - I-V tables written in mA under an A header are absorbed by the 2EQ/2UK solve (ku and kd come out 1000 times
       smaller), so no bench figure moves.
     - high
     - ku and kd are rescaled per edge to run exactly between 0 and 1, and the raw end values are reported
       (BUFFER.report.txt, ``rising_ku_raw`` and the bench's ``*_rescale_*_pct``).
     - ``solve::milliamp_tables_show_as_dc_level``: with the tables scaled by 1000 the high level into 50 ohm to 0 V
       solves to 1.8 V (45/25.02 V) against 1.0 V (1.8 x 50 / 90). The planted fault
       (tests/faults/iv_in_ma.patch) is refused by characterise in the signoff run of signoff/buf_svt.toml: the
       fixture check of R14 finds the rescaled pullup 1000 times too strong (composite_loaded_rising_vfix1.80 at
       95806 % in the signoff run of .ci/run, build/signoff/buf_svt/faults/iv_in_ma/command.log).
   * - R2
     - Dropping the I(0) shift changed nothing, because the shift acted on a residual whose I(0) is leakage.
     - high
     - The [Composite Current] tables and the fixture draw Ifix are superposed by one routine
       (``superpose::superpose``); ``--plain`` drops the shift on the composite tables only.
     - ``superpose::rise_then_fall_refined_and_plain`` against a hand sum (the plain sum keeps 20 mA in the low
       state). At tt_025C the bench gives ivddq_plain_vfix0_pct of 340 against ivddq_vfix0_pct of 0.61 (README).
       The planted fault (tests/faults/shift_dropped.patch) fails ivddq_vfix0_0p5d_pct at 361 % in the signoff
       run of signoff/buf_svt.toml.
   * - R3
     - The pullup B-source ran from VDDQ to PAD carrying a negative current, so it pulled PAD below ground.
     - high
     - Every table is a B-source from PAD to its reference rail carrying the table value as it stands.
     - ``playback::pullup_into_ground_load_settles_at_hand_solve`` and
       ``playback::pulldown_into_supply_load_settles_at_hand_solve``: ngspice DC levels of the playback against
       ``solve::dc_level`` of the table within 1 mV, and I(VDDQ) = +V/50.
   * - R4
     - The trains had half periods of 0.8 D and 0.5 D, so no period was shorter than the edge.
     - medium
     - Periods of 0.8 D and 0.5 D; the planted faults are judged on the 0.5 D train.
     - ``bench::trains_are_over_clocked``, ``measure::train_periods_below_duration`` and
       ``superpose::three_overlapping_edges`` against a hand sum.
   * - R5
     - Crossings matched by time only score an inverted playback under 5 % on a symmetric driver.
     - medium
     - Crossings are matched by direction. A wrong-direction crossing is not counted, so an inverted playback
       crosses about one half period late.
     - ``measure::vpad_inverted_playback_scores_half_period``. The planted fault
       (tests/faults/vt_tables_exchanged.patch) is refused by characterise in the signoff run of
       signoff/buf_svt.toml, because the fixture check of R14 misses (composite_loaded_falling_vfix1.80 at 612 %
       in the signoff run of .ci/run). Its forced figures pass, since a playback built from any V-t table draws
       that table's own composite current when PAD follows the table.
   * - R6
     - CI ran 117 CPU minutes with faults in every configuration.
     - high
     - Faults only in signoff/buf_svt.toml, one [[bench]] per load, one ngspice process per load.
     - .ci/run prints each stage's time. A clean clone of commit 81aef88 ran it under ``taskset -c 0,1`` in 501 s
       with four buffers at 17 configured corners: tests 167 s, models 114 s, and signoff 219 s, of which the four
       faults of signoff/buf_svt.toml took 111 s at its five corners (README, Cost).
   * - R7
     - Settling within 0.5 % of the final value never happens on a fall to 0 V.
     - high
     - Settling within 0.5 % of the edge's swing around its final value, which is given from outside the record
       (R23); an unsettled edge is an error.
     - ``measure::settle_of_noisy_fall_to_zero_is_physical`` (exponential to 0 V with 1 uV noise) and
       ``measure::settle_of_edge_still_moving_fails``.
   * - R8
     - The I(VDDQ) bound does not close at vfix1v5, where the falling window's peak is the predriver spike.
     - high
     - Table budgets of 0.1 mA (I-V), 0.05 % of swing (V-t) and 0.2 % of peak (composite current); the bench prints
       its budget terms.
     - The budgets are met by the writer (``ibis::written_model_meets_the_budgets``, and the figures in
       BUFFER.report.txt: 0.006 mA, 0.0008 % and 0.003 % for buf_svt at tt_025C, because rows left under the limit
       buy a tighter fit). ``tests/second_simulation.rs`` holds the written tables' DC levels to a transistor
       operating point within 2 mV, and C_comp at VDDQ/2 and 1 mV inside each rail to a second simulation within
       2 %. The bench prints every budget term, C_comp at 10 MHz, 1 GHz and both rails among them, and ``padtab report``
       draws the interpolation errors of every point as histograms in build/report/. With the grid of fixtures
       (doc/method.md) the vfix1v5 rows are signed off: for buf_svt at tt_025C the signoff run of .ci/run on
       commit e728c0b gave vpad_vfix1v5_pct of 0.54 and 1.25 % and ivddq_vfix1v5_pct of 2.09 and 3.65 % (0.8 D and
       0.5 D trains), against 1.84 and 9.29 % and 18.5 and 17.0 % with two fixtures and the earlier predriver (commit
       4c868bd). Its budget terms: I-V 0.006 mA, V-t 0.0008 %, composite current 0.003 %, what the playback's shared
       vertex times add 0.050 mA, 0.025 % and 0.150 %, rescaling of ku and kd at most 0.79 %, largest difference
       between neighbouring fixtures' terms 3.40 % of the largest composite current. The reference document's
       comparison, plain beside refined superposition of the [Composite Current] tables (An Effective Solution to
       Simulate Composite Current When Over-clocking, section "Test Result 2"), in the same run: plain 340.3 and
       318.5 % against refined 0.61 and 0.98 % into 50 ohm to 0 V, and plain 231.7 and 242.2 % against refined 2.09
       and 3.65 % into 50 ohm to 1.5 V. The worst case that this row names, buf_hvt at ss_100C on vfix1v5, passes in
       the signoff run of the clean-clone .ci/run of commit 64d0a9c: vpad 1.86 and 3.47 %, ivddq 3.00 and 4.20 %,
       plain 158.5 and 284.4 %. Its budget terms: I-V 0.006 mA, V-t 0.0008 %, composite current 0.003 %, what the
       shared vertex times add 0.039 mA, 0.025 % and 0.150 %, rescaling of ku and kd at most 1.12 % (the start of
       the falling edge, which stands in signoff/pending), difference between neighbouring fixtures' terms 4.50 %.
       It is not the worst case of the mission: ff_n40C was, where buf_hvt missed by 7.63 % until the term was
       read among the trajectories of the edge in force (R25), and buf_lvt still misses at ss_100C and ff_n40C
       (signoff/pending). buf_g5v0d10v5 at ss_100C on the same load, benched outside CI with the netlist of commit
       6a42c80, misses: vpad 1.86 and 3.98 %, ivddq 4.26 and 5.17 %. Its budget terms: I-V 0.006 mA, V-t 0.0008 %,
       composite current 0.004 %, what the shared vertex times add 0.049 mA, 0.025 % and 0.150 %, difference
       between neighbouring fixtures' terms 2.22 %, and rescaling of ku and kd up to 4.44 % at the start of the
       falling edge, where its large thick-oxide predriver moves the pad through its capacitance as the input
       ramp starts. It stands in signoff/pending.
   * - R9
     - Raw files of every node and a committed sample model with 8,000 rows.
     - medium
     - Decks save only the vectors read (about 1 MB for buf_svt); models are built in CI and never committed.
     - .ci/run prints the size of build/cache after the models, and ``padtab report --run`` gives it at the end of
       the run: 56 MB in the run of R6, with the tests' entries and those of the 17 configured models (doc/results.md),
       against the budget of 200 MB.
       ``cache::outputs_are_checked_against_the_write_lines`` holds each entry to the vectors that its deck writes.
   * - R10
     - A fixed VDDQ/2 threshold is never crossed into 50 ohm to 0 V at ss_100C.
     - high
     - The threshold is the midpoint of the load's DC low and high levels from the transistor netlist. A train on
       which the reference crosses it at no edge is an error naming buffer, corner, load and train, and a single
       edge that misses it is a runt (R12).
     - ``measure::midpoint_threshold_crossed_where_half_supply_is_not`` (a waveform peaking at 0.47 VDDQ) and
       ``measure::vpad_missing_reference_crossing``. In the signoff run of the clean-clone .ci/run of commit
       64d0a9c buf_hvt at ss_100C gave finite figures on every load, with no runt: into 50 ohm to 0 V the high
       level is 0.754 V, below the 0.81 V of VDDQ/2, and the crossings are taken at its midpoint of 0.377 V: vpad
       2.44 and 3.20 %, ivddq 0.92 and 1.58 %. buf_g5v0d10v5 at ss_100C, benched outside CI with
       the netlist of commit 6a42c80, gave finite figures on every load with no runt: its high level into 50 ohm to
       0 V is 1.338 V against the 1.50 V of VDDQ/2, and into 50 ohm to 1.5 V, below VDDQ/2 at 3.0 V, its levels are
       0.607 and 2.315 V. It misses two bounds there and stands in signoff/pending.
   * - R11
     - Left-out models did not fit sign-off, and pending accuracy rows would let CI pass with a miss.
     - high
     - One configuration per buffer; a missed corner is dropped and listed by buffer and corner with its error;
       accuracy rows never stand in pending.
     - .ci/run fails when a key of signoff/pending names a spec row or a vpad, vrx, wave or ivddq figure, and when
       the signoff run of any buffer does not end SIGNOFF PASS. It characterises each buffer at the corners of its
       own configuration, so a buffer and corner left out writes no model in CI. Every pair left out stands in
       signoff/pending by buffer and corner with its measured errors and the commit that measured them. Of the
       five planted faults of signoff/buf_svt.toml, two fail a vfix0 row of the 0.5 D train and the three writer
       faults are refused by characterise (README).
   * - S1
     - The I-V budget covered only 0 to VDDQ, so a two-row [POWER Clamp] table would pass, and no bench load drives
       PAD past the rails.
     - medium
     - Outside 0 to VDDQ the writer holds every I-V table to the larger of 0.1 mA and 1 % of the current at that
       point. characterise reads each written file back and refuses it when a clamp misses that bound in its
       forward range, from the rail to VDDQ past it (``clamp_interpolation_pct``, the error as a share of the
       larger of the current and 10 mA, bound 1 %), or any other table misses its budget. The overdrive load
       drives both clamps into that range (R21).
     - ``ibis::steep_power_clamp_is_not_two_rows``, ``ibis::two_row_power_clamp_against_a_hand_calculation``,
       ``ibis::clamp_term_takes_the_larger_miss_of_either_clamp``, ``ibis::clamp_term_covers_only_the_forward_range``
       and ``characterise::a_clamp_miss_past_the_larger_of_its_budgets_is_refused``. The planted fault
       clamp_two_rows keeps only the rows at -VDDQ and 0 of each clamp's forward range. In the signoff
       run of the clean-clone .ci/run of commit 29d010e characterise refused it with clamp_interpolation_pct at
       2069 against its bound of 1, and the written models held that term to 0.060 % at most.
   * - S2
     - Sign-off could pass on a playback that carries more than the shipped .ibs file.
     - high
     - The bench builds every playback from the .ibs file that it reads back, and the sign-off rows judge only that
       playback. A remedy that IBIS 5.0 cannot carry must be reported beside the rows, never in them (issue 10).
     - ``bench`` reads build/models/CORNER/BUFFER.ibs with ``ibis::read`` and passes nothing else to
       ``playback::build``.
   * - S3
     - Two corners that differ only in name and an unused supply share cache keys, and a writer that refuses
       another corner's entry would refuse a correct one.
     - medium
     - Each cache entry records the process, the temperature and the buffer's own supply, and the writer compares
       those, not the corner's name. The characterise deck does not name the corner.
     - ``cache::entry_of_another_corner_is_refused`` (one that differs only in name and an unused supply is
       taken) and ``characterise::writer_refuses_an_entry_of_another_corner``.

   * - R12
     - Over-clocked delays pass the next input edge. Into 50 ohm to 1.5 V on the 0.5 D train the falling pad of
       buf_svt crosses its midpoint after the next rising input edge, so a crossing looked for only until the next
       input edge stopped the bench with an error.
     - high
     - A crossing is looked for until the next input edge of the same direction. Where the reference or the
       playback does not cross there (a runt), the edge scores the difference of the two turning points as a
       percentage of the load's DC swing, in the same vpad figure, and the bench prints the runt count of each
       train. The turning point is the end of the largest move in the edge's direction within its period, so a
       period that opens while the pad still moves the other way does not count that motion.
     - ``measure::vpad_falling_crossing_after_next_rising_input``, ``measure::vpad_runt_scores_turning_points_on_swing``
       (1 mV apart 0.088 %, 250 mV apart 21.9 % on a 1.14 V swing), ``measure::vpad_just_crossing_against_just_missing``
       (0.18 % in both orders), ``measure::vpad_missing_reference_crossing`` and
       ``measure::vpad_turning_point_at_threshold``. The vfix1v5 stage of .ci/run finds every falling crossing of
       the 0.5 D train (runts_vfix1v5_0p5d = 0, README).
   * - R13
     - A design intent was read as a figure: an edge of 200 to 600 ps, which buf_svt with the pad capacitance that
       the method needs does not have (191 ps rising).
     - low
     - No edge rate is gated.
     - The row padtab:budget:edge_rate is gone from signoff/pending.
   * - R14
     - The playback missed its own fixture. With the two fixtures' composite-current terms averaged, a single
       falling edge of buf_svt with PAD forced to the 50 ohm to VDDQ fixture's V-t table missed that fixture's
       composite current by 0.905 mA, 46.3 % of its 1.954 mA peak (the fixture check of src/fixture_check.rs run
       on the averaging playback of commit 58f4709).
     - high
     - Each fixture's term is interpolated by where V(PAD) lies between the fixtures' pad trajectories of the edge
       in force (R25), in a B-source at run time, for any number of edges and fixtures. The weight is held to 0..1 and keeps its
       last value where two trajectories come within 1 mV.
     - ``playback::composite_source_interpolates_between_bracketing_fixtures`` (three fixtures, off the grid in
       time and pad voltage and in the last interval), ``playback::composite_weight_holds_where_trajectories_meet``,
       ``playback::composite_weight_hold_starts_at_one_millivolt`` (gaps of 0.95 and 1.05 mV) and
       ``superpose::three_fixtures_in_order_of_voltage``. Where two trajectories close on 1 mV within about a
       picosecond, the hold keeps the weight of about 1 ps earlier, which the ignored test
       ``playback::composite_weight_hold_on_a_fast_approach`` shows and signoff/pending lists. Every model written passes the fixture check of
       src/fixture_check.rs, two second simulations with PAD forced to each fixture's V-t table (bound 0.5 % of
       that fixture's peak) and into the fixture load (bound 5 %); for buf_svt at tt_025C the worst over the ten fixtures are
       0.13 % and 1.68 % (BUFFER.report.txt of the run of R6), where they were 0.043 % and 1.66 % before the
       playback's shared vertex times (R18). tests/fixture_check.rs raises one composite table by 2 % of its peak and the
       forced check misses at 2.03 %.
   * - R15
     - The planted faults lose their rows when their corner is dropped.
     - high
     - The faults live in the configuration of a buffer and corner whose vfix0 rows pass, and move when it is
       dropped. While no buffer and corner passes, they stand open in signoff/pending.
     - After R31 no buffer and corner passed, and the faults stood open in signoff/pending; .ci/run fails when a
       configuration without a corner lacks those rows or a left-out row for any of its corners. Since R39 buf_svt
       passes at tt_025C, ss_100C and sf_025C, where signoff judges the faults again (the .ci/run of each commit).
   * - R16
     - A fixture grid can land on an unseen load, so vfix1v5 would read a fitted point.
     - high
     - The bench refuses a load whose V_fixture lies within a quarter of the local grid step of a fixture.
     - ``grid::tests::a_load_within_a_quarter_step_is_refused`` (0.5 mV inside and outside a quarter step, and a
       fixture 10 mV from the load), ``bench::model_tests::every_load_is_checked_against_the_grid`` and
       ``bench::model_tests::the_grid_clears_every_load_at_every_corner_file``; the bench runs the check before it
       simulates. Each supply class has its own step (``grid::STEPS``). The step of 0.2 V of vddq_1v8 puts 1.5 V in
       the middle of the interval from 1.4 to 1.6 V at 1.62, 1.8 and 1.98 V, and the step of 0.45 V of vddq_3v3
       puts it 0.15 V above the fixture at 1.35 V, a third of its interval, at 3.0, 3.3 and 3.6 V
       (``grid::tests::the_grid_keeps_every_corner_of_the_mission_clear_of_the_bench_load``). The two-fixture grid
       is refused, because 1.5 V lies 0.3 V from the 1.8 V fixture, and so would a grid of 0.45 V at 1.98 V
       (doc/method.md). Every configured corner is benched in .ci/run, so the check runs at each of them.
   * - R17
     - The predriver of buf_svt, at an input-capacitance fan-out of 7 (NAND2) and 6 (NOR2), let the pulldown gate
       settle only after the pad had crossed its midpoint (218 ps against 173 ps after a rising input, into 50 ohm
       to 1.5 V). On the 0.5 D train the next edge then found that gate still moving, and vfix1v5 missed on V(PAD)
       by 9.29 % even with the grid of fixtures, and by 9.60 % and 10.47 % with the termination moved onto the
       fitted fixtures at 1.6 and 1.8 V.
     - high
     - Both stacks of the predriver doubled (fan-out 4.7 and 3.0). At the five corners the NAND2 was strengthened
       again, to a fan-out of 3.5, which brought ivddq_vfix1v5 at ss_100C and ff_n40C from 5.09 % under 5 %
       (doc/method.md, The predriver). The rule that the gates must meet is R20's.
     - The gate timing of R20, and the vfix1v5 rows of every configuration on the 0.5 D train.
   * - R20
     - The predriver rule as first written (gates settled before the pad's midpoint) fails on a sound buf_svt: into
       50 ohm to 0 V its pulldown gate settles 51 ps after the pad's midpoint at tt_025C and 79 ps after it at
       ss_100C, while every figure holds.
     - high
     - Both output gates must come within 10 % of VDDQ of their final value before the next input edge of the
       0.5 D train, 0.25 D after their own input edge, on every bench load, in both directions, at every corner.
       characterise times them in its transient deck, on vfix1v5 and pkg with instances of their own and on vfix0
       with the 0 V fixture's, and fails for a buffer and corner whose gate misses (src/gates.rs). The gate
       timing and the pad's midpoint crossing are in BUFFER.report.txt, and ``padtab report --run`` tables the
       last gate of each model.
     - ``gates::tests``: an exponential settles at its hand time (tau ln 10), a gate just inside and just past
       0.25 D in either place, a record that ends outside its band or never leaves it, a garbled record, a gate
       that moves before its input, the pad's crossing in its own direction. In the clean-clone .ci/run of commit
       64d0a9c every configured model passed; the closest was buf_svt at ss_100C, whose pulldown gate settles
       265.9 ps after a falling input into pkg against its limit of 284.7 ps (doc/results.md).
   * - R21
     - No passive load brings a clamp to 1 mA. The open lines of 50 to 100 ohm kept the pad of buf_svt between
       -0.39 V and 2.00 V, where the clamps carry microamps, so the unterminated load alone would never judge the
       clamps' forward ranges.
     - high
     - A second load, overdrive (``load::Load::Overdrive``): the far end of the pkg line is driven through 50 ohm
       from 0 V to 3 VDDQ, to -2 VDDQ and back, each step over 2 ns, with the buffer three-stated, driving high
       and driving low, in the transistor netlist and in the playback of the written model (ku = kd = 0, and the
       held states of a falling and a rising edge). Each clamp's current is read from its table at the
       three-stated pad's highest and lowest voltage, and the bench fails below 1 mA or past the table's first
       row. The rows wave_overdrive_pct and ivddq_overdrive_pct hold the playback to 5 % of VDDQ and of each
       state's peak current.
     - ``bench::model_tests::each_clamp_must_reach_a_milliamp_at_the_pad_s_excursion`` (a 2 ohm clamp against
       hand values just over and just under 1 mA, either clamp short, past the table, not a number) and
       ``bench::tests::the_overdrive_source_steps_past_both_rails_and_back``. In the clean-clone .ci/run of commit 29d010e every
       configured buffer and corner passed both overdrive rows. The three-stated pad reached VDDQ + 0.78 to 1.35 V
       and -0.97 to -1.13 V, where the clamp tables give 42.5 to 122.2 mA, and the worst figures were wave 1.20 %
       (buf_svt at sf_025C) and ivddq 3.84 % (buf_g5v0d10v5 at sf_025C, driving low, the power clamp's knee).
       Steps faster than 2 ns miss when driving low (padtab:overdrive:source_ramp, doc/method.md).
   * - R22
     - On the open 0.5 ns line the receiver crosses VDDQ/2 766 to 971 ps after its input edge, past the 515 ps
       period of the 0.5 D train, so a window from the input edge would take the previous edge's crossing and the
       first edges would score as runts.
     - high
     - Each receiver window opens one line delay after its input edge and closes as long after the next input
       edge of the same direction, and the delay runs from the edge's own input (``measure::crossing_pct``,
       vrx_unterm_pct). V(PAD) on the open line is judged by its waveform (wave_unterm_pct).
     - ``measure::tests::a_receiver_window_opens_one_line_delay_after_its_input`` (a 700 ps line and a 515 ps
       period: every edge paired with its own crossing at 775 ps, where windows at the input pair the third edge
       with the first edge's crossing and score the first two as runts),
       ``measure::tests::a_receiver_window_past_the_record_or_garbled_fails`` and
       ``measure::tests::waveform_difference_by_hand_in_either_order``. In the same run vrx_unterm_pct was at most 2.72 % (buf_svt at
       ss_100C) and wave_unterm_pct at most 2.57 % (buf_hvt at ss_100C). The receiver missed VDDQ/2 at two to six
       edges of the 0.5 D train of six buffers and corners, which are scored as runts. ivddq_unterm_pct left out
       buf_svt at ff_n40C (5.003 %) and buf_lvt at fs_025C (5.40 %), measured outside CI (signoff/pending).
   * - R24
     - The bench budget of 60 s was for three loads, and the plan now has five.
     - medium
     - 60 s of CPU for the three timed loads, and 20 s more for each of unterm and overdrive; with the third
       train and vfixvddq (R31), 120 s for the six loads of a pair. Each bench prints the CPU of its transistor
       and playback decks.
     - In the clean-clone .ci/run of commit 29d010e an open-line bench took 3.3 to 5.0 s of CPU and an
       overdrive bench 2.8 to 4.1 s, and the five loads of a buffer and corner 22.1 s at most
       (build/report/report.md of that run). In the bench of every pair on commit 2d8493f, outside CI, the six
       loads of a pair took 33.7 to 48.3 s.
   * - R29
     - The open-line and overdrive decks stopped where a clamp returns from forward bias. With its perimeter, the
       kit's ground clamp diode crept at steps of a few attoseconds at 0.100 V forward (pw2nd_05v5) or 0.146 V
       (pw2nd_11v0), near half its sidewall's built-in potential, in nine of 30 overdrive decks of buf_svt at
       tt_025C, and a 13 ns deck took about 290 s of CPU to reach the limit of 100,000 time points. Under
       trapezoidal integration the open line of buf_g5v0d10v5 at ff_n40C and the overdrive of buf_svt at tt_025C
       stopped with a step of 1.25e-24 s at the enable node of a static instance.
     - high
     - The ground clamps of the four netlists are drawn without perimeter, which leaves out about 0.1 fF of
       sidewall, and the decks of both loads and their playbacks integrate with gear (``load::Load::method``).
       No other option cured the stops (doc/method.md, Clamps past the rails).
     - Seven of the nine stopped decks ran to their end without the perimeter (probes outside CI), and every
       configured bench of both loads ran to its end in the clean-clone .ci/run of commit 29d010e.
   * - R18
     - The playback was slower than the transistors that it stands for: the vfix0 bench's playback deck took 64 s
       of CPU against 13 s for its transistor deck, with 63,255 time points against 7,028, because each of the
       twenty PWL sources of an instance brought its own breakpoints. A cold characterise took 144 s of CPU against
       its budget of 20 s.
     - high
     - Every source of a playback instance takes one set of vertex times, picked from the tables' own times so that
       each played table stays within half of its budget, and ku's error in the pullup's draw within a quarter of
       the composite-current budget (``vertices::shared``); the bench adds each written table's own error and stops
       if the sum leaves the budget. The playback steps at most 20 ps, and writes the weight hold only where two
       trajectories come within 2 mV. The bench runs one playback deck a train, with the plain sum's difference on a
       fourth pin of the same instance. characterise runs one kit deck a buffer and corner, which loads the kit
       section's own lines instead of a ``.lib`` call and stops once its edges have settled (R23), and each
       fixture-check deck stops with its edge.
     - ``vertices::tests`` (a bump just past its tolerance, a tolerance that varies in time, required times, a
       garbled input), ``playback::the_shared_vertices_keep_every_table_within_its_share`` (against a second
       computation of each error), ``playback::one_instance_with_both_sums_plays_the_refined_and_the_plain_playback``
       (against the plain playback in ngspice), ``playback::the_hold_is_written_only_where_trajectories_come_close``,
       ``bench::tests::played_tables_just_past_their_budget_miss``,
       ``fixture_check::the_table_is_read_between_sparse_simulation_points``,
       ``pool::tests::cpu_of_a_run_matches_a_second_measurement`` and
       ``spice::tests::the_expanded_kit_section_gives_the_lib_call_s_operating_point``. In the run of R6 a cold
       characterise took 12.0 s of CPU and the three benches 10.9 s. The playback decks took 0.9 to 1.2 s against
       2.4 to 2.8 s for the transistor deck, whose kit load is now as fast, so the ratio of 0.34 to 0.42 stands in
       signoff/pending against its budget of 0.2 (README, Cost; doc/method.md, The playback's cost).
   * - R19
     - The report imported the bench and characterise, which imported the report for the figures' data and the
       interpolation terms, so bench, characterise and report stood in import circles and none of the three could
       change alone.
     - low
     - The figures' data and their files are in ``figures`` (the trains and bounds, the budget terms, BenchData and
       EdgeRecord with write_data and read_data, the interpolation terms and their points file, the model and data
       folders), and the loads in ``load``. Bench, characterise and report take them from there, and the report
       imports neither bench nor characterise.
     - ``tests/import_graph.rs`` reads every ``src/*.rs``, takes each module's ``crate::NAME`` and ``use crate::{...}``
       references, prints the graph and fails on a circle, naming it. Its own tests give it a made-up circle, a
       graph without one, and a missing or garbled source folder, which must fail.
   * - R23
     - The settling time took the record's last sample as the edge's final value. A record that stops early then
       settles on its own end: a single-pole tail stopped at 3 tau was declared settled at 2.91 tau with 5 % of its
       swing still to come, where it settles at 5.3 tau. [Ramp] took its swing from the last sample in the same way.
     - high
     - ``measure::settle_time`` and ``measure::ramp_20_80`` take the final value. characterise passes the operating
       point of the opposite instance at the same fixture, the first sample of its transient, and
       ``bench::duration``, [Ramp] and the fixture check pass the first value of the opposite edge's table at that
       fixture. A record that ends more than 0.5 % of its swing from that value is run again to 12 ns without the
       early stop, and characterise fails for that buffer and corner if it still does.
     - ``measure::settle_of_a_tail_stopped_early_fails`` (3 tau fails, 6 tau gives 5.3 tau),
       ``measure::settle_end_just_inside_and_just_outside_the_band``,
       ``measure::settle_band_is_around_the_given_final_value``,
       ``measure::settle_without_a_finite_final_value_fails``,
       ``measure::ramp_of_a_record_that_stops_short_takes_the_final_value``,
       ``extract::edges_settle_toward_the_opposite_instance``, ``extract::edges_that_end_outside_their_band_are_named``,
       ``bench::model_tests::duration_settles_toward_the_opposite_edge`` and
       ``fixture_check::each_deck_stops_once_its_edge_has_settled``. For buf_svt at tt_025C the kit deck stopped at
       1.55 ns, and its run to 12 ns gave every settling time within 0.003 ps (doc/method.md).
   * - R25
     - The composite-current term was interpolated among superposed pad trajectories. On an over-clocked edge a
       fixture's superposed trajectory is an unfinished rise plus a beginning fall, nowhere near that fixture's own
       pad, so the weights took the term of fixtures whose pullup saw another VDDQ - V(PAD). buf_hvt at ff_n40C
       missed ivddq_vfix1v5 on the 0.5 D train by 7.63 %, with the playback's pad within 1 mV of the transistor's
       and its I(VDDQ) 0.89 mA high on a window peak of 11.65 mA, 77 ps after a falling input.
     - high
     - Each fixture's trajectory is that of the edge in force, the last one started, which steps to the next edge's
       own table at its start (``superpose::in_force``). The terms, ku and kd stay superposed with the shift.
     - ``superpose::tests::the_trajectory_is_that_of_the_edge_in_force`` (a rise and an overlapping fall against
       hand values, before, between and after the edges, and edges out of order). The benches of three buffers
       at five corners on the same models, with superposed trajectories and with those of the edge in force,
       are in doc/method.md (The edge in force): buf_hvt at ff_n40C went from 7.63 to 3.93 %, and the number of
       buffers and corners that miss from four to two.
   * - R26
     - The kit deck held the DC sweeps, the AC analysis and the fixture transients in one circuit, so each DC sweep
       point solved all 23 buffer instances. For buf_svt at ff_n40C the two sweeps took 7.3 s of the deck's CPU,
       and 0.6 s in a deck of their three instances alone; with the gate-timing instances the pair's characterise
       came to 24.5 s of CPU against its budget of 20 s (23.6 s in one run, 24.5 s in another, on a machine running other jobs).
     - medium
     - The sweeps and the AC analysis run in a deck of their own (templates/sweeps.sp) beside the transient deck,
       with the kit section's own lines, which load in about 0.2 s.
     - ``extract::tests::the_sweep_deck_holds_the_three_sweep_instances_alone`` and
       ``extract::tests::the_kit_deck_stops_once_every_edge_has_settled`` (the transient deck holds no sweep). In
       the clean-clone .ci/run of commit 64d0a9c the 13 configured pairs took 0.74 s (sweeps), 5.56 s
       (transients) and 4.66 s (fixture check) of CPU on average, and 13.5 s in all at most (buf_svt at ff_n40C).
   * - R27
     - The bench's pkg transistor deck could stop with "timestep too small" (a step of 1.25e-24 s) on a node of the
       static xlo or xhi instance or of an output device, at times 0.5 ns apart in the quiet tail after the
       trains. Copies of the pkg decks of buf_svt and buf_lvt with the input trains shifted by 1 to 3 % stopped in
       18 of 88 runs on commit 21f0c3e, while every configured bench ran. rshunt, gmin and a tighter abstol did not
       help.
     - high
     - The line sets breakpoints at twice ngspice's default threshold on the relative change of its input's slope
       (``load::LINE_BREAKPOINT_REL``), in the transistor, playback and transient decks alike. Both bench decks
       step at most 1 ps and 20 ps, so the breakpoints of the line do not set their accuracy.
     - The same 88 decks with the threshold at 2 ran to their end, none stopping (a probe outside CI). The 45
       benches of three buffers at five corners, characterised and benched on commit 3390d74 against the same on
       f98cbe2, moved by at most 0.05 points, except five pkg ivddq figures, which fell (buf_lvt at ss_100C 4.91
       to 3.36 % and 3.56 to 2.97 %, at sf_025C 3.48 to 2.88 %, buf_svt at sf_025C 1.19 to 1.01 % and at ss_100C
       1.28 to 1.10 %). ``bench::tests::loads_hold_their_elements`` holds the line's elements.
   * - R28
     - The architecture bounds each run by ngspice's own limits and a fixed count of time points in each template,
       but no template had the count, and the pool has no time-out. With a thick-oxide device of 8 um or more on
       the input ramp, the transient deck crept on at steps of about 1e-18 s after the ramp's 1 fs vertex and
       never finished, so characterise, and CI with it, would have run until CI's own limit.
     - high
     - Every transient of the four templates stops at 100,000 time points (``stop after``, armed again at every
       resume of the transient deck), and the run then ends without its raw file and with an error line, which
       the pool turns into a failure. buf_g5v0d10v5 gives every device its diffusion areas and perimeters, with
       which its decks run (doc/method.md, Thick-oxide devices).
     - ``deck::tests::a_transient_past_its_point_limit_fails_and_one_within_it_runs`` (an RC deck of about 2,000
       points under limits of 500 and 10,000), and ``extract::tests::the_kit_deck_stops_once_every_edge_has_settled``
       (the count armed before the transient and at every resume). A creeping single thick-oxide NMOS deck stopped
       at 3,000 points in 0.6 s of CPU under the same control lines (a probe outside CI).
   * - R30
     - padtab's decks set ``wnflag=1`` without ``ngbehavior=hsa``, the setting that the kit's spinit files
       prescribe and signoff's own simulations use. buf_hvt's output PMOS (W = 5 um) lies on the edge between two
       width bins of pfet_01v8_hvt, and the setting decides which bin it takes: at ff_n40C its high level into
       50 ohm to 0 V is 0.695 V under the kit's setting and 0.646 V without it, so buf_hvt at ff_n40C was signed off
       against a reference 7.5 % weaker in drive than the kit's.
     - high
     - Every run's .spiceinit is the kit's libs.tech/combined/spinit, read from the kit, and one thread
       (``pool::spiceinit``); the cache key holds its text.
     - ``pool::tests::runs_carry_the_kits_start_up_lines`` (every ``set`` line of the kit's file, first, and the
       log's "Compatibility modes selected: hs a"), ``kit::tests::the_kits_start_up_file_is_read_and_an_empty_or_missing_one_fails``,
       and tests/second_simulation.rs ``buf_hvt_high_level_at_ff_n40c_is_the_kits``: the model that characterise
       writes at ff_n40C gives a high level of 0.6947 V, a second simulation under the kit's file 0.6950 V and
       one with ``wnflag=1`` alone 0.6463 V.
   * - R31
     - The bench's two periods and three timed loads left misses beside them: I(VDDQ) into 50 ohm to VDDQ on the
       0.5 D train and on the open line at 0.65 D, found by a second implementation of the figures.
     - high
     - A third train at 0.65 D on every load (``load::TRAIN_FACTORS``), the load vfixvddq, 50 ohm to VDDQ, on
       the grid's fixture at VDDQ, with its rows in signoff/loads.toml, and the range of periods down to 0.5 D, with
       D in ps, in the .ibs [Notes] (``ibis::period_note``). Every buffer and corner misses a new row, so every
       pair is left out of the models and of its configuration and stands in signoff/pending with its error,
       and the planted faults stood open there (R15) until R39 mended the method.
     - ``bench::tests::loads_hold_their_elements``, ``bench::model_tests::every_load_is_checked_against_the_grid``,
       ``gates::tests::the_block_names_each_gate_of_each_instance``, ``ibis::tests::the_notes_give_d_and_the_shortest_period_in_ps``,
       and the characterise and bench of every buffer at every corner on commit 2d8493f (doc/results.md): I(VDDQ)
       into vfixvddq misses at 16 of the 19 modelled pairs, by up to 10.66 % (buf_lvt at ss_100C, 0.5 D), and on
       the open line at 0.65 D at eight, by up to 7.21 % (buf_hvt at fs_025C); buf_g5v0d10v5 at ss_100C writes
       no model, because its pullup gate settles 308.7 ps after a rising input into vfixvddq, past the 0.25 D
       limit of 292.7 ps.
   * - R33
     - Runs in one build folder spoiled each other, and failures lost good models (probes of commit f55bb17). Two
       characterise runs of one pair started 0.5 s apart left one that exited 0 and printed a model that did not
       exist and one that read a half-written .ibs, because both emptied and wrote the same run folders and
       models. An interrupt during the fixture check left a model that had never passed it. ``--grid-step 0``, a
       corner without the buffer's supply class, a missing netlist or an empty PDK_ROOT deleted the pair's model
       of an earlier run. A corner named ``../../../x`` made run folders outside build, ``--grid-step 1e-6`` wrote
       a deck of 1.4 GB, and an unwritable cache or models folder was found only after the decks had run, with an
       error that named no file.
     - high
     - characterise takes an flock(2) lock on build/locks/build.lock and the bench a shared one beside a lock of
       its own buffer, corner and load, and a refused run names the holder's process and command line
       (``lock::Lock``). Models are written to build/runs/CORNER/BUFFER/model and renamed into build/models after
       the fixture check and report, the .ibs last, under a journal that the next run completes
       (``publish::commit``). Every input is checked before a file is touched (``characterise::Inputs``), corner
       names are words, temperatures lie above absolute zero and supplies below twice their class's nominal, and
       every file operation's error names its file (``files``).
     - tests/reliability.rs: ``inputs_are_refused_before_any_file_is_touched`` (fifteen mistakes, each with its
       message, leave build byte for byte as it was),
       ``a_second_run_stops_at_once_and_an_interrupted_one_leaves_the_model`` (a second characterise and a bench
       name the first's process, SIGINT to its process group leaves the earlier model, and the next run takes
       the lock over), ``a_second_bench_of_one_load_stops_at_once`` and
       ``a_run_killed_in_its_fixture_check_leaves_the_earlier_model`` (SIGKILL with the new model staged).
       ``lock::tests``, ``publish::tests`` (renames cut short after two of four are refused by the bench and
       finished by the next run), ``corner::tests``, ``characterise::tests::a_folder_under_a_file_is_not_writable``
       and tests/pairs.rs (a pair whose ngspice run fails leaves its earlier files as they were).
   * - R36
     - Under the kit's setting ngspice solves each DC sweep point as a new operating point from its junction
       guesses, and at ff_n40C the direct Newton iteration failed at every point, so dynamic gmin stepping ran at
       each: the sweep deck of buf_hvt took 101.4 s of CPU against 1.9 s before, and those of buf_svt and buf_lvt
       79.1 and 85.3 s.
     - medium
     - The sweeps keep their own deck of three instances, and a deck sweeps_op first solves their operating
       point at the sweep's start; every node inside the three instances becomes a ``.nodeset`` of the sweep deck
       (``extract::sweep_nodesets``), from which each point's iteration converges. characterise prints the cold
       CPU of each pair.
     - ``extract::tests::nodesets_take_the_nodes_inside_each_instance`` and
       ``extract::tests::the_sweep_deck_holds_the_three_sweep_instances_alone``. doc/study/sweep_nodesets.py on the
       caches of every pair with and without the nodesets: identical currents from 0 V to VDDQ, and at most
       108 uA apart (0.0065 %) at 1.66 A beyond the rails; buf_hvt's sweep deck at ff_n40C 3.2 s (doc/method.md,
       The kit's start-up setting). characterise prints the cold CPU of each pair, and README, Cost gives them before and after the kit's setting.
   * - R37
     - The grid step was bounded only by being positive. A step of 0.5 V puts a fixture at 1.5 V, which only the
       bench refused (R16), after characterise had replaced the model. A step of 0.01 V gives 183 fixtures at 1.8 V and
       363 at 3.60 V, past IBIS 5.0's 100 waveform tables a direction.
     - medium
     - ``grid::fixtures`` refuses a step that gives more than 100 fixtures (``grid::MAX_FIXTURES``) or fewer than
       three from 0 V to VDDQ, and characterise checks every bench load against each pair's grid
       (``load::Load::check_grid``) before any simulation.
     - ``grid::tests::a_step_just_past_either_bound_is_refused`` (100 fixtures at 0.0185 V and 101 at 0.0184 V at
       1.8 V; three from 0 V to VDDQ at 1.1999 V and two at 1.2 V) and tests/reliability.rs
       ``inputs_are_refused_before_any_file_is_touched`` (steps of 0, 1e-6 and 1.2 V, and 0.5 V, whose fixture at
       1.5 V lands on vfix1v5).
   * - R39
     - On an edge that starts before the one before it has ended, the playback misses I(VDDQ): into vfixvddq on the
       0.5 D train by up to 10.66 % (buf_lvt at ss_100C, edge 4r), into vfix1v5 by 8.50 % there, and on the open
       line at 0.65 D by up to 7.21 % (buf_hvt at fs_025C), so every pair was left out after R31.
     - high
     - doc/study/overclock.py splits each miss into V(PAD)'s lag, the pad's state and what the interrupted edge
       leaves inside the buffer (doc/method.md, Edges that start before the last one has ended). The pad's state
       dominates: the pad of an interrupted edge lies outside every fixture's trajectory, and the sharp corners of
       the input ramp stepped the predriver's displacement current, which two simulations resolved differently. The
       grid gains a fixture one step past each rail (``grid::fixtures``), the input ramp's corners are rounded over
       5 ps (``extract::ramp_points``), and the playback refuses an edge inside the ramp of the one before.
     - ``grid::tests::grid_of_each_supply``, ``extract::tests::an_input_ramp_has_rounded_corners_and_its_midpoint_at_half_the_ramp``,
       ``playback::tests::bad_edge_lists_fail`` (an edge 0.999 and 1.001 ramps after the one before),
       ``ibis::tests::the_notes_give_d_and_the_shortest_period_in_ps``, and the characterise and bench of every buffer at every
       corner on commit ce07f9a (doc/results.md): eleven pairs pass every row, buf_lvt at ss_100C into vfixvddq by
       4.52 %; eight pairs still miss, by up to 6.54 % (buf_hvt at fs_025C, open line, 0.65 D), and stand in
       signoff/pending.
   * - R50
     - Three trains, all rising first, hid misses at 18 of 19 pairs (issue 39).
     - high
     - Nine trains; characterise builds no pair that signoff/pending leaves out; past the outermost trajectory
       the term follows the [Pullup] table.
     - ``bench::tests::trains_are_over_clocked``, tests/reliability.rs, ``playback::beyond_*``.
   * - R51
     - At the temperature ends four gates settled past 0.25 D; 1.8 V NOR2s floated NB; slow pullup gates missed
       open-line I(VDDQ) (issue 40).
     - medium
     - Wider predrivers; OEB at the NOR2's rail end; wider NAND2 pull-ups on A.
     - tests/temperature_ends.rs, tests/series_stacks.rs.
   * - R52
     - The bench fed OE from the compared VDDQ source, adding I(OE) to I(VDDQ) (issue 46).
     - high
     - A and OE on sources of their own; buf_lvt at sf_025C left out, buf_g5v0d10v5 at sf_025C signed off.
     - ``bench::tests::every_compared_supply_feeds_the_vddq_pin_alone``.
   * - R53
     - Trains of eight edges hid open-line misses that build up over a long 0.5 D burst (issue 51).
     - high
     - A 0.5 D burst of 64 edges on the open line; nine pairs that miss it left out.
     - ``bench::tests::the_open_line_alone_runs_the_burst``, ``figures::tests::the_open_line_s_burst_holds_all_its_edges``.
   * - R54
     - The bench played every load at a 20 ps step, which understated open-line I(VDDQ) errors by up to 2.0 points (issue 52).
     - high
     - Every playback deck at the transistor decks' 1 ps; six more pairs left out; the planted faults moved to buf_svt.
     - ``load::PLAYBACK_STEP``, the [[fault]] entries of signoff/buf_svt.toml.
