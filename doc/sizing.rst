Sizing
======

The bitcell is sized from device tables alone. ngspice sweeps one
sg13_lv_nmos and one sg13_lv_pmos once, the tables are committed, and the
cell model and the optimiser then run on interpolated currents with no SPICE
call. ngspice comes back only to check the chosen point.

Device tables
-------------

``make tables`` (``python3 -m skysizer.tables``) runs one deck per device
type and corner through a process pool, one run folder and one thread a deck.
Each deck holds every width and length of the grid as its own instance with
its own sense sources, and sweeps VDS inside VGS with a DC analysis. The NMOS
deck repeats the sweep for each VSB, because the access transistor's source
is a storage node or a bit line while its bulk is at VSS.

=============  ===============================================================
axis           points
=============  ===============================================================
corner         tt 27 C, ff and ss at -40 C and 125 C, sf and fs at -40 C and 125 C
W (NMOS)       0.15, 0.16, 0.18, 0.2, 0.25, 0.3, 0.4, 0.6 um
W (PMOS)       0.15, 0.16, 0.18, 0.2, 0.25, 0.3 um
L              0.13, 0.18 um
VGS            0 to 1.2 V in 25 mV steps (drain table)
VGS            -1.2 to 1.2 V in 50 mV steps (gate table)
VDS            0, 12.5, 25, 50, 75, 100, 150, 200, 250 mV, then 0.3 to 1.2 V in 0.1 V steps
VSB (NMOS)     0 to 1.2 V in 0.3 V steps
=============  ===============================================================

Two quantities are stored: the current into the drain terminal and the
current into the gate terminal (the latter at VSB = 0 only). gm, gds and
gm/ID are derived from the drain table in code. The gate table is kept
because gate tunnelling is about a third of the cell's standby current, and a
drain-only model read the standby current 11 to 12 % low at -40 C.
Both tables are float32 in compressed NumPy archives under data/tables, each
with an entry naming its generator. Together with the mismatch table they take
3.70 MB against a cap of 4 MB, which a unit test holds.

Interpolation is linear in VDS. In VGS and VSB it is geometric where both
neighbours carry current, so an exponential subthreshold current is exact
between grid points. Widths and lengths are interpolated on current times L over W,
linearly in 1/W and 1/L. The narrow end of the width grid is dense because the
current per width of a 0.15 um NMOS is 44 % above that of a 0.3 um one at
VGS = 1.2 V, and a grid of 0.15, 0.3 and 0.6 um put a 0.2 um device 12 % high.
Only two lengths fit under the cap. Between them the current near threshold is
22 to 67 % off, so the optimiser takes its length from the table's two values
and never between them.

The figures in the last two paragraphs that lead to the grid (the 44 % and
12 % of the width grid, and the 11 to 12 % of a drain-only standby current on
the cell of PD 0.195, PG 0.30 and PU 0.15 um) come from scratch ngspice
sweeps run while the tables were built, which were not kept. The 22 to 67 %
between lengths comes from ``tests/test_tables.py``. The table sizes and A_VT
below come from ``python3 -m skysizer.tables`` at commit cea3d01.

A second sweep at tt draws 200 instances of every size from the kit's
mismatch library with seed 1 and takes the constant-current threshold of each
(100 nA x W/L at a VDS of 1.2 V). A least-squares fit of sigma(VT) against
1/sqrt(WL) gives A_VT.

=======  ===============  ===============================
device   A_VT (mV um)     kit's delvto mismatch parameter
=======  ===============  ===============================
NMOS     4.06             3.9
PMOS     2.30             2.2
=======  ===============  ===============================

Three cases of tests/test_tables.py are kept as expected failures, because
the tables do not meet them:

* A 0.155 um length, between the two tabulated lengths, comes out 22 % high
  near threshold at tt and 67 % at ss_m40 (two cases). The optimiser never
  asks for such a length.
* Below VGS = 0 the drain table extends the subthreshold slope of its first
  interval and misses the model's leakage floor. At VGS = -0.1 V the off
  current is half of ngspice's. A cell at rest has no device below VGS = 0
  except the access devices of the cell's high side, whose leakage the gate
  table carries.

Cell model
----------

``skysizer.sizing.cellmodel`` solves each half-cell by current balance. For every
input voltage on a 5 mV sweep it brackets the output voltage at which the
currents of the pull-down, the pull-up and the access transistor sum to zero,
on a 5 mV output grid with linear refinement. The four curves go to the same
SNM extraction as the benches (``skysizer.sizing.snm``).

* Hold and read SNM come from the butterfly with WL at 0 and at VDD and both
  bit lines at VDD.
* The write margin is found by bisection on BL, to 0.25 mV. The cell holds Q
  high with WL and BLB at VDD, and the margin is the highest BL at which the
  loop Q to QB to Q no longer has three fixed points.
* Standby current solves both storage nodes with gate currents included and
  sums the currents drawn from VDD_CELL, BL and BLB with WL low and Q = 0.
* Read SNM spread takes the sensitivity of each lobe to a 10 mV threshold
  shift of each of the six devices, weights it by the table's sigma(VT) and
  combines the two lobes as the lesser of two correlated normal variables.

First sizes come from the classic read-bump and write-level equations in
``skysizer.sizing.cell_sizes``, with VTn, VTp and the saturation-current ratio read from
the tables. They give PD 0.30, PG 0.20 and PU 0.15 um at 0.13 um, the cell that
the earlier sign-off used.

Optimiser
---------

``make size`` (``python3 -m skysizer.optimise``) runs SciPy's
``differential_evolution`` with seed 1 over the three widths on the 5 nm grid
and the table's two lengths. One gate length serves all six devices, because
the layout draws one. The population of 48 starts from the first sizes, a
lattice of 16 pull-down and access widths, and random members. After 25
generations a coordinate search at strides of 40, 20, 10 and 5 nm starts from
the cheapest member of each of the six cheapest area plateaus and from the
best member. The drawn area steps where a width reaches the 0.30 um contact
diffusion and is flat in between, and a search from the best member alone
missed a cheaper cell on another plateau.

The cost of a candidate is its drawn area (``skysizer.cells.layout.area_um2``, the
bounding box with ties) plus 0.05 um2 for each pA of cell standby current at
tt, plus 1 um2 for each mV by which any row at any corner falls short of its
limit and guard band. The margin rows are held at the five corners of the
specification and at the four crossings of the tables (sf and fs at -40 C and
125 C), because a cell sized at the five corners alone read 122.8 mV at fs
125 C.

=================  =========  ==========
row                limit      guard band
=================  =========  ==========
hold SNM           300 mV     10 mV
read SNM           120 mV     10 mV
write margin       200 mV     10 mV
read SNM, mean
minus 3 sigma, tt  30 mV      15 mV
area               10 um2     none
=================  =========  ==========

The guard band of a margin is twice the 5 mV within which the tests hold the
model to the schematic at all nine corners. The largest gap measured is
0.9 mV, and the extracted cell gives the schematic's DC figures within
0.01 mV. The mismatch row carries more, because the model and the 40-sample
runs of the schematic and the extracted netlist differ by up to 12 mV.

The chosen sizes go to data/sizes.toml, a generated file that names its run
and lists the predicted figures at every corner and the binding corner of each
row, picked by ``skysizer.sizing.worst``. The generator reads the file, and a unit
test holds its predicted figures to the model.

========================  ===========  ============
item                      first sizes  chosen sizes
========================  ===========  ============
PD, PG, PU (W in um)      0.30, 0.20,  0.22, 0.30,
                          0.15         0.15
L                         0.13 um      0.13 um
cell ratio                1.5          0.73
drawn area                8.04 um2     7.89 um2
standby current, tt       18.3 pA      16.4 pA
========================  ===========  ============

Standby currents are ngspice figures of the schematic. The run behind these
figures is reported in the report Sizing of the bitcell from the device tables.
