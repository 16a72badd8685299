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

The CI run of commit 228dcd7 (``.ci/run`` on a clean clone with an empty
HOME, pinned to two cores with ``taskset -c 0,1``, with no other work on the
machine) printed the stage lines below. The nominal stage runs a coarse pass
and the recorded points of grids/baseline.toml, with capacitance and leakage,
and the Monte Carlo stage runs 50 samples of every kept arc on its 3×3 sigma
grid, one deck per cell, corner and sample. The last two rows are ``make
figures`` and ``make diff``.

.. list-table::
   :header-rows: 1
   :widths: 16 22 10 10 14 14 14

   * - corner
     - stage
     - edges
     - decks
     - ngspice CPU (s)
     - Python CPU (s)
     - wall (s)
   * - cold_fast
     - nominal
     - 4,252
     - 188
     - 267.9
     - 4.3
     - 138.5
   * - cold_fast
     - Monte Carlo
     - 5,400
     - 200
     - 477.3
     - 4.8
     - 241.8
   * - typical
     - nominal
     - 3,204
     - 148
     - 184.0
     - 2.8
     - 95.4
   * - typical
     - Monte Carlo
     - 5,400
     - 200
     - 428.5
     - 4.4
     - 217.1
   * - hot_slow
     - nominal
     - 2,688
     - 126
     - 147.0
     - 2.5
     - 76.2
   * - hot_slow
     - Monte Carlo
     - 5,400
     - 200
     - 383.2
     - 4.4
     - 194.3
   * - typical
     - second simulation of one sigma
     - 400
     - 200
     - 84.9
     - 2.4
     - 44.2
   * - hot_slow
     - diff single-corner case, two cells
     - 4,306
     - 174
     - 367.7
     - 19.9
     - 203.8

The nominal stage cost 0.059 s of ngspice CPU per edge and the Monte Carlo
stage 0.080 s. A sample window runs to the end of its input ramp, and the
sigma grid holds the largest slew of every index, so its edges are the dearer
ones. In the same run ``make lib`` took 967 s of wall time, the tests 344 s,
signoff's faults check 134 s, and the whole run 29.2 minutes. isobufsrc_8
SLEEP to X is now kept at cold_fast (doc/design.rst, section 3.1), which adds
its points to that corner's nominal and Monte Carlo rows.

The diff single-corner case changed in this commit. It now runs on two
cells, clkinvkapwr_2 and isobufsrc_8, and writes configuration B's libraries
with their pin capacitance and leakage. The table below gives the stage
before (the CI run of 6aa5f4f, four cells, no libraries) and after.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - CI run
     - edges
     - decks
     - ngspice CPU (s)
     - Python CPU (s)
     - wall (s)
   * - 6aa5f4f, four cells
     - 8,076
     - 318
     - 564.1
     - 24.1
     - 304.5
   * - 228dcd7, two cells and B's libraries
     - 4,306
     - 174
     - 367.7
     - 19.9
     - 203.8

The tests took 190 s in the CI run of 6aa5f4f and 344 s in that of 228dcd7.
The increase comes from tests that render every deck of a configuration with
made-up measures (tests/test_example_decks.py refines the changed corners of
the three examples, and tests/test_corner_hash.py characterises two
configurations), from the diff tests that now write and read back B's
libraries, and from the runner tests with stand-in ngspice processes.

The whole CI run took 27.0 minutes at commit bc986a3 on the machine of the
6aa5f4f run and 29.2 minutes at 228dcd7 on the machine of this run. The
decks of commit d93c623 took 26.3 minutes on two pinned cores of one machine
and 44.4 minutes on another, a ratio of 1.69. Scaled by it, the run of
228dcd7 comes to about 49 minutes on the slowest measured machine, past the
45 minutes that the budget allows there. The sub-sample of ``plan:ci_subsample``
is the part that brings it back. A figure of this section holds for its own
machine only.

3. Two-core estimate
====================

The estimate below gives the CPU of a CI run with every part of the mission
built. Measured rows name their CI run. Rows for parts not built are
estimates, whose CPU takes the measured cost per edge of the stage they
resemble in the run of 71d8dbf, with its Python work, which is 0.082 s for
nominal runs and 0.120 s for Monte Carlo and sensitivity runs. The two-core
column assumes both cores busy. The reltol fault runs isobufsrc_8 at typical
twice (the clean copy and the patched one), 1,252 edges each.

.. list-table::
   :header-rows: 1
   :widths: 42 12 12 12 22

   * - stage
     - edges
     - CPU (min)
     - 2 cores (min)
     - basis
   * - nominal on the indices of record, 3 corners, 6 arcs
     - 10,020
     - 13.7
     - 7.0
     - CI run of 71d8dbf
   * - Monte Carlo, 50 samples, 3 corners, 3×3 sigma grid, 17 arc corners
     - 15,300
     - 30.9
     - 15.5
     - CI run of 71d8dbf
   * - second simulation of one sigma, 200 samples
     - 400
     - 2.3
     - 1.2
     - CI run of 71d8dbf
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
   * - diff single-corner case on two cells (hot_slow nominal and Monte
       Carlo again, B's libraries)
     - 4,306
     - 6.5
     - 3.4
     - CI run of 228dcd7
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
     - 3.1 min from signoff's faults check in the CI run of 6f9dcdf, 0.7 min
       estimated for mismatch off
   * - set-up, unit tests, figures, signoff run
     -
     -
     - 7.5
     - the rest of the CI run of 228dcd7
   * - STA, synthesis, path replay
     -
     - 20
     - 10
     - estimate
   * - total of a full CI run
     - 59,050
     -
     - 70.2
     - estimate

The CI run of 6f9dcdf, with the diff, took 33.7 minutes. The diff and the
rest rows are those of the CI run of 228dcd7, and the other measured rows
are still those of 71d8dbf. The estimate of a full run exceeds the
specification's 60 minutes on two cores by about 10 minutes, and scaled to
the slowest measured machine it comes to about 119 minutes. The levers that weaken nothing are the coarse pass of the nominal
stage, which is half of its edges, and the sample windows, which run through
the whole input ramp at the step of the output transition. No sub-sample of
cells is applied, because it would drop ocv_sigma tables that every CI
library carries, and the sensitivity and cross-check runs that it would serve
are not built. A sub-sample, once applied, is a fixed list of cells, never one
chosen by the hash or the count of commits.

The figures hold for the machine of their run only. Because the CI log prints
the edges of every stage, an estimate for another machine is made from the
cost per edge measured there.
