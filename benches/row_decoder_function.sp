sram6t_row_decoder function over all 16 addresses on the extracted decoder
.param vdd=1.2
.lib cornerMOSlv.lib mos_tt
.include ../build/extracted/sram6t_row_decoder.spice
.include ../build/extracted/sram6t_cell.spice

vdd vdd 0 {vdd}
vcell vdd_cell 0 {vdd}
xdec a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 sram6t_row_decoder
va0 a0 0 pwl(0n 0 3n 0 3.05n {vdd} 6n {vdd} 6.05n 0 9n 0 9.05n {vdd} 12n {vdd} 12.05n 0 15n 0 15.05n {vdd} 18n {vdd} 18.05n 0 21n 0 21.05n {vdd} 24n {vdd} 24.05n 0 27n 0 27.05n {vdd} 30n {vdd} 30.05n 0 33n 0 33.05n {vdd} 36n {vdd} 36.05n 0 39n 0 39.05n {vdd} 42n {vdd} 42.05n 0 45n 0 45.05n {vdd})
va1 a1 0 pwl(0n 0 6n 0 6.05n {vdd} 12n {vdd} 12.05n 0 18n 0 18.05n {vdd} 24n {vdd} 24.05n 0 30n 0 30.05n {vdd} 36n {vdd} 36.05n 0 42n 0 42.05n {vdd})
va2 a2 0 pwl(0n 0 12n 0 12.05n {vdd} 24n {vdd} 24.05n 0 36n 0 36.05n {vdd})
va3 a3 0 pwl(0n 0 24n 0 24.05n {vdd})
vwlen wlen 0 pwl(0 0 0.5n 0 0.55n {vdd} 1.6n {vdd} 1.65n 0 3.5n 0 3.55n {vdd} 4.6n {vdd} 4.65n 0 6.5n 0 6.55n {vdd} 7.6n {vdd} 7.65n 0 9.5n 0 9.55n {vdd} 10.6n {vdd} 10.65n 0 12.5n 0 12.55n {vdd} 13.6n {vdd} 13.65n 0 15.5n 0 15.55n {vdd} 16.6n {vdd} 16.65n 0 18.5n 0 18.55n {vdd} 19.6n {vdd} 19.65n 0 21.5n 0 21.55n {vdd} 22.6n {vdd} 22.65n 0 24.5n 0 24.55n {vdd} 25.6n {vdd} 25.65n 0 27.5n 0 27.55n {vdd} 28.6n {vdd} 28.65n 0 30.5n 0 30.55n {vdd} 31.6n {vdd} 31.65n 0 33.5n 0 33.55n {vdd} 34.6n {vdd} 34.65n 0 36.5n 0 36.55n {vdd} 37.6n {vdd} 37.65n 0 39.5n 0 39.55n {vdd} 40.6n {vdd} 40.65n 0 42.5n 0 42.55n {vdd} 43.6n {vdd} 43.65n 0 45.5n 0 45.55n {vdd} 46.6n {vdd} 46.65n 0)

* word lines: 16 extracted cells each, with the Metal2 between neighbours
* (2.68 um at 0.2 um wide, 88 mohm per square typical)
.param rcell=1.18
rw0_0 wl0 wl0_0 {rcell}
rw0_1 wl0_0 wl0_1 {rcell}
rw0_2 wl0_1 wl0_2 {rcell}
rw0_3 wl0_2 wl0_3 {rcell}
rw0_4 wl0_3 wl0_4 {rcell}
rw0_5 wl0_4 wl0_5 {rcell}
rw0_6 wl0_5 wl0_6 {rcell}
rw0_7 wl0_6 wl0_7 {rcell}
rw0_8 wl0_7 wl0_8 {rcell}
rw0_9 wl0_8 wl0_9 {rcell}
rw0_10 wl0_9 wl0_10 {rcell}
rw0_11 wl0_10 wl0_11 {rcell}
rw0_12 wl0_11 wl0_12 {rcell}
rw0_13 wl0_12 wl0_13 {rcell}
rw0_14 wl0_13 wl0_14 {rcell}
rw0_15 wl0_14 wl0_15 {rcell}
xc0_0 bl0 blb0 wl0_0 vdd_cell 0 sram6t_cell
xc0_1 bl1 blb1 wl0_1 vdd_cell 0 sram6t_cell
xc0_2 bl2 blb2 wl0_2 vdd_cell 0 sram6t_cell
xc0_3 bl3 blb3 wl0_3 vdd_cell 0 sram6t_cell
xc0_4 bl4 blb4 wl0_4 vdd_cell 0 sram6t_cell
xc0_5 bl5 blb5 wl0_5 vdd_cell 0 sram6t_cell
xc0_6 bl6 blb6 wl0_6 vdd_cell 0 sram6t_cell
xc0_7 bl7 blb7 wl0_7 vdd_cell 0 sram6t_cell
xc0_8 bl8 blb8 wl0_8 vdd_cell 0 sram6t_cell
xc0_9 bl9 blb9 wl0_9 vdd_cell 0 sram6t_cell
xc0_10 bl10 blb10 wl0_10 vdd_cell 0 sram6t_cell
xc0_11 bl11 blb11 wl0_11 vdd_cell 0 sram6t_cell
xc0_12 bl12 blb12 wl0_12 vdd_cell 0 sram6t_cell
xc0_13 bl13 blb13 wl0_13 vdd_cell 0 sram6t_cell
xc0_14 bl14 blb14 wl0_14 vdd_cell 0 sram6t_cell
xc0_15 bl15 blb15 wl0_15 vdd_cell 0 sram6t_cell
rw1_0 wl1 wl1_0 {rcell}
rw1_1 wl1_0 wl1_1 {rcell}
rw1_2 wl1_1 wl1_2 {rcell}
rw1_3 wl1_2 wl1_3 {rcell}
rw1_4 wl1_3 wl1_4 {rcell}
rw1_5 wl1_4 wl1_5 {rcell}
rw1_6 wl1_5 wl1_6 {rcell}
rw1_7 wl1_6 wl1_7 {rcell}
rw1_8 wl1_7 wl1_8 {rcell}
rw1_9 wl1_8 wl1_9 {rcell}
rw1_10 wl1_9 wl1_10 {rcell}
rw1_11 wl1_10 wl1_11 {rcell}
rw1_12 wl1_11 wl1_12 {rcell}
rw1_13 wl1_12 wl1_13 {rcell}
rw1_14 wl1_13 wl1_14 {rcell}
rw1_15 wl1_14 wl1_15 {rcell}
xc1_0 bl0 blb0 wl1_0 vdd_cell 0 sram6t_cell
xc1_1 bl1 blb1 wl1_1 vdd_cell 0 sram6t_cell
xc1_2 bl2 blb2 wl1_2 vdd_cell 0 sram6t_cell
xc1_3 bl3 blb3 wl1_3 vdd_cell 0 sram6t_cell
xc1_4 bl4 blb4 wl1_4 vdd_cell 0 sram6t_cell
xc1_5 bl5 blb5 wl1_5 vdd_cell 0 sram6t_cell
xc1_6 bl6 blb6 wl1_6 vdd_cell 0 sram6t_cell
xc1_7 bl7 blb7 wl1_7 vdd_cell 0 sram6t_cell
xc1_8 bl8 blb8 wl1_8 vdd_cell 0 sram6t_cell
xc1_9 bl9 blb9 wl1_9 vdd_cell 0 sram6t_cell
xc1_10 bl10 blb10 wl1_10 vdd_cell 0 sram6t_cell
xc1_11 bl11 blb11 wl1_11 vdd_cell 0 sram6t_cell
xc1_12 bl12 blb12 wl1_12 vdd_cell 0 sram6t_cell
xc1_13 bl13 blb13 wl1_13 vdd_cell 0 sram6t_cell
xc1_14 bl14 blb14 wl1_14 vdd_cell 0 sram6t_cell
xc1_15 bl15 blb15 wl1_15 vdd_cell 0 sram6t_cell
rw2_0 wl2 wl2_0 {rcell}
rw2_1 wl2_0 wl2_1 {rcell}
rw2_2 wl2_1 wl2_2 {rcell}
rw2_3 wl2_2 wl2_3 {rcell}
rw2_4 wl2_3 wl2_4 {rcell}
rw2_5 wl2_4 wl2_5 {rcell}
rw2_6 wl2_5 wl2_6 {rcell}
rw2_7 wl2_6 wl2_7 {rcell}
rw2_8 wl2_7 wl2_8 {rcell}
rw2_9 wl2_8 wl2_9 {rcell}
rw2_10 wl2_9 wl2_10 {rcell}
rw2_11 wl2_10 wl2_11 {rcell}
rw2_12 wl2_11 wl2_12 {rcell}
rw2_13 wl2_12 wl2_13 {rcell}
rw2_14 wl2_13 wl2_14 {rcell}
rw2_15 wl2_14 wl2_15 {rcell}
xc2_0 bl0 blb0 wl2_0 vdd_cell 0 sram6t_cell
xc2_1 bl1 blb1 wl2_1 vdd_cell 0 sram6t_cell
xc2_2 bl2 blb2 wl2_2 vdd_cell 0 sram6t_cell
xc2_3 bl3 blb3 wl2_3 vdd_cell 0 sram6t_cell
xc2_4 bl4 blb4 wl2_4 vdd_cell 0 sram6t_cell
xc2_5 bl5 blb5 wl2_5 vdd_cell 0 sram6t_cell
xc2_6 bl6 blb6 wl2_6 vdd_cell 0 sram6t_cell
xc2_7 bl7 blb7 wl2_7 vdd_cell 0 sram6t_cell
xc2_8 bl8 blb8 wl2_8 vdd_cell 0 sram6t_cell
xc2_9 bl9 blb9 wl2_9 vdd_cell 0 sram6t_cell
xc2_10 bl10 blb10 wl2_10 vdd_cell 0 sram6t_cell
xc2_11 bl11 blb11 wl2_11 vdd_cell 0 sram6t_cell
xc2_12 bl12 blb12 wl2_12 vdd_cell 0 sram6t_cell
xc2_13 bl13 blb13 wl2_13 vdd_cell 0 sram6t_cell
xc2_14 bl14 blb14 wl2_14 vdd_cell 0 sram6t_cell
xc2_15 bl15 blb15 wl2_15 vdd_cell 0 sram6t_cell
rw3_0 wl3 wl3_0 {rcell}
rw3_1 wl3_0 wl3_1 {rcell}
rw3_2 wl3_1 wl3_2 {rcell}
rw3_3 wl3_2 wl3_3 {rcell}
rw3_4 wl3_3 wl3_4 {rcell}
rw3_5 wl3_4 wl3_5 {rcell}
rw3_6 wl3_5 wl3_6 {rcell}
rw3_7 wl3_6 wl3_7 {rcell}
rw3_8 wl3_7 wl3_8 {rcell}
rw3_9 wl3_8 wl3_9 {rcell}
rw3_10 wl3_9 wl3_10 {rcell}
rw3_11 wl3_10 wl3_11 {rcell}
rw3_12 wl3_11 wl3_12 {rcell}
rw3_13 wl3_12 wl3_13 {rcell}
rw3_14 wl3_13 wl3_14 {rcell}
rw3_15 wl3_14 wl3_15 {rcell}
xc3_0 bl0 blb0 wl3_0 vdd_cell 0 sram6t_cell
xc3_1 bl1 blb1 wl3_1 vdd_cell 0 sram6t_cell
xc3_2 bl2 blb2 wl3_2 vdd_cell 0 sram6t_cell
xc3_3 bl3 blb3 wl3_3 vdd_cell 0 sram6t_cell
xc3_4 bl4 blb4 wl3_4 vdd_cell 0 sram6t_cell
xc3_5 bl5 blb5 wl3_5 vdd_cell 0 sram6t_cell
xc3_6 bl6 blb6 wl3_6 vdd_cell 0 sram6t_cell
xc3_7 bl7 blb7 wl3_7 vdd_cell 0 sram6t_cell
xc3_8 bl8 blb8 wl3_8 vdd_cell 0 sram6t_cell
xc3_9 bl9 blb9 wl3_9 vdd_cell 0 sram6t_cell
xc3_10 bl10 blb10 wl3_10 vdd_cell 0 sram6t_cell
xc3_11 bl11 blb11 wl3_11 vdd_cell 0 sram6t_cell
xc3_12 bl12 blb12 wl3_12 vdd_cell 0 sram6t_cell
xc3_13 bl13 blb13 wl3_13 vdd_cell 0 sram6t_cell
xc3_14 bl14 blb14 wl3_14 vdd_cell 0 sram6t_cell
xc3_15 bl15 blb15 wl3_15 vdd_cell 0 sram6t_cell
rw4_0 wl4 wl4_0 {rcell}
rw4_1 wl4_0 wl4_1 {rcell}
rw4_2 wl4_1 wl4_2 {rcell}
rw4_3 wl4_2 wl4_3 {rcell}
rw4_4 wl4_3 wl4_4 {rcell}
rw4_5 wl4_4 wl4_5 {rcell}
rw4_6 wl4_5 wl4_6 {rcell}
rw4_7 wl4_6 wl4_7 {rcell}
rw4_8 wl4_7 wl4_8 {rcell}
rw4_9 wl4_8 wl4_9 {rcell}
rw4_10 wl4_9 wl4_10 {rcell}
rw4_11 wl4_10 wl4_11 {rcell}
rw4_12 wl4_11 wl4_12 {rcell}
rw4_13 wl4_12 wl4_13 {rcell}
rw4_14 wl4_13 wl4_14 {rcell}
rw4_15 wl4_14 wl4_15 {rcell}
xc4_0 bl0 blb0 wl4_0 vdd_cell 0 sram6t_cell
xc4_1 bl1 blb1 wl4_1 vdd_cell 0 sram6t_cell
xc4_2 bl2 blb2 wl4_2 vdd_cell 0 sram6t_cell
xc4_3 bl3 blb3 wl4_3 vdd_cell 0 sram6t_cell
xc4_4 bl4 blb4 wl4_4 vdd_cell 0 sram6t_cell
xc4_5 bl5 blb5 wl4_5 vdd_cell 0 sram6t_cell
xc4_6 bl6 blb6 wl4_6 vdd_cell 0 sram6t_cell
xc4_7 bl7 blb7 wl4_7 vdd_cell 0 sram6t_cell
xc4_8 bl8 blb8 wl4_8 vdd_cell 0 sram6t_cell
xc4_9 bl9 blb9 wl4_9 vdd_cell 0 sram6t_cell
xc4_10 bl10 blb10 wl4_10 vdd_cell 0 sram6t_cell
xc4_11 bl11 blb11 wl4_11 vdd_cell 0 sram6t_cell
xc4_12 bl12 blb12 wl4_12 vdd_cell 0 sram6t_cell
xc4_13 bl13 blb13 wl4_13 vdd_cell 0 sram6t_cell
xc4_14 bl14 blb14 wl4_14 vdd_cell 0 sram6t_cell
xc4_15 bl15 blb15 wl4_15 vdd_cell 0 sram6t_cell
rw5_0 wl5 wl5_0 {rcell}
rw5_1 wl5_0 wl5_1 {rcell}
rw5_2 wl5_1 wl5_2 {rcell}
rw5_3 wl5_2 wl5_3 {rcell}
rw5_4 wl5_3 wl5_4 {rcell}
rw5_5 wl5_4 wl5_5 {rcell}
rw5_6 wl5_5 wl5_6 {rcell}
rw5_7 wl5_6 wl5_7 {rcell}
rw5_8 wl5_7 wl5_8 {rcell}
rw5_9 wl5_8 wl5_9 {rcell}
rw5_10 wl5_9 wl5_10 {rcell}
rw5_11 wl5_10 wl5_11 {rcell}
rw5_12 wl5_11 wl5_12 {rcell}
rw5_13 wl5_12 wl5_13 {rcell}
rw5_14 wl5_13 wl5_14 {rcell}
rw5_15 wl5_14 wl5_15 {rcell}
xc5_0 bl0 blb0 wl5_0 vdd_cell 0 sram6t_cell
xc5_1 bl1 blb1 wl5_1 vdd_cell 0 sram6t_cell
xc5_2 bl2 blb2 wl5_2 vdd_cell 0 sram6t_cell
xc5_3 bl3 blb3 wl5_3 vdd_cell 0 sram6t_cell
xc5_4 bl4 blb4 wl5_4 vdd_cell 0 sram6t_cell
xc5_5 bl5 blb5 wl5_5 vdd_cell 0 sram6t_cell
xc5_6 bl6 blb6 wl5_6 vdd_cell 0 sram6t_cell
xc5_7 bl7 blb7 wl5_7 vdd_cell 0 sram6t_cell
xc5_8 bl8 blb8 wl5_8 vdd_cell 0 sram6t_cell
xc5_9 bl9 blb9 wl5_9 vdd_cell 0 sram6t_cell
xc5_10 bl10 blb10 wl5_10 vdd_cell 0 sram6t_cell
xc5_11 bl11 blb11 wl5_11 vdd_cell 0 sram6t_cell
xc5_12 bl12 blb12 wl5_12 vdd_cell 0 sram6t_cell
xc5_13 bl13 blb13 wl5_13 vdd_cell 0 sram6t_cell
xc5_14 bl14 blb14 wl5_14 vdd_cell 0 sram6t_cell
xc5_15 bl15 blb15 wl5_15 vdd_cell 0 sram6t_cell
rw6_0 wl6 wl6_0 {rcell}
rw6_1 wl6_0 wl6_1 {rcell}
rw6_2 wl6_1 wl6_2 {rcell}
rw6_3 wl6_2 wl6_3 {rcell}
rw6_4 wl6_3 wl6_4 {rcell}
rw6_5 wl6_4 wl6_5 {rcell}
rw6_6 wl6_5 wl6_6 {rcell}
rw6_7 wl6_6 wl6_7 {rcell}
rw6_8 wl6_7 wl6_8 {rcell}
rw6_9 wl6_8 wl6_9 {rcell}
rw6_10 wl6_9 wl6_10 {rcell}
rw6_11 wl6_10 wl6_11 {rcell}
rw6_12 wl6_11 wl6_12 {rcell}
rw6_13 wl6_12 wl6_13 {rcell}
rw6_14 wl6_13 wl6_14 {rcell}
rw6_15 wl6_14 wl6_15 {rcell}
xc6_0 bl0 blb0 wl6_0 vdd_cell 0 sram6t_cell
xc6_1 bl1 blb1 wl6_1 vdd_cell 0 sram6t_cell
xc6_2 bl2 blb2 wl6_2 vdd_cell 0 sram6t_cell
xc6_3 bl3 blb3 wl6_3 vdd_cell 0 sram6t_cell
xc6_4 bl4 blb4 wl6_4 vdd_cell 0 sram6t_cell
xc6_5 bl5 blb5 wl6_5 vdd_cell 0 sram6t_cell
xc6_6 bl6 blb6 wl6_6 vdd_cell 0 sram6t_cell
xc6_7 bl7 blb7 wl6_7 vdd_cell 0 sram6t_cell
xc6_8 bl8 blb8 wl6_8 vdd_cell 0 sram6t_cell
xc6_9 bl9 blb9 wl6_9 vdd_cell 0 sram6t_cell
xc6_10 bl10 blb10 wl6_10 vdd_cell 0 sram6t_cell
xc6_11 bl11 blb11 wl6_11 vdd_cell 0 sram6t_cell
xc6_12 bl12 blb12 wl6_12 vdd_cell 0 sram6t_cell
xc6_13 bl13 blb13 wl6_13 vdd_cell 0 sram6t_cell
xc6_14 bl14 blb14 wl6_14 vdd_cell 0 sram6t_cell
xc6_15 bl15 blb15 wl6_15 vdd_cell 0 sram6t_cell
rw7_0 wl7 wl7_0 {rcell}
rw7_1 wl7_0 wl7_1 {rcell}
rw7_2 wl7_1 wl7_2 {rcell}
rw7_3 wl7_2 wl7_3 {rcell}
rw7_4 wl7_3 wl7_4 {rcell}
rw7_5 wl7_4 wl7_5 {rcell}
rw7_6 wl7_5 wl7_6 {rcell}
rw7_7 wl7_6 wl7_7 {rcell}
rw7_8 wl7_7 wl7_8 {rcell}
rw7_9 wl7_8 wl7_9 {rcell}
rw7_10 wl7_9 wl7_10 {rcell}
rw7_11 wl7_10 wl7_11 {rcell}
rw7_12 wl7_11 wl7_12 {rcell}
rw7_13 wl7_12 wl7_13 {rcell}
rw7_14 wl7_13 wl7_14 {rcell}
rw7_15 wl7_14 wl7_15 {rcell}
xc7_0 bl0 blb0 wl7_0 vdd_cell 0 sram6t_cell
xc7_1 bl1 blb1 wl7_1 vdd_cell 0 sram6t_cell
xc7_2 bl2 blb2 wl7_2 vdd_cell 0 sram6t_cell
xc7_3 bl3 blb3 wl7_3 vdd_cell 0 sram6t_cell
xc7_4 bl4 blb4 wl7_4 vdd_cell 0 sram6t_cell
xc7_5 bl5 blb5 wl7_5 vdd_cell 0 sram6t_cell
xc7_6 bl6 blb6 wl7_6 vdd_cell 0 sram6t_cell
xc7_7 bl7 blb7 wl7_7 vdd_cell 0 sram6t_cell
xc7_8 bl8 blb8 wl7_8 vdd_cell 0 sram6t_cell
xc7_9 bl9 blb9 wl7_9 vdd_cell 0 sram6t_cell
xc7_10 bl10 blb10 wl7_10 vdd_cell 0 sram6t_cell
xc7_11 bl11 blb11 wl7_11 vdd_cell 0 sram6t_cell
xc7_12 bl12 blb12 wl7_12 vdd_cell 0 sram6t_cell
xc7_13 bl13 blb13 wl7_13 vdd_cell 0 sram6t_cell
xc7_14 bl14 blb14 wl7_14 vdd_cell 0 sram6t_cell
xc7_15 bl15 blb15 wl7_15 vdd_cell 0 sram6t_cell
rw8_0 wl8 wl8_0 {rcell}
rw8_1 wl8_0 wl8_1 {rcell}
rw8_2 wl8_1 wl8_2 {rcell}
rw8_3 wl8_2 wl8_3 {rcell}
rw8_4 wl8_3 wl8_4 {rcell}
rw8_5 wl8_4 wl8_5 {rcell}
rw8_6 wl8_5 wl8_6 {rcell}
rw8_7 wl8_6 wl8_7 {rcell}
rw8_8 wl8_7 wl8_8 {rcell}
rw8_9 wl8_8 wl8_9 {rcell}
rw8_10 wl8_9 wl8_10 {rcell}
rw8_11 wl8_10 wl8_11 {rcell}
rw8_12 wl8_11 wl8_12 {rcell}
rw8_13 wl8_12 wl8_13 {rcell}
rw8_14 wl8_13 wl8_14 {rcell}
rw8_15 wl8_14 wl8_15 {rcell}
xc8_0 bl0 blb0 wl8_0 vdd_cell 0 sram6t_cell
xc8_1 bl1 blb1 wl8_1 vdd_cell 0 sram6t_cell
xc8_2 bl2 blb2 wl8_2 vdd_cell 0 sram6t_cell
xc8_3 bl3 blb3 wl8_3 vdd_cell 0 sram6t_cell
xc8_4 bl4 blb4 wl8_4 vdd_cell 0 sram6t_cell
xc8_5 bl5 blb5 wl8_5 vdd_cell 0 sram6t_cell
xc8_6 bl6 blb6 wl8_6 vdd_cell 0 sram6t_cell
xc8_7 bl7 blb7 wl8_7 vdd_cell 0 sram6t_cell
xc8_8 bl8 blb8 wl8_8 vdd_cell 0 sram6t_cell
xc8_9 bl9 blb9 wl8_9 vdd_cell 0 sram6t_cell
xc8_10 bl10 blb10 wl8_10 vdd_cell 0 sram6t_cell
xc8_11 bl11 blb11 wl8_11 vdd_cell 0 sram6t_cell
xc8_12 bl12 blb12 wl8_12 vdd_cell 0 sram6t_cell
xc8_13 bl13 blb13 wl8_13 vdd_cell 0 sram6t_cell
xc8_14 bl14 blb14 wl8_14 vdd_cell 0 sram6t_cell
xc8_15 bl15 blb15 wl8_15 vdd_cell 0 sram6t_cell
rw9_0 wl9 wl9_0 {rcell}
rw9_1 wl9_0 wl9_1 {rcell}
rw9_2 wl9_1 wl9_2 {rcell}
rw9_3 wl9_2 wl9_3 {rcell}
rw9_4 wl9_3 wl9_4 {rcell}
rw9_5 wl9_4 wl9_5 {rcell}
rw9_6 wl9_5 wl9_6 {rcell}
rw9_7 wl9_6 wl9_7 {rcell}
rw9_8 wl9_7 wl9_8 {rcell}
rw9_9 wl9_8 wl9_9 {rcell}
rw9_10 wl9_9 wl9_10 {rcell}
rw9_11 wl9_10 wl9_11 {rcell}
rw9_12 wl9_11 wl9_12 {rcell}
rw9_13 wl9_12 wl9_13 {rcell}
rw9_14 wl9_13 wl9_14 {rcell}
rw9_15 wl9_14 wl9_15 {rcell}
xc9_0 bl0 blb0 wl9_0 vdd_cell 0 sram6t_cell
xc9_1 bl1 blb1 wl9_1 vdd_cell 0 sram6t_cell
xc9_2 bl2 blb2 wl9_2 vdd_cell 0 sram6t_cell
xc9_3 bl3 blb3 wl9_3 vdd_cell 0 sram6t_cell
xc9_4 bl4 blb4 wl9_4 vdd_cell 0 sram6t_cell
xc9_5 bl5 blb5 wl9_5 vdd_cell 0 sram6t_cell
xc9_6 bl6 blb6 wl9_6 vdd_cell 0 sram6t_cell
xc9_7 bl7 blb7 wl9_7 vdd_cell 0 sram6t_cell
xc9_8 bl8 blb8 wl9_8 vdd_cell 0 sram6t_cell
xc9_9 bl9 blb9 wl9_9 vdd_cell 0 sram6t_cell
xc9_10 bl10 blb10 wl9_10 vdd_cell 0 sram6t_cell
xc9_11 bl11 blb11 wl9_11 vdd_cell 0 sram6t_cell
xc9_12 bl12 blb12 wl9_12 vdd_cell 0 sram6t_cell
xc9_13 bl13 blb13 wl9_13 vdd_cell 0 sram6t_cell
xc9_14 bl14 blb14 wl9_14 vdd_cell 0 sram6t_cell
xc9_15 bl15 blb15 wl9_15 vdd_cell 0 sram6t_cell
rw10_0 wl10 wl10_0 {rcell}
rw10_1 wl10_0 wl10_1 {rcell}
rw10_2 wl10_1 wl10_2 {rcell}
rw10_3 wl10_2 wl10_3 {rcell}
rw10_4 wl10_3 wl10_4 {rcell}
rw10_5 wl10_4 wl10_5 {rcell}
rw10_6 wl10_5 wl10_6 {rcell}
rw10_7 wl10_6 wl10_7 {rcell}
rw10_8 wl10_7 wl10_8 {rcell}
rw10_9 wl10_8 wl10_9 {rcell}
rw10_10 wl10_9 wl10_10 {rcell}
rw10_11 wl10_10 wl10_11 {rcell}
rw10_12 wl10_11 wl10_12 {rcell}
rw10_13 wl10_12 wl10_13 {rcell}
rw10_14 wl10_13 wl10_14 {rcell}
rw10_15 wl10_14 wl10_15 {rcell}
xc10_0 bl0 blb0 wl10_0 vdd_cell 0 sram6t_cell
xc10_1 bl1 blb1 wl10_1 vdd_cell 0 sram6t_cell
xc10_2 bl2 blb2 wl10_2 vdd_cell 0 sram6t_cell
xc10_3 bl3 blb3 wl10_3 vdd_cell 0 sram6t_cell
xc10_4 bl4 blb4 wl10_4 vdd_cell 0 sram6t_cell
xc10_5 bl5 blb5 wl10_5 vdd_cell 0 sram6t_cell
xc10_6 bl6 blb6 wl10_6 vdd_cell 0 sram6t_cell
xc10_7 bl7 blb7 wl10_7 vdd_cell 0 sram6t_cell
xc10_8 bl8 blb8 wl10_8 vdd_cell 0 sram6t_cell
xc10_9 bl9 blb9 wl10_9 vdd_cell 0 sram6t_cell
xc10_10 bl10 blb10 wl10_10 vdd_cell 0 sram6t_cell
xc10_11 bl11 blb11 wl10_11 vdd_cell 0 sram6t_cell
xc10_12 bl12 blb12 wl10_12 vdd_cell 0 sram6t_cell
xc10_13 bl13 blb13 wl10_13 vdd_cell 0 sram6t_cell
xc10_14 bl14 blb14 wl10_14 vdd_cell 0 sram6t_cell
xc10_15 bl15 blb15 wl10_15 vdd_cell 0 sram6t_cell
rw11_0 wl11 wl11_0 {rcell}
rw11_1 wl11_0 wl11_1 {rcell}
rw11_2 wl11_1 wl11_2 {rcell}
rw11_3 wl11_2 wl11_3 {rcell}
rw11_4 wl11_3 wl11_4 {rcell}
rw11_5 wl11_4 wl11_5 {rcell}
rw11_6 wl11_5 wl11_6 {rcell}
rw11_7 wl11_6 wl11_7 {rcell}
rw11_8 wl11_7 wl11_8 {rcell}
rw11_9 wl11_8 wl11_9 {rcell}
rw11_10 wl11_9 wl11_10 {rcell}
rw11_11 wl11_10 wl11_11 {rcell}
rw11_12 wl11_11 wl11_12 {rcell}
rw11_13 wl11_12 wl11_13 {rcell}
rw11_14 wl11_13 wl11_14 {rcell}
rw11_15 wl11_14 wl11_15 {rcell}
xc11_0 bl0 blb0 wl11_0 vdd_cell 0 sram6t_cell
xc11_1 bl1 blb1 wl11_1 vdd_cell 0 sram6t_cell
xc11_2 bl2 blb2 wl11_2 vdd_cell 0 sram6t_cell
xc11_3 bl3 blb3 wl11_3 vdd_cell 0 sram6t_cell
xc11_4 bl4 blb4 wl11_4 vdd_cell 0 sram6t_cell
xc11_5 bl5 blb5 wl11_5 vdd_cell 0 sram6t_cell
xc11_6 bl6 blb6 wl11_6 vdd_cell 0 sram6t_cell
xc11_7 bl7 blb7 wl11_7 vdd_cell 0 sram6t_cell
xc11_8 bl8 blb8 wl11_8 vdd_cell 0 sram6t_cell
xc11_9 bl9 blb9 wl11_9 vdd_cell 0 sram6t_cell
xc11_10 bl10 blb10 wl11_10 vdd_cell 0 sram6t_cell
xc11_11 bl11 blb11 wl11_11 vdd_cell 0 sram6t_cell
xc11_12 bl12 blb12 wl11_12 vdd_cell 0 sram6t_cell
xc11_13 bl13 blb13 wl11_13 vdd_cell 0 sram6t_cell
xc11_14 bl14 blb14 wl11_14 vdd_cell 0 sram6t_cell
xc11_15 bl15 blb15 wl11_15 vdd_cell 0 sram6t_cell
rw12_0 wl12 wl12_0 {rcell}
rw12_1 wl12_0 wl12_1 {rcell}
rw12_2 wl12_1 wl12_2 {rcell}
rw12_3 wl12_2 wl12_3 {rcell}
rw12_4 wl12_3 wl12_4 {rcell}
rw12_5 wl12_4 wl12_5 {rcell}
rw12_6 wl12_5 wl12_6 {rcell}
rw12_7 wl12_6 wl12_7 {rcell}
rw12_8 wl12_7 wl12_8 {rcell}
rw12_9 wl12_8 wl12_9 {rcell}
rw12_10 wl12_9 wl12_10 {rcell}
rw12_11 wl12_10 wl12_11 {rcell}
rw12_12 wl12_11 wl12_12 {rcell}
rw12_13 wl12_12 wl12_13 {rcell}
rw12_14 wl12_13 wl12_14 {rcell}
rw12_15 wl12_14 wl12_15 {rcell}
xc12_0 bl0 blb0 wl12_0 vdd_cell 0 sram6t_cell
xc12_1 bl1 blb1 wl12_1 vdd_cell 0 sram6t_cell
xc12_2 bl2 blb2 wl12_2 vdd_cell 0 sram6t_cell
xc12_3 bl3 blb3 wl12_3 vdd_cell 0 sram6t_cell
xc12_4 bl4 blb4 wl12_4 vdd_cell 0 sram6t_cell
xc12_5 bl5 blb5 wl12_5 vdd_cell 0 sram6t_cell
xc12_6 bl6 blb6 wl12_6 vdd_cell 0 sram6t_cell
xc12_7 bl7 blb7 wl12_7 vdd_cell 0 sram6t_cell
xc12_8 bl8 blb8 wl12_8 vdd_cell 0 sram6t_cell
xc12_9 bl9 blb9 wl12_9 vdd_cell 0 sram6t_cell
xc12_10 bl10 blb10 wl12_10 vdd_cell 0 sram6t_cell
xc12_11 bl11 blb11 wl12_11 vdd_cell 0 sram6t_cell
xc12_12 bl12 blb12 wl12_12 vdd_cell 0 sram6t_cell
xc12_13 bl13 blb13 wl12_13 vdd_cell 0 sram6t_cell
xc12_14 bl14 blb14 wl12_14 vdd_cell 0 sram6t_cell
xc12_15 bl15 blb15 wl12_15 vdd_cell 0 sram6t_cell
rw13_0 wl13 wl13_0 {rcell}
rw13_1 wl13_0 wl13_1 {rcell}
rw13_2 wl13_1 wl13_2 {rcell}
rw13_3 wl13_2 wl13_3 {rcell}
rw13_4 wl13_3 wl13_4 {rcell}
rw13_5 wl13_4 wl13_5 {rcell}
rw13_6 wl13_5 wl13_6 {rcell}
rw13_7 wl13_6 wl13_7 {rcell}
rw13_8 wl13_7 wl13_8 {rcell}
rw13_9 wl13_8 wl13_9 {rcell}
rw13_10 wl13_9 wl13_10 {rcell}
rw13_11 wl13_10 wl13_11 {rcell}
rw13_12 wl13_11 wl13_12 {rcell}
rw13_13 wl13_12 wl13_13 {rcell}
rw13_14 wl13_13 wl13_14 {rcell}
rw13_15 wl13_14 wl13_15 {rcell}
xc13_0 bl0 blb0 wl13_0 vdd_cell 0 sram6t_cell
xc13_1 bl1 blb1 wl13_1 vdd_cell 0 sram6t_cell
xc13_2 bl2 blb2 wl13_2 vdd_cell 0 sram6t_cell
xc13_3 bl3 blb3 wl13_3 vdd_cell 0 sram6t_cell
xc13_4 bl4 blb4 wl13_4 vdd_cell 0 sram6t_cell
xc13_5 bl5 blb5 wl13_5 vdd_cell 0 sram6t_cell
xc13_6 bl6 blb6 wl13_6 vdd_cell 0 sram6t_cell
xc13_7 bl7 blb7 wl13_7 vdd_cell 0 sram6t_cell
xc13_8 bl8 blb8 wl13_8 vdd_cell 0 sram6t_cell
xc13_9 bl9 blb9 wl13_9 vdd_cell 0 sram6t_cell
xc13_10 bl10 blb10 wl13_10 vdd_cell 0 sram6t_cell
xc13_11 bl11 blb11 wl13_11 vdd_cell 0 sram6t_cell
xc13_12 bl12 blb12 wl13_12 vdd_cell 0 sram6t_cell
xc13_13 bl13 blb13 wl13_13 vdd_cell 0 sram6t_cell
xc13_14 bl14 blb14 wl13_14 vdd_cell 0 sram6t_cell
xc13_15 bl15 blb15 wl13_15 vdd_cell 0 sram6t_cell
rw14_0 wl14 wl14_0 {rcell}
rw14_1 wl14_0 wl14_1 {rcell}
rw14_2 wl14_1 wl14_2 {rcell}
rw14_3 wl14_2 wl14_3 {rcell}
rw14_4 wl14_3 wl14_4 {rcell}
rw14_5 wl14_4 wl14_5 {rcell}
rw14_6 wl14_5 wl14_6 {rcell}
rw14_7 wl14_6 wl14_7 {rcell}
rw14_8 wl14_7 wl14_8 {rcell}
rw14_9 wl14_8 wl14_9 {rcell}
rw14_10 wl14_9 wl14_10 {rcell}
rw14_11 wl14_10 wl14_11 {rcell}
rw14_12 wl14_11 wl14_12 {rcell}
rw14_13 wl14_12 wl14_13 {rcell}
rw14_14 wl14_13 wl14_14 {rcell}
rw14_15 wl14_14 wl14_15 {rcell}
xc14_0 bl0 blb0 wl14_0 vdd_cell 0 sram6t_cell
xc14_1 bl1 blb1 wl14_1 vdd_cell 0 sram6t_cell
xc14_2 bl2 blb2 wl14_2 vdd_cell 0 sram6t_cell
xc14_3 bl3 blb3 wl14_3 vdd_cell 0 sram6t_cell
xc14_4 bl4 blb4 wl14_4 vdd_cell 0 sram6t_cell
xc14_5 bl5 blb5 wl14_5 vdd_cell 0 sram6t_cell
xc14_6 bl6 blb6 wl14_6 vdd_cell 0 sram6t_cell
xc14_7 bl7 blb7 wl14_7 vdd_cell 0 sram6t_cell
xc14_8 bl8 blb8 wl14_8 vdd_cell 0 sram6t_cell
xc14_9 bl9 blb9 wl14_9 vdd_cell 0 sram6t_cell
xc14_10 bl10 blb10 wl14_10 vdd_cell 0 sram6t_cell
xc14_11 bl11 blb11 wl14_11 vdd_cell 0 sram6t_cell
xc14_12 bl12 blb12 wl14_12 vdd_cell 0 sram6t_cell
xc14_13 bl13 blb13 wl14_13 vdd_cell 0 sram6t_cell
xc14_14 bl14 blb14 wl14_14 vdd_cell 0 sram6t_cell
xc14_15 bl15 blb15 wl14_15 vdd_cell 0 sram6t_cell
rw15_0 wl15 wl15_0 {rcell}
rw15_1 wl15_0 wl15_1 {rcell}
rw15_2 wl15_1 wl15_2 {rcell}
rw15_3 wl15_2 wl15_3 {rcell}
rw15_4 wl15_3 wl15_4 {rcell}
rw15_5 wl15_4 wl15_5 {rcell}
rw15_6 wl15_5 wl15_6 {rcell}
rw15_7 wl15_6 wl15_7 {rcell}
rw15_8 wl15_7 wl15_8 {rcell}
rw15_9 wl15_8 wl15_9 {rcell}
rw15_10 wl15_9 wl15_10 {rcell}
rw15_11 wl15_10 wl15_11 {rcell}
rw15_12 wl15_11 wl15_12 {rcell}
rw15_13 wl15_12 wl15_13 {rcell}
rw15_14 wl15_13 wl15_14 {rcell}
rw15_15 wl15_14 wl15_15 {rcell}
xc15_0 bl0 blb0 wl15_0 vdd_cell 0 sram6t_cell
xc15_1 bl1 blb1 wl15_1 vdd_cell 0 sram6t_cell
xc15_2 bl2 blb2 wl15_2 vdd_cell 0 sram6t_cell
xc15_3 bl3 blb3 wl15_3 vdd_cell 0 sram6t_cell
xc15_4 bl4 blb4 wl15_4 vdd_cell 0 sram6t_cell
xc15_5 bl5 blb5 wl15_5 vdd_cell 0 sram6t_cell
xc15_6 bl6 blb6 wl15_6 vdd_cell 0 sram6t_cell
xc15_7 bl7 blb7 wl15_7 vdd_cell 0 sram6t_cell
xc15_8 bl8 blb8 wl15_8 vdd_cell 0 sram6t_cell
xc15_9 bl9 blb9 wl15_9 vdd_cell 0 sram6t_cell
xc15_10 bl10 blb10 wl15_10 vdd_cell 0 sram6t_cell
xc15_11 bl11 blb11 wl15_11 vdd_cell 0 sram6t_cell
xc15_12 bl12 blb12 wl15_12 vdd_cell 0 sram6t_cell
xc15_13 bl13 blb13 wl15_13 vdd_cell 0 sram6t_cell
xc15_14 bl14 blb14 wl15_14 vdd_cell 0 sram6t_cell
xc15_15 bl15 blb15 wl15_15 vdd_cell 0 sram6t_cell

* bit lines held at the precharge level
vbl0 bl0 0 {vdd}
vblb0 blb0 0 {vdd}
vbl1 bl1 0 {vdd}
vblb1 blb1 0 {vdd}
vbl2 bl2 0 {vdd}
vblb2 blb2 0 {vdd}
vbl3 bl3 0 {vdd}
vblb3 blb3 0 {vdd}
vbl4 bl4 0 {vdd}
vblb4 blb4 0 {vdd}
vbl5 bl5 0 {vdd}
vblb5 blb5 0 {vdd}
vbl6 bl6 0 {vdd}
vblb6 blb6 0 {vdd}
vbl7 bl7 0 {vdd}
vblb7 blb7 0 {vdd}
vbl8 bl8 0 {vdd}
vblb8 blb8 0 {vdd}
vbl9 bl9 0 {vdd}
vblb9 blb9 0 {vdd}
vbl10 bl10 0 {vdd}
vblb10 blb10 0 {vdd}
vbl11 bl11 0 {vdd}
vblb11 blb11 0 {vdd}
vbl12 bl12 0 {vdd}
vblb12 blb12 0 {vdd}
vbl13 bl13 0 {vdd}
vblb13 blb13 0 {vdd}
vbl14 bl14 0 {vdd}
vblb14 blb14 0 {vdd}
vbl15 bl15 0 {vdd}
vblb15 blb15 0 {vdd}

* checkerboard state in every cell
.ic v(xc0_0.q)=0 v(xc0_0.qb)={vdd}
.ic v(xc0_1.q)={vdd} v(xc0_1.qb)=0
.ic v(xc0_2.q)=0 v(xc0_2.qb)={vdd}
.ic v(xc0_3.q)={vdd} v(xc0_3.qb)=0
.ic v(xc0_4.q)=0 v(xc0_4.qb)={vdd}
.ic v(xc0_5.q)={vdd} v(xc0_5.qb)=0
.ic v(xc0_6.q)=0 v(xc0_6.qb)={vdd}
.ic v(xc0_7.q)={vdd} v(xc0_7.qb)=0
.ic v(xc0_8.q)=0 v(xc0_8.qb)={vdd}
.ic v(xc0_9.q)={vdd} v(xc0_9.qb)=0
.ic v(xc0_10.q)=0 v(xc0_10.qb)={vdd}
.ic v(xc0_11.q)={vdd} v(xc0_11.qb)=0
.ic v(xc0_12.q)=0 v(xc0_12.qb)={vdd}
.ic v(xc0_13.q)={vdd} v(xc0_13.qb)=0
.ic v(xc0_14.q)=0 v(xc0_14.qb)={vdd}
.ic v(xc0_15.q)={vdd} v(xc0_15.qb)=0
.ic v(xc1_0.q)={vdd} v(xc1_0.qb)=0
.ic v(xc1_1.q)=0 v(xc1_1.qb)={vdd}
.ic v(xc1_2.q)={vdd} v(xc1_2.qb)=0
.ic v(xc1_3.q)=0 v(xc1_3.qb)={vdd}
.ic v(xc1_4.q)={vdd} v(xc1_4.qb)=0
.ic v(xc1_5.q)=0 v(xc1_5.qb)={vdd}
.ic v(xc1_6.q)={vdd} v(xc1_6.qb)=0
.ic v(xc1_7.q)=0 v(xc1_7.qb)={vdd}
.ic v(xc1_8.q)={vdd} v(xc1_8.qb)=0
.ic v(xc1_9.q)=0 v(xc1_9.qb)={vdd}
.ic v(xc1_10.q)={vdd} v(xc1_10.qb)=0
.ic v(xc1_11.q)=0 v(xc1_11.qb)={vdd}
.ic v(xc1_12.q)={vdd} v(xc1_12.qb)=0
.ic v(xc1_13.q)=0 v(xc1_13.qb)={vdd}
.ic v(xc1_14.q)={vdd} v(xc1_14.qb)=0
.ic v(xc1_15.q)=0 v(xc1_15.qb)={vdd}
.ic v(xc2_0.q)=0 v(xc2_0.qb)={vdd}
.ic v(xc2_1.q)={vdd} v(xc2_1.qb)=0
.ic v(xc2_2.q)=0 v(xc2_2.qb)={vdd}
.ic v(xc2_3.q)={vdd} v(xc2_3.qb)=0
.ic v(xc2_4.q)=0 v(xc2_4.qb)={vdd}
.ic v(xc2_5.q)={vdd} v(xc2_5.qb)=0
.ic v(xc2_6.q)=0 v(xc2_6.qb)={vdd}
.ic v(xc2_7.q)={vdd} v(xc2_7.qb)=0
.ic v(xc2_8.q)=0 v(xc2_8.qb)={vdd}
.ic v(xc2_9.q)={vdd} v(xc2_9.qb)=0
.ic v(xc2_10.q)=0 v(xc2_10.qb)={vdd}
.ic v(xc2_11.q)={vdd} v(xc2_11.qb)=0
.ic v(xc2_12.q)=0 v(xc2_12.qb)={vdd}
.ic v(xc2_13.q)={vdd} v(xc2_13.qb)=0
.ic v(xc2_14.q)=0 v(xc2_14.qb)={vdd}
.ic v(xc2_15.q)={vdd} v(xc2_15.qb)=0
.ic v(xc3_0.q)={vdd} v(xc3_0.qb)=0
.ic v(xc3_1.q)=0 v(xc3_1.qb)={vdd}
.ic v(xc3_2.q)={vdd} v(xc3_2.qb)=0
.ic v(xc3_3.q)=0 v(xc3_3.qb)={vdd}
.ic v(xc3_4.q)={vdd} v(xc3_4.qb)=0
.ic v(xc3_5.q)=0 v(xc3_5.qb)={vdd}
.ic v(xc3_6.q)={vdd} v(xc3_6.qb)=0
.ic v(xc3_7.q)=0 v(xc3_7.qb)={vdd}
.ic v(xc3_8.q)={vdd} v(xc3_8.qb)=0
.ic v(xc3_9.q)=0 v(xc3_9.qb)={vdd}
.ic v(xc3_10.q)={vdd} v(xc3_10.qb)=0
.ic v(xc3_11.q)=0 v(xc3_11.qb)={vdd}
.ic v(xc3_12.q)={vdd} v(xc3_12.qb)=0
.ic v(xc3_13.q)=0 v(xc3_13.qb)={vdd}
.ic v(xc3_14.q)={vdd} v(xc3_14.qb)=0
.ic v(xc3_15.q)=0 v(xc3_15.qb)={vdd}
.ic v(xc4_0.q)=0 v(xc4_0.qb)={vdd}
.ic v(xc4_1.q)={vdd} v(xc4_1.qb)=0
.ic v(xc4_2.q)=0 v(xc4_2.qb)={vdd}
.ic v(xc4_3.q)={vdd} v(xc4_3.qb)=0
.ic v(xc4_4.q)=0 v(xc4_4.qb)={vdd}
.ic v(xc4_5.q)={vdd} v(xc4_5.qb)=0
.ic v(xc4_6.q)=0 v(xc4_6.qb)={vdd}
.ic v(xc4_7.q)={vdd} v(xc4_7.qb)=0
.ic v(xc4_8.q)=0 v(xc4_8.qb)={vdd}
.ic v(xc4_9.q)={vdd} v(xc4_9.qb)=0
.ic v(xc4_10.q)=0 v(xc4_10.qb)={vdd}
.ic v(xc4_11.q)={vdd} v(xc4_11.qb)=0
.ic v(xc4_12.q)=0 v(xc4_12.qb)={vdd}
.ic v(xc4_13.q)={vdd} v(xc4_13.qb)=0
.ic v(xc4_14.q)=0 v(xc4_14.qb)={vdd}
.ic v(xc4_15.q)={vdd} v(xc4_15.qb)=0
.ic v(xc5_0.q)={vdd} v(xc5_0.qb)=0
.ic v(xc5_1.q)=0 v(xc5_1.qb)={vdd}
.ic v(xc5_2.q)={vdd} v(xc5_2.qb)=0
.ic v(xc5_3.q)=0 v(xc5_3.qb)={vdd}
.ic v(xc5_4.q)={vdd} v(xc5_4.qb)=0
.ic v(xc5_5.q)=0 v(xc5_5.qb)={vdd}
.ic v(xc5_6.q)={vdd} v(xc5_6.qb)=0
.ic v(xc5_7.q)=0 v(xc5_7.qb)={vdd}
.ic v(xc5_8.q)={vdd} v(xc5_8.qb)=0
.ic v(xc5_9.q)=0 v(xc5_9.qb)={vdd}
.ic v(xc5_10.q)={vdd} v(xc5_10.qb)=0
.ic v(xc5_11.q)=0 v(xc5_11.qb)={vdd}
.ic v(xc5_12.q)={vdd} v(xc5_12.qb)=0
.ic v(xc5_13.q)=0 v(xc5_13.qb)={vdd}
.ic v(xc5_14.q)={vdd} v(xc5_14.qb)=0
.ic v(xc5_15.q)=0 v(xc5_15.qb)={vdd}
.ic v(xc6_0.q)=0 v(xc6_0.qb)={vdd}
.ic v(xc6_1.q)={vdd} v(xc6_1.qb)=0
.ic v(xc6_2.q)=0 v(xc6_2.qb)={vdd}
.ic v(xc6_3.q)={vdd} v(xc6_3.qb)=0
.ic v(xc6_4.q)=0 v(xc6_4.qb)={vdd}
.ic v(xc6_5.q)={vdd} v(xc6_5.qb)=0
.ic v(xc6_6.q)=0 v(xc6_6.qb)={vdd}
.ic v(xc6_7.q)={vdd} v(xc6_7.qb)=0
.ic v(xc6_8.q)=0 v(xc6_8.qb)={vdd}
.ic v(xc6_9.q)={vdd} v(xc6_9.qb)=0
.ic v(xc6_10.q)=0 v(xc6_10.qb)={vdd}
.ic v(xc6_11.q)={vdd} v(xc6_11.qb)=0
.ic v(xc6_12.q)=0 v(xc6_12.qb)={vdd}
.ic v(xc6_13.q)={vdd} v(xc6_13.qb)=0
.ic v(xc6_14.q)=0 v(xc6_14.qb)={vdd}
.ic v(xc6_15.q)={vdd} v(xc6_15.qb)=0
.ic v(xc7_0.q)={vdd} v(xc7_0.qb)=0
.ic v(xc7_1.q)=0 v(xc7_1.qb)={vdd}
.ic v(xc7_2.q)={vdd} v(xc7_2.qb)=0
.ic v(xc7_3.q)=0 v(xc7_3.qb)={vdd}
.ic v(xc7_4.q)={vdd} v(xc7_4.qb)=0
.ic v(xc7_5.q)=0 v(xc7_5.qb)={vdd}
.ic v(xc7_6.q)={vdd} v(xc7_6.qb)=0
.ic v(xc7_7.q)=0 v(xc7_7.qb)={vdd}
.ic v(xc7_8.q)={vdd} v(xc7_8.qb)=0
.ic v(xc7_9.q)=0 v(xc7_9.qb)={vdd}
.ic v(xc7_10.q)={vdd} v(xc7_10.qb)=0
.ic v(xc7_11.q)=0 v(xc7_11.qb)={vdd}
.ic v(xc7_12.q)={vdd} v(xc7_12.qb)=0
.ic v(xc7_13.q)=0 v(xc7_13.qb)={vdd}
.ic v(xc7_14.q)={vdd} v(xc7_14.qb)=0
.ic v(xc7_15.q)=0 v(xc7_15.qb)={vdd}
.ic v(xc8_0.q)=0 v(xc8_0.qb)={vdd}
.ic v(xc8_1.q)={vdd} v(xc8_1.qb)=0
.ic v(xc8_2.q)=0 v(xc8_2.qb)={vdd}
.ic v(xc8_3.q)={vdd} v(xc8_3.qb)=0
.ic v(xc8_4.q)=0 v(xc8_4.qb)={vdd}
.ic v(xc8_5.q)={vdd} v(xc8_5.qb)=0
.ic v(xc8_6.q)=0 v(xc8_6.qb)={vdd}
.ic v(xc8_7.q)={vdd} v(xc8_7.qb)=0
.ic v(xc8_8.q)=0 v(xc8_8.qb)={vdd}
.ic v(xc8_9.q)={vdd} v(xc8_9.qb)=0
.ic v(xc8_10.q)=0 v(xc8_10.qb)={vdd}
.ic v(xc8_11.q)={vdd} v(xc8_11.qb)=0
.ic v(xc8_12.q)=0 v(xc8_12.qb)={vdd}
.ic v(xc8_13.q)={vdd} v(xc8_13.qb)=0
.ic v(xc8_14.q)=0 v(xc8_14.qb)={vdd}
.ic v(xc8_15.q)={vdd} v(xc8_15.qb)=0
.ic v(xc9_0.q)={vdd} v(xc9_0.qb)=0
.ic v(xc9_1.q)=0 v(xc9_1.qb)={vdd}
.ic v(xc9_2.q)={vdd} v(xc9_2.qb)=0
.ic v(xc9_3.q)=0 v(xc9_3.qb)={vdd}
.ic v(xc9_4.q)={vdd} v(xc9_4.qb)=0
.ic v(xc9_5.q)=0 v(xc9_5.qb)={vdd}
.ic v(xc9_6.q)={vdd} v(xc9_6.qb)=0
.ic v(xc9_7.q)=0 v(xc9_7.qb)={vdd}
.ic v(xc9_8.q)={vdd} v(xc9_8.qb)=0
.ic v(xc9_9.q)=0 v(xc9_9.qb)={vdd}
.ic v(xc9_10.q)={vdd} v(xc9_10.qb)=0
.ic v(xc9_11.q)=0 v(xc9_11.qb)={vdd}
.ic v(xc9_12.q)={vdd} v(xc9_12.qb)=0
.ic v(xc9_13.q)=0 v(xc9_13.qb)={vdd}
.ic v(xc9_14.q)={vdd} v(xc9_14.qb)=0
.ic v(xc9_15.q)=0 v(xc9_15.qb)={vdd}
.ic v(xc10_0.q)=0 v(xc10_0.qb)={vdd}
.ic v(xc10_1.q)={vdd} v(xc10_1.qb)=0
.ic v(xc10_2.q)=0 v(xc10_2.qb)={vdd}
.ic v(xc10_3.q)={vdd} v(xc10_3.qb)=0
.ic v(xc10_4.q)=0 v(xc10_4.qb)={vdd}
.ic v(xc10_5.q)={vdd} v(xc10_5.qb)=0
.ic v(xc10_6.q)=0 v(xc10_6.qb)={vdd}
.ic v(xc10_7.q)={vdd} v(xc10_7.qb)=0
.ic v(xc10_8.q)=0 v(xc10_8.qb)={vdd}
.ic v(xc10_9.q)={vdd} v(xc10_9.qb)=0
.ic v(xc10_10.q)=0 v(xc10_10.qb)={vdd}
.ic v(xc10_11.q)={vdd} v(xc10_11.qb)=0
.ic v(xc10_12.q)=0 v(xc10_12.qb)={vdd}
.ic v(xc10_13.q)={vdd} v(xc10_13.qb)=0
.ic v(xc10_14.q)=0 v(xc10_14.qb)={vdd}
.ic v(xc10_15.q)={vdd} v(xc10_15.qb)=0
.ic v(xc11_0.q)={vdd} v(xc11_0.qb)=0
.ic v(xc11_1.q)=0 v(xc11_1.qb)={vdd}
.ic v(xc11_2.q)={vdd} v(xc11_2.qb)=0
.ic v(xc11_3.q)=0 v(xc11_3.qb)={vdd}
.ic v(xc11_4.q)={vdd} v(xc11_4.qb)=0
.ic v(xc11_5.q)=0 v(xc11_5.qb)={vdd}
.ic v(xc11_6.q)={vdd} v(xc11_6.qb)=0
.ic v(xc11_7.q)=0 v(xc11_7.qb)={vdd}
.ic v(xc11_8.q)={vdd} v(xc11_8.qb)=0
.ic v(xc11_9.q)=0 v(xc11_9.qb)={vdd}
.ic v(xc11_10.q)={vdd} v(xc11_10.qb)=0
.ic v(xc11_11.q)=0 v(xc11_11.qb)={vdd}
.ic v(xc11_12.q)={vdd} v(xc11_12.qb)=0
.ic v(xc11_13.q)=0 v(xc11_13.qb)={vdd}
.ic v(xc11_14.q)={vdd} v(xc11_14.qb)=0
.ic v(xc11_15.q)=0 v(xc11_15.qb)={vdd}
.ic v(xc12_0.q)=0 v(xc12_0.qb)={vdd}
.ic v(xc12_1.q)={vdd} v(xc12_1.qb)=0
.ic v(xc12_2.q)=0 v(xc12_2.qb)={vdd}
.ic v(xc12_3.q)={vdd} v(xc12_3.qb)=0
.ic v(xc12_4.q)=0 v(xc12_4.qb)={vdd}
.ic v(xc12_5.q)={vdd} v(xc12_5.qb)=0
.ic v(xc12_6.q)=0 v(xc12_6.qb)={vdd}
.ic v(xc12_7.q)={vdd} v(xc12_7.qb)=0
.ic v(xc12_8.q)=0 v(xc12_8.qb)={vdd}
.ic v(xc12_9.q)={vdd} v(xc12_9.qb)=0
.ic v(xc12_10.q)=0 v(xc12_10.qb)={vdd}
.ic v(xc12_11.q)={vdd} v(xc12_11.qb)=0
.ic v(xc12_12.q)=0 v(xc12_12.qb)={vdd}
.ic v(xc12_13.q)={vdd} v(xc12_13.qb)=0
.ic v(xc12_14.q)=0 v(xc12_14.qb)={vdd}
.ic v(xc12_15.q)={vdd} v(xc12_15.qb)=0
.ic v(xc13_0.q)={vdd} v(xc13_0.qb)=0
.ic v(xc13_1.q)=0 v(xc13_1.qb)={vdd}
.ic v(xc13_2.q)={vdd} v(xc13_2.qb)=0
.ic v(xc13_3.q)=0 v(xc13_3.qb)={vdd}
.ic v(xc13_4.q)={vdd} v(xc13_4.qb)=0
.ic v(xc13_5.q)=0 v(xc13_5.qb)={vdd}
.ic v(xc13_6.q)={vdd} v(xc13_6.qb)=0
.ic v(xc13_7.q)=0 v(xc13_7.qb)={vdd}
.ic v(xc13_8.q)={vdd} v(xc13_8.qb)=0
.ic v(xc13_9.q)=0 v(xc13_9.qb)={vdd}
.ic v(xc13_10.q)={vdd} v(xc13_10.qb)=0
.ic v(xc13_11.q)=0 v(xc13_11.qb)={vdd}
.ic v(xc13_12.q)={vdd} v(xc13_12.qb)=0
.ic v(xc13_13.q)=0 v(xc13_13.qb)={vdd}
.ic v(xc13_14.q)={vdd} v(xc13_14.qb)=0
.ic v(xc13_15.q)=0 v(xc13_15.qb)={vdd}
.ic v(xc14_0.q)=0 v(xc14_0.qb)={vdd}
.ic v(xc14_1.q)={vdd} v(xc14_1.qb)=0
.ic v(xc14_2.q)=0 v(xc14_2.qb)={vdd}
.ic v(xc14_3.q)={vdd} v(xc14_3.qb)=0
.ic v(xc14_4.q)=0 v(xc14_4.qb)={vdd}
.ic v(xc14_5.q)={vdd} v(xc14_5.qb)=0
.ic v(xc14_6.q)=0 v(xc14_6.qb)={vdd}
.ic v(xc14_7.q)={vdd} v(xc14_7.qb)=0
.ic v(xc14_8.q)=0 v(xc14_8.qb)={vdd}
.ic v(xc14_9.q)={vdd} v(xc14_9.qb)=0
.ic v(xc14_10.q)=0 v(xc14_10.qb)={vdd}
.ic v(xc14_11.q)={vdd} v(xc14_11.qb)=0
.ic v(xc14_12.q)=0 v(xc14_12.qb)={vdd}
.ic v(xc14_13.q)={vdd} v(xc14_13.qb)=0
.ic v(xc14_14.q)=0 v(xc14_14.qb)={vdd}
.ic v(xc14_15.q)={vdd} v(xc14_15.qb)=0
.ic v(xc15_0.q)={vdd} v(xc15_0.qb)=0
.ic v(xc15_1.q)=0 v(xc15_1.qb)={vdd}
.ic v(xc15_2.q)={vdd} v(xc15_2.qb)=0
.ic v(xc15_3.q)=0 v(xc15_3.qb)={vdd}
.ic v(xc15_4.q)={vdd} v(xc15_4.qb)=0
.ic v(xc15_5.q)=0 v(xc15_5.qb)={vdd}
.ic v(xc15_6.q)={vdd} v(xc15_6.qb)=0
.ic v(xc15_7.q)=0 v(xc15_7.qb)={vdd}
.ic v(xc15_8.q)={vdd} v(xc15_8.qb)=0
.ic v(xc15_9.q)=0 v(xc15_9.qb)={vdd}
.ic v(xc15_10.q)={vdd} v(xc15_10.qb)=0
.ic v(xc15_11.q)=0 v(xc15_11.qb)={vdd}
.ic v(xc15_12.q)={vdd} v(xc15_12.qb)=0
.ic v(xc15_13.q)=0 v(xc15_13.qb)={vdd}
.ic v(xc15_14.q)={vdd} v(xc15_14.qb)=0
.ic v(xc15_15.q)=0 v(xc15_15.qb)={vdd}

* lines that differ from the decoded address at the far end; the address and WLEN are ideal
bwrong wrong 0 v = ((v(wl0_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) < {0.5*vdd} && v(a1) < {0.5*vdd} && v(a2) < {0.5*vdd} && v(a3) < {0.5*vdd})) +
+ ((v(wl1_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) > {0.5*vdd} && v(a1) < {0.5*vdd} && v(a2) < {0.5*vdd} && v(a3) < {0.5*vdd})) +
+ ((v(wl2_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) < {0.5*vdd} && v(a1) > {0.5*vdd} && v(a2) < {0.5*vdd} && v(a3) < {0.5*vdd})) +
+ ((v(wl3_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) > {0.5*vdd} && v(a1) > {0.5*vdd} && v(a2) < {0.5*vdd} && v(a3) < {0.5*vdd})) +
+ ((v(wl4_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) < {0.5*vdd} && v(a1) < {0.5*vdd} && v(a2) > {0.5*vdd} && v(a3) < {0.5*vdd})) +
+ ((v(wl5_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) > {0.5*vdd} && v(a1) < {0.5*vdd} && v(a2) > {0.5*vdd} && v(a3) < {0.5*vdd})) +
+ ((v(wl6_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) < {0.5*vdd} && v(a1) > {0.5*vdd} && v(a2) > {0.5*vdd} && v(a3) < {0.5*vdd})) +
+ ((v(wl7_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) > {0.5*vdd} && v(a1) > {0.5*vdd} && v(a2) > {0.5*vdd} && v(a3) < {0.5*vdd})) +
+ ((v(wl8_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) < {0.5*vdd} && v(a1) < {0.5*vdd} && v(a2) < {0.5*vdd} && v(a3) > {0.5*vdd})) +
+ ((v(wl9_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) > {0.5*vdd} && v(a1) < {0.5*vdd} && v(a2) < {0.5*vdd} && v(a3) > {0.5*vdd})) +
+ ((v(wl10_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) < {0.5*vdd} && v(a1) > {0.5*vdd} && v(a2) < {0.5*vdd} && v(a3) > {0.5*vdd})) +
+ ((v(wl11_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) > {0.5*vdd} && v(a1) > {0.5*vdd} && v(a2) < {0.5*vdd} && v(a3) > {0.5*vdd})) +
+ ((v(wl12_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) < {0.5*vdd} && v(a1) < {0.5*vdd} && v(a2) > {0.5*vdd} && v(a3) > {0.5*vdd})) +
+ ((v(wl13_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) > {0.5*vdd} && v(a1) < {0.5*vdd} && v(a2) > {0.5*vdd} && v(a3) > {0.5*vdd})) +
+ ((v(wl14_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) < {0.5*vdd} && v(a1) > {0.5*vdd} && v(a2) > {0.5*vdd} && v(a3) > {0.5*vdd})) +
+ ((v(wl15_15) > {0.5*vdd}) != (v(wlen) > {0.5*vdd} && v(a0) > {0.5*vdd} && v(a1) > {0.5*vdd} && v(a2) > {0.5*vdd} && v(a3) > {0.5*vdd}))

.tran 10p 48n

.meas tran high0 find v(wrong) at=1.55n
.meas tran low0 find v(wrong) at=2.95n
.meas tran high1 find v(wrong) at=4.55n
.meas tran low1 find v(wrong) at=5.95n
.meas tran high2 find v(wrong) at=7.55n
.meas tran low2 find v(wrong) at=8.95n
.meas tran high3 find v(wrong) at=10.55n
.meas tran low3 find v(wrong) at=11.95n
.meas tran high4 find v(wrong) at=13.55n
.meas tran low4 find v(wrong) at=14.95n
.meas tran high5 find v(wrong) at=16.55n
.meas tran low5 find v(wrong) at=17.95n
.meas tran high6 find v(wrong) at=19.55n
.meas tran low6 find v(wrong) at=20.95n
.meas tran high7 find v(wrong) at=22.55n
.meas tran low7 find v(wrong) at=23.95n
.meas tran high8 find v(wrong) at=25.55n
.meas tran low8 find v(wrong) at=26.95n
.meas tran high9 find v(wrong) at=28.55n
.meas tran low9 find v(wrong) at=29.95n
.meas tran high10 find v(wrong) at=31.55n
.meas tran low10 find v(wrong) at=32.95n
.meas tran high11 find v(wrong) at=34.55n
.meas tran low11 find v(wrong) at=35.95n
.meas tran high12 find v(wrong) at=37.55n
.meas tran low12 find v(wrong) at=38.95n
.meas tran high13 find v(wrong) at=40.55n
.meas tran low13 find v(wrong) at=41.95n
.meas tran high14 find v(wrong) at=43.55n
.meas tran low14 find v(wrong) at=44.95n
.meas tran high15 find v(wrong) at=46.55n
.meas tran low15 find v(wrong) at=47.95n
.meas tran wrong_lines param='high0 + low0 + high1 + low1 + high2 + low2 + high3 + low3 + high4 + low4 + high5 + low5 + high6 + low6 + high7 + low7 + high8 + low8 + high9 + low9 + high10 + low10 + high11 + low11 + high12 + low12 + high13 + low13 + high14 + low14 + high15 + low15'

.end
