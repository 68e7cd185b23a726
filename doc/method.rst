Method
======

``rowdec`` sizes a two-level static CMOS row decoder by the method of *Fast Low-Power Decoders
for RAMs* (Amrutur and Horowitz), Section II, and draws it on the pitch of the project's bit cell.
This page gives the design of the cells that the decoder is built from and the reasons for their
sizes. The sizing tool itself, with its gate fits and methods, is not built yet and is listed in
``signoff/pending``.

All lengths are drawn lengths. Every device is an ``sg13_lv_nmos`` or ``sg13_lv_pmos`` at
L = 0.13 um.

Bit cell
--------

``sram6t`` is a six-transistor cell. Each storage node has a pull-down (PD), an access device
(AX) and a pull-up (PU).

======  ==========  ==============================================
device  W (um)      reason
======  ==========  ==============================================
PD      0.50        read stability at fs, where the read SNM is least
AX      0.20        the least wordline load that meets every floor
PU      0.15        the kit's least width, for writability at sf
======  ==========  ==============================================

The sizes were chosen by the study in ``studies/cell_margins``, which sweeps PD over 0.30 to
0.50 um and AX over 0.20 to 0.30 um at the four corners of the specification and at fs. Every
candidate of the grid meets the floors of the study (hold SNM 0.2 VDD, read SNM and write trip
0.1 VDD at every corner). AX is set to the narrowest width tried, because the two access gates of
every cell are the load that the word driver drives. With AX at 0.20 um, the widest PD gives the
largest worst-case margin: a read SNM of 0.203 VDD at fs and a write trip of 0.237 VDD at sf.
Over 50 mismatch samples at typical the least read SNM is 0.200 VDD and the least write trip
0.239 VDD. The wider PD also makes the cell taller, which leaves more finger height for the word
driver on the same pitch.

Figures of this section: ``python3 studies/cell_margins/margins.py`` of 2026-12-24, whose
``README.rst`` holds the full tables. The pattern test of ``slice16`` will check the cell in an
array through the decoder, and is not built yet.

Bit-cell layout
---------------

The cell is 2.900 um wide and 2.625 um high, and its height is the wordline pitch. The n devices
lie in one strip near the bottom edge (BL, AX, Q, PD, VSS, PD, QB, AX, BLB), and the p devices in
one strip near the top edge. The inverter gates run straight across both strips. Q and QB reach
the opposite inverter's gate through two Metal1 tracks between the strips.

=====================  ========================================================
net                    layer
=====================  ========================================================
WL                     Metal1, across the cell 0.18 um above the VSS rail
BL, BLB                Metal2, down the cell
VSS, VDD               Metal1 rails on the bottom and top edges, with their ties
=====================  ========================================================

The rails, ties and well are centred on the cell edges, and rows are mirrored in pairs, so
neighbouring rows share each rail and tie. The access gates reach the Metal1 wordline through
poly contacts below the n strip. The pull-down source crosses the wordline to the VSS rail in a
short Metal2 strap. Where the access channel is narrower than a contact, the active widens
around the contacts (0.14 um from the gate) and the cell grows by 0.12 um in width.

The wordline keeps the least Metal1 space to the VSS rail. In Magic's extraction of the cell the
wordline has 1.28 fF of wiring capacitance, 0.95 fF of it to VSS, and by the kit's extraction
rules most of that is the sidewall to the rail. A space of 0.30 um would cut about a fifth of the
row's capacitance. It was not taken, because each 0.06 um of cell height grows a 64 x 64 array by
about 700 um2, more than the word drivers would shrink.

Wordline load
-------------

The load of a row is the charge that its wordline delivers as it rises to VDD, divided by VDD,
with both bitlines at VDD and alternating data. It is measured at typical (tt, 1.20 V, 25 C) on
one schematic ``sram6t`` for the two access gates, and on 64 extracted cells strung on their
wordline for the row.

Every figure is given on two device bases. The extracted netlists set ``pre_layout=0`` on every
device, while a schematic keeps the model's default ``pre_layout=1``, which adds fringe and
overlap capacitance in the kit's lv model. The study moves a netlist to the other basis by
rewriting ``pre_layout`` on every device of a copy. The rows are also given on two wirings.
Typical wiring is the netlist of ``signoff extract``. Worst-case wiring is the study's own
extraction in the kit's Magic style ``ngspice(hrhc)``, which takes the high-end resistances and
capacitances of the wiring.

==============================  =============================  =============================
figure                          pre_layout=0 (as extracted)    pre_layout=1 (model default)
==============================  =============================  =============================
access gates of one cell        0.410 fF                       0.529 fF
64 cells, typical wiring        107.6 fF                       115.2 fF
64 cells, worst-case wiring     115.9 fF                       123.6 fF
==============================  =============================  =============================

=====================================  ============  ============
wordline wiring of one cell            typical       worst case
=====================================  ============  ============
capacitance, extracted by Magic        1.278 fF      1.409 fF
Metal1 resistance across the cell      1.99 ohm      2.45 ohm
=====================================  ============  ============

Magic gives each cell's wordline as one node, so the resistance across a cell is placed between
neighbouring cells of the row. It is the drawn wordline at 0.110 and 0.135 ohm per square, the
Metal1 sheet resistances of the two styles.

On every basis the row is 64 times the access gates and the wordline wiring of one cell, within
0.5 %. The two device bases differ by 0.119 fF a cell in the gates alone (7.6 fF in the row), and
the two wirings by 0.132 fF a cell (8.4 fF in the row). The heavier basis, worst-case wiring with
``pre_layout=1``, gives 123.6 fF, about twice the 60 fF that the plan's budgets assume, and about
three quarters of it is wire. The final-stage floor is held on this basis until the difference
between the two device bases is understood. The cell margins study, with its own testbench,
gives 0.530 fF for the access gates on the default basis.

The worst-case netlists are written by ``studies/final_stage/wiring.py`` and ``extract.tcl.j2``
from ``build/mag``, in the way that ``signoff extract`` works. Magic extracts the capacitance in
a pass without resistance and the resistor network with ``extresist``, and the capacitance of each
net is spread over its resistor nodes. The ports keep the schematic's order, and the storage nodes
of ``sram6t`` are named q and qb. In the hrhc style the bit cell holds 3.344 fF of wiring
capacitance against 3.043 fF at typical (+9.9 %), 1.409 fF of it on the wordline (+10.3 %), and
``wldrv2`` holds 24.91 fF against 22.73 fF (+9.6 %). The same script in the nominal style
``ngspice()`` finds the typical wiring capacitance of both cells to five digits, the same row of
107.6 fF, and a far-end rise within 0.3 ps of the netlist of ``signoff extract``. The study
checks the first of these on every run, so that both extractions are of one layout.

Figures of this section: ``make``, ``signoff extract signoff/rowdec64.toml sram6t wldrv2`` and
``python3 studies/final_stage/rise.py`` of 2026-12-24, on a clean clone of
commit 64148bf.

Word driver
-----------

The sizes of ``wldrv2`` are arguments of its generator. Until the sizing methods exist, the
default sizes are a hand logical-effort estimate, checked by ngspice at the slow corner (ss,
1.08 V, 125 C).

=============  ==================  ======================================
stage          drawn W (um)        folded as
=============  ==================  ======================================
NAND2 n        2.00 each input     4 series pairs of 0.500 um
NAND2 p        2.00 each input     4 fingers of 0.500 um
inverter n     6.045               13 fingers of 0.465 um
inverter p     12.025              13 fingers of 0.925 um
=============  ==================  ======================================

The final inverter is sized first, at a fan-out of about 4.5 into the row as extracted on typical
wiring, and about 5 on the heavier basis below. At about 1.3 fF per um of gate width (the access
gates on the default basis), its input is near 24 fF, and the NAND2 then runs at a stage effort
near 6. Finding R1 of the design review requires the far-end rise at the slow corner to stay at or
below 176 ps, which puts a floor under the final stage. The floor is the least final inverter Wn,
with Wp = 2 Wn, that meets this limit at the swept width and every wider one. It is found by a
sweep of a schematic inverter after a NAND2 of the default size, driving the row of 64 extracted
cells, on two bases.

=========  ==================================  ========================================
basis      wiring of the row                   devices
=========  ==================================  ========================================
heavier    worst case (study, hrhc)            every device at pre_layout=1
typical    typical (signoff extract)           cells at pre_layout=0, driver at 1
=========  ==================================  ========================================

=========  ==============  ========  ==============  ========
Wn (um)    rise, heavier   delay     rise, typical   delay
=========  ==============  ========  ==============  ========
3.0        253.5 ps        226.9 ps  223.7 ps        212.4 ps
4.0        206.6 ps        218.2 ps  184.0 ps        206.7 ps
4.2        200.4 ps        217.9 ps  178.7 ps        206.7 ps
4.4        194.8 ps        217.8 ps  174.1 ps        207.0 ps
4.6        189.9 ps        218.0 ps  170.1 ps        207.5 ps
4.8        185.5 ps        218.4 ps  166.5 ps        208.2 ps
5.0        181.6 ps        219.0 ps  163.3 ps        209.0 ps
5.2        178.2 ps        219.8 ps  160.5 ps        210.1 ps
5.4        175.1 ps        220.7 ps  158.0 ps        211.2 ps
5.6        172.3 ps        221.7 ps  155.8 ps        212.4 ps
5.8        169.9 ps        222.9 ps  153.9 ps        213.8 ps
6.0        167.7 ps        224.2 ps  152.2 ps        215.2 ps
7.0        160.8 ps        232.4 ps  147.2 ps        224.0 ps
8.0        160.2 ps        244.8 ps  147.8 ps        236.6 ps
=========  ==============  ========  ==============  ========

The floor is Wn = 5.4 um on the heavier basis (5.34 um by linear interpolation between the swept
widths), which sets it, and 4.4 um on the typical basis (4.32 um).

The extracted ``wldrv2`` at its default sizes drives the same row at the slow corner as follows.
The margin is to the 176 ps floor.

==========================  ==========================  ========  ========  =======
wiring                      devices                     rise      delay     margin
==========================  ==========================  ========  ========  =======
typical (signoff extract)   all at pre_layout=0         145.7 ps  214.2 ps  30.3 ps
typical (signoff extract)   cells at 1, driver at 0     152.1 ps  217.6 ps  23.9 ps
typical (signoff extract)   all at pre_layout=1         168.9 ps  261.4 ps  7.1 ps
worst case (study, hrhc)    all at pre_layout=0         156.3 ps  222.8 ps  19.7 ps
worst case (study, hrhc)    cells at 1, driver at 0     162.9 ps  226.3 ps  13.1 ps
worst case (study, hrhc)    all at pre_layout=1         179.7 ps  270.6 ps  -3.7 ps
==========================  ==========================  ========  ========  =======

Worst-case wiring costs the leaf about 11 ps of rise. On the heavier basis the leaf misses the
floor by 3.7 ps, although its inverter is wider than the floor that the sweep finds. It is 12 ps
slower there than the schematic inverter of 6.0 um, which carries none of the leaf's wiring and
no junction area. The default sizes are therefore not shown to meet R1 on the heavier basis.

Delay is taken from the NAND2 input at 50 % to the far end of the wordline at 50 %. Every
transient starts from the operating point, with the data held by ``.ic``. A start with ``uic``
would leave the driver's nodes and the resistor nodes of every extracted net at 0 V, which lifts
the wordline before the input edge and shortens the delay. The sizing methods will choose the
word-driver input size against the predecode wire, as Section II of the paper describes, and
replace this estimate.

Figures of this section: ``make``, ``signoff extract signoff/rowdec64.toml sram6t wldrv2`` and
``python3 studies/final_stage/rise.py`` of 2026-12-24, on a clean clone of
commit 64148bf.

Word-driver layout
------------------

``wldrv2`` holds two rows, each exactly one bit-cell pitch high, mirrored about the VDD rail that
they share. Its height is exactly twice the height of ``sram6t``. A row reads from left to right:

* the tie column, a substrate tie across the VSS rail and a well tie across the VDD rail, each
  two contacts wide, under the Metal2 straps of VSS and VDD that join the rails of every row in
  the column;
* the two input stacks, from a Metal3 input bar down to a Metal1 gate lane;
* the NAND2, with polys in the order A B B A and every n series pair on its own inner node;
* the hand-over, where the NAND2 output turns down in Metal1 to a poly contact on the inverter's
  gate bar;
* the inverter, its drains joined by a Metal1 bus on the gate bar;
* the wordline, which leaves the row in Metal1 at the bit cell's wordline lane, on the edge that
  abuts the array.

The rows hold no tie strips of their own. Every finger ends 270 nm from the shared row edge, which
is the gate end of 180 nm plus half the poly space, so the gates of the mirrored rows keep the
poly space across the VDD rail and across the VSS rail to the next leaf. That leaves 2.085 um of
each 2.625 um row to the fingers and the gap between them. Source contacts sit at the outer end of
each finger, so that their straps to the rails stay short and clear the lanes. Drain contacts
stay 0.46 um, and NAND2 output contacts 0.435 um, from the rail at their finger's end. With the
lanes this sets the least finger at 0.34 um, and at 0.32 um for the NAND2 n fingers.

The NAND2's p drains join on a Metal1 line between lane B and the p fingers, and each n output
reaches that line through a Metal2 link. The line runs on past the last NAND2 node and turns down
to the inverter's gate bar, so the hand-over needs no Metal2. The NAND2 ends on a source node at
every size, because the node pattern starts on an output where the pair count is odd. Its only
Metal2 is then the output links, and the predecode tracks start one Metal2 space past the last
of them. The line must fit between lane B and the p source straps, which holds a NAND2 n finger
to at most 0.57 um.

Each input is a Metal3 bar that spans the eight predecode tracks of its field. The sixteen
predecode wires run in Metal2 at a pitch of 0.41 um over the end of the NAND2, the hand-over and
the inverter, and a via from any track of the field lands on the bar. Metal3 is used for the bars
because the rows have no free Metal1 lane under the tracks. Every finger's source strap crosses
from the devices to a rail.

Fingers are folded as the fewest that fit the row. Each finger is the share of its total rounded
up to the 5 nm grid, or the least finger where the share is narrower. A size that falls between
two finger counts therefore draws at the next drawable size up, and every size between the least
and the most of the generator is drawable. A NAND2 of 1.0/1.0 um draws as two pairs of 0.50 um.
``wldrv2.drawn`` gives the widths as drawn, which are at least the widths asked, and the schematic
template is rendered with them, so the drawn and the schematic sizes agree exactly.

=========  =========================  ==================================================
size       bounds                     reason
=========  =========================  ==================================================
NAND2      0.30 to 8.0 um each        a larger NAND2 would need a tie column inside it
inverter   0.30 to 100 um each        137 fingers at the most, with tie columns between
L          0.13 um                    the gate pitch is drawn for the least length
=========  =========================  ==================================================

The well has one lower edge under the NAND2 and the inverter where their fingers allow it, and
otherwise steps between them, which widens the hand-over by 0.41 um. At the array edge it steps
up to the bit cell's well where it would come within 0.31 um of the cells' n strip, as it does at
the default sizes.

One tie column reaches every N+ area of the default leaf within 12.63 um, against the 20 um of
LU.b. An inverter that would reach farther is split into groups of an even finger count, and a
tie column stands between groups, so that every N+ area lies within 19.5 um of a tie. With the
array's ties removed from ``drvtile``, the column of the leaf still reaches the far end of two bit
cells at 18.84 um. Both figures are measured by ``rowdec/rules.py`` on the written GDS and agree
with the generator's own within 5 nm (``tests/test_geometry.py``).

At the default sizes the leaf is 14.010 um wide:

================  ========  ==================================================
part              um        content
================  ========  ==================================================
ties and inputs   1.975     tie column under the supply straps, input stacks
NAND2             4.380     four series pairs, eight gates
hand-over         0.210     active space between NAND2 and inverter
inverter          6.930     13 fingers
wordline exit     0.515     jog to the wordline lane, step up to the array's well
================  ========  ==================================================

The parts come from ``wldrv2.breakdown``. The tracks span 6.35 um and end 11.845 um from the
left edge. They set the width where the inverter has 8 fingers or fewer, and the frame says so
(``wldrv2.frame()["set_by"]``). With the NAND2 at its default size and Wp = 2 Wn:

========  =======  ==========  ========
Wn (um)   fingers  width (um)  set by
========  =======  ==========  ========
3.0       7        11.900      tracks
3.5       8        11.900      tracks
4.0       9        11.970      devices
4.4       10       12.480      devices
5.0       11       12.990      devices
6.0       13       14.010      devices
========  =======  ==========  ========

The generator was also run at 31 sizes, the least, the most, five chosen sizes near the edges of
the bounds and 24 sizes drawn at random (seed 1, evenly in log between the bounds), and every leaf passed the
kit's DRC deck and LVS in ``signoff``. Figures of this section: ``python3 -c`` on
``wldrv2.frame`` and ``wldrv2.breakdown``, ``python3 studies/leaf_sizes/sweep.py`` and
``make rules``, of 2026-12-24, on a clean clone of commit 64148bf.

CI signs off a second leaf, ``wldrv2_long`` (NAND2 3/3 um, inverter 30/60 um, 62 fingers), whose
inverter holds two tie columns and whose well steps, so that both paths of the generator pass
DRC and LVS on every run.

The tile ``drvtile`` places two ``wldrv2`` beside four rows of two ``sram6t``. It is signed off
with the cells, so that DRC judges the abutment of word drivers, array and mirrored rows, and LVS
judges that every wordline joins its driver to its cells.
