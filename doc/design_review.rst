Design review
=============

The architecture was reviewed before design work by reviewers who saw only the
requirements and the architecture (findings R1 to R10), and read a second time later
(cases C1 to C3). Each row gives the failing case, its severity, the fix and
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
     - Every bench sets both storage nodes of every cell. The write bench starts from ``.nodeset`` Q high and voids the run through a failed measure when Q - QB at the start is below half the supply, because 0.9 VDD_CELL cannot serve with the word line high (see the bitcell notes).
     - ``tests/test_snm.py::test_write_bench_void_without_start_state`` and ``test_write_bench_void_when_q_starts_low``. The butterfly bench forces one node through 1 mohm and needs no state. Standby, March and the 0.9 VDD_CELL count belong to the tile part.
     - closed for the bitcell, open for the tile
   * - R2
     - The bond wire and bypass ring near 6 GHz, so bond-wire peaks move by over 100 % for a 2 % change of the bypass.
     - high
     - The screen judges the current into the VDD_CELL pin behind the bypass. Quiescent current is the mean over the last 1 ns of each operation.
     - The fault-free short March with bypass and bond wire at plus and minus 20 %, in the March and screen parts.
     - open (March)
   * - R3
     - Tables at VSB = 0 make the write margin 13 to 18 % optimistic.
     - high
     - The NMOS tables carry a VSB axis from 0 to 1.2 V.
     - Table against ngspice within 10 % at tt and ss -40 C, with a case that ignores VSB, in the sizing part.
     - open (sizing)
   * - R4
     - A bitcell without ties breaks LU.a and LU.b alone, and shared shapes make the judged area larger than the pitch.
     - high
     - The cell carries a substrate tie on its bottom edge and an N-well tie on its top edge, drawn whole and symmetric about the edge. The area model returns the bounding box, 8.04 um2 against a pitch of 6.48 um2.
     - ``signoff run`` drc of sram6t_cell and sram6t_array2x2 (no violation). ``tests/test_layout.py``: ``test_every_cell_carries_both_ties``, ``test_ties_are_symmetric_about_their_edges`` and ``test_area_model_holds_the_drawn_bounding_box`` (four sizes, within one grid step).
     - closed
   * - R5
     - The planned sign-off is about 15 CPU-hours against a 60-minute CI.
     - high
     - Short forms are fixed from a measured cost of the extracted tile.
     - On commit ea7afb1, ``CI=true bash .ci/run`` took 33 s on 8 cores (unit tests and sign-off), and ``taskset -c 0,1 make signoff`` 59 s on 2 cores. The tile's cost is measured in the tile part.
     - open (tile)
   * - R6
     - Full March, fault campaign and false-alarm study run to thousands of core-hours.
     - high
     - Long targets print their run count times the measured cost and refuse to start above a stated budget.
     - ``make screen`` refuses above its budget, in the screen part.
     - open (screen)
   * - R7
     - Widening PG just past PD leaves read SNM above 140 mV, so the fault catches nothing.
     - medium
     - access_widened sets PGL and PGR to 0.555 um, where the read SNM is 90.0 mV at ff 125 C, the binding corner at every width from 0.20 to 0.80 um. The patched cell stays clean in DRC and LVS.
     - ``signoff run`` faults: access_widened caught on spec:cell_read_snm at 90.01 mV, ff_125. ``tests/test_access_widened.py`` simulates the read SNM at the patched width. The table model's figure at that width follows with the sizing part.
     - closed
   * - R8
     - Committed golden peaks shift 39 % with the time step and 9 % with extraction.
     - medium
     - Goldens are made in the same job as the faulted runs, keyed by element, address and operation.
     - An unfaulted copy gives no detection at any corner, in the screen part.
     - open (screen)
   * - R9
     - An open on a row that the short March never visits is not caught.
     - medium
     - pulldown_open opens a named cell on a visited row, and the screen half has its own command.
     - ``signoff run`` shows both pulldown_open entries caught, in the March part.
     - open (March)
   * - R10
     - Tables of four quantities overflow a 1 MB cap.
     - low
     - Drain current only, compressed float32, with a 4 MB cap.
     - Size and agreement test of the tables, in the sizing part.
     - open (sizing)
   * - C1
     - A decoder that ignores A, or raises several rows, passes the March with zero errors, and swapped data columns pass too.
     - high
     - The tile adds a run that writes 1 << A to each address and reads all 16 words back, on the schematic in CI and extracted at every corner.
     - ``skysizer:tile:row_decoder:address_pattern`` in signoff/pending until the tile lands.
     - open (tile)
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

The rules behind C1 to C3 are written out in the tile requirements note. None
of the three was simulated here, because the tile, the sense amplifier and the
iDDT bench do not exist yet.
