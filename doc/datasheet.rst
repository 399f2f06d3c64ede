sram6t_16x16 datasheet
======================

sram6t_16x16 is a static RAM of 16 words of 16 bits for the IHP SG13G2
process at 1.2 V. Its array is built of low-power 6T bitcells with the
thin-oxide devices sg13_lv_nmos and sg13_lv_pmos, and every column carries its
own precharge, write driver and latching sense amplifier. A row decoder selects
one word line from the 4-bit address. The tile has no clock and no timing of
its own. Every operation is timed by the four control inputs PRE_N, WLEN, WE and
SAE, which the user drives to the cycle given below.

The array has a supply of its own (VDD_CELL) beside the periphery's (VDD).
Every signed-off figure is at 1.2 V on both, and only the retention search
lowers VDD_CELL alone (section Retention).

Figures and their run
---------------------

Unless a figure names another run, it comes from the sign-off run in which a
clean clone at commit 34af0bc ran ``make signoff`` on all 8 cores. Its spec
check passed every row on the reduced R and C extraction of the tile's layout.
It ended SIGNOFF FAIL on three addressing faults of its faults check, because
the project's own ``make address-check`` stopped on ngspice's errors of the
address pattern's timing measures (design review, finding F8), which a later
commit mended without touching a deck or a circuit. The circuits and the layout of the tile at the commit of
this datasheet are the same as at 34af0bc. Later commits changed the
behavioural Verilog model and the documents.

The tables below and the plots are written by ``make datasheet RUN=FOLDER
RUN_COMMIT=34af0bc RUN_COMMAND="make signoff"``, where FOLDER is
build/signoff/sram6t of that run. The
limits are read from the sign-off configuration and the locked specification.
The run's spec/values.csv is kept as a test fixture, and the unit tests fail
when a committed table differs from it.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - layer and edge
     - function
   * - A0 to A3
     - input
     - Metal3, A0 and A1 at the bottom under the decoder, A2 and A3 at the top above it
     - word address (A0 is the low bit)
   * - D0 to D15
     - input
     - Metal3, top, one a column
     - write data
   * - Q0 to Q15
     - output
     - Metal3, bottom, one a column
     - read data, held until the next sense
   * - WLEN
     - input
     - Metal3, top, above the decoder
     - enables the decoded word line while high
   * - PRE_N
     - input
     - Metal2, right
     - precharges and equalises the bit lines while low
   * - WE
     - input
     - Metal2, right
     - drives D onto the bit lines while high
   * - SAE
     - input
     - Metal2, right
     - samples the bit lines on its rising edge
   * - VDD
     - inout, power
     - Metal3 strap, right, full height
     - periphery supply, 1.2 V
   * - VDD_CELL
     - inout, power
     - Metal3 strap, right, full height
     - array supply and N-well of the array, 1.2 V in operation
   * - VSS
     - inout, ground
     - Metal3 strap, right, full height
     - ground and substrate

Operating cycle
---------------

Each read or write takes one cycle of 2.5 ns. Address and data change while
PRE_N is low. WE is raised together with WLEN on a write, and SAE is raised on a
read alone. Every edge of the sign-off's testbench has a 50 ps ramp, and its
times are those of the ramp's start (class Timing in
skysizer/benches/march.py).

.. list-table::
   :header-rows: 1

   * - edge
     - ns from the start of the cycle
   * - address and data change
     - 0.1
   * - PRE_N rises, precharge off
     - 0.5
   * - WLEN rises, and WE with it on a write
     - 0.6
   * - SAE rises on a read
     - 1.4
   * - WLEN and WE fall
     - 1.9
   * - SAE falls
     - 2.2
   * - Q word taken by the testbench
     - 2.4
   * - PRE_N falls, precharge on
     - 2.45

Q0 to Q15 change only after SAE rises and keep the word through the writes and
precharges that follow, until the next read. The cycle was chosen at both slow
corners on the short March (tile note, section Cycle).

The reads are specified with Q0 to Q15 unloaded and SAE driven by the
testbench's 50 ps ramp, as the sign-off ran them. A load on Q or a slower SAE
edge lies outside the specification. SAE must be low whenever PRE_N is low,
because a resolved sense amplifier with SAE high draws current from its latch
node pull-ups.

Timing
------

The table gives each interval of the cycle against the sign-off row that bounds
it, at the row's slowest corner in the named run. The spare is the interval less
the figure.

.. include:: datasheet/timing_table.rst

The rows tile_precharge_time and tile_word_line_off are measured on the tile,
over every operation of the one-hot address pattern at every corner (tile note,
section Address pattern). tile_precharge_time runs from PRE_N falling to the
lowest of the 32 bit lines back at 95 % of VDD, and tile_word_line_off from
WLEN falling to the selected word line at 10 % of VDD, which must come before
PRE_N falls. The other rows run on the extracted periphery cells with 16
extracted bitcells alone on every bit line or word line, which carry less than
the tile's lines (periphery note, section Sign-off rows). The write rows end
when the pulled bit line reaches 10 % of VDD against a selected cell that holds
the other value, and sense_resolve_time runs from SAE to Q at half VDD with SAE
triggered at a split of 30 mV.

The address pattern prints the same intervals on the tile without judging them.
At ss 125 C the word line reaches half supply 0.580 ns after WLEN and rises
from 10 to 90 % in 0.205 ns, SAE takes Q to half supply in 0.355 ns at the
tile's split, and the pulled bit line reaches 10 % of VDD 0.529 ns after WE. At
ff 125 C that pull takes 0.560 ns (wlen_to_wl_ns, wl_rise_ns, resolve_ns and
write_pull_ns of the address runs). The word line's rise and the write pull
therefore lie above the periphery's targets of 0.2 and 0.5 ns on the tile
(design review, findings F6 and F7), and every write is still read back right.

The 0.8 ns from WLEN to SAE holds the decoder's delay to the word line and the
growth of the bit line split after it. The smallest split at SAE was 248.59 mV
at ss 125 C over every read of the address pattern, each read following a read
of another word (row tile_split_at_sae), and 275.12 mV over every read of the
short March (row march_split_at_sae), against at most 82.4 mV that the sense
amplifier needs at any corner (its offset's mean plus three sigma plus 25 mV,
``make periphery`` at 34af0bc).

Note that the write rows write_flips_0 and write_flips_1 judge the cell 1.9 ns
after WE rises, while WE is high for 1.3 ns in the cycle. The writes at the
cycle itself are held by the March, which wrote and read back every operation
at all five corners of the named run (march_errors and march_end_state, both 0).

Specification
-------------

Each row of the specification and of the project's own rows is given with its
worst figure over the run's corners and the margin to its limit. The margin is
negative where the row is missed. Rows with "split=0.03" ran with SAE
triggered at a 30 mV split. A row that the named run does not give is marked
"not in the run".

.. include:: datasheet/spec_table.rst

The same table is kept as the report Datasheet specification table. The
stretch row retention_voltage is measured outside the sign-off (section
Retention below). The stretch rows bitcell_area_stretch (6 um2), missed by 1.89
um2, and iddt_coverage, 0 % at tt, stay in the pending list.

The read SNM rows hold the bit lines through the tile's own precharge devices
and, through the isolation devices, the sense amplifiers' latch node pull-ups,
with PRE_N low. These sag under the read current of the raised row, so the
read SNM lies above that of the usual definition, in which the bit lines are
held at VDD.

Area
----

.. list-table::
   :header-rows: 1

   * - item
     - size
     - area
   * - tile, bounding box
     - 55.26 um by 70.675 um
     - 3905.5 um2
   * - bitcell, bounding box
     - 2.68 um by 2.945 um
     - 7.8926 um2
   * - bitcell, pitch in the array
     - 2.68 um by 2.375 um
     - 6.37 um2

The areas are those of the named run's lvs check. The bitcell's bounding box
includes its half ties, their pSD and the N-well around its top tie, which
reach 0.18 um below and 0.39 um above the pitch (bitcell note). The array of 256
cells takes 1629.4 um2, 42 % of the tile.

Standby current
---------------

The standby row measures the current from VDD and VDD_CELL together at tt, 27
C, with WLEN, WE and SAE low and PRE_N low, so the bit lines are held at VDD.
It runs two copies of the tile, one holding 0 and one holding 1 in every cell,
and gives the larger current.

.. list-table::
   :header-rows: 1

   * - part
     - current at tt
     - per bit (256 bits)
   * - tile, VDD and VDD_CELL
     - 10.89 nA
     - 42.5 pA
   * - array, VDD_CELL
     - 2.50 nA
     - 9.76 pA
   * - periphery, VDD
     - 8.39 nA
     - 32.8 pA

The limit is 100 nA for the tile. The split between array and periphery is
printed by the same run (cell_na and periphery_na of the standby run). No
standby figure at another corner is signed off.

Retention
---------

The lowest VDD_CELL at which the tile still holds both states was found by
``make retention`` (``signoff sim signoff/retention.toml retention`` at the
five corners on 8 cores) in the clean clone at 34af0bc on the reduced netlist,
with the periphery at 1.2 V.

.. list-table::
   :header-rows: 1

   * - corner
     - retention voltage
   * - tt, ff -40 C, ss -40 C
     - 100 mV
   * - ff 125 C, ss 125 C
     - 120 mV

The search runs on a 10 mV grid between 100 and 600 mV and gives the upper end
of a 20 mV bracket, so 100 mV is the search's lower end and not a measured
edge. The stretch limit is at most 600 mV. The bench is not in the sign-off,
because it takes 2 to 13 minutes a corner, so the row stays in the pending
list (tile note, section Retention).

Mismatch
--------

``make mc`` simulated 1000 fixed-seed mismatch samples of the extracted bitcell
alone at tt (``signoff sim signoff/sram6t.toml cell_butterfly cell_write
--corner tt --samples 1000 -j 8 --out build/mc`` at d1a64df, report Mismatch of
the bitcell margins). Sigma has N - 1 in its denominator.

.. list-table::
   :header-rows: 1

   * - figure
     - nominal
     - mean
     - sigma
     - mean less 3 sigma
     - worst sample
   * - hold SNM
     - 488.16 mV
     - 478.76 mV
     - 7.91 mV
     - 455.04 mV
     - 448.13 mV
   * - read SNM
     - 200.21 mV
     - 188.57 mV
     - 12.40 mV
     - 151.37 mV
     - 147.68 mV
   * - write margin
     - 434.62 mV
     - 433.34 mV
     - 21.21 mV
     - 369.70 mV
     - 360.64 mV

No sample fell below a per-sample limit. In the named run the sign-off's 40
samples of the inner cell r7c7 inside the tile gave a read SNM from 162.30 to
217.35 mV, with a mean of 191.13 mV and 151.76 mV at the mean less three sigma
(row read_snm_3sigma, at least 30 mV). The histogram is given under Plots.

The sense amplifier's offset, from 200 seeds at tt (``make periphery`` at
34af0bc), has a mean of -0.8 mV and a sigma of 18.2 mV (periphery note, section
Characterisation).

Plots
-----

.. figure:: datasheet/butterfly.png

   Hold and read butterfly curves of r7c7 inside the tile at ff 125 C, the
   corner of the least read SNM (146.91 mV), with the bit lines held through
   the tile's precharge devices, which sag under the read current, so the read
   curve lies above that of bit lines held at VDD. Sign-off run at 34af0bc,
   spec/butterfly/ff_125, swept in 5 mV steps. The plot's script recomputes
   both SNM figures from the curves and fails unless the read SNM equals the
   run's figure.

.. figure:: datasheet/march_window.png

   The short March at tt, w1 and then r1 of element 2 on row 0, at the 2.5 ns
   cycle. Sign-off run at 34af0bc, spec/march/tt/march.txt, 50 ps maximum
   step. The control lines are drawn from the testbench's edges and not from
   the simulation. The script fails unless the run's address, data and control
   sources equal those of the committed March deck. The pin current is that of
   the VDD_CELL pin behind the package model (0.1 ohm, 1 nH and 500 fF).

.. figure:: datasheet/read_snm_samples.png

   Read SNM of r7c7 inside the tile over the 40 mismatch samples at tt.
   Sign-off run at 34af0bc, spec/butterfly/tt_sample_1 to 40. The script fails
   unless the mean less three sigma of the samples equals the run's figure.

Not in this datasheet
---------------------

- The word line, the bit lines and the storage nodes are not plotted, because
  the sign-off's March deck writes only the pin current, the bond-wire current
  and Q0 to Q15 to its waveform file. PRE_N, WLEN, WE and SAE are the ideal
  edges of the testbench.
- The pin-current peaks of the sign-off's March, at a 50 ps step, lie up to
  7.2 % off those of a 5 ps run, so the March plot shows the shape of the
  current and not its peaks (tile note, section Short form).
- Every figure is at 1.2 V. No supply tolerance is signed off, and VDD_CELL
  below VDD is covered only by the retention search, which is not part of the
  sign-off.
- Setup and hold times of the address and data inputs, a read access time from
  an address change and the energy per operation are not characterised. The
  tile is specified only at the edges of the cycle above.
- A cell with a three-sigma weak read current has not been run through the
  March at the slow corners, so the split at SAE is shown for nominal cells
  only. That row stays in the pending list.
- No Liberty timing model is written. The views of the tile are its SPICE
  netlist, LEF abstract, xschem symbol and behavioural Verilog model (tile note,
  section Views).
