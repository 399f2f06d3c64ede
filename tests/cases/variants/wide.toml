# wide variant, chosen by rule: the first sizes of the classic read and write constraints (cell ratio 1.5 on a 0.20 um access device), where make size starts
# written by python3 -m skysizer.variants sizes; pitch 2730 nm, committed cell 2680 nm

[sizes]
pd_w = 0.3
pd_l = 0.13
pg_w = 0.2
pg_l = 0.13
pu_w = 0.15
pu_l = 0.13

[predicted]
area_um2 = 8.0398
leakage_pa = 18.616
read_mean_mv = 223.10
read_sigma_mv = 11.42
read_3sigma_mv = 188.84
shortfall_mv = 0.00
tt = {hold_snm_mv = 485.43, read_snm_mv = 234.44, write_margin_mv = 377.86}
ff_m40 = {hold_snm_mv = 476.68, read_snm_mv = 234.49, write_margin_mv = 375.07}
ff_125 = {hold_snm_mv = 422.43, read_snm_mv = 180.55, write_margin_mv = 433.37}
ss_m40 = {hold_snm_mv = 529.79, read_snm_mv = 265.61, write_margin_mv = 333.91}
ss_125 = {hold_snm_mv = 479.80, read_snm_mv = 227.01, write_margin_mv = 389.28}
sf_m40 = {hold_snm_mv = 501.59, read_snm_mv = 276.01, write_margin_mv = 298.17}
sf_125 = {hold_snm_mv = 456.32, read_snm_mv = 233.49, write_margin_mv = 348.85}
fs_m40 = {hold_snm_mv = 494.03, read_snm_mv = 224.95, write_margin_mv = 410.08}
fs_125 = {hold_snm_mv = 438.06, read_snm_mv = 174.22, write_margin_mv = 471.46}
