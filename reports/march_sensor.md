# March package sweep through a current sensor

Made by `python3 -m skysizer.march_sensor` at commit 41c7ee9 from the waveforms of the run folders of `make march-package` (March package report). Each pin current passes through the sensor named, each operation's peak over its window is compared with the nominal package's, and the largest move over the eight variants is given with the count of variants that keep every peak within 5 %.

| sensor | largest pin-peak move | operation | variants within |
| --- | --- | --- | --- |
| ideal, largest magnitude | -9.08 % | r0, element 2, row 0 | 1 of 8 |
| ideal, largest current drawn | -13.09 % | r0, element 2, row 15 | 1 of 8 |
| first order, 4 GHz | -6.12 % | w1, element 3, row 0 | 3 of 8 |
| first order, 2 GHz | +6.29 % | w0, element 1, row 0 | 5 of 8 |
| first order, 1 GHz | -7.24 % | r1, element 2, row 0 | 5 of 8 |
| first order, 0.5 GHz | -9.40 % | r1, element 2, row 0 | 4 of 8 |
| first order, 0.3 GHz | +8.84 % | r0, element 2, row 15 | 4 of 8 |
