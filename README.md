# guardsig

guardsig is a regression bench that characterises a fixed sample of sky130_fd_sc_hd lpflow cells with ngspice at PVT corners, writes Liberty with LVF sigma tables for each corner, and reports arc by arc what a change of model section, simulator options, simulator mode or corner definition did to the tables. Every number in a written library comes from the bench's own ngspice runs on the kit's transistor netlist and models. doc/design.rst describes the data flow, the stages, the commands and the rules that the tests hold.

## 1. Use

`make setup` creates a virtual environment in `.venv` and installs the package into it with its test dependencies. The other targets run it first, so one command does all set-up on a fresh machine. The targets are listed below.

| target | does |
|---|---|
| `make setup` | creates `.venv` and installs the package |
| `make lib` | writes build/lib/guardsig_CORNER.lib for configs/ci.toml, reads every sigma entry back and cross-checks the Monte Carlo sigma against the sensitivity sigma; it stops before any simulation when an entry of grids/baseline.toml is stale and names `make grid` |
| `make test` | runs the tests on two pytest-xdist workers |
| `make figures` | compares the written pin capacitance and leakage with second simulations, simulates one sigma entry again with fresh seeds, and runs the centre point of every written arc alone against its tables |
| `make diff` | diffs configs/ci.toml against configs/diff_corner.toml (hot_slow at 125 C) on clkinvkapwr_2 and isobufsrc_8, and writes the changed configuration's libraries under build/diff/corner |
| `make release` | writes the release libraries of configs/baseline.toml with 200 samples on every cell to build/release/lib, reads them back, cross-checks them and copies them to release/ |
| `make grid` | refines the indices of record, the latch's constraint tables among them, and rewrites grids/baseline.toml, which is then committed |

In the CI runs of commits 84b4cd2 and 7150c0c, made side by side on cores pinned with `taskset -c 0,1` and `taskset -c 2,3`, `make lib` took 1,202 and 1,230 s on a fresh build folder, and the whole CI run 2,300 and 2,292 s (doc/cost.rst, section 9). `make release` took about 25 minutes with eight workers at commit 7b4d62f, with 740 of its 3,497 decks from the cache of a `make lib` build folder copied in, the latch's constraint decks among them.

`JOBS=N` sets the number of ngspice workers, and the default of 0 takes one per core that the process may use. `make lib` characterises the three corners of configs/ci.toml on the indices of record in grids/baseline.toml. configs/ci.toml is the baseline with the Monte Carlo stage narrowed to a fixed list of cells (clkinvkapwr_2 and inputisolatch_1), so that CI stays within its time. Every cell gets its nominal tables, pin capacitance and leakage, and the listed cells get 50 samples and a sensitivity sigma on each arc's sigma grid, which `guardsig crosscheck` holds to each other with 50 samples of its own seeds. `CONFIG=configs/baseline.toml make lib` samples every cell. The release libraries under release/ come from `make release` and are judged with `signoff run signoff/release.toml`. lib/ holds the CI libraries, which signoff compares with the ones CI has just built.

Every deck runs in the kit's own ngspice mode, which the configuration names (`simulator.behavior = "hsa"`). The runner writes it to .spiceinit beside each deck, and the deck names it in a comment under its title, so a deck copied out of build/run reproduces its value when run alone with that file.

A run holds a lock on its build folder, so a second run on the same folder stops at once and names the first. Ctrl-C ends the running ngspice processes, keeps every finished result in the cache and exits with status 130; SIGTERM and SIGHUP do the same with 143 and 129. The next run on the folder removes the temporary cache files of a run killed while writing one.

The package is laid out in one folder a layer (core, kit, spice, library, stages, checks and diff, with the commands in guardsig/cli.py), and imports run downward only (doc/design.rst, section 5). The package installs one command, `guardsig`. Run it as `.venv/bin/guardsig`, or activate the environment with `. .venv/bin/activate` and run `guardsig`. Its subcommands are listed in doc/design.rst, section 4, and `guardsig SUBCOMMAND --help` gives their options.

## 2. Requirements

The bench needs ngspice, OpenSTA (`sta`), Yosys, Python 3.11 or later with its venv module, and the sky130A kit at `$PDK_ROOT`. The Python packages come from PyPI when `make setup` builds the environment.

Sign-off is the machine's `signoff` command, which the project uses and does not contain. It is configured in signoff/guardsig.toml, which includes the specification's locked limits in signoff/guardsig.limits.toml. Only a last line of SIGNOFF PASS is signed off. CI (`.ci/run`) runs the tests, writes the libraries afresh, runs `make figures` and `make diff`, prints signoff/pending, and runs `signoff run signoff/guardsig.toml` on what it has built. CI passes on SIGNOFF PASS and on SIGNOFF OPEN, in which every failure stands on the pending list, and fails when a pending row names one of signoff's accuracy checks. signoff/release.toml judges the libraries under release/ with its own [[rebuilt]] entry against build/release/lib, run whole as `signoff run signoff/release.toml` after `make release`. The flag `--release` is added only once signoff/pending is empty, because no release is cut while the list holds a row, so the libraries under release/ are not a cut release yet.

## 3. State

The bench characterises five cells of the sample (lpflow_inputiso1p_1, lpflow_isobufsrc_8, lpflow_clkbufkapwr_4, lpflow_clkinvkapwr_2 and the latch lpflow_inputisolatch_1) at cold_fast, typical and hot_slow. Each library holds the nominal delay and transition tables of every kept arc on its index of record, the pin capacitance, leakage, max_capacitance and area of each cell, the latch's setup, hold and minimum pulse width tables, and for each sampled cell the ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition and ocv_sigma_fall_transition tables, early and late, from the kit's mismatch sections. Each sampled arc also gets a sensitivity sigma from a copy of its cell with one variable per device group and mismatch term, and the cross-check holds Monte Carlo sigma at fresh seeds to it at two points of every arc and edge. The release libraries under release/ (commit 7b4d62f, 200 samples) sample every cell, their cross-check passed, and `signoff run signoff/release.toml` ended with SIGNOFF PASS on them; against those of 9766608 only the latch's setup, hold and pulse-width tables changed, now on their refined indices of record, and every sigma table is the same to every digit; no release is cut while signoff/pending holds a row, so they were not judged with `--release`. The CI libraries under lib/ sample clkinvkapwr_2 and the latch. The header conventions and the cell structure, including the KAPWR pg_pin, are the kit's. Tables built at cold_fast and hot_slow are flagged as outside the span of the kit's shipped corners. `guardsig diff` compares two configurations, or a written library and a configuration, entry by entry. The planted faults sigma_variance, early_late, reltol and mismatch_off are applied by signoff to copies of the project.

Every part of the mission that is not built, and every arc left out of a library with its measured error, stands as a row of signoff/pending. The libraries of commit 7b4d62f keep every arc and constraint of the five cells at every corner, so the list holds parts not built and the unmet two-core estimate of the whole plan.

## 4. Documents

The documents under doc/ are listed below.

| document | contents |
|---|---|
| doc/design.rst | data flow, stages and their files, commands, code layout and the rules that the tests hold |
| doc/design_review.rst | review findings, their fixes and what covers each |
| doc/lvf.rst | the sigma tables, their checks, sigma over mean at the centre of each sigma grid and the second simulation of one entry |
| doc/sensitivity.rst | the sensitivity sigma, its variables, the cross-check with the derivation of its class figures, and the hand calculation of one sensitivity |
| doc/diff.rst | the diff and its four example changes against the baseline, and the reltol fault |
| doc/reltol_sweep.rst | the reltol sweep from which the reltol fault takes its value |
| doc/kit_median.rst | median error against the kit's tables at typical, delays and transitions apart |
| doc/cost.rst | measured cost of the CI build and the release run, and the two-core estimate of a full CI run |
