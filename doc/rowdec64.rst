rowdec64
========

``rowdec64`` is the 6-to-64 row decoder of a 64x64 block of ``sram6t``. It is drawn whole by
``rowdec block`` from the chosen sizing of ``build/rowdec64/sizing.json``, which writes its
schematic, its layout, its LEF abstract and its behavioural Verilog. The layout generator
(``rowdec.cells.rowdec64`` with ``rowdec.cells.predecoder``) and the schematic template
(``rowdec/templates/rowdec64.spice.j2``) read the same sizes and the same finger folding, so a
change of size reaches both views. This page is written by hand; the datasheet that the tool will
write from a signoff run is not built yet and holds the bench figures once they exist.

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
VDD          supply     Metal2  strap at x 0.515 to 0.715, y 0.245 to 152.290
VSS          supply     Metal2  strap at x 0.105 to 0.305, y 0.245 to 152.290
===========  =========  ======  ==========================================================

The wordlines leave the right edge on the pitch of ``sram6t``, so the array abuts there. The
supply straps continue up the leaves' own straps to the top of the block.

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

Not yet measured: delay, far-end rise, glitch, energy, model error and leakage, which come with
the walk and leak benches, the pattern test through ``slice16``, the EN bench and the capacitance
of the pins after extraction. Each is a row of ``signoff/pending``.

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
===========================  ================================================  ==========

The same bridge patch is to serve ``shorted_wordlines`` for the glitch row once the walk bench
exists.
