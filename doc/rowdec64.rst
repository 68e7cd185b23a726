rowdec64
========

``rowdec64`` is the 6-to-64 row decoder of a 64x64 block of ``sram6t``. It is drawn whole by
``rowdec block`` from the chosen sizing of ``build/rowdec64/sizing.json``, which writes its
schematic, its layout, its LEF abstract and its behavioural Verilog. The layout generator
(``rowdec.cells.rowdec64`` with ``rowdec.cells.predecoder``) and the schematic template
(``rowdec/templates/rowdec64.spice.j2``) read the same sizes and the same finger folding, so a
change of size reaches both views. This page is written by hand; the datasheet that the tool will
write from a signoff run is not built yet, and the figures below are copied from the run that
each names.

Circuit
-------

Each address bit enters an address stage, which makes the true copy through two inverters and
the complement through one inverter and an always-on transmission gate, so that both copies see
about the same delay. A[2:0] feed predecoder A and A[5:3] predecoder B. Each predecoder has eight
lines, each a NAND4 and an inverter that drives the line. The NAND4 takes EN on its input nearest
ground (a1) and the three address copies of its line on a2 to a4, bit 0 on a2. Both are skewed so
that a line falls faster than it rises: the NAND4's pfets are 3 times and the driver's nfet twice
the plain gates' share of their width, so that after an address change every old line falls before
any new line rises (see Predecode race). EN enters an EN
stage of two inverters, whose input inverter is the address stage's own, and drives all 16 NAND4
a1 inputs at a fan-out of four.

Row k is selected by predecode line k mod 8 of A and line k div 8 of B. Its word driver is a
NAND2 of the two lines and the final inverter, in a ``wldrv2`` leaf that holds rows 2j and 2j+1.
WL[k] is high exactly when EN is high and A equals k.

Floorplan
---------

The block is one column, as wide as the word-driver leaf or wider where a row below row 0 needs
it. From the bottom up it holds the EN stage, the address stages of A[5:3] and then of A[2:0]
(bit 2 lowest), the eight lines of predecoder A and then the eight of B (line 0 lowest), and the
32 leaves of rows 0 to 63. Every row below row 0 is a gate row of its own height between a VSS
and a VDD rail, mirrored in pairs like the leaves, and the topmost one shares its VSS rail with
row 0. Its height is the least at which the row fits the block's width, and the width is the one
that gives the least area.

A tie column under the Metal2 supply straps (VSS at x = 0.205 um, VDD at 0.615 um) serves every
row, as in the leaf. Seven address columns run up the left side, one Metal2 track pitch apart:
the true and complement copies of each bit (bit 0 first) and EN. A[2:0] and EN run in Metal2;
A[5:3] run in Metal3 over the rows of the A stages and lines, and come down to Metal2 where they
meet a NAND4 lane. Each NAND4 input is a Metal1 lane across its row, which meets its column at
one via. Each predecode driver's output runs in Metal1 along the driver's drains, and where its
track lies west of the driver it continues in Metal2 over the NAND4 to the track, so that the
NAND4's n fingers stay free for their source contacts. The Metal2 track starts there and runs up
through the column, with one via to the Metal3 input bar of every row that takes the line. No
other track crosses that Metal2 run, because the tracks of the lines below lie west of it. The address columns stay left of the first track, and
only the address stages, which lie below every line, use Metal2 away from the columns.

Supply grid
~~~~~~~~~~~

Every Metal1 rail of the block, 88 of them from the EN stage's bottom rail to the top of leaf 31,
carries a Metal3 strap 0.6 um wide to 0.1 um short of the east edge. Over the leaves the strap
starts 0.1 um from the west edge. Below row 0 it starts at x = 3.825 um, a wide-metal space east
of the Metal3 address columns. Where Metal2 leaves a space of 0.21 um on either side of a 0.3 um
pad, the strap is joined to its rail by stacked Via1 and Via2 cuts on the via pitch of 0.41 um.
Two stripes of Metal4 under Metal5 cover the whole column, VSS from x = 0.100 to 7.045 um and VDD
from 7.525 to 14.470 um, 0.48 um apart, on the block of commit 5d85f39. Each strap is joined by Via3 cuts on the same pitch to the
stripe of its own net, and both stripes take a row of Via4 cuts at every rail. The Metal2 straps at
the west edge stay, and still join the rails, but they are not the pins.

Source contacts follow the same aim. The address and EN stages, whose fingers are up to 3.2 um
wide, carry source contacts along their whole fingers. The NAND4's supply nodes carry them up
their n fingers to a space below the n-line and down their p fingers to a space above the p-line.
In a leaf the p drains of the NAND2 west of its last output join in Metal2, and the NAND2's p
fingers are drawn 0.64 um high, so every VDD node west of the output line takes two contacts. The
last output and the p drain past it lie under the predecode tracks and keep the Metal1 line to the
hand-over, so their VDD neighbours keep one contact, as do the leaf's n fingers and the final
inverter.

The generator finds the free places for the stacked cuts from the boxes it has already drawn, so
a change of the gates below row 0 or of the leaf moves the cuts with it. ``make rules`` finds no
space under 0.24 um beside the 0.6 um straps and the stripes (M3.e, M4.e, M5.e).

Pins
----

Every pin is labelled on metal in the top cell. Places are in um from the lower left corner of
the outline, from ``views/rowdec64.lef``.

===========  =========  ======  ==========================================================
pin          direction  layer   place
===========  =========  ======  ==========================================================
A0 to A5     input      Metal1  left edge, x 0 to 4.335, 0.16 um high; A0 at y 35.815, A1
                                29.105, A2 25.215, A3 18.505, A4 14.615, A5 7.905
EN           input      Metal1  left edge, x 0 to 4.335, y 3.900
WL0 to WL63  output     Metal1  right edge, x 14.115 to 14.570, 0.16 um high; WL0 at y
                                120.570, rows 2j and 2j+1 of each leaf 4.43 um apart, leaves on
                                a 5.25 um pitch, WL63 at y 287.750
VDD          supply     Metal5  stripe at x 7.525 to 14.470, y 0.090 to 288.420
VSS          supply     Metal5  stripe at x 0.100 to 7.045, y 0.090 to 288.420
===========  =========  ======  ==========================================================

The wordlines leave the right edge on the pitch of ``sram6t``, so the array abuts there. The
supply pins are the whole stripes, so the level above can drop its vias onto them anywhere along
the column.

Sizes
-----

The sizes are those of the area method in ``build/rowdec64/sizing.json`` as ``make all`` wrote
it on commit 5d85f39, 2026-12-25, the first sizing of the area search over every size. Each total
width is folded into fingers of its row's height; a share of a finger is rounded up to the 5 nm
grid, but the input inverter of the address and EN stages rounds down, because the sizing holds
the pin's load to a most. A finger is never drawn under its least, which sets the NAND4's n
fingers at 1.13 um (4.52 um where the sizing asks 4.0 um). The NAND2's p fingers are held at
0.64 um, the height of two contacts, so it draws 3.2 um where the sizing asks 2.765 um. The
schematic repeats the drawn widths.

======================  ==============  ==============  =======  ===========================
gate                    n W (um)        p W (um)        fingers  note
======================  ==============  ==============  =======  ===========================
address stage, input    6.825           13.65           5        also the EN stage's input
address stage, second   6.825           13.65           5        true copy
transmission gate       6.825           13.65           5        complement copy
EN stage, second        19.175          38.285          13       drives 16 NAND4 a1 and
                                                                 its net
NAND4, skewed           4.52            6.00            4 x 4    each input, 4 stacks of 4
predecode driver,       18.20           13.64           8        one predecode line
skewed
NAND2 (``wldrv2``)      2.775           3.20            5        each input
final inverter          5.46            10.92           12       one wordline
======================  ==============  ==============  =======  ===========================

The sizes of commit 3a8b52d, with the area method's search of two sizes, were 7.95/15.925 um for
the address stage's input, 26.95/53.83 um for the EN stage, 6.26/9.40 um for the NAND4,
22.72/17.04 um for the predecode driver, 2.88/3.84 um for the NAND2 and 5.335/10.67 um for the
final inverter.

Every device of the schematic also carries the drain and source areas and perimeters of its drawn
diffusion (``rowdec.cells.diffusion``), where the kit's model would work them out from ng alone.
A region's area is its drawn length along the row times the finger's width, and its perimeter is
its whole outline, gate edges included. A region between two gates goes half to each finger, which
is how Magic's extraction splits it, also at the inner nodes of a series stack, and a device of
several fingers carries the sums over them, as the kit's model takes them with ng. The kit's own
figures differ where a device shares its end regions with another, as in the NAND2 and NAND4
stacks and their pfets. ``tests/test_diffusion.py`` holds the sums of AD and AS and of PD and PS of
each kind of device to signoff's extraction within 1 %, and on commit 33827e2 they agree exactly.

Outline and area
----------------

Sized by the area search over every size (``make all`` on commit 5d85f39) the outline is
14.570 um by 288.420 um, 4,202.3 um2, against the 6,500 um2 of the area row. Sized with every
drawn wire in the model but the area method's search of two sizes (commit 3a8b52d) it was
15.030 um by 313.970 um, 4,719.0 um2. The block of commit 7eb070a, sized on a model without the
address columns and with the NAND4 pfets at 2.5 times the plain share, was 14.060 um by
310.120 um, 4,360.3 um2, and the block of commit 723f62f, before the skew, 14.060 um by
320.470 um, 4,505.8 um2. The leaf is 14.520 um wide, and the rows of the predecode lines, at
14.570 um, set the block's width. The rows below row 0 are 5.65 um (EN), 5.30 um (address) and
5.15 um (lines) high, 120.2 um in all with the margin below the bottom rail, and the 32 leaves
168.0 um. The longest predecode track below row 0, from line 0 of A, is 81.6 um, and the EN column
114.0 um.

The sizing tool takes the area of a sizing from the same frame that the generator draws
(``rowdec.cells.rowdec64.frame``), so the area of the chosen sizing in the sizing report and the
outline of the layout are the same figure. ``tests/test_rowdec64.py`` compares them within 2 %,
and they agree exactly. The sizing also takes every wire from the drawn block and sizes again
until the chosen sizing draws the block whose wires it was sized with, which took four passes on
commit 3a8b52d. On commit 5d85f39 the passes cycle through four sizings, and the tool takes the
least area of the cycle, which holds its limits on the wires of its own block
(``tests/test_sizing.py``).

Verification
------------

``signoff run signoff/rowdec64.toml`` in ``.ci/run`` on a clean clone of commit 5d85f39
(2026-12-25), the block of the area search over every size, gave the following for ``rowdec64``.
The run passed (exit 0, SIGNOFF OPEN, every failure on ``signoff/pending``) and took 2,822 s on
eight cores shared with other runs.

==========  ===============================================================================
check       result
==========  ===============================================================================
drc         no violation in the kit's deck
lvs         1,288 devices and 73 ports match in netgen (1,416 on commit e591b63, 1,160 on
            commit 782f975, 1,233 on commit 09ca651)
pex         2,404 fF in 15,685 resistors of wiring in the extracted netlist (2,573 fF and
            15,572 resistors on commit e591b63, 2,373 fF and 14,726 resistors on commit 782f975,
            2,006 fF and 10,777 resistors on commit 723f62f, before the grid; the resistor count
            of the extraction moves by a few between runs)
lef         the abstract is true of the layout: 73 pins, 14.57 by 288.42 um
rebuilt     ``views/rowdec64.v`` and ``views/rowdec64.lef`` equal the ones just built
area        4,202.3 um2 (``rowdec64.area_um2``), at most 6,500 um2
faults      ``shorted_wordlines_lvs`` caught by lvs (WL31 and WL32 shorted), ``pitch_cut``
            caught by drc (Gat.b), ``weak_driver`` caught by wl_rise (448.2 ps at slow),
            ``shorted_wordlines_glitch`` by the project's own check (648.1 mV on WL32);
            ``shorted_wordlines`` stays open as a ``tool:`` row
==========  ===============================================================================

The block of commit e591b63, sized with the area method's search of two sizes, passed the same
checks in ``.ci/run`` on a clean clone of commit 63eaf50 (2026-12-25, 3,463 s on eight shared
cores), with ``weak_driver`` at 456 ps at slow.

In the same run ``make rules`` finds every N+ point of the block within 13.6 um of a substrate
tie with the block standing alone, against the 20 um of LU.b. The project's own tests run the schematic's truth
table in ngspice at typical, where every one of the 64 addresses raises its own wordline and no
other, and no wordline rises with EN low at addresses 0 and 63. They also run the behavioural
model through every address with EN high and low in Icarus Verilog.

Supply resistance
~~~~~~~~~~~~~~~~~

``rowdec rails`` (``make rails``) reads signoff's extraction of the block and solves each supply
net's resistor network from its pin to the sources of every transistor on it. A transistor is the
set of fingers with one gate net on the rail that drive one net, following a series stack through
its inner nodes, so the fingers of one drawn transistor share its current equally. The figure of a
rail is the greatest of these resistances, held at 10 ohm, and the command also prints the worst
transistor of each stage, named by the net it drives.

=====================================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
transistors                            VDD      VSS      VDD      VSS      VDD      VSS      VDD      VSS      VDD      VSS
                                       c6a1c43  c6a1c43  09ca651  09ca651  782f975  782f975  3a8b52d  3a8b52d  5d85f39  5d85f39
=====================================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
every transistor, Metal2 straps        124.9    124.0
every transistor                       12.90    11.48    12.83    11.40    9.340    9.388    7.029    7.476    7.137    8.951
word driver, NAND2                     12.90    11.48    12.83    11.40    9.340    9.388    6.533    7.476    7.137    8.951
predecode NAND4                                          11.87    10.48    5.124    5.053    4.355    4.951    5.144    6.433
word driver, final stage               6.30     7.15     6.33     7.18     5.599    5.738    6.499    6.377    5.747    5.831
predecode driver                       7.85     9.10     7.79     9.03     7.707    8.301    7.029    7.271    6.936    7.296
address and EN stages                  5.23     6.63     5.16     6.55     4.139    5.440    4.180    5.413    4.138    5.314
=====================================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

All figures are in ohm. The straps are the block of commit 6428dd8 through ``signoff extract`` on
the build of commit c6a1c43. The columns of c6a1c43 and 09ca651 are signoff's extraction in
``.ci/run`` on a clean clone of each (2026-12-24 and 2026-12-25), grouped by the net that each
transistor drives by a one-off script over ``rails.to_drivers`` that is not committed, and the
NAND4 row of c6a1c43 was not taken apart. The last two columns are ``rowdec rails`` itself, which
now prints the stages, on signoff's extraction in ``.ci/run`` on a clean clone of commit 782f975
(2026-12-25), on signoff's extraction of the block that ``make all`` built on commit 3a8b52d
(2026-12-25), whose NAND2 p fingers are six to an input, and on that of commit 5d85f39
(2026-12-25), the block of the area search over every size, 0.46 um narrower, whose NAND2 p
fingers are five to an input. Its narrower stripes and fewer NAND2 contacts put the leaf's NAND2
at 8.951 ohm on VSS, within the 10 ohm limit by 1.05 ohm.

On the Metal4 grid of 09ca651 every driving stage met 10 ohm, but a leaf's NAND2 and the NAND4s did
not, because each source of their fingers held one diffusion contact of 17 ohm in Magic's
extraction. The NAND2's B pfet has four fingers that share two such contacts, which alone give
8.5 ohm, and the via stacks from the pin to the leaf rail add at least 2 ohm more. Three changes
brought every transistor within 10 ohm:

* Source contacts along the NAND4's supply nodes, and the predecode driver's output in Metal2
  over the NAND4 (NAND4 VDD 11.87 to 5.12 ohm, VSS 10.48 to 5.05 ohm).
* The Metal3 straps extended west over the leaves, with the stacked cuts that Metal2 leaves room
  for there (NAND2 12.28 ohm on VDD and 10.28 ohm on VSS), and Metal5 over both stripes, which
  halves the stripes' own resistance along the column (11.45 and 9.39 ohm). The leaves at the top
  of the column were the worst, 1.2 to 1.4 ohm above the bottom leaf before Metal5 and 0.4 to
  0.5 ohm after.
* The NAND2's p drains west of its last output joined in Metal2, which lets those VDD nodes take
  two contacts on p fingers drawn 0.64 um high (NAND2 VDD 9.34 ohm). The leaf's n fingers, at most
  0.57 um high under the two input lanes, still hold one contact a source, and VSS meets 10 ohm
  through the cuts and Metal5 alone (9.39 ohm).

The intermediate figures are ``rowdec rails`` on ``signoff extract`` of the working tree at each
step, 2026-12-25, not of a commit. The p fingers of 0.64 um draw 2.56 um for the 2.28 um that the
sizing asks, so the NAND2's input load on a predecode line rises by about 6 %, which the sizing
sees through the drawn widths. ``tests/test_rails.py`` holds the extracted block at 10 ohm. The
same test extracts a 1 um by 300 um Metal4 stripe with a stack of four cuts a level and one contact
onto an nmos source at its far end: Magic gives 50.23 ohm against 50.06 ohm by hand (0.088 ohm a
square over 299 squares, three levels of four 9 ohm cuts, and a 17 ohm contact), and the test holds
the two within 5 %.

Wordline edge
~~~~~~~~~~~~~

``tests/test_rowdec64.py`` follows every wordline in the drawing from its pin at the east edge: the
pin must end on the edge, lie whole on one piece of Metal1 with the edge, and that piece must reach
both an n and a p drain contact within its own row. The test also applies
``tests/faults/wordline_cut.patch``, which cuts row 8's Metal1 between the driver's jog and the
edge, to a copy of the package and must find row 8 and no other. The truth table checks every
address against A equal to k. Applied to a copy, ``tests/faults/swapped_wordlines.patch`` swaps
rows 2 and 3 in both the schematic and the layout. Signoff's LVS passes on the swapped block (``signoff run --only lvs`` on a copy
of this tree with the patch applied, 2026-12-24), and the truth table of addresses 0 to 7 finds rows 2 and
3 wrong. The walk's loads hang on the WL pins of the extracted block.

The pattern bench writes 8 words into ``slice16`` through the extracted block and reads them
back (``doc/slice16.rst``). Not yet measured: the capacitance of the pins after extraction, a row
of ``signoff/pending``.

Benches
-------

Signoff runs every bench on its own extraction of ``rowdec64`` at the four corners of the
specification, and the glitch row also in five mismatch samples at typical.

Every wordline of the benches carries ``wlload``, the load of 64 cells of ``sram6t`` that
``rowdec load`` writes from signoff's extraction of the cell. It holds four sections of 16 cells,
each a pi of the section's wire resistance and capacitance with the access devices at its middle,
one nfet of the cells' total access width for each stored level. Against a full row of 64
extracted cells on one word driver, its far-end delay is within 0.05 % at typical and 1.20 % at
slow and its rise within 1.43 % (``tests/test_wordline_load.py`` in ``make test`` on commit
795a756, limit 3 %). The first form, one nfet of the whole access width a section, rises 3.64 %
slower at typical; that case stays in the tests as an expected miss.

``walk`` is a command bench (``rowdec bench walk``), because its address list and access period
differ by corner. It renders ``templates/walk.sp.j2`` with bench inverters of lv devices (Wn 2 um,
Wp 4 um, on a supply of their own) into the address pins and EN, EN high, and 5 ns of settling
before the first change. The access period is twice the tool's predicted worst delay at the
corner plus 1 ns, rounded up to 100 ps: 2,100 ps at typical and slow_fast, 2,700 ps at slow and
1,800 ps at fast on the sizings of commits 3a8b52d and 5d85f39. The list of changes is

#. 31 to 32 and 32 to 31 (each from its complement), 31 to 0, 0 to 1, 1 to 2, 2 to 61, 61 to 62,
   62 to 63, 63 to 0 and 0 to 63 (each from its complement), and then
#. the four changes of the worst-transition study for the corner (the worst race pairing and the
   slowest access, each in both field orders), each reached by a step to its first address where
   the walk is not already there.

That is 17 or 18 changes a corner, as the study's changes share their first addresses with the
walk. At slow the study's changes are those
of its extracted case, because the two fields of the drawn block differ there. Each change has a
window from its source time to the next one. In it the delay is taken from the 50 % crossing of
the first address pin that switches to the 50 % crossing at the far end of the new row, and the
rise from 10 to 90 % at that far end. The glitch is the peak over both ends of every wordline but
the old and the new row. A crossing that does not come in its window counts as the access period
and is named in the run's output. The energy per access is the charge drawn from the decoder's own
VDD over all windows, times VDD, divided by the number of changes. The model error is the tool's
predicted worst-address delay at typical less the measured worst delay, over the measured one.

The walk runs ngspice with KLU and a largest step of 20 ps. On the extracted block at typical the
whole walk at 20 ps gives figures within 0.8 % of the same walk at a 2 ps step, and 50 ps misses by
10.8 % on the rise, because the wordline edge then holds too few time points
(``python3 studies/walk_step/run.py --corner typical --largest 50 20 2``, 2026-12-24, commit
795a756 with the walk's study changes filled in but not committed).

============  ==========  ==========  ==========  ==========  ============
largest step  delay ps    rise ps     glitch mV   energy pJ   ngspice CPU s
============  ==========  ==========  ==========  ==========  ============
2 ps          592.44      144.43      58.29       1.940       3,039
20 ps         593.90      145.58      58.13       1.941       397
50 ps         598.66      160.02      58.56       1.932       232
============  ==========  ==========  ==========  ==========  ============

The CPU times are ngspice's own analysis times, taken while every one of the machine's eight
cores was busy.

``enable`` is a command bench as well (``rowdec bench enable``), rendered from the walk's template
with a source on EN in place of EN held high, and with the walk's bench inverters, loads, step and
5 ns of settling. It selects rows 0, 31, 32 and 63 in turn, the far and near rows and the middle
pair, because the slowest row from EN is not known yet. For each row EN rises, stays high, falls
and stays low, each for twice the tool's predicted worst delay at the corner rounded up to 100 ps
(1,100 ps at typical and slow_fast, 1,700 ps at slow, 800 ps at fast on the sizing of commit
5d85f39), and the address moves to the
next row halfway into the low time, so that the pins are static whenever EN is high. The rise
delay is taken from the 50 % crossing of the EN pin to the 50 % crossing at the far end of the
selected wordline, and the fall delay from EN's falling 50 % crossing to the same far end's. The
glitch is the peak over both ends of every other wordline from EN's rise to the end of the low
time, so the fall and the address change count as well. At the end of each low time the far end
of every wordline must be below 10 % of VDD. A crossing that does not come in its window or a
far end left high fails the bench with the row named.

The locked limits hold no EN row, so ``signoff/rowdec64.toml`` adds two rows of the project's
own: ``enable_rise`` holds the worst rise to 700 ps and ``enable_glitch`` the glitch to the 120 mV
of the glitch row. Signoff runs the bench at every corner for them in ``signoff run``, and so in
``.ci/run``. The bench prints ``enable_rise_worst_ps``, ``enable_fall_worst_ps`` and
``enable_glitch_peak_mv``, with a line for each row and a pass or FAIL line for the rise and the
glitch, and exits with 1 only where it can't measure.

``signoff sim signoff/rowdec64.toml enable -j 2`` on signoff's extraction, and with
``--schematic --corner typical``, on commit da4d154 (2026-12-25) with a build copied from another
worktree whose LEF and Verilog views equal those of commit 836a4dc, gave the following, with the
EN stage at 19.02/38.04 um. The CPU time is that of the bench's ngspice process, two runs at a time
on a machine of eight shared cores.

===================  ========  ========  =========  =======  ==========  ======
case                 rise ps   fall ps   glitch mV  EN held  simulated   CPU s
                                                    ps       ns
===================  ========  ========  =========  =======  ==========  ======
typical              489.7     339.3     7.863      900      12.2        200
slow                 755.5     509.3     4.472      1,400    16.2        230
fast                 342.9     242.5     11.19      600      9.8         159
slow_fast            488.9     334.0     7.859      900      12.2        190
typical, schematic   416.4     283.9     1.329      900      12.2        29
===================  ========  ========  =========  =======  ==========  ======

With the EN stage sized for its column (23.64/47.28 um), ``signoff sim signoff/rowdec64.toml
enable -j 4`` on the block of commit 7eb070a with the bench of commit 073f292 (2026-12-25) gave
488.8, 753.4, 342.6 and 488.6 ps of rise at typical, slow, fast and slow_fast, 335.6, 502.9, 239.9 and 329.7 ps of fall, and 7.987,
4.447, 11.62 and 7.920 mV of glitch, in 168 to 217 CPU s a corner. The larger EN stage took 2.1 ps
off the rise at slow. The sizing tool predicts 437, 695, 309 and 438 ps of rise for it, 10.6 %
under the bench at typical and 7.8 % under at slow, and 388, 615, 272 and 382 ps of fall, which
is slower than the bench's fall at every corner.

The rise at slow is past 700 ps, so the row ``enable_rise`` stays in ``signoff/pending`` with
its figure. The rise is slowest on row 0 in every case, and the four rows lie within 16 ps of each
other on the extracted block. The fall is slowest on row 32 on the extracted block and the same
on every row within 0.1 ps on the schematic. The glitch on the extracted block is on WL0 while row
63 is selected, the row of the walk's worst glitch at typical, fast and slow_fast. Every far end
was below 1 mV at the end of each low time.

The selected far end reaches 90 % 921 ps after EN's source rises at slow, 614 ps at typical and
439 ps at fast, and falls to 1 % 741, 503 and 377 ps after it falls. The high time could
therefore be 15 to 30 % shorter, which would save under a tenth of the CPU time, and the 5 ns of
settling is 31 to 51 % of the simulated time. The low time holds both the fall and the address
change, and the rise after it depends on how long the address has settled: with the address moved
a quarter, a half and three quarters into the low time, row 32 rises in 405.2, 404.7 and 403.1 ps
on the schematic at typical (a one-off run of the bench's deck, not committed). On the extracted
block two runs with the address three quarters in (commits 27dad5a and 2c783d2) differed by up to
1.8 ps. Signoff extracts the block afresh in each run, and the difference was not traced further.

``sizing`` prints ``sizing.area_saving_pct`` from the sizing report (``rowdec figure sizing``) after
it checks that the final stage of every wordline in signoff's netlist has the widths of the chosen
sizing, so that the figure belongs to the block simulated.

``leak`` is a deck (``rowdec bench leak``, written to ``build/rowdec64/benches/leak.sp``) that
holds EN low and every address pin low through bench inverters on their own supply, and prints
the decoder's VDD current at rest in nA.

``signoff sim signoff/rowdec64.toml leak`` at typical and at slow, once with ``--schematic`` and
once on signoff's extraction, gave the following on commit 47893da and on commit 33827e2, which
adds the drain and source areas to the schematic (2026-12-25, same layout and sizing). The
extraction gave the same on both.

==========  ===================  ===================  ==============
corner      schematic, 47893da   schematic, 33827e2   extracted (nA)
            (nA)                 (nA)
==========  ===================  ===================  ==============
typical     81.10                81.10                78.25
slow        451.03               450.95               449.94
==========  ===================  ===================  ==============

The areas move the schematic's leakage by under 0.1 nA. Most of the gap left at typical comes from
the kit's ``pre_layout`` switch, which the extraction sets to 0 and the schematic leaves at 1. With
``pre_layout=0`` on every device the schematic gives 78.42 nA at typical and 449.94 nA at slow (a
one-off run of the same deck, not committed).

Figures
-------

The figures below are from ``signoff run signoff/rowdec64.toml`` in ``.ci/run`` on clean clones
with an empty HOME, on a machine of eight cores shared with other runs: commit 6428dd8
(2026-12-24), the block with its two Metal2 supply straps; commit c6a1c43 (2026-12-24), the block
with its supply grid; commit 09ca651 (2026-12-25), the block with its grid and its skewed
predecoders, sized for 665 ps; and commit 782f975 (2026-12-25), which adds Metal5 over the stripes,
the straps over the leaves and the source contacts that bring every transistor within 10 ohm of its
pin (Metal5 in the table); and commit e591b63 (2026-12-25), the block sized on the model with every
drawn wire and the NAND4 pfets at 3 times the plain share (wires in the table); and commit 5d85f39
(2026-12-25), the block of the area search over every size (search in the table). Every bench ran on
signoff's extraction of the block, with typical wiring at every corner. The glitch row was also
run in five mismatch samples at typical, which gave 58.40 to 58.67 mV on the straps, 8.43 to
8.51 mV on the grid, 11.01 to 11.10 mV with the skewed predecoders, 8.096 to 8.453 mV with Metal5
10.18 to 10.38 mV with the wires and 8.294 to 8.380 mV with the search. Energy and model error are
judged at typical only, and
leakage and area saving are stretch rows.

=============  =========  ==========  =======  =======  =======  =========  ======================
row            limit      block       typical  slow     fast     slow_fast  worst change
=============  =========  ==========  =======  =======  =======  =========  ======================
delay (ps)     700        straps      590.5    861.9    425.2    581.2      31 to 32 at every
                                                                            corner
delay (ps)     700        grid        480.7    737.3    333.4    475.5      31 to 32 at every
                                                                            corner
delay (ps)     700        skewed      539.8    831.6    373.4    533.6      31 to 32 at every
                                                                            corner
delay (ps)     700        Metal5      537.0    828.8    371.1    531.1      31 to 32 at every
                                                                            corner
delay (ps)     700        wires       553.6    855.5    382.8    548.0      31 to 32 at every
                                                                            corner
delay (ps)     700        search      558.5    869.0    383.1    552.8      31 to 32 at every
                                                                            corner
wl_rise (ps)   200        straps      146.8    198.2    115.4    140.4      61 to 62 at every
                                                                            corner
wl_rise (ps)   200        grid        104.0    150.2    76.16    99.05      0 to 1 at slow
wl_rise (ps)   200        skewed      104.1    151.6    77.19    99.02      63 to 42 at slow
wl_rise (ps)   200        Metal5      103.4    150.9    76.41    98.46      1 to 2 at slow
wl_rise (ps)   200        wires       103.9    150.4    76.78    96.88      1 to 2 at slow
wl_rise (ps)   200        search      102.5    148.8    75.64    96.84      56 to 43 at slow
glitch (mV)    120        straps      58.18    89.9     71.24    55.05      39 to 43 (WL35) at
                                                                            slow
glitch (mV)    120        grid        8.48     69.57    12.95    9.067      55 to 59 (WL51) at
                                                                            slow
glitch (mV)    120        skewed      11.01    7.532    16.68    10.99      63 to 30 (WL0) at
                                                                            fast
glitch (mV)    120        Metal5      8.244    5.454    12.67    8.071      63 to 30 (WL0) at
                                                                            fast
glitch (mV)    120        wires       10.30    7.332    15.30    10.21      63 to 30 (WL0) at
                                                                            fast
glitch (mV)    120        search      8.320    6.069    12.64    8.279      63 to 30 (WL0) at
                                                                            fast
energy (pJ)    3          straps      1.941
energy (pJ)    3          grid        1.974
energy (pJ)    3          skewed      1.923
energy (pJ)    3          Metal5      1.938
energy (pJ)    3          wires       2.090
energy (pJ)    3          search      1.767
model error    -15 to 15  straps      -36.77
(%)
model error    -15 to 15  grid        -22.33
(%)
model error    -15 to 15  skewed      -23.52
(%)
model error    -15 to 15  Metal5      -23.12
(%)
model error    -15 to 15  wires       -8.33
(%)
model error    -15 to 15  search      -7.45
(%)
leakage (nA)   20         grid        79.79                                     EN low, every address
                                                                                low
leakage (nA)   20         skewed      78.25                                     same
leakage (nA)   20         Metal5      79.23                                     same
leakage (nA)   20         wires       83.63                                     same
leakage (nA)   20         search      74.87                                     same
area saving    30         grid        37.64
(%)
area saving    30         skewed      39.36
(%)
area saving    30         Metal5      38.13
(%)
area saving    30         wires       30.79
(%)
area saving    30         search      38.19
(%)
=============  =========  ==========  =======  =======  =======  =========  ======================

With the grid the slowest access at slow is 124.6 ps faster and the far-end rise 48 ps faster, and
every glitch but the slow one is under 13 mV. Delay at slow still misses its row by 37.3 ps, and
the model error misses its row. Both stand in ``signoff/pending`` with these figures: the model
sees no drawn wire but the predecode tracks and the wordline (design review D2), which is the
model-wiring issue. The glitch at slow comes from the race pairing 55 to 59, which the study also
confirms at 113.7 mV from a settled start. Signoff judges the glitch row only in its samples at
typical, which stands in ``signoff/pending`` as the ``tool:`` row ``corners:glitch``. Leakage misses
its stretch goal.

With the skewed predecoders no race is left: the glitch at slow falls from 69.57 to 7.532 mV, and
no row passes 3.8 mV in the race pairings there. The worst glitch at every other corner is
now on WL0, the row next to the predecoders, in a change that selects neither of its lines (63 to
30 at fast, 59 to 26 at typical and slow_fast), 11.0 to 16.7 mV against the 10 mV that the
supply-grid issue aims at. A one-off probe of 59 to 26 at typical on the extracted netlist of
commit 09ca651 with the walk's bench and load (a deck that is not committed) shows WL0 at 11.2 mV
following the VSS node at the source of its final nfet, which rises by 15.1 mV, while the NAND2's
output stays at 1.199 V: the glitch is bounce on leaf 0's VSS rail. Where the bounce current comes
from was not traced. The skew's slower line rise and the
smaller sizing that the 665 ps target allows cost delay at every corner: 831.6 ps at slow, 94.3 ps
more than on the grid before, and 539.8 ps at typical. The area is 4,344.1 um2 against 4,505.8,
and the far-end rise, energy and leakage moved by under 3 %. The delay row at slow and the model
error stay in ``signoff/pending`` with these figures.

Metal5 over the stripes, the straps over the leaves and the added source contacts moved every
delay and rise by under 3 ps and the energy and leakage by under 1.3 %. They lowered the WL0 glitch
at every corner, to 8.244 mV at typical and 12.67 mV at fast, which is still over the 10 mV aim
(``study:glitch_aim``). The row that bounces, WL0, shares its VSS rail with the top line row of the
predecoders, B7, whose line falls in each of the worst changes.

With every drawn wire in the model the tool predicts 507.5 ps at typical against the walk's
553.6 ps, an error of -8.33 % that meets its row, against -23.12 % before. The model also showed
field B's address columns making its old line fall late, and the NAND4 pfets grew to hold the race
guard; with the sizing that the wires call for, the block grew to 4,719.0 um2, and the delay rose
by 11.7 to 26.7 ps at every corner (855.5 ps at slow). The far-end rise stayed within 2 ps, the
energy rose by 7.8 % and the leakage by 5.6 %, and the area saving fell to 30.79 %, 0.79 points
over its stretch row. The WL0 glitch rose to 10.30 mV at typical and 15.30 mV at fast.

The area search over every size shrank the address stage under the pin's most, the NAND4 and the
line driver below their sizes for speed, and the EN stage with them, at the same 5 % allowance of
OPT's delay: the block fell from 4,719.0 to 4,202.3 um2 (11.0 %), the energy from 2.090 to
1.767 pJ (15.5 %) and the leakage from 83.63 to 74.87 nA, and the area saving rose to 38.19 %.
The delay rose by 0.3 to 13.5 ps at every corner (869.0 ps at slow), the far-end rise stayed
within 2 ps, and the WL0 glitch fell at every corner (12.64 mV at fast against 15.30). The model
error at typical is -7.45 %.

On Magic's worst-case wiring extraction (``studies/worst_wiring``) the walk at slow gives 1,069 ps
on the straps and 863.9 ps on the grid, a far-end rise of 267.7 and 169.1 ps, and a glitch of 78.3
and 16.8 mV. On the block of commit 782f975 it gives 1,008 ps (11 to 52), a rise of 166.9 ps and a
glitch of 13.3 mV, and on the block of the area search over every size (commit 5d85f39, with the
devices at ``pre_layout=0`` as signoff sets them) 852.4 ps (10 to 52), a rise of 150.6 ps and a
glitch of 13.47 mV, 16.6 ps under signoff's typical-wiring walk of the same block, which was not
looked into. These are the project's own figures beside signoff's, which holds typical
wiring. The figures before the last leave the devices at the kit's default of ``pre_layout=1``, the
heavier basis that ``doc/device_basis.rst`` finds right for Magic's extraction, where signoff sets
0; on typical wiring with that basis the walk gives 1,009.0 ps, so the devices, not the wiring,
make most of the step from signoff's 828.8 ps.

The walk's list has changed with the grid: the study's changes at slow come from the extracted
block, and its race pairings there moved from 32 to 1 and 39 to 43 to 42 to 11 and 55 to 59.
With the skewed predecoders the study's changes were taken again (``tests/fixtures/worst_transition.json``
of commit 09ca651). At slow the race pairings are 42 to 11 and 52 to 56 and the slowest accesses
40 to 49 and 56 to 1; at typical the A-late pairing is 59 to 26; at fast the pairings are 63 to 30
and 47 to 35 and the B-last access 16 to 43; at slow_fast the pairings are 59 to 26 and 31 to 19
and the B-last access 16 to 47. The other changes stayed.

The walk's list was compared with a walk that reaches every row from its complement address and
adds the study's slowest changes, on the schematic at the four corners and on the extracted block
at slow (``studies/every_row``, 2026-12-24, commit 795a756 with the study changes filled in, on the
block with its straps and the list of that commit; not run again on the grid). No
worst delay, rise or glitch of the every-row walk lies more than 0.23 % above the list's. The
list's figures lie above the every-row walk's by more than the 1 % of the comparison on the delay
at typical (+1.42 %) and fast (+1.29 %), on the rise on the extracted block (+2.37 %, from 61 to
62, which the every-row walk does not hold) and on every glitch, because only the list holds the
race pairings. The same change's delay moves by up to 4.4 % with the change before it. These misses
stand in ``signoff/pending`` as ``study:every_row_match``.

====================  =================  =================  =================
case                  delay ps           rise ps            glitch mV
                      (every row, list)  (every row, list)  (every row, list)
====================  =================  =================  =================
typical, schematic    359.3, 364.4       96.7, 96.7         1.5, 117.8
slow, schematic       562.3, 561.0       141.8, 141.8       1.2, 57.6
fast, schematic       247.6, 250.8       70.4, 70.4         1.8, 91.8
slow_fast, schematic  358.6, 362.0       91.8, 91.7         1.6, 56.7
slow, extracted       860.1, 865.3       193.2, 197.8       43.5, 123.3
====================  =================  =================  =================

The tool's energy per access at typical, 1.876 pJ in the sizing report, was 5.0 % under the walk's
1.974 pJ on the grid (3.4 % under the 1.941 pJ on the straps). With the skewed predecoders the tool
gives 1.880 pJ, 2.2 % under the walk's 1.923 pJ (commit 09ca651). With the drawn wires the tool
gives 2.439 pJ, 16.7 % over the walk's 2.090 pJ (commit e591b63), and with the search over every
size 2.034 pJ, 15.1 % over the walk's 1.767 pJ (commit 5d85f39). It counts each address net with
its coupling taken twice, as on the path, which was not separated from the rest of the difference.
All are within the 30 % of design review finding R6.

Predecode race
--------------

After an address change each predecoder drops its old line and raises its new one. Where one
field's old line falls after the other field's new line rises, the row of the two sees both NAND2
inputs high for the overlap (design review finding D6). With the skewed NAND4 and line driver
every old line falls before any new line rises, in both field orders and at every corner.

The sizing report prints the race margin of the chosen sizing at every corner in both field orders,
with the transitions that set it and whether it holds the 20 ps guard: the earliest rise of a new
line in one field less the latest fall of an old line in the other, over the 56 transitions of
each field. The tool takes each address net's own wires and its coupling by transition (method
document, Sizing methods), on the corner's wiring. Without the drawn wires the two fields are
alike in the model and both orders give one figure, which is the one to set beside the schematic.
The sweeps are the worst-transition study's, which measures every transition of both fields in
one run.

==========  ===========  ===========  ===========  ===========  ===========  ===========
corner      tool, no     tool, A      tool, B      schematic,   schematic,   extracted,
            wires (ps)   late (ps)    late (ps)    A late (ps)  B late (ps)  A / B late
                                                                             (ps)
==========  ===========  ===========  ===========  ===========  ===========  ===========
typical     58.3         56.4         28.0         55.4         60.5
slow        90.0         89.9         33.0         89.3         95.4         138.4 / 82.9
fast        44.8         42.2         25.4         40.1         45.0
slow_fast   53.5         50.5         20.2         54.2         58.8
==========  ===========  ===========  ===========  ===========  ===========  ===========

The tool's figures are those of the chosen sizing of ``make all`` on commit 3a8b52d (worst-case
wiring at slow; 89.3 and 40.7 ps on typical wiring, which the extraction holds), and the sweeps
those of ``studies/worst_transition`` on the same tree (2026-12-25). The sizing of the area search
over every size (commit 5d85f39) holds 68.2 and 42.5 ps at typical, 107.4 and 55.3 ps at slow,
51.9 and 37.3 ps at fast and 63.0 and 35.6 ps at slow_fast in the tool, in the orders A late and B
late; the sweeps were not run on that block, and the walk's list of changes is still the study's of
commit 3a8b52d (``study:walk_list`` on ``signoff/pending``). ``tests/test_margin.py`` holds
the tool without wires within 15 ps of the schematic sweep at every corner; it lies within 5.3 ps.
On the extracted block at slow the tool with the drawn wires lies 49.1 and 42.2 ps under the sweep
in the two orders, on the short side: it leaves out the NAND4's input slope, and a skewed NAND
switches early on the slow falling edge of a loaded column and late on its slow rising edge. Before
the skew the same figures were -57.9 ps (tool) and -114.2 to -45.8 ps (schematic), and -117.4 and
-172.8 ps on the extracted block at slow (commit eb1ecf0). The extracted block is measured at slow
only.

The skew's cost is on the rising line, which the slowest access follows. With the drawn columns in
the margin, field B's old line falls late in the tool, because its Metal3 columns are longer and
couple twice as much as field A's, and with the NAND4 pfets at 2.5 times the plain share no sizing
held the guard in the order where B is late (6.5 ps at slow_fast on the sizing of commit 782f975).
The pfets are 3 times the plain share since. On the extracted block at slow the slowest access of
the study is 844.7 ps (59 to 4), against 820.1 ps on the block of commit 09ca651 with the narrower
pfets and the sizing of that commit, and the margin grew from 104.8 and 52.6 ps to 138.4 and
82.9 ps. The first shapes were chosen in ``studies/predecode_margin`` from candidates
characterised beside the tool's gates.

Cost
----

CPU times are ngspice's own or the walk's, which counts the CPU time of its ngspice process, and
they move by up to 10 % with what else shares the machine.

=====================================================  ===============  =====================================
item                                                   CPU              run
=====================================================  ===============  =====================================
one walk, typical (17 changes)                         359 s            ``.ci/run`` on two cores, 6577de6
one walk, slow (18 changes)                            443 s            same
one walk, fast (18 changes)                            366 s            same
one walk, slow_fast (18 changes)                       379 s            same
one glitch sample at typical                           377 to 406 s     same, five samples
one walk on the grid, typical (18 changes)             449 s            ``.ci/run`` on eight shared cores,
                                                                        c6a1c43
one walk on the grid, slow (18 changes)                518 s            same
one walk on the grid, fast (18 changes)                406 s            same
one walk on the grid, slow_fast (18 changes)           415 s            same
one glitch sample on the grid at typical               396 to 456 s     same, five samples
one walk, skewed predecoders, typical (18 changes)     376 s            ``.ci/run`` on eight shared cores,
                                                                        09ca651
one walk, skewed predecoders, slow (18 changes)        450 s            same
one walk, skewed predecoders, fast (17 changes)        325 s            same
one walk, skewed predecoders, slow_fast (18 changes)   378 s            same
one glitch sample, skewed predecoders, typical         362 to 397 s     same, five samples
one walk, drawn wires, typical (18 changes)            379 s            ``.ci/run`` on eight shared cores,
                                                                        e591b63
one walk, drawn wires, slow (18 changes)               463 s            same
one walk, drawn wires, fast (17 changes)               334 s            same
one walk, drawn wires, slow_fast (18 changes)          386 s            same
one glitch sample, drawn wires, typical                374 to 381 s     same, five samples
the EN bench, drawn wires, one corner (4 rows)         133 to 184 s     same
one walk, search, typical (18 changes)                 414 s            ``.ci/run`` on eight shared cores,
                                                                        5d85f39
one walk, search, slow (18 changes)                    498 s            same
one walk, search, fast (17 changes)                    348 s            same
one walk, search, slow_fast (18 changes)               410 s            same
one glitch sample, search, typical                     383 to 417 s     same, five samples
the EN bench, search, one corner (4 rows)              134 to 192 s     same
the worst-transition sweep, extracted block at slow    850 s            ``studies/worst_transition``,
                                                                        eb1ecf0
the same, skewed predecoders                           787 s            ``studies/worst_transition``,
                                                                        09ca651
the same, drawn wires                                  726 s            ``studies/worst_transition``,
                                                                        3a8b52d
``weak_driver``, four walks on the patched block       1,605 s          ``signoff run --only spec,faults``
                                                                        on two cores, 795a756
``shorted_wordlines_glitch``, one short walk each on   about 58 s each  ``rowdec bench bridge``, the
the clean and the bridged block, with extraction                        sources of commit f2073d2
leak, typical                                          41.5 s           ``signoff sim``, 795a756
the EN bench, one corner (4 rows)                      159 to 230 s     ``signoff sim -j 2``, da4d154
an access on the block with 8 extracted slice rows,    29.3 s           ``studies/pattern_budget``, 5d2ab0f
slow (settling 121.4 s)
=====================================================  ===============  =====================================

An access costs 24.7 CPU s at slow on the block with the wordline load alone and 29.3 s with 8
extracted slice rows of 16 columns, and settling with the operating point costs 121.4 s, so one
pattern run of a write and a read of 8 rows at slow would cost about 9.8 CPU minutes, against the
1.8 of design review finding R5 (``studies/pattern_budget``). No number of columns brings it
within that. Built, a pattern run at slow took 449 CPU s with the slice extracted with
capacitance only and 797 s with its resistors (``doc/slice16.rst``, Cost).

Signoff's extraction of the block with its grid holds 13,482 resistors (c6a1c43) against 10,781 with the
straps. Its four corner walks took 406 to 518 CPU s, against 390 to 478 s on the straps in
``.ci/run`` of commit 6428dd8, both on eight shared cores. With the skewed predecoders the
extraction holds 13,037 resistors and the corner walks took 325 to 450 CPU s (commit 09ca651,
eight shared cores). Neither ``.ci/run`` of commit c6a1c43 nor of commit 09ca651 was timed on two
cores.

``.ci/run`` on a clean clone of commit 6577de6, restricted to two cores (``taskset -c 6,7``), took
4,160 s, 69 minutes, against the 60 of CI. Signoff's spec check took 1,916 s and its faults
1,646 s, most of both in walks. A walk's time points follow its simulated time at the 20 ps
largest step, which the 1 % check against 2 ps rules out raising, so the levers left are the access
period and the size of the extracted netlist. The coarser extraction is to be measured on the block
with its supply grid, which removes most of today's resistors. Until then the overrun stands in
``signoff/pending`` as ``study:ci_budget``.

Faults
------

=============================  ================================================  ==========
fault                          planted as                                        must fail
=============================  ================================================  ==========
``shorted_wordlines_lvs``      ``tests/faults/shorted_wordlines.patch``: rows    ``lvs``
                               31 and 32, neighbours across the VSS rail
                               between two leaves, bridged in Metal2 from
                               drain bus to drain bus
``pitch_cut``                  ``tests/faults/pitch_cut.patch``: the upper       ``drc``
                               half of the column placed 20 nm low, so the
                               poly ends of rows 31 and 32 come 160 nm apart
``weak_driver``                ``tests/faults/weak_driver.patch``: WL63's        ``spec:wl_rise``
                               final pfet at a quarter of its width (3 of 12
                               fingers, 2.79 um, at the sizing of commit
                               09ca651) in the layout generator and the
                               schematic template
``shorted_wordlines``          the bridge patch                                  ``spec:glitch``
``shorted_wordlines_glitch``   the bridge patch                                  the project's own
                                                                                 glitch check
``open_predecode``             ``tests/faults/open_predecode.patch``: line A3    ``spec:pattern``
                               cut in Metal2 just above its driver, in the
                               layout generator and the schematic template
=============================  ================================================  ==========

``open_predecode`` passes LVS, because the schematic is cut alike, and fails the pattern row in its
three samples at typical with 9, 8 and 7 wrong bits on row 27 (``.ci/run`` on a clean clone of
commit bb5f56f); at fast the floating line selects its rows and the pattern reads right
(``doc/slice16.rst``, Fault).

``weak_driver`` passes LVS and DRC and fails the rise row at every corner, with 333.4 ps at
typical, 477.4 ps at slow, 237.9 ps at fast and 302.2 ps at slow_fast on WL63
(``signoff run --only spec,faults`` on two cores, commit 795a756 with uncommitted changes, and
``.ci/run`` on a clean clone of commit 6577de6). On the block with its supply grid it fails the
rise row at three corners, with 271.4 ps at typical, 407.3 ps at slow and 243.6 ps at slow_fast,
and meets it at fast with 182.4 ps (``.ci/run`` on a clean clone of commit c6a1c43), so it is still
caught. With the skewed predecoders it fails the rise row with 294.2 ps at typical, 441.6 ps at
slow and 263.5 ps at slow_fast, and meets it at fast with 197.4 ps (``.ci/run`` on a clean clone
of commit 09ca651), and with Metal5 over the stripes with 291.1, 437.2 and 260.9 ps, meeting it at
fast with 195.4 ps (``.ci/run`` on a clean clone of commit 782f975). On the block of the area
search over every size it fails the rise row with 298.8 ps at typical, 448.2 ps at slow and
266.8 ps at slow_fast, and meets it at fast with 199.3 ps, 0.7 ps inside the row (``.ci/run`` on a
clean clone of commit 5d85f39). ``shorted_wordlines_lvs`` and ``pitch_cut`` are caught in every
run, and ``shorted_wordlines_glitch`` gives 646.8 mV and 646.1 mV on WL32, and 648.1 mV on the
block of commit 5d85f39.

Signoff can't extract the bridged block, because two of its ports are then one net, so
``shorted_wordlines`` gives no figure and stands in ``signoff/pending`` as a ``tool:`` row. Its own
check, ``rowdec bench bridge``, extracts the block's capacitance with Magic, joins a port that
Magic merged into another only where Magic's log names the short, and walks 0 to 31 to 32 at
typical with the walk's bench and load. It fails above the glitch row's 120 mV. The bridged block
gives 646.1 mV on WL32 as row 31 is selected, and WL31 and WL32 never reach 90 %, and the clean
block gives 1.3 mV.
