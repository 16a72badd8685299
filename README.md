# guardsig

guardsig is a regression bench that characterises a fixed sample of sky130_fd_sc_hd lpflow cells with ngspice at PVT corners, writes Liberty for each corner, and is built to report arc by arc what a change of model section, simulator options or corner definition did. Every number in a written library comes from the bench's own ngspice runs on the kit's transistor netlist and models.

## 1. Use

Two commands do all set-up on a fresh machine:

| command | does |
|---|---|
| `make lib` | sets up `.venv`, installs the package and writes build/lib/guardsig_CORNER.lib for configs/baseline.toml |
| `make test` | sets up the same environment and runs the tests |

## 2. Requirements

The bench needs ngspice, OpenSTA (`sta`), Yosys and the sky130A kit at `$PDK_ROOT`. Sign-off is the machine's `signoff` command, configured in signoff/guardsig.toml. Only a last line of SIGNOFF PASS is signed off. What is not built or met yet stands in signoff/pending, which CI prints.

## 3. State

This stage characterises the four combinational cells nominally at cold_fast, typical and hot_slow. Monte Carlo and sensitivity sigma, the latch, the diff and the STA layer are not built yet and stand as plan: rows in signoff/pending.
