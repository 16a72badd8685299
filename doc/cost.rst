.. --------------------------------------------------------------------------
.. cost.rst   measured cost of the build and the two-core estimate
.. --------------------------------------------------------------------------

=====================
guardsig cost of runs
=====================

1. Design
=========

The cost of the bench is counted in output edges, one edge per transient
window, because the CPU time of an edge differs between machines. Every stage
prints one line per corner with its edges, its decks, its ngspice and Python
CPU seconds and its wall time, and ``guardsig characterize`` writes the same
figures per stage and corner to build/characterize.json. ngspice CPU is the
user and system time of the child processes, and Python CPU that of the bench
process. Only simulated decks are counted, so a deck served from the cache
adds no edge.

``guardsig bench CONFIG`` measures the cost of an edge apart from the fixed
cost of a deck. For each arc and corner it renders one arc deck per load of
the arc's starting seven-point load axis, each with three slews (positions 0,
3 and 6 of grid.slew_ns) and both input edges, so six windows, and the same
deck without windows, which runs one ``op`` because ``ngspice -b`` exits 1 on
a deck without an analysis. The CPU time of every ngspice process is read with
``wait4``, every deck runs three times interleaved with the others, and the
median is used. The cost per edge is the CPU of the deck less that of the
deck without windows, divided by six. The cost of a ``reset`` is found from
the same deck with a ``reset`` before every window, although the product's
decks use none. For one cell and corner (isobufsrc_8 at typical) the bench
runs the same points three ways, on the model subset with up to twelve points
per deck and with one point per deck, and on the full model section with one
point per deck, which gives the cost of a model load. The transient analysis time that
ngspice reports in its ``rusage`` is wall-clock time, not CPU time, and is
not used.

2. Characterisation in CI
=========================

CI characterises configs/ci.toml, the baseline with the Monte Carlo stage
narrowed to clkinvkapwr_2. The table below gives the stage lines of two CI
runs, each ``.ci/run`` on a clean clone with an empty HOME, pinned to two
cores with ``taskset -c 0,1`` and with no other work on the machine: commit
3af262f, before the sub-sample, the sparse coarse pass and the sample margin,
and commit 26e97c4, after them. The nominal stage holds the coarse pass, the
recorded points, pin capacitance and leakage. CPU is ngspice CPU, and the
cost per edge is that CPU over the stage's edges.

.. list-table::
   :header-rows: 1
   :widths: 14 22 10 10 10 10 10 10

   * - corner
     - stage
     - edges before
     - s per edge before
     - wall (s) before
     - edges after
     - s per edge after
     - wall (s) after
   * - cold_fast
     - nominal
     - 4,252
     - 0.0443
     - 96.8
     - 2,476
     - 0.0554
     - 70.8
   * - cold_fast
     - Monte Carlo
     - 5,400
     - 0.0747
     - 203.8
     - 900
     - 0.0201
     - 9.6
   * - typical
     - nominal
     - 3,204
     - 0.0490
     - 80.7
     - 1,884
     - 0.0603
     - 58.5
   * - typical
     - Monte Carlo
     - 5,400
     - 0.0702
     - 191.7
     - 900
     - 0.0202
     - 9.8
   * - hot_slow
     - nominal
     - 2,688
     - 0.0442
     - 61.7
     - 1,582
     - 0.0521
     - 43.4
   * - hot_slow
     - Monte Carlo
     - 5,400
     - 0.0615
     - 168.4
     - 900
     - 0.0198
     - 9.5
   * - typical
     - second simulation of one sigma
     - 400
     - 0.1785
     - 37.0
     - 400
     - 0.0568
     - 12.8
   * - hot_slow
     - diff single-corner case, two cells
     - 4,306
     - 0.0763
     - 178.4
     - 1,834
     - 0.0431
     - 50.1

No window was retried in any stage of the run of 26e97c4, nor in the release
run of section 5. In the same runs ``make lib`` took 805 s and 204 s, the
tests 254 s and 379 s, signoff's faults check 122 s and 96 s, and the whole
run 24.1 and 13.2 minutes. Scaled by the ratio of 1.69 of section 4, the run
of 26e97c4 comes to about 22 minutes on the slowest measured machine.

The Monte Carlo rows after the change hold one small cell, and the second
simulation moved from isobufsrc_8 to clkinvkapwr_2, so their cost per edge
cannot be compared with the rows before. The diff's B side now repeats the
samples of A's sampled cells only, so it runs clkinvkapwr_2 alone. The
nominal stage lost 41 % of its edges but only about a quarter of its CPU,
because the coarse windows that the sparse pass drops take fewer time points
than recorded windows, so its cost per edge rose.

The effect of the method alone was measured on the baseline, every cell
sampled, at typical. Commits 3af262f and 695e07a each characterised
configs/baseline.toml at that corner in a fresh build folder with two
workers, side by side on cores 0 and 1 and cores 2 and 3. The table below
gives their stage lines.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - stage
     - edges before
     - CPU (s) before
     - edges after
     - CPU (s) after
     - CPU change
   * - nominal
     - 3,204
     - 161.3
     - 1,884
     - 117.0
     - −27 %
   * - Monte Carlo, four cells, 50 samples
     - 5,400
     - 388.0
     - 5,400
     - 364.6
     - −6 %

The Monte Carlo stage fell by 6 %, not by the third that the tight windows
were expected to give. The time points that each sample deck took, read
from the ``_points`` measures in the two cache folders, fell by 3.5 %
(clkinvkapwr_2) to 11.1 % (inputiso1p_1). Only the windows at the 1.5 ns
slew and the smaller loads of the sigma grid ran past their edge to the end
of the ramp, and these now end 1.7 to 2.3 ns after the ramp starts instead
of 2.54 ns, 15 % to 35 % shorter. The rest of such a window, the ramp up to
the crossing, still runs at the largest step that the output transition
allows. At large loads four transitions already reach past the ramp, and at
the smaller slews the ramp ends before the output does, so those windows did
not change.

The nominal stage fell by 27 %, not by the 40 % expected. Read the same way
at typical, the coarse windows took 664,453 of the stage's 1,701,720 arc
time points before (39 %, although they were half of its arc edges) and
115,244 after, and the margin lengthened the recorded windows from 1,037,267
to 1,088,910 time points (5 %). The arc time points fell by 29 % in all.

3. The latch in CI
==================

The CI run of commit 74aa238 added lpflow_inputisolatch_1 to the cells and to
the Monte Carlo sub-sample. It ran as ``.ci/run`` on a clean clone with an
empty HOME, pinned to cores 0 and 1, while ``make release`` used cores 2 to 7
of the same machine, so its wall times may be longer than on a quiet
machine. The table below gives its stage lines beside those of the run of
26e97c4 (section 2), with ngspice CPU in seconds.

.. list-table::
   :header-rows: 1
   :widths: 14 26 12 12 12 12

   * - corner
     - stage
     - edges 26e97c4
     - CPU 26e97c4
     - edges 74aa238
     - CPU 74aa238
   * - cold_fast
     - nominal
     - 2,476
     - 138.7
     - 2,896
     - 186.1
   * - cold_fast
     - constraints
     -
     -
     - 729
     - 96.8
   * - cold_fast
     - Monte Carlo
     - 900
     - 18.5
     - 2,700
     - 219.8
   * - typical
     - nominal
     - 1,884
     - 113.3
     - 2,208
     - 140.1
   * - typical
     - constraints
     -
     -
     - 729
     - 96.7
   * - typical
     - Monte Carlo
     - 900
     - 18.1
     - 2,700
     - 173.4
   * - hot_slow
     - nominal
     - 1,582
     - 87.8
     - 1,850
     - 98.8
   * - hot_slow
     - constraints
     -
     -
     - 729
     - 103.5
   * - hot_slow
     - Monte Carlo
     - 900
     - 19.2
     - 2,700
     - 154.4

The latch added 1,012 nominal edges (its two arcs, pin capacitance and the
leakage deck) for 85.2 s of CPU, 2,187 constraint edges for 297.0 s and 5,400
Monte Carlo edges for 491.8 s, 0.091 s an edge, four and a half times the
0.020 s of clkinvkapwr_2's sample edges. Each SLEEP_B to Q window simulates
the enable sequence, 0.43 ns at the step of the measured edge, before its
edge, and the latch's windows are longer than the inverter's. A constraint
edge is one probe of a search or a check: 42 searches of 15 probes and 39
checks of 2 or 3 probes a corner. No window was retried.

``make lib`` took 658 s against 204 s, the tests 472 s against 379 s (the
latch's own test files take about 60 s of it), signoff's faults check 98 s
against 96 s, and the whole run 22.6 minutes against 13.2. Scaled by 1.69
(section 4), the run of 74aa238 comes to about 38 minutes on the slowest
measured machine, within the 45 allowed there.

4. Two-core estimate
====================

The estimate below gives a CI run with every part of the mission built. The
measured rows are the stages of the CI run of 74aa238 (section 3). A row for
a part not built takes the cost per edge measured for the stage it
resembles, 0.0561 s of ngspice CPU for nominal work (the nominal stages of
that run) and 0.0675 s for Monte Carlo and sensitivity work (the four-cell
Monte Carlo stage of section 2), and counts both cores busy. The Monte Carlo,
sensitivity and cross-check stages run on the fixed sub-sample of
configs/ci.toml, clkinvkapwr_2 and the latch.

.. list-table::
   :header-rows: 1
   :widths: 50 14 14 22

   * - stage
     - edges
     - 2 cores (min)
     - basis
   * - tests
     -
     - 7.9
     - measured, wall
   * - ``make lib``: nominal on the indices of record, 5 cells, 3 corners, sparse coarse pass, the latch's constraints, and Monte Carlo of clkinvkapwr_2 and the latch
     - 17,241
     - 11.0
     - measured, wall
   * - second simulation of one sigma
     - 400
     - 0.2
     - measured, wall
   * - diff single-corner case on two cells
     - 1,834
     - 0.9
     - measured, wall
   * - signoff's faults check (3 fault copies)
     -
     - 1.6
     - measured, wall
   * - set-up, ``make figures`` less the sigma check, signoff's other checks
     -
     - 1.0
     - measured, the rest of the run
   * - sensitivity, sub-sample
     - about 3,500
     - 2.0
     - estimate
   * - cross-check Monte Carlo, sub-sample, 2 points an arc and edge
     - about 1,800
     - 1.0
     - estimate
   * - nominal at the 3 reference corners, 5 cells
     - about 8,600
     - 4.0
     - estimate
   * - energy tables and their check
     - about 1,000
     - 0.5
     - estimate
   * - STA, Yosys, dcalc comparison, path replay
     -
     - 1.0
     - estimate
   * - fault copy with the mismatch switch off
     -
     - 0.7
     - estimate
   * - total of a full CI run
     -
     - 31.8
     -

The full run comes to about 31.8 minutes on the machine of sections 2 and 3, and
scaled by 1.69 to about 54 minutes on the slowest measured machine, 9 minutes
past the 45 that the budget allows there. The ratio of 1.69 is that of the
decks of commit d93c623, which took 26.3 minutes on two pinned cores of one
machine and 44.4 minutes on another. ``make lib`` is now the largest measured
row, and of its 17,241 edges the latch's Monte Carlo (5,400) and constraints
(2,187) take 789 s of CPU. The tests follow (472 s), of which
tests/test_sparse_coarse.py took 119 s in an earlier run with per-test
durations. signoff/pending carries the unmet estimate as ``plan:ci_budget``.

The figures hold for the machine of their run only. Because the CI log prints
the edges of every stage, an estimate for another machine is made from the
cost per edge measured there.

5. Release run
==============

``make release`` ran at commit 74aa238 in a clean clone with six workers
pinned to cores 2 to 7, while the CI run of section 3 used cores 0 and 1. It
took 20.7 minutes of wall time. Its nominal stages simulated 6,954 edges in
427 s of ngspice CPU, the same decks as CI's, its constraint stages 2,187
edges in 309 s, and its Monte Carlo stages 86,400 edges (28,800 a corner, 200
samples of every kept arc of the five cells on its sigma grid) in 6,306 s,
0.0730 s an edge, with no window retried. The run of 695e07a, without the
latch, took 14.3 minutes and 4,478 s for 64,800 Monte Carlo edges. ``signoff
run signoff/release.toml`` then took 5.4 s and ended with SIGNOFF PASS, without
``--release`` because signoff/pending holds rows. The release run is not part
of CI.

6. Sensitivity and cross-check in CI
====================================

The sensitivity stage and the cross-check were measured in two CI runs made
side by side, each ``.ci/run`` on a clean clone with an empty HOME, pinned to
two cores: commit addb023 on cores 0 and 1, and commit d5932e2, the last one
without them, on cores 2 and 3, while ``make release`` of addb023 used cores
4 to 7 for its first 272 s. The stage lines of addb023 are listed below. CPU
is ngspice CPU.

.. list-table::
   :header-rows: 1

   * - corner
     - stage
     - edges
     - CPU (s)
     - wall (s)
   * - cold_fast
     - sensitivity
     - 1,710
     - 123.2
     - 64.0
   * - typical
     - sensitivity
     - 1,710
     - 98.1
     - 51.3
   * - hot_slow
     - sensitivity
     - 1,710
     - 78.0
     - 41.0
   * - all three
     - cross-check
     - 1,800
     - 96.1
     - 52.4

A sensitivity edge cost 0.058 s of CPU on the sensitivity step of 0.04 of
the output transition. On the nominal decks' step of 0.02 the same 5,130
edges had taken 487.6 s in the CI run of a6a8fc0, 0.095 s an edge. The
latch's 22 variables take 1,620 of each corner's 1,710 edges. The cross-check
simulates 50 samples of four windows for each arc, 0.053 s an edge.

The run of addb023 took 1,669 s against 1,559 s for d5932e2, 7.1 % more. The
tests took 483 s on two pytest-xdist workers against 600 s on one, ``make
lib`` 925 s against 720 s, and signoff's faults check 119 s for four faults
against 105 s for three. Scaled from the quiet run of e808908 (21.5 minutes,
section 3) by that 7.1 %, a CI run now takes about 23.0 minutes on the machine
of sections 2 and 3 and about 38.9 minutes on the slowest measured machine,
within the 45 allowed there. Scaled from the run of d5932e2 on that machine
(23.0 minutes), it comes to about 41.6 minutes.

The two rows of the estimate in section 4 that these stages replace were
2.0 and 1.0 minutes on two cores, and they measured 2.6 and 0.9 minutes. The
row of the mismatch-off fault copy (0.7 minutes) measured 0.2 minutes, and
the tests came down by 2.0 minutes. With those rows replaced the estimate of
the whole plan comes to about 29.8 minutes, 50 minutes scaled, still past
the 45 allowed.

7. Simulator mode, record hash and fresh-deck check in CI
=========================================================

Two CI runs were made of this change, each on a clean clone with an empty
HOME pinned to cores 0 and 1, and both ended with SIGNOFF PASS. The run of
b2aa787 took 1,741 s while short test runs on other, unpinned cores shared
the machine for its first ten minutes. The run of d2e629f, which differs
from it in two test files and the documents, took 1,698 s alone on the
machine. The run of a3e7dd8, alone on the same machine, took 1,506 s. The
stages that differ are listed below.

.. list-table::
   :header-rows: 1

   * - stage
     - a3e7dd8 (s)
     - b2aa787 (s)
     - d2e629f (s)
   * - tests, two pytest-xdist workers
     - 395
     - 514
     - 501
   * - ``make lib``
     - 877
     - 939
     - 932
   * - fresh-deck reproduction (48 edges in 24 decks)
     -
     - 5.6
     - 4.6
   * - signoff's faults check
     - 105
     - 123
     - 118

The tests grew by the subset comparison at four more sections (about 26 s
of CPU, one full-library load each), the record-hash tests, the fresh-deck
tests and the fourth example of tests/test_example_decks.py (42 s of CPU,
because every entry of the changed mode is refined with made-up measures).
``make lib`` simulated the same 6,954 nominal edges as before, with no
stale entry, and took 443.0 s of ngspice CPU for them in the run of d2e629f
(471.5 s in that of b2aa787) against 408.7 s. The decks differ only in
their mode comment and in a model subset without the latch's device, so the
difference was not studied further. The fresh-deck check costs one
single-point deck an arc and corner, 5.1 s of ngspice CPU.

Scaled by the 12.7 % of the run of d2e629f over a3e7dd8, the estimate of
section 6 comes to about 25.9 minutes on the machine of sections 2 and 3
and about 43.8 minutes on the slowest measured machine, within the 45
allowed there. With the tests and the fresh-deck check added, the estimate
of the whole plan comes to about 31.7 minutes, about 54 minutes scaled, and
stays past the limit as ``plan:ci_budget``.

8. Layered package and carried repairs in CI
============================================

The package was moved into its layer folders and the repairs carried in
closing notes were made in the commits from f65ce55 to acd4185. Three CI runs
were made of them, each on a clean clone with an empty HOME, and all three
ended with SIGNOFF PASS and faults 4 of 4. The run of 90cb27c had cores 0
and 1 alone and took 1,898 s, with the tests at 589 s and ``make lib`` at
1,006 s. The machine ran slower that day than in section 7: the cross-check
simulated the same 1,800 edges as in section 6 with 139.5 s of ngspice CPU
against 96.1 s.

So that the change could be told from the machine, acd4185 on cores 0 and 1
and ba56b82, the commit before the move, on cores 2 and 3 were then run at
the same time, from clones made a second apart. Their stage lines are below.

.. list-table::
   :header-rows: 1

   * - stage
     - ba56b82, cores 2 and 3 (s)
     - acd4185, cores 0 and 1 (s)
   * - tests, two pytest-xdist workers
     - 551
     - 577
   * - ``make lib``
     - 1,054
     - 1,057
   * - cross-check (ngspice CPU)
     - 126.9
     - 136.8
   * - fresh-deck reproduction
     - 6.0
     - 5.5
   * - diff (ngspice CPU)
     - 104.5
     - 101.4
   * - signoff's faults check
     - 145
     - 144
   * - whole run
     - 1,929
     - 1,959

The tests grew by 26 s on two workers, 124 tests more (1,634 against 1,510).
The largest new ones are the halved-step searches of the latch at the entry
of each constraint kind and corner that moved most (9 cases, about 50 s of
CPU), the diff of the latch with its constraint stage (about 30 s) and the
latch capacitance decks that set Q. Against them, refinement now takes an
arc's tables once a round for its off-grid estimates, which brought the
example-deck test of the mode change from 70 to 36 s on one core. ``make
lib`` simulates the same decks as before apart from the latch's three
capacitance decks, and took the same time.

The head of the change, 57abfeb, then ran alone on cores 0 and 1 in 2,023 s,
with the tests at 608 s (1,634 tests), ``make lib`` at 1,093 s and the
faults check at 138 s, and ended with SIGNOFF PASS. It differs from acd4185
in no deck and no test, so its 64 s more came from the machine: ``make lib``
simulated the same decks in 1,006 s in the run of 90cb27c and in 1,093 s in
this one.

The run of acd4185 took 1.6 % more than that of ba56b82. ba56b82 took
1,655 s alone on the machine of section 7, against 1,698 s for d2e629f. Scaled
by both ratios, the estimate of section 6 comes to about 25.6 minutes on that
machine and about 43.3 minutes on the slowest measured machine, within the 45
allowed there. The estimate of the whole plan comes to about 31.4 minutes,
about 53 minutes scaled, and stays past the limit as ``plan:ci_budget``.

Before this change the tests ran on two pytest-xdist workers already. On one
worker they had taken 600 s against 483 s on two in the run of addb023
(section 6).

9. Refined latch constraint tables in CI
========================================

The latch's constraint tables gained the points of their indices of record
in the commits from ccf4fc5 to 84b4cd2, so CI now searches 331, 253 and
281 constraint entries at cold_fast, typical and hot_slow where it searched
42 at each. Each entry is searched from its recorded value in a bracket
one resolution wide, with the check's probe two resolutions outside, one
deck a table (doc/design.rst, section 3.7). So that the change could be
told from the machine, 84b4cd2 on cores 0 and 1 and 7150c0c, the head
before the change, on cores 2 and 3 were run at the same time as
``.ci/run`` on clean clones with an empty HOME. Both ended with SIGNOFF
PASS and faults 4 of 4. Their stage lines are below.

.. list-table::
   :header-rows: 1

   * - stage
     - 7150c0c, cores 2 and 3
     - 84b4cd2, cores 0 and 1
   * - tests, two pytest-xdist workers (s)
     - 669 (1,634 tests)
     - 722 (1,813 tests)
   * - constraints at cold_fast (edges, ngspice CPU s)
     - 729, 138.4
     - 1,039, 165.8
   * - constraints at typical (edges, ngspice CPU s)
     - 729, 125.9
     - 793, 114.3
   * - constraints at hot_slow (edges, ngspice CPU s)
     - 729, 142.0
     - 879, 122.7
   * - ``make lib`` (s)
     - 1,230
     - 1,202
   * - signoff's faults check (s)
     - 179
     - 169
   * - whole run (s)
     - 2,292
     - 2,300

The constraint stages took 402.8 s of ngspice CPU against 406.3 s. A
seeded entry needs two probes beside its check's one, against fifteen
probes of a full search and two or three of a check, and a probe near the
boundary costs more than one at the ends of the full bracket, so seven
times the entries cost the same. The tests grew by 53 s, of which the
searches between grid points and the seeded searches against full
bisections are the new simulation. The whole run took 0.35 % more than that
of 7150c0c, which simulates the same decks as acd4185. Scaled from the
estimate of section 8, the CI run comes to about 43.5 minutes on the
slowest measured machine, within the 45 allowed there. Both runs were
slower than those of section 8, 2,292 s against 1,854 s for 7150c0c alone,
so the machine of this run was slower.

Refinement itself runs in ``guardsig grid``. In ``make grid`` on the tree of
5582acd the three corner stages took 136.5, 107.5 and 88.4 s of wall time on
seven workers, with the constraint searches from the cache of earlier runs.
From an empty cache, a trial script outside the repository that split the
tables by the same rules with the full-search decks of ccf4fc5 took 351 s at
typical (848 searches) and 493 s at cold_fast (1,126 searches) on seven
workers.
