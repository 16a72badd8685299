# guardsig

guardsig is a regression bench that characterises a fixed sample of sky130_fd_sc_hd lpflow cells with ngspice at PVT corners, writes Liberty for each corner, and is built to report arc by arc what a change of model section, simulator options or corner definition did. Every number in a written library comes from the bench's own ngspice runs on the kit's transistor netlist and models.

## 1. Use

Two commands do all set-up on a fresh machine.

| command | does |
|---|---|
| `make lib` | sets up `.venv`, installs the package, writes build/lib/guardsig_CORNER.lib for configs/baseline.toml and reads every sigma entry back |
| `make test` | sets up the same environment and runs the tests |

The package installs one command, `guardsig`, with these subcommands.

| subcommand | does |
|---|---|
| `grid CONFIG` | refines each arc's index from the 7×7 starting grid and writes the indices of record, grids/NAME.toml (`make grid`) |
| `characterize CONFIG` | simulates the recorded points of every cell at every corner, runs the Monte Carlo samples on each arc's 3×3 sigma grid and writes the libraries with their ocv_sigma tables, the statistics in build/lvf/ and the edges and CPU of each stage in build/characterize.json |
| `readback LIBRARY STATISTICS ...` | reads each written library with liberty-parser and compares every sigma entry with its statistic |
| `sigmacheck CONFIG` | simulates the entry of `montecarlo.check` again with 200 fresh seeds and compares its sigma with the library's |
| `lvf-report CONFIG` | writes doc/lvf_table.rst and doc/lvf_samples.png from build/lvf/ |
| `diff A B` | simulates configuration B on the indices of A (a configuration or a written library) and reports per corner which entries moved, a ranked list of arcs, histograms and a CSV under build/diff/ (`make diff` runs the single-corner case) |
| `figures CONFIG` | compares written pin capacitance and leakage with a second, separately written simulation (`make figures` runs `sigmacheck` too) |
| `bench CONFIG` | measures the cost of an edge, of a reset and of a model load, and prints the cost table of doc/cost.rst |

## 2. Requirements

The bench needs ngspice, OpenSTA (`sta`), Yosys, Python 3.11 and the sky130A kit at `$PDK_ROOT`. The Python packages come from PyPI when `make` sets up the environment.

Sign-off is the machine's `signoff` command, which the project needs and does not contain. It is configured in signoff/guardsig.toml, which includes the specification's locked limits in signoff/guardsig.limits.toml. Only a last line of SIGNOFF PASS is signed off. What is not built or met yet stands in signoff/pending, which CI prints.

## 3. State

This stage characterises the four combinational cells nominally at cold_fast, typical and hot_slow. The table indices are built once by `guardsig grid` and committed in grids/baseline.toml, a generated file. `characterize` simulates only the recorded points. Where an entry's hash of its starting decks or the ngspice version differs from the running configuration, it refines that arc again, names it in the log with the edges it cost, and goes on. Run `make grid` and commit the result after a change of the grid's inputs. An arc whose table misses 80 % of the bound between points at some midpoint is left out of that corner's library and stands in signoff/pending with its measured error. Each kept arc carries ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition and ocv_sigma_fall_transition, early and late, from 50 Monte Carlo samples with the kit's mismatch sections (`montecarlo.samples`; `--samples 200` for a release library). The latch, the sensitivity sigma and its cross-check and the STA layer are not built yet and stand as plan: rows in signoff/pending.

## 4. Documents

| document | contents |
|---|---|
| doc/design_review.rst | review findings, their fixes and what covers each |
| doc/kit_median.rst | median error against the kit's tables at typical, delays and transitions apart |
| doc/cost.rst | measured cost per edge and the two-core estimate of a CI run |
| doc/lvf.rst | sigma over mean at the centre of each sigma grid, the second simulation of one entry and a plot of its samples |
| doc/diff.rst | the three kinds of change (model section, simulator options, corner definition) against the baseline, and the reltol sweep behind the planted fault |
