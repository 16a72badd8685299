.. --------------------------------------------------------------------------
.. diff.rst   four kinds of change against the baseline
.. --------------------------------------------------------------------------

=============
guardsig diff
=============

1. Design
=========

``guardsig diff A B`` simulates configuration B on the indices of A and
compares the two entry by entry. A is a configuration, whose indices of
record are read from grids/NAME.toml (or from its base's record when it has
none), or a written library, whose table indices are used as printed. B is
never refined, so every entry of A has a partner in B, and an entry without
one is an error that names it. The record must hold every arc that A
characterises at each compared corner, and a missing entry is an error
naming the corner, the cell and the arc, never a smaller comparison.
Entries are matched by corner, cell, arc, quantity (a nominal table, or an
ocv_sigma table with its sigma type), slew and load. Arcs that A's own
library leaves out are not compared.

An entry moved when its limit below is exceeded.

.. list-table::
   :header-rows: 1

   * - entry
     - moved when the shift exceeds
   * - nominal mean (cell_rise, cell_fall, rise_transition, fall_transition)
     - 1 % of A or 0.5 ps, whichever is larger
   * - sigma (ocv_sigma tables, early and late)
     - 2 % of A or 0.1 ps, whichever is larger

The report begins with every resolved setting that differs between A and B
(between B and its base when A is a library). It then gives per corner the
moved and held counts, the arcs ranked by their largest shift over its own
limit, and histograms of the mean and sigma shifts in units of each entry's
own limit. The bins are fixed, 1 wide from −10 to +10, with one bin past
each end, and a bin holds its edge farther from zero, so a shift exactly at
its limit counts with the held entries. A relative scale is not used because
it is unbounded near the zero crossing of a delay. The ranked list and the
CSV give the shifts in picoseconds and percent. Under the output folder the
report writes the histograms as PNG files, a CSV of every entry,
summary.txt, and configuration B's libraries and statistics
(lib/guardsig_CORNER.lib and lvf/guardsig_CORNER.json) on the compared
indices, with B's own pin capacitance, leakage and max_capacitance. Every
sigma entry of B's libraries is read back against its statistics. An entry at a load beyond B's max_capacitance
of the pin is compared and counted apart, and every row of a corner outside
the shipped range carries the range flag. ``--check`` exits non-zero when an
entry moved and names the arcs. Both sides share one build folder, so a deck
that the change leaves unchanged is served from the cache.

2. Runs
=======

The four configurations below each name configs/baseline.toml as their
base and hold only the settings they change.

.. list-table::
   :header-rows: 1

   * - configuration
     - change
   * - configs/diff_section.toml
     - typical on the sf and sf_mm model sections in place of tt and tt_mm
   * - configs/diff_options.toml
     - ``method = "trap"`` in place of gear
   * - configs/diff_corner.toml
     - hot_slow at 125 C in place of 150 C
   * - configs/diff_behavior.toml
     - ``behavior = "none"`` in place of the kit's hsa, so .spiceinit holds no
       ngbehavior line

The figures of sections 3 and 4 come from ``guardsig diff
configs/baseline.toml configs/diff_KIND.toml --jobs 5 --out
build/diff/KIND``, run for each of the three at commit 13eb686 with the
baseline's decks in the cache from ``guardsig characterize
configs/baseline.toml`` of the same commit. The ranked arcs and the counts
of typical and hot_slow are those of the same runs at commit 6f9dcdf. At
cold_fast the counts grew because isobufsrc_8 SLEEP to X is now kept there
(doc/design.rst, section 3.1).

The simulator mode was diffed by ``guardsig diff configs/baseline.toml
configs/diff_behavior.toml --jobs 4 --out build/diff/behavior`` from the
working tree committed as fa3544d (the files changed after the run started,
freshdeck.py and the command functions of characterize.py, are not used by
the diff), with nothing of either side in the cache. It simulated 59,203
edges in 2,385 decks, 4,634 s of ngspice CPU, in 1,268 s on four workers.

3. Moved and held entries
=========================

The counts are given below per change and corner. The column "beyond"
counts entries at loads past B's max_capacitance of the pin.

.. list-table::
   :header-rows: 1

   * - change
     - corner
     - means moved
     - means held
     - sigmas moved
     - sigmas held
     - identical
     - beyond
   * - model section
     - cold_fast
     - 0
     - 4,240
     - 0
     - 432
     - 4,672
     - 132
   * - model section
     - typical
     - 2,907
     - 285
     - 283
     - 149
     - 0
     - 496
   * - model section
     - hot_slow
     - 0
     - 2,676
     - 0
     - 432
     - 3,108
     - 112
   * - simulator options
     - cold_fast
     - 0
     - 4,240
     - 0
     - 432
     - 22
     - 132
   * - simulator options
     - typical
     - 0
     - 3,192
     - 0
     - 432
     - 22
     - 116
   * - simulator options
     - hot_slow
     - 0
     - 2,676
     - 0
     - 432
     - 11
     - 112
   * - corner definition
     - cold_fast
     - 0
     - 4,240
     - 0
     - 432
     - 4,672
     - 132
   * - corner definition
     - typical
     - 0
     - 3,192
     - 0
     - 432
     - 3,624
     - 116
   * - corner definition
     - hot_slow
     - 1,970
     - 706
     - 199
     - 233
     - 0
     - 392
   * - simulator mode
     - cold_fast
     - 1,604
     - 3,316
     - 371
     - 205
     - 21
     - 188
   * - simulator mode
     - typical
     - 0
     - 3,708
     - 400
     - 176
     - 3,708
     - 168
   * - simulator mode
     - hot_slow
     - 1
     - 3,095
     - 433
     - 143
     - 17
     - 164

The corners that a change leaves alone are held with every entry identical,
because their decks are the same and come from the cache. The switch from
gear to trapezoidal integration moves no entry. Its largest shift is 0.38 of
its limit (isobufsrc_8 A to X cell_rise at cold_fast, +0.95 ps at 0.1225 ns
and 0.6815 pF), and most entries differ in the last digits.

Without the kit's mode every arc of every cell moved at cold_fast, by up
to 3.4 % (inputiso1p_1 A to X cell_rise, +2.41 ps at 1.5 ns and
15.95 fF). The point of DR31 in doc/design_review.rst is reproduced to the
printed digit: inputiso1p_1 SLEEP to X cell_rise at 1.0753715 ns and
15.944 fF is 0.1235121 ns with hsa and 0.1261441 ns without (+2.13 %),
and its rise_transition 0.1549604 ns against 0.1591226 ns. At hot_slow one
mean moved (clkinvkapwr_2 A to Y cell_rise at 1.5 ns and 0.5 fF, −1.06 %),
and every typical mean is identical.

The mode also changes which mismatch values a seed draws, so the sigmas
moved at every corner, typical included, by −41 % to +55 % there. The
diff's sigma limit of 2 % or 0.1 ps holds a change that keeps the draws,
and a 50-sample sigma has a standard error of about 10 %, so a new
sequence of draws moves most sigma entries past it. Over 300 seeds of
clkinvkapwr_2 A to Y at typical at the centre of its index, the two modes
gave sigmas within a ratio of 0.96 to 1.13 of each other, at most 2.2
standard errors apart (tests/cases/mode_draws.py as committed in b2aa787, run on that tree). Those
runs show the same distribution drawn in another order, and a study of
where the order comes from was not made. "Typical holds" is therefore true
of the means alone.

The mean shifts of the model-section change are shown below in units of
their own limits, as written by the same run (mean_shift.png of
build/diff/section). The bin from 0 to +1 holds the identical entries of
cold_fast and hot_slow, and the two outer bars the 1,660 entries past ten
times their limit, most of them sf delays at the 1.5 ns slew.

.. image:: diff_section_mean_shift.png
   :alt: mean shifts of the model-section change over their own limits

4. Ranked arcs
==============

The six arcs that moved most under the model section and the corner
definition are listed below, with the entry of the largest mean shift and
that of the largest sigma shift, each over its own limit. The simulator
options moved no entry. The ranking of the simulator mode is led by the
sigma shifts of its new draws at every corner, and its mean shifts are
given in section 3.

.. list-table::
   :header-rows: 1

   * - change
     - arc
     - margin
     - mean shift
     - mean entry
     - sigma shift
     - sigma entry
   * - model section
     - clkinvkapwr_2 A to Y
     - 307
     - −153.4 ps (−389 %)
     - cell_fall, 1.5 ns, 2.316 fF
     - +12.24 ps (+55.8 %)
     - rise_transition late, 1.5 ns, 409.4 fF
   * - model section
     - isobufsrc_8 SLEEP to X
     - 238
     - −118.8 ps (−245 %)
     - cell_fall, 1.5 ns, 5.139 fF
     - +4.58 ps (+62.4 %)
     - rise_transition late, 1.5 ns, 542.9 fF
   * - model section
     - inputiso1p_1 A to X
     - 167
     - −154.0 ps (−167 %)
     - cell_rise, 1.5 ns, 0.5 fF
     - +14.50 ps (+43.7 %)
     - rise_transition late, 1.5 ns, 138 fF
   * - model section
     - inputiso1p_1 SLEEP to X
     - 134
     - −159.0 ps (−134 %)
     - cell_rise, 1.5 ns, 0.5 fF
     - +2.22 ps (+44.6 %)
     - cell_fall late, 0.01 ns, 0.5 fF
   * - model section
     - clkbufkapwr_4 A to X
     - 60.8
     - −143.2 ps (−60.8 %)
     - cell_rise, 1.5 ns, 0.5 fF
     - +7.96 ps (+43.7 %)
     - rise_transition late, 1.5 ns, 551.1 fF
   * - model section
     - isobufsrc_8 A to X
     - 44.1
     - −100.1 ps (−44.1 %)
     - cell_rise, 1.5 ns, 0.5 fF
     - +4.02 ps (+47.8 %)
     - rise_transition late, 0.01 ns, 550.9 fF
   * - corner definition
     - clkinvkapwr_2 A to Y
     - 41.9
     - +38.92 ps (+41.9 %)
     - cell_rise, 1.5 ns, 0.5 fF
     - +1.26 ps (+33.3 %)
     - rise_transition early, 1.5 ns, 0.5 fF
   * - corner definition
     - isobufsrc_8 SLEEP to X
     - 12.4
     - +29.13 ps (+12.4 %)
     - cell_rise, 1.5 ns, 0.5 fF
     - +1.10 ps (+16.5 %)
     - rise_transition late, 1.5 ns, 416.6 fF
   * - corner definition
     - clkbufkapwr_4 A to X
     - 9.48
     - +50.77 ps (+9.5 %)
     - cell_fall, 1.5 ns, 0.5 fF
     - +1.97 ps (+11.3 %)
     - rise_transition late, 1.5 ns, 441.2 fF
   * - corner definition
     - isobufsrc_8 A to X
     - 7.73
     - +46.53 ps (+7.7 %)
     - cell_fall, 1.5 ns, 0.5 fF
     - +0.96 ps (+12.2 %)
     - rise_transition late, 0.1225 ns, 424.8 fF
   * - corner definition
     - inputiso1p_1 SLEEP to X
     - 6.99
     - +46.00 ps (+7.0 %)
     - cell_fall, 1.5 ns, 0.5 fF
     - +3.59 ps (+11.3 %)
     - rise_transition late, 1.5 ns, 110.6 fF
   * - corner definition
     - inputiso1p_1 A to X
     - 6.88
     - +17.15 ps (+6.9 %)
     - cell_rise, 1.5 ns, 0.5 fF
     - +3.59 ps (+11.3 %)
     - rise_transition late, 0.01 ns, 110.6 fF

On the sf section the largest mean shifts lie at the 1.5 ns slew, where the
moved switching threshold changes the time at which the slow input ramp
crosses it. Several of these delays change sign, which gives shifts of more
than 100 %. At hot_slow the largest mean shift of every arc is an increase
at 125 C against 150 C, up to 42 % at the 1.5 ns slew. The cause of this
inversion at 1.62 V was not studied.

5. Single-corner case in CI
===========================

CI runs ``make diff``, the corner-definition case above narrowed to
clkinvkapwr_2 and isobufsrc_8, after the libraries are written, and prints
its summary and its stage line (edges and CPU). The full report of the
four changes is the recorded run of section 2. tests/test_diffrun.py runs the same case on one cell at typical and
hot_slow and requires every typical entry to be held with A and B identical,
no typical deck to be simulated again, and hot_slow to move.

6. The reltol fault
===================

The planted reltol fault sets ``reltol = 0.1`` in the baseline's simulator
options (tests/faults/reltol.patch). Its value comes from the sweep of
doc/reltol_sweep.rst. Its [[fault]] entry runs ``guardsig diff --check
lib/guardsig_typical.lib configs/baseline.toml`` narrowed to
isobufsrc_8, nominal only. The fault's command, run at commit 6f9dcdf in a
copy with the patch applied, found 89 moved entries, all on A to X (margin
3.83), and exited non-zero naming ``typical
sky130_fd_sc_hd__lpflow_isobufsrc_8 A->X``. The same command in an unpatched
copy held all 1,252 entries and exited 0. Each run simulated 1,252 edges
(54 decks, about 175 s of ngspice CPU), because the library's printed indices
differ from the recorded ones in the last digits, so its decks are new.
