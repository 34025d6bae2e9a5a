# CI time (2 cores)

`make test` equivalent (`pytest -q`) on this machine, 2 cores: **12.3 min** wall (268 passed in 738.86s (0:12:18)). CI's limit is 60 minutes.
A full `bash .ci/run` on a clean clone under `taskset -c 0,1` (venv set up from PyPI included) took **14.7 min** (268 passed in 856.80s; `make test` 880 s), measured 2026-12-16.

| stage (test file) | seconds |
|---|---|
| test_liberty.py | 338 |
| test_datasheets.py | 216 |
| test_block.py | 81 |
| test_ffbench.py | 39 |
| test_seqcells.py | 21 |
| test_seq_model_vs_spice.py | 17 |
| test_damage.py | 16 |
| test_primitives.py | 4 |
| test_hdl_views.py | 2 |
| test_lef_place.py | 2 |
| test_cli.py | 1 |
| test_rules.py | 1 |
| test_layout.py | 0 |

Measured on a clean clone under `taskset -c 0,1`, with the venv set up first (`make setup`, about
1 min from PyPI). A file's time includes the session fixtures it is the first to use: the whole
verification loop of all 17 cells is counted in test_datasheets.py, the characterisation of the
library at three corners in test_liberty.py, the routed block (OpenROAD, ORFS, DRC, LVS, STA,
simulation) in test_block.py. On this 8-core machine the same suite takes about 5 minutes, and
`make` (views, loop, Liberty, datasheets) took 308 s on 6 cores.
