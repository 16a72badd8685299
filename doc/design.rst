.. --------------------------------------------------------------------------
.. design.rst   data flow, stages, commands and rules of the bench
.. --------------------------------------------------------------------------

===============
guardsig design
===============

1. Design
=========

guardsig characterises a fixed sample of sky130_fd_sc_hd lpflow cells with
ngspice at each corner of a bench configuration, and writes one Liberty
library per corner with nominal tables and, beside them, early and late
ocv_sigma tables from Monte Carlo runs. A sensitivity method computes the
same sigmas from one simulation per mismatch variable and sign, and a
cross-check holds the two methods to each other. The latch of the sample also gets
setup, hold and minimum pulse width tables by bisection. Every number in a
written library comes from the bench's own runs of the kit's SPICE netlist
and device models.
The kit's Liberty supplies the header conventions and the cell structure, and
its LEF supplies the cell area. The kit's files are read where they lie, and
none of them is copied into the repository.

Data flows in one direction, as shown below. A configuration names the kit
files, the simulator options, the corners, the grid settings and the Monte
Carlo settings. Deck templates are rendered for each cell, arc, corner and
sample. The runner executes the decks on a pool of ngspice workers and caches
each result under the hash of its deck. The measured values are read from the
ngspice output, Monte Carlo samples are reduced to a mean and three sigmas,
and the Liberty writer emits one library per corner. The readback, the diff
and the figures check read the written data back and compare it with its
source, with another configuration or with a second simulation.

.. code-block:: text

   configs/NAME.toml + grids/NAME.toml + kit files
        |
   deck templates (guardsig/spice/templates/*.sp)
        |
   runner: worker pool, build/run/workerN, cache build/cache
        |
   measures -> statistics -> Liberty writer -> build/lib/guardsig_CORNER.lib
                                               build/lvf/guardsig_CORNER.json
            -> sensitivity sigma            -> build/lvf/guardsig_CORNER.sensitivity.json
        |
   readback, cross-check, sigma check, diff, figures

Parts of the mission that are not built yet, and arcs that are left out of a
library, stand as rows of signoff/pending (section 7).

2. Inputs
=========

2.1 Kit files
-------------

The kit files are named by the configuration and listed in the table below.
A file that cannot be opened stops the run with its path in the message.

.. list-table::
   :header-rows: 1
   :widths: 16 48 36

   * - key
     - file under $PDK_ROOT/sky130A
     - use
   * - kit.liberty
     - libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
     - header conventions and cell structure
   * - kit.shipped
     - libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__*.lib
     - span of the shipped corners (section 2.3)
   * - kit.netlist
     - libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
     - cell subcircuits, the netlist that signoff simulates too
   * - kit.models
     - libs.tech/combined/sky130.lib.spice
     - nominal and mismatch model sections
   * - kit.lef
     - libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef
     - cell area from the macro's SIZE

The header attributes are read from the kit's Liberty and written back
unchanged. They are the units, the input, output and slew thresholds,
slew_derate_from_library, the variables of the delay and constraint
templates, driver_model and normalized_driver_waveform, the voltage_map
names, default_max_transition, delay_model and default_arc_mode. A header
that lacks one of them stops the run. A measured transition is the time
between the slew thresholds divided by slew_derate_from_library. The input
edge is a straight ramp whose 0 % to 100 % time is that of the kit's
normalized driver waveform at the index slew.

The non-numeric structure of each cell is carried from the kit's Liberty.
This covers pins and their directions, the string attributes of cells and
pins (function, the isolation-cell attributes, related power and ground pins),
related_pin, timing_sense, timing_type, when and sdf_cond of each timing
group, related_output_pin and violation_delay_degrade_pct of the constraint
groups, the leakage when states, the pg_pin groups including the KAPWR
backup_power pin, and the latch group.

The decks load only the subcircuits that their cell instantiates. For each
model section and cell the bench writes a subset of the combined library
under build/models that holds the section's parameters and the cell's device
subcircuits, and it writes a copy of each cell's subcircuit under
build/cells. Cells with the same devices share one subset file. A deck's
text and cache key therefore do not depend on which other cells the
configuration lists. Before this rule the subset held the devices of every
configured cell, and a configuration of inputiso1p_1 and clkinvkapwr_2 alone
found three entries of the record stale although nothing else differed.

Every deck runs in the kit's own simulator mode, which the kit's ngspice
initialisation file sets (``set ngbehavior=hsa`` and ``set ng_nomodcheck``).
The runner writes the mode of the configuration (simulator.behavior and
simulator.model_check) to .spiceinit beside each deck, with ``set
num_threads=1``, and each rendered deck names those lines in a comment under
its title, so a deck copied out of build/run can be run alone. The mode
matters. The output pfet of inputiso1p_1 (pfet_01v8_hvt, W = 1.0 µm) lies
on a bin boundary, and without the HSPICE flag ngspice selects the narrower
bin. The fresh-deck check of section 3.9 was run on inputiso1p_1 SLEEP to
X at cold_fast against the committed library, with configs/ci.toml's
behavior replaced in turn, from the working tree committed as fa3544d.
``hs`` and ``hsa`` gave cell_rise 0.07513534 ns against the written
0.07513564 ns, and ngspice's own mode, ``s3``, ``lt`` and ``ps`` all gave
0.07568346 ns, the narrower bin. The other values were not run.

2.2 Configuration
-----------------

A configuration is one TOML file under configs/. The baseline is
configs/baseline.toml. A changed configuration names its base
(``base = "baseline.toml"``, relative to its own folder) and holds only what
it changes. It is merged into the base key by key down to the leaves, so
``options = {reltol = 1e-3}`` keeps the base's ``method = "gear"``. A corner
is merged into the base's corner of the same name, and every other array
(cells.names, grid.slew_ns, left_out) replaces the base's whole. A base may
name a base of its own. A missing or garbled base, a cycle of bases, a corner
name that the base lacks, an unknown key, a missing key or a value of the
wrong type is an error naming the file and the key. Only ``left_out`` and
``montecarlo.cells`` may be omitted from the resolved settings, and nothing
else is defaulted. The
configuration hash written into the libraries and into
build/characterize.json is taken over the resolved settings, so a base with
its changes and a complete copy of the same settings share it. The keys and
the baseline's values are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 34 40

   * - key
     - baseline
     - meaning
   * - jobs
     - 0
     - ngspice workers, 0 for one per core that the process may use
   * - simulator.options
     - reltol = 1e-4, method = "gear"
     - written into the ``.options`` line of every deck
   * - simulator.behavior
     - "hsa"
     - ngspice compatibility mode written to .spiceinit, one of none, hs,
       hsa, ps, psa, lt, lta, ltps, ltpsa, ki, kia, spe and s3 (none writes
       no ngbehavior line)
   * - simulator.model_check
     - false
     - false writes ``set ng_nomodcheck`` to .spiceinit, as the kit does
   * - cells.names
     - inputiso1p_1, isobufsrc_8, clkbufkapwr_4, clkinvkapwr_2
     - cells characterised, by full name
   * - corner[]
     - section 2.3
     - PVT points with their model sections
   * - montecarlo.samples
     - 50
     - samples per library, 50 to 200 (200 for a release library)
   * - montecarlo.seed
     - 1000
     - seed of sample 0, sample k runs with seed + k
   * - montecarlo.cells
     - absent, so every cell (configs/ci.toml: clkinvkapwr_2)
     - cells whose kept arcs get Monte Carlo samples and ocv_sigma tables
   * - crosscheck.samples, crosscheck.seed
     - 50, 2207
     - Monte Carlo samples and first seed of the cross-check
       (doc/sensitivity.rst), apart from the seeds of a library of up to 200
       samples and of montecarlo.check
   * - sensitivity.step_fraction
     - 0.04
     - largest time step of the sensitivity decks over the expected output
       transition (doc/sensitivity.rst)
   * - montecarlo.check
     - typical, clkinvkapwr_2, A->Y, cell_rise, 200 samples from seed 500000
     - entry simulated again with fresh seeds (doc/lvf.rst), a cell of
       montecarlo.cells
   * - windows.margin
     - 0.05
     - share of full swing, delay and transition added to a window sized
       from an estimate, 0 to 1 (section 3.3)
   * - windows.coarse_every
     - 3
     - the coarse pass of the recorded points takes every so many points of
       each axis and the last, 1 or more (section 3.2)
   * - grid.slew_ns
     - 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5
     - starting slew index (ns)
   * - grid.load_min_pf
     - 0.0005
     - first load of every index (pF)
   * - grid.load_search_pf
     - twelve loads from 0.0005 to 2.0
     - loads of the load search (pF)
   * - grid.start_loads
     - 7
     - loads of the starting index
   * - grid.max_points
     - 15
     - largest number of points on an axis
   * - grid.split_pct, grid.split_ps
     - 2.5, 1.0
     - midpoint error past which an interval is split
   * - grid.final_pct, grid.final_ps
     - 4.0, 1.6
     - midpoint error past which an arc is left out
   * - grid.step_fraction
     - 0.02
     - largest time step over the expected output transition
   * - left_out[]
     - none
     - arcs that signoff finds beyond the bound, each with its table, its
       error in ps and the run that measured it

2.3 Corners
-----------

Corners are data. A corner is declared with its process, its nominal and
mismatch model sections, its supply and its temperature, and its name is a
label that is never parsed (Tcl Module 26, Chapter 26.3: Corners, sections 2
and 4). The baseline's corners are listed below.

.. list-table::
   :header-rows: 1

   * - name
     - process
     - nominal
     - mismatch
     - vdd (V)
     - temp (°C)
     - outside the shipped span
   * - cold_fast
     - ff
     - ff
     - ff_mm
     - 1.98
     - −40
     - supply, above 1.95 V
   * - typical
     - tt
     - tt
     - tt_mm
     - 1.80
     - 25
     - no
   * - hot_slow
     - ss
     - ss
     - ss_mm
     - 1.62
     - 150
     - temperature, above 100 °C

The kit's model files state no temperature or supply range. The shipped span
is therefore taken from the operating_conditions groups of every Liberty file
that kit.shipped matches, which gives −40 °C to 100 °C and 1.28 V to 1.95 V
for sky130_fd_sc_hd. A library built at a corner outside the span names the
quantity and the bound in its banner and on every table, and the diff prints
the same flag on every row of that corner.

Every supply pin of a cell (pg_type primary_power, backup_power or nwell) is
driven at the corner's vdd, and every ground pin (primary_ground or pwell) at
0 V. The voltage_map and operating_conditions of a written library carry the
corner's values.

3. Stages
=========

3.1 Nominal tables
------------------

Each arc of a cell is simulated with its side inputs held at the state that
sensitises it, found from the output's function. An arc with more than one
such state is refused with an error that names it.

The load axis of an arc is found first. A load search at the largest slew
runs over grid.load_search_pf, and the axis ends at 0.97 of the load at which
the worst transition of the output reaches default_max_transition, because
the coarse windows of the search can overstate that load a little. The
starting index has the slews of grid.slew_ns and grid.start_loads loads spaced
geometrically from grid.load_min_pf to that end.

The index is then refined. Each round simulates the midpoint of every
interval on both axes and the centre of every cell of the grid, and compares
each with the bilinear interpolation of the table, made with the same choice
of interval as OpenSTA. An interval whose error exceeds grid.split_pct or
grid.split_ps, whichever is larger, is split at its midpoint. Flagged
intervals are ranked by margin (the error over the allowed error), never by
relative error, because the relative error near the zero crossing of a delay
is unbounded while its absolute error is a fraction of a picosecond. An axis
gains points up to grid.max_points, and an interval still flagged beyond that
is reported as a miss.

After the last split the final pass judges every midpoint of the final index
against grid.final_pct or grid.final_ps, 80 % of the specification's bound
between points (5 % or 2 ps). The margin is kept because signoff simulates
its own point between grid points with its own deck. Where a midpoint is past
it, the intervals past it are split further on that bound alone, ranked by
margin, up to 21 points on an axis (``grid.EXTENDED_POINTS``, which enters the
record hash). An arc with a midpoint still past it is left out of that
corner's library (section 6). The extension was added for isobufsrc_8 SLEEP
to X at cold_fast, which kept a cell_fall midpoint 1.61 ps off with fifteen
points on both axes against 1.60 ps. With the extension its index has 16
slews and 16 loads, and its worst final midpoint lies at 0.80 of the final
bound (grids/baseline.toml as written by ``make grid`` at the commit that
added the extension).

The max_capacitance of an output pin is the last load of its index before any
of its transition tables passes default_max_transition.

3.2 Indices of record
---------------------

Refinement costs several times the final table, so the indices are built once
by ``guardsig grid`` and committed in grids/NAME.toml, a generated file whose
first line names the command that wrote it. Each entry holds the corner,
cell and arc, the slew and load indices, the max_capacitance, the worst final
midpoint with its margin, and the hash of the inputs that shaped the index.
The ngspice version line and the count of entries are fields of the file, so
a file cut between two entries, which still parses, is an error. A
configuration without a record of its own uses its base's record, and the
log says so.

``guardsig characterize`` simulates only the recorded points of an entry whose
hash and ngspice version match the running configuration. A coarse pass over
a sparse subset of each index (every windows.coarse_every-th point from the
first, and the last, on both axes) is interpolated bilinearly to every
recorded point, and the recorded points are then simulated in windows sized
from those estimates, with the margin and the retry of section 3.3. A coarse
pass over every recorded point held half of the nominal stage's edges and
about a quarter of its ngspice CPU (doc/cost.rst, section 2).
An entry whose hash or version differs is stale. Without
``--record-fresh`` it is refined again as ``guardsig grid`` would, the log
names it with the reason and the edges it cost, and the run goes on. An arc
without an entry is refined the same way. ``make lib`` runs characterize with
``--record-fresh``, which renders and hashes the starting decks of every
corner before any simulation and stops when an entry is stale, listing every
stale entry with its reason and naming ``make grid``. Refining in CI would
cost about 15,600 edges more than the recorded points for four cells, about
54 minutes of CI scaled to the slowest machine. Refinement therefore runs in
``make grid`` and the release only, and ``make grid`` writes the new record
to be committed. The diff and the sigma check never refine, so an entry that
they need and the record lacks is an error naming the corner, the cell and
the arc.

The record hash is the SHA-256 of a method string, the grid settings (with
default_max_transition and the points per deck), the window settings
(windows.margin and windows.coarse_every), the step and count constants of
the windows (the input's lead-in, the finest step, the coarse step count,
the time-point factor and margin, and the settling time of the latch's
enable sequence), the SHA-256 of the two templates that render the recorded
decks (arc.sp and window.sp), and the canonical text and initialisation file
of the arc's load-search decks. The decks name the simulator mode in their
text and carry it in their initialisation file, so a change of mode makes
every entry stale. A template that renders no recorded deck (sample.sp,
sensitivity.sp, constraint.sp and the others) does not enter the hash, so a
change to the Monte Carlo deck leaves the record fresh. In the canonical
text each include path is replaced by the SHA-256 of the file's content, so
the location of the kit and of the build folder does not enter the hash.
Each deck includes its own cell's model subset (section 2.1), so a
configuration that lists fewer cells finds the same hashes. When the hash
took this form, the record was rebuilt whole by ``guardsig grid
configs/baseline.toml`` from the working tree committed as fa3544d
(24,360 edges, 1,482 s of ngspice CPU on five workers), and every index,
max_capacitance and worst midpoint came out exactly as before, only the
hashes changed. ``--cell`` and ``--corner`` refine a part and
keep the other entries. The grid build runs the refinement alone, without
pin capacitance, leakage or constraints.

The latch's constraint tables are recorded as ``[[constraint]]`` entries of
the same file, one per corner, cell, timing group and table, under a count
``constraints`` in its header. Each entry holds the table's index, the
values found on it when it was refined (its seeds, in ns), the worst
midpoint or cell centre and the hash of its starting decks, the full
searches of the table at the kit's three slews together with the
constraint method string, grid.final_pct, grid.final_ps and
``grid.EXTENDED_POINTS``. A stale entry is refined again in characterize
and listed by ``--record-fresh`` as a delay entry is (section 3.7).

3.3 Windows and time steps
--------------------------

Each transient window holds one output edge, and a deck holds the windows of
up to twelve points. A deck loads the models once, changes the load with
``alter`` and the input ramp with ``alter`` of its pwl, and uses no
``reset``. The window of each point is set from an estimate of its delay and
output transition, because ngspice interpolates the measure crossings between
time points. The estimate comes from the sparse coarse pass, from the
measured points around a midpoint, or, for a Monte Carlo window, from the
nominal result at the same point. The window values are listed in the table
below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - window
     - value
   * - start of the input ramp
     - 20 ps
   * - end without an estimate
     - 20 ps + full swing + 1 ns + 60 ns/pF × load, in 400 steps
   * - end with an estimate
     - four expected output transitions plus 20 ps after the expected output
       crossing, plus windows.margin (0.05) × (full swing + \|delay\| +
       transition)
   * - end of a retry
     - the end above, plus the full swing, four expected transitions and 20 ps
   * - largest time step
     - grid.step_fraction × the expected transition, at least 0.05 ps and at
       most a 400th of the window without its margin
   * - count N of ``stop after N``
     - 3 × the window over the step, rounded up, plus 500

A window sized from an estimate may end before its output edge, because a
threshold shift moves a sample's crossing by the shift over the slew rate,
and an interpolated estimate can be off. Its delay and transition measures
are therefore allowed to be missing, and a window that misses them is run
once more in a second deck that holds only the missed windows, with the same
circuit, seed and step and a longer end. ngspice draws the mismatch of every
device when the deck is parsed, in instance order, so the second deck
reproduces the sample, and up to the end of the first window it takes the
same time points. A window that misses again fails the stage, naming its deck
(which carries the sample's seed) and point. Every stage line gives its count
of retried windows.

The margin was chosen from the 50 samples of each delay entry of the CI run
of commit 3af262f, in which every sample window still ran through the input
ramp, taking the far slew threshold as 0.6 sampled transitions after the
sampled crossing. With a margin of 0.03, one of 15,900 sample windows would
have ended too early, and with 0.04 or more none. The retry, not the margin,
is what keeps a result, so a larger sample count needs no other margin.

3.4 Monte Carlo
---------------

Each kept arc of a sampled cell is simulated on a 3×3 sigma grid, the
smallest, middle and largest slew and load of its recorded index, with the
kit's mismatch section through the same model subset. One deck holds every
kept arc of a cell for one sample. The sampled cells are montecarlo.cells,
every cell of the configuration when the key is absent. configs/ci.toml, which
CI characterises, samples clkinvkapwr_2 and inputisolatch_1, and its other
cells carry nominal tables, pin capacitance and leakage without ocv_sigma
tables. The latch's sample decks run the enable sequence of section 3.7 in
every SLEEP_B to Q window. The
release libraries (``make release``) sample every cell of configs/baseline.toml
with 200 samples. The statistics, the checks of the sigma tables and their
figures are given in doc/lvf.rst.

3.5 Sensitivity sigma and cross-check
-------------------------------------

The same arcs of the sampled cells get a sensitivity sigma on the same 3×3
sigma grid at every corner, from the nominal section and a copy of each
cell's subcircuit that carries one parameter per device and live mismatch
term of the kit's models. One deck per cell holds the run with every
variable at 0, and one deck per variable its runs at +1 and −1, set with
``alterparam`` and ``reset``. The results are written to
build/lvf/guardsig_CORNER.sensitivity.json. ``guardsig crosscheck``, run by
``make lib``, simulates Monte Carlo samples at the crosscheck seeds on two
points of every arc and output edge and holds each point to its class figure
and to a ratio of three. doc/sensitivity.rst gives the method, the
derivation of the figures and the runs.

3.6 Pin capacitance and leakage
-------------------------------

The capacitance of each input pin is the charge drawn from its source over
one rising and one falling swing at a slew of 0.122474 ns, divided by vdd,
with the other inputs at a state in which the pin switches the output and
every output loaded with grid.load_min_pf. Leakage is the static power drawn
from the powered supply pins at each when state of the kit. Each state is
solved at gmin 1e-18 S and again at 1e-19 S, and a state that moves by more
than 1 % fails, because at ngspice's default gmin of 1e-12 S the shunts carry
more current than the cell leaks. cell_leakage_power is the mean over the
states.

3.7 Latch
---------

lpflow_inputisolatch_1 is a transparent-high latch (latch group IQ, IQ_N with
data_in D and enable SLEEP_B, Q = IQ). Its arcs and constraints are those that
the kit's Liberty declares, measured as listed below. The data and enable pins
are taken from the latch group, never from the cell's name.

.. list-table::
   :header-rows: 1
   :widths: 10 16 24 50

   * - pin
     - related pin
     - group
     - measured as
   * - Q
     - D
     - combinational, positive_unate
     - a D edge with SLEEP_B held high, on the indices of record
   * - Q
     - SLEEP_B
     - rising_edge, non_unate
     - the opening SLEEP_B edge after the enable sequence, Q rising with D
       = 1 (cell_rise) and falling with D = 0 (cell_fall), on the indices
       of record
   * - D
     - SLEEP_B
     - setup_falling, hold_falling
     - a bisection of the D edge's offset from the closing SLEEP_B edge,
       SLEEP_B slew by D slew, on the indices of record
   * - SLEEP_B
     - SLEEP_B
     - min_pulse_width
     - a bisection of the width of a high SLEEP_B pulse by SLEEP_B slew, on
       the indices of record

At the start of a transient with SLEEP_B low the latch's DC state follows D,
so an enable edge with D held still never moves Q. Every window of the
SLEEP_B to Q arc therefore runs the enable sequence: the latch is open at
t = 0 with D at the level opposite to the one Q ends at, SLEEP_B falls at
20 ps over the full swing of the smallest slew, D moves 0.2 ns later over
the same swing, and the measured SLEEP_B edge starts 0.2 ns after that. The
window's measures trigger on the first rising SLEEP_B crossing and the first
Q crossing in the new direction, and its end and step are sized as for any
other window from the start of the measured edge. In a one-off deck of this
sequence run before commit 85562a5, at hot_slow, 0.01 ns and 0.5 fF with
settling times of 0.05 to 1 ns, the delay moved by 0.3 ps between 0.2 and
0.5 ns of settling. A test reads
Q and D 1 ps before the measured edge at every corner and requires Q at the
old level and D at the new one. The Monte Carlo decks carry the same
sequence, so both Q arcs get their four ocv_sigma tables, early and late.

Setup and hold are signed offsets between the 50 % points of the D edge and
of the closing SLEEP_B edge, setup as t(SLEEP_B) − t(D) and hold as
t(D) − t(SLEEP_B), and either may be negative. Each probe starts from DC with
the latch open and D at the old level. A setup probe passes when Q crosses
50 % toward the new level no later than (1 + violation_delay_degrade_pct /
100) times the delay of a D edge 4 ns before the closing edge, and lies
within 10 % of the swing of the new rail at the end of the window. A hold
probe passes when Q stays within 10 % of the swing of the old level over the
whole window. violation_delay_degrade_pct is read from the kit's group (10).
Each search runs inside one ngspice deck as a loop: both ends of the bracket
−4 ns to +4 ns are simulated first and must disagree (an entry whose ends
agree fails, naming cell, corner, group, edge and slews), then thirteen
halvings close the bracket to 0.98 ps, and the passing end is written. The
largest time step of a probe is 2.5 ps. No measure inside the loop can fail,
because a failed measure prints an error that fails the run: the criteria
read Q at fixed times and its extreme over the window.

The pulse is built from two ramps of the index slew, its width taken between
their 50 % points. A pulse narrower than the full swing is a clipped triangle
that never reaches the rail, so its slew is not its index. The latch is
opened with D at the old level, closed by a fast edge, D is moved by a fast
edge, and 0.5 ns later the pulse is applied. A pulse passes when Q crosses
50 % toward D no later than (1 + violation_delay_degrade_pct / 100) times
the delay of a 4 ns pulse and keeps the new level. The electrical minimum is
bisected from the triangle that peaks at 10 % of the supply (−0.8 times the
full swing) to 4 ns, because at cold_fast a 1.5 ns pulse of zero width
already moved Q when the stage of 85562a5 was written with a bracket from
0 ns, so both of its ends passed. It is searched with D rising and with D falling, and the
wider of the two is kept. The written value is the larger of that minimum
and the full swing (2.5 ns at 1.5 ns).

Every written value is run again in a second deck of the same template at
the value, where it must pass, and two resolutions outside it on the same
edge, where it must fail. A seeded setup or hold value was found by a full
bisection when the record was written, so its seeded deck is its second
deck and runs the probe two resolutions outside beside the two of its
bracket. Pulse widths and values searched over the full bracket are run
again in a deck of checks of their own, one deck a table. A pulse written at its floor fails outside
because it no longer reaches the rail, and the message names which part
failed. signoff simulates one grid point of each constraint, so this re-run
is the project's own bound on every entry and corner.

Each constraint table starts on the kit's slews, 0.01, 0.5 and 1.5 ns on
both axes, and is refined as a delay table is (section 3.1). Every interval
midpoint and cell centre is searched and compared with the table's
bilinear value, and intervals past the final bound (grid.final_pct or
grid.final_ps, 80 % of the specification's 5 % or 2 ps) are split, ranked
by margin, up to ``grid.EXTENDED_POINTS`` on an axis. There is no first
pass at grid.split_pct or grid.split_ps, because 1 ps is about the search's
resolution of 0.98 ps, and a trial of it at hot_slow went on splitting after
890 searches. A pulse table is
judged at the midpoints of its one axis on its written value, the wider of
the two data senses and at least the full swing. The kit's three slews
cannot follow the D rise tables, which run from about −270 ps to +360 ps at
hot_slow and bend most at small SLEEP_B slews, so those tables need the most
points. The indices below were written by ``guardsig grid`` at 73df946.

.. list-table::
   :header-rows: 1

   * - table
     - cold_fast
     - typical
     - hot_slow
   * - setup_falling rise_constraint
     - 9 × 14
     - 9 × 9
     - 11 × 11
   * - setup_falling fall_constraint
     - 8 × 5
     - 7 × 4
     - 4 × 4
   * - hold_falling rise_constraint
     - 8 × 14
     - 9 × 9
     - 11 × 10
   * - hold_falling fall_constraint
     - 7 × 5
     - 7 × 7
     - 5 × 4
   * - min_pulse_width rise_constraint
     - 9
     - 7
     - 7

Refinement costs several times the final tables, so it runs in ``guardsig
grid`` and the entries are recorded with the values found on them (section
3.2). characterize searches each recorded point in a bracket one resolution
wide, on the lattice of the full −4 to +4 ns bracket (for a pulse, of its
own full bracket), whose passing end is the recorded value. Where the pass
and fail boundary has not moved, the two probes find the value that the
full bisection finds. An entry whose bracket ends agree is searched again
over the full bracket, so a recorded value places a bracket and never
becomes a written one. The entries of one table run in one deck, and the
setup entries of one D slew share one reference delay, because the
reference D edge lies 4 ns before the closing edge and Q has crossed
before that edge starts. At hot_slow, 952 entries seeded with the values
of their full searches, run through the seeded search of 1bd9b5e, came to
the same lattice points and none was searched again. tests/test_latch_seeded.py
holds five such entries at typical.

The diff writes configuration B's library with the latch's constraint
groups searched on the kit's three slews and never refined, because it
does not compare them.

A search, seeded or full, or a check whose deck ngspice fails runs once
more at half the step. At cold_fast the pulse search at 0.0482812 ns failed
with ngspice's "Timestep too small" at its window end on a probe after
earlier ones of the same deck. The same deck ran at 1.25 and 2.4 ps and
closed on the same bracket.

The probes' largest step of 2.5 ps was checked against 1.25 ps at all 42
entries of each corner by tests/cases/latch_step_sweep.py, which wrote
tests/cases/latch_step_sweep.json. It ran on the search code committed in
e8835ad, before that commit was moved onto the package's folders. No entry
moved by more than one resolution (0.98 ps). One resolution was the move of
1 of 18 setup and 4 of 18 hold entries at cold_fast, 3 and 4 at typical and
4 and 2 at hot_slow, and of no written pulse width. For each kind and corner
the entry that moved most is searched at both steps in the tests, and a move
past one resolution fails.

Leakage is written for the kit's six when states, which name Q. Each state is
set by a transient: the latch is opened with D at the state's Q level,
closed where the state has SLEEP_B low, D is moved to the state's level, and
the supply power is taken at the end of a flat tail of 0.2 s. The deck fails
a state whose power moves by more than 1 % over the second half of the tail,
whose internal nodes move by more than 1 mV there, or whose value moves by
more than 1 % at gmin 1e-19 S, and the read-out fails a state whose Q is not
within 10 % of the swing of the when's level. A plain operating point with D
high and SLEEP_B low converged at cold_fast to a metastable point (Q = 0.75
V, 96.6 µW, in tests/test_figures.py::test_latch_state_off_its_level_is_an_error
at 85562a5, the op deck without its .nodeset), which is why the state is set
by a sequence. D's capacitance is
taken with SLEEP_B high, SLEEP_B's with D low.

SLEEP_B's windows start with SLEEP_B high, so the operating point is the
open latch and Q follows D low. Before the rising edge the latch is closed by
an edge of the same swing and left alone for 1 ns, rather than started from
an operating point of the closed latch, which may settle in either state.
Each window measures Q where the edge starts, and the read-out fails an edge
whose Q is not within 10 % of the swing of 0 V. The second simulation's
SLEEP_B decks do the same, the pin resting one 5 ns window through its
resistor after the closing step. In a run of the capacitance stage at the
corners of configs/ci.toml on the tree committed as a77e7c5, Q started within
2.2 µV of 0 V, and SLEEP_B's rise
capacitance moved by at most 0.002 % from the plain operating point (hot_slow,
1.2205000 to 1.2205247 fF); the fall and D figures did not move.

3.8 Liberty writer
------------------

One library is written per corner, build/lib/guardsig_CORNER.lib, with the
header of section 2.1 and the corner's operating conditions. Each timing
group holds cell_rise, cell_fall, rise_transition and fall_transition, and
beside each the matching ocv_sigma table twice, with sigma_type early and
late. Nominal tables use the templates del_1_R_C and sigma tables sigma_R_C
(R slews by C loads). Values are printed to seven significant digits. The
configuration hash, the first 16 hexadecimal digits of the SHA-256 of the
configuration file, is written once in the library's banner and once per
cell, and the range flag of section 2.3 stands on every table. An arc that is
left out is named in a comment of its output pin with the reason.

Constraint groups are written on the input pin that the kit puts them on,
with the kit's related_pin, timing_type, related_output_pin and
violation_delay_degrade_pct. Setup and hold hold rise_constraint and
fall_constraint (the D edge), each on its own index and on a template
constraint_R_C of its shape, whose variables are related_pin_transition and
constrained_pin_transition as in the kit's constraint templates.
min_pulse_width holds rise_constraint on the 1-D template constraint_N. The writer refuses a cell whose measured constraint
groups differ from the kit's, a non-finite value, and a pulse width that is
not positive. Negative setup and hold values are written as they are.

3.9 Checks on written data
--------------------------

The written data is read back and compared as listed below. The readback, the
sigma check and the diff are described with their bounds in doc/lvf.rst and
doc/diff.rst.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - check
     - compares
     - fails when
   * - readback
     - every sigma entry of a written library with its statistic
     - an entry differs beyond its printed precision
   * - sigma check
     - the sigma of the montecarlo.check entry with 200 fresh-seed samples
     - the difference exceeds four standard errors
   * - cross-check
     - Monte Carlo early and late sigma at the crosscheck seeds with the
       sensitivity sigma, at the centre of each sigma grid and at the point
       of largest sensitivity sigma, per arc and output edge
     - a point past its class figure or outside a ratio of 1/3 to 3, or a
       class whose figure would pass a Monte Carlo sigma of zero
   * - pin capacitance
     - each written rise and fall capacitance with a second deck that steps
       the pin through 10 kΩ and takes C from the first-moment time constant
     - a factor of 2, or rise and fall exchanged where the two differ by more
       than 0.4 %
   * - leakage
     - each written state with an operating point swept from gmin 1e-12 S to
       1e-21 S, taken where it moves by less than 1 % a decade lower; a latch
       state is selected by .nodeset on the two storage nodes, traced in the
       netlist from the inverter that drives Q
     - a factor of 2, two states in the other order where they differ by
       more than 3 %, or a latch's Q off the when's level by more than 10 %
       of the supply at any gmin
   * - fresh-deck reproduction
     - the centre point of every written arc at every corner (index_1 and
       index_2 at position n // 2), rendered alone in a single-point deck with
       windows sized from the written values and run in build/fresh, emptied
       first, so that no deck comes from a cache
     - any of the four tables off the written value by more than 0.1 % or
       0.1 ps, whichever is larger, or a deck that fails
   * - diff
     - configuration B on A's indices with A, entry by entry
     - ``--check`` only, when an entry moved

A rise and fall capacitance closer than 0.4 %, or two leakage states closer
than 3 %, cannot be ordered by the second simulation, and the row is printed
as PASS* with that note.

The fresh-deck reproduction shows that a deck rendered and run alone gives
the value in the table, so no input of a value is left outside its deck and
the files it names. An arc that the library leaves out is listed and not
run, and a library arc without a kit arc, a kit arc missing from the
library, or a library of another corner or units fails. In the CI run of
d2e629f the 24 decks passed with the largest error at 0.10 of its bound
(hot_slow inputisolatch_1 SLEEP_B to Q fall_transition, −0.012 ps). On
the committed library of cold_fast, the same check with
``behavior = "none"`` failed on inputiso1p_1 SLEEP to X and A to X,
cell_rise +0.55 ps and rise_transition +0.94 ps, against a bound of
0.1 ps (tests/test_freshdeck.py::test_mode_without_hsa_fails_on_sleep_to_x).

3.10 Files
----------

The files that each stage reads and writes are listed below. Every stage that
simulates also uses build/run/workerN, build/models, build/cells and the
cache under build/cache. grids/NAME.toml, each written library and
doc/lvf_table.rst name the command that wrote them on their first lines, and
``guardsig lvf-report`` and ``guardsig bench`` also record the commit of the
package.

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - stage
     - reads
     - writes
   * - grid
     - configs/NAME.toml, kit files
     - grids/NAME.toml
   * - characterize
     - configs/NAME.toml, grids/NAME.toml, kit files, signoff/pending
       (``--pending``)
     - build/lib/guardsig_CORNER.lib, build/lvf/guardsig_CORNER.json (mean and
       sigmas), build/lvf/guardsig_CORNER.samples.json (samples),
       build/lvf/guardsig_CORNER.sensitivity.json (sensitivity sigma, the
       change of every variable, and the variables of each cell),
       build/characterize.json (per corner: status, configuration hash,
       edges and CPU per stage, stale entries, arcs left out)
   * - readback
     - build/lib/guardsig_CORNER.lib, build/lvf/guardsig_CORNER.json
     - nothing
   * - sigmacheck
     - configs/NAME.toml, grids/NAME.toml, build/characterize.json,
       build/lvf/guardsig_CORNER.json
     - nothing
   * - crosscheck
     - configs/NAME.toml, grids/NAME.toml, build/characterize.json,
       build/lvf/guardsig_CORNER.sensitivity.json
     - build/lvf/guardsig_CORNER.crosscheck.json (class figures and every
       comparison)
   * - lvf-report
     - build/characterize.json, build/lvf/guardsig_CORNER.json,
       .samples.json, .sensitivity.json and .crosscheck.json
     - doc/lvf_table.rst, doc/lvf_samples.png, doc/sensitivity_table.rst,
       doc/sensitivity_sigma.png, doc/crosscheck_table.rst
   * - diff
     - configuration A or a written library, configuration B,
       grids/NAME.toml of A
     - summary.txt, entries.csv, mean_shift.png and sigma_shift.png,
       lib/guardsig_CORNER.lib and lvf/guardsig_CORNER.json of B, all under
       ``--out`` (build/diff)
   * - figures
     - configs/NAME.toml, build/characterize.json,
       build/lib/guardsig_CORNER.lib
     - nothing
   * - freshdeck
     - configs/NAME.toml, build/characterize.json,
       build/lib/guardsig_CORNER.lib
     - build/fresh (its own run folders, cache and model subsets)
   * - bench
     - configs/NAME.toml, build/characterize.json of its own run
     - build/bench

4. Commands
===========

The package installs one command, ``guardsig``, whose subcommands are listed
below with the make target that runs each.

.. list-table::
   :header-rows: 1
   :widths: 26 56 18

   * - subcommand
     - does
     - make
   * - ``grid CONFIG``
     - refines every arc's index and every latch constraint table from the
       starting grid and writes the indices of record
     - ``make grid``
   * - ``characterize CONFIG``
     - simulates the recorded points of every cell, the constraint searches
       of the latch and the Monte Carlo samples of the sampled cells at every
       corner and writes the libraries
       and statistics (``--samples 200`` for a release library,
       ``--record-fresh`` to stop on a stale entry of the record)
     - ``make lib``, ``make release``
   * - ``readback LIBRARY STATISTICS ...``
     - compares every sigma entry of each library with its statistic
     - ``make lib``, ``make release``
   * - ``sigmacheck CONFIG``
     - simulates the montecarlo.check entry again with fresh seeds
     - ``make figures``
   * - ``crosscheck CONFIG``
     - compares Monte Carlo sigma at the crosscheck seeds with the
       sensitivity sigma (``--corner``, ``--cells``)
     - ``make lib``, ``make release``
   * - ``figures CONFIG``
     - compares written pin capacitance and leakage with second simulations
     - ``make figures``
   * - ``freshdeck CONFIG``
     - runs the centre point of every written arc alone in a build folder
       without a cache and compares it with the tables (``--corner``,
       ``--cell``, ``--lib``)
     - ``make figures``
   * - ``lvf-report CONFIG``
     - writes doc/lvf_table.rst, doc/lvf_samples.png and the sensitivity and
       cross-check tables and plot
     -
   * - ``diff A B``
     - simulates configuration B on the indices of A and reports the entries
       that moved (``--check``, ``--cells``, ``--corners``, ``--nominal``)
     - ``make diff``
   * - ``bench CONFIG``
     - measures the cost of an edge, of a reset and of a model load
       (doc/cost.rst)
     -

The subcommands that simulate take ``--jobs`` (workers), ``--build`` (build
folder) and ``--quiet``. An error is printed as one message without a
traceback, and the command exits non-zero.

A run holds a lock on its build folder (build/.lock, an ``flock`` with the
holder's process id and command in the file). A second run on the same
folder stops at once with a message naming the holder. A lock file left by a
process that no longer exists is taken over with a message, and a garbled
one is an error naming the file. The build folder, and the folder that a
command writes its report or record to, is checked for writing before the
first simulation.

SIGINT, SIGTERM and SIGHUP cancel the queued decks, end the running ngspice
processes, keep every finished cache entry and exit with status 130, 143 or
129. A cache entry is written to a temporary name and renamed, so no partial
entry is left. The temporary files of a writer killed before its rename are
removed when the next run takes the lock of the build folder, and their count
is printed on one line. A corner's library and statistics are removed when
the corner starts and written again when it ends, and build/characterize.json is
rewritten by rename after every corner. Each corner's entry there carries the
hash of the configuration that made it and its status, written or failed.
sigmacheck, crosscheck, lvf-report, figures, freshdeck and bench refuse an
entry that failed or was written under another hash, so the figures of one configuration are never
read as another's.

On a terminal a progress bar shows decks done and decks left. Off a terminal
one line is printed for every 5 % of a run of decks, with the decks done and
left.

5. Code layout
==============

The package is laid out in folders, one a layer, in the order of the data
flow. Imports run downward only, as the table gives them. Within a folder a
module may import another of the same folder, and no import forms a circle.
No module passes 500 lines, and none has the name of a standard library
module.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - folder
     - holds
     - may import
   * - cli.py
     - every ``guardsig`` subcommand
     - every folder
   * - diff/
     - comparison of two configurations, configuration B's libraries, the
       diff report
     - stages, library, core
   * - checks/
     - second simulations of written figures, the sigma check, the
       fresh-deck reproduction, reports of the LVF data
     - stages, library, spice, core
   * - stages/
     - the session, refinement, nominal points, the latch, Monte Carlo,
       sensitivity, the cross-check, the corner assembly, the cost bench
     - library, spice, kit, core
   * - library/
     - the Liberty writer and the reading of written libraries
     - kit, core
   * - spice/
     - deck rendering and the templates, model subset, cell netlists,
       runner and cache, build lock, measures, cost accounting
     - core
   * - kit/
     - the kit's header conventions, cell structure, Liberty functions and
       when strings
     - core
   * - core/
     - configuration, grid arithmetic, sigmas, names, errors
     - nothing of the package

A folder that may not import kit/ gets the kit's structures from the
session. The diff takes configuration B's session from the command, so it
names no runner, and reads the shipped span and a corner's range flags
from the session.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - module
     - holds
   * - diff/compare.py
     - entry matching, moved and held entries, the ranking
   * - diff/sides.py
     - side A from a written library or a configuration, configuration B
       on A's indices, the whole diff run
   * - diff/libraries_b.py
     - configuration B's libraries from a diff, read back
   * - diff/report.py
     - summary, ranked list, histograms and CSV of a diff
   * - checks/figures.py
     - verdicts and rows of pin capacitance and leakage against second
       simulations
   * - checks/figuredecks.py
     - the series-resistor and operating-point decks of the second
       simulations, their input states and the latch's storage nodes
   * - checks/sigmacheck.py
     - one sigma entry simulated again with fresh seeds
   * - checks/freshdeck.py
     - the centre point of every written arc run alone, against the tables
   * - checks/lvfreport.py
     - sigma table and sample plot for doc/
   * - checks/sensitivityreport.py
     - sensitivity and cross-check tables and plot for doc/
   * - stages/session.py
     - per-run set-up of the stages (kit header, structures, shipped span,
       cell contexts, arc jobs, points run in decks of twelve)
   * - stages/characterize.py
     - one corner assembled from the stages, its library and statistics
   * - stages/refine.py
     - refinement of the indices, for ``guardsig grid`` and stale entries
   * - stages/record.py
     - indices of record and their hash
   * - stages/nominal.py
     - recorded points, pin capacitance, leakage and arcs left out
   * - stages/latch/sequences.py
     - the enable sequence of the latch's delay arcs
   * - stages/latch/searches.py
     - setup, hold and pulse-width searches over the full bracket, their
       read-out, and the step convergence check
   * - stages/latch/batches.py
     - seeded searches and the written-value checks, one deck a table
   * - stages/latch/tables.py
     - constraint indices of record, their refinement and the written
       constraint groups
   * - stages/latch/decks.py
     - the latch's leakage and capacitance decks, the enable's lead-in and
       the internal nodes
   * - stages/latch/states.py
     - the latch's leakage states, side levels, held output and their
       read-outs
   * - stages/montecarlo.py
     - Monte Carlo on the 3×3 sigma grid
   * - stages/sensitivity.py
     - sensitivity sigma on the 3×3 sigma grid
   * - stages/crosscheck.py
     - Monte Carlo at the crosscheck seeds on the check set, and its report
   * - stages/crossfigure.py
     - classes, figures and verdicts of the cross-check
   * - stages/bench.py, stages/benchreport.py
     - cost per edge, reset and model load, and the cost report of
       ``guardsig bench``
   * - library/liberty.py
     - Liberty writer
   * - library/arcs.py
     - tables, delay arcs and corner of a written library
   * - library/readback.py
     - sigma readback
   * - library/written.py
     - pin capacitance and leakage read back from a written library, and
       the state in which a leakage group's when holds
   * - library/results.py
     - measured cells, pins, arcs and tables
   * - library/figuresfile.py
     - per-corner entries of build/characterize.json and their match with
       given libraries
   * - spice/decks.py, spice/templates/\*.sp
     - deck templates and their rendering, the enable sequence's stimulus
   * - spice/pindecks.py
     - the pin capacitance and leakage decks
   * - spice/runner.py
     - worker pool, cache by deck hash, interrupt and progress lines
   * - spice/buildlock.py
     - lock and write check of a build folder, removal of a killed
       writer's temporary cache files
   * - spice/models.py
     - model subset
   * - spice/netlist.py
     - copy of a cell's subcircuit
   * - spice/mismatch.py
     - the kit's mismatch terms, the model copies, the cell copy and the
       device groups of the sensitivity decks
   * - spice/measure.py
     - ngspice output to named measures
   * - spice/cost.py
     - edges, retried windows and CPU seconds of a stage
   * - kit/conventions.py
     - kit Liberty header, shipped span and LEF area
   * - kit/structure.py
     - cell structure from the kit's Liberty
   * - kit/logic.py
     - Boolean function and when-string parser
   * - core/config.py, core/configbase.py
     - configuration reader and the simulator mode, base configurations,
       their merge and the settings that differ
   * - core/grid.py
     - interpolation, axes, interval splitting and final pass
   * - core/sigmas.py
     - mean, sigma, early and late sigma, and the sensitivity sigma
   * - core/names.py
     - the four table names, sigma types, printed digits and the Liberty
       value helper
   * - core/errors.py
     - the base error class

The deck templates are arc.sp, sample.sp and sensitivity.sp, which share one
window macro in window.sp, capacitance.sp, leakage.sp, and pin_rc.sp and supply_op.sp for the
second simulations. Inside the bench a measure is keyed by the Liberty table
of its output edge (cell_rise, cell_fall, rise_transition or
fall_transition). The ngspice vector names in the decks stay short.

6. Rules held by the tests
==========================

The rules below hold for every stage, and each is held by the tests named
beside it.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - rule
     - held by
   * - Every limit is a count, never seconds. Each ``tran`` is preceded by
       ``stop after N`` (section 3.3). A window whose last time point falls
       short of its end, or that used all N points, fails and names its deck
       and point, because ngspice 45 exits 0 after the interrupt and keeps it
       for the next ``tran`` when exactly N points were used.
     - tests/test_convergence.py (N one below the need, equal to it, one above
       it, and stopping before the input edge), tests/test_measure.py
   * - A missing measure fails the run, and no value is substituted. ngspice
       exits 0 after a failed ``meas``, so every expected measure is read and
       error lines of the output fail the deck. A failed run names its deck,
       point and missing measure, keeps its log under build/run, and every
       failure of a stage is reported together. A template may name measures
       that are allowed to fail, and only a search may use this.
     - tests/test_measure.py, tests/test_runner.py,
       tests/test_montecarlo.py (a missing sample measure names the deck, and
       a failed sample is never reduced)
   * - Each time step halved at the worst point of every cell and corner
       (1.5 ns, 0.5 fF) moves every measure by less than 0.1 % or 0.1 ps.
     - tests/test_convergence.py::test_step_halving
   * - One thread per ngspice run (OMP_NUM_THREADS=1 and ``set
       num_threads=1``) and one run folder per worker.
     - tests/test_runner.py::test_run_folder_settings,
       test_one_folder_per_worker
   * - Seeds are fixed. Sample k runs with ``.option seed`` equal to
       montecarlo.seed + k, every seed lies between 1 and 2^31 − 1, the check
       seeds must not overlap the library's, and a deck whose ngspice drew
       with another seed fails.
     - tests/test_config.py (seed range, fresh check seeds),
       tests/test_sample_deck.py (seed repeats and differs, limits)
   * - A deck's cache key is the SHA-256 of the ngspice version line, its
       canonical text, its initialisation file, the content of every include
       and the names of its expected measures and of those allowed to fail. A
       deck without initialisation text fails before it runs. An entry is
       written under a temporary name and renamed, and an entry that cannot
       be parsed is an error naming the file.
     - tests/test_runner.py (key follows text, initialisation file, include
       content and version, key kept when the build folder moves, garbled
       entry)
   * - Every deck of the baseline (every corner, cell, nominal, capacitance,
       leakage, constraint, sensitivity and Monte Carlo sample deck, and the
       series-resistor and operating-point decks of the figures check) keeps
       the hash recorded in tests/cases/deck_hashes.json, which the test file
       writes when it is run as a script.
     - tests/test_deck_hashes.py
   * - The record hash (section 3.2) is kept when the kit and the build
       folder move, when a template of no recorded deck changes and when the
       configuration lists fewer cells. It changes with a deck's input, with
       arc.sp or window.sp, with the simulator mode, with the window settings
       and with each step and count constant. Another ngspice version line
       makes an entry stale. A change of mode changes every deck key.
     - tests/test_record.py, tests/test_record_hash.py
   * - A stale record entry is refined again, named in the log with its
       reason and edges, and the library is still written. With
       ``--record-fresh`` characterize stops before any simulation, listing
       every stale entry and naming ``make grid``, and the committed record
       is fresh for the baseline.
     - tests/test_record.py::test_changed_option_refines_and_finishes,
       test_other_ngspice_version_is_stale,
       tests/test_record_hash.py::test_record_fresh_stops_on_stale_entries,
       test_committed_record_is_fresh
   * - An arc with a final midpoint past grid.final_pct or grid.final_ps, or
       named in left_out of the configuration, is left out of the library
       with a pin comment, and must stand in signoff/pending under the key
       grid:CORNER:CELL:ARC. ``characterize --pending`` fails when it does
       not.
     - tests/test_left_out.py, tests/test_grid.py (final pass just inside
       and just past both terms)
   * - Each interpolation is tested off the grid in both axes and in the last
       interval, on a table whose corners all differ, and beyond both ends.
     - tests/test_grid.py
   * - Intervals are split and ranked by margin, with unequal errors given in
       both orders.
     - tests/test_grid.py
   * - The model subset gives the same printed values as the full section,
       nominal and with mismatch at the same seed, at every section of the
       baseline (tt, ff, ss, tt_mm, ff_mm and ss_mm).
     - tests/test_models.py::test_subset_matches_full,
       tests/test_sample_deck.py::test_subset_matches_full_section
   * - A configuration with an unknown, missing or mistyped key, or a value
       just past a limit, fails naming the file and the key. A test of a
       wrong kit passes the made-up name nokit.
     - tests/test_config.py, tests/test_cli.py, tests/test_kit.py
   * - A corner that fails writes no library, is recorded as failed in
       build/characterize.json, and the command exits non-zero naming it. A
       reader refuses a corner entry of another configuration hash.
     - tests/test_cli.py, tests/test_corner_hash.py, tests/test_figuresfile.py
   * - The simulator mode is a key of the configuration, an unknown or
       missing value fails naming the file and the key, and the baseline's
       initialisation lines are those of the kit's own file. A written arc's
       centre point run alone reproduces its table within 0.1 % or 0.1 ps,
       and without the kit's mode inputiso1p_1 SLEEP to X fails at
       cold_fast.
     - tests/test_config.py, tests/test_freshdeck.py
   * - SIGINT, SIGTERM and SIGHUP end the running ngspice processes within
       seconds, keep every finished cache entry, leave no partial entry and
       exit 130, 143 or 129. The next holder of the lock removes the
       temporary cache files of a killed writer and keeps every other file.
       A second run on a locked build folder stops at once naming the
       holder, a lock of a dead process is taken over, and a garbled lock or
       a folder that cannot be written fails naming the path.
     - tests/test_interrupt.py and tests/test_corner_hash.py (each test and
       child process sets SIGINT to its default, as a background job of a
       non-interactive shell starts with it ignored, and
       tests/test_interrupt.py sets SIGHUP too, which nohup ignores),
       tests/test_buildlock.py, tests/test_runner.py
   * - A base configuration is merged down to the leaves, corners by name,
       and the four examples render exactly the decks of their complete
       copies.
     - tests/test_base_config.py, tests/test_example_decks.py
   * - The indices of record carry their entry count, so a cut file fails,
       and an entry that the diff or the sigma check needs and the record
       lacks is an error naming corner, cell and arc. characterize refines a
       missing entry and names it.
     - tests/test_record.py, tests/test_diffrun.py, tests/test_sigmacheck.py
   * - An interval past 80 % of the bound is split past grid.max_points up to
       21 points, the larger margin first, and an interval still past it
       after the twenty-first point leaves the arc out.
     - tests/test_grid_extension.py
   * - A window sized from an estimate runs past it by windows.margin (0 to
       1) and may miss its edge. A missed window runs once more in a second
       deck with the same seed and step, and a window measured in both decks
       gives identical values. A window that misses twice fails, naming the
       sample's deck and the point, and every stage line prints its retry
       count.
     - tests/test_decks.py, tests/test_sample_deck.py,
       tests/test_montecarlo.py, tests/test_config.py
   * - The sparse coarse pass (every windows.coarse_every-th point and the
       last) is interpolated off the grid in both axes and in the last
       interval, and on isobufsrc_8 A to X at every corner gives the values
       of the full coarse pass within 0.1 % or 0.1 ps.
     - tests/test_sparse_coarse.py
   * - The latch's arcs come from its latch group, and a cell whose output is
       not the latch state, or whose arcs are of another kind, fails. In
       every SLEEP_B to Q window Q is at the old level and D at the new one
       1 ps before the measured edge, at every corner.
     - tests/test_latch_sequence.py
   * - Setup and hold are bisected over −4 ns to +4 ns and a pulse over
       −0.8 full swings to 4 ns, both ends first. An entry whose ends agree or
       are reversed fails naming it. A setup at the largest slews is negative,
       the 1.5 ns pulse is at least 2.5 ns, the larger of floor and electrical
       minimum and the wider of the two data senses are written, each in both
       orders. Delay degraded by 9 % passes and by 11 % fails, and a
       disturbance of 9 % of the swing passes and 11 % fails, in ngspice on a
       synthetic Q. Every written value passes at itself and fails two
       resolutions outside, and a check that does otherwise fails naming the
       entry. A missing or garbled value fails. At the entry of each kind and
       corner that moved most in the step sweep, halving the step moves the
       value by one resolution at most.
     - tests/test_latch_constraints.py
   * - Setup and hold of D rise at hot_slow are searched at 0.255 by 0.255 ns,
       at 0.1 by 0.3 ns, which no split reaches, and at 1.4 by 1.4 ns in the
       last interval, and the tables of lib/ and release/ give each within 5 %
       or 2 ps.
     - tests/test_constraint_between.py
   * - Seeded on the values of full bisections, five entries at typical (two
       setup entries of one D slew, a hold and two pulses) give the same
       values, resolutions and reference delays, and none is searched again.
       Seeds 50 ps early or late are searched again over the full bracket
       and give the same values.
     - tests/test_latch_seeded.py
   * - A seeded bracket is one resolution wide on the printed lattice of the
       full bracket with its passing end nearest the seed, and a seed outside
       it or garbled fails. A pulse is written at the wider search given in
       both orders. A bilinear table is not split and a missed midpoint or
       centre is. A one-axis table is split past its bound and not within
       it, and with room for one point keeps the larger of two margins
       given in both orders. A constraint entry of record reads back, and a
       wrong count, key, group, shape, seed, error or margin fails naming
       the entry.
     - tests/test_latch_tables.py, tests/test_grid.py, tests/test_record.py
   * - A separately written deck sweeps twenty offsets around the written
       setup (D rising) and hold (D falling) at 0.5 ns by 0.5 ns at typical,
       and the pass/fail boundary lies within two resolutions of the value on
       the right side.
     - tests/test_latch_second.py
   * - Every leakage state of the latch is set by a sequence and checked for
       Q at the when's level. The state D&!SLEEP_B&Q and its partner lie
       within a factor of 2 of a separately written operating-point deck with
       .nodeset, in the same order.
     - tests/test_latch_leakage.py
   * - The constraint groups of the latch are written with the kit's
       structure, a missing or extra group, a non-finite value and a
       non-positive pulse width are refused, and a 1-D table reads back.
     - tests/test_liberty_latch.py
   * - montecarlo.cells narrows the Monte Carlo stage, and only those cells
       get samples and ocv_sigma tables. The list must be non-empty, of cells
       of cells.names, without repeats, and hold the check entry's cell.
     - tests/test_subsample.py, tests/test_config.py
   * - The folders are the layers of section 5, every import follows its
       table with no circle, a planted upward import in a copy fails, no
       module has a standard library module's name, and none passes 500
       lines.
     - tests/test_layout.py
   * - The sensitivity copy with every variable at 0 gives the printed values
       of the kit's netlist. Each cell's terms and variables equal a count
       made from the kit netlist and the model text at tt, ff and ss, and a
       commented term, a random call of another form, a term split over two
       lines and a size in no bin are refused. A variable moves only the runs
       that set it, and the sensitivity step moves three of the latch's
       variables by less than 5 % or 0.05 ps.
     - tests/test_sensitivity.py, tests/test_mismatch.py
   * - The second-order sensitivity sigma matches integration over a fine grid
       for a skewed response and the root sum of squares for a linear one,
       given in both orders. One sensitivity lies within 25 % of a separately
       written deck that moves one device's threshold through a gate source,
       with the sign that a factor of 2 or a swapped edge would break.
     - tests/test_sigmas.py, tests/test_sensitivity_hand.py
   * - The cross-check's figure, quantile, bands and ratio are held just inside
       and just past each bound, with the class's largest given in both
       orders. A zero Monte Carlo sigma fails at the largest member by the
       figure and at the smallest by the ratio, a band whose figure reaches
       its largest fails every member, and a missing or garbled sensitivity
       file fails naming it. A −1 run with its sign flipped passes, which is
       a listed miss.
     - tests/test_crossfigure.py, tests/test_crosscheck.py
   * - Planted faults are patches under tests/faults, whose first lines say
       that each is a deliberate test bug. signoff applies each to a copy of
       the project through its [[fault]] entry in signoff/guardsig.toml, and
       the copy must fail on the arc that the patch touches.
     - signoff run in CI (faults sigma_variance, early_late, reltol and
       mismatch_off)

7. Parts not built
==================

signoff/pending holds a row for every part of the mission that is not built
yet (key prefix ``plan:``) and for every arc left out of a library (key prefix
``grid:``). CI prints it, and CI fails when a row names one of signoff's
accuracy checks. The STA layer, the kit's reference corners, the energy
tables and the CI budget stand there. The latch's constraint sigma (ocv_sigma_rise_constraint
and ocv_sigma_fall_constraint) goes beyond the specification and is not
built.
