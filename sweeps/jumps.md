# Output offset jumps over the seeds

Written by `sweeps/jumps_table.py` from `make jumps` (`signoff run sweeps/jumps.toml`) on commit 5e7937e, whose verdict was PASS.
Every corner has 30 fixed-seed mismatch samples of the whole channel at the nominal code 6, each one operating point at every step in one ngspice run of one die. The core is extracted, and bias, the time-gain stage and the followers are schematics.
A single step is the largest change of v(outp) - v(outn) over the seven steps from 7 to 6 down to 1 to 0, and a start is the change from step 0 to step 7, both as magnitudes. Without mismatch both are zero, so the sigma is the root mean square of the samples, the standard deviation of the signed change about zero.

| Corner | Samples | Single step, worst (mV) | Single step, sigma (mV) | Start, worst (mV) | Start, sigma (mV) | Over the limit |
|---|---|---|---|---|---|---|
| tt | 30 of 30 | 0.816 (sample 8) | 0.357 | 2.475 (sample 8) | 1.073 | 0 of 30 above 1 mV, 0 of 30 above 3 mV |
| ss_cold | 30 of 30 | 0.749 (sample 8) | 0.341 | 2.280 (sample 8) | 1.027 | 0 of 30 above 1 mV, 0 of 30 above 3 mV |
| ss_hot | 30 of 30 | 0.834 (sample 8) | 0.345 | 2.641 (sample 8) | 1.085 | 0 of 30 above 1 mV, 0 of 30 above 3 mV |
| ff_cold | 30 of 30 | 0.802 (sample 8) | 0.358 | 2.398 (sample 8) | 1.060 | 0 of 30 above 1 mV, 0 of 30 above 3 mV |
