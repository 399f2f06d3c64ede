Requirements on parts not built yet
===================================

The tile, its periphery and the dynamic-current screen are built after the
bitcell. The rules below were found by a second reading of the architecture
and must hold when those parts are built. Each has a row in signoff/pending
until it does.

Addressing test
---------------

The March pattern cannot find a decoder that ignores its address. With every
word line tied to row 0, every read of the March returns the value that the
element before it wrote, so all 192 operations pass. A decoder that raises
several rows at once passes in the same way, and so do swapped data columns,
because every bit of a word is written alike.

The tile therefore has a second transistor-level run: the one-hot word
``1 << A`` is written to each of the 16 addresses, then all 16 words are read
back and the wrong bits are counted. The run is made on the schematic tile in
CI and on the extracted tile at every corner outside CI. Its row is
``skysizer:tile:row_decoder:address_pattern``.

Sense amplifier offset
----------------------

SAE may only be asserted once the bit line split exceeds the sense
amplifier's input offset with a stated margin. The offset of the extracted
sense amplifier is measured over fixed-seed mismatch samples at every corner.
The minimum WLEN to SAE interval of the datasheet is then set so that the
split from the weakest cell at the slow corner exceeds that offset by the
stated multiple of its sigma, and the March uses that interval. A matched
latch resolves a split of a few millivolts, so a March on matched devices
alone does not show this failure. Its row is
``skysizer:tile:sense_amplifier:offset``.

Run time of the iDDT bench
--------------------------

One short March on the extracted tile takes 20 to 24 minutes of one core
(two addresses, 24 operations of 5 ns, at 9.8 to 11.8 s of CPU per simulated
ns). A single deck that runs the fault-free reference and one fault of each
of the four classes in series therefore takes 98 to 118 minutes, above the
45 minutes that the sign-off may use in CI. The reference and each faulted
copy are run as separate processes, one core each, or on a tile trimmed to the
visited rows with equivalent loads on the others, and every sign-off bench
states a wall-time budget measured on this machine. Its row is
``skysizer:stretch:iddt_coverage:ci_time``.
