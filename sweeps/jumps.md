# Output offset jumps over the seeds

Written by `sweeps/jumps_table.py` from `make jumps` (`signoff run sweeps/jumps.toml`) on commit 9f0eb1c, whose verdict was FAIL.
Every corner has 30 fixed-seed mismatch samples of the whole channel at the nominal code 6, each one operating point at every step in one ngspice run of one die. The core is extracted, and bias, the time-gain stage and the followers are schematics.
A single step is the largest change of v(outp) - v(outn) over the seven steps from 7 to 6 down to 1 to 0, and a start is the change from step 0 to step 7, both as magnitudes. Without mismatch both are zero, so the sigma is the root mean square of the samples, the standard deviation of the signed change about zero.

| Corner | Samples | Single step, worst (mV) | Single step, sigma (mV) | Start, worst (mV) | Start, sigma (mV) | Over the limit |
|---|---|---|---|---|---|---|
| tt | 30 of 30 | 1.572 (sample 24) | 0.833 | 4.851 (sample 24) | 2.572 | 7 of 30 above 1 mV, 9 of 30 above 3 mV |
| ss_cold | 30 of 30 | 1.543 (sample 24) | 0.808 | 4.787 (sample 24) | 2.508 | 7 of 30 above 1 mV, 8 of 30 above 3 mV |
| ss_hot | 30 of 30 | 1.505 (sample 20) | 0.810 | 4.756 (sample 24) | 2.580 | 7 of 30 above 1 mV, 9 of 30 above 3 mV |
| ff_cold | 30 of 30 | 1.632 (sample 24) | 0.859 | 4.920 (sample 24) | 2.588 | 8 of 30 above 1 mV, 9 of 30 above 3 mV |
