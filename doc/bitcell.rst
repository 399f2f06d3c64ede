6T bitcell
==========

``sram6t_cell`` is a six-transistor cell of thin-oxide devices at 1.2 V. Its
sizes are chosen by ``make size`` from the device tables alone (see the sizing
note) and read by the generator from data/sizes.toml. The classic read and
write equations in ``skysizer.sizing.cell_sizes`` give the starting point, PD 0.30, PG
0.20 and PU 0.15 um, with thresholds and the saturation-current ratio taken
from the tables.

Devices
-------

=======  ============  ========  ========  =========================
device   model         W (um)    L (um)    nets (D G S B)
=======  ============  ========  ========  =========================
PDL      sg13_lv_nmos  0.22      0.13      Q QB VSS VSS
PUL      sg13_lv_pmos  0.15      0.13      Q QB VDD_CELL VDD_CELL
PGL      sg13_lv_nmos  0.30      0.13      BL WL Q VSS
PDR      sg13_lv_nmos  0.22      0.13      QB Q VSS VSS
PUR      sg13_lv_pmos  0.15      0.13      QB Q VDD_CELL VDD_CELL
PGR      sg13_lv_nmos  0.30      0.13      BLB WL QB VSS
=======  ============  ========  ========  =========================

Cell ratio is 0.73 and pull-up ratio 0.5. A cell ratio below 1 is unusual.
It holds here because the 0.22 um pull-down carries about 8 % more current
per width than a 0.3 um device, and because the access device works with its
source raised to the read bump and its bulk at VSS. The access width of 0.30 um
equals the contact diffusion, which saves 50 nm of pitch against a narrower
access gate. Read SNM binds at ff 125 C among the corners of the
specification (19.9 mV above its limit) and at fs 125 C among the crossings
that the optimiser also holds (130.7 mV on the schematic).

The corner rows are judged without mismatch. Under mismatch the read SNM of a
cell at the hot fast corners is lower: the table model gives a mean of 127.1 mV
and 92.0 mV at mean minus three sigma at ff 125 C, and 118.1 and 81.7 mV at
fs 125 C. These figures are not rows of the specification and were not
sampled in ngspice.

Ports
-----

=========  =========  ======  ==============================================
port       direction  layer   function
=========  =========  ======  ==============================================
BL         inout      Metal1  true bit line, runs the cell's height
BLB        inout      Metal1  complement bit line, runs the cell's height
WL         input      Metal2  word line, runs the cell's width
VDD_CELL   inout      Metal2  array supply and N-well, on the top edge
VSS        inout      Metal2  ground and substrate
=========  =========  ======  ==============================================

Layout
------

The diffusions lie along x. The NMOS strip holds BL, PGL, Q, PDL, VSS, PDR, QB,
PGR and BLB, and the PMOS strip above it holds Q, PUL, VDD_CELL, PUR and QB.
The two inverter gates run up through both strips, and their cross-coupling
contacts sit in the gap between the strips, one above the other. Where a
diffusion widens from a narrow gate to a contact, the contact is placed
0.14 um from the gate to keep Gat.d.

Each storage node's Metal1 strap runs straight up over its NMOS and PMOS
contacts. Where that strap would come closer than M1.b to the other node's
cross-coupling Metal1, which happens when both inner gates take the short
contact space, the strap is drawn flush with the outer ends of its contact pads
instead. The cell is widened only if the 50 nm of this move is not enough. The
chosen sizes keep the straight strap.

The bottom edge carries the substrate tie and the top edge the N-well tie.
Both are drawn whole and symmetric about their edge, so a row mirrored about
that edge shares them. The access gates are contacted below the NMOS strip and
joined by the Metal2 word line. Rows are mirrored about the bottom and top
edges, and columns about the left and right edges, where the diffusions of
neighbouring columns keep the 0.21 um of Act.b. In a mirrored array the VSS
lines of a row pair are separate pieces, joined by the level above.

========================  ================  ================
figure                    chosen sizes      first sizes
========================  ================  ================
pitch (x by y)            2.68 by 2.375 um  2.73 by 2.375 um
pitch area                6.37 um2          6.48 um2
bounding box              2.68 by 2.945 um  2.73 by 2.945 um
bounding box area         7.89 um2          8.04 um2
standby current, tt       16.4 pA           18.3 pA
========================  ================  ================

Standby current is that of ``benches/cell_leakage.sp`` on the schematic, with
WL low, both bit lines high and Q = 0.

The bounding box includes the half ties, their pSD and the N-well around the
top tie, which reach 0.18 um below and 0.39 um above the pitch. The area model
``skysizer.cells.layout.area_um2`` returns this box from the rules alone.

Results
-------

Figures from ``signoff run signoff/sram6t.toml`` (``make signoff``) on commit d1a64df, on the
netlist extracted from the layout. The margin is the distance to the limit at
the worst corner.

====================  ==========  ==========  ==============  ===========
row                   limit       worst       corner          margin
====================  ==========  ==========  ==============  ===========
cell_hold_snm         >= 300 mV   422.86 mV   ff_125          122.86 mV
cell_read_snm         >= 120 mV   139.90 mV   ff_125          19.90 mV
cell_write_margin     >= 200 mV   390.59 mV   ss_m40          190.59 mV
cell_read_snm_3sigma  >= 30 mV    141.88 mV   tt, 40 samples  111.88 mV
bitcell_area          <= 10 um2   7.89 um2                    2.11 um2
bitcell_area_stretch  <= 6 um2    7.89 um2                    missed
====================  ==========  ==========  ==============  ===========

The benches are DC sweeps, so the extracted wiring capacitance (3.0 fF in all)
does not move the margins, and the extracted figures equal those of the
schematic within 0.01 mV. The mismatch row is the exception. With the same 40
seeds the extracted netlist gives 141.88 mV at mean minus three sigma and the
schematic 164.12 mV (sigma 8.98 mV). The extracted netlist lists the six devices
in another order, so the same seed may draw other offsets for each device. That
cause was not confirmed. The 1000 samples of ``make mc`` on the extracted
netlist give 151.37 mV (sigma 12.40 mV), reported in the report Mismatch of the bitcell margins.

Crossings
---------

``make crossings`` runs both benches at the crossings of the specification's
ranges, with sf and fs at both temperatures, 1.08 V at ss -40 C and ff 125 C,
and VDD_CELL and VDD split apart (crossings report). The cell is fed from
VDD_CELL and its word line and bit lines from VDD. Hold SNM stays at 390.23 mV
or more and the write margin at 215.63 mV or more, the latter at sf -40 C with
VDD at 1.08 V under a 1.2 V VDD_CELL. Read SNM holds everywhere except with
VDD_CELL at 1.08 V under a 1.2 V VDD, where it reads 82.41 mV at ff 125 C and
70.40 mV at fs 125 C. These two cases are listed in signoff/crossings.misses
and under the pending row skysizer:crossings:study:split_supply, and the
crossings report gives what a re-sized cell would take (design review,
finding X1). The table model follows ngspice within 0.5 mV at every split
supply, so it can hold these crossings as constraints.

The write bench starts from Q high and voids the run when Q - QB at the start
of the sweep is below half the supply. The 0.9 VDD_CELL level used elsewhere
cannot serve here, because with the word line and BLB high the '0' node
already sits on the read bump.
