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
ground (a1) and the three address copies of its line on a2 to a4, bit 0 on a2. EN enters an EN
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
one via. Each predecode driver's output runs in Metal1 over the NAND4's n fingers to the x of its
track, where its Metal2 track starts and runs up through the column, with one via to the Metal3
input bar of every row that takes the line. The address columns stay left of the first track, and
only the address stages, which lie below every line, use Metal2 away from the columns.

Supply grid
~~~~~~~~~~~

Every Metal1 rail of the block, 88 of them from the EN stage's bottom rail to the top of leaf 31,
carries a Metal3 strap 0.6 um wide from x = 3.825 um, a wide-metal space east of the Metal3
address columns, to 0.1 um short of the east edge. Where Metal2 leaves a space of 0.21 um on
either side of a 0.3 um pad, the strap is joined to its rail by stacked Via1 and Via2 cuts on the
via pitch of 0.41 um. Two Metal4 stripes cover the whole column, VSS from x = 0.100 to 6.790 um and
VDD from 7.270 to 13.960 um, 0.48 um apart, and each strap is joined by Via3 cuts on the same
pitch to the stripe of its own net. The Metal2 straps at the west edge stay, and still join the
rails, but they are no longer the pins. The address and EN stages, whose fingers are up to
3.2 um wide, carry source contacts along their whole fingers, where the other rows keep one
contact at the outer end of each source.

The generator finds the free places for the stacked cuts from the boxes it has already drawn, so
a change of the gates below row 0 or of the leaf moves the cuts with it. ``make rules`` finds no
space under 0.24 um beside the 0.6 um straps and the stripes (M3.e, M4.e).

Pins
----

Every pin is labelled on metal in the top cell. Places are in um from the lower left corner of
the outline, from ``views/rowdec64.lef``.

===========  =========  ======  ==========================================================
pin          direction  layer   place
===========  =========  ======  ==========================================================
A0 to A5     input      Metal1  left edge, x 0 to 4.335, 0.16 um high; A0 at y 40.415, A1
                                32.705, A2 28.315, A3 20.605, A4 16.215, A5 8.505
EN           input      Metal1  left edge, x 0 to 4.335, y 4.135
WL0 to WL63  output     Metal1  right edge, x 13.605 to 14.060, 0.16 um high; WL0 at y
                                152.620, rows 2j and 2j+1 of each leaf 4.43 um apart, leaves on
                                a 5.25 um pitch, WL63 at y 319.800
VDD          supply     Metal4  stripe at x 7.270 to 13.960, y 0.090 to 320.470
VSS          supply     Metal4  stripe at x 0.100 to 6.790, y 0.090 to 320.470
===========  =========  ======  ==========================================================

The wordlines leave the right edge on the pitch of ``sram6t``, so the array abuts there. The
supply pins are the whole stripes, so the level above can drop its vias onto them anywhere along
the column.

Sizes
-----

The sizes are those of the area method in ``build/rowdec64/sizing.json`` as ``.ci/run`` on a
clean clone of commit 723f62f wrote it, 2026-12-24. Each total width is
folded into fingers of its row's height; a share of a finger is rounded up to the 5 nm grid, but
the input inverter of the address and EN stages rounds down, because the sizing holds the pin's
load to a most. The schematic repeats the drawn widths.

======================  ==============  ==============  =======  ===========================
gate                    n W (um)        p W (um)        fingers  note
======================  ==============  ==============  =======  ===========================
address stage, input    7.975           15.95           5        also the EN stage's input
address stage, second   8.00            15.975          5        true copy
transmission gate       8.00            15.975          5        complement copy
EN stage, second        19.02           38.04           12       drives 16 NAND4 a1
NAND4                   9.02            4.52            4 x 4    each input, 4 stacks of 4
predecode driver        11.935          23.87           7        one predecode line
NAND2 (``wldrv2``)      2.10            2.10            4        each input
final inverter          6.11            12.22           13       one wordline
======================  ==============  ==============  =======  ===========================

Outline and area
----------------

In ``.ci/run`` on a clean clone of commit 723f62f the outline is 14.060 um by 320.470 um,
4,505.8 um2, against the 6,500 um2 of the area row.
The leaf is 14.010 um wide, and the line rows set the block's width at 14.060 um. The rows below
row 0 are 6.00 um (EN), 6.05 um (address) and 6.85 um (lines) high, 152.3 um in all with the
margin below the bottom rail, and the 32 leaves 168.0 um. The longest predecode track below row 0,
from line 0 of A, is 108.8 um.

The sizing tool takes the area of a sizing from the same frame that the generator draws
(``rowdec.cells.rowdec64.frame``), so the area of the chosen sizing in the sizing report and the
outline of the layout are the same figure. ``tests/test_rowdec64.py`` compares them within 2 %,
and they agree exactly. The sizing also takes the predecode route from the drawn block and sizes
again until the route settles, which took five passes (20, 95.2, 106.4, 108.0 and 108.8 um).

Verification
------------

``signoff run signoff/rowdec64.toml`` in ``.ci/run`` on a clean clone of commit 723f62f
(2026-12-24) gave the following for ``rowdec64``.

==========  ===============================================================================
check       result
==========  ===============================================================================
drc         no violation in the kit's deck
lvs         1,160 devices and 73 ports match
pex         2,006 fF and 10,777 resistors of wiring (10,778 on commit 4c44407; the
            resistor count of the extraction moves by a few between runs)
lef         the abstract is true of the layout
rebuilt     ``views/rowdec64.lef`` and ``views/rowdec64.v`` equal the ones just built
area        4,505.8 um2 (``rowdec64.area_um2``), at most 6,500 um2
faults      ``shorted_wordlines_lvs`` caught by lvs (WL31 and WL32 shorted), ``pitch_cut``
            caught by drc (Gat.b)
==========  ===============================================================================

In the same run ``make rules`` finds every N+ point of the block within 13.0 um of a substrate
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
rail is the greatest of these resistances, held at 10 ohm.

=====================================  ============  ============
transistors                            VDD (ohm)     VSS (ohm)
=====================================  ============  ============
every transistor, Metal2 straps        124.9         124.0
every transistor, supply grid          12.90         11.48
final stages of the word drivers       6.30          7.15
predecode drivers                      7.85          9.10
address and EN stages                  5.23          6.63
=====================================  ============  ============

The first row is the block of commit 6428dd8 through ``signoff extract`` on this tree's build, and
the others are signoff's extraction in ``.ci/run`` on a clean clone of commit c6a1c43 (both
2026-12-24). The grid meets 10 ohm for every driving
stage, but not for the NAND2 of a leaf, whose four fingers of 0.525 um each take one diffusion
contact of 17 ohm in Magic's extraction. On the same extraction the metal from the pin to a single
source contact is at most 4.84 ohm on VDD and 5.51 ohm on VSS, and the contacts make up the rest.
``tests/test_rails.py`` holds the block to 10 ohm as an expected miss, listed in
``signoff/pending`` as ``tests:rails_every_transistor``. The same test extracts a 1 um by 300 um
Metal4 stripe with a stack of four cuts a level and one contact onto an nmos source at its far
end: Magic gives 50.23 ohm against 50.06 ohm by hand (0.088 ohm a square over 299 squares, three
levels of four 9 ohm cuts, and a 17 ohm contact), and the test holds the two within 5 %.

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

Not yet measured: the pattern test through ``slice16``, the EN bench and the capacitance of the
pins after extraction. Each is a row of ``signoff/pending``.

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
corner plus 1 ns, rounded up to 100 ps: 1,800 ps at typical and slow_fast, 2,200 ps at slow and
1,600 ps at fast. The list of changes is

#. 31 to 32 and 32 to 31 (each from its complement), 31 to 0, 0 to 1, 1 to 2, 2 to 61, 61 to 62,
   62 to 63, 63 to 0 and 0 to 63 (each from its complement), and then
#. the four changes of the worst-transition study for the corner (the worst race pairing and the
   slowest access, each in both field orders), each reached by a step to its first address where
   the walk is not already there.

That is 18 changes at every corner with the study changes of commit c6a1c43 (17 at typical before). At slow the study's changes are those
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

``sizing`` prints ``sizing.area_saving_pct`` from the sizing report (``rowdec figure sizing``) after
it checks that the final stage of every wordline in signoff's netlist has the widths of the chosen
sizing, so that the figure belongs to the block simulated.

``leak`` is a deck (``rowdec bench leak``, written to ``build/rowdec64/benches/leak.sp``) that
holds EN low and every address pin low through bench inverters on their own supply, and prints
the decoder's VDD current at rest in nA.

Figures
-------

The figures below are from ``signoff run signoff/rowdec64.toml`` in ``.ci/run`` on clean clones
with an empty HOME, 2026-12-24, on a machine of eight cores shared with other runs: commit 6428dd8,
the block with its two Metal2 supply straps, and commit c6a1c43, the block with its supply grid.
Every bench ran on signoff's extraction of the block, with typical wiring at every corner. The
glitch row was also run in five mismatch samples at typical, which gave 58.40 to 58.67 mV on the
straps and 8.43 to 8.51 mV on the grid. Energy and model error are judged at typical only, and
leakage and area saving are stretch rows.

=============  =========  ==========  =======  =======  =======  =========  ======================
row            limit      block       typical  slow     fast     slow_fast  worst change
=============  =========  ==========  =======  =======  =======  =========  ======================
delay (ps)     700        straps      590.5    861.9    425.2    581.2      31 to 32 at every
                                                                            corner
delay (ps)     700        grid        480.7    737.3    333.4    475.5      31 to 32 at every
                                                                            corner
wl_rise (ps)   200        straps      146.8    198.2    115.4    140.4      61 to 62 at every
                                                                            corner
wl_rise (ps)   200        grid        104.0    150.2    76.16    99.05      0 to 1 at slow
glitch (mV)    120        straps      58.18    89.9     71.24    55.05      39 to 43 (WL35) at
                                                                            slow
glitch (mV)    120        grid        8.48     69.57    12.95    9.067      55 to 59 (WL51) at
                                                                            slow
energy (pJ)    3          straps      1.941
energy (pJ)    3          grid        1.974
model error    -15 to 15  straps      -36.77
(%)
model error    -15 to 15  grid        -22.33
(%)
leakage (nA)   20         grid        79.79                                     EN low, every address
                                                                                low
area saving    30         grid        37.64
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

On Magic's worst-case wiring extraction (``studies/worst_wiring``) the walk at slow gives 1,069 ps
on the straps and 863.9 ps on the grid, a far-end rise of 267.7 and 169.1 ps, and a glitch of 78.3
and 16.8 mV. These are the project's own figures beside signoff's, which holds typical wiring.

The walk's list has changed with the grid: the study's changes at slow come from the extracted
block, and its race pairings there moved from 32 to 1 and 39 to 43 to 42 to 11 and 55 to 59.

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

====================  ================  ================  ================
case                  delay ps          rise ps           glitch mV
                      (every row, list) (every row, list) (every row, list)
====================  ================  ================  ================
typical, schematic    359.3, 364.4      96.7, 96.7        1.5, 117.8
slow, schematic       562.3, 561.0      141.8, 141.8      1.2, 57.6
fast, schematic       247.6, 250.8      70.4, 70.4        1.8, 91.8
slow_fast, schematic  358.6, 362.0      91.8, 91.7        1.6, 56.7
slow, extracted       860.1, 865.3      193.2, 197.8      43.5, 123.3
====================  ================  ================  ================

The tool's energy per access at typical, 1.876 pJ in the sizing report, is 5.0 % under the walk's
1.974 pJ on the grid (3.4 % under the 1.941 pJ on the straps), within the 30 % of design review
finding R6.

Predecode race
--------------

Every race pairing of the worst-transition study has a positive overlap: on the schematic the old
line of one field falls 45.8 to 114.2 ps after the new line of the other rises, and on the
extracted block at slow 117.4 and 172.8 ps (``studies/worst_transition``, commit eb1ecf0). The
predecoders are therefore not yet hazard free, and the walk carries each corner's two race
pairings so that the glitch row sees them.

The sizing report prints the race margin of the chosen sizing at every corner in both field orders,
from the gate fits, with the transitions that set it: the earliest rise of a new line in one field
less the latest fall of an old line in the other, over the 56 transitions of each field. In the
tool's model the two fields are alike, so both orders give one figure.

==========  ================  =================  =================
corner      tool (ps)         sweep, A late      sweep, B late
                                                 (ps)
==========  ================  =================  =================
typical     -57.9             -76.1              -70.7
slow        -94.9             -114.2             -106.4
fast        -36.9             -50.6              -45.8
slow_fast   -60.8             -71.8              -66.3
==========  ================  =================  =================

The tool's figures are those of the sizing report of commit eb1ecf0, and the sweeps those of the
study's schematic cases on the same commit. ``tests/test_margin.py`` holds each within 22 ps of the
sweep. In both the late fall is a change of bit 0 alone and the early rise a change of bit 2
alone whose rising input is the complement copy (tool: 0 to 1 against 4 to 0; sweep at typical:
A 5 to 4 against B 7 to 3).

``studies/predecode_margin`` tried six variants of the address stage, NAND4 and predecode driver on
the schematic. Only NAND4 pfets of 13.5 um and driver nfets of 29.8 um hold the 20 ps guard, with
25.9 to 60.2 ps at the four corners in both orders, and they move the latest line rise by 55 to
119 ps. The tool has no fit of such skewed gates, so their delay can't yet enter its path model,
and the block keeps today's gates. The miss stands in ``signoff/pending`` as
``build:hazard_free_predecode``.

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
the worst-transition sweep, extracted block at slow    850 s            ``studies/worst_transition``,
                                                                        eb1ecf0
``weak_driver``, four walks on the patched block       1,605 s          ``signoff run --only spec,faults``
                                                                        on two cores, 795a756
``shorted_wordlines_glitch``, one short walk each on   about 58 s each  ``rowdec bench bridge``, the
the clean and the bridged block, with extraction                        sources of commit f2073d2
leak, typical                                          41.5 s           ``signoff sim``, 795a756
an access on the block with 8 extracted slice rows,    29.3 s           ``studies/pattern_budget``, 5d2ab0f
slow (settling 121.4 s)
=====================================================  ===============  =====================================

An access costs 24.7 CPU s at slow on the block with the wordline load alone and 29.3 s with 8
extracted slice rows of 16 columns, and settling with the operating point costs 121.4 s, so one
pattern run of a write and a read of 8 rows at slow would cost about 9.8 CPU minutes, against the
1.8 of design review finding R5 (``studies/pattern_budget``). No number of columns brings it
within that.

Signoff's extraction of the block with its grid holds 13,482 resistors (c6a1c43) against 10,781 with the
straps. Its four corner walks took 406 to 518 CPU s, against 390 to 478 s on the straps in
``.ci/run`` of commit 6428dd8, both on eight shared cores. ``.ci/run`` on a clean clone of commit
c6a1c43 was not timed on two cores.

``.ci/run`` on a clean clone of commit 6577de6, restricted to two cores (``taskset -c 6,7``), took
4,160 s, 69 minutes, against the 60 of CI. Signoff's spec check took 1,916 s and its faults
1,646 s, most of both in walks. A walk's time points follow its simulated time at the 20 ps
largest step, which the 1 % check against 2 ps rules out raising, so the levers left are the access
period and the size of the extracted netlist. The coarser extraction is to be measured on the block
with its supply grid, which removes most of today's resistors. Until then the overrun stands in
``signoff/pending`` as ``study:ci_budget``.

Faults
------

===========================  ================================================  ==========
fault                        planted as                                        must fail
===========================  ================================================  ==========
``shorted_wordlines_lvs``    ``tests/faults/shorted_wordlines.patch``: rows    ``lvs``
                             31 and 32, neighbours across the VSS rail
                             between two leaves, bridged in Metal2 from
                             drain bus to drain bus
``pitch_cut``                ``tests/faults/pitch_cut.patch``: the upper       ``drc``
                             half of the column placed 20 nm low, so the
                             poly ends of rows 31 and 32 come 160 nm apart
``weak_driver``              ``tests/faults/weak_driver.patch``: WL63's        ``spec:wl_rise``
                             final pfet at a quarter of its width (4 of 13
                             fingers, 3.06 um) in the layout generator and
                             the schematic template
``shorted_wordlines``        the bridge patch                                  ``spec:glitch``
``shorted_wordlines_glitch`` the bridge patch                                  the project's own
                                                                               glitch check
===========================  ================================================  ==========

``weak_driver`` passes LVS and DRC and fails the rise row at every corner, with 333.4 ps at
typical, 477.4 ps at slow, 237.9 ps at fast and 302.2 ps at slow_fast on WL63
(``signoff run --only spec,faults`` on two cores, commit 795a756 with uncommitted changes, and
``.ci/run`` on a clean clone of commit 6577de6). On the block with its supply grid it fails the
rise row at three corners, with 271.4 ps at typical, 407.3 ps at slow and 243.6 ps at slow_fast,
and meets it at fast with 182.4 ps (``.ci/run`` on a clean clone of commit c6a1c43), so it is still
caught.

Signoff can't extract the bridged block, because two of its ports are then one net, so
``shorted_wordlines`` gives no figure and stands in ``signoff/pending`` as a ``tool:`` row. Its own
check, ``rowdec bench bridge``, extracts the block's capacitance with Magic, joins a port that
Magic merged into another only where Magic's log names the short, and walks 0 to 31 to 32 at
typical with the walk's bench and load. It fails above the glitch row's 120 mV. The bridged block
gives 646.1 mV on WL32 as row 31 is selected, and WL31 and WL32 never reach 90 %, and the clean
block gives 1.3 mV.
