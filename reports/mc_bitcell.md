# Mismatch of the bitcell margins

The extracted netlist of `sram6t_cell` was simulated with 1000 mismatch samples at corner tt, using `signoff sim signoff/sram6t.toml cell_butterfly cell_write --corner tt --samples 1000 -j 8 --out build/mc`. The project was at commit d1a64df with a clean tree when the report was written. Sigma is the sample standard deviation (N - 1 in the denominator), and the nominal figure comes from the run of corner tt without mismatch.

| figure | limit | nominal (mV) | mean (mV) | sigma (mV) | mean - 3 sigma (mV) | worst (mV) | best (mV) | samples below limit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| hold SNM | at least 300 mV per sample | 488.16 | 478.76 | 7.91 | 455.04 | 448.13 (sample 554) | 499.23 (sample 80) | 0 |
| read SNM | at least 120 mV per sample, at least 30 mV at mean - 3 sigma | 200.21 | 188.57 | 12.40 | 151.37 | 147.68 (sample 274) | 220.26 (sample 61) | 0 |
| write margin | at least 200 mV per sample | 434.62 | 433.34 | 21.21 | 369.70 | 360.64 (sample 623) | 505.61 (sample 38) | 0 |

Every sample meets the limits per sample. The read SNM mean minus three sigma is 151.37 mV, which meets the 30 mV of `cell_read_snm_3sigma`. The sign-off judges that row on 40 samples.
