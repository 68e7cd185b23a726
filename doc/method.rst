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

==============================================  =========  =========================
figure                                          value      run
==============================================  =========  =========================
access gates of one cell, at typical            0.530 fF   cell margins study
wordline of 64 extracted cells, at typical      107.0 fF   final-stage study
wordline resistance across one cell (Metal1)    2.0 ohm    drawn width, 0.110 ohm/sq
==============================================  =========  =========================

The row is heavier than the 60 fF that the plan's budgets assume, and about two thirds of it is
wire. The gate capacitance is the charge that the wordline delivers to the two access gates of a
cell as it rises, divided by VDD. The row's capacitance is the same measure on 64 extracted
``sram6t`` cells strung on their wordline, with both bitlines at VDD and alternating data. As a
check, the sum of the parts, 64 times the access gates (33.9 fF) and the 1.28 fF of wordline
wiring that Magic extracts in one cell (81.8 fF), is 115.7 fF, within 8 % of the measured row.

Figures of this section: ``python3 studies/cell_margins/margins.py`` and
``python3 studies/final_stage/rise.py`` (after ``make`` and
``signoff extract signoff/rowdec64.toml sram6t wldrv2``) of 2026-12-24, on the cells of commit
6a70adf.

Word driver
-----------

The sizes of ``wldrv2`` are arguments of its generator. Until the sizing methods exist, the
default sizes are a hand logical-effort estimate, checked by one ngspice sweep at the slow
corner.

=============  ==================  ======================================
stage          drawn W (um)        folded as
=============  ==================  ======================================
NAND2 n        2.00 each input     5 series pairs of 0.40 um
NAND2 p        2.00 each input     5 fingers of 0.40 um
inverter n     5.94                18 fingers of 0.330 um
inverter p     11.97               18 fingers of 0.665 um
=============  ==================  ======================================

The final inverter is sized first, at a fan-out of about 4.5 into the 107 fF row. At about
1.3 fF per um of gate width (the access-gate figure above), its input is near 24 fF. Finding R1
of the design review puts a floor under this stage: the predicted far-end rise at the slow
corner must stay at or below 176 ps. The sweep below, a schematic inverter with Wp = 2 Wn after a
NAND2 of the default size, driving 64 extracted cells at ss, 1.08 V, 125 C, puts that floor near
Wn = 4.4 um (between the 4 and 5 um points). The default of about 6 um keeps a margin for the extracted block.

=========  ==============  ========
Wn (um)    far-end rise    delay
=========  ==============  ========
3.0        223.4 ps        202.6 ps
4.0        183.5 ps        197.2 ps
5.0        162.8 ps        196.6 ps
6.0        151.7 ps        197.9 ps
7.0        146.7 ps        200.4 ps
8.0        147.2 ps        205.7 ps
=========  ==============  ========

Delay is taken from the NAND2 input at 50 % to the far end of the wordline at 50 %. The
extracted ``wldrv2`` at its default sizes gives a far-end rise of 146.5 ps and a delay of
203.5 ps on the same row at the slow corner, within 4 % of the schematic sweep at Wn = 6 um. The NAND2 then runs at a stage effort near 6,
which the folding allows: its fingers must be at least 0.34 um each, so that the source straps
clear the gate lanes, and an n and a p finger must share 0.86 um of height. The sizing methods
will choose the word-driver input size against the predecode wire, as Section II of the paper
describes, and replace this estimate.

Figures of this section: ``python3 studies/final_stage/rise.py`` of 2026-12-24, on the cells of
commit 6a70adf.

Word-driver layout
------------------

``wldrv2`` holds two rows, each exactly one bit-cell pitch high, mirrored about the VDD rail that
they share. Its height is exactly twice the height of ``sram6t``. A row reads from left to right:

* Metal2 straps of VSS and VDD, which join the rails of every row in the column;
* the two input stacks, from a Metal3 input bar down to a Metal1 gate lane;
* the NAND2, with polys in the order A B B A and every n series pair on its own inner node;
* the hand-over of the NAND2 output, in Metal2, to the inverter's gate bar;
* the inverter, its drains joined by a Metal1 bus between the n and p fingers;
* the wordline, which leaves the row in Metal1 at the bit cell's wordline lane, on the edge that
  abuts the array.

Each input is a Metal3 bar that spans the eight predecode tracks of its field. The sixteen
predecode wires run in Metal2 over the inverter, at a pitch of 0.41 um, and a via from any track
of the field lands on the bar. Metal3 is used for the bars because the rows have no free Metal1
lane under the tracks: every finger's source strap crosses from the devices to a rail. The
NAND2 output uses Metal2 only outside the tracks.

Fingers are folded as the fewest that fit the row, each finger width rounded down to the 5 nm
grid. A size that folds into no whole number of fingers within the bounds of the row is refused
with an error. A NAND2 of 1.0/1.0 um is one: two fingers each are too tall for the row and three
are narrower than 0.34 um. The schematic template is rendered with the folded widths, so the drawn and the schematic
sizes agree exactly. The well steps between the NAND2 and the inverter, whose n and p shares of
the row differ, and it steps again at the array edge to meet the bit cell's own well.

The tile ``drvtile`` places two ``wldrv2`` beside four rows of two ``sram6t``. It is signed off
with the cells, so that DRC judges the abutment of word drivers, array and mirrored rows, and LVS
judges that every wordline joins its driver to its cells.
