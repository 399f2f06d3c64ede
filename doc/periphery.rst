Periphery cells
===============

The 16x16 tile has four periphery cells of its own: the precharge, the write
driver and the sense amplifier, one of each per column, and the row decoder,
one per tile. Each is a sign-off cell of its own in signoff/sram6t.toml and is
drawn with klayout.db from the same typed model as its netlist. Sizes come from
``make periphery-size`` (data/periphery.toml), which sizes every driver from
its load and the timing targets below, and the sense amplifier's input pair
from its offset target, using the device tables.

Floorplan
---------

The column cells are as wide as the bitcell (2.68 um) and carry BL and BLB on
the bitcell's Metal1 tracks, so that they join the array by abutment. The
layers are those of the drawn bitcell (bit lines on Metal1, word line on
Metal2, see the bitcell notes), which differ from the Metal2 and Metal3 of the
architecture's bitcell section. Odd columns are mirrored about x, as the
bitcells are. Above the array lie the
precharge and then the write driver, which takes D at its far edge. Below the
array lies the sense amplifier, mirrored about y, which gives Q at its far edge.
Control signals and supplies run across the column cells on Metal2 rails from
edge to edge, so that the rails of neighbouring columns join. Every cell
carries its own substrate tie and, where it has PMOS devices, its own N-well
tie on VDD, so that it passes the kit's latch-up rules (LU.a, LU.b) alone.

The row decoder lies left of the array. Its word line pins are Metal2 stubs on
the bitcells' word line tracks at the array's left edge. Each array row has a
slice of the decoder at the row pitch, a NAND2 gate and the word line inverter,
and the slices form one column 8.08 um wide. The address inverters and the two
predecoders take ten more rows of the same column below the array, left of the
sense amplifiers, so the cell is 8.08 um by 61.75 um. The address, predecoded
and supply lines run vertically on Metal3 over the gates, and each gate reaches
its line on a Metal2 track within its own row.

.. list-table::
   :header-rows: 1

   * - rows below the array, counted down from its bottom edge
     - gates
   * - 1 to 4
     - predecoder of A3, A2 and WLEN, lines 3 to 0
   * - 5
     - address inverters of A3 and A2
   * - 6 to 9
     - predecoder of A1 and A0, lines 3 to 0
   * - 10
     - address inverters of A1 and A0

The predecoder of A3 and A2 lies next to the slices, so that its lines, which
carry WLEN to the word lines, are the shorter ones.

Every periphery cell is drawn from the frames that skysizer/cells/floorplan.py
reads off the drawn bitcell: the column's edges and bit line tracks, the row
pitch and the word line track. No width or track of one cell is written into a
periphery drawing, so ``python3 -m skysizer build --sizes FILE --periphery FILE
--out DIR`` builds the whole tile of another cell. In the sense amplifier,
whatever faces a mirrored neighbour keeps half of its rule from the column's
edge, and the latch with its gate pads and the SAE line is placed about the
column's middle. A narrower column therefore brings the two groups closer. The
logic devices on the read edges take the widest width, on a 10 nm step, that
two mirrored logic columns hold, so ``make periphery-size`` narrows them with
the column (0.42 um on the committed 2.68 um pitch, 0.39 um on 2.62 um). The
isolation and latch PMOS stop where their VDD via would come within M1.b of the
S wire (0.47 um on 2.62 um), and their pSD runs out to the edge, where it merges
with the neighbour's. The column height of the cells does not depend on the
pitch.

The array's edges set keep-out bands for the periphery:

.. list-table::
   :header-rows: 1

   * - edge
     - band
     - reason
   * - array top and bottom
     - 0.4 um, bit line Metal1 only
     - the substrate tie's pSD reaches 0.18 um past the edge and the word line Metal2 lies 0.14 um inside it
   * - array top and bottom
     - 0.4 um to an N-well on VDD
     - the array's N-well (VDD_CELL) ends 1.405 um inside, and NW.b1 asks 1.8 um between wells on different nets
   * - array left
     - 0.4 um, word line Metal2 only
     - the array's VSS and VDD_CELL rails end on the edge
   * - array left
     - 1.8 um to an N-well on VDD
     - the array's N-well runs out to the edge (NW.b1)

Cells
-----

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - ports
   * - sram6t_precharge
     - PMOS pull-ups from BL and BLB to VDD and a PMOS equaliser, all gated by PRE_N
     - BL, BLB, PRE_N, VDD
   * - sram6t_write_driver
     - an inverter from D to DB and two NMOS stacks, BL to VSS through WE and DB, BLB to VSS through WE and D
     - BL, BLB, D, WE, VDD, VSS
   * - sram6t_sense_amp
     - a cross-coupled latch on S and SB with an NMOS tail gated by SAE, PMOS isolation from BL and BLB
       gated by SAE, PMOS pull-ups from S and SB to VDD gated by PRE_N, buffer inverters on S and SB, and an
       output stage on Q: an NMOS stack of SAE and the buffered S pulls Q low, a PMOS driven by the NAND2 of
       SAE and the buffered SB pulls it high, and a keeper holds Q between senses
     - BL, BLB, PRE_N, SAE, Q, VDD, VSS
   * - sram6t_row_decoder
     - address inverters, a 2-to-4 predecoder of A1 and A0 (NAND2 and inverter), a 2-to-4 predecoder of A3
       and A2 that takes WLEN as a third input (NAND3 and inverter), 16 NAND2 gates and 16 word line inverters
     - A0 to A3, WLEN, WL0 to WL15, VDD, VSS

The write driver pulls BL low for D = 0 and BLB low for D = 1, and releases both
while WE is low. The sense amplifier's latch follows the bit lines while SAE is
low and is cut from them when SAE rises. While PRE_N is low, its own pull-ups
restore S and SB beside the precharge of the bit lines. A read leaves one latch
node near 0 V, and through its isolation device alone that node comes back only
after its bit line, which it pulls down again when PRE_N rises. The next read
would then start with the last word's split. S follows BL through the isolation
device until SAE turns it off, and the latch starts from the split that S and SB
have reached by then, so the isolation device is as wide as the latch PMOS share
allows. SAE must be low whenever PRE_N is low, because a resolved latch with SAE
high draws current from the pull-ups through its low node and the tail. Because the latch nodes also follow the
full swing of a write, Q is driven only while SAE is high, and the keeper holds
it from one sense to the next. A cell that stores 1 keeps BL high, so Q reads 1.
A read of 0 takes two gates after the latch (the buffer and the pull-down stack)
and a read of 1 three (the buffer, the NAND2 and the PMOS). The keeper is an
inverter from Q to QN with a feedback to Q whose pull-up is two weak PMOS in
series on QN, which the pull-down stack overrides, and whose pull-down is an
NMOS stack on QN and SETN, which lets go as soon as SETN falls. All word lines
are low while WLEN is low, because WLEN enters the predecoder of A3 and A2.

Sizes
-----

Every length is 0.13 um unless given. Widths are in um.

.. list-table::
   :header-rows: 1

   * - cell
     - devices
     - how the tool sized them
     - area (um2)
   * - sram6t_precharge
     - pull-ups and equaliser 0.30
     - restore of a 12.6 fF bit line at the slower slow corner by C dV / I over the PMOS table; the narrowest
       drawable width already meets the target
     - 9.246 (2.68 x 3.45)
   * - sram6t_write_driver
     - stack devices 0.36, D inverter 0.30
     - pull of a 12.5 fF bit line against the selected cell's pull-up, held on until the bit line reaches the
       cell's predicted write margin, by C dV / I over the series current of the NMOS tables
     - 14.673 (2.68 x 5.475)
   * - sram6t_sense_amp
     - latch NMOS pair 0.57/0.18, tail 0.57, latch and isolation PMOS 0.49, latch node pull-ups 0.42, output
       logic 0.42 on the read edges and 0.30 elsewhere, keeper 2 x 0.30/0.18 in series, set PMOS 2 x 0.42
     - pair from an 18 mV sigma target by the Pelgrom coefficient of the mismatch tables (sqrt 2 sigma_VT);
       tail from the tail node at firing; latch and isolation PMOS at the widest whose current at tt stays
       within half of a pair device's; set PMOS at twice the pull-down current net of the keeper; each latch node
       pull-up in the diffusion of its buffer's PMOS, at its width
     - 57.205 (2.68 x 21.345)
   * - sram6t_row_decoder
     - word line driver PMOS 2.31 and NMOS 1.24, row NAND2 0.58 (PMOS) and 0.62 (NMOS), predecoder inverters
       1.89 (PMOS and NMOS), other gates 0.30
     - driver from a 30 fF word line (16 extracted cells, measured) times 1.33 for the tile's couplings, at 0.7
       of the rise target at the slower slow corner; row NAND2 by a fan-out of 4; predecoder inverters at the
       widest that a predecoder row holds beside its NAND3 within the slice's width, because each predecoded
       line carries 21 to 33 fF of Metal3 in the tile's extraction besides its four NAND2 inputs; other gates
       at the narrowest stack
     - 498.94 (8.08 x 61.75)

Timing targets
--------------

A March operation lasts 5 ns. The periphery is sized so that each step fits a
fraction of it at the ss corner. With the full 1.2 V on the gate a device
drives less at 125 C than at -40 C (the device tables give 279 against 315
uA/um for a 0.3 um NMOS and 166 against 180 uA/um for the PMOS), while at
0.6 V on the gate the order is reversed. Every driver is therefore sized at the
slower of the two temperatures, and every target holds at both.

.. list-table::
   :header-rows: 1

   * - step
     - target at ss, -40 C and 125 C
   * - precharge: bit line from 0 V back within 5 % of VDD
     - at most 0.5 ns
   * - write: bit line from VDD down to 10 % of VDD, 16 cells on it
     - at most 0.5 ns
   * - word line rise at the far end, 10 % to 90 %
     - at most 0.2 ns
   * - unselected word line while the decoder switches
     - at most 100 mV
   * - sense: SAE rising to Q settled, at the required split
     - at most 0.5 ns
   * - required split at SAE
     - the offset's absolute mean plus 3 sigma plus 25 mV

Sign-off rows
-------------

Each periphery cell is a sign-off cell and passes drc, lvs, pex and lef. Beside
the specification's rows, signoff/sram6t.toml holds the timing targets above
as rows of its own, simulated on the extracted cells with 16 extracted
bitcells on every bit line or word line. Every bench sets every cell's state
and counts the cells that start less than 0.9 VDD apart, and a row holds that
count at 0. The worst values of the sign-off run named in the datasheet are:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - corner
   * - precharge_time
     - at most 0.5 ns
     - 0.317 ns
     - ss_125
   * - write_pull_0, write_pull_1
     - at most 0.5 ns
     - 0.426 and 0.415 ns
     - ss_125
   * - write_flips_0, write_flips_1
     - at least 1.08 V
     - 1.194 V
     - ss_125
   * - sense_resolve_time
     - at most 0.5 ns
     - 0.482 ns
     - ss_m40
   * - sense_reads, sense_holds
     - pass
     - pass
     - every corner
   * - word_line_rise
     - at most 0.2 ns
     - 0.148 ns
     - ss_125
   * - word_line_low
     - at most 100 mV
     - 5.1 mV
     - ff_125
   * - decoder_function
     - no wrong line
     - none
     - tt

The sense amplifier's row triggers SAE when the bit lines are 30 mV apart, which
puts 69 to 91 mV across them when SAE crosses half the supply. The required
split is 80.1 to 82.4 mV, so at the slow corners, where the row binds, the sense
runs below it, and at the fast corners up to 9 mV above it. The decoder's
function row runs at tt alone, because its 48 ns run over all 16 addresses
takes about 200 s a corner, and ``make periphery`` runs it at all five.

Crossings
---------

``make crossings`` runs the precharge, write, sense and decoder timing benches
at the crossings of the specification's ranges (crossings report). The runs
were made on the sense amplifier and the decoder before the change of finding
F1 (design review) and were not repeated on the present cells. Each
periphery cell runs from VDD, and the 16 bitcells on its lines from VDD_CELL.
The precharge holds everywhere, at 0.358 ns or less, and the sense amplifier
holds Q through a write everywhere. The cases that miss are listed in
signoff/crossings.misses with the analysis in the crossings report:

.. list-table::
   :header-rows: 1

   * - block
     - case
     - finding
   * - write driver
     - BL pull of 0.509 and 0.512 ns at ss -40 C and fs 125 C with VDD at 1.08 V
     - X3
   * - write driver
     - no write in the column bench at ff 125 C, sf -40 C and ss -40 C with VDD at 1.08 V under a 1.2 V VDD_CELL, where the tile's March, whose word line rises after WE, writes every word
     - X8
   * - write driver
     - written level under the 1.08 V row wherever VDD_CELL is 1.08 V, though every cell writes
     - X2
   * - sense amplifier
     - the latch stalls at ss -40 C with VDD at 1.08 V, so no read of 0
     - X5
   * - sense amplifier
     - resolution of 0.503 to 0.523 ns at three crossings with a supply at 1.08 V
     - X6
   * - row decoder
     - word line rise of 0.205 to 0.210 ns with VDD at 1.08 V at ss -40 C and fs 125 C
     - X4

Characterisation
----------------

``make periphery`` at commit 34af0bc ran every periphery bench at the five
corners on the extracted cells and wrote the periphery report. Every timing
target was met at every corner. The slowest figures are:

.. list-table::
   :header-rows: 1

   * - figure
     - ss -40 C
     - ss 125 C
     - target
   * - precharge, 0 V to 95 % of VDD
     - 0.278 ns
     - 0.317 ns
     - at most 0.5 ns
   * - write, VDD to 10 % of VDD against the selected cell
     - 0.374 ns
     - 0.426 ns
     - at most 0.5 ns
   * - sense, SAE to Q at the required split
     - 0.469 ns
     - 0.460 ns
     - at most 0.5 ns
   * - word line rise at the far end, 10 % to 90 %
     - 0.128 ns
     - 0.148 ns
     - at most 0.2 ns
   * - WLEN to word line, 50 %
     - 0.514 ns
     - 0.546 ns
     -

These benches load a word line or a bit line with 16 extracted bitcells alone,
which carry less than the tile's lines. The tile's own figures are given in the
tile note (section Address pattern).

The sense amplifier's offset, from a bisection of the split in each of 200
fixed-seed mismatch samples (seeds 1 to 200) at tt, has a mean of -0.8 mV and a
sigma of 18.2 mV, so the required split at SAE is 80.3 mV. 40 samples at each
other corner give required splits of 80.1 to 82.4 mV. The Pelgrom estimate of
the pair alone is 17.9 mV.

At tt with PRE_N, WE, SAE and WLEN low, the periphery's standby current is
about 7.9 nA: 0.111 nA a column for the precharge (which carries the leakage of
the 16 cells' access devices), 0.016 nA for the write driver, 0.142 nA for the
sense amplifier, and 3.63 nA for the decoder. These are runs of each cell alone.
The tile's standby bench measures the sum.

The sense amplifier's first output stage missed its target at both slow
corners. Its attempts are recorded in the sense amplifier report.


Hand comparisons
----------------

Each figure of the periphery report that the sign-off does not re-simulate is
compared at one point with a hand calculation or a second simulation in the unit
tests, which ``make test`` runs. The bounds are tight enough to catch a factor
of 2.

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - point
     - bound
     - test
   * - precharge with both lines low
     - C dV / I over the PMOS table
     - ss -40 C
     - within 10 %
     - ``test_precharge.py``, table integral
   * - precharge standby
     - table leakage of 16 access devices, two driver stacks, pull-up gates
     - tt
     - 0.7 to 1.4
     - ``test_precharge.py``, standby
   * - write driver free pull
     - C dV / I at mid-swing stack current
     - ss -40 C
     - within 25 %
     - ``test_write_driver.py``, hand estimate
   * - cell flip on write 0 and write 1
     - schematic cell and driver on a lumped load, own measure
     - ss -40 C
     - 0.9 to 1.25
     - ``test_write_driver.py``, flip
   * - write driver standby
     - table leakage of the inverter and the data device gate
     - tt
     - 0.7 to 1.4
     - ``test_write_driver.py``, standby
   * - offset sigma
     - Pelgrom estimate of the pair
     - tt
     - 0.6 to 1.6
     - ``test_sense_amp.py``, Pelgrom
   * - offset statistics and required split
     - mean, sigma and split of a four-value list worked by hand
     - not a corner
     - exact
     - ``test_sense_amp.py``, statistics
   * - sense amplifier standby
     - table estimate of off devices and gate current
     - tt
     - 0.75 to 1.33
     - ``test_sense_amp.py``, standby
   * - WLEN to word line
     - own deck on the extracted decoder, lines lumped, own measure
     - tt
     - within 10 %
     - ``test_row_decoder.py``, WLEN delay
   * - decoder standby
     - table leakage of every off path and on gate
     - tt
     - 0.6 to 1.5
     - ``test_row_decoder.py``, standby

The second deck for the WLEN delay runs the extracted decoder, not its
schematic. A scratch run of the same deck on the schematic netlist at commit
621282b, not kept, gave 0.279 ns at tt against 0.507 ns extracted. The
extracted capacitance nearly doubles the delay, so a schematic comparison could
not catch a factor of 2 there. How much of it lies on the predecode lines and
the WLEN bus was not measured.
