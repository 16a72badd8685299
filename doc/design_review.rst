.. --------------------------------------------------------------------------
.. design_review.rst   review findings and what covers them
.. --------------------------------------------------------------------------

======================
guardsig design review
======================

1. Findings
===========

Each finding of the design review is kept in the table below with the case
that fails without its fix, its severity, the fix or the reason for none, and
the test or run that covers it in this repository. A finding about a part
that is not built names the ``plan:`` row of signoff/pending that holds the
part. Where several functions of one test file cover a finding, the file is
named once before them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR1
     - The CI budget took the cost of a transient at a coarse step and left
       out the reference corners, the single-corner diff, the fault copies and
       the latch, so a full CI run would not end within the specification's
       60 minutes.
     - high
     - The budget is counted in edges and rebuilt from measured CI runs.
       Every stage prints its edges and its ngspice and Python CPU per corner.
     - doc/cost.rst (CI runs of 71d8dbf and 6f9dcdf),
       tests/test_montecarlo.py::test_log_gives_the_monte_carlo_stage,
       tests/test_bench.py
   * - DR2
     - A 5×5 geometric grid misses the specification's 5 % or 2 ps between
       points on most of the kit's own tables.
     - high
     - Each arc starts at 7×7, and every interval whose midpoint error
       exceeds 2.5 % or 1 ps is split, ranked by margin, up to fifteen points
       per axis.
     - tests/test_grid.py::test_split_pct_just_past_and_just_within,
       test_split_ps_just_past_and_just_within,
       test_margin_outranks_infinite_relative_error, grids/baseline.toml
   * - DR3
     - ngspice interpolates the measure crossings between time points, so a
       fixed coarse step moves a transition far past 0.1 % or 0.1 ps.
     - high
     - The largest step of each window is 0.02 of its expected output
       transition, with one output edge per window.
     - tests/test_convergence.py::test_step_halving, at 1.5 ns and 0.5 fF
       for every cell and corner
   * - DR4
     - The kit's netlist passes only w and l, so a mismatch parameter
       substituted into a model moves every device of that model at once and
       inflates the sensitivity sigma.
     - high
     - A per-cell copy of the subcircuit with one parameter per device and
       mismatch term, and a copy of each device subcircuit whose terms read
       those parameters.
     - tests/test_sensitivity.py::test_copy_at_zero_equals_the_kit_netlist,
       test_a_variable_moves_only_where_it_is_set,
       tests/test_sensitivity_hand.py::test_bench_changes_agree_with_hand_changes
   * - DR5
     - special_nfet_01v8 has three live mismatch terms in each bin, and
       commented-out lines match the same pattern.
     - medium
     - Only the live terms of the bins that each device's length and width
       may select are variables, and any other random call is refused.
     - tests/test_mismatch.py::test_term_and_variable_counts (22 terms for
       the latch at tt, ff and ss), test_commented_term_does_not_count,
       test_special_nfet_of_the_latch_reads_one_bin,
       test_random_term_of_another_form_fails
   * - DR6
     - A reltol looser by a factor of 100 moves no table entry past any
       limit, so a planted reltol fault would not be caught.
     - high
     - The fault's reltol of 0.1 comes from a recorded sweep, and the fault
       is caught by ``guardsig diff --check`` of the committed typical sample
       against the patched baseline.
     - reltol entry of signoff/guardsig.toml with tests/faults/reltol.patch,
       doc/reltol_sweep.rst,
       tests/test_diffrun.py::test_check_fails_naming_the_arc
   * - DR7
     - With SLEEP_B low at the start the latch's DC state gives Q = D, so an
       enable edge with D held never moves Q and its measure fails.
     - high
     - A latch sequence that opens with D opposite, closes, moves D and then
       applies the measured edge.
     - tests/test_latch_sequence.py (Q at the old level and D at the new one
       1 ps before the measured edge, at every corner)
   * - DR8
     - The failed-run rule stops every bisection at its first probe on the
       violating side.
     - medium
     - A template may name measures that are allowed to fail, and only a
       search uses this.
     - tests/test_measure.py::test_measure_allowed_to_fail,
       test_collect_allowed_failure_gives_none,
       tests/test_runner.py::test_same_text_without_allowed_failure. The
       searches read Q at fixed times inside one deck, so no probe's measure
       fails (tests/test_latch_constraints.py).
   * - DR9
     - ngspice ignores ``.options itl5``, and ``stop after N`` exits 0 after
       its interrupt.
     - medium
     - ``stop after N`` before every ``tran``. A window that ends short of
       its end time, or that used all N points, fails on its point.
     - tests/test_convergence.py::test_count_one_below_need_fails,
       test_count_equal_to_need_fails_on_its_point,
       test_count_one_above_need_passes,
       test_count_before_edge_names_limit,
       tests/test_measure.py::test_window_just_short_fails
   * - DR10
     - One figure per arc class lets a zero Monte Carlo sigma pass at the
       small-slew points and raises false alarms at the class maximum.
     - medium
     - A class figure from the one-sided standard error and a 1 % false-alarm
       rate over a run, with classes whose members lie within a factor of two.
     - tests/test_crossfigure.py::test_figure_by_hand,
       test_quantile_is_bonferroni, test_bands_cut_at_half_the_largest,
       test_zero_montecarlo_at_the_largest_fails_by_the_figure,
       test_figure_past_the_largest_fails_every_member, and the cross-check of
       every CI run (doc/sensitivity.rst)
   * - DR11
     - The kit median at typical can lie close to the specification's 25 %,
       and copying the kit's header does not make the bench measure what the
       kit's transition tables hold.
     - medium
     - The median is measured on the nominal path and reported for delays and
       transitions apart.
     - signoff's reference check in every CI run, doc/kit_median.rst at
       typical. The other shipped corners are not built,
       ``plan:reference_corners``.
   * - DR12
     - Each configuration of a diff builds its own grid, so most entries of A
       have no partner in B.
     - high
     - B is simulated on A's indices, an entry without a partner is an error
       naming it, and entries beyond B's max_capacitance are flagged.
     - tests/test_diffrun.py::test_single_corner_change,
       tests/test_diff.py::test_unpartnered_entry_fails_naming_it,
       test_max_capacitance_flag, ``make diff`` in CI
   * - DR13
     - With hundreds of comparisons in a run the class figure lets a zero
       sigma pass on a member at half the class's largest sigma.
     - high
     - A ratio bound per point (Monte Carlo sigma within a factor of three of
       its own sensitivity sigma), tested with mismatch off on the smallest
       member.
     - tests/test_crossfigure.py::test_zero_montecarlo_at_a_small_member_fails_only_by_the_ratio,
       test_ratio_limits, and the mismatch_off entry of
       signoff/guardsig.toml
   * - DR14
     - A CI sub-sample that drops a cell leaves the STA design unlinked.
     - medium
     - A sub-sample may apply to the Monte Carlo, sensitivity and cross-check
       runs only.
     - configs/ci.toml narrows the Monte Carlo, sensitivity and cross-check
       runs only, and every cell keeps its nominal tables, constraints,
       capacitance and leakage (tests/test_subsample.py). The STA design is
       not built, ``plan:yosys_mapping``, ``plan:dcalc`` and
       ``plan:path_replay``.
   * - DR15
     - Capacitance, leakage, energy and constraints had no independent check,
       and rise and fall exchanged pass signoff's factor of 1.35.
     - medium
     - One comparison per kind with a second simulation, tight enough for a
       factor of 2 and a swapped edge. Rise and fall capacitances within
       0.4 % of each other cannot be told apart and are printed as PASS*.
     - ``make figures`` in CI, tests/test_figures.py::test_factor_limits,
       test_exchanged_edges_fail, test_states_out_of_order_fail,
       test_inverter_at_typical_against_the_product. Each written constraint
       is run again inside and outside its value in every characterize run,
       and tests/test_latch_second.py sweeps one setup and one hold. Energy is
       not built, ``plan:energy``.
   * - DR16
     - A patch that changes every deck made characterize stop on stale
       recorded hashes, so the reltol fault could not be caught.
     - high
     - A stale entry is refined again and named in the log, and the run goes
       on. The reltol fault is a diff command entry.
     - tests/test_record.py::test_changed_option_refines_and_finishes, reltol
       entry of signoff/guardsig.toml
   * - DR17
     - The budget left out the simulations inside the fault copies.
     - high
     - A fault that changes decks narrows its command. The writer faults
       re-write typical from the copied cache and simulate nothing.
     - fault entries of signoff/guardsig.toml (reltol narrowed to isobufsrc_8
       at typical, nominal only, and mismatch_off to the cross-check of
       clkinvkapwr_2 at typical), fault row of doc/cost.rst.
   * - DR18
     - The kit's reference corners were in neither the budget nor the grid
       build.
     - medium
     - Budget rows and indices of record for them.
     - Budget row of doc/cost.rst. The corners are not built,
       ``plan:reference_corners``.
   * - DR19
     - The record hash depended on absolute include paths and on the machine.
     - medium
     - The hash is taken over a canonical text with every include replaced by
       its content hash, and the ngspice version is a field of its own.
     - tests/test_record.py::test_hash_kept_when_kit_and_build_move,
       test_other_ngspice_version_is_stale,
       tests/test_runner.py::test_key_kept_when_build_folder_moves
   * - DR20
     - A midpoint just inside the bound passes the refinement, while signoff's
       own point between grid points can fall past it.
     - medium
     - A final pass at 80 % of the bound (4 % or 1.6 ps). Intervals past it
       are split further, up to 21 points on an axis. An arc still past it is
       left out and listed, and an arc that signoff finds past the bound is
       left out through the configuration's left_out list.
     - tests/test_grid.py::test_final_pass_percentage_just_inside_and_past,
       test_final_pass_picoseconds_just_inside_and_past,
       tests/test_grid_extension.py, tests/test_left_out.py
   * - DR21
     - Setup and hold searched on one side of the closing edge pass every
       probe where the kit's entries are negative.
     - high
     - A signed bisection over −4 ns to +4 ns whose two ends are simulated
       first and must disagree, run inside one ngspice deck per entry. Every
       written value is run again at itself and two resolutions outside.
     - tests/test_latch_constraints.py::test_bracket_ends_must_differ,
       test_setup_is_negative_at_the_largest_slews,
       test_check_passes_at_a_setup_entry, test_check_fails_on_a_wrong_probe,
       tests/test_latch_second.py, and the constraint check of every
       characterize run (39 entries a corner).
   * - DR22
     - The budget applied its margin to the faster of two machines and
       undercounted the latch, the sensitivity variables and the tests.
     - high
     - Every estimate is scaled to the slowest measured run, and the fixed
       sub-sample of configs/ci.toml (clkinvkapwr_2 and inputisolatch_1)
       takes the Monte Carlo stage of CI, the full library being a release
       run. The recomputed estimate of the whole plan still lies past the 45
       minutes allowed on the slowest machine.
     - doc/cost.rst, sections 2 to 5, from the per-stage lines of each CI
       log. Open as ``plan:ci_budget``.
   * - DR23
     - A pulse-width search can end below the time that the edges need from
       rail to rail, so the written pulse never reaches the rail.
     - medium
     - The pulse is built from two complete edges, and the written value is at
       least that floor. The electrical minimum is bisected from a triangle
       peaking at 10 % of the supply, because at cold_fast a 1.5 ns pulse of
       zero width already moves Q.
     - tests/test_latch_constraints.py::test_pulse_entry_is_at_least_its_floor,
       test_pulse_takes_the_larger_of_floor_and_electrical,
       test_pulse_check_names_the_part_that_failed
   * - DR24
     - A base configuration that replaces whole tables drops a sibling key
       without an error.
     - medium
     - A configuration names its base and is merged into it down to the leaf
       keys, corners by name. A corner name that the base lacks, a missing or
       garbled base, a cycle of bases and an unknown key are errors naming
       the file. The diff's report begins with every resolved setting that
       differs between A and B.
     - tests/test_base_config.py, tests/test_example_decks.py (the three
       examples of that time, rewritten on the baseline, rendered the decks
       of their complete copies at bc986a3; the recorded decks were written
       again when every deck gained its mode line, and
       ``options = {reltol = 1e-3}`` keeps ``method = "gear"``),
       tests/test_diffrun.py
   * - DR25
     - A failed corner kept another configuration's figures in the build
       folder.
     - medium
     - build/characterize.json holds one entry per corner with its status
       and the hash of the resolved configuration, rewritten by rename after
       each corner. A corner's library and statistics are removed when it
       starts. sigmacheck, lvf-report, figures and bench refuse an entry that
       failed or carries another hash.
     - tests/test_corner_hash.py::test_interrupted_second_configuration_leaves_no_stale_corner,
       test_failed_corner_is_recorded_as_failed, tests/test_figuresfile.py
   * - DR30
     - A stale record overran CI. With every template in the hash, a change
       to sample.sp or an ngspice update makes every entry stale, and
       refining in CI costs about 15,600 edges more for four cells (about
       840 CPU s), 54 minutes scaled to the slowest machine.
     - high
     - Only arc.sp and window.sp, which render the recorded decks, enter the
       hash, with the window settings, the step and count constants and the
       simulator mode. ``make lib`` runs characterize with
       ``--record-fresh``, which stops before any simulation on a stale
       entry, lists every one and names ``make grid``. Each deck includes
       its own cell's model subset, so fewer cells find the same hashes.
     - tests/test_record_hash.py::test_template_of_no_recorded_deck_keeps_every_hash,
       test_template_of_recorded_decks_changes_every_hash,
       test_record_fresh_stops_on_stale_entries,
       test_fewer_cells_find_the_same_hashes, test_committed_record_is_fresh,
       and the ``make lib`` of every CI run
   * - DR31
     - A deck run alone did not reproduce its table. At cold_fast,
       inputiso1p_1 SLEEP to X cell_rise at 1.0753715 ns and 15.944 fF is
       0.1235 ns in the table and 0.12614 ns from the same deck run without
       the runner's initialisation file, whose ``ngbehavior=hsa`` selects the
       wider bin for a W = 1.0 µm pfet on a bin boundary. The file was in
       neither the deck, the cache key nor the record hash.
     - high
     - The mode is configuration data (simulator.behavior and
       simulator.model_check). Each deck carries its initialisation text,
       which the runner writes beside it and puts into the cache key, and
       names it in a comment under its title. ``guardsig freshdeck``, run by
       ``make figures``, renders the centre point of every written arc at
       every corner alone and runs it in a build folder without a cache,
       within 0.1 % or 0.1 ps.
     - tests/test_freshdeck.py::test_committed_library_is_reproduced,
       test_mode_without_hsa_fails_on_sleep_to_x,
       tests/test_record_hash.py::test_mode_changes_every_hash,
       test_mode_changes_every_deck_key,
       tests/test_runner.py::test_key_follows_initialisation_file, the
       freshdeck run of every CI run, and the diff of configs/diff_behavior.toml
       (doc/diff.rst)
   * - DR32
     - The plan's sensitivity sigma, sqrt(Σ n·max(a, b, 0)²) from the nominal
       value, and a class figure that adds the class's largest nonlinearity
       |a + b| / 2, left classes undecided where the response curves. In the
       CI run of a6a8fc0, clkinvkapwr_2 A to Y rise_transition at cold_fast,
       1.5 ns and 0.5 fF, gave an early sigma of 1.234 ps against 2.832 ps
       from Monte Carlo, and its nonlinearity of 1.114 ps took the class
       figure to 1.815 ps, past the class's largest sigma. The release run of
       the same commit left 30 of 384 comparisons failed, all transitions
       below 1.3 ps.
     - high
     - Each variable's +1 and −1 changes define a second-order response per
       device, and the one-sided sigmas are taken about its mean over fixed
       draws, as the Monte Carlo statistics are. The figure is z times the
       one-sided standard error at the class's largest sigma, and the
       nonlinearity is reported apart. On the stored changes of both runs
       the worst difference came to 0.51 and 0.62 of its figure and every
       ratio lay between 0.74 and 1.38.
     - tests/test_sigmas.py::test_pure_curve_by_hand,
       test_both_changes_up, test_both_changes_down, test_linear_pair,
       tests/test_crossfigure.py::test_figure_by_hand, and the cross-check
       of every CI run (doc/sensitivity.rst, section 3.3)
   * - DR35
     - Latch setup and hold tables on the kit's three slews missed 5 % or 2 ps
       between grid points (hot_slow hold D rise, 9.3 ps, optimistic).
     - high
     - Constraint axes refined as delay axes are.
     - tests/test_constraint_between.py

DR32 was found by the cross-check's first CI and release runs, not by a
review, and changes architecture section 7 and the figure of section 8. One
reviewer then read the specification and the changed method and recomputed
it from the stored changes and samples of both runs, without simulating. Its
findings are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR33
     - The second-order form reads a −1 change stored with its sign flipped,
       or equal to the +1 change, as curvature, so the cross-check passes it.
       clkinvkapwr_2 A to Y cell_fall at typical, 1.5 ns and 0.409 pF, with
       the nfet group's −59.7 ps stored as +59.7 ps gives 87.9 ps and
       146.5 ps against Monte Carlo 97.8 ps and 99.3 ps, inside the figure of
       83 ps. The plan's form failed it with an early sigma of 0.
     - medium
     - None yet. A comparison of the Monte Carlo mean with the nominal value
       plus the predicted shift would catch it and is not built.
     - tests/test_crossfigure.py::test_flipped_minus_run_fails, a listed miss
       (strict xfail)
   * - DR34
     - The method text gave 0.59 for the figure over the largest at 384
       comparisons and "more than six standard errors" for a ratio of 1/3.
       They are 0.60 and 4.7.
     - low
     - Corrected in doc/sensitivity.rst, section 3.2.
     - the text

The reviewer also found the second-order sigma within 0.81 to 1.19 of the
200-sample library sigma over all 1,728 one-sided values of the release run
of a6a8fc0, a false-alarm rate of 0.2 % over 4,000 draws of 50 of those
samples, every point failing with the Monte Carlo side at zero, and the
100,000 draws within 0.9 % of 2 million.
