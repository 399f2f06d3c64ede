# Mismatch of the bitcell margins

The extracted netlist of `sram6t_cell` was simulated with 1000 mismatch samples at corner tt, using `signoff sim signoff/sram6t.toml cell_butterfly cell_write --corner tt --samples 1000 -j 8 --out build/mc`. The project was at commit 57b2800 with uncommitted changes when the report was written. Sigma is the sample standard deviation (N - 1 in the denominator), and the nominal figure comes from the run of corner tt without mismatch.

| figure | limit | nominal (mV) | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | worst (mV) | best (mV) | samples below limit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hold SNM | at least 300 mV per sample | 488.13 | 477.81 | 8.74 | 451.58 | 445.63 (sample 554) | 500.38 (sample 80) | 0 |
| read SNM | at least 120 mV per sample, at least 30 mV at mean - 3 sigma | 195.69 | 182.92 | 13.36 | 142.84 | 136.92 (sample 780) | 219.36 (sample 61) | 0 |
| write margin | at least 200 mV per sample | 437.62 | 436.02 | 21.47 | 371.62 | 361.63 (sample 623) | 509.61 (sample 38) | 0 |

Every sample meets the limits per sample. The read SNM mean minus three sigma is 142.84 mV, which meets the 30 mV of `cell_read_snm_3sigma`. The sign-off judges that row on 40 samples.
