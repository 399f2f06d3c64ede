# March package sweep

Made by `taskset -c 0-2 python3 -m skysizer.march_package -j 3` at commit efe4955. The short March ran at tt on the reduced tile netlist with the nominal package (0.1 ohm, 1 nH and 500 fF) and a 10 ps maximum step, and again with each other pairing of the bypass and the bond wire below. Each run is compared with the nominal one operation by operation. A variant is within when the pin-current peak of every operation lies within 5 % of its nominal value. The bond-wire peaks move with the tank of the bond wire and the bypass and are given for reference only.

## Package

| bypass (fF) | bond wire (nH) | largest pin-peak move | operation | largest bond-wire peak move | operation | result |
| --- | --- | --- | --- | --- | --- | --- |
| 400 | 0.8 | +7.80 % | r0, element 2, row 15 | -10.15 % | r0, element 2, row 15 | OUTSIDE |
| 400 | 1.0 | +6.33 % | r0, element 2, row 15 | -4.80 % | r0, element 2, row 15 | OUTSIDE |
| 400 | 1.2 | +4.91 % | r0, element 2, row 15 | -5.19 % | r0, element 2, row 0 | within |
| 500 | 0.8 | +5.48 % | r0, element 2, row 15 | -8.19 % | r0, element 2, row 15 | OUTSIDE |
| 500 | 1.2 | -9.08 % | r0, element 2, row 0 | -12.42 % | r0, element 2, row 0 | OUTSIDE |
| 600 | 0.8 | -5.03 % | r0, element 2, row 15 | +5.49 % | w1, element 2, row 0 | OUTSIDE |
| 600 | 1.0 | -8.62 % | r0, element 2, row 0 | +6.41 % | w1, element 4, row 15 | OUTSIDE |
| 600 | 1.2 | -8.26 % | r0, element 2, row 0 | +12.18 % | r0, element 2, row 15 | OUTSIDE |

1 of 8 variants keep every pin-current peak within 5 % of nominal.

## Time step

The nominal run was repeated with a 5 ps maximum step. Its moves are recorded and not judged.

| maximum step | largest pin-peak move | operation | largest bond-wire peak move | operation |
| --- | --- | --- | --- | --- |
| 5 ps against 10 ps | +0.85 % | w1, element 4, row 0 | +1.18 % | w1, element 3, row 0 |

The nominal run took 450 CPU s of ngspice.
