6T bitcell
==========

``sram6t_cell`` is a six-transistor cell of thin-oxide devices at 1.2 V. Its
first sizes come from the classic read and write constraints in
``skysizer.sizing``: the smallest cell ratio, in steps of 0.25, that keeps the
read bump of the '0' node below 0.4 VTn, and the weakest pull-up the model
allows, checked against the largest pull-up ratio that still writes the '1'
node 0.1 V below VTn. The threshold and saturation-current inputs were
measured with ``benches/device_vt.sp``.

Devices
-------

=======  ============  ========  ========  =========================
device   model         W (um)    L (um)    nets (D G S B)
=======  ============  ========  ========  =========================
PDL      sg13_lv_nmos  0.30      0.13      Q QB VSS VSS
PUL      sg13_lv_pmos  0.15      0.13      Q QB VDD_CELL VDD_CELL
PGL      sg13_lv_nmos  0.20      0.13      BL WL Q VSS
PDR      sg13_lv_nmos  0.30      0.13      QB Q VSS VSS
PUR      sg13_lv_pmos  0.15      0.13      QB Q VDD_CELL VDD_CELL
PGR      sg13_lv_nmos  0.20      0.13      BLB WL QB VSS
=======  ============  ========  ========  =========================

Cell ratio is 1.5 and pull-up ratio 0.75.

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

The bottom edge carries the substrate tie and the top edge the N-well tie.
Both are drawn whole and symmetric about their edge, so a row mirrored about
that edge shares them. The access gates are contacted below the NMOS strip and
joined by the Metal2 word line. Rows are mirrored about the bottom and top
edges, and columns about the left and right edges, where the diffusions of
neighbouring columns keep the 0.21 um of Act.b. In a mirrored array the VSS
lines of a row pair are separate pieces, joined by the level above.

========================  ============
figure                    value
========================  ============
pitch (x by y)            2.73 by 2.375 um
pitch area                6.48 um2
bounding box              2.73 by 2.945 um
bounding box area         8.04 um2
========================  ============

The bounding box includes the half ties, their pSD and the N-well around the
top tie, which reach 0.18 um below and 0.39 um above the pitch. The area model
``skysizer.layout.area_um2`` returns this box from the rules alone.

Results
-------

Figures from ``signoff run signoff/sram6t.toml`` on commit 46f41e2, on the
netlist extracted from the layout.

====================  ==========  ================  ============
row                   limit       worst             corner
====================  ==========  ================  ============
cell_hold_snm         >= 300 mV   422.7 mV          ff_125
cell_read_snm         >= 120 mV   181.03 mV         ff_125
cell_write_margin     >= 200 mV   333.59 mV         ss_m40
cell_read_snm_3sigma  >= 30 mV    188.02 mV         tt, 40 samples
bitcell_area          <= 10 um2   8.04 um2          
bitcell_area_stretch  <= 6 um2    8.04 um2, missed  
====================  ==========  ================  ============

The benches are DC sweeps, so the extracted wiring capacitance (3.0 fF in all)
does not move the margins, and the extracted figures equal those of the
schematic in reports/bitcell_schematic.md. The mismatch row is the exception:
with the same 40 seeds, ``signoff sim signoff/sram6t.toml cell_butterfly
--corner tt --samples 40`` gives a read SNM sigma of 12 mV and 188.02 mV at mean
minus three sigma on the extracted netlist, against 8.7 mV and 200.35 mV with
``--schematic``. The extracted netlist lists the six devices in another order,
so the same seed may draw other offsets for each device. That cause was not
confirmed, and both figures are far above the 30 mV limit. The write bench starts from Q high
and voids the run when Q - QB at the start of the sweep is below half the
supply. The 0.9 VDD_CELL level used elsewhere cannot serve here, because with
the word line and BLB high the '0' node already sits on the read bump, and the
start gap is 0.83 VDD_CELL at ff 125 C.
