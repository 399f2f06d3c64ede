The 16x16 tile
==============

sram6t_16x16 stores 16 words of 16 bits. Each row of the array holds one word,
and the 4-bit address selects a word line through the row decoder. The tile is
built by ``python3 -m skysizer build`` (skysizer/cells/tile.py and skysizer/views/tile.py) from the bitcell and
the four periphery cells, as one SPICE netlist, one layout and one LEF, with an
xschem symbol and a behavioural Verilog model from its port table. The
netlist, LEF, symbol and model are also committed under views/ and held equal
to the built ones by the sign-off.

Floorplan
---------

The array is 16 rows of 16 bitcells with odd rows and odd columns mirrored, so
that neighbours share bit line, supply and well edges. Column 0 starts at
x = -0.175 um and row 0 at y = 0. Above each column lie the precharge and then
the write driver, below it the sense amplifier, mirrored about the array's
bottom edge. The row decoder lies left of the array with its predecoders below
it, beside the sense amplifiers. Every cell is placed on its own slot, so the
cells' Metal2 rails meet edge to edge across the columns.

.. list-table::
   :header-rows: 1

   * - block
     - x (um)
     - y (um)
   * - array, 16 x 16 bitcells
     - -0.175 to 42.705
     - 0 to 38.0
   * - precharge, one a column
     - -0.175 to 42.705
     - 38.0 to 41.45
   * - write driver, one a column
     - -0.175 to 42.705
     - 41.45 to 46.925
   * - sense amplifier, one a column
     - -0.175 to 42.705
     - -21.345 to 0
   * - row decoder
     - -8.255 to -0.175
     - -23.75 to 38.0
   * - supply straps on Metal3 (VDD_CELL, VSS, VDD)
     - 43.305 to 45.905
     - -23.75 to 46.925
   * - PRE_N riser on Metal3
     - 46.305 to 46.605
     - -9.01 to 38.695

The tile measures 55.26 um by 70.675 um (3905.5 um2) and holds 2288 devices.
Three Metal3 straps right of the array collect the supply rails of the array
and the column cells through Via2. The control rails PRE_N, WE and SAE pass
under the straps to pins on the right edge. PRE_N has a rail in the precharge
and one in the sense amplifiers, and a Metal3 riser right of the straps joins
the two through Via2, so its pin has a shape on each rail. The decoder's Metal3 VDD and VSS
lines rise past the array into the space left of the precharge and write
driver, where those cells' VDD and VSS rails reach them, so the decoder's
supplies join the others there. VDD_CELL runs from its strap along the array's
rails to every bitcell, and the array's N-well is tied only to it through the
bitcells' own N-well ties. Every cell carries its own substrate tie, so every
N+ area lies within a few microns of one.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - edge
     - function
   * - A0, A1
     - Metal3
     - bottom, under the decoder
     - word address, low bits
   * - A2, A3
     - Metal3
     - top, above the decoder
     - word address, high bits
   * - D0 to D15
     - Metal3
     - top, one a column
     - write data
   * - Q0 to Q15
     - Metal3
     - bottom, one a column
     - read data, held until the next sense
   * - WLEN
     - Metal3
     - top, above the decoder
     - enables the decoded word line while high
   * - PRE_N, WE, SAE
     - Metal2
     - right
     - precharge while low, write while high, sense on the rising edge
   * - VDD, VDD_CELL, VSS
     - Metal3 straps
     - right, full height
     - periphery supply, array supply, ground and substrate

The address and data buses are written as single bits (A0 to A3 for A[3:0]),
as the decoder and the netlists name them.

Views
-----

``python3 -m skysizer build`` writes four views of the tile from the port
table of skysizer/cells/tile.py. Each is committed and held equal to the
built one by the sign-off's ``rebuilt`` check. ``make views`` copies them
after a change that moves them.

.. list-table::
   :header-rows: 1

   * - view
     - committed file
     - checked by
   * - SPICE netlist
     - views/spice/sram6t_16x16.spice
     - LVS against the layout
   * - LEF abstract
     - views/lef/sram6t_16x16.lef
     - the sign-off's ``lef`` check, and ``tests/test_views.py``: every port of the table is a pin of its own direction and use whose shapes touch no other pin
   * - xschem symbol
     - views/xschem/sram6t_16x16.sym
     - ``tests/test_views.py``, which opens it in xschem
   * - behavioural Verilog
     - views/sram6t_16x16.v
     - ``make verilog-check`` and ``tests/test_verilog.py``

``signoff run signoff/sram6t.toml --only rebuilt,lef`` on the build of aa1d7bc
passed both checks, with 9 of 9 committed views equal to the built ones and 18
of 18 LEF items.

Symbol
~~~~~~

The symbol (skysizer/views/symbol.py) carries the inputs on its left edge,
Q0 to Q15 on its right edge, VDD and VDD_CELL on its top edge and VSS on its
bottom edge. Its pin boxes are written in the order of the port table, which
xschem takes as the order of ``@pinlist``. The symbol is a primitive, so
xschem writes only the instance line (``x1 A0 ... VSS sram6t_16x16``) and the
subcircuit comes from the committed SPICE netlist, which the testbench
includes. A subcircuit symbol with no schematic behind it would make xschem
write an empty ``.subckt`` of the tile into every netlist.

The tests place the symbol on a schematic and run xschem 3.4.7 in batch mode
(``--no_x --quit --no_rcload``, with HOME in the test's own folder). xschem
must list every port of the table with its direction, in order. With a label
on every pin, its SPICE netlist must give the instance the port order of the
committed netlist and hold no ``.subckt`` of its own. A test that cannot start
xschem fails.

Verilog model
~~~~~~~~~~~~~

The model (skysizer/views/verilog.py) has the ports of the table as single
bits, as the table names them, and keeps VDD, VDD_CELL and VSS as ``inout``
ports, because the table lists them as ports of the tile (INOUT, use POWER or
GROUND). The model reads them: a supply that is not at its level blocks
writes and sensing. It has no delays. Q changes in zero time at the rising edge
of SAE, so the timing that it assumes is that of the March's cycle (section
Cycle), at which the sign-off runs the tile's March.

.. list-table::
   :header-rows: 1

   * - condition
     - effect
   * - WLEN and WE rise with PRE_N high, supplies at their levels
     - the addressed row takes the word on D
   * - WLEN and WE rise with PRE_N low
     - the addressed row is unknown, because the precharge holds the bit lines against the write drivers
   * - D, the address or PRE_N changes while WLEN and WE are high
     - the addressed row is unknown, and after an address change the row addressed before it too, because
       a bit line that the write pulled low stays low until the next precharge
   * - SAE rises with WLEN and PRE_N high, supplies at their levels
     - Q takes the addressed row and holds it until SAE rises again
   * - SAE rises with WLEN low or PRE_N low
     - Q is unknown, because the bit lines carry no split and the latches resolve on their offset
   * - before the first rise of SAE
     - Q is unknown
   * - WLEN and WE unknown together, or one unknown and the other high
     - the addressed row is unknown
   * - address unknown while a write is enabled
     - every row is unknown
   * - VDD_CELL not high or VSS not low
     - every row is unknown

Address and data must be stable while WLEN is high, as in the March, where
they change 0.1 ns into the cycle with PRE_N low. A read with WE high returns
the word on D, because the write drivers then hold the bit lines. The model
does not represent the sense amplifier's resolve time, the write margin or
any corner.

``make verilog-check`` (``python3 -m skysizer.verilog_check``) compiles the
committed model with two testbenches in Icarus Verilog 13 (``iverilog
-g2005 -Wall``, where a warning fails the check) and runs them in vvp. The
testbenches (benches/sram6t_16x16_march_tb.v and
benches/sram6t_16x16_address_tb.v) are written by ``make decks`` from the
functions that write the SPICE decks of the two benches, so they carry the
same operations, the same word on D in every operation and the checkerboard
as start state, set in the model's array. Every operation follows the 2.5 ns
cycle of the table in section March, with each digital edge where the deck's
50 ps ramp begins, and prints Q (Q0 first) 2.4 ns into the operation, where
the deck takes its Q word.

The March's reads are compared with the records of the transistor-level short
March at tt in the test fixture (the cycle study's run at 2.5 ns with 0.8 ns
from WLEN to SAE). The check refuses a records file whose operations, order or
windows differ from the present short form and cycle, and the fixture's 24
operations match them. The address pattern records no words. Its run on the
reduced tile at tt gave address_errors = 0 (section Address pattern), so its
reads are compared with the words written. In both testbenches Q must be
unknown in every operation before the first read. The check fails on a
difference, and on a missing file or tool, a compiler warning, an unparsed
line of output, a missing end line or a run longer than 120 s.

Two patches of the model are faults of the sign-off (``make verilog-check``
must print that the reads differ). They change the committed view, so
nothing is built. ``make verilog-check`` was run under ``taskset -c 7`` in
copies of the committed files of 3c3b14a, with the patch applied where the
table names one:

.. list-table::
   :header-rows: 1

   * - model
     - March reads wrong (of 12)
     - address reads wrong (of 16)
   * - committed
     - 0
     - 0
   * - verilog_data_bits_swapped (D3 and D4 exchanged)
     - 12
     - 2, at addresses 3 and 4
   * - verilog_ignores_address (address tied to 0)
     - 0
     - 15, every address but 15

The March does not see a model that ignores the address. Both of its rows then
fall on one row, and each read finds the word that the operations before it
left there. The address pattern is therefore part of the check. Each run took
0.9 to 1.4 s of wall time.

Column cells beside their mirror
--------------------------------

Odd columns are mirrored, so a column cell meets a copy of itself turned about
x at both side edges, and nets of two different columns face each other there.
Two shapes of the first periphery cells broke that: the write driver's WE poly
spine lay 35 nm from the left edge (Gat.b asks 180 nm between the two copies),
and the sense amplifier's S and SB tracks on Metal2 ended 80 nm from the edges
(M2.b asks 210 nm). The write driver's stack now starts half of Gat.b further
in, and the sense amplifier's S wire moved 25 nm inward. Both moves are a few
tens of nanometres and leave the cells' sizes unchanged. The periphery figures
in the periphery report were measured before the moves.

Other cell pitches
------------------

``make variants`` (python3 -m skysizer.variants) builds the tile of two more
cells, whose sizes files in tests/cases/variants/ each name the rule that chose
them on their first line. Each variant's periphery is sized again for its cell
(bit line and word line loads from its own extraction, the write driver against
its own pull-up and write margin, the sense amplifier's logic for its column)
and written beside it. Every view is built under build/variants/NAME/ and
judged by ``signoff run build/variants/NAME/signoff.toml --only drc,lvs``,
which includes the locked limits. The committed build is not touched.

.. list-table::
   :header-rows: 1

   * - variant
     - pd_w / pg_w / pu_w (um), L 0.13 um
     - pitch
     - rule
   * - wide
     - 0.30 / 0.20 / 0.15
     - 2.73 um
     - the first sizes of the classic read and write constraints
   * - narrow
     - 0.30 / 0.30 / 0.30
     - 2.62 um
     - the narrowest pitch of the drawing plan, least bounding box among those

The narrow cell is 60 nm below the committed 2.68 um. Its pitch is set by the
access gate's poly contact, which fixes the pull-down gate, and by the supply
contact between the two pull-down gates, which takes the short contact space
once the pull-down and the pull-up are at least as wide as the contact
diffusion (0.30 um). In that cell a storage-node strap drawn straight over its
contacts lies 160 nm from the cross-coupling Metal1 of the other node, and
M1.b asks 180 nm. The strap is then drawn flush with the outer ends of its
contact pads, 50 nm further out, and the cell is widened only for any
shortfall that remains (see the bitcell note, section Layout). The committed
and the wide cell keep their straight straps. The results of the run are in
the report Cell pitch variants.

Reduced netlist
---------------

The tile's benches run on a reduced form of Magic's R and C extraction.
``make build`` extracts every cell with ``signoff extract`` and then runs
``python3 -m skysizer.reduce``, which writes build/reduced/sram6t_16x16.spice.
The tile's ``extracted`` key in the sign-off configuration names that file, so
LVS and the parasitic check judge it as they judge Magic's netlist. The reduction
keeps every device with its parameters, the port order, every node that carries a
schematic name and every net's total capacitance. It works through the nets in a
fixed order (net name, then the coordinates in the piece's name), so two
extractions of one layout, which Magic numbers differently, reduce to the same
netlist.

.. list-table::
   :header-rows: 1

   * - element
     - rule
     - reason
   * - signal net
     - joined whole when its farthest piece lies less than 5 ps (R x the net's
       capacitance) from its named node, otherwise each resistor below 5 ps is
       contracted
     - every signal net lies below 5 ps (SAE 4.9 ps, predecode lines 3.0 ps, word
       lines 1.8 ps, bit lines 0.7 ps) against source edges of 50 ps
   * - supply mesh (VDD, VDD_CELL, VSS)
     - every resistor kept, capacitors moved to the pin
     - the meshes carry a row's read and precharge current at DC; joined whole
       they lowered the read SNM by 3.5 mV at tt
   * - coupling capacitor
     - grounded at both ends below 0.3 % of the smaller net's total, smallest
       first while the net's grounded share stays within 3.1 %
     - at 1 % the grounded share of PRE_N reached 16.5 % and the read pin-current
       peaks fell by 4.3 %; bl7 to bl8 (42 % of bl7) stays a coupling

The reduction prints the largest grounded share of any net and the largest
removed time constant on every build, and fails the build when either lies
outside the envelope that the comparison with the full netlist covered (3.1 %
and 4.93 ps). The committed tile gives 2.98 % (xdec_ph3) and 4728 fs (SAE).

.. list-table::
   :header-rows: 1

   * - netlist
     - devices
     - resistors
     - capacitors
   * - Magic's R and C extraction (the reduction report's run)
     - 2256
     - 14456
     - 24462
   * - reduced
     - 2256
     - 8527
     - 6128

A fault that patches the tile's layout or schematic builds with
``make fault-build``, which draws, extracts and reduces again, so the faulted
copy's benches see the fault (``tests/test_fault_build.py``).

``make reduction`` (python3 -m skysizer.reduction) runs the reduced and the
full netlist side by side at tt, ff -40 C and ss 125 C. A 21 ns window writes
and reads 0 and 1 on row 7 (w0, r0, w1, r1) with the package model on
VDD_CELL, and the sign-off's butterfly, write and standby benches run on each
netlist through the tile's ``extracted`` key. The run at d674657 (reduction
report) gave the following worst differences, reduced less full.

.. list-table::
   :header-rows: 1

   * - figure
     - tolerance
     - largest difference
     - corner
   * - pin-current peak of an operation
     - 5 %
     - -1.35 % (r0)
     - ss 125 C
   * - bit line split at SAE
     - 5 %
     - +3.61 % (r1, 172.0 against 178.2 mV)
     - ss 125 C
   * - hold SNM
     - 2 mV
     - +0.79 mV
     - ss 125 C
   * - read SNM
     - 2 mV
     - +0.16 mV
     - ss 125 C
   * - write margin
     - 2 mV
     - +2.66 mV (418.12 against 420.78 mV), outside
     - ff -40 C
   * - standby current
     - 2 %
     - +0.01 %
     - ff -40 C

The write margin at ff -40 C is the one figure of the sign-off's decks outside
its tolerance. The margin is the bit line at the first time point after the
cell has flipped, and the two netlists put their time points apart, 5 mV at
most, so the figure carries up to 5 mV of the step by itself. The interpolated
crossings of the same runs differ by 1.49 mV (419.70 against 421.19 mV). The
same deck with 1 us (1 mV) steps was then run on both netlists at the three
corners (``python3 -m skysizer.reduction_write``, reduction report, section
Write margin at 1 mV steps, at e2f0626). The reduced netlist's margin lies
0.88 to 1.09 mV above the full one's, 1.00 mV at ff -40 C (419.50 against
420.50 mV), so every write margin lies within 2 mV at the finer step. The
sign-off keeps its 5 us step.

The same window on a reduction that grounds every coupling below half of the
smaller net, bl7 to bl8 among them, moves the read peaks by 66 to 71 % and the
splits by 12 to 29 %, so 12 of its 18 figures fall outside, as the comparison
requires. Three ``signoff extract`` runs of the tile, which differ in 29809 to
32027 lines, reduce to one netlist (SHA-256 beginning 6f868bb6364019a9).


Benches
-------

The tile benches are generated by ``make decks`` (skysizer/benches/tiledecks.py) and
name nodes as the schematic does (``xdut.xr7c7.q``), which the sign-off maps
onto the extracted netlist. The inner cell is r7c7.

.. list-table::
   :header-rows: 1

   * - bench
     - set-up
     - figures
   * - standby
     - two copies, one holding 0 and one holding 1, every word line low, PRE_N low, WE and SAE low
     - total_na (the larger copy), cell_na, periphery_na, unset_cells
   * - butterfly
     - r7c7 forced through 1 mohm; hold with WLEN low, read with A = 7 and WLEN high so that the decoder
       raises WL7; PRE_N low holds the bit lines through the tile's precharge devices and, through the
       isolation devices, the sense amplifiers' latch node pull-ups, which sag under the read current of the
       raised row, so the read SNM lies above that of bit lines held at VDD
     - hold_snm_mv, read_snm_mv, unset_cells, flipped_cells
   * - write
     - r7c7 holds 1, WL7 raised by the decoder, precharge and write drivers off, BL7 swept down from VDD
       while BLB7 is held at VDD
     - margin_mv (the bit line at the first flipped point), crossing_mv, unset_cells, flipped_cells,
       start_gap_v
   * - retention
     - VDD_CELL lowered by bisection with the hold butterfly of r7c7, periphery at VDD, PRE_N low
     - drv_mv

Cell state
~~~~~~~~~~

An operating point of the tile with no state solves every cell at its
metastable point. A ``.nodeset`` does not prevent it here. The tile's first
Newton iteration meets a singular matrix (a node between two off devices, or a
bit line, has no conductance yet), ngspice falls back on gmin stepping, and
gmin stepping drops the node sets. With ``.nodeset`` on every storage node the
schematic tile still solved all 256 cells at 0.582 V and drew 1.65 mA from
VDD_CELL at tt.

Every storage node and every sense amplifier output latch (Q low, QN high)
therefore carries a holder beside its ``.nodeset``: a behavioural current
source that pulls the node to its set level through 1 kohm. The holders keep
the state through the first operating point, gmin stepping included, and then
let go. A hard ``.ic`` clamp in place of the holders did not converge at
ff -40 C.

The butterfly and write benches run their sweeps as slow transients. The
holders let go linearly over the first 10 us. The swept node moves 1 mV a
microsecond, so a cell with a nanosecond time constant lags it by about a
microvolt and every time point is a DC point. Where a Newton step fails, the
time step is cut and the capacitors keep the state, where a DC sweep falls back
on gmin stepping and can lose it (136 cells flipped in a DC write sweep at
ff -40 C). The swept value starts 20 mV below its range and reaches it at
20 us, and the curves start there. In the write bench the precharge holds the
bit lines at the operating point and turns off within those 20 us, because
floating bit lines kept the operating point from converging.

The standby bench is an operating point of two tile copies, read at the end of
a short DC sweep of s from -40 mV to 0 V over which its holders let go (fully
on up to -30 mV). The DC continuation keeps the state, and the currents are
read at s = 0, where the holders carry nothing.

Every deck counts the cells and latches whose nodes are less than 0.9 of their
supply apart once the holders are off (20 us into a sweep, at s = 0 in
standby), half the supply for the cells on a raised word line, which sit on
the read bump. At the end of a sweep it counts every cell and latch that does
not hold its own bit by the same margin. It gives its figures only when both
counts are zero. The standby count is a sign-off row of its own
(``tile_standby_cells_set``). The write deck withholds its margin and the
butterfly command fails its run when a count is not zero.

Solver settings
~~~~~~~~~~~~~~~

The decks run with ``.options klu``, which solved the tile's operating point
in 1.9 s against 37.8 s with the default solver on the schematic. The
extracted tile's first operating point does not converge at the cold corners
without a path to ground at every node, so the butterfly and write decks add
``.options rshunt=1e8 gmin=1e-10``. With 1 Gohm the write deck still failed at
ff -40 C on one extraction, and with 100 Mohm and gmin at 1e-10 S it converged
(margin 416.3 mV). At 1.2 V the shunt draws at most 12 nA a node, a thousandth
of the cells' read and write currents, but not small beside a standby current,
so the standby deck runs without it. The butterfly switches between its four sweeps
with ``alter`` on resistors in place of ``alterparam`` and ``reset``, because
``reset`` reloads the extracted circuit. Every run folder that the project
writes sets ``num_threads=1``, because ngspice 45 starts two OpenMP threads
and does not read OMP_NUM_THREADS.

Sweeps take at most 5 us, 5 mV of the swept node, a step. On the extracted
bitcell, hold and read SNM from 20 mV steps came out lower than from 1 mV steps
by 0.12, 0.15 and 1.4 mV (hold and read at ff 125 C, read at ss -40 C), and from
10 mV steps by 0.1 mV at most. The swept source has a corner every microsecond of
the first 20 us, and each corner is a breakpoint, so no time step crosses the
holders' release in one Newton solve. Without those breakpoints the read sweeps
of 20 of the 40 mismatch samples at tt came out void on the reduced netlist (a
time step too small at 6.4 us, or a cell left between its states), and with 20 us
steps the read sweep at ss -40 C stopped at 65 us (``signoff run`` on working
trees over 59dfca3, finding T6).

Retention
~~~~~~~~~

The retention bench is the command ``python3 -m skysizer.retention``. It is not
in the sign-off's bench list, because on the reduced netlist it takes 2 to 12
minutes a corner and the two-core CI time has no room for it. ``make retention``
runs it at the five corners through signoff/retention.toml, which adds the bench
to the sign-off configuration. It loads
the tile once in an ngspice session driven through a pipe, and for each trial
VDD_CELL it alters the cell supply, sweeps the hold butterfly of r7c7 forward
and reverse as a DC sweep with released holders, and computes the hold SNM with
skysizer.sizing.snm. The periphery stays at VDD with PRE_N low. The search first tries
600 mV (the stretch row's limit) and 100 mV, then bisects on a 10 mV grid
until the bracket is 20 mV wide, and prints the upper end as drv_mv. Its sweeps
take 2 mV steps up to 300 mV, because near 100 mV a 10 mV step is a tenth of
the curve. Near
100 mV the stored levels sag for real (0.8 to 0.9 of VDD_CELL apart at tt), so
cells count as set from half of VDD_CELL in this bench, and the output latches
keep 0.9 of VDD. The bench runs without ``rshunt``, because at 200 mV a 1 Gohm
shunt draws as much as a pull-up supplies and all cells collapsed. A trial at
which r7c7 holds 10 mV while other cells lost their state fails the run.

Mismatch samples
~~~~~~~~~~~~~~~~

The sign-off judges only the read SNM on the 40 mismatch samples at tt, so the
butterfly bench is the command ``python3 -m skysizer.tilebench``. It runs
benches/tile_butterfly.sp (hold and read) at a corner and
benches/tile_butterfly_read.sp (read alone) on a sample, in place of the
deck's own models and netlist, and computes the SNM with skysizer.sizing.snm.

Results
-------

The tile's rows come from the sign-off run that the datasheet names (a clean
clone at 34af0bc, ``make signoff``) on the reduced netlist, except the retention
voltage, whose run is named in the table.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figures
     - run
   * - hold_snm
     - at least 300 mV
     - tt 488.98, ff_125 424.11, ff_m40 477.54, ss_125 485.45, ss_m40 534.00 mV
     - 34af0bc
   * - read_snm
     - at least 120 mV
     - tt 205.32, ff_125 146.91, ff_m40 210.16, ss_125 191.55, ss_m40 237.45 mV
     - 34af0bc
   * - read_snm_3sigma
     - at least 30 mV
     - 151.76 mV at the mean less three sigma of 40 samples at tt (162.30 to
       217.35 mV a sample)
     - 34af0bc
   * - write_margin
     - at least 200 mV
     - tt 430.16, ff_125 500.16, ff_m40 420.16, ss_125 455.16, ss_m40 388.60 mV,
       with no cell unset or flipped
     - 34af0bc
   * - standby_current
     - at most 100 nA
     - 10.89 nA at tt (cells 2.50, periphery 8.39 nA), with no cell unset
     - 34af0bc
   * - retention_voltage (stretch)
     - at most 600 mV
     - 100 mV at tt, ff_m40 and ss_m40, 120 mV at ss_125 and ff_125
     - ``make retention`` (``signoff sim signoff/retention.toml retention --corner tt,ff_m40,ff_125,ss_m40,ss_125 -j 8``) in the clean clone at 34af0bc

In CI at 6a0018f the write run at ss 125 C stopped on a time step too small at
760 us, as the cell flipped, with the release breakpoints then in the write
deck's swept source (finding T6). That source has had none since 7aa38f4. Its
PRE_N ramp has had them since the sense amplifiers' latch node pull-ups follow
PRE_N, because with one straight ramp the runs at ff -40 C and ss -40 C stopped
at 6.4 and 8.5 us. Every tile run of the sign-off converged in the run at
34af0bc.

At tt the standby agrees with the hand figure of 256 cells times the
single-cell leakage plus the periphery (12.12 nA against 11.37 nA) within 6.2 %
on the schematic (``tests/test_standby.py`` on the circuit of 34af0bc). Retention at tt, ff_m40 and ss_m40 lies
at the search's lower end: r7c7 still held 10.22, 19.17 and 10.06 mV of hold SNM
at 100 mV.

Convergence
~~~~~~~~~~~

Three ``signoff extract`` runs of the same layout reduce to byte-identical
netlists (reduction report, section Three extractions), and a rerun of one
deck on one netlist repeats its result exactly, so the sign-off runs on one
extraction stand for all three. In the run at 34af0bc every butterfly run
(five corners and 40 samples), every write run and the standby run converged
with every cell set. The stops seen on the reduced netlist are listed in
finding T6 of the design review.

Crossings
~~~~~~~~~

``make crossings`` runs the tile's standby, butterfly, write and short March
benches at the crossings of the specification's ranges, beside the periphery's
and the bitcell's (crossings report). The runs were made on the tile before the
change of finding F1 and were not repeated on the present tile. Each deck feeds VDD_CELL from the
parameter vdd_cell, which follows vdd unless the corner sets it, so the
configuration signoff/crossings.toml can split the two supplies. With
VDD_CELL at 1.2 V and VDD at 1.08 V the hold SNM equals the sign-off's at
ff 125 C and ss -40 C (424.11 and 534.00 mV), as it must with every word line
low.

Hold SNM stays at 391.08 mV or more. Read SNM holds except with VDD_CELL at
1.08 V under a 1.2 V VDD, where r7c7 reads 92.53 mV at ff 125 C and
81.69 mV at fs 125 C, about 10 mV above the bitcell alone (design review,
finding X1). The write margin holds wherever the write deck ran, at 245.25 mV
or more, within 5 mV of the bitcell's own. At sf -40 C and fs -40 C, and at
ss -40 C with 1.08 V, the write deck stops on a time step too small at
xdec_row4_n, as in finding T6, and three settings of ngspice did not move the
stop. Standby is not judged away from tt. It reaches 2.67 uA at ff 125 C and
0.65 uA at sf 125 C, against 9.27 nA at tt, because the leakage of the lv
devices grows steeply with temperature.

The short March reads every word right at every crossing but two, and ends
with every cell on its word at all of them. At ss -40 C with VDD at 1.08 V, with VDD_CELL at
1.08 V and at 1.2 V, the sense amplifier's latch stalls and 10 of the 12 reads
are wrong (finding X5). The smallest split at SAE elsewhere is 100.3 mV, at
sf -40 C with VDD at 1.08 V. With the bypass at 400 or 600 fF and the bond wire
at 0.8 or 1.2 nH, at ss -40 C and ff 125 C, the March reads every word right,
and the pin-current peak of an operation moves by up to 23.3 % against the
nominal package at the same corner, the reads the most, as at tt (finding R2).
These peaks come from the sign-off deck's 50 ps step.

Cost
----

``make cost`` (python3 -m skysizer.costprobe, cost report) times a transient
of the full and the reduced tile netlist at tt with the package model on
VDD_CELL (0.1 ohm, 1 nH and 500 fF) and a 10 ps maximum step, over 5 ns and
20 ns of the operations w1, r, w0, r on row 7. It ran at 7aa38f4 under
``taskset -c 2,3``, with other simulations on the other cores, so the free runs
also had those two cores.

.. list-table::
   :header-rows: 1

   * - netlist
     - cores
     - set-up (CPU s)
     - CPU s per simulated ns
   * - full
     - free (2,3)
     - 54.2
     - 40.45
   * - full
     - pinned 2,3
     - 65.8
     - 38.32
   * - reduced
     - free (2,3)
     - 26.8
     - 6.70
   * - reduced
     - pinned 2,3
     - 36.7
     - 5.65

The reduced netlist costs 0.15 to 0.17 of the full one per simulated ns and
about half of its set-up. Its transient has 9863 equations against 14175, and
the matrix factoring that took 85 % of the full netlist's transient time takes
29 % of the reduced one's, where device loading now dominates. The short March
of 181 ns took 1068 CPU s on the reduced netlist at tt (section March).

March
-----

The March bench (benches/march.sp, written by skysizer.benches.march) runs the
12n March {(w0); (r0,w1,r1,w0,r0); (w1); (r1,w0,r0,w1,r1)} on the reduced tile
netlist. Elements 1 to 3 visit the rows in ascending order and element 4 in
descending order. A write of 0 puts the alternating word 0101... (D0 first) on
D and a write of 1 its complement, because a solid word lets neighbouring bit
lines fall together and hides the coupling of bl7 to bl8 (4.61 fF of 10.87 fF).
Every cell starts from the checkerboard, set by ``.ic`` lines, and the deck
counts the cells and latches less than 0.9 of their supply apart at time zero.
The deck names nodes as the schematic does, so the sign-off runs it as it is
and the project's own runs flatten the names as the reduced netlist has them.

VDD_CELL is fed through the package model: an ideal 1.2 V source, 0.1 ohm and
1 nH of bond wire, and 500 fF from the pad to VSS. A 0 V source between the
pad and the tile's VDD_CELL pin reads the pin current. The 0.1 ohm stands for
about 1 mm of 25 um gold wire (50 mohm) and as much again in the pad, the
package trace and the pin. No sensor bandwidth is modelled, because the screen
judges the simulated pin current itself. The project's runs take a 10 ps maximum
step, a sixteenth of the tank's period near 6 GHz. The periphery's VDD comes from an ideal source.

Each operation takes one cycle. Address and data change 0.1 ns into it, while
PRE_N is low.

.. list-table::
   :header-rows: 1

   * - edge (ns from the start of the operation)
     - 2.5 ns cycle
   * - PRE_N rises (precharge off)
     - 0.5
   * - WLEN rises, and WE with it on a write
     - 0.6
   * - SAE rises on a read
     - 1.4
   * - WLEN and WE fall
     - 1.9
   * - SAE falls
     - 2.2
   * - Q word taken
     - 2.4
   * - PRE_N falls (precharge on)
     - 2.45

The deck prints these figures:

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - unset_cells
     - cells and output latches less than 0.9 of their supply apart at time zero
   * - read_errors
     - reads whose Q word 0.1 ns before the end of the operation differs from the expected word
   * - split_min_mv
     - smallest bit line split at SAE's half-supply crossing over every read and column, counted positive toward the expected bit
   * - end_mismatch_cells
     - cells of all 16 rows that do not hold the word the March leaves, at least 0.9 VDD_CELL apart, at the end

It also writes the pin current, the bond-wire current and Q0 to Q15 to
march.txt, from which ``python3 -m skysizer.march`` takes one record per
operation into records.csv:

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - element, address, operation
     - the March element (1 to 4), the row and the operation (w0, r0, w1, r1)
   * - start_ns, stop_ns
     - the operation's window
   * - pin_peak_ua
     - largest magnitude of the current into the VDD_CELL pin within the window
   * - quiescent_ua
     - mean pin current over the last 1 ns of the window, by the trapezoidal rule
   * - bond_peak_ua
     - largest magnitude of the bond-wire current within the window
   * - read, expected
     - for a read, the Q word (Q0 first) and the word it must give

The command fails when a cell or latch does not start in its set state, when
the deck's read_errors differs from the count of the records, and when the
waveform is missing, garbled or ends before the last operation.

Short form
~~~~~~~~~~

The rows are kept in data/march_addresses.toml, which the pulldown_open fault
reads as well. The short form visits rows 0 and 15, the fewest rows on which
the ascending and the descending elements both run, and the decoder's first
and last word line. It has 24 operations and runs 61 ns. The sign-off runs it
at every corner with four rows of the project's own beside the specification's
march_errors:

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - march_errors
     - read_errors
     - 0
   * - march_cells_set
     - unset_cells
     - 0
   * - march_end_state
     - end_mismatch_cells
     - 0
   * - march_split_at_sae
     - split_min_mv
     - at least 97 mV

The sign-off's deck takes a 50 ps maximum step, because the faults check runs
pulldown_open's March at the five corners one after another. At tt it took 291
CPU s against 458 s at 10 ps, read every word right, and gave a smallest split
of 438.5 mV against 441.2 mV (``march.run`` with ``step="50p"`` on the tree of
7d2672c, compared with the cycle study's tt run). Its pin-current peaks lie up
to 7.2 % (w1 of element 4 on row 0) and its bond-wire peaks up to 11.1 % off
those of the 5 ps run of the package report, so the deck's peaks serve no
screen. ``make march``, ``make march-short`` and ``make march-package`` keep
the 10 ps step.

The split limit lies above the largest required split of the sense amplifier
at any corner (96.4 mV at ff 125 C, the offset's mean plus three sigma plus 25
mV, periphery note). The cells are sized for nominal devices, so a cell with a
weak read current gives less split than the figure, and the sense amplifier's
pending row stays until that case is run.

Cycle
~~~~~

The cycle was chosen on the short form at both slow corners. Its parts are the
precharge (0.5 ns, the precharge row's limit for a bit line from 0 V), 0.1 ns
from PRE_N to WLEN, the time from WLEN to SAE, a SAE pulse of 0.8 ns against a
resolution of at most 0.46 ns at the slow corners, and 0.3 ns to take the Q
word and start the next precharge. The time from WLEN to SAE holds the
decoder's delay to the word line and the growth of the split after it. The
decoder of the runs below took up to 0.65 ns at ss 125 C, and the present one
0.58 ns on the tile (section Address pattern). The runs below were made with ``python3 -m skysizer.march
--form short --corner CORNER --cycle CYCLE`` on working trees over c7620eb, one
thread a run with others sharing the machine.

.. list-table::
   :header-rows: 1

   * - cycle, WLEN to SAE
     - corner
     - read errors
     - end mismatch
     - smallest split (mV)
     - CPU s
   * - 2.5 ns, 0.7 ns
     - ss -40 C
     - 0
     - 0
     - 24.6
     - 433
   * - 2.5 ns, 0.7 ns
     - ss 125 C
     - 0
     - 0
     - 40.8
     - 459
   * - 3.0 ns, 0.8 ns
     - ss -40 C
     - 0
     - 0
     - 162.3
     - 497
   * - 3.0 ns, 0.8 ns
     - ss 125 C
     - 0
     - 0
     - 128.4
     - 521
   * - 2.5 ns, 0.8 ns
     - ss -40 C
     - 0
     - 0
     - 152.8
     - 437
   * - 2.5 ns, 0.8 ns
     - ss 125 C
     - 0
     - 0
     - 128.1
     - 451
   * - 2.5 ns, 0.8 ns
     - tt
     - 0
     - 0
     - 441.2
     - 458
   * - 2.5 ns, 0.8 ns
     - ff -40 C
     - 0
     - 0
     - 786.2
     - 449
   * - 2.5 ns, 0.8 ns
     - ff 125 C
     - 0
     - 0
     - 673.2
     - 454

With 0.7 ns from WLEN to SAE every read passed, but row 0 gave 25 to 60 mV of
split at ss -40 C against 125 to 333 mV on row 15, because its word line had
only just risen. The next 0.1 ns lifts row 0 to at least 128 mV. The 2.5 ns
cycle with 0.8 ns from WLEN to SAE is the shortest of the candidates that
meets every row at both slow corners, and it is the sign-off's. A cycle below
2.5 ns would have to cut the SAE pulse below 0.8 ns or the precharge below
0.5 ns, and was not run.

Full March
~~~~~~~~~~

``make march`` (python3 -m skysizer.march_full) runs the 192 operations on
all 16 rows at every corner with both backgrounds, cut at element and address
boundaries into six slices of at most 40 operations that run side by side.
Each slice starts from the array state that the March leaves before it and
counts, at its end, the cells that do not hold the state from which the next
slice starts. The alternating slices ran from 008bbff and the solid ones from
e9fbd85 (the deck is the same in both), each with ``taskset -c 3-7 python3 -m
skysizer.march_full -j 5 --background BACKGROUND``, and the March report was
written from their kept summaries at 871d15b. The 60 slices took 9.6 CPU
hours. They ran on the tile before the sense amplifiers' latch node pull-ups
and the decoder's present sizes (design review, finding F1), and were not
repeated on the present tile.

.. list-table::
   :header-rows: 1

   * - corner
     - read errors, either background
     - end mismatch, either background
     - smallest split, alternating (mV)
     - smallest split, solid (mV)
   * - tt
     - 0
     - 0
     - 417.5
     - 610.3
   * - ff -40 C
     - 0
     - 0
     - 769.8
     - 1058.1
   * - ff 125 C
     - 0
     - 0
     - 656.3
     - 913.4
   * - ss -40 C
     - 0
     - 0
     - 137.3
     - 212.6
   * - ss 125 C
     - 0
     - 0
     - 107.2
     - 169.4

Every read of the full March is right at every corner with both backgrounds,
and no cell is left in the wrong state. The alternating background gives the
smaller split at every corner, by 27 to 37 %, because a bit line then falls
beside one that must stay high. The smallest split at ss 125 C (107.2 mV, in
the slice of element 4 on rows 7 to 0) lies below that of the short form
(128.1 mV) and above the 97 mV of the sign-off's row. The read that gives it
was not traced, so the short form does not hold the tile's smallest split.
Over all corners and both backgrounds the pin-current peaks run from 57 to 571
uA on reads and 132 to 776 uA on writes, and the quiescent mean reaches 43 uA
(finding M3).

Package and time step
~~~~~~~~~~~~~~~~~~~~~

``make march-package`` runs the short form at tt with the bypass at 400, 500
and 600 fF and the bond wire at 0.8, 1.0 and 1.2 nH, and the nominal package
at a 5 ps maximum step, each against the nominal run operation by operation
(March package report, ``taskset -c 0-2 python3 -m skysizer.march_package -j
3`` at efe4955). The table splits each variant's largest pin-peak move by the
kind of operation, read from the records.csv files of the same runs.

.. list-table::
   :header-rows: 1

   * - bypass (fF)
     - bond wire (nH)
     - largest write-peak move
     - largest read-peak move
   * - 400
     - 0.8
     - 4.47 %
     - 7.80 %
   * - 400
     - 1.0
     - 3.91 %
     - 6.33 %
   * - 400
     - 1.2
     - 3.82 %
     - 4.91 %
   * - 500
     - 0.8
     - 2.15 %
     - 5.48 %
   * - 500
     - 1.2
     - 3.85 %
     - 9.08 %
   * - 600
     - 0.8
     - 3.36 %
     - 5.03 %
   * - 600
     - 1.0
     - 3.34 %
     - 8.62 %
   * - 600
     - 1.2
     - 3.31 %
     - 8.26 %

Every write peak stays within 5 % of nominal, but the read peaks do not, so
only one of the eight packages keeps every pin-current peak within 5 %. A
read's recorded peak is the pulse that the restore of the bit lines couples out
of the pin at the start of its window (design review, finding M2), and that
small pulse rides on VDD_CELL's ringing, which the package sets. At a 5 ps step
no peak moves by more than 0.85 % (pin) or 1.18 % (bond wire), so the 10 ps
step stands.

Three further attempts were made on the same waveforms or the same deck, and
none keeps every peak within 5 %:

.. list-table::
   :header-rows: 1

   * - attempt
     - largest pin-peak move
     - variants within 5 %
     - run
   * - ideal sensor, largest magnitude (as committed)
     - 9.08 %
     - 1 of 8
     - March package report
   * - ideal sensor, largest current drawn into the pin
     - 13.09 %
     - 1 of 8
     - ``make march-sensor`` at 41c7ee9
   * - first-order sensor of 4, 2, 1, 0.5 and 0.3 GHz
     - 6.12, 6.29, 7.24, 9.40 and 8.84 %
     - 3, 5, 5, 4 and 4 of 8
     - ``make march-sensor`` at 41c7ee9
   * - 2 pF in series with 30 ohm from VDD_CELL to VSS behind the pin (ideal elements, a probe of on-chip decoupling)
     - 7.58 % at 400 fF and 0.8 nH, against 7.80 % without
     - not run past that variant
     - probe deck from ``march.Package.lines`` with the two elements added, at 6771704

The sensor report (``make march-sensor``) filters each pin current with a
first-order low-pass, exact on each linear segment of the waveform. Its ideal
row gives the committed report's 9.08 % on the same operation. A slower sensor
removes the ring but leaves the charge that VDD_CELL's own capacitance trades
with the bypass in each window, which moves by up to 9 % between packages, and
the damped decoupling probe changed the worst case by 0.2 %. The requirement
of the design review's row R2 is therefore not met with the package model of
the brief. It stays open in the design review (row R2) with the best figure,
6.12 % at 4 GHz, because the locked pending list has no row for it. The screen
keeps the ideal sensor.

Write peak by hand
~~~~~~~~~~~~~~~~~~

The largest pin-current peak of the short March is that of a write that flips
every cell of a row. The peak of w1 in element 2 on row 15 (493.1 uA at tt,
2.5 ns cycle, records of the cycle study copied to
``tests/fixtures/march/records_tt_2.5.csv``) is compared with a hand estimate
in ``tests/test_screen.py``. The bound is a factor of the square root of 2 either
way, so an estimate is told from one that is a factor of 2 off.

VDD_CELL supplies the charge of every node that rises against a plate that is
not VDD_CELL itself. A capacitor between a rising node and the VDD_CELL wiring
returns to the pin what the pull-up puts into it, so it is left out, and so is
the coupling to the word line, which rises with the node. In each of the 16
cells one storage node rises and the other falls. The capacitances are read
from the reduced netlist (row 15, mean of its 16 cells) and from the kit's
model cards at zero bias:

.. list-table::
   :header-rows: 1

   * - part of a flipping cell
     - capacitance (fF)
   * - rising node's wiring, less VDD_CELL and the word line, with q to qb counted twice (it swings 2.4 V)
     - 0.827
   * - gate of the pull-down that the rising node drives (0.22/0.13 um, tox 2.24 nm)
     - 0.441
   * - pull-down and access drains on the rising node (bottom and side junctions)
     - 0.152
   * - falling node's wiring to VDD_CELL
     - 0.123
   * - falling node's pull-up drain in the N-well, which VDD_CELL charges as the node falls
     - 0.130

At 1.2 V this is 2.01 fC a cell and 32.1 fC for the row. The cells flip while
their word line rises, so the word line's rise is taken as the edge. It carries
43.7 fF (23.4 fF of wiring, 32 access gates of 0.60 fF and the driver's drains)
and is charged by the 1.74/0.13 um PMOS of the word-line driver. The device
table stops at 0.3 um, so its 64.4 uA at 0.3 um (tt, 1.2 V on gate and drain) is
scaled to 373 uA, which gives 140 ps. A triangle of 32.1 fC over 140 ps peaks
at 457 uA, 0.93 of the simulated 493.1 uA.

Note that the agreement is closer than the parts. A deck of this one
operation, written by ``march.deck_text("short", part=(8, 9))`` with the word
line, the bit lines and the storage nodes of columns 7 and 8 saved, was run
once at tt on the same reduced netlist, in about a minute. Its pin
current peaks at 488.3 uA. Its word line rises from 10 to 90 % in 170 ps, and
the flip's current pulse carries 60.7 fC over a base of about 220 ps. The
estimate thus accounts for about half of the pulse's charge, and the rest is
the current through both pull-ups while the cell passes its trip point, which
no capacitance gives. Its edge is correspondingly short, so the two
differences partly cancel. The check holds the records to the right magnitude
and catches a factor of 2, but it does not confirm the split of the charge.

Opened pull-down
~~~~~~~~~~~~~~~~

The pulldown_open fault (tests/faults/pulldown_open.patch) opens the source of
PDL in cell r0c7, the pull-down that discharges Q when Q holds 0. The row is
the lowest of the short form's rows in data/march_addresses.toml, which the
patched tile reads when it is built, and the column is 7. The patch places a
second leaf, sram6t_cell_pdopen, in that slot. Its PDL source diffusion ends
35 nm short of the VSS contact region that it shares with PDR (breaking Act.b),
and its schematic puts that source on the internal net PDL_SOURCE. The faulted
tile still matches in LVS, and the reduced netlist carries the source as
xr0c7_pdl_source, on no other device and no resistor.
tests/test_fault_build.py checks this.

The short form ran once at tt, at the 5 ns cycle of the time, on a copy of
commit 3d58b47 with the patch applied and ``make fault-build`` run in it::

   cd <copy> && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 taskset -c 1 python3 -m skysizer.march \
       --form short --corner tt --netlist <copy>/build/reduced/sram6t_16x16.spice --out <folder>

ngspice took 742 CPU s and gave read_errors = 3, split_min_mv = -93.5 and
end_mismatch_cells = 1. The three wrong reads are the reads of row 0 in which
r0c7 holds 0 on Q, and in each Q7 alone is wrong. The other nine reads gave the
expected word. split_min_mv is the smallest bit-line split when SAE crosses
half VDD, negative where the pair leans to the wrong bit, and
end_mismatch_cells counts the cells that do not hold their row's word at the
end.

.. list-table::
   :header-rows: 1

   * - operation
     - element, row
     - read (Q0 first)
     - expected
   * - 5, r1
     - 2, 0
     - 1010101110101010
     - 1010101010101010
   * - 20, r1
     - 4, 0
     - 1010101110101010
     - 1010101010101010
   * - 24, r1
     - 4, 0
     - 1010101110101010
     - 1010101010101010

Address pattern
---------------

The March writes whole-word backgrounds, so a decoder that ignores an address
bit, a word line that reaches a second row or two swapped data columns pass
it, and each of its reads on a column repeats the word of the read before. The
address pattern (benches/tile_address.sp, written by
skysizer/benches/address.py) writes address A with the word 1 << A (D_A high,
every other data bit low) for A from 0 to 15, and then reads the 16 rows in the
same order, so that every read follows a read of another word. It runs at the
March's 2.5 ns cycle and control timing. Every cell starts in the
checkerboard, which no address's word matches. The deck prints unset_cells at
time zero, address_errors (the count of reads that return another word) and
the timing figures below, each the worst over the operations. The timing
figures are printed only when every one of their measures found its crossing.

.. list-table::
   :header-rows: 1

   * - figure
     - measured from
     - to
     - row
   * - split_min_mv
     - SAE rising through half VDD, every read and column
     - the bit line split toward the expected bit
     - tile_split_at_sae, at least 97 mV
   * - precharge_ns
     - PRE_N falling through half VDD, after every operation but the last
     - the lowest of the 32 bit lines back at 95 % of VDD
     - tile_precharge_time, at most 0.5 ns
   * - wl_off_ns
     - WLEN falling through half VDD
     - the selected word line at 10 % of VDD
     - tile_word_line_off, at most 0.55 ns, where PRE_N falls
   * - wlen_to_wl_ns
     - WLEN rising through half VDD
     - the selected word line at half VDD
     - printed
   * - wl_rise_ns
     - the selected word line at 10 % of VDD
     - the same at 90 %
     - printed
   * - write_pull_ns
     - WE rising through half VDD, every column of every write
     - the pulled bit line at 10 % of VDD
     - printed
   * - resolve_ns
     - SAE rising through half VDD
     - every Q that the read changes at half VDD
     - printed

The sign-off runs the pattern on the reduced tile at every corner, with the
rows address_errors and address_cells_set beside those of the table. The
printed figures are bounded on the periphery's own benches by word_line_rise,
write_pull_0, write_pull_1 and sense_resolve_time, whose lines carry less than
the tile's. ``signoff run signoff/sram6t.toml --only spec`` on the tree of the
change that added the timing figures gave:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ff -40 C
     - ff 125 C
     - ss -40 C
     - ss 125 C
   * - address_errors
     - 0
     - 0
     - 0
     - 0
     - 0
   * - split_min_mv
     - 580.4
     - 867.6
     - 744.7
     - 317.5
     - 249.3
   * - precharge_ns
     - 0.264
     - 0.197
     - 0.219
     - 0.300
     - 0.336
   * - wl_off_ns
     - 0.425
     - 0.344
     - 0.367
     - 0.500
     - 0.528
   * - wlen_to_wl_ns
     - 0.457
     - 0.373
     - 0.395
     - 0.552
     - 0.580
   * - wl_rise_ns
     - 0.166
     - 0.139
     - 0.154
     - 0.182
     - 0.205
   * - write_pull_ns
     - 0.399
     - 0.335
     - 0.562
     - 0.448
     - 0.529
   * - resolve_ns
     - 0.246
     - 0.187
     - 0.188
     - 0.322
     - 0.355

Every read is right at every corner. The word line's rise at ss 125 C and the
write pull at both 125 C corners lie above the periphery's targets of 0.2 and
0.5 ns, which no row holds on the tile (design review, findings F6 and F7).

``make address-check`` (``python3 -m skysizer.address``) runs the same deck on
the tile's schematic and fails when a read is wrong. The faults check applies
three schematic patches and runs it on each, because a layout fault would add
an extraction and a tile transient each. The three patches read 8 (the even
rows, decoder_ignores_a0 with A0 tied to VSS), 1 (address 1, word_line_two_rows
with row 1 on WL0) and 2 wrong words (addresses 3 and 4,
data_columns_swapped with D3 and D4 exchanged at the write drivers).

Dynamic-current screen
----------------------

``python3 -m skysizer.screen GOLDEN FAULTED...`` (skysizer/benches/screen.py)
judges March runs of faulted netlist copies against the fault-free run of the
same job, after the reference paper (Simulation Modeling and Testing of SRAMs
using Dynamic Current, section 2.3). Operations are matched by element, row,
place within that row's element and name (w0, r0, w1, r1), because r0 and r1
appear twice in one element on one row.

.. list-table::
   :header-rows: 1

   * - detection
     - rule
   * - iDDT
     - any pin-current peak at least 20 % above or below its fault-free value
   * - IDDQ
     - any quiescent current at least 50 uA above its fault-free value (a fall does not count)
   * - voltage
     - any read that returns a word other than the expected one

For each fault the screen prints the three detections, the operation whose
peak moved most with its move, the operation whose quiescent current rose most
and the count of wrong reads.

Note that a record's peak is the largest magnitude over the whole window, and a
window opens as PRE_N rises again after the operation before it. In the tt
run of the cycle study every read's peak is a negative pulse 75 to 85 ps into
its window (276 to 322 uA), where the precharge restores the bit lines that the
write or read before it pulled down and the bit lines' coupling pushes charge
back out of the VDD_CELL pin. A read's own current is smaller, so a fault that
changes only the read current moves a read record only once it exceeds that
pulse, and an iDDT detection on a read may belong to the operation before it.

Each March run writes run.json beside its records.csv. The screen compares two
runs only when these fields agree, and fails on any other pair:

.. list-table::
   :header-rows: 1

   * - field
     - meaning
   * - corner, step
     - corner and maximum time step of the transient
   * - form, background, rows, part, cycle, timing
     - March form, data background, its rows, the slice of its operations and the control timing
   * - package
     - bond wire and bypass of the package model
   * - netlist_sha256, base_sha256, fault
     - digest of the simulated netlist, digest of the fault-free netlist that it was made from, and the fault's name
   * - operations, records_sha256
     - count of records and digest of the records.csv that the run wrote

The base digests must agree. A fault-free run has no fault and equal digests,
and a faulted run has a fault and differing digests. The fault-free run must
read every word correctly. A records.csv that differs from the one its run
described, a missing or garbled line, a file that ends within a line or a
record present in one run only fails the screen.

Fault models
~~~~~~~~~~~~

``python3 -m skysizer.faults LIST NAME SOURCE TARGET`` (skysizer/benches/faults.py)
writes a copy of the reduced netlist with one fault of a TOML list applied. A
fault is a ``[[fault]]`` table with a name, a class, a site, and optionally a
value with its reason:

.. code-block:: toml

   [[fault]]
   name = "r15c7_pull_down_source"
   class = "open_resistive"
   site = "X1516.s"

.. list-table::
   :header-rows: 1

   * - class
     - site
     - element added
     - value
   * - open_resistive
     - DEVICE.TERMINAL (d, g, s, b) or a resistor of a supply wire
     - series resistor
     - 10 Mohm
   * - open_capacitive
     - the same
     - series capacitor
     - 10 aF
   * - gate_oxide_short
     - DEVICE.g-s, DEVICE.g-d or DEVICE.g-b
     - resistor from the gate
     - 5 kohm
   * - bridge
     - NET~NET, two nets that share a coupling capacitor
     - resistor
     - 1 kohm
   * - disturb
     - AGGRESSOR>VICTIM, storage nodes of cells adjacent in a row or a column (xr7c7_q>xr8c7_q)
     - sg13_lv_nmos with gate and drain on the aggressor, source on the victim, bulk on VSS
     - 0.15/0.13 um

The reference paper gives no values, so each is set against the tile. A
storage node carries about 1.4 fF and the cycle is 2.5 ns, so 10 Mohm starves
an opened terminal over several cycles while it still passes DC. 10 aF is
about the capacitance across a broken contact. The device tables give on
resistances at tt of about 13 kohm for the pull-down, 25 kohm for the pull-up
and 2 kohm for the word-line driver, so a 5 kohm oxide short loads its gate
driver more than the device itself does, and a 1 kohm bridge overrides a cell.
The disturb device is the smallest of the model's range, weaker than the
cell's 0.22 um pull-down. A value of a fault's own needs its reason in the
list.

A patch adds exactly one element before ``.ends`` and one comment line before
``.subckt`` (``* fault NAME (CLASS SITE VALUE) on base sha256 DIGEST``), from
which the March run takes its base digest. An open also moves the opened
terminal of its device or wire onto a new node (``NET__open_NAME``). Every
other line stays as it was. A device, terminal, resistor, net or storage node
that the netlist does not have, a bridge between nets without a coupling
capacitor, a disturb between cells that are not neighbours and a netlist that
already carries a fault are refused.

A device site may also name a bitcell device by its schematic name and
terminal (``r0c3.PGL.d``). The patch then finds the device in the extraction by
its model, its gate net and the two nets on its drain and source, because the
extraction numbers devices afresh and may swap drain and source.

iDDT bench
~~~~~~~~~~

The sign-off's iddt bench (``python3 -m skysizer.iddt bench``) runs at tt, as
the specification's stretch row names it, on the tile netlist that the sign-off
gives. It reads the fixed fault list data/iddt_faults.toml, one fault of each
class, all in cells of row 0. A fault is simulated only on the operations of its
own row, so the bench runs the short March with row 0 alone (twelve operations
of elements 1 to 4, 31 ns), once fault-free and once with each fault applied to
a copy of the netlist. The six runs go side by side, one ngspice thread each, on
as many processes as the CPU affinity allows, at the 10 ps step of the screen.
The screen judges each faulted run against the fault-free one, and the bench
prints coverage_pct (faults detected by iDDT or IDDQ, out of those run), the
same for each class, and voltage_detected (faults that also read a wrong word).

.. list-table::
   :header-rows: 1

   * - fault
     - class
     - site
     - value
   * - access_drain_open
     - open_resistive
     - r0c3.PGL.d, the bit-line contact of an access device
     - 10 Mohm
   * - pulldown_source_floating
     - open_capacitive
     - r0c5.PDR.s, the VSS contact of a pull-down
     - 10 aF
   * - pulldown_gate_short
     - gate_oxide_short
     - r0c9.PDL.g-s, pull-down gate to its grounded source
     - 5 kohm
   * - storage_bridge
     - bridge
     - xr0c10_q~xr0c10_qb, the two storage nodes of one cell (0.24 fF of coupling)
     - 1 kohm
   * - neighbour_disturb
     - disturb
     - xr0c13_q>xr0c14_q, Q of one cell into Q of its neighbour in the row
     - 0.15/0.13 um

The values are the classes' own (section Fault models). The bench ran once at
tt with the code of 41c7ee9::

   taskset -c 6,7 signoff sim signoff/sram6t.toml iddt --corner tt -j 1

.. list-table::
   :header-rows: 1

   * - fault
     - iDDT
     - largest peak move
     - IDDQ
     - largest quiescent rise
     - wrong reads
   * - access_drain_open
     - no
     - -6.0 % (w0, element 2)
     - no
     - +0.30 uA
     - 3
   * - pulldown_source_floating
     - no
     - -6.3 % (w1, element 4)
     - no
     - +3.21 uA
     - 3
   * - pulldown_gate_short
     - no
     - -6.0 % (w0, element 4)
     - no
     - +30.23 uA
     - 3
   * - storage_bridge
     - no
     - +3.5 % (w0, element 1)
     - no
     - +15.68 uA
     - 6
   * - neighbour_disturb
     - no
     - +14.8 % (w0, element 1)
     - no
     - +27.73 uA
     - 0

coverage_pct is 0 at tt, and four of the five faults read a wrong word. The
six runs took 850 s of wall time on two cores. Every operation of the March
moves a whole row: a write flips the 16 cells of the word and a read draws
current through 16 bit lines. A fault that removes or adds one cell's share
therefore moves the row's peak by about a sixteenth, far inside the 20 %
threshold, and the largest IDDQ rise (30 uA, the oxide short) stays under 50
uA. The reference paper's simulations are of one cell with its bit lines and
periphery (section 2, Figure 1), in which a fault changes the whole of the
measured current. The design review gives this as finding S1.

Screen of pulldown_open
~~~~~~~~~~~~~~~~~~~~~~~

``make screen-check`` (``python3 -m skysizer.iddt layout``) screens a tree into
which a fault was drawn. ``make screen-reference`` copies the tile's reduced
netlist to build/reference before the fault's build, and the check runs the
short March's first row on that reference and on the rebuilt netlist, marked
with the fault's name and the reference's digest, and prints ``the screen flags
pulldown_open`` with a failing exit when the screen detects it by iDDT or IDDQ.
A ``[[fault]]`` named pulldown_open_screen, which applies the pulldown_open
patch, builds with ``make screen-reference fault-build`` and runs the check, was
tried in a configuration of its own (``signoff run --only faults`` on the tree at
1450279, beside the three addressing faults). The faults check runs a fault's
command on an unpatched copy as well, so a tree without a kept reference copies
its own netlist as the reference and screens it against itself. The entry is not
in the sign-off's configuration, because the screen does not catch the fault
(below) and the locked pending list holds no row under which that failure could
stand. The project's row ``skysizer:fault:pulldown_open_screen`` records the
miss.

The check ran on a copy of the tree at d855984 with the patch applied and
``make screen-reference fault-build`` run in it, under ``taskset -c 6,7``
(4.2 min of wall time for the two runs): the
largest peak move is -6.0 % (w0, element 4), the largest quiescent rise +3.34
uA, and three reads are wrong, so the screen does not flag the fault. The trial
entry failed the faults check in the same way: "the command exited with 0 and
did not print 'the screen flags pulldown_open'". The same check on the unfaulted tree
(``make screen-reference screen-check``) flags nothing.

Not built yet: the fault list of the campaign and the campaign itself.
