# narrow variant, chosen by rule: the narrowest pitch of the drawing plan over the optimiser's width ranges at 0.13 um, least bounding box among those
# written by python3 -m skysizer.variants sizes; pitch 2620 nm, committed cell 2680 nm

[sizes]
pd_w = 0.3
pd_l = 0.13
pg_w = 0.3
pg_l = 0.13
pu_w = 0.3
pu_l = 0.13

[predicted]
area_um2 = 8.0303
leakage_pa = 36.005
read_mean_mv = 206.50
read_sigma_mv = 10.61
read_3sigma_mv = 174.67
shortfall_mv = 0.00
tt = {hold_snm_mv = 484.61, read_snm_mv = 217.31, write_margin_mv = 395.87}
ff_m40 = {hold_snm_mv = 478.93, read_snm_mv = 214.34, write_margin_mv = 393.24}
ff_125 = {hold_snm_mv = 429.14, read_snm_mv = 169.01, write_margin_mv = 436.45}
ss_m40 = {hold_snm_mv = 526.86, read_snm_mv = 249.92, write_margin_mv = 356.62}
ss_125 = {hold_snm_mv = 479.58, read_snm_mv = 212.83, write_margin_mv = 396.75}
sf_m40 = {hold_snm_mv = 502.10, read_snm_mv = 256.77, write_margin_mv = 323.36}
sf_125 = {hold_snm_mv = 456.29, read_snm_mv = 218.95, write_margin_mv = 357.64}
fs_m40 = {hold_snm_mv = 493.09, read_snm_mv = 208.46, write_margin_mv = 426.05}
fs_125 = {hold_snm_mv = 444.85, read_snm_mv = 162.14, write_margin_mv = 474.83}
