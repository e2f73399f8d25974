# Channel with its sequencer as transistors

Written by `sweeps/tgc_cells_table.py` from `make tgc-cells` (`signoff run sweeps/tgc_cells.toml`) on commit 95aed97. The sequencer's synthesised netlist runs as the kit's standard cells in transistors, in the same transient as the `tgc` bench of `signoff/lna.toml` (7 MHz tone of 3 mV EMF through 500 ohm, code 6, first = 7, dwell = 40). The core is extracted, bias, tgc_stage and the followers are schematics.

Verdict: PASS

| Corner | Step | Output (mV peak) | Error (dB) |
|---|---|---|---|
| tt | 0 | 85.828 | +0.000 |
| tt | 1 | 60.879 | +0.017 |
| tt | 2 | 43.046 | +0.006 |
| tt | 3 | 30.423 | -0.009 |
| tt | 4 | 21.508 | -0.021 |
| tt | 5 | 15.218 | -0.025 |
| tt | 6 | 10.778 | -0.022 |
| tt | 7 | 7.644 | -0.006 |

tt: worst_step_error_db = 0.0254

