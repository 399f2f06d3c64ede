Design review
=============

The architecture was reviewed before design work by reviewers who saw only the
requirements and the architecture (findings R1 to R10), and read a second time later
(cases C1 to C3). Findings S1 to S4 arose while the sizing was built. The sizing
change, which chose a cell ratio below 1, was then reviewed by one reviewer who
saw only the requirements, the architecture and the sizing note (findings V1 to
V4, worked on the schematic of PD 0.175, PG 0.30 and PU 0.15 um, the cell chosen
before the crossings were held). The periphery design was reviewed by one
reviewer who saw only the requirements, the architecture and the periphery
design note, and who worked the cases on schematics of its own with sizes it
chose (findings P1 to P4). Findings E1 to E3 arose while the periphery was
built, findings T1 to T9 while the tile was built, M1 to M6 while the March and the pitch-matched periphery were built, I1 and I2 while the sign-off's iDDT bench was built, W1 to W5 while the tile's xschem symbol and Verilog model were built and W6 from a model case that the tile did not follow, and D1 to D4 while the datasheet was written, D5 from a reading of it against the tile. Findings X1 to X9 come from the crossings study (``make crossings``, crossings report), and X10 from merging it. Finding F1 arose from reads at the slow corners, and F2 to F5 from the review of its change (latch node precharge, PRE_N to the sense amplifiers, the decoder's drive) by one reviewer who saw only the requirements, the architecture and a description of the change, and who worked the cases on schematics of its own; F6 to F8 arose while the change was characterised on the tile. The tile's bench method was then
reviewed by one reviewer who saw only the requirements, the architecture and the tile note,
and who worked the cases on a single bitcell of the plan's budget sizes (findings U1 to U6). The plan's simulation-cost change was reviewed by one reviewer who saw only the requirements, the specification and the plan (findings N1 to N6), and the rows below give how the reduced netlist answers them. Figures in rows T1 to T6 and U2 without a named commit come from ``signoff sim`` runs on working copies between commits 7a4b65d and 444b708. Each row gives the failing case, its severity, the fix and
the test or run that covers it. A row whose part is not built yet names that
part and stays open until it lands.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 27 10

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - state
   * - R1
     - An operating point with no state solves the symmetric cell at Q = QB = 573 mV, 7 uA a cell, so standby reads 1.8 mA.
     - high
     - Every bench sets both storage nodes of every cell. The write bench starts from ``.nodeset`` Q high and voids the run through a failed measure when Q - QB at the start is below half the supply, because 0.9 VDD_CELL cannot serve with the word line high (see the bitcell notes). On the tile every storage node and output latch is set by a ``.nodeset`` and a holder that lets go before the measurement (finding T1), and each tile deck counts the cells and latches less than 0.9 of their supply apart (half the supply on a raised word line) and those that flipped, and gives no figure unless both counts are 0.
     - ``tests/test_snm.py::test_write_bench_void_without_start_state`` and ``test_write_bench_void_when_q_starts_low`` for the bitcell. For the tile: the sign-off row ``tile_standby_cells_set``, and the butterfly command and the write deck, which give no figure when a count is not 0; the fault ``standby_state_deleted`` (the state settings taken out of the standby deck, caught on ``spec:standby_current``; on the schematic at tt all 512 cells came out unset and no total was printed); ``tests/test_tiledecks.py`` (every cell and latch set, counted and gated) and ``tests/test_standby.py`` (standby at tt against 256 cells times the single-cell leakage plus the periphery, within 15 %).
     - closed
   * - R2
     - The bond wire and bypass ring near 6 GHz, so bond-wire peaks move by over 100 % for a 2 % change of the bypass.
     - high
     - The screen judges the current into the VDD_CELL pin behind the bypass. Quiescent current is the mean over the last 1 ns of each operation.
     - ``make march-package`` (``taskset -c 0-2 python3 -m skysizer.march_package -j 3`` at efe4955, March package report): the short March at tt with the bypass at 400, 500 and 600 fF and the bond wire at 0.8, 1.0 and 1.2 nH against nominal. Every write peak stays within 4.47 %, but read peaks move by up to 9.08 % (r0 of element 2 on row 0, 500 fF and 1.2 nH), so 1 of the 8 variants keeps every pin-current peak within 5 %. A read's recorded peak is the pulse that the precharge's restore of the bit lines couples out of the pin at the start of its window (finding M2), which rides on the supply's ringing. The same run at a 5 ps step moves no peak by more than 0.85 %. ``tests/test_march_package.py``. Three further attempts (tile note, section Package and time step): the largest current drawn in place of the largest magnitude, 13.09 %; a first-order sensor of 0.3 to 4 GHz, at best 6.12 % at 4 GHz with 3 of 8 within (``make march-sensor`` at 41c7ee9, sensor report, ``tests/test_march_sensor.py``); and a probe of 2 pF with 30 ohm of on-chip decoupling behind the pin, 7.58 % against 7.80 % at 400 fF and 0.8 nH.
     - open: out of reach with the brief's package model after four attempts (best 6.12 %); the locked pending list has no row for it
   * - R3
     - Tables at VSB = 0 make the write margin 13 to 18 % optimistic.
     - high
     - The NMOS tables carry a VSB axis from 0 to 1.2 V in 0.3 V steps, and each access device is evaluated with its own source and bulk. Without the axis the table model puts the write margin of the first sizes at 437.8 mV against 377.6 mV in ngspice at tt (+16 %).
     - ``tests/test_cellmodel.py``: ``test_table_model_agrees_with_ngspice`` (hold SNM, read SNM, write margin and standby current of the chosen cell within 10 % at tt and ss_m40) and ``test_ignoring_vsb_of_the_access_devices_fails_the_check``.
     - closed
   * - R4
     - A bitcell without ties breaks LU.a and LU.b alone, and shared shapes make the judged area larger than the pitch.
     - high
     - The cell carries a substrate tie on its bottom edge and an N-well tie on its top edge, drawn whole and symmetric about the edge. The area model returns the bounding box, 7.89 um2 against a pitch of 6.37 um2 for the chosen sizes.
     - ``signoff run`` drc of sram6t_cell and sram6t_array2x2 (no violation). ``tests/test_layout.py``: ``test_every_cell_carries_both_ties``, ``test_ties_are_symmetric_about_their_edges`` and ``test_area_model_holds_the_drawn_bounding_box`` (four sizes, within one grid step).
     - closed
   * - R5
     - The planned sign-off is about 15 CPU-hours against a 60-minute CI.
     - high
     - Short forms are fixed from a measured cost of the extracted tile. The tile's DC benches sweep in 10 mV steps, the butterfly runs only its read sweeps on the mismatch samples, and the March's short form is chosen from the transient cost in the March part.
     - ``make cost`` at 7aa38f4 (cost report): a transient of the tile with the package model at tt costs 38.3 to 40.5 CPU s per simulated ns on Magic's netlist and 5.65 to 6.70 s on the reduced one, which the tile's benches use. The CI times are in the README. The short March visits rows 0 and 15 at a 2.5 ns cycle (24 operations, 61 ns), about 450 CPU s a run at a 10 ps step (tile note, section Cycle). A clean clone at e9fbd85 ran ``CI=true bash .ci/run`` green under ``taskset -c 0,1`` in 115 min (6909 s), over the 100 min budget, with faults taking 42 min, because the sign-off runs pulldown_open's March at five corners one after another. The sign-off's deck then took a 50 ps maximum step (291 against 458 CPU s at tt). A clean clone at 6771704 ran green in 43.6 min on 8 cores and in 100.3 min (6016 s) under ``taskset -c 0,1`` (unit tests 5.4 min, spec 65.2 min, faults 29.3 min), 0.3 min over the two-core budget. The iddt bench, the address pattern and their faults came after that commit.
     - open: the two-core CI time over budget
   * - R6
     - Full March, fault campaign and false-alarm study run to thousands of core-hours.
     - high
     - Long targets print their run count times the measured cost and refuse to start above a stated budget.
     - ``make screen`` refuses above its budget, in the screen part.
     - open (screen)
   * - R7
     - Widening PG just past PD leaves read SNM above 140 mV, so the fault catches nothing.
     - medium
     - access_widened sets PGL and PGR of the sized cell to 0.445 um, the narrowest width on the grid at which the table model gives about 90 mV (90.2 mV) at ff 125 C, the binding corner. ngspice gives 91.2 mV on the schematic.
     - ``signoff run`` faults: access_widened caught on spec:cell_read_snm at 91.18 mV, ff_125. ``tests/test_access_widened.py`` holds the table model's figure and binding corner at the patched width and simulates the schematic.
     - closed
   * - R8
     - Committed golden peaks shift 39 % with the time step and 9 % with extraction.
     - medium
     - Goldens are made in the same job as the faulted runs, keyed by element, address and operation.
     - The sign-off's iddt bench runs its fault-free run beside the faulted ones in one job, and the screen refuses a pair that differs in corner, step, base netlist, March form, rows, slice, timing or package (``tests/test_screen.py``). ``make screen-reference screen-check`` on the unfaulted tree at d855984 (tt) flags nothing. The other corners come with the fault campaign.
     - closed at tt; other corners open (campaign)
   * - R9
     - An open on a row that the short March never visits is not caught.
     - medium
     - pulldown_open opens a named cell on a visited row, and the screen half has its own command.
     - pulldown_open opens PDL of r0c7, in the lowest row of the short form read from data/march_addresses.toml. ``signoff sim signoff/sram6t.toml march`` on a patched copy after ``make fault-build`` (tree of 20221b9): march_errors 3 at ff 125 C and 2 at tt, 0 at ss 125 C (finding M5). The screen half is ``make screen-check``, run on the patched copy against the netlist that the same copy built before the patch; as a ``[[fault]]`` of its own it was tried in a separate configuration and failed the faults check, so it is not in the sign-off's configuration. On a copy of d855984 the screen moved no peak by more than 6.0 % and no quiescent current by more than 3.34 uA, so it does not flag the cell (finding I1, tile note, section Screen of pulldown_open).
     - open: the screen half is built and does not catch its fault (pending row ``skysizer:fault:pulldown_open_screen``)
   * - R10
     - Tables of four quantities overflow a 1 MB cap.
     - low
     - Drain current and gate current (the latter at VSB = 0 only), compressed float32, with a 4 MB cap. The tables take 3.70 MB. gm, gds and gm/ID are derived in code.
     - ``tests/test_tables.py``: ``test_size_cap_and_provenance`` and ``test_off_grid_current_matches_ngspice``, the agreement of drain current with ngspice at an off-grid size at all five corners, with gm against a central difference.
     - closed
   * - C1
     - A decoder that ignores A, or raises several rows, passes the March with zero errors, and swapped data columns pass too.
     - high
     - The tile adds a run that writes 1 << A to each address and reads all 16 words back, on the schematic in CI and extracted at every corner. As built, the sign-off runs it on the reduced extraction at tt only (rows address_errors and address_cells_set), because it checks wiring that no corner changes and the two-core CI time has no room for four more corners; the schematic run judges three schematic faults.
     - Tile note, section Address pattern: 0 wrong reads on the schematic and on the reduced extraction at tt. The faults decoder_ignores_a0, word_line_two_rows and data_columns_swapped, each caught by ``make address-check`` on the patched schematic; ``tests/test_address.py``.
     - closed at tt; other corners not run
   * - C2
     - The sense amplifier offset is never measured, so a latch with 30 mV of offset misreads a 20 mV split while the matched March passes.
     - high
     - The offset of the extracted sense amplifier is measured over mismatch at every corner, and the WLEN to SAE interval of the March is set from it.
     - ``skysizer:tile:sense_amplifier:offset`` in signoff/pending until the tile lands.
     - open (tile)
   * - C3
     - A serial iDDT deck of five short Marches on the extracted tile takes 98 to 118 minutes.
     - high
     - The reference and each faulted copy run as separate processes, or on a trimmed tile, and every bench states a measured wall-time budget.
     - ``skysizer:stretch:iddt_coverage:ci_time`` in signoff/pending until the screen lands.
     - open (screen)

   * - S1
     - A width grid of 0.15, 0.3 and 0.6 um puts the current of a 0.2 um NMOS 12 % high at VGS = 1.2 V, because current per width falls by a quarter from 0.15 to 0.2 um. The table model then read the first cell's read SNM 7 % low and its write margin 11 % high at tt.
     - high
     - The width grid is dense at the narrow end (0.15, 0.16, 0.18, 0.2, 0.25 um) and interpolates in 1/W.
     - ``tests/test_tables.py`` compares currents at off-grid widths with ngspice at all five corners within 3 %.
     - closed
   * - S2
     - Gate tunnelling carries about a third of the cell's standby current. A drain-only model gave the standby current 11 to 12 % low at ff_m40 and ss_m40.
     - medium
     - A gate current table at VSB = 0 is kept beside the drain table, and the standby solution includes gate currents at both storage nodes and the access gates.
     - ``test_table_model_agrees_with_ngspice`` holds the standby current within 10 % at tt and ss_m40.
     - closed
   * - S3
     - Between the two tabulated lengths (0.13 and 0.18 um) the current near threshold is 22 % off at tt and 67 % at ss_m40.
     - medium
     - The optimiser takes its gate length from the two tabulated values only. A third length does not fit under the 4 MB cap with the present grids.
     - ``tests/test_tables.py::test_length_between_grid_lengths`` stays as an expected failure and a listed miss. ``tests/test_optimise.py::test_a_length_off_the_table_is_refused``.
     - open, listed
   * - S4
     - Two runs of the optimiser from random populations ended on different cells, one with a cost 1.4 % above the other, because the drawn area steps where a width reaches the contact diffusion.
     - medium
     - The population starts with the first sizes and a lattice of pull-down and access widths. After the last generation a coordinate search starts from the cheapest member of each of the six cheapest area plateaus, because a search from the best member alone ended at a cost of 8.799 where another plateau held 8.738.
     - ``tests/test_optimise.py``: ``test_polish_walks_to_the_least_cost`` and ``test_plateau_leaders_take_the_cheapest_of_each_area_in_either_order``. The committed run is recorded in data/sizes.toml.
     - closed

   * - V1
     - The chosen cell already has its access device wider than its pull-down and meets the read row, so access_widened is caught at ff 125 C alone. A run without that corner would pass the patched copy.
     - medium
     - None beyond what stands. The patch sets an absolute width (0.485 um for the present cell), and the sign-off holds every cell row at all five corners of the specification, ff_125 among them.
     - ``tests/test_access_widened.py`` asserts that ff_125 is the binding corner of the table model at the patched width. ``signoff run`` faults: access_widened caught on spec:cell_read_snm at 90.88 mV, ff_125.
     - closed
   * - V2
     - The agreement check ran at tt and ss_m40 only, and its 10 % (20 to 23 mV of read SNM) is wider than the 10 mV guard band. An ff 125 C table swept at the wrong temperature would pass it and lead the optimiser to a cell near 85 mV of read SNM.
     - medium
     - The check runs at all nine corners of the tables and holds each margin within 5 mV of the schematic, half the guard band. The largest gap measured is 0.9 mV.
     - ``tests/test_cellmodel.py``: ``test_table_model_agrees_with_ngspice`` (nine corners) and ``test_a_table_swept_at_the_wrong_temperature_fails_the_check``.
     - closed
   * - V3
     - The optimiser saw the five corners of the specification only. The cell then chosen read 122.8 mV at fs 125 C. With VDD_CELL below VDD during an access (word line and bit lines from VDD), read SNM falls by about 0.46 mV for each mV of difference.
     - medium
     - The optimiser holds the bitcell rows at sf and fs, -40 C and 125 C, with the same guard band. The present cell reads 130.7 mV at fs 125 C. With VDD_CELL at 1.14 V and VDD at 1.2 V it reads 111.6 mV at ff 125 C and 101.0 mV at fs 125 C, which is not held yet.
     - ``tests/test_optimise.py::test_limits_come_from_the_specification``. The split-supply case is listed as ``skysizer:crossings:study:split_supply`` in signoff/pending.
     - closed for sf and fs, open for the split supply (finding X1)
   * - V4
     - The corner rows are judged without mismatch. At ff 125 C, 200 mismatch samples of the cell then chosen gave a read SNM mean of 116.7 mV and 74.1 mV at mean minus three sigma, so most cells lie below 120 mV there.
     - low
     - None, because the specification sets the mismatch row at tt only and holds the corner rows nominally. For the present cell the table model gives 92.0 mV at mean minus three sigma at ff 125 C and 81.7 mV at fs 125 C, and the datasheet states both.
     - The bitcell note gives the figures. No test.
     - open, stated
   * - P1
     - The periphery was to be sized at ss and -40 C as the slowest corner. With the full gate voltage, ss and 125 C drives less (NMOS 290 against 331 uA/um, PMOS 165 against 182 uA/um), and a column with 0.5 um pull-ups and 0.8 um write devices precharged in 394 against 341 ps and wrote in 281 against 244 ps, about 15 % slower.
     - medium
     - Drivers are sized at the slower of ss -40 C and ss 125 C (``periphery.SLOW_CORNERS``), and every timing target holds at both. The chosen sizes did not move.
     - ``make periphery`` holds each timing figure at all five corners; the precharge and write driver bind at ss_125 (periphery characterisation report).
     - closed
   * - P2
     - The architecture puts the bit lines on Metal2 and the word line on Metal3, while the drawn bitcell has them on Metal1 and Metal2. Column cells drawn to the architecture would join nothing by abutment.
     - medium
     - The periphery takes its tracks and layers from the drawn bitcell through ``floorplan.frames()``, and the periphery design note states the difference from the architecture.
     - ``tests/test_periphery_layers.py`` holds the column cells' bit line pins and the decoder's word line pins to the bitcell's layers and tracks.
     - closed
   * - P3
     - The periphery cell table named no substrate or N-well tie, and a stand-alone cell without a substrate tie is flagged by LU.b on every NMOS.
     - medium
     - Every periphery cell with NMOS devices carries its own substrate tie, and every cell with PMOS devices its own N-well tie on VDD. The precharge has no NMOS and no N+ outside its well.
     - drc of each periphery cell alone in ``signoff run``.
     - closed
   * - P4
     - An operating point does not keep the sense amplifier's output latch in a state from ``.nodeset``: the symmetric SR latch settled between its states and the periphery drew 262 uA at tt.
     - medium
     - Every tile deck holds each output latch (Q low, QN high) as it holds the cells, counts the latches whose nodes are less than 0.9 VDD apart and those that flipped, and voids the run otherwise.
     - The row ``tile_standby_cells_set``, the butterfly command's and the write deck's own checks, and ``tests/test_tiledecks.py``. The standby at tt on the extracted tile is 9.27 nA in all (standby bench).
     - closed
   * - E1
     - The first sense amplifier took a new value through an SR latch of NAND2 gates. Reading a 0 then needed four gates after the latch, and at a split of about 80 mV Q settled 0.678 ns after SAE at ss -40 C and 0.671 ns at ss 125 C, against the 0.5 ns target.
     - medium
     - Q is pulled low directly by an NMOS stack of SAE and the buffered S, pulled high by a PMOS on the NAND2 of SAE and the buffered SB, and held by a keeper whose pull-up is two weak PMOS in series. Devices on a read edge stay at 0.42 um and the others go to 0.30 um. The slowest read is now 0.488 ns at ss -40 C with a split of about 80 mV.
     - Sign-off row ``sense_resolve_time`` on the extracted cell at the five corners, with SAE triggered at 30 mV (71 to 95 mV at SAE). ``tests/test_sense_amp.py::test_resolution_meets_the_target_at_ss_125``. The attempts are in the sense amplifier report.
     - closed
   * - E2
     - The first sense amplifier layout loaded S and SB unequally by 0.27 fF, which gave an 18.7 mV systematic offset with no mismatch.
     - medium
     - The cross-links of S and SB run between VDD shields, so both nodes see the same wiring. The offset without mismatch is now -3.1 mV at tt.
     - ``make periphery``: offset mean -5.7 mV and sigma 19.5 mV over 200 seeds at tt on the extracted cell (sense amplifier report).
     - closed
   * - E3
     - The characterisation's resolve run returned its last log when the split at SAE was still more than 2 mV off the required split after three rounds, or when the log held no split at all. A read at a smaller split than required could then pass as the figure at that corner. The sign-off row does not use this run. The figures at commit c162f00 were not affected: each split lies within 2 mV of its target in the periphery report.
     - medium
     - The resolve run raises when the log lacks the split or the split is still off after the rounds. The hold bench, which measures Q and not the split, has its own plain run.
     - ``tests/test_sense_amp.py``: column run tests with a split just past the tolerance on each side and a log without the split.
     - closed
   * - T1
     - ``.nodeset`` does not hold the tile. Its first Newton iteration meets a singular matrix (a bit line, or a node between two off devices, has no conductance yet), ngspice falls back on gmin stepping, and gmin stepping drops the node sets. With ``.nodeset`` on every storage node the schematic tile still solved all 256 cells at 0.582 V and drew 1.65 mA from VDD_CELL at tt. Holders released in a DC sweep then kept the operating point, but where a later sweep point fell back on gmin stepping the other cells lost their states (136 and 251 cells flipped in the write sweep at ff -40 C on two extractions).
     - high
     - Every storage node and output latch carries a holder, a behavioural current source that pulls it to its level through 1 kohm through the first operating point and then lets go. The butterfly and write sweeps are slow transients whose holders let go over the first 10 us. The swept node moves 1 mV a microsecond, so every time point is a DC point, and a failed step is cut in time instead of falling back on gmin stepping. The standby operating point lets its holders go in a short DC sweep before the currents are read. A hard ``.ic`` in place of the holders did not converge at ff -40 C. Each deck counts unset and flipped cells and latches and gives no figure unless both counts are 0.
     - The fault ``standby_state_deleted`` (caught on ``spec:standby_current``) and the row ``tile_standby_cells_set``. ``signoff sim signoff/sram6t.toml standby --corner tt --schematic`` gave 9.68 nA with every cell set.
     - closed
   * - T2
     - ``layout.mirrored_array`` put a mirrored column at 2 x0 + 2 c w and a mirrored row likewise, which is right only for c = 1. The 2x2 array was drawn correctly, but the first 16x16 tile had cells off their slots.
     - medium
     - A mirrored cell lands at 2 x0 + (c + 1) w, so that its far edge meets the near edge of its slot.
     - ``tests/test_tile.py``: every bitcell on its slot (columns 3, 5 and 15, rows 3 and 15 among them) and ``mirrored_array`` on 4x4 and 3x6 arrays, both failing on the old formula.
     - closed
   * - T3
     - Column cells meet a copy of themselves turned about x at both side edges. The write driver's WE poly spine lay 35 nm from its left edge and the sense amplifier's S and SB tracks on Metal2 ended 80 nm from the edges, so the first tile had 28 Gat.b and 15 M2.b markers at column boundaries.
     - medium
     - The write driver's stack starts half of Gat.b further in and the sense amplifier's S wire moved 25 nm inward. The cells' sizes are unchanged. The periphery report's figures were measured before the move.
     - ``signoff run`` drc of sram6t_16x16 (no violation), and drc, lvs and lef of the periphery cells.
     - closed
   * - T4
     - Cells on a raised word line with their bit lines held at VDD sit on the read bump, so their storage nodes are less than 0.9 VDD apart. The read sweeps of the first tile butterfly counted the 15 other cells of row 7 as unset, 30 over the two sweeps at tt, and voided the run.
     - low
     - Cells on the accessed row are held to half the supply, as the write bench's cell is. Every other cell keeps 0.9 of the supply.
     - ``tests/test_tiledecks.py::test_accessed_row_is_held_to_half_the_supply``.
     - closed
   * - T5
     - The first operating point of a sweep on the extracted tile did not converge at ff -40 C and ss -40 C: with the precharge off the bit lines float, and dynamic gmin stepping, true gmin stepping and source stepping ran for many minutes without a solution.
     - medium
     - The sweep decks add ``.options rshunt=1e8 gmin=1e-10`` (at most 12 nA a node, so not in the standby deck; 1 Gohm still failed at ff -40 C on one extraction), and the write deck keeps the precharge on at the operating point and turns it off while the holders let go.
     - The sign-off's write and butterfly rows at every corner.
     - closed
   * - U1
     - A holder left on during an operation props up a faulted cell: on one cell with a 50 fF bit line, a holder at 1 % of its strength kept an open pull-down source reading 0 (split 202 mV at tt), where the cell without it read 1 and flipped. Holder current also bypasses the VDD_CELL pin source.
     - high
     - The tile sweeps' holders are exactly 0 from 10 us on (max(0, 1 - t / 10 us)). The March must release its holders to exactly 0 before its first operation and void the run if any holder carries current after that.
     - The March part: the short March with pulldown_open at tt and ff -40 C must report read errors.
     - open (March)
   * - U2
     - The write trip is found only to within one 20 mV step: ngspice does not shorten the step where the cell flips, and the interpolated crossing on one cell was off by +4.1 to +11.3 mV and -6.9 to -7.5 mV against a 0.5 mV DC sweep over five corners.
     - medium
     - The write margin is the bit line voltage at the first point at which the cell has flipped, which errs low by at most one step, and the interpolated crossing is printed beside it. On the schematic tile at tt the crossing read 440.6 mV and the margin 429.0 mV, against 431.2 mV with 10 us steps. The bench writes one polarity, as the architecture's bench does, on a cell drawn mirror-symmetric.
     - ``tests/test_tiledecks.py::test_write_margin_is_the_first_flipped_point``; the sign-off's write rows.
     - closed
   * - U3
     - The retention bench may take a monostable cell for a holding one, and 20 mV steps flip the 10 mV decision near 100 mV (11.8 mV from 1 mV steps, 9.4 mV from 20 mV steps at tt on one cell).
     - medium
     - skysizer.sizing.snm finds no SNM unless the curves cross three times, so a monostable cell holds 0 mV. Retention sweeps take 2 mV steps up to 300 mV. The bit line bias (PRE_N low, bit lines at VDD) is the tile's standby state and is stated in the tile note, but drv_mv is not printed beside a second bias.
     - ``tests/test_retention.py`` (curves without two lobes hold nothing, 2 mV steps up to 300 mV).
     - closed
   * - U4
     - In the read butterfly the precharge, not an ideal clamp, holds the bit lines, and the ideal forced node draws more from BL7 than a cell would, so read SNM can read high (on one cell, +1.2 to +8.5 mV at fs 125 C for precharge widths of 2.0 to 0.3 um).
     - low
     - None in the tile bench, whose bit lines the architecture has the precharge hold. The bitcell's own row (cell_read_snm) keeps the clamped figure. The read-only sample deck is written by the same function as the corner deck.
     - ``tests/test_tiledecks.py`` (both decks from one template). The effect shows: the extracted tile's read SNM at ff 125 C (151.6 mV, CI at 5b30d3c) lies 11.7 mV above the extracted bitcell's with clamped bit lines (139.9 mV, the cell_read_snm row), and both clear the 120 mV limit.
     - closed
   * - U5
     - The standby figure depends on where the DC sweep of s ends: with 3 or 7 mV steps ngspice ends short of 0 V and the holders stay partly on, which lowered one cell's standby by 13 to 36 %.
     - low
     - None needed for the deck as built: its 10 mV steps end at 3.5e-18 V, where max(0, -s / 30 mV) is exactly 0, and the standby deck converges without ``rshunt``.
     - The standby run logs (last point 3.46945e-18 V).
     - closed
   * - U6
     - The state counts cannot catch what they are meant to: the start count was taken while the holders were stronger than the cells, and the end count asked only which bit a cell held, so a cell left near its metastable point passed.
     - low
     - The sweeps take their set count at 20 us, once the holders are off, and the kept count at the end asks every cell and latch to hold its own bit at least 0.9 of its supply apart (half on a raised word line). No planted case of a cell pulled to its metastable point was added.
     - ``tests/test_tiledecks.py::test_sweep_counts_are_taken_once_the_holders_are_off`` and ``test_flipped_count_covers_every_cell_once_against_its_bit``.
     - closed
   * - T6
     - On some extractions the tile's slow transients stopped on a time step too small at one decoder node (xdec_row4_n, a piece of the row 4 NAND output behind 17 ohm and less than 1 fF): in CI at 5b30d3c the butterfly at ss 125 C and two of its samples, and in CI at a6a14d1 the write at ff -40 C at 796 us. Because Magic numbers the pieces afresh on each run, a run that failed once could pass the next time. On the reduced netlist, which is the same from every extraction, the failures repeat exactly, and they turned out to lie in the sweep and not in the piece (``signoff run`` on working trees over 59dfca3): with 20 us steps the read sweep at ss -40 C stopped at 65 us and r7c14 of mismatch sample 8 came out between its states, and with 5 us steps every corner ran clean but 20 of the 40 samples at tt were void, most of them stopping at 6.4 us while the holders let go. The node that ngspice names is the first of the netlist, and KLU reported singular matrices at PSP noise nodes and supply-mesh pieces just before.
     - high
     - The tile is signed off on the reduced netlist, which joins the 17 ohm piece into its net. The sweeps take 5 us (5 mV) steps. In the butterfly decks the swept source has a corner every microsecond of the first 20 us, so no step crosses the holders' release in one Newton solve. With these breakpoints the read sweeps of six samples that had been void ran clean (runs outside CI on the sample decks of a ``signoff run`` on a working tree over 59dfca3 with 5 us steps), and all 40 samples and the five corners ran clean in CI at 6a0018f. The write deck keeps plain 5 us steps, because with the breakpoints its run at ss 125 C stopped on a time step too small at 760 us, where the cell flips, and without them it converged at every corner. No setting was found that is shown to converge for every deck. A change of netlist or deck can move a stop to another run, so every new stop is recorded here with its corner and kept in signoff/pending until it runs clean.
     - The three-extraction run of the reduction report (section Three extractions): the three reduced netlists are byte-identical, so a sign-off run on one stands for all three. The sign-off runs named in the tile note. ``tests/test_tiledecks.py::test_swept_source_breaks_every_microsecond_while_the_holders_let_go`` and ``test_write_sweep_has_no_breakpoints_in_its_release``.
     - open: the stops are avoided by the step settings, and their cause is not shown
   * - T7
     - The tile drew its bitcell from the committed sizes file and not from the cell model it was given, so a copy with the access_widened fault built a widened bitcell and schematic but a tile layout with the old cell, and LVS of sram6t_16x16 failed in the fault's copy.
     - medium
     - The tile draws the bitcell from the sizes of its own cell model (0627586).
     - ``tests/test_fault_build.py::test_faulted_cell_reaches_the_reduced_netlist``.
     - closed
   * - T8
     - The envelope check failed the build of a faulted copy: with the access_widened fault the reduction put 3.21 % of xdec_ph3 to ground, past the compared envelope of 3.1 %, so ``make fault-build`` left no reduced netlist and the faulted tile could not be simulated.
     - high
     - The reduction grounds a net's small couplings smallest first while the net's grounded share stays within the envelope and keeps the rest as couplings, and it removes no piece above the envelope's time constant. The committed tile reduces to a netlist byte-identical to the one before the change (compared with cmp).
     - ``tests/test_reduce.py``: ``test_grounding_stops_at_the_envelope_smallest_first`` (both orders), ``test_grounding_just_inside_and_just_past_the_envelope``, ``test_no_piece_above_the_envelope_time_constant_is_removed``; ``tests/test_fault_build.py``.
     - closed
   * - T9
     - Once the tile's extraction moved into ``make build``, only the tile was extracted there, and the periphery decks include every cell's extracted netlist by path. On a fresh build directory 19 periphery rows of the sign-off stopped on a missing include.
     - high
     - ``make build`` extracts every cell with ``signoff extract`` before the reduction.
     - The periphery rows of the sign-off on a clean clone (README, sign-off time).
     - closed
   * - N1
     - About 17 transient runs of the tile in the sign-off (March, pulldown_open and the screen) at 7 CPU s per simulated ns would take over two hours on two cores before any other check.
     - high
     - The CI budget is stated for two cores as well as for eight, and the tile's benches run on the reduced netlist, which costs 0.15 to 0.17 of the full netlist's CPU time per simulated ns (5.65 to 6.70 s against 38.3 to 40.5 s, cost report at 7aa38f4). The March's short form will be sized from these times.
     - The README's two CI times, each with its commit; the cost report.
     - open (March)
   * - N2
     - Grounding the bl7 to bl8 coupling (4.61 fF of bl7's 10.87 fF) raises the bit line load, because with a solid word both lines fall together and the coupling carries almost no charge.
     - high
     - A coupling is grounded only below 0.3 % of the smaller net's total, so bl7 to bl8 (42 %) stays a coupling. At 1 % the grounded share of PRE_N reached 16.5 % and the read pin-current peaks fell by 4.3 %, which is why the threshold is 0.3 %.
     - The reduction report runs a variant that grounds every coupling below half of the smaller net, bl7 to bl8 among them, against the full netlist, and ``make reduction`` fails unless that variant falls outside the tolerances (section Bit line coupling grounded). ``tests/test_reduction.py``.
     - closed
   * - N3
     - A fault patched into a copy of the project leaves the copy's reduced netlist clean unless the fault's build draws, extracts and reduces again.
     - high
     - Every fault that patches the tile's layout or schematic builds with ``make fault-build``, which removes the extracted and reduced tile, builds, extracts and reduces again. pulldown_open uses the same build, and its screen half will when it is written.
     - ``tests/test_fault_build.py`` (the access_widened copy's reduced netlist carries the widened access devices; a layout that no longer matches leaves no netlist). bitline_wordline_short is caught on ``lvs:sram6t_16x16`` in the sign-off. ``test_opened_pulldown_reaches_the_reduced_netlist``: the pulldown_open copy's reduced netlist carries r0c7's PDL source on a node of its own, and the other 511 pull-down sources on VSS.
     - closed for the faults written
   * - N4
     - Greedy node removal depends on element order, and a schematic-named node merged away breaks the .ic lines and the cell counts.
     - medium
     - Signal nets below 5 ps are joined whole and the rest are reduced in a fixed order (net name, then the piece's coordinates). Every schematic-named node is kept, and two named nodes in one piece stop the reduction.
     - ``tests/test_reduce.py``: two element orders of one chain, the named node kept, two committed extractions of one small cell (tests/fixtures/extracted) reducing to one netlist. The reduction report's three extractions of the tile reduce to byte-identical netlists.
     - closed
   * - N5
     - Tolerances checked once at tt would not show a redraw pushing the reduction past them, and tt has neither the fastest edges nor the smallest split.
     - medium
     - ``make reduction`` runs the comparison at tt, ff -40 C and ss 125 C and commits the envelope it covered (largest grounded share 0.0309 on xdec_ph3, largest removed time constant 4929 fs on SAE). The reduction prints both on every build, stops within them (finding T8), and fails the build when either lies outside.
     - The reduction report at d674657: 29 of its 30 figures lie within tolerance. The write margin at ff -40 C differs by +2.66 mV, where the margin's own resolution is the 5 mV step, and the interpolated crossings differ by 1.49 mV. The same write deck at 1 mV steps (``make reduction-write``, run at e2f0626 under ``taskset -c 3-7``) puts the two netlists 0.88 to 1.09 mV apart at the three corners, within 2 mV (reduction report, section Write margin at 1 mV steps). ``tests/test_reduce.py::test_envelope_limits``, ``test_netlist_outside_the_envelope_fails_the_build`` and ``tests/test_reduction_write.py``.
     - closed
   * - N6
     - A March with solid words never reads with bl8 falling beside a bl7 that must stay high.
     - medium
     - The March writes 0101... for 0 and its complement for 1. ``make march`` runs the full form with the alternating and the solid background.
     - ``tests/test_march.py::test_alternating_background`` and ``test_solid_background``. The March report gives both backgrounds at every corner: the alternating one gives the smaller split at each.
     - closed
   * - M1
     - With 0.7 ns from WLEN to SAE at a 2.5 ns cycle, every read of the short March passed, but row 0 gave 25 to 60 mV of split at ss -40 C, under the sense amplifier's required split, because its word line had only just risen.
     - high
     - SAE follows WLEN by 0.8 ns, which gives at least 128 mV at both slow corners. The sign-off holds the smallest split of every read and column to at least 97 mV at every corner (row march_split_at_sae).
     - Cycle study in the tile note, section Cycle (short form at ss -40 C and ss 125 C, both timings). ``tests/test_march.py::test_split_is_taken_at_sae_with_the_expected_sign``.
     - closed
   * - M2
     - A read's recorded peak is not its own current. The window opens as the precharge restores the bit lines that the operation before pulled down, and the coupling of the bit lines pushes a 276 to 322 uA pulse out of the VDD_CELL pin 75 to 85 ps into it (tt, 2.5 ns cycle). A fault that changes only a read's current moves that record only past the pulse, and an iDDT detection on a read may belong to the operation before.
     - medium
     - None yet. The screen's records must split each window at PRE_N's rise, or take the read's peak after it, before the fault campaign relies on read records.
     - Tile note, section Dynamic-current screen, from the tt records of the cycle study.
     - open (screen)
   * - M3
     - At a 2.5 ns cycle the last 1 ns of an operation still holds the fall of SAE and PRE_N's fall, so the quiescent mean of a read at ss 125 C and ss -40 C is 16 to 30 uA, a third to a half of the 50 uA IDDQ threshold.
     - medium
     - None yet. The screen issue must take the quiescent mean where the tile is quiet, or state the margin that remains.
     - Records of the cycle study at both slow corners.
     - open (screen)
   * - M4
     - Records keep six significant digits, so a peak move within about 5e-6 of the 20 % threshold is decided by rounding.
     - low
     - None. The threshold is a screening rule, not a limit of the specification.
     - ``skysizer/benches/march_records.py``, write_csv.
     - open
   * - M5
     - With PDL of r0c7 opened, the short March at ss 125 C reads every word right: the opened cell's bit line pair leans 4.3 mV toward the expected bit when SAE fires, and the cell flips later. march_errors then catches the fault only at the faster corners.
     - medium
     - The fault names march_errors, which it fails at tt (2 reads) and ff 125 C (3 reads). At ss 125 C it fails march_end_state (1 cell) and march_split_at_sae (4.3 mV).
     - ``signoff sim`` on the patched copy at tt, ff 125 C and ss 125 C (tree of 20221b9). The sign-off's faults check in CI.
     - closed
   * - M6
     - The narrowest bitcell that the drawing held clean was 2.64 um, 40 nm under the committed 2.68 um, and the pitch-matching issue asks for a variant at least 50 nm narrower. At 2.62 um (PD, PG and PU 0.30 um) the Q strap, drawn straight over its contacts, lay 160 nm from the cross-coupling Metal1 of QB, against 180 nm of M1.b, so the plan widened the cell by 20 nm.
     - medium
     - A storage-node strap that would break M1.b against the cross-coupling is drawn flush with the outer ends of its contact pads, 50 nm further out, and the cell widens only for what is still short. The narrow variant draws at 2.62 um, 60 nm under the committed cell. The committed and the wide cell keep their straight straps.
     - Variants report (``make variants`` at 29e3d67 under ``taskset -c 2,3``, 89 s): drc and lvs pass on every cell of both variants. ``python3 tests/compare_builds.py --run`` of 6771704 against de4d406 under ``taskset -c 2,3``: 41 files, 7 GDS by XOR and 12 commands the same, and ``make size`` run again on that tree chose the committed sizes (report Committed tile against the pitch-following periphery). ``tests/test_layout.py``: ``test_storage_node_metal_keeps_its_space``, ``test_narrow_cell_moves_its_straps_out_before_it_widens``, ``test_committed_strap_runs_straight_over_its_contacts``, ``test_narrow_cell_is_the_pitch_step_under_the_committed_one``. ``tests/test_variants.py``: ``test_one_variant_is_wider_by_the_step_and_one_narrower``, ``test_narrow_frames_follow_the_narrow_cell``, ``test_array_of_the_tile_steps_by_the_variant_frames``.
     - closed
   * - I1
     - A fault in one cell moves the tile's pin-current peaks by about a sixteenth, because every operation of the March writes or reads a whole 16-bit row. With the fixed list of the iddt bench at tt (one fault of each class on row 0) no peak moved by more than 14.8 % and no quiescent current rose by more than 30.2 uA, so the dynamic-current screen detected none of the five faults, where the reference paper reports 98.2 % on one cell with its bit lines. Four of the five read a wrong word.
     - high
     - None within this issue. The threshold of 20 % and the March of the brief stay. The fault campaign must measure the screen with operations in which the faulted cell carries a larger share of the current, for example words that differ from the stored word in one bit, so that a write flips one cell, and state the coverage of the brief's March beside it.
     - ``signoff sim signoff/sram6t.toml iddt --corner tt`` with the code of 41c7ee9 (tile note, section iDDT bench): coverage_pct 0, voltage_detected 4. ``make screen-check`` on the pulldown_open copy: not flagged.
     - open (campaign)
   * - I2
     - The first layout screen kept its reference netlist in build/screen, the folder that it empties before its runs, so the check deleted its own reference and stopped.
     - medium
     - The reference lies in build/reference, and the check refuses a reference or netlist inside its run folder.
     - ``tests/test_iddt.py::test_layout_screen_refuses_a_reference_inside_its_run_folder``, d855984.
     - closed
   * - W1
     - The March's whole-word backgrounds pass a Verilog model that ignores the address. Both rows of the short form then land on one row, and every read finds there the word that the operations before it left.
     - high
     - ``make verilog-check`` replays the address pattern beside the March and compares its reads with the words written, which its transistor-level run at tt read back with address_errors = 0.
     - ``tests/test_verilog.py::test_model_that_ignores_the_address_fails`` (March 0, address pattern 15 wrong reads); the sign-off's fault verilog_ignores_address.
     - closed
   * - W2
     - An xschem subcircuit symbol with no schematic behind it makes xschem write an empty ``.subckt sram6t_16x16`` into every netlist that places it, beside the committed netlist that the user includes.
     - medium
     - The symbol is a primitive, so xschem writes only the instance line.
     - ``tests/test_views.py::test_xschem_netlists_an_instance_in_the_port_order_of_the_committed_netlist``, 55ad1ea.
     - closed
   * - W3
     - The pulldown_open patch carries context lines of skysizer/views/tile.py. Writing the symbol and the model from there made the patch fail to apply, so the sign-off's faults pulldown_open and pulldown_open_screen would have stopped before their checks.
     - medium
     - The build command writes the symbol and the model, and skysizer/views/tile.py is unchanged.
     - ``tests/test_fault_build.py`` (three tests, the patch applied to a copy of the committed files) at 3c3b14a; ``patch -p1 --dry-run`` of every patch in tests/faults at 55ad1ea.
     - closed
   * - W4
     - The Verilog model has no delays and no timing checks. A design that changes A or D while WLEN is high, or raises SAE before the bit lines have split, gets the model's zero-time answer, where the tile would write a second row or read a small split.
     - medium
     - The datasheet gives the March's 2.5 ns cycle and its edges as the tile's only access timing, and says that setup and hold times of A and D are not characterised. The model itself still answers in zero time and checks no timing.
     - The datasheet, sections Operating cycle and Not in this datasheet.
     - open (the model has no timing checks)
   * - W5
     - The March's reference reads come from one transistor-level run at tt, the cycle study's, kept as a test fixture. A change of the tile that keeps the March's operations and cycle but alters a read would not reach the Verilog check until that run is repeated.
     - low
     - The check refuses a records file whose operations, order or windows differ from the present short form and cycle. The sign-off's march_errors row judges the reads of every build at every corner against the expected words, which the fixture's reads equal.
     - ``tests/test_verilog.py::test_records_that_do_not_fit_the_present_march_fail`` and ``test_fixture_is_the_present_short_march_and_read_every_word_right``.
     - closed
   * - W6
     - The model wrote with PRE_N low and followed D changed mid-write, where the tile keeps its word or stores a mix.
     - low
     - Such writes, and address or PRE_N changes mid-write, leave the rows unknown.
     - ``tests/test_verilog.py``, rules testbench.
     - closed
   * - D1
     - The rows write_flips_0 and write_flips_1 judge the cell 1.9 ns after WE rises, while the 2.5 ns cycle holds WE high for 1.3 ns, so they do not judge a write at the cycle.
     - low
     - None to the rows, which are the project's own periphery targets. The datasheet says so, and the writes at the cycle are judged by the March.
     - The sign-off rows march_errors and march_end_state, both 0 at all five corners in the CI run at 6771704.
     - closed
   * - D2
     - A sign-off folder does not record the commit at which it was run, so ``python3 -m skysizer.datasheet`` takes the commit as an argument and cannot confirm it.
     - low
     - The command checks what it can against the tree: the run's March sources must equal those of the committed deck, and the plotted butterfly curves and the 40 samples must give the run's read SNM figures. The commit named stays the user's word.
     - ``tests/test_datasheet.py`` (a changed SAE edge, a curve or sample figure that differs from the run's, missing or cut files).
     - open
   * - D3
     - The decoder's delay from WLEN to the far end of the word line takes 0.646 ns of the 0.8 ns from WLEN to SAE at ss 125 C (CI run at 6771704), and no row judges it. decoder_timing prints it as wlen_to_wl_ns.
     - low
     - None to the rows. The interval is held by the split that it leaves at SAE, which the row march_split_at_sae judges on every read of the short March.
     - march_split_at_sae, 128.36 mV at ss 125 C against at least 97 mV, in the CI run at 6771704.
     - closed
   * - D4
     - The datasheet's tables of the specification and of the timing are written from the run and tested against it, but its other figures (area, the standby split, the decoder's delay, mismatch and retention) are copied by hand from the runs that it names.
     - low
     - None yet. Each such figure names its run.
     - None.
     - open
   * - D5
     - The datasheet stated read SNM, timing and reads without their conditions: sagging precharge, periphery lines lighter than the tile's, no Q load or SAE edge.
     - medium
     - Each figure states its condition; precharge and word line off come from the tile.
     - ``tests/test_datasheet.py``.
     - closed
   * - X1
     - With VDD_CELL at 1.08 V under a 1.2 V word line and bit lines the bitcell reads 82.41 mV at ff 125 C and 70.40 mV at fs 125 C, against at least 120 mV.
     - high
     - None in this study, by decision. The table model finds no cell of one gate length that clears both this case and the write margin with VDD at 1.08 V by the 10 mV guard band; the nearest (L 0.18, PD 0.60, PG 0.20 um) gives 125.8 and 207.0 mV and grows the cell to 9.46 um2, which moves the pitch (crossings report, section Analysis of the misses).
     - ``make crossings`` at the commit named in the crossings report; the split supply against the table model in the same report; ``tests/test_crossings.py``.
     - open, pending row skysizer:crossings:study:split_supply
   * - X2
     - The rows write_flips_0 and write_flips_1 ask for 1.08 V between the written cell's nodes, which no cell on a 1.08 V supply can give; the cells write and settle at 99.5 to 99.9 % of VDD_CELL.
     - low
     - None. The row is a limit and stays; its twelve cases are listed.
     - ``make crossings``, crossings report.
     - open, listed
   * - X3
     - The write driver's pull of BL takes 0.5087 ns at ss -40 C and 1.08 V and 0.5118 ns at fs 125 C with VDD at 1.08 V, against at most 0.5 ns.
     - medium
     - None yet. About 0.40 um stack devices in place of 0.36 um, by ``make periphery-size`` with the target held at 1.08 V.
     - ``make crossings``, crossings report.
     - open, listed
   * - X4
     - The far-end word line rise takes 0.2089 ns at ss -40 C and 1.08 V (0.2095 ns with VDD_CELL at 1.2 V) and 0.2049 ns at fs 125 C with VDD at 1.08 V, against at most 0.2 ns.
     - medium
     - None yet. About 1.95 um for the driver PMOS in place of 1.74 um.
     - ``make crossings``, crossings report.
     - open, listed
   * - X5
     - At ss -40 C with VDD at 1.08 V the sense amplifier's latch stalls with S and SB near 0.5 V, the read of 0 never resolves and the bench gives no figure. The NMOS and PMOS thresholds there add up to 1.03 V. The short March reads 10 of its 12 words wrong there, with VDD_CELL at 1.08 V and at 1.2 V.
     - high
     - None yet. A latch whose regeneration does not need both thresholds below the supply, a change of the drawn sense amplifier.
     - ``make crossings``, crossings report, and a probe of the run's deck.
     - open, listed
   * - X6
     - The sense amplifier resolves in 0.5025 to 0.5227 ns at three other crossings with VDD or VDD_CELL at 1.08 V, against at most 0.5 ns; at 1.2 V ss 125 C already takes 0.4915 ns.
     - medium
     - None yet. The latch change of X5, or a larger split at SAE.
     - ``make crossings``, crossings report.
     - open, listed
   * - X7
     - The decks fed VDD_CELL and VDD from one parameter, so no bench could run a split supply, and a swapped supply would have passed unseen.
     - medium
     - Every deck feeds VDD_CELL from the parameter vdd_cell, which follows vdd unless a corner sets it, and the cell states, gaps and butterfly sweeps follow VDD_CELL. The periphery decks and the bitcell's write deck printed the same figures at tt before and after (6771704 against 42f62d4, every figure equal). The split supply is compared with the table model in ``make crossings``, where a supply swapped in the decks or the model moves read SNM by over 100 mV and fails the 5 mV agreement.
     - ``tests/test_tiledecks.py::test_every_cell_supply_follows_vdd_cell_which_defaults_to_vdd``, ``tests/test_crossings.py``, crossings report, section Split supply against the table model.
     - closed
   * - X8
     - With VDD at 1.08 V and VDD_CELL at 1.2 V the column write fails at ff 125 C, sf -40 C and ss -40 C: BL stops at 0.18 to 0.25 V and the selected cell keeps its state, so the bench gives no figure. The short March on the tile writes every word there, because its decoder raises the word line after WE, by its own delay; the column bench with its word line moved 0.3 ns after WE writes too. The write with VDD below VDD_CELL therefore rests on WE leading the word line, which no row holds.
     - high
     - None yet. A stronger write path, sized against the cell's pull-up at VDD_CELL with the driver's gates at VDD, or a write assist, or a row that holds WE ahead of the word line in the tile. The column bench keeps WE and the word line together, the harsher case.
     - ``make crossings``, crossings report, and a probe of the run's deck.
     - open, listed
   * - X9
     - The March deck takes the split and the Q word at 0.6 V, half of 1.2 V, whatever the corner's supply, so at 1.08 V SAE's crossing is taken late and the split reads a little high.
     - low
     - None. The crossings report gives the March figures at 1.08 V as the deck measures them.
     - ``skysizer/benches/march.py``, measures.
     - open, stated
   * - X10
     - Once every deck followed vdd_cell, the standby_state_deleted patch no longer applied to the deck generator, so the faults check stopped with an error on it. No unit test applied the fault patches, and the clean-clone CI run at 9059df8 (8 cores, 49.8 min) ended SIGNOFF FAIL on that item alone.
     - high
     - The patch was made again against the present generator, and a unit test applies every patch of the configuration to the tree with ``patch --dry-run``.
     - ``tests/test_fault_patches.py``, a2562ee, with a stale patch that must fail.
     - closed

   * - F1
     - Slow corners: reads after another word returned the old word; a latch node at 0 V pulled its bit line down when PRE_N rose.
     - high
     - PRE_N pull-ups on S and SB; decoder sized for its lines.
     - Address pattern rows at every corner.
     - closed
   * - F2
     - The predecoder H's NAND3 stays at 0.30/0.30 um while the 1.89 um inverter behind it loads it about 3.5 times more than before, so the word line's fall is slower than the inverter alone would give. On the reviewer's schematic the word line reached 10 % 0.548 to 0.581 ns after WLEN at ss 125 C, against 0.55 ns.
     - medium
     - None. A wider NAND3 narrows the inverter, because both share the width of a row slice. On the extracted tile the word line reaches 10 % 0.528 ns after WLEN at ss 125 C.
     - Row tile_word_line_off at every corner.
     - open, stated
   * - F3
     - SAE high while PRE_N is low is a DC path: the resolved latch's low node draws from its pull-up through the tail, 111 uA a column at ff -40 C on the reviewer's schematic. The cycle never overlaps the two, but no bench or model holds the order.
     - low
     - The periphery note and the datasheet state that SAE must be low whenever PRE_N is low.
     - None.
     - open, stated
   * - F4
     - The isolation and latch PMOS are sized to half of a pair device's current at tt; at ss 125 C and ff 125 C the share is 0.55 and 0.60 on the reviewer's schematic.
     - low
     - The sizing note and the size function say that the share is taken at tt. The reviewer found no effect of the wider latch PMOS on offset, hold or resolution.
     - Rows sense_resolve_time, sense_reads and sense_holds at every corner.
     - closed
   * - F5
     - The resolution row fires SAE at a 30 mV split on the bit lines, 1.7 sigma of the latch's offset, and S lags BL through the isolation device by about a third.
     - low
     - None. The split rows of the March and the address pattern hold the offset budget at SAE.
     - Rows march_split_at_sae and tile_split_at_sae (at least 97 mV).
     - open, stated
   * - F6
     - On the tile the word line rises in 0.205 ns at ss 125 C, against the 0.2 ns target that the periphery's row holds on 16 extracted cells (0.148 ns).
     - low
     - None. The target is the driver's sizing target; a wider driver widens the decoder column. The figure is printed by the address bench and given in the datasheet.
     - Address bench, wl_rise_ns.
     - open, stated
   * - F7
     - On the tile the written bit line reaches 10 % of VDD 0.529 and 0.562 ns after WE at ss 125 C and ff 125 C, against 0.393 ns at ff 125 C before this change and the 0.5 ns target that the periphery's rows hold on one column. Undoing the latch node pull-ups, the isolation width or the latch PMOS width in the reduced netlist each left it within 3 ps at ff 125 C, so it follows the earlier word line, whose selected cell fights the pull for longer.
     - low
     - None. WE is high for 1.3 ns, and every write of the address pattern and the March is read back right at every corner.
     - Address bench, write_pull_ns; rows address_errors and march_errors.
     - open, stated

   * - F8
     - On a patched schematic with wrong reads, timing measures of the address pattern find no crossing and ngspice reports errors, so ``make address-check`` stopped with an error instead of reporting the wrong reads, and the faults check failed on all three addressing faults (``make signoff`` at 34af0bc).
     - high
     - The project's own run tolerates errors of the timing measures alone and still requires the reads and the set count.
     - ``tests/test_address.py`` (timing errors pass, any other error or a missing read fails); the faults check.
     - closed

The rules behind C1 to C3 are written out in the tile requirements note. None
of the three was simulated here, because the tile, the sense amplifier and the
iDDT bench do not exist yet.
