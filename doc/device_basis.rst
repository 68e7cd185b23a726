Device basis of the extracted netlist
=====================================

Signoff simulates Magic's extraction with ``pre_layout=0`` on every MOS device, while the kit's lv
models default to ``pre_layout=1``. The switch holds the kit's allowance for gate overlap and
fringe to the device's own source and drain, which an extraction of the layout may supply
instead. Where the extraction supplies it, ``pre_layout=0`` is the right basis for the extracted
netlist and ``pre_layout=1`` counts it twice. Where it does not, the netlist at ``pre_layout=0``
lacks it. This page compares the two for the lv devices of ``rowdec64`` and gives the basis that
the figures should use (finding D7 of the design review).

What the switch changes
-----------------------

In the lv cards that ``rfmode=0`` selects (``sg13g2_lv_nmos_psp`` and ``sg13g2_lv_pmos_psp``),
``pre_layout`` moves exactly two parameters. ``lov``, the overlap length of the gate over source
and drain, is 9 nm shorter at ``pre_layout=0`` for the nfet and 8.85 nm shorter for the pfet.
``dlq``, the offset of the length that the charge model uses, is 20 nm and 30 nm smaller. The
outer fringe ``cfrw`` and every junction parameter are the same on both bases. The gate-bulk
overlap of the pfet follows ``dlq`` by 0.0007 fF a finger, which is negligible. Gate overlap
tunnelling and GIDL scale with ``lov`` in PSP, so at ``pre_layout=0`` they fall to 0.694 (nfet)
and 0.650 (pfet) of the default, which is the leakage gap between the schematic and the
extraction that the block document gives under Benches.

By the PSP 103 geometry, at typical for one finger of 1 um at L = 0.13 um, the terms of the gate
capacitance are as follows. They are oxide values. The overlap keeps close to its value at every
bias, while the channel reaches its value only in strong inversion. The oxide of the slow corner
is 4 % thicker, which lowers the overlap and channel terms by 3.8 %.

====  ==========  ======  =======  ==============  ==============  ==============  =============
kind  pre_layout  lov nm  dlq nm   CV length (nm)  overlap, both   channel         outer fringe
                                                   sides (fF/um)   (fF/um)         (fF/um)
====  ==========  ======  =======  ==============  ==============  ==============  =============
n     0           20.42   -33.72   37.43           0.636           0.583           0.396
n     1           29.42   -13.72   57.43           0.916           0.894           0.396
p     0           16.40   -125.92  24.88           0.566           0.430           0.203
p     1           25.25   -95.92   54.88           0.872           0.947           0.203
====  ==========  ======  =======  ==============  ==============  ==============  =============

So ``pre_layout=1`` adds 0.280 fF/um of overlap and up to 0.311 fF/um of channel to an nfet, and
0.306 fF/um of overlap and up to 0.518 fF/um of channel to a pfet: 0.592 and 0.823 fF/um with the
channel inverted. The pfet's charge length at ``pre_layout=0`` is less than half of that at
``pre_layout=1``.

Simulation
----------

One ngspice run at typical measures single devices of 1 um at both bases, with drain, source and
bulk held at the device's rail: the small-signal gate capacitance at 1 MHz with the gate off and
on, and the charge of a gate swing from rail to rail divided by VDD.

====  ==========  =========  =========  ==========
kind  pre_layout  off        on         swing
                  (fF/um)    (fF/um)    (fF/um)
====  ==========  =========  =========  ==========
n     0           1.028      1.481      1.274
n     1           1.312      2.003      1.686
p     0           0.752      1.023      0.919
p     1           1.084      1.642      1.427
====  ==========  =========  =========  ==========

==========  ====================  ==============  =====
kind, bias  pre_layout=1 adds,    by hand         ratio
            simulated (fF/um)     (fF/um)
==========  ====================  ==============  =====
n off       0.285                 0.280           1.02
n on        0.522                 0.592           0.88
n swing     0.413
p off       0.332                 0.306           1.09
p on        0.619                 0.823           0.75
p swing     0.508
==========  ====================  ==============  =====

With the gate off, the simulated figure is the hand's overlap within 9 %, and the off figures
themselves are the hand's overlap plus fringe within 3 %. With the gate on, the simulated
difference is 88 % and 75 % of the hand's, because an inverted channel holds less than its oxide
value.

What Magic extracts
-------------------

The kit's Magic rules pair poly with the substrate and wells, with Metal1 to TopMetal2 and with
other poly. No rule joins poly to diffusion or to a contact, in the nominal, the maximum or the
minimum section. A transistor gate is poly in Magic's connectivity, so these rules also apply to
it.

The leaf of ``rowdec64`` at the chosen sizing (NAND2 of 4 pairs of 0.57 um nfets and 4 pfets of
0.64 um, inverter of 12 fingers of 0.47 um and 0.94 um) was extracted with signoff's commands.
The study's extraction gives the capacitance of ``signoff extract`` for ``wldrv2`` within
0.064 % on every port net. A second extraction kept only the poly rules, narrowed to the
transistor gates, so that it shows the capacitance that Magic puts on the gates themselves. The
row 0 gate nets are the NAND2 inputs A0 and B0 and the NAND2 output Y0, which drives the final
inverter's gates. VSS is the substrate in the extraction, so the capacitance to VSS is not in the
column of sources and drains.

=====  =============  ==========  ===============  ==================  ==========  =============
net    gate width     whole net   of it to the     on the transistor   of it to    per um of
       n + p (um)     (fF)        net's sources    gates (fF)          Metal1      gate (fF/um)
                                  and drains (fF)                      (fF)
=====  =============  ==========  ===============  ==================  ==========  =============
A0     2.28 + 2.56    4.112       0.585            0.058               0.0018      0.0120
B0     2.28 + 2.56    4.600       1.164            0.063               0.0035      0.0131
Y0     5.64 + 11.28   4.072       1.741            0.204               0.0053      0.0120
=====  =============  ==========  ===============  ==================  ==========  =============

Of the 0.012 fF/um on the gates, 0.0114 fF/um is the gate's own area at the coefficient of poly
over the field (87.4 aF/um2), to the substrate or the well, and it stands on both bases. The rest,
0.0006 to 0.0017 fF/um, is metal above the gates. The Metal1 over the sources and drains puts
nothing on the final inverter's gates, and 1.8 aF and 3.5 aF between the NAND2 inputs and the
NAND2 output. The rest of each net (its lanes, poly links, Metal2 and Metal3 bars) is wiring that
a schematic has on neither basis. Even all of it that reaches the net's own sources and drains,
0.10 to 0.24 fF/um, is less than the overlap alone that the switch removes.

On the same widths, ``pre_layout=1`` adds to each net:

=====  ===========  ===========  ================  ==================
net    by hand,     by hand,     simulated swing   Magic on the gates
       off (fF/um)  on (fF/um)   (fF/um)           (fF/um)
=====  ===========  ===========  ================  ==================
A0     0.293        0.713        0.463             0.0120
B0     0.293        0.713        0.463             0.0131
Y0     0.298        0.748        0.476             0.0120
=====  ===========  ===========  ================  ==================

Magic counts about 4 % of what the switch adds with the gate off, and under 3 % of it over a
swing. On Y0 the switch adds 8.05 fF over a swing against 4.07 fF of Y0's extracted wiring, so
the NAND2 of the leaf drives a markedly heavier load on the default basis.

Walk at slow
------------

Signoff's walk at slow on signoff's netlist of ``rowdec64`` (typical wiring), once as signoff
runs it and once with every device of the block at ``pre_layout=1``, gives:

==========  ==================  ==============  ===========  ==========  ======
pre_layout  worst delay (ps)    far-end rise    glitch (mV)  energy      CPU s
                                (ps)                         (pJ)
==========  ==================  ==============  ===========  ==========  ======
0           828.8 (31 to 32)    150.9 (1 to 2)  5.5          1.605       582
1           1,009.0 (31 to 32)  165.1 (1 to 2)  5.7          1.899       586
==========  ==================  ==============  ===========  ==========  ======

Every change of the list is 160 to 183 ps slower on the default basis. The wordline loads of the
walk are built by the bench with ``pre_layout=0`` in both runs, so the second run is not yet the
whole default basis: its access gates would add about 7.6 fF to each row (the method document,
Wordline load). Note that the worst-wiring study runs Magic's netlist as Magic writes it, without
``pre_layout``, so the block's devices in its slow walk were at the model's default, and its
figures combine worst-case wiring with the default basis.

Basis of the figures
--------------------

Magic leaves out what ``pre_layout=1`` stands for. The kit's rules hold no term between a gate and
its diffusion or contacts, and the capacitance that Magic puts on the gates of the leaf is about
4 % of the allowance, most of it to the substrate. The extracted netlist at ``pre_layout=0``
therefore lacks about 0.28 to 0.33 fF/um of gate capacitance with the gate off and 0.41 to
0.51 fF/um over a swing, while ``pre_layout=1`` on Magic's netlist counts twice only the
0.0006 to 0.0017 fF/um of metal that Magic puts on the gates.

The figures should therefore use ``pre_layout=1`` on Magic's extraction: the walk's delay, rise,
glitch and energy, the gate fits of the sizing tool and its access-gate load for delay, which are
now taken at ``pre_layout=0`` (method document, Gate characterisation and Sizing models), and the
wordline load of the benches. Signoff sets ``pre_layout=0`` on its own extraction, and the
project can't change that, so its basis stands as a ``tool:`` row of ``signoff/pending``, and the
walk on the default basis above stands beside signoff's as the project's own figure. No limit and
no part of the design was changed for this study.

Figures of this page: ``python3 studies/device_basis/run.py --walk`` of 2026-12-25 on commit
836a4dc with the study's files added, on the build that the tree holds, with ngspice-45 and Magic
8.3.629.

Not measured
------------

* Only the typical corner was simulated. The slow corner's figures follow by hand from its
  thicker oxide and were not run.
* The simulation holds drain and source at a rail. The Miller case, in which the drain swings
  against the gate, was not run, and it weighs the overlap more than the swing does.
* Magic's capacitance was split for its nominal rules only, and on row 0 of one leaf standing
  alone, without its neighbours in the block.
* No field solver or other extractor was used, so the true capacitance between the drawn gate
  edges and their contacts is not known. The study shows that Magic leaves the kit's allowance
  out, not that the allowance is exact.
* The walk on the whole default basis, with the wordline loads at ``pre_layout=1`` and worst-case
  wiring, and the gate fits at ``pre_layout=1`` were not run.
