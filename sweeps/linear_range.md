# Linear input range at each step

Written by `sweeps/linear_range_table.py` from `make linear-range` (`signoff run sweeps/linear_range.toml`) on commit 5e7937e, whose verdict was PASS.
Each figure is the largest source EMF at 7 MHz, through 500 ohm, at which both HD2 and HD3 of v(outp) - v(outn) are at or below -40 dBc, with the channel at the nominal code 6. The core is extracted, and bias, the time-gain stage and the followers are schematics.

The EMF was found by bisection on a log scale between 2 mV, which must meet the limit, and 64 mV, which must miss it, halved 7 times, so each figure lies within 2.7 % below the edge. The search assumes that the distortion rises with the EMF between the two. Every trial is one transient that settles for 7 us and then records 20 cycles at a fixed 1 ns step, and the harmonics are fitted over those cycles with an offset and a slope. The next column gives the least EMF that missed, and the harmonic that missed there.

| Step | tt (mV) | tt, missed at | ss_hot (mV) | ss_hot, missed at |
|---|---|---|---|---|
| 0 | 9.62 | 9.88 mV (HD3) | 10.72 | 11.01 mV (HD3) |
| 1 | 14.05 | 14.44 mV (HD2) | 12.61 | 12.95 mV (HD2) |
| 2 | 14.83 | 15.24 mV (HD2) | 13.31 | 13.68 mV (HD2) |
| 3 | 14.83 | 15.24 mV (HD2) | 13.31 | 13.68 mV (HD2) |
| 4 | 14.44 | 14.83 mV (HD2) | 13.31 | 13.68 mV (HD2) |
| 5 | 14.44 | 14.83 mV (HD2) | 12.95 | 13.31 mV (HD2) |
| 6 | 14.05 | 14.44 mV (HD2) | 12.95 | 13.31 mV (HD2) |
| 7 | 14.05 | 14.44 mV (HD2) | 12.95 | 13.31 mV (HD2) |
