Method
======

``rowdec`` sizes a two-level static CMOS row decoder by the method of *Fast Low-Power Decoders
for RAMs* (Amrutur and Horowitz), Section II, and draws it on the pitch of the project's bit cell.
This page gives the design of the cells that the decoder is built from, the reasons for their
sizes, and the sizing tool: its gate characterisation, its models and its methods, with the
sizing that it gives ``rowdec64``.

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

The sizes of ``wldrv2`` are arguments of its generator. Its default sizes are a hand
logical-effort estimate, checked by ngspice at the slow corner (ss, 1.08 V, 125 C). The sizing
tool's choice for ``rowdec64`` is given under Sizing of rowdec64 below.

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
the wordline before the input edge and shortens the delay.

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

Gate characterisation
---------------------

``rowdec characterise --corner NAME`` measures every gate that the decoder is built from at one
corner of ``signoff/rowdec64.limits.toml`` and writes ``build/gates/NAME.json``. All benches of a
corner are one deck, rendered from ``rowdec/templates/gates.sp.j2``, and run in one batch ngspice
process with one thread and one model load.

====================  ===================  ===========  ==============================================
gate                  n devices            p devices    inputs
====================  ===================  ===========  ==============================================
inverter              1.0 um               2.0 um       a
NAND2, NAND3, NAND4   k um each, k inputs  2.0 um each  a1 (nearest ground) to ak
address stage         1.0 um each          2.0 um each  a; two inverters and a transmission gate
skewed line driver    2.0 um               1.5 um       a; drives a predecode line
skewed NAND2 to 4     k um each, k inputs  5.0 um each  a1 (nearest ground) to ak; a predecoder's NAND
====================  ===================  ===========  ==============================================

A predecoder of one NAND is built of the skewed NAND and the skewed line driver, so that its line
falls faster than it rises and an old line falls before a new one rises (design review D6). Their
shapes come from ``studies/predecode_margin``. The skew's slower rise is in their fits, so it
enters the path delay of every method.

The address stage drives its true copy through two inverters, and its complement through the
first inverter and an always-on transmission gate, so both copies pass two devices after the
pin's inverter and arrive together. The sizing counts it as one stage of n1, fitted whole.

Every device is folded into two fingers of half its width at L = 0.13 um, each finger with
diffusion of its own as the extracted netlist gives it, and at ``pre_layout=0``, the basis of the
extracted netlist that signoff simulates. A gate at scale s has 2 s such fingers. The word
driver's NAND2 and inverter are measured again at ``pre_layout=1``, for the heavier basis on
which the rise floor of R1 is held (finding C2 of the design review).

For each gate, input and fan-out h of 1, 2, 3, 4, 6 and 8, five copies stand in a chain, each h
times the scale of the one before, so that every load is a gate which itself drives a fan-out of
h. The third copy is measured, so its input edge is made by a copy of itself at the same fan-out.
Unused NAND inputs are tied to VDD. The bench measures the delay from input to output at 50 % and
the 10 to 90 % output transition, for the rising and the falling output apart. The second edge of
each bench is timed from half the period, so that a dip after the first edge is not taken for it:
without that, the driver's shape of ``inverter_skewed`` at fan-out 8 at fast dipped under 90 % of
VDD just after its rise, and its falling transition read 2,917 ps, in a first run of the
candidate shapes of ``studies/predecode_margin`` made before the timing was added (2026-12-25). The inverters are
measured once more with their input driven at fan-outs of 1, 3, 6 and 9, which gives how their
delay and output transition follow their input transition. The input capacitance of a gate is
the charge that a source delivers into the unit gate, loaded by a fan-out of four, averaged over
both edges and divided by VDD.

The delay of each edge is fitted to a line in h. The inverter's slope is tau of that edge, and g
and p of every gate are its slope and intercept in units of tau. The sizing methods take g, p and
tau as the mean of the two edges, and the path delay below keeps them apart. The transitions are
fitted to lines in h, and the inverters' dependence on the input transition to a plane in h and
input transition. No fitted value is typed into the code.

At each corner, with the slowest address input of the NAND4 (a2, next to EN) and the slower copy
of the address stage:

==========  =======  ========  =====  =============  =============  =============  =============
corner      tau ps   FO4 ps    p inv  NAND2 a1 g, p  NAND3 a2 g, p  NAND4 a2 g, p  address g, p
==========  =======  ========  =====  =============  =============  =============  =============
typical     10.60    52.0      0.91   1.21, 2.00     1.46, 2.84     1.71, 4.48     1.73, 3.92
slow        16.74    82.9      0.95   1.20, 2.07     1.43, 2.95     1.66, 4.64     1.74, 4.10
fast        7.00     34.3      0.90   1.24, 1.97     1.52, 2.80     1.80, 4.44     1.74, 3.80
slow_fast   10.56    51.9      0.91   1.19, 1.95     1.42, 2.76     1.65, 4.34     1.74, 3.96
==========  =======  ========  =====  =============  =============  =============  =============

The unit inverter's input is 4.00 fF at slow and 4.20 fF at typical, and 5.66 fF and 5.98 fF at
``pre_layout=1``. No delay point lies more than 2.5 ps off its line at slow, and no transition
point more than 11 ps but those of the skewed line driver's rising output, which lie up to 20.5 ps
off. The plain inverters' delay and output transition each grow by 0.26 to 0.30 ps for every
picosecond that their input edge is slower than a copy of itself would make it, and the skewed
driver's by 0.20 to 0.41 ps.

The table and the figures above are those of ``.ci/run`` on a clean clone of commit 09ca651
(2026-12-25). Against commit ab7764a, the slow corner is unchanged, typical moved in its last
digit, and the fast corner moved: tau from 6.94 to 7.00 ps, the inverter's p from 0.96 to 0.90,
and the NAND4's g from 1.82 to 1.80. The fits at fast had
already moved in a first run of the deck with the skewed gates added and before the second edges
were timed from half the period, so the move comes with the larger deck, whose benches share one
transient and its time steps; it was not looked into further.

The fits are checked against second simulations in ``tests/test_second_simulation.py`` at slow,
and against the extracted default ``wldrv2`` of the final-stage study:

==============================================================  ========  =========
case                                                            fit       simulated
==============================================================  ========  =========
FO4 inverter, rising output, four separate unit loads           79.7 ps   78.7 ps
FO4 inverter, falling output                                    86.2 ps   85.6 ps
inverter, NAND4 (a2), inverter into a 64-cell RC wordline       253.6 ps  236.9 ps
the same, far-end rise                                          124.5 ps  116.4 ps
extracted ``wldrv2``, typical wiring, delay                     223.4 ps  214.2 ps
extracted ``wldrv2``, typical wiring, far-end rise              142.9 ps  145.7 ps
extracted ``wldrv2``, worst-case wiring, far-end rise           154.3 ps  156.3 ps
extracted ``wldrv2``, heavier basis, far-end rise               174.7 ps  179.7 ps
==============================================================  ========  =========

With every edge of the three-stage chain swapped the model gives 280.6 ps, further from the
simulation. The leaf's fit is the tool's word-driver model at the leaf's drawn sizes, whose NAND2
input edge comes from a copy of itself, while the study drives the NAND2 from a 50 ps ramp.
Figures of this section: ``.ci/run`` and the same scripts on its build, on a clean clone of commit
ab7764a, 2026-12-24; the extracted leaf is the final-stage study's run on commit 64148bf.

Sizing models
-------------

``rowdec size`` sizes a decoder from its rows, cells a row, wire figures and limits, whose
defaults are those of ``rowdec64``. The slow corner takes worst-case wiring and the other corners
typical wiring. The fast corner's best-case wiring is taken at typical, because no best-case
figures exist yet.

============================  =================  =================  ============================================
figure                        typical            worst case         source
============================  =================  =================  ============================================
wordline R, one cell          1.99 ohm           2.45 ohm           final-stage study
wordline wiring C, one cell   1.278 fF           1.409 fF           final-stage study
access gates, one cell        0.410 fF           0.529 fF           final-stage study, pre_layout=0 and 1
drawn wires of ``rowdec64``   ``ngspice()``      ``ngspice(hrhc)``  the block's frame and the kit's Magic rules
address pin                   35 fF              35 fF              the most input capacitance at any corner
delay target                  665 ps at slow                        the plan's target (design review E1)
far-end rise                  176 ps at slow                        design review R1
============================  =================  =================  ============================================

Every wire that the block generator draws between two gates enters the delay, rise and energy
models (``rowdec.sizing.wires``). The lengths and neighbours come from ``rowdec64.frame`` at the
sizes of the block that the chosen sizing draws, and the R and C per unit from the area, fringe,
sidewall and overlap capacitances, sheet resistances and contact resistances of the kit's Magic
extraction rules, in the typical style ``ngspice()`` and the worst-case style ``ngspice(hrhc)``.
Each kind of wire is figured as the study of the model gap (``studies/model_gap``) first did by hand,
where the hand figures lay 8 to 15 % under signoff's extraction in C and within 5 % in R:

==================  ====================================================================================
wire                in the model
==================  ====================================================================================
address net         the stage's output run, its Metal2 (field A) or Metal3 (field B) column, the Metal1
                    lanes of its NAND4 inputs and their gate poly outside active; the field's net of
                    most C, and R to its farthest NAND4 gate; the column's coupling to the neighbouring
                    columns is counted twice on the path, because in the worst change every neighbour
                    switches the other way
EN net              the same parts of the EN column, on the EN path
predecode line      the driver's run, the Metal2 track, and each fed row's Metal3 bar, stack, lane and
                    NAND2 gate poly; the field's line of most C, and R to the NAND2 of its top row
wordline exit       the final inverter's drain straps, the Metal1 bus and the exit to the block's edge,
                    added to the row's C and, as a lumped R, ahead of it
==================  ====================================================================================

The address net's C loads the address stage, whose input the pin fixes, and its Elmore delay
R (C/2 + C of the NAND4 inputs) is added to the path; in LB the column is the constant effort
g C/C_pin and its Elmore delay without the gates. The supply rails and grid, the NAND2 output link
inside the leaf and the slower input edge that a column gives the NAND4 are not in the model
(``studies/model_gap`` puts them at 15.4, about 5 and about 46 ps of the typical path of commit
782f975). For a decoder that the generator does not draw, each predecode line takes the per-um
figures of the predecode wire study (0.440 and 0.515 ohm/um, 0.496 and 0.550 fF/um) over the
column and a route of 20 um, and no other wire is seen. ``rowdec size`` sizes ``rowdec64`` first
with the wires of the block at its default sizes, then again with those of the block that the
chosen sizing draws, until the chosen sizing's drawn sizes come back unchanged. A route given on
the command line keeps the per-um figures.

The decoder is split into two predecoders of n/2 address bits each, the larger first where n is
odd. A predecoder of up to three bits is one NAND of the bits and EN, with EN on the input
nearest ground. A wider one ANDs two groups, each a NAND and an inverter, in a NAND2. n1 counts
the address stage, the predecoder's logic and an odd number of inverters, so that the predecode
line is active high. n2 counts the NAND2 and an odd number of inverters, and is even. Each
address copy drives half the NAND gates of its predecoder (four of eight in ``rowdec64``), and
each predecode line drives the NAND2 of every row that it selects (eight in ``rowdec64``).

The methods minimise the delay D of the architecture, in which the predecode wire is an Elmore
term with the NAND2 loads at its far end, and the wordline one with its gate load spread along
it. The reported delay follows the edges of the selected wordline rising, through the slower
address copy and the slowest used input of each gate, from the fits of each edge. Each inverter's
input edge is compared with that of a self-loaded copy, and its delay and transition are
corrected by the fitted sensitivities.

The far-end rise is the final inverter's rising transition into the whole row, with the
wordline's own Elmore delay added in full as a single pole of 2.2 RC. For the three-stage chain
above that gives 124.5 ps against 116.4 ps simulated. Added in quadrature, the wire term would
give 106.3 ps, which is below the simulation, so the full sum is kept (both from the gate tables
of the clean clone of commit 47530fe). The rise limit is held on the
heavier basis: the final inverter and the NAND2 ahead of it at ``pre_layout=1``, the access gates
at 0.529 fF and worst-case wiring. The rise on the basis of the extracted netlist is reported
beside it.

The energy of an access is VDD squared times the capacitance that rises in it, since a falling
node draws nothing from VDD. A node is the input of every gate that it drives and the output of
its driver, p C / g for a gate of input C. In an access every node of one predecoder chain after
the address stage rises in each predecoder, in the new line's chain or in the old one's, one
address copy rises for each address bit that changes, taken as half the bits of the field, and
every node of one word-driver chain rises, the wordline among them. The internal node of the
address stage, the series nodes of the NANDs, short-circuit current and leakage are not counted.

The area of a sizing is the outline of ``rowdec64`` as the block generator draws it
(``rowdec.cells.rowdec64.frame``, described in ``doc/rowdec64.rst``): the 32 leaves at the width
that ``wldrv2.frame`` gives, and below them the rows of the EN stage, the address stages and the
predecode lines, each at the least height that fits the block's width, at the width that gives
the least area. The tool therefore predicts exactly the area that the layout has. The EN stage's
second inverter is not on the address path; the tool sizes it to drive the 16 EN inputs at a
fan-out of four. Where the generator can't draw a sizing (a row count other than 64, another
predecoder chain, or a word driver of more than two stages) a 64-row sizing has no area, and
another decoder's area is an estimate: the leaf column plus the predecoders at the default leaf's
area per micron of device width (1.411 um2/um).

Sizing methods
--------------

Every method sizes at the slow corner and holds the far-end rise there. LB, OPT, H1 and H2 size
the word driver for speed with the last fan-out held to the self-loaded floor (Wn = 5.51 um into
the row of ``rowdec64``, from the run on the clean clone of commit ab7764a), and widen the final
inverter in grid steps where the NAND2's edge still leaves the rise above the limit. The word
driver is snapped to what ``wldrv2`` draws before it is judged, so every method's delay, rise and
area are those of a drawable leaf; the word driver's sizes are clamped to the leaf's bounds in one
place (``model.word_sizes``), which takes a NAND2 or inverter asked past its most to the largest
that the leaf draws within it (6.84 um of NAND2 and 49.955 um of inverter n width, since a larger
finger count draws up to a grid step a finger past the width asked). Every method also holds the
predecode race margin's 20 ps guard at every corner in both field orders: OPT, H1 and the trade
curve pass over a sizing that misses it, H2 and the area method fail with the reason where theirs
does, and the area method counts it among the limits that a sizing must meet. A decoder whose
predecoders have two NAND stages has no margin figure and is not held to one. A heuristic or the
area method that finds no sizing is printed as failed, with its reason, beside the others; without
the area method's sizing nothing is chosen, the table still prints, and ``rowdec size`` ends with
that reason on one line and writes no report. Where the fastest sizing that the generator draws
(OPT, or where OPT's word driver has more than two stages, the fastest of two) misses the delay
target, the tool prints the miss and the area method takes the least area within 5 % of that
sizing's delay instead; with a target given on the command line the miss is refused. A sizing that
meets its limits on the wires of the pass is judged again on the wires of the block that it draws.
Both predecoders of ``rowdec64`` are drawn at one size, the larger of each stage, and every method
sizes them so.

The area method searches every size at once: the address stage (its input, held to the 35 fF pin
at most), the NAND4 and the line driver of the predecoders, the word driver's NAND2 and its final
inverter. It starts from the fastest sizing that the generator draws and moves each size in turn,
and each pair of sizes with one smaller and the other larger, by factors of 1.5, 1.2, 1.08 and
1.03 in that order, taking at each step the move to the least drawn area that still meets the
delay target and the rise limit at slow and the race margin's guard at every corner, on the wires
of the pass and on those of the candidate's own block, until no move saves area. The cheap figures
are judged first and the block's frame last, and the frame plans the rows of each kind of gate
once for each size of those gates. The word driver keeps two stages, the only leaf that the
generator draws, so four-stage drivers are not searched (``build:word_driver_four`` on
``signoff/pending``); the predecoders keep the stage counts of the start, which for ``rowdec64`` are
the three stages that the generator draws. The EN stage follows the NAND4 at a fan-out of four.
The same search, started at each target from the sizing of the tighter target before it, gives
the area curve below, so the area never grows as the target loosens.

In the margin, each address net takes its own wires, and its coupling to a neighbouring column is
counted twice where the neighbour switches the other way in that transition, once where it is
static and not at all where it switches the same way. The other field's column under or over it,
whose transition is not known there, counts twice on a falling old line and not at all on a rising
new one. Field B's columns in Metal3 are longer and carry twice field A's coupling, so its old
line falls late: with the NAND4 pfets at 2.5 times the plain share, no sizing held the guard in
the order where B is late (6.5 ps at slow_fast on the block of commit 782f975), and the pfets are
3 times the plain share since. The model leaves out the NAND4's input slope, under which a skewed
NAND switches early on a slow falling input and late on a slow rising one, so it errs on the
short side of the margin (Predecode race in ``doc/rowdec64.rst``).

=======  ===============================================================================================
method   search
=======  ===============================================================================================
LB       real n1 (from the logic's stage count to 10), n2 (2 to 10) and x, by nested golden sections;
         D is convex in each, so LB never exceeds OPT
OPT      every n2 of 2 to 10 and every NAND2 width of 0.30 to 8.0 um in 0.05 um steps, each predecoder
         at its fastest n1
H1       the NAND2 of LB, both chains then at their fastest stage counts
H2       n2 of LB rounded to an even count, the NAND2 from a fan-out of four (the last stage held by the
         rise limit), the predecoders at their fastest n1
trade    OPT's stage counts, the NAND2 reduced in 0.05 um steps, both chains re-sized for speed, until
         no final inverter holds the rise
area     every size (address stage up to the pin, NAND4, line driver, NAND2, final inverter) by a local
         search of single and paired moves from the fastest drawable sizing; the least drawn area that
         meets the target, the rise and the guard, and of equal areas the larger final inverter
=======  ===============================================================================================

Sizing of rowdec64
------------------

``rowdec size`` prints the table and writes ``build/rowdec64/sizing.json``. Delay is the path
delay from the address pin to the far end of the selected wordline with the edges followed, at
each corner. D is the paper's delay of the same path at slow with the edges averaged, the figure
that LB bounds, so that LB and the other methods are compared on one basis. Rise is at slow on
the heavier basis, energy at typical, and area as above. Every sizing is judged on the wires of
the block that it draws.

=======  =====  ==  ===============  ===============  =======  =====  =====  =========  =====  ====  ======  =====
method   n1     n2  fan-outs, pre-   fan-outs, word   typical  slow   fast   slow_fast  D      rise  energy  area
                    decoder          driver           ps       ps     ps     ps         slow   ps    pJ      um2
                                                                                        ps
=======  =====  ==  ===============  ===============  =======  =====  =====  =========  =====  ====  ======  =====
LB       3.65   2   x = 14.82 fF                                                        706
OPT      3      2   4.8 2.9 4.7      2.7 3.4          505      824    356    501        740    132   2.676   6799
H1       3      2   4.9 3.0 5.0      2.4 3.1          509      831    361    505        747    124   2.833   7537
H2       3      2   4.8 2.8 4.4      3.1 4.0          506      829    354    502        746    147   2.519   5548
area     3      2   4.1 3.5 4.9      2.9 5.5          517      850    359    514        764    173   2.034   4202
=======  =====  ==  ===============  ===============  =======  =====  =====  =========  =====  ====  ======  =====

No sizing meets the 665 ps target at slow on the model with the drawn wires: OPT, the fastest, gives
824 ps. The tool prints the miss, and the area method then takes the least area within 5 % of OPT's
delay (865.5 ps). The chosen sizing gives 850 ps at slow, a rise of 173.4 ps, and an area 38.2 %
below OPT's; searched over every size, it shrinks the address stage under the pin's most and the
NAND4 and line driver below their sizes for speed, where the search of two sizes (commit 3a8b52d)
kept them at their sizes for speed and drew 4,719 um2 at 834 ps. LB's D of 706 ps lies under every
method's, 34 ps under OPT's. OPT gains 26 ps over the area method for 62 % more area.

==================  ==============  ==============  ==========================================
stage               n W (um)        p W (um)        note
==================  ==============  ==============  ==========================================
address stage       6.825           13.65           each of its three devices, pin 30.0 fF at
                                                    fast, under the 35 fF most
EN stage, second    19.115          38.225          drives 16 NAND4 EN inputs and its net
NAND4, skewed       4.0             5.995           each input, drives one predecode chain
line driver,        18.17           13.625          drives a line of 154.0 fF of wire and eight
skewed                                              NAND2
NAND2               2.765           2.765           each input, ``wldrv2`` nand_wn and nand_wp,
                                                    drawn at 2.775 and 3.2 in five fingers
final inverter      5.46            10.92           ``wldrv2`` inv_wn and inv_wp
==================  ==============  ==============  ==========================================

The block at these sizes is 14.57 um by 288.42 um, 4,202 um2, of which the word-driver column takes
2,448 um2; the part below row 0 is 120.4 um tall. The sizes as the block draws them, folded into
fingers, are in ``doc/rowdec64.rst``. The NAND2 runs at a fan-out of 2.9 into the final inverter,
which runs at 5.5 into the row. The wires of the chosen block are below, the address nets and lines
those of most C in each field.

==============  ===================  ===================  ===================  ===================
wire            typical C (fF)       typical R (ohm)      worst-case C (fF)    worst-case R (ohm)
==============  ===================  ===================  ===================  ===================
address net A   38.8 (19.4 coupled)  81.6                 42.5 (21.3 coupled)  136.1
address net B   67.7 (47.6 coupled)  126.2                74.4 (52.4 coupled)  207.2
line A          154.0                161.3                169.1                229.3
line B          111.9                129.1                122.8                191.7
EN net          89.3                 111.9                97.7                 171.5
wordline exit   2.6                  2.8                  2.8                  3.5
==============  ===================  ===================  ===================  ===================

Figures of this section: ``make all`` on commit 5d85f39, 2026-12-25, whose ``rowdec size`` took
seven passes: the passes cycle through four sizings, and the tool takes the least area of the cycle,
which holds its limits on the wires of its own block. Before the area method searched every size
(commit 3a8b52d) the chosen sizing drew 4,719 um2; before the drawn wires entered the model (commit
7eb070a) it met 665 ps on the model with 4,360 um2, and on commit 723f62f, before the skew, 600 ps
with 4,506 um2.

Area against target
~~~~~~~~~~~~~~~~~~~

``rowdec size`` also gives the least area against the delay target at slow, from the tool's 665 ps
to 1,300 ps in 50 ps steps, each target's search started from the tighter target's sizing on the
wires of the chosen block (``curve`` in the sizing report). No sizing reaches 665 to 800 ps: the
fastest that the generator draws gives 824 ps. The plot is drawn from the same report by
``studies/area_curve/plot.py``.

.. image:: area_curve.svg
   :alt: least drawn area of rowdec64 against the delay target at slow

=========  ========  =======  ======  ======  ========
target     area      delay    rise    energy  height
ps         um2       ps       ps      pJ      um
=========  ========  =======  ======  ======  ========
850        4,232.9   839.0    173.4   2.061   290.5
900        4,143.3   880.5    173.5   1.978   284.4
950        3,889.4   907.9    175.5   1.665   269.7
1,000      3,834.6   946.7    175.2   1.619   265.9
1,050      3,795.6   984.8    175.2   1.576   263.2
1,100      3,759.6   1,029.1  175.2   1.539   260.7
1,150      3,725.0   1,070.4  175.2   1.507   258.3
1,200      3,691.1   1,110.6  175.2   1.460   256.0
1,250      3,685.3   1,155.4  175.2   1.442   255.6
1,300      3,683.9   1,191.1  175.2   1.431   255.5
=========  ========  =======  ======  ======  ========

From 950 ps the final inverter sits on the rise floor (175.2 ps against 176) and the leaf's width
holds the block at 14.42 um, so the area falls only with the gates below row 0, whose rows are
stacked under the column, by 1.4 um2 from 1,250 to 1,300 ps. The chosen sizing (865.5 ps) draws
4,202 um2, under the curve's 4,232.9 um2 at 850 ps. The part below
row 0 is 87.5 um tall at 1,300 ps and 120.4 um at the chosen sizing, against the 50 um of the
slice's column periphery that the plan aims at: the rows below row 0 take the leaf column's width,
and a wider, shorter part would widen the whole outline, so it is not placed so
(``build:periphery_height`` on ``signoff/pending``).

EN path
~~~~~~~

EN is static while the addresses change, and it also starts an access when the addresses are
set up first. The EN stage is the address stage's input inverter and a second inverter that
drives, at a fan-out of four, the EN inputs of the 16 NAND4s and the EN net, whose column, lanes
and gate poly the tool takes from the drawn block like the address nets. The report prints the
delay from EN to the far end of the selected wordline, rising and falling, edges followed through
the slower predecoder: EN enters the NAND4 on a1, the input nearest ground.

=========  ==========  ==========  ===========  =========
corner     tool,       tool,       EN bench,    tool
           rising ps   falling ps  rising ps    error
=========  ==========  ==========  ===========  =========
typical    485         410         510.1        -4.9 %
slow       784         664         793.6        -1.2 %
fast       349         292         355.4        -1.8 %
slow_fast  486         404         510.3        -4.7 %
=========  ==========  ==========  ===========  =========

The bench figures are those of ``signoff run signoff/rowdec64.toml`` in ``.ci/run`` on a clean
clone of commit 5d85f39 (2026-12-25), on signoff's extraction with typical wiring at every corner;
the tool's slow figure takes worst-case wiring. On the block of commit e591b63, with the EN stage
at 26.885/53.77 um, the bench gave 503.9, 776.3, 353.9 and 504.7 ps against the tool's 486, 779,
356 and 486 ps.
EN rising misses the project's 700 ps row at slow (``enable_rise`` on ``signoff/pending``).

Model against the extracted block
---------------------------------

The tool's path delay of the chosen sizing is set beside the walk's worst delay at each corner,
each on the extraction that it was measured on. Signoff's extraction holds typical wiring at every
corner, so at slow the tool is also given typical wiring there; the project's own walk at slow on
Magic's worst-case wiring (``studies/worst_wiring --basis 0``, devices at ``pre_layout=0`` as in
signoff's netlist) stands beside the tool's worst-case figure.

=====================================  =========  =========  ==========  ============
corner and extraction                  tool ps    walk ps    error       walk's worst
                                                                         change
=====================================  =========  =========  ==========  ============
typical, signoff                       516.9      558.5      -7.5 %      31 to 32
slow, signoff (typical wiring)         813.0      869.0      -6.4 %      31 to 32
fast, signoff                          359.0      383.1      -6.3 %      31 to 32
slow_fast, signoff                     513.8      552.8      -7.1 %      31 to 32
slow, worst-case wiring                850.0      852.4      -0.3 %      10 to 52
slow, worst-case wiring, block of      834.1      849.2      -1.8 %      11 to 52
commit 3a8b52d
=====================================  =========  =========  ==========  ============

Signoff's rows are from the same run, on the block of the area search over every size (``.ci/run``
on a clean clone of commit 5d85f39, 2026-12-25). The worst-case wiring walk on that block is
``studies/worst_wiring/run.py --basis 0`` on the block that ``make all`` built on commit 5d85f39
(2026-12-25, 326 CPU s), which gives a far-end rise of 150.6 ps and a glitch of 13.47 mV (WL0 in 59
to 4) beside the delay; it is 16.6 ps faster than signoff's typical-wiring walk of the same block,
which was not looked into. The last row is the block of commit 3a8b52d, with the walk's earlier
study changes (2026-12-25), where signoff's typical-wiring figures were 507.5 against 553.6 ps at typical (-8.3 %) and 793.1
against 855.5 ps at slow (-7.3 %). With the devices at ``pre_layout=1``, the heavier basis of
``doc/device_basis.rst``, the worst-case wiring walk gave 1,046 ps at slow there, 20.2 % over the
tool, whose gate fits are on signoff's basis. At ``pre_layout=0`` the worst-case wiring walk was
6.2 ps faster than signoff's typical-wiring walk on that block, which was not looked into. Before
the drawn wires entered the model the error at typical was -23.1 % (commit 782f975). The error
left is mostly the slower input edge of the NAND4 behind the address columns and of the NAND2
behind the lines, and the supply rails (``studies/model_gap``).

The plan's target is 700 ps less a guard from this error on worst-case wiring, 665 ps while the
model holds 5 %; at -0.3 % on the block of commit 5d85f39 (-1.8 % on that of commit 3a8b52d) the
target stays 665 ps. It is set in the tool and is not yet derived
from the measured error by a script. By stage along the slowest path at slow on worst-case wiring
of the sizing of commit 3a8b52d, the tool gives the address stage 263.8 ps, its column 32.4 ps, the NAND4
173.9 ps, the line driver 151.4 ps, the line 24.5 ps, the NAND2 91.7 ps, the final inverter
86.5 ps and the wordline 9.7 ps. The word driver and wordline (188 ps) are held by the rise floor,
so a sizing that meets 665 ps needs the address stage to the line in 477 ps against 646 ps today.
The address stage is sized by the 35 fF pin and drives a field B net of 80.4 fF at worst-case
wiring, 57.8 fF of it coupling that counts twice on the path, so the levers are in the address
path's structure (a buffered address stage, lighter field B columns), not in the sizes.

Run times
---------

Each corner's characterisation took 62 s to 71 s of one core, and ``rowdec size`` for
``rowdec64`` 33.0 s over its five passes, in ``.ci/run`` on a clean clone of commit 723f62f
restricted to two cores (``taskset -c 0,1``), 2026-12-24. The whole of ``.ci/run`` took 331 s
there. With the skewed gates, 186 benches a corner against 114, each corner took 169 s to 215 s
and ``rowdec size`` 66.5 s over its four passes, in ``.ci/run`` on a clean clone of commit 09ca651
on eight cores shared with other runs, 2026-12-25. With the race margin held inside every method
at every corner, ``rowdec size`` took 103.0 s over its four passes in ``make all`` on commit 7eb070a,
on the same shared cores. With the drawn wires, each sizing judged again on those of its own block,
it took 144.2 s over four passes in ``make all`` on commit 3a8b52d. With the search over every
size and the area curve it took 79.1 s over seven passes in ``make all`` on commit 5d85f39, and
243.9 s under the profiler of ``studies/sizing_speed/run.py`` on the same tree (226.4 CPU s, eight
cores shared with one CI run), of which the area search took 167.8 s: the block's frame 112.4 s,
most of it planning the NAND4 rows at each size, and the race margin of each candidate at four
corners 83.9 s. The plan's 5 s is not met (``build:sizing_speed`` on ``signoff/pending``). The
times are recorded here and are not a test.
