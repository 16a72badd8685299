.. --------------------------------------------------------------------------
.. cost.rst   measured cost of an edge and of a characterisation
.. --------------------------------------------------------------------------

=====================
guardsig cost of runs
=====================

1. Design
=========

The CI budget is counted in output edges, one edge per transient window,
because the time of an edge differs between machines. The cost of an edge is
measured by ``guardsig bench``, which renders arc decks with the same code as
``guardsig characterize`` and times every ngspice process on its own.

For every arc of configs/baseline.toml at every corner, one deck is timed per
load column. Each deck holds three slews (0.01, 0.122474 and 1.5 ns, positions
0, 3 and 6 of ``grid.slew_ns``) and both input edges, so it has six windows.
The load columns are the starting seven-point geometric axis of each arc, from
``grid.load_min_pf`` to 0.97 of the load at which the worst transition reaches
default_max_transition. They are not the refined indices, which the bench does
not build. Window lengths and steps are taken from the coarse pass, as in
characterize. The search and coarse decks are read from the cache of the
characterisation that the same command runs first, or simulated where that
cache lacks them. In the run of section 2 they were cached for cold_fast only,
because the characterisation stopped after that corner (section 6).

The CPU time of a deck is the user and system time of its ngspice process,
read with ``wait4`` so that the two workers are kept apart. Every deck is run
three times, interleaved with the others, and the median is used. The fixed
cost of a deck is measured on the same deck without windows, which runs one
``op`` because ``ngspice -b`` exits 1 when a deck runs no analysis. The cost
per edge of a column is the deck CPU less the fixed cost, divided by the six
edges. This is a fit of deck CPU against the number of edges through 0 and 6
edges, and it includes the ``alter``, ``meas`` and ``print`` lines of each
window.

ngspice's ``rusage`` is read after every ``tran``. Its time point and
iteration counts are exact, and they were identical in every repeat of every
deck. Its transient analysis time is wall-clock time, not CPU time: two
processes held on one core each reported 9.6 s of transient analysis for
5.1 s of CPU. It is therefore not used for the cost per edge. The transient
share in section 4 is that time over the wall time of the same process.

The arc decks of the product use no ``reset``. The load is changed with
``alter cload`` and the slew with ``alter @vin[pwl]``. The cost of one
``reset`` is measured anyway, as the CPU of the same deck with a ``reset``
before every window less the CPU without, divided by the six resets. A reset
clears the rusage counters, and the parser reads them per window in that case.
Every measure was identical with and without reset.

2. Run
======

The figures below come from one run of the command below and one timed
characterisation, on this machine only. Two CI runs of one commit on two
machines differed by 2.2 times (guardsig architecture, section 15), so none
of these figures holds for another machine.

.. code-block:: text

   guardsig bench configs/baseline.toml --build /tmp/guardsig-bench --jobs 2 --repeat 3

The command was run through the click command object of the bench module,
with these options, before its registration in the command line. The
conditions of the run are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - value
   * - source
     - commit 93ed0be with local changes of the working tree
   * - machine
     - 8 cores (AMD EPYC), shared with other work
   * - ngspice
     - ngspice-45, one thread per process (OMP_NUM_THREADS=1)
   * - workers
     - 2 ngspice processes at a time
   * - load average
     - 5.0 at the start of the timed decks and 7.6 at their end
   * - repeat spread
     - median over decks of the largest over the smallest CPU time of its
       three runs, 1.24
   * - timed decks
     - 810 runs of 270 decks and one run of 88 side-by-side decks, in 524 s
       of wall time

3. Cost per edge per load column
================================

The table gives the ngspice CPU time per edge in milliseconds for each load
column, L0 at 0.5 fF to L6 at the end of the arc's axis (section 4 gives L6).
The smallest loads cost most, because the step follows the expected output
transition and the window still spans the 1.5 ns input ramp.

.. list-table::
   :header-rows: 1
   :widths: 10 14 9 5 5 5 5 5 5 5

   * - corner
     - cell
     - arc
     - L0
     - L1
     - L2
     - L3
     - L4
     - L5
     - L6
   * - cold_fast
     - inputiso1p_1
     - A to X
     - 87
     - 83
     - 69
     - 45
     - 30
     - 31
     - 19
   * - cold_fast
     - inputiso1p_1
     - SLEEP to X
     - 87
     - 124
     - 73
     - 46
     - 45
     - 42
     - 37
   * - cold_fast
     - isobufsrc_8
     - A to X
     - 444
     - 439
     - 354
     - 349
     - 192
     - 150
     - 132
   * - cold_fast
     - isobufsrc_8
     - SLEEP to X
     - 243
     - 237
     - 231
     - 144
     - 122
     - 104
     - 101
   * - cold_fast
     - clkbufkapwr_4
     - A to X
     - 136
     - 121
     - 110
     - 82
     - 44
     - 32
     - 34
   * - cold_fast
     - clkinvkapwr_2
     - A to Y
     - 28
     - 18
     - 27
     - 10
     - 8
     - 9
     - 13
   * - typical
     - inputiso1p_1
     - A to X
     - 69
     - 79
     - 46
     - 46
     - 28
     - 28
     - 32
   * - typical
     - inputiso1p_1
     - SLEEP to X
     - 76
     - 71
     - 52
     - 59
     - 34
     - 28
     - 22
   * - typical
     - isobufsrc_8
     - A to X
     - 397
     - 357
     - 301
     - 239
     - 170
     - 121
     - 105
   * - typical
     - isobufsrc_8
     - SLEEP to X
     - 203
     - 195
     - 171
     - 147
     - 116
     - 103
     - 103
   * - typical
     - clkbufkapwr_4
     - A to X
     - 110
     - 99
     - 81
     - 61
     - 55
     - 31
     - 30
   * - typical
     - clkinvkapwr_2
     - A to Y
     - 21
     - 16
     - 10
     - 6
     - 5
     - 7
     - 6
   * - hot_slow
     - inputiso1p_1
     - A to X
     - 64
     - 52
     - 46
     - 26
     - 24
     - 20
     - 19
   * - hot_slow
     - inputiso1p_1
     - SLEEP to X
     - 61
     - 53
     - 42
     - 31
     - 24
     - 22
     - 20
   * - hot_slow
     - isobufsrc_8
     - A to X
     - 327
     - 289
     - 291
     - 226
     - 182
     - 125
     - 119
   * - hot_slow
     - isobufsrc_8
     - SLEEP to X
     - 228
     - 166
     - 214
     - 132
     - 122
     - 134
     - 125
   * - hot_slow
     - clkbufkapwr_4
     - A to X
     - 111
     - 83
     - 69
     - 71
     - 38
     - 35
     - 35
   * - hot_slow
     - clkinvkapwr_2
     - A to Y
     - 32
     - 29
     - 32
     - 17
     - 26
     - 15
     - 16

4. Fixed cost, reset and transient share
========================================

The table gives per arc and corner the last load of the axis, the fixed cost
of a deck, the mean cost per edge over the seven columns, the cost of one
reset, the mean number of accepted time points per edge and the share of the
ngspice process time spent in transient analysis. The reset cost is the sum
over the seven columns, which resolves it where single columns do not.

.. list-table::
   :header-rows: 1
   :widths: 10 14 9 7 7 7 7 7 7

   * - corner
     - cell
     - arc
     - L6 (fF)
     - fixed (ms)
     - edge (ms)
     - reset (ms)
     - points per edge
     - transient (%)
   * - cold_fast
     - inputiso1p_1
     - A to X
     - 156
     - 153
     - 52
     - 14
     - 900
     - 57
   * - cold_fast
     - inputiso1p_1
     - SLEEP to X
     - 156
     - 129
     - 65
     - 7
     - 951
     - 60
   * - cold_fast
     - isobufsrc_8
     - A to X
     - 681
     - 243
     - 294
     - 27
     - 960
     - 86
   * - cold_fast
     - isobufsrc_8
     - SLEEP to X
     - 665
     - 186
     - 169
     - 43
     - 588
     - 81
   * - cold_fast
     - clkbufkapwr_4
     - A to X
     - 625
     - 144
     - 80
     - 14
     - 953
     - 70
   * - cold_fast
     - clkinvkapwr_2
     - A to Y
     - 459
     - 186
     - 16
     - 11
     - 541
     - 42
   * - typical
     - inputiso1p_1
     - A to X
     - 138
     - 129
     - 47
     - 10
     - 815
     - 56
   * - typical
     - inputiso1p_1
     - SLEEP to X
     - 138
     - 122
     - 49
     - 20
     - 858
     - 59
   * - typical
     - isobufsrc_8
     - A to X
     - 551
     - 240
     - 242
     - 39
     - 918
     - 86
   * - typical
     - isobufsrc_8
     - SLEEP to X
     - 543
     - 188
     - 148
     - 47
     - 565
     - 79
   * - typical
     - clkbufkapwr_4
     - A to X
     - 551
     - 137
     - 67
     - 17
     - 885
     - 68
   * - typical
     - clkinvkapwr_2
     - A to Y
     - 409
     - 189
     - 10
     - 14
     - 532
     - 46
   * - hot_slow
     - inputiso1p_1
     - A to X
     - 111
     - 137
     - 36
     - 13
     - 714
     - 55
   * - hot_slow
     - inputiso1p_1
     - SLEEP to X
     - 111
     - 124
     - 36
     - 14
     - 745
     - 57
   * - hot_slow
     - isobufsrc_8
     - A to X
     - 425
     - 200
     - 223
     - 50
     - 796
     - 85
   * - hot_slow
     - isobufsrc_8
     - SLEEP to X
     - 417
     - 188
     - 160
     - 47
     - 523
     - 76
   * - hot_slow
     - clkbufkapwr_4
     - A to X
     - 441
     - 138
     - 63
     - 23
     - 766
     - 67
   * - hot_slow
     - clkinvkapwr_2
     - A to Y
     - 239
     - 120
     - 24
     - 18
     - 500
     - 43

Over all arcs the mean cost per edge was 99 ms, the fixed cost 164 ms and the
reset 24 ms. The cost per time point differs by cell, from 0.03 ms for
clkinvkapwr_2 to 0.28 ms for isobufsrc_8, so a count of edges alone does not
carry the cost from one cell to another. A reset costs about a quarter of a
mean edge, which matters for any deck that changes a parameter with
``alterparam`` and ``reset`` at every point.

5. Full library against model subset
====================================

For isobufsrc_8 at typical the same 42 points (both arcs, three slews, seven
loads, two edges each) were run three ways in the same command. The product
way is the subset with up to twelve points per deck, as characterize chunks
them. Hand runs load the whole tt section of the kit's combined models once
per point. The middle row separates the effect of the subset from that of the
one-point deck.

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 12 14 14

   * - way
     - decks
     - edges
     - CPU (s)
     - per edge (ms)
     - largest difference (ps)
   * - subset, up to 12 points per deck
     - 4
     - 84
     - 19.9
     - 237
     - 0
   * - subset, one point per deck
     - 42
     - 84
     - 31.1
     - 371
     - 0
   * - full tt section, one point per deck
     - 42
     - 84
     - 337.1
     - 4013
     - 0

An edge run the hand way costs 17 times an edge of the product way. Loading
the full section instead of the subset adds 7.3 s of CPU per deck. Every
delay and transition agreed to all printed digits.

6. Characterisation
===================

The characterisation that the bench command runs first stopped at cold_fast
in the Liberty writer of the working tree, which was being changed at the
time ("no measured arc from SLEEP" for isobufsrc_8), and wrote no record. The
table therefore comes from ``guardsig characterize configs/baseline.toml
--jobs 2 --corner CORNER`` on commit 93ed0be, one process per corner in a
fresh build folder, with ``getrusage`` of the children around each process.
The CPU time includes the Python process and its ngspice children, which
this commit does not record apart. Edges are the windows of the decks written
to the cache (arc and capacitance decks).

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 14 14 16

   * - corner
     - edges
     - decks
     - CPU (s)
     - wall (s)
     - CPU per edge (s)
   * - cold_fast
     - 8,364
     - 372
     - 900.6
     - 454.3
     - 0.108
   * - typical
     - 6,596
     - 297
     - 796.5
     - 402.0
     - 0.121
   * - hot_slow
     - 5,612
     - 254
     - 559.2
     - 284.9
     - 0.100
   * - total
     - 20,572
     - 923
     - 2,256.4
     - 1,141.3
     - 0.110

The run took 37.6 CPU minutes and 19.0 minutes of wall time on two workers,
so the two workers were kept busy for 99 % of the time. The edge count equals
that of the two CI runs in section 15 of the architecture. The cost per edge
of 0.110 s lies between their 0.064 s and 0.144 s. It includes the Python
work, the search sweep, the coarse pass and every refinement round. The
ngspice-only cost of section 4 was 99 ms per edge at the bench's points.

The share of CPU time in transient analysis was measured on the timed decks
only, at 64 % to 66 % of the process time per corner (section 4). The
Python share of the characterisation was not measured in this run.

A second characterisation, ``make lib JOBS=6`` on the tree committed with this
document, with other work on the machine, simulated the same 20,572 edges in
923 decks. ``guardsig characterize`` now records the two shares apart in
build/characterize.json, and the table below gives them.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 16 14

   * - corner
     - edges
     - ngspice CPU (s)
     - Python CPU (s)
     - wall (s)
   * - cold_fast
     - 8,364
     - 1,006.3
     - 8.8
     - 181.0
   * - typical
     - 6,596
     - 857.9
     - 7.6
     - 153.4
   * - hot_slow
     - 5,612
     - 613.7
     - 6.0
     - 112.0
   * - total
     - 20,572
     - 2,477.9
     - 22.4
     - 446.4

Python took 0.9 % of the CPU time. The ngspice cost of 0.120 s per edge is
higher than in the two-worker run, as expected with six workers and other
processes sharing eight cores.

6.1 On the indices of record
----------------------------

Since the indices of record, ``guardsig characterize`` simulates only the
points of grids/baseline.toml. Each arc runs a coarse pass at its recorded
points, which sizes the windows, and then the recorded points themselves.
The table below comes from the CI run of commit f1076ce, ``.ci/run`` on a
clean clone with an empty HOME, pinned to two cores with ``taskset -c 0,1``,
while other work used the remaining six cores of the machine. The figures
are those of the per-corner line that the CI log prints.

.. list-table::
   :header-rows: 1
   :widths: 16 12 10 16 16 14

   * - corner
     - edges
     - decks
     - ngspice CPU (s)
     - Python CPU (s)
     - wall (s)
   * - cold_fast
     - 4,128
     - 182
     - 351.5
     - 3.2
     - 180.3
   * - typical
     - 3,204
     - 148
     - 277.6
     - 2.4
     - 142.5
   * - hot_slow
     - 2,688
     - 126
     - 192.5
     - 2.0
     - 99.3
   * - total
     - 10,020
     - 456
     - 821.6
     - 7.6
     - 422.1

The nominal stage fell from 20,572 edges to 10,020 and from 2,019 s of
ngspice CPU in the two-core CI run of commit b1c2d1d to 822 s, which is
0.082 s of ngspice CPU per edge. Half of the edges are the coarse pass. The
whole CI run took 10.0 minutes of wall time.

6.2 Monte Carlo stage
---------------------

The CI run of commit 71d8dbf, ``.ci/run`` on a clean clone with an empty
HOME pinned to two cores, printed the stage lines below. The Monte Carlo
stage runs 50 samples of every kept arc on its 3×3 sigma grid, one deck per
cell, corner and sample.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 10 16 16 14

   * - corner
     - stage
     - edges
     - decks
     - ngspice CPU (s)
     - Python CPU (s)
     - wall (s)
   * - cold_fast
     - nominal
     - 4,128
     - 182
     - 308.3
     - 4.5
     - 158.6
   * - cold_fast
     - Monte Carlo
     - 4,500
     - 200
     - 581.3
     - 5.3
     - 294.1
   * - typical
     - nominal
     - 3,204
     - 148
     - 295.7
     - 3.9
     - 151.9
   * - typical
     - Monte Carlo
     - 5,400
     - 200
     - 697.3
     - 5.9
     - 352.5
   * - hot_slow
     - nominal
     - 2,688
     - 126
     - 207.7
     - 3.1
     - 107.7
   * - hot_slow
     - Monte Carlo
     - 5,400
     - 200
     - 559.1
     - 5.4
     - 283.1
   * - all
     - second simulation of one sigma
     - 400
     - 200
     - 136.5
     - 3.4
     - 70.5

The Monte Carlo stage cost 0.120 s of ngspice CPU per edge and the nominal
stage 0.081 s. A sample window runs to the end of its input ramp (doc/lvf.rst),
and the sigma grid holds the largest slew of every index, so its edges are
the dearer ones. The whole CI run took 28.7 minutes.

7. Two-core estimate
====================

The budget of section 15 of the architecture is rebuilt below from the CI
runs of commits 71d8dbf and 6f9dcdf. The second took 33.7 minutes in all. Measured rows give that run's figures. The rows not
built yet keep the edge count of the architecture and take the measured cost
per edge of the stage they resemble: 0.082 s for nominal runs and 0.120 s for
Monte Carlo and sensitivity runs, both with the Python work, and both cores
busy. The reltol fault runs isobufsrc_8 at typical twice (the clean copy
and the patched one), 1,252 edges each. The STA row is the architecture's figure.

.. list-table::
   :header-rows: 1
   :widths: 46 12 14 14 14

   * - stage
     - edges
     - CPU (min)
     - 2 cores (min)
     - basis
   * - nominal on the indices of record, 3 corners, 6 arcs
     - 10,020
     - 13.7
     - 7.0
     - measured
   * - Monte Carlo, 50 samples, 3 corners, 3×3 sigma grid, 17 arc corners
     - 15,300
     - 30.9
     - 15.5
     - measured
   * - second simulation of one sigma, 200 samples
     - 400
     - 2.3
     - 1.2
     - measured
   * - sensitivity, 3 corners, grouped devices
     - 8,000
     - 16.0
     - 8.0
     - estimate
   * - cross-check Monte Carlo, 2 points per arc and edge
     - 4,800
     - 9.6
     - 4.8
     - estimate
   * - diff single-corner case (hot_slow nominal and Monte Carlo again)
     - 8,076
     - 11.9
     - 6.2
     - measured, CI run of 6f9dcdf
   * - constraints, capacitance, leakage, energy
     - 3,000
     - 4.1
     - 2.1
     - estimate
   * - nominal at the 3 reference corners, on their indices of record
     - 10,020
     - 13.7
     - 6.9
     - estimate from the nominal row
   * - fault copies (reltol clean and patched, two writer faults, mismatch off)
     - 3,204
     - 7.6
     - 3.8
     - 3.1 min measured for the first three (signoff's faults check of
       6f9dcdf), 0.7 min estimated for mismatch off
   * - set-up, unit tests, figures, signoff run
     -
     -
     - 5.0
     - measured, the rest of the CI run
   * - STA, synthesis, path replay
     -
     - 20
     - 10
     - architecture, not measured
   * - total of a full CI run
     - 62,820
     -
     - 70.5
     - estimate

The estimate exceeds 60 minutes on two cores by about 10 minutes on this
machine. The cost of an edge was cut first. The nominal windows now end four
transitions after the output crossing instead of at the end of the input
ramp. Tried on one sample deck of isobufsrc_8 at typical, this cut 13 % of
its CPU and changed no printed value. Sample decks keep the longer window,
because a sample's crossing can move past the shorter one (doc/lvf.rst). The next levers that
weaken nothing are the coarse pass of the nominal stage (half of its edges)
and the windows of the sample decks, which must run through the input ramp
at the step of the output transition. The fixed sub-sample of section 15 of
the architecture is not applied yet. The CI run of 6f9dcdf, with the
diff, took 33.7 minutes, and a sub-sample would drop ocv_sigma tables that
every CI library carries today. It applies to the
Monte Carlo, sensitivity and cross-check runs once the sensitivity stage is
built and measured, and it will be a fixed list of arcs, never one chosen by
a hash or a count of commits.

8. Limits of the figures
========================

The machine was shared during the run, and the CPU time of one deck varied by
a median factor of 1.24 over its three runs. Single-column reset costs are
below the noise: 6 of the 126 columns in the command's output show a
negative value, and only the sum over the columns of an arc is used. The
costs of clkinvkapwr_2 (5 ms to 32 ms per edge) are of the order of that
noise. The per-edge figures weigh the three slews and seven loads equally,
while a refined grid places more points where the tables bend, so the
characterisation figure of section 6 is the one to use for budgets.
