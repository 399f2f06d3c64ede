Own rule checks
===============

Two rules of the kit are measured by the project's own KLayout Python scripts
as well as by the kit's DRC deck, on every layout that ``make build`` writes:
the latch-up rule LU.b and the wide-metal spacing rules of Metal1 to Metal5 and
TopMetal2. Rule names and values are those of the kit's KLayout DRC rule table
(libs.tech/klayout/tech/drc/docs/main_rules.md, sections 5.16, 5.17, 5.25 and
7.2) and of its rule values, rule_decks/sg13g2_tech_default.json. The kit
installed under $PDK_ROOT holds no separate layout rules document, so these two
files are the reference. The figures of the customer's request agree with them.

Rules
-----

=========  ==========  ============  ===============  ==========
rule       layer       line wider    parallel run     min. space
                       than (um)     above (um)       (um)
=========  ==========  ============  ===============  ==========
M1.e       Metal1      0.3           1.0              0.22
M1.f       Metal1      10.0          10.0             0.6
Mn.e       Metal2-5    0.39          1.0              0.24
Mn.f       Metal2-5    10.0          10.0             0.6
TM2.bR     TopMetal2   5.0           50.0             5.0
=========  ==========  ============  ===============  ==========

LU.b limits the distance from any part of an N+ Activ area in the PWell to a
pSD-PWell tie to 20 um.

Use
---

``make rules`` builds and then runs ``make rules-check``, which runs both
scripts on the seven cells of the library (sram6t_cell, sram6t_array2x2,
sram6t_precharge, sram6t_write_driver, sram6t_sense_amp, sram6t_row_decoder and
sram6t_16x16). ``make test`` runs ``make rules`` after the unit tests and the
sign-off, so a violation fails CI. Each script also runs alone::

    python3 -m rules.latchup_lub build/gds/sram6t_16x16.gds
    python3 -m rules.wide_metal_spacing build/gds/*.gds

Each violation is printed on a line that starts with the rule's name and
``violation``, with the cell, the location in um and the distance or space
found. A summary line follows for each layout, and the last line gives the
count of violations and of layouts that could not be measured. The exit code is
1 on any violation, on a missing or unreadable GDS, and on a layout that gives
the rule nothing to measure: no Activ for LU.b, or none of the six metal
layers for the spacing rules. A layout whose Activ is all p+ or inside NWell
(sram6t_precharge) has no N+ area to tie, and passes LU.b with a line that says
so. A metal layer without a wide line passes with a line that says so.

LU.b
----

The layers are derived as the kit's deck derives them. The PWell is everything
outside NWell and PWell:block. N+ Activ is Activ outside pSD and nSD:block, in
the PWell. A substrate tie is Activ inside pSD in the PWell that touches a
Cont. Each merged N+ area is sampled on a 0.02 um grid over each of its convex
pieces and along its outline, and the distance of every sample to the nearest
tie edge is taken. The largest of these is the area's distance. Every point of
the area lies within 0.02 um of a sample, so the distance found is short of the
true one by at most 0.02 um, well inside the 0.1 um margins of the tests.

The script is stricter than the kit's deck in two ways. The deck grows the ties
by 20 um in 0.5 um octagonal steps and flags only N+ areas that do not touch
the grown ties, so an N+ strip that starts near a tie and reaches 20.1 um from
it passes the deck and fails the script. The deck also counts pSD Activ without
a contact as a tie. Neither matters for the built layouts, whose largest
distance is under 10 um. The Digisub gap of the deck's PWell is not modelled,
because no layout of the project draws Digisub.

Wide-metal spacing
------------------

The wide part of each metal layer is found as the kit's deck finds it, by
shrinking and growing the layer by half the width threshold, so a line exactly
at the threshold is not wide. A two-layer separation check of the whole layer
against its wide part, with Euclidian metrics and a projection of more than the
run threshold (1 nm above it, as in the deck), finds every space beside a wide
line up to four times the rule. Spaces below the rule are violations, and the
smallest space against its rule is reported for each layer. TopMetal2 inside
IND is left out of TM2.bR, as in the deck. The deck checks TM2.bR, a
recommended rule, only when recommended rules are on, which the sign-off's DRC
run sets. The project draws Metal1 to Metal3 only, so the checks of Metal4,
Metal5 and TopMetal2 are exercised by the tests alone.

Results
-------

``make rules`` at commit 30c599a, run under ``taskset -c 2`` with
PDK=ihp-sg13g2, gave no violation on any layout. Locations are in um in the
cell's own coordinates.

===================  ========  =====  =====================  ==============================
layout               N+ areas  ties   largest LU.b distance  smallest wide-metal space
===================  ========  =====  =====================  ==============================
sram6t_cell          1         1      1.207 um               no wide line
sram6t_array2x2      4         4      1.207 um               no wide line
sram6t_precharge     0         0      no N+ area             no wide line
sram6t_write_driver  2         1      2.467 um               no wide line
sram6t_sense_amp     8         2      9.965 um               no wide line
sram6t_row_decoder   80        12     6.587 um               no wide line
sram6t_16x16         496       204    9.965 um               0.705 um, M3.e 0.24 um
===================  ========  =====  =====================  ==============================

The tile's largest LU.b distance lies at (9.725, -15.875), and its smallest
wide-metal space is on Metal3 at (42.952, -3.043). No Metal1 line is wider
than 0.3 um and no Metal2 line wider than 0.39 um in any layout.

Agreement with the kit's deck
-----------------------------

``python3 tests/cases/rules/layouts.py /tmp/rules_planted`` writes two planted
layouts: an N+ island from 24 to 25 um beside a contacted tie
(planted_lub.gds), and a 0.5 um Metal2 line with a 0.2 um line 0.23 um beside
it over 2 um (planted_metal2.gds). The kit's deck was run on each as the
sign-off runs it, under ``taskset -c 2`` at commit 30c599a::

    klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc \
        -rd input=/tmp/rules_planted/planted_lub.gds -rd report=lub.lyrdb \
        -rd topcell=planted_lub -rd threads=1 -rd run_mode=flat -rd log=lub.log \
        -rd no_recommended=false

The deck reported exactly one item on each, LU.b on the island's polygon
(25,0.2;26,0.8) and M2.e on the edge pair (0.73,2;0.73,4)/(0.5,4.069;0.5,1.931),
and nothing else. The own scripts reported one violation each, LU.b at 25.000
um and M2.e at 0.230 um against 0.24 um. On an N+ strip that reaches 20.1 um
from its tie (``nplus_beside(20.1)`` of the same helper) the deck reported
nothing and the own script one LU.b violation, as described above.

Fault
-----

The fault tie_removed (tests/faults/tie_removed.patch) takes the Activ and the
contact out of the bitcell's substrate tie. The array of the tile then has no
tie of its own, and its N+ areas lie up to 24.3 um from the ties of the
periphery. The sign-off builds the copy with ``python3 -m skysizer build`` and
runs ``make rules-check``, which must fail and print ``LU.b violation in
sram6t_16x16``. ``tests/test_rules.py::test_tie_removed_is_caught`` runs the same
steps on a copy of the committed tree. The sign-off's faults check itself was
not run for this note, because it runs every fault of the configuration.
