.. --------------------------------------------------------------------------
.. design_review.rst   review findings and what covers them
.. --------------------------------------------------------------------------

======================
guardsig design review
======================

1. Scope
========

The findings below are those of the design review of the plan (guardsig
design review, sections 2, 4 and 5). The first review worked concrete cases
through the plan with short ngspice runs on the kit's netlists, the second
read the plan after the first stage was built, and the third read the change
to indices of record. The table in section 2 keeps each finding, its
severity, the fix and the test or run that covers it here. Where the part
is not built yet, the row names the ``plan:`` row of signoff/pending that
holds it, and that row carries the rule.

2. Findings
===========

Each finding is listed below with its failing case, its severity, the fix and
what covers it in this repository.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The CI budget counted 0.15 s per transient at a 20 ps step that moves
       a transition by 8 %, and left out the reference corners, the diff
       case, the fault rebuilds and the latch.
     - high
     - Cost per edge is measured and the budget rebuilt from it. The CI log
       prints edges, ngspice CPU seconds and wall time per corner.
     - ``guardsig bench`` and doc/cost.rst; the per-corner line of
       ``guardsig characterize`` in the CI log
   * - DR2
     - A 5×5 grid misses 5 % or 2 ps between points on 30 of 32 kit tables.
     - high
     - Each table starts at 7×7 and splits intervals past half the bound, up
       to fifteen points per axis.
     - tests/test_grid.py (refinement); every CI characterisation
   * - DR3
     - At a 20 ps step the transition of isobufsrc_8 was 3.8 ps off its 1 ps
       value, because ngspice interpolates crossings between time points.
     - high
     - The step of each window is 0.02 of its expected output transition.
     - tests/test_convergence.py, step halving at the worst point of every
       cell and corner
   * - DR4
     - A parameter substituted into the kit's model subcircuit moves all
       devices of a cell at once and inflates the sensitivity sigma.
     - high
     - A per-cell copy of the subcircuit with one parameter per device and
       mismatch term.
     - not built, ``plan:sensitivity``
   * - DR5
     - special_nfet_01v8 has three live mismatch terms per bin and
       commented-out lines match the same pattern.
     - medium
     - Only live terms of the bin each device selects are parameterised.
     - not built, ``plan:sensitivity``
   * - DR6
     - A 100-fold looser reltol moved isobufsrc_8 A to X by 0.1 ps, within
       every bound, so the fault could not be caught as planned.
     - high
     - The patch's reltol comes from a recorded sweep and is caught by the
       diff against the committed sample.
     - not built, ``plan:fault_reltol``
   * - DR7
     - With SLEEP_B low at t = 0 the latch's DC state gives Q = D, so the
       enable edge never moves Q.
     - high
     - Latch sequence that opens with D opposite, closes, moves D and then
       applies the measured edge.
     - not built, ``plan:latch``
   * - DR8
     - The failed-run rule stops every bisection on its first violating
       probe.
     - medium
     - A template may name measures that may fail, and only searches use it.
     - tests/test_measure.py (may_fail); the searches themselves under
       ``plan:latch``
   * - DR9
     - ``.options itl5`` is ignored and ``stop after N`` exits 0 after its
       interrupt.
     - medium
     - ``stop after N`` before every ``tran``. A window that ends short of its
       end time, or that used every one of its N points, fails on its point.
       The second rule is there because ngspice 45 keeps the interrupt of a
       window that used exactly N points and stops the next ``tran``.
     - tests/test_convergence.py (N one below the need, equal to it, one
       above it, and N stopping before the input edge)
   * - DR10
     - One figure per class let a zero Monte Carlo sigma pass at small-slew
       points and raised false alarms at the class maximum.
     - medium
     - Figure from the one-sided standard error and a 1 % false-alarm rate
       over the run, classes within a factor of two.
     - not built, ``plan:crosscheck``
   * - DR11
     - The kit median at typical was close to 25 %, and the kit's
       transitions at large loads match 10 % to 90 % times.
     - medium
     - The median is measured on the nominal path and reported for delays
       and transitions apart.
     - doc/kit_median.rst at typical; the other shipped corners under
       ``plan:reference_corners``
   * - DR12
     - Each configuration of a diff builds its own grid, so most entries of
       A have no partner in B.
     - high
     - B is simulated on A's indices, and an entry without a partner is an
       error naming it.
     - tests/test_diffrun.py (B with hot_slow at 125 C on A's indices: every
       typical entry has its partner and is held exactly, from the cache;
       an unpartnered or unreadable side fails), tests/test_diff.py, and the
       single-corner diff that CI runs (``make diff``). The case was run at
       one arc (section 3).
   * - DR13
     - With 384 comparisons the class figure is 0.59 of the largest sigma, so
       a zero sigma on a member at half the largest passes.
     - high
     - A ratio bound per point, Monte Carlo sigma within a factor of three of
       its own sensitivity sigma, tested with mismatch off on the smallest
       member.
     - not built, ``plan:crosscheck``
   * - DR14
     - A CI sub-sample that drops the latch leaves iso_island unlinked.
     - medium
     - The sub-sample applies to Monte Carlo, sensitivity and cross-check
       runs only. CI characterises all cells nominally today.
     - CI runs the Monte Carlo stage on every kept arc of the four
       combinational cells with no sub-sample (doc/cost.rst); the mapping of
       iso_island that the rule protects is under ``plan:yosys_mapping``
   * - DR15
     - Capacitance, leakage, energy and constraints had no independent check,
       and an exchange of rise and fall would pass signoff's factor of 1.35.
     - medium
     - One comparison per kind with a second simulation at one point per
       cell.
     - ``guardsig figures`` and tests/test_figures.py for capacitance and
       leakage; energy under ``plan:energy``; constraints under
       ``plan:latch``
   * - DR16
     - A patch that changes every deck stops characterize on stale recorded
       hashes.
     - high
     - A stale entry is refined again, and the reltol fault is a diff
       command entry.
     - tests/test_record.py (a changed simulator option makes characterize
       refine the entry, name it with its edges and write the library); the
       reltol fault entry of signoff/guardsig.toml, caught by ``guardsig diff
       --check`` on its arc
   * - DR17
     - The budget left out the simulations inside the fault copies.
     - high
     - Each fault that changes decks narrows its build.
     - the reltol fault narrows its command to isobufsrc_8 at typical,
       nominal only, and its edges are a row of doc/cost.rst; the mismatch
       fault under ``plan:fault_mismatch_off``
   * - DR18
     - The kit reference corners were in neither the budget nor the grid
       build.
     - medium
     - Budget rows and indices of record for them.
     - not built, ``plan:reference_corners``
   * - DR19
     - The index hash depended on absolute paths and the machine.
     - medium
     - Hash over a canonical form with includes replaced by content hashes.
     - tests/test_record.py (the kit copied to another folder and the build
       folder moved keep the hash; another ngspice version line makes the
       entry stale)
   * - DR20
     - A midpoint at 0.97 of the bound passes the refinement while signoff's
       own point between grid points can fall past it.
     - medium
     - A final pass at 80 % of the bound (4 % or 1.6 ps). An arc past it is
       left out and listed.
     - tests/test_grid.py (final pass just inside and past both terms) and
       tests/test_left_out.py, which also covers the list in the
       configuration of arcs that signoff finds past the bound

3. Cases run for the second review
==================================

Two of the four cases of the second review concern parts that exist, and each
was run at one cell and one corner. The other two (DR13 and DR14) concern the
cross-check and the CI sub-sample, which are not built, and their rules stand
in the ``plan:`` rows named in section 2.

DR12 was run by refining clkinvkapwr_2 A to Y at hot_slow as configured
(150 C) and again at 125 C, with configs/baseline.toml otherwise unchanged,
by a short script (not committed) that called the load search and the
refinement of ``guardsig.characterize.Characterizer`` at the commit that
added this section.
The table below compares the two indices.

.. list-table::
   :header-rows: 1

   * - axis
     - 150 C
     - 125 C
     - points in common
   * - slew (ns)
     - 12 points, 0.01 to 1.5, with 0.03809
     - 11 points, without 0.03809
     - 11
   * - load (pF)
     - 13 points, 0.0005 to 0.23918
     - 13 points, 0.0005 to 0.24661
     - 1 (0.0005)

Only 11 of the 156 grid entries of the 150 C table have a partner at 125 C,
so the case holds. The diff must run B on A's indices (``plan:diff``).

DR15 was run with ``guardsig figures`` on the libraries of
configs/baseline.toml. The written rise and fall capacitances are charge
over a full swing between settled states, so they differ by 0.03 % or less on
every pin except inputiso1p_1 SLEEP (0.47 % at typical, 0.62 % at hot_slow,
0.39 % at cold_fast). Signoff's factor of 1.35 cannot see an exchange of
values that close, and the project's check can see it only where the pair
differs by more than 0.4 %. Every other pin is reported as PASS* with a note
that an exchange cannot be seen there. The same run found the written leakage
up to 45 times too high, because the leakage deck ran at ngspice's default
gmin of 1e-12 S. The deck now solves each state at 1e-18 S and again at
1e-19 S and fails a state that moves by more than 1 %.
