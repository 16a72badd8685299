.. --------------------------------------------------------------------------
.. sensitivity.rst   sensitivity sigma and the cross-check of the two methods
.. --------------------------------------------------------------------------

===========================================
guardsig sensitivity sigma and cross-check
===========================================

1. Design
=========

Every arc that gets Monte Carlo sigma tables also gets a sensitivity sigma on
the same 3×3 sigma grid at every corner. The sensitivity method uses the
kit's own mismatch terms, read from the model text, and the nominal model
section, so it does not rest on the Monte Carlo switch. The two methods are
then held to each other by the cross-check of section 3.

In the kit every mismatch term is written as ``MC_MM_SWITCH*AGAUSS(0,1.0,1)``
times a one-sigma value that scales with 1 / sqrt(l·w·mult), inside a device
subcircuit. The kit's netlist passes only w and l to a device, so a term
cannot be moved for one device alone. The bench therefore writes two files
per cell and section at run time, under build/sensitivity:

* a copy of every device subcircuit that the cell uses, renamed with the
  suffix ``__sensitivity``, in which each live term is replaced by a
  parameter ``mm_NAME`` declared at 0 on the subcircuit line, NAME being the
  model parameter that the term sits in (delvto, swx_vth, toxe, vth0, voff);
* a copy of the cell's subcircuit whose device lines use those copies and
  pass ``mm_NAME={z_INSTANCE_NAME}``, one top-level parameter per device and
  term, each declared at 0 in the deck.

A term on a commented line is not live and is not counted. A term inside a
binned ``.model`` belongs to that bin, and a device reads the terms of every
bin whose lmin, lmax, wmin and wmax hold its length and width, so that a size
on the border of two bins reads both and ngspice's own choice of bin reads
the variable. Any other random call in a used device block (another form of
AGAUSS, GAUSS, AUNIF, LIMIT), a term whose parameter is named on an earlier
line, a term split over two lines and two terms that one device would read
under one name are refused, naming the file and line. With every
variable at 0 the copy gives exactly the printed values of the kit's netlist
and models in every window of both arcs of the latch, the enable sequence
among them, at two points (0.01 ns and 0.5 fF, 0.5 ns and 20 fF) at typical
(tests/test_sensitivity.py).

Devices with the same model, length, width, gate, bulk and terminal pair
(drain and source in either order) respond alike, and each such group is
simulated once, on its first device in netlist order. For each variable g
standing for n_g devices, a_g and b_g are the changes of a measure with the
variable at +1 and at −1 from the run with every variable at 0. Each device
of the group then adds s_g·x + q_g·x² to the measure, with
s_g = (a_g − b_g) / 2, q_g = (a_g + b_g) / 2 and x its own unit normal
number. The early and late sigmas of an entry are the one-sided sigmas of
that second-order response about its own mean, with the normalisation of the
Monte Carlo statistics (doc/lvf.rst), taken over 100,000 fixed draws
(numpy's PCG64 with seed 20070, the same draws for every entry with the same
device count). For a linear response both equal sqrt(Σ n_g·s_g²), the root
sum of squares of the slopes. Two figures of the curvature are written with
each entry, the nonlinearity sqrt(Σ n_g·q_g²) and the shift of the mean
Σ n_g·q_g. The draws hold a one-sided sigma to about 0.3 % of its value for a
normal response and about 1.2 % for a strongly skewed one
(tests/test_sigmas.py, against integration over a fine grid of x).

The plan took the one-sided sigmas as sqrt(Σ n_g·max(a_g, b_g, 0)²) and
sqrt(Σ n_g·max(−a_g, −b_g, 0)²), measured from the nominal value, and added
the largest nonlinearity of a class to its figure. That form failed the
cross-check where the response curves (doc/design_review.rst, DR32): at
cold_fast, clkinvkapwr_2 A to Y rise_transition at 1.5 ns and 0.5 fF moved
by −0.838 ps and +2.413 ps for the nfet group at +1 and −1, its early sigma
came out 1.234 ps against 2.832 ps from the Monte Carlo run about its mean,
and the nonlinearity of 1.114 ps took the class figure to 1.815 ps, past the
class's largest sigma, so that a zero would have passed. The second-order
form gives 2.23 ps there from the same changes.

The decks are sensitivity.sp, one per cell holding the run with every
variable at 0 and one per variable holding its +1 and −1 runs, each run over
every arc of the cell, both edges and the nine points of the sigma grid.
Each run sets its variable with ``alterparam`` and ``reset``, which parses
the circuit again, so the side inputs are set again after it. The windows are
sized from the nominal results with the margin and the retry of the Monte
Carlo decks, and their largest step is ``sensitivity.step_fraction`` (0.04)
of the expected output transition, twice the nominal decks' 0.02. A change
is the difference of two runs on the same step, so the step's error largely
drops out of it. Run at both steps on the sub-sample of configs/ci.toml by
tests/cases/sensitivity_step_sweep.py, the sigmas at typical and cold_fast
moved by 3.2 % or 0.046 ps at most. The stage took 299 s of ngspice CPU over
the three corners in the CI run of addb023, against 488 s on the step of
0.02 in the CI run of a6a8fc0. tests/test_sensitivity.py holds three of the
latch's variables at two points to 5 % or 0.05 ps between the two steps.

2. Variables
============

The counts below are those that ``guardsig characterize`` printed in its
sensitivity stage lines in the release run of addb023, and
tests/test_mismatch.py holds them against a count made from the kit netlist
and the model text at tt, ff and ss.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - live terms
     - variables after grouping
     - devices per variable
   * - inputiso1p_1
     - 6
     - 6
     - 6
     - 1
   * - isobufsrc_8
     - 36
     - 36
     - 6
     - 2 and 8
   * - clkbufkapwr_4
     - 10
     - 10
     - 4
     - 1 and 4
   * - clkinvkapwr_2
     - 5
     - 5
     - 2
     - 2 and 3
   * - inputisolatch_1
     - 16
     - 22
     - 22
     - 1

nfet_01v8 carries one term (swx_vth) in its subcircuit's parameters and
pfet_01v8_hvt one (delvto) on its device line, so each applies to every bin.
special_nfet_01v8, of which the latch has three devices at w = 0.36 µm,
carries toxe, vth0 and voff in each of its two bins, and the latch's devices
lie in the bin from 0.36 µm to 0.39 µm.

3. Cross-check
==============

3.1 Check set
-------------

``guardsig crosscheck CONFIG`` runs Monte Carlo on the mismatch section with
the seeds of ``crosscheck.seed`` (2207 to 2256 for 50 samples), which lie
apart from those of a library of up to 200 samples and from those of the
sigma check. Each arc and output edge is checked at two points: the centre
of its sigma grid and, among the other eight, the point where the larger of
the early and late sensitivity sigma of its delay table is largest. At each
point the delay and the transition are compared, early and late, so an arc
gives 16 comparisons at a corner. Each sample deck runs only the windows of
those points and edges.

3.2 Classes and figures
-----------------------

A class is an arc kind (combinational, latch data to output, latch enable to
output), a quantity (delay, transition) and a corner. Its comparisons are
sorted by sensitivity sigma and cut into bands whose members lie within a
factor of two of the band's largest. Each band gets one absolute figure,
derived from the sensitivity side and the sample count before any Monte
Carlo sigma is compared with it:

  figure = z · s · sigma_max

* s = 1 / sqrt(N − 1) is the standard error of a one-sided sigma over the
  sigma at N samples. A sample sigma has 1 / sqrt(2 (N − 1)), and a one-sided
  sigma rests on about half of the samples, which raises it by sqrt(2). s is
  0.143 at 50 samples and 0.071 at 200.
* z is the two-sided normal quantile that holds the false-alarm rate of all M
  comparisons of the run together to 1 %, z = Φ⁻¹(1 − 0.01 / (2M)).
* sigma_max is the band's largest sensitivity sigma.

The curvature of the response is part of the sensitivity sigma itself
(section 1), so it is no term of the figure. What the second-order form
leaves out, the interactions of two variables and higher orders, is not
measured, and the ratio bound below holds a gross error of that kind.

A point fails when its Monte Carlo sigma differs from its sensitivity sigma
by more than the band's figure, when the ratio of the two lies outside 1/3 to
3, or when its sensitivity sigma is 0, because the ratio then decides
nothing. A band fails when its figure reaches its largest sensitivity sigma,
because a Monte Carlo sigma of zero would then pass there. The figure alone
lets a zero pass on a member near half the band's largest (0.60 of the
largest at M = 384), and the ratio catches it. At 50 samples, with a
one-sided error of 0.143, a ratio of 1/3 lies 4.7 standard errors from 1 and
a ratio of 3 lies 14 from it. A failing point is named by corner, cell, arc,
table (which gives the output edge and the quantity), side, slew and load,
and the command exits non-zero. CI runs the cross-check in ``make lib`` on
the sub-sample of configs/ci.toml.

The check has a known blind spot. A −1 run whose change is stored with its
sign flipped, or that repeats the +1 run, reads as curvature of about the
same size, and the second-order sigma then stays near the Monte Carlo one. At
typical, clkinvkapwr_2 A to Y cell_fall at 1.5 ns and 0.409 pF, the nfet
group's changes of +61.0 ps and −59.7 ps with the second sign flipped give
87.9 ps early and 146.5 ps late against 97.8 ps and 99.3 ps from Monte Carlo,
inside the figure of 83 ps and the ratio of three. The plan's first-order
form failed there with an early sigma of 0.
tests/test_crossfigure.py::test_flipped_minus_run_fails holds the case as a
listed miss. A comparison of the Monte Carlo mean with the nominal value plus
the predicted shift Σ n_g·q_g would catch it and is not built.

3.3 Runs
--------

The cross-check of the release run of commit addb023 (configs/baseline.toml,
every cell sampled, ``make release`` in a clean clone) made 384 comparisons at
the quantile 4.206. Every point passed. The worst difference came to 0.51 of
its class figure, and the ratios of Monte Carlo over sensitivity sigma lay
between 0.74 and 1.37. doc/crosscheck_table.rst gives every class figure of
that run, with its largest sigma, its sampling term, its largest
nonlinearity, its worst difference over the figure and its least and greatest
ratio.

The same run's sensitivity sigma set beside the library's own 200-sample
Monte Carlo sigma (seeds 1000 to 1199, not the cross-check's) gave ratios of
0.84 to 1.26 over all 1,728 one-sided values, with a median of 1.004 and 98 %
of them between 0.88 and 1.12. The largest ratios belong to the transitions
of clkinvkapwr_2 at cold_fast at the smallest load. doc/sensitivity_table.rst
lists both sigmas at the centre of every arc's sigma grid, and the figure
below plots every late sigma of the run.

.. image:: sensitivity_sigma.png
   :alt: Monte Carlo late sigma against sensitivity late sigma of every entry of the release run, log-log, with the lines y = x, y = 3x and y = x/3

The CI run of addb023 on the sub-sample of configs/ci.toml made 144
comparisons in 51 bands at the quantile 3.978, and every point passed. The
worst difference came to 0.51 of its figure and the ratios lay between 0.82
and 1.37. The command prints one line per band with its member count,
largest sigma, largest nonlinearity, figure, worst difference over the
figure, least and greatest ratio and verdict, and writes every comparison to
build/lvf/guardsig_CORNER.crosscheck.json.

The Monte Carlo sigma lies near 1.15 times the sensitivity sigma on many
points of the CI run, from the same 50 samples. The library's 200 samples
show no such bias (median ratio 1.004), so it is read as the draw of those
50 seeds, and it was not studied further.

3.4 Mismatch switch left off
----------------------------

tests/faults/mismatch_off.patch, a deliberate test bug, makes the cross-check
include the nominal section in place of the mismatch section. signoff's
``mismatch_off`` fault entry applies it to a copy of the project with its
build folder and runs ``guardsig crosscheck configs/ci.toml --corner typical
--cells sky130_fd_sc_hd__lpflow_clkinvkapwr_2``, which must fail naming
clkinvkapwr_2 A->Y. Every sample then gives the same value, and every point's
Monte Carlo sigma is zero. The sensitivity sigma is unchanged by the patch,
because it uses the nominal section and its own variables. The case of a
zero on the smallest member of a band alone, which the figure lets pass and
the ratio catches, is held by
tests/test_crossfigure.py::test_zero_montecarlo_at_a_small_member_fails_only_by_the_ratio.

4. Hand calculation
===================

One sensitivity is compared with a hand calculation in
tests/test_sensitivity_hand.py. At typical, clkinvkapwr_2 A to Y, slew
0.282311 ns and load 0.0094929 pF, the variable z_x3_swx_vth stands for the
two nfets X3 and X4. Worked from the model text, its one-sigma threshold
shift is sw_mm_vth0_sky130_fd_pr__nfet_01v8 (3.356 mV·µm) times mismatch_factor (1)
over sqrt(0.15 µm · 0.42 µm), times the nfet's delvto factor
(0.008·8/l + 0.992)(0.035·7/w + 0.965)(0.001·56/(w·l) + 0.999) = 4.147, which
gives 55.45 mV. The separately written deck tests/cases/sensitivity_hand.sp
holds the cell's five kit transistors flattened on the kit's own models and
moves X3's threshold with a voltage source in series with its gate. The
changes of cell_fall below were printed by that test at commit 34b7815, on
the nominal decks' step of 0.02.

.. list-table::
   :header-rows: 1

   * - run
     - bench (ps)
     - hand deck (ps)
     - bench / hand
   * - variable at 0
     - 105.080
     - 105.083
     -
   * - +1 (threshold up)
     - +7.516
     - +6.861
     - 1.096
   * - −1 (threshold down)
     - −7.887
     - −7.151
     - 1.103

The test requires each change within 25 % of the hand value with the same
sign, which a factor of 2 or an exchange of early and late misses. The gate
source is not an exact stand-in for delvto in BSIM4, and the 10 % between the
two was not studied further.

5. Cost
=======

The sensitivity stage of a corner of the CI sub-sample simulates 1,710
edges, of which the latch's 22 variables take 1,620, and the cross-check 600
edges a corner. In the CI run of addb023 they took 299 s and 96 s of ngspice
CPU over the three corners. doc/cost.rst, section 6, gives the stage lines
and the two-core estimate.
