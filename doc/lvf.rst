.. --------------------------------------------------------------------------
.. lvf.rst   Monte Carlo sigma tables and their checks
.. --------------------------------------------------------------------------

=====================
guardsig sigma tables
=====================

1. Design
=========

Each kept arc of a sampled cell carries ocv_sigma_cell_rise,
ocv_sigma_cell_fall, ocv_sigma_rise_transition and ocv_sigma_fall_transition
beside its nominal tables, each twice with ``sigma_type`` early and late. The
release libraries under release/ sample all five cells with 200 samples. The
CI libraries of configs/ci.toml, under lib/, sample clkinvkapwr_2 and the
latch inputisolatch_1 with 50 samples, and their other cells carry nominal
tables only. The latch's sample decks run the enable sequence in every
SLEEP_B to Q window, so both of its Q arcs get sigma tables. The
sigma tables cover a 3×3 sigma grid, the smallest, middle and largest slew
and load of the arc's recorded nominal index (the lower of the two middle
entries on an axis of even length), on the template ``sigma_3_3``.

The samples come from the kit's mismatch sections (tt_mm, ff_mm, ss_mm),
which differ from the nominal sections only by ``MC_MM_SWITCH = 1``, through
the same model subset as the nominal decks. One deck is written per cell,
corner and sample, and it holds every kept arc of the cell, both input edges
and the nine points of the sigma grid. Sample k runs with ``.option
seed`` equal to ``montecarlo.seed`` plus k. The deck checks that ngspice drew
with that seed, because ngspice 45 skips a seed it cannot convert with a
warning only. The draws are made once per device instance when the cell is
expanded, and ``alter`` of the load and the input ramp between windows keeps
them. Each window is sized from the nominal result at the same point, with
the margin of doc/design.rst, section 3.3. A window that misses its edge is
run once more, through the whole input ramp, in a second deck with the same
seed and step.

Each table entry is reduced to a mean, a sigma (N − 1 in the denominator),
a late sigma and an early sigma. The late sigma is the root of the sum of the
squared deviations above the mean over (N − 1) / 2, and the early sigma the
same below the mean, so that both equal sigma for a sample that is symmetric
about its mean. An entry is reduced only from exactly the configured number
of samples. A failed deck or a missing measure ends the run with the deck's
name.

2. Checks
=========

The checks of the sigma tables are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 46 36

   * - check
     - what it compares
     - bound
   * - readback
     - every sigma entry of each written library, read with liberty-parser
       apart from the writer's data, against its statistic in
       build/lvf/guardsig_CORNER.json (``guardsig readback``, run by
       ``make lib``)
     - half a unit of the seventh significant digit that the writer prints
   * - second simulation
     - the sigma of the entry named by ``montecarlo.check`` against a fresh
       run of 200 samples with seeds from ``montecarlo.check.seed``, which
       do not overlap the library's (``guardsig sigmacheck``, run by ``make
       figures``)
     - four standard errors of the difference, sigma / sqrt(2 (N − 1)) for
       each side, which is 0.45 of sigma at 50 and 200 samples
   * - cross-check
     - Monte Carlo early and late sigma at the crosscheck seeds against the
       sensitivity sigma, at two points of every arc and output edge
       (``guardsig crosscheck``, run by ``make lib``)
     - one figure per class from the one-sided standard error, and a ratio
       of 1/3 to 3 (doc/sensitivity.rst)
   * - planted faults
     - the writer squares every sigma, and the writer exchanges early and
       late; signoff applies each patch to a copy, re-writes typical from the
       copied cache and runs the readback. The mismatch_off patch zeroes the
       cross-check's Monte Carlo side (doc/sensitivity.rst)
     - the readback must fail and name the first arc with sigma tables
       (clkinvkapwr_2 A to Y in the CI libraries), and the cross-check must
       fail naming clkinvkapwr_2 A to Y

A factor of 2 in either direction lies outside the second simulation's
bound. The readback cannot see an exchange of early and late where the two
agree to seven digits, nor a squared sigma where the sigma is 0 or 1 ns.

3. Sigma over mean
==================

doc/lvf_table.rst gives, for every kept arc and table at each corner, the
mean, the sigma and the sigma over mean at the centre of the arc's sigma
grid, with the early and late sigmas. It was written by ``guardsig lvf-report
configs/baseline.toml --build build/release`` at the commit that its header
names, from the statistics that ``make release`` wrote at commit addb023 (200
samples from seed 1000 on every cell). Those Monte Carlo decks came from the
cache of a release run of commit a6a8fc0 in the same build folder, and the
table's numbers equal those written from the release run of commit 74aa238
to every printed digit. The statistics of the four combinational cells
are those of the release run of commit 695e07a, to every printed digit.

The summary below gives the range of sigma over mean at the centre point
over each cell's arcs and tables at typical, delays and transitions apart,
from the same run.

.. list-table::
   :header-rows: 1

   * - cell
     - delay (%)
     - transition (%)
   * - inputiso1p_1
     - 2.35 to 13.10
     - 1.48 to 1.92
   * - isobufsrc_8
     - 0.72 to 5.70
     - 0.24 to 1.03
   * - clkbufkapwr_4
     - 1.61 to 7.04
     - 0.94 to 1.77
   * - clkinvkapwr_2
     - 1.39 to 9.60
     - 0.31 to 1.03
   * - inputisolatch_1
     - 3.35 to 5.47
     - 1.78 to 2.04

In every cell the largest delay ratio belongs to the output edge driven by
a rising input (cell_rise of inputiso1p_1 and clkbufkapwr_4 from A, cell_fall
of isobufsrc_8 from SLEEP and of the inverter from A). At cold_fast
inputiso1p_1 A to X cell_rise reaches 18.42 %. The cause of the difference
between the edges was not studied.

4. Second simulation
====================

The entry of ``montecarlo.check`` is clkinvkapwr_2 A to Y cell_rise at
typical, at the centre of its sigma grid (0.282311 ns, 0.00949288 pF). The
result below was printed by ``guardsig sigmacheck configs/ci.toml`` in the CI
run of commit 695e07a, and the last row is the same entry of the release
library of section 3.

.. list-table::
   :header-rows: 1

   * - run
     - samples
     - seeds
     - sigma (ps)
   * - CI library
     - 50
     - 1000 to 1049
     - 2.213
   * - second simulation
     - 200
     - 500000 to 500199
     - 2.070
   * - release library
     - 200
     - 1000 to 1199
     - 1.893

The difference of the second simulation from the CI library is −0.143 ps
against a bound of 0.986 ps, so the check passes. CI runs the same command
and prints its line. The release library is not judged by this check, and
its sigma lies 0.177 ps below the second simulation, within the four
standard errors (0.562 ps) of two runs of 200 samples.

The figure below shows the release library's 200 samples of the same entry
against the normal density of their mean and sigma. It was written by the
``guardsig lvf-report`` run of section 3.

.. image:: lvf_samples.png
   :alt: histogram of 200 delay samples of clkinvkapwr_2 A to Y cell_rise at typical with the normal curve of their mean and sigma

5. Cost
=======

The Monte Carlo stage and the second simulation are measured in every CI run,
and doc/cost.rst gives their figures from the CI runs of commits 3af262f and
26e97c4, with the release run of commit 695e07a.
