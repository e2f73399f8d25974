# Channel with its sequencer as transistors

Written by `sweeps/tgc_cells_table.py` from `make tgc-cells` (`signoff run sweeps/tgc_cells.toml`) on commit 626af31. The sequencer's synthesised netlist runs as the kit's standard cells in transistors, in the same transient as the `tgc` bench of `signoff/lna.toml` (7 MHz tone of 3 mV EMF through 500 ohm, code 6, first = 7, dwell = 40). The core is extracted, bias, tgc_stage and the followers are schematics.

Verdict: PASS

| Corner | Step | Output (mV peak) | Error (dB) |
|---|---|---|---|

tt: step 7 loaded 2.42 clocks after the start edge, steps 7 to 1 of 40.00 to 40.00 clocks

| tt | 0 | 81.999 | +0.000 |
| tt | 1 | 57.870 | -0.027 |
| tt | 2 | 40.994 | -0.022 |
| tt | 3 | 29.011 | -0.025 |
| tt | 4 | 20.535 | -0.026 |
| tt | 5 | 14.539 | -0.026 |
| tt | 6 | 10.288 | -0.030 |
| tt | 7 | 7.273 | -0.042 |

tt: worst_step_error_db = 0.0416

