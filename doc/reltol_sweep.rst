.. --------------------------------------------------------------------------
.. reltol_sweep.rst   reltol sweep for the planted reltol fault
.. --------------------------------------------------------------------------

=====================
guardsig reltol sweep
=====================

1. Design
=========

The planted reltol fault loosens reltol in the simulator options of
configs/baseline.toml, and it must be caught by ``guardsig diff --check`` of
the committed typical sample against the patched baseline, narrowed to one
cell at typical. An entry has moved when its mean shifts by more than 1 % or
0.5 ps, whichever is larger. A looser reltol does not move the tables in
proportion, so the value of the fault is taken from the sweep below.

The sweep characterises sky130_fd_sc_hd__lpflow_isobufsrc_8 at typical (tt,
1.80 V, 25 C), nominal tables only, with the bench's own corner stage and the
baseline configuration in which only reltol is replaced (method gear is
kept). Every value runs on the indices of record in grids/baseline.toml, A->X
on 8 slews by 11 loads and SLEEP->X on 15 by 15, so each run gives the same
1,252 entries (352 and 900 over the four nominal tables).

A changed option changes the hash of an arc's starting decks, and
characterize refines a stale entry again. The sweep script therefore passes
characterize a copy of the record in which the cell's two entries keep their
indices and carry the hash that the bench computes for the swept
configuration. The script fails if characterize reports a stale entry or
returns another index. At reltol 1e-4 the computed hashes equal the recorded
ones.

The window and time step of each point are set from a coarse pass at the same
reltol, as in the diff, so a shift includes any change of step that the
coarse pass brings. Each value runs in its own build folder, so no deck is
served from the cache and the CPU time belongs to that run. The figures
include the capacitance and leakage decks of the cell (two decks, four
edges).

The sweep uses two limits per entry, given in the following table.

=======  ====================================================================
name     limit on the shift against the run at reltol 1e-4
=======  ====================================================================
moved    more than 1 % of the baseline value or 0.5 ps, whichever is larger
past 2x  more than twice that limit
=======  ====================================================================

2. Run
======

The tables of section 3 were printed by the command below, with the sweep
script tests/cases/reltol_sweep.py as committed with them in 6f9dcdf.

.. code-block:: sh

   .venv/bin/python tests/cases/reltol_sweep.py --build build/reltol --jobs 3

The run used ngspice-45 on three workers of an eight-core machine shared with
other work, and took 12 min 32 s of wall time. Its values at reltol 1e-4
agree with lib/guardsig_typical.lib to all seven printed digits on every
entry of the cell, so the sweep's baseline is the sample that the fault's
diff reads. Every compared entry is written to sweep.csv in the build folder.

3. Results
==========

The next table gives, for each reltol and arc, the entry whose shift is
largest against its own limit, the largest shift of any entry in ps, and the
counts of entries moved and past twice the limit.

======  ========  ==========  =========  ==========  ==================================  ============  ======  =======
reltol  arc       shift (ps)  shift (%)  over limit  entry (table, slew, load)           largest (ps)  moved   past 2x
======  ========  ==========  =========  ==========  ==================================  ============  ======  =======
0.001   A->X      +0.95       +0.08      0.08        cell_rise 0.2823 ns 550.9 fF        0.95          0/352   0
0.001   SLEEP->X  -1.13       -0.16      0.16        cell_rise 0.02305 ns 356.1 fF       1.53          0/900   0
0.003   A->X      +1.77       +0.15      0.15        cell_rise 0.05313 ns 550.9 fF       1.77          0/352   0
0.003   SLEEP->X  -1.46       -0.21      0.21        cell_rise 0.02305 ns 356.1 fF       1.77          0/900   0
0.01    A->X      +1.77       +0.15      0.15        cell_rise 0.05313 ns 550.9 fF       1.77          0/352   0
0.01    SLEEP->X  -2.36       -0.22      0.22        cell_rise 0.02305 ns 542.9 fF       2.36          0/900   0
0.03    A->X      -0.20       -0.52      0.41        rise_transition 0.2823 ns 5.164 fF  1.76          0/352   0
0.03    SLEEP->X  -2.35       -0.22      0.22        cell_rise 0.02305 ns 542.9 fF       2.35          0/900   0
0.04    A->X      -0.19       -0.47      0.37        rise_transition 0.2823 ns 5.164 fF  1.72          0/352   0
0.04    SLEEP->X  -0.14       -0.27      0.27        rise_transition 0.1051 ns 7.973 fF  2.36          0/900   0
0.05    A->X      -0.74       -0.92      0.92        cell_rise 0.01 ns 0.5 fF            1.47          0/352   0
0.05    SLEEP->X  -0.21       -0.41      0.41        rise_transition 0.1051 ns 7.973 fF  2.36          0/900   0
0.06    A->X      +1.86       +3.96      3.73        rise_transition 1.5 ns 0.5 fF       4.02          86/352  32
0.06    SLEEP->X  -0.21       -0.41      0.41        rise_transition 0.1051 ns 7.973 fF  2.36          0/900   0
0.07    A->X      +1.91       +4.07      3.83        rise_transition 1.5 ns 0.5 fF       4.10          89/352  39
0.07    SLEEP->X  -0.23       -0.48      0.46        rise_transition 0.0878 ns 7.973 fF  2.36          0/900   0
0.1     A->X      +1.91       +4.07      3.83        rise_transition 1.5 ns 0.5 fF       4.07          89/352  41
0.1     SLEEP->X  -0.24       -0.49      0.47        rise_transition 0.0878 ns 7.973 fF  2.38          0/900   0
0.2     A->X      +1.92       +4.09      3.84        rise_transition 1.5 ns 0.5 fF       4.85          89/352  42
0.2     SLEEP->X  -0.25       -0.95      0.49        rise_transition 0.05313 ns 0.5 fF   2.67          0/900   0
0.3     A->X      +1.92       +4.09      3.85        rise_transition 1.5 ns 0.5 fF       5.16          92/352  42
0.3     SLEEP->X  -0.28       -0.82      0.56        rise_transition 0.0878 ns 0.5 fF    2.67          0/900   0
======  ========  ==========  =========  ==========  ==================================  ============  ======  =======

The moved entries of each table are counted in the next table, with the
range of their signed shifts.

======  ====  ===============  =====  =======  =========  =======
reltol  arc   table            moved  past 2x  from (ps)  to (ps)
======  ====  ===============  =====  =======  =========  =======
0.06    A->X  cell_rise        69/88  20       -4.02      -2.28
0.06    A->X  rise_transition  17/88  12       +0.70      +1.86
0.07    A->X  cell_rise        72/88  26       -4.10      -2.57
0.07    A->X  rise_transition  17/88  13       +0.74      +1.91
0.1     A->X  cell_rise        72/88  28       -4.07      -2.62
0.1     A->X  rise_transition  17/88  13       +0.74      +1.91
0.2     A->X  cell_rise        72/88  29       -3.96      -2.61
0.2     A->X  rise_transition  17/88  13       +0.74      +1.92
0.3     A->X  cell_rise        74/88  29       -4.76      -2.61
0.3     A->X  rise_transition  18/88  13       +0.74      +1.92
======  ====  ===============  =====  =======  =========  =======

The cost of each run is given in the following table. The hash column tells,
for A->X and SLEEP->X, whether the swept configuration's hash equals the
recorded one.

======  =====  =====  ===============  ========  ================
reltol  edges  decks  ngspice CPU (s)  wall (s)  hash as recorded
======  =====  =====  ===============  ========  ================
0.0001  1256   56     215.2            75.9      yes, yes
0.001   1256   56     210.8            73.6      no, no
0.003   1256   56     194.5            67.5      no, no
0.01    1256   56     163.1            56.5      no, no
0.03    1256   56     163.2            57.1      no, no
0.04    1256   56     156.6            55.3      no, no
0.05    1256   56     156.5            54.8      no, no
0.06    1256   56     167.7            58.5      no, no
0.07    1256   56     175.0            61.8      no, no
0.1     1256   56     167.7            58.2      no, no
0.2     1256   56     154.4            55.2      no, no
0.3     1256   56     178.7            63.8      no, no
======  =====  =====  ===============  ========  ================

4. Chosen value
===============

The fault sets reltol = 0.1. The smallest swept value that moves an arc is
0.06, one step above 0.05, which moves nothing, so a value at the edge could
lose the catch after a small change of the decks. Every value from 0.06 to
0.3 gave nearly the same shifts, and 0.1 lies in the middle of that range. At
0.1 A->X moves on 89 of its 352 entries, 41 of them past twice the limit.
The moved cell_rise entries fall by 2.6 ps to 4.1 ps, and the moved
rise_transition entries, all at slews of 0.65 ns and more, rise by 0.7 ps to
1.9 ps. The entry furthest past its limit is rise_transition at 1.5 ns and
0.5 fF, which moves by +1.91 ps (+4.07 %, 3.8 times the limit). A->X is the
arc that the fault's diff must name. SLEEP->X holds at every swept value.

5. Notes
========

The response changes abruptly between reltol 0.05 and 0.06. Up to 0.05 no
entry moves, and the largest reaches 0.92 of its limit (A->X cell_rise at
0.01 ns and 0.5 fF). From 0.06 to 0.3 the same A->X entries move by nearly
the same amounts. Below 0.06 the largest shifts in ps lie on the slowest
entries (SLEEP->X cell_rise near 1,064 ps moves by 2.36 ps, or 0.22 %), which
the 1 % limit holds.

At 0.06 every A->X cell_rise entry falls, by 1.2 ps to 4.0 ps. The entries
that still hold are those at 171 fF and 551 fF, and at 53 fF for slews of
0.28 ns to 1.08 ns, where 1 % of the delay exceeds the shift. The cause of
the shift was not examined.

The change between 0.05 and 0.06 was measured on these decks and this
ngspice only, and a change of window length, step fraction or ngspice version
may move it. The sweep must therefore be run again, and the fault checked,
after such a change.

The ngspice CPU of a run fell from 215 s at reltol 1e-4 to between 154 s and
179 s at 0.01 and above. The machine was shared with other work, so the CPU
of neighbouring values cannot be told apart.
