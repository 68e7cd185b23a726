slice16
=======

``slice16`` is a small array of ``sram6t`` with its column periphery, on which the pattern bench
writes words through the extracted ``rowdec64`` and reads them back. It holds 8 rows and 16
columns, the 16x16 slice trimmed to 8 rows as design review finding E4 allows. The generator
(``rowdec.cells.slice16``) draws the periphery and places the built ``sram6t`` over it, and the
schematic template (``rowdec/templates/slice16.spice.j2``) lists the same devices. Every device is
the kit's lv nfet or pfet at 0.13 um, each as one finger.

Rows
----

Row k of ``rowdec64`` is selected by line k mod 8 of predecoder A and line k div 8 of B. The slice's
rows are the decoder's rows 0, 9, 18, 27, 36, 45, 54 and 63 (k = a + 8a), so each of the 16
predecode lines selects exactly one of them, and a predecode line that is cut, stuck or swapped
leaves a wrong word in at least one row.

=========  ============  ===================
slice row  decoder row   predecode lines
=========  ============  ===================
WL0        0             A0, B0
WL1        9             A1, B1
WL2        18            A2, B2
WL3        27            A3, B3
WL4        36            A4, B4
WL5        45            A5, B5
WL6        54            A6, B6
WL7        63            A7, B7
=========  ============  ===================

Column
------

Each column holds one bitline pair of the array and, below it, its periphery:

================  ===============================  ================================
part              devices                          width (um)
================  ===============================  ================================
precharge         pfet from each bitline to VDD,   0.5, and 0.3 for the equaliser
                  an equaliser between them, all
                  gated by PCB
data inverter     DB = not D                       n 0.3, p 0.6
write stacks      BL to VSS through WE and DB,     1.0 each
                  BLB to VSS through WE and D
sense amplifier   pfet isolation from BL and BLB   isolation 0.5, latch n 0.5 and
                  to S and SB, gated by SAE;       p 0.3, tail 1.0
                  cross-coupled inverters on S
                  and SB over a tail nfet gated
                  by SAE
output            Q = not SB, and a dummy          n 0.3, p 0.6
                  inverter of the same size on S
================  ===============================  ================================

D high writes BL high. While SAE is low, S and SB follow the bitlines through the isolation
pfets; SAE high isolates them and fires the latch, so that Q is the level read on BL, which is
the D that was written.

Ports
-----

==============  =========  ==========================================================
port            direction  function
==============  =========  ==========================================================
WL0 to WL7      input      wordlines, on the west edge in the bit cell's Metal1
D0 to D15       input      data to write, Metal2 on the south edge of each column
Q0 to Q15       output     sense-amplifier outputs, Metal2 on the south edge
PCB             input      precharge and equalise, active low
WE              input      write enable
SAE             input      sense enable
VDD, VSS        supply     Metal2 straps east of the array
==============  =========  ==========================================================

Layout
------

The slice is 48.010 um wide and 35.170 um tall: the array of 21.000 um over 14.170 um of
periphery. The columns start 0.21 um in from the west edge, so that the periphery's N-wells
enclose its outer p strips inside the outline, and the wordlines are drawn out to the west edge.
From the array down, the periphery holds the write stacks, the PCB and WE lines, the precharge
and equaliser, the sense amplifier (placed like the bit cell) with its tail under the SAE line,
the output and dummy inverters and the data inverter. PCB, WE and SAE are Metal1 lines across
all columns. A Metal2 strap for VSS and one for VDD, each 0.38 um wide, run east of the array,
and every rail of the array and the periphery is joined to its strap there.

Pattern bench
-------------

``rowdec bench pattern`` writes ``build/rowdec64/benches/pattern.sp``. Signoff runs it in the three
mismatch samples at typical of the locked pattern row, and at the four corners for the project's own
row ``pattern_corners`` of ``signoff/rowdec64.toml``, because it judges a row with samples in its
samples alone (``corners:pattern`` on ``signoff/pending``). The deck holds the extracted ``rowdec64``
and ``slice16``, which signoff supplies, and the wordline load model on the other 56 wordlines.
The address pins and EN are driven by the walk's bench inverters (lv, Wn 2 um, Wp 4 um) from
sources with 50 ps edges; PCB, WE, SAE and D come straight from sources. ``.option rshunt`` gives
every net a path to ground, so that a net left floating by an open does not stop the run. Every
cell starts from ``.ic`` at the complement of the word that it will be written, so a row that is
never written reads wrong in every bit. Without it the cells of a corner run, which has no
mismatch, start at their symmetric balance point; at fast on the extracted slice the run then
stopped at 0.55 ns with a time step too small, while the 128 cells resolved.

The bench writes each row once, in order, the word 0xA5C3 rotated left by the slice row, and then
reads the rows back in the reverse order, 16 cycles of 2.8 ns on one schedule for every corner:

=========  =====================================================
time (ns)  event
=========  =====================================================
0          EN falls
0.3        address and D change; PCB falls (precharge)
1.0        PCB rises; WE rises in a write cycle
1.1        EN rises
2.45       SAE rises in a read cycle
2.7        strobe of Q0 to Q15 in a read cycle
3.0        WE and SAE fall (0.2 ns into the next cycle)
=========  =====================================================

``rowdec bench pattern-post`` reads the sampled outputs of a run and prints ``bit_errors``, the
number of wrong bits over the 8 reads. A level above 75 % of the supply reads 1, one below 25 %
reads 0, and one between counts as wrong. It also prints ``read_split_mv``, the least split of a bitline pair as SAE starts to rise in any
read, signed so that a split towards the written bit is positive, and names the row with the
most wrong bits and the row and column of the least split. The split is the bench's analog figure,
which shows that the mismatch samples act where the bit count is the same in each. A run
that ends before a strobe, an output or bitline that is missing and a line that does not parse fail
the run. ``tests/test_pattern.py`` holds these cases, one wrong bit, the worst row and the least
split each in both orders, and the thresholds just past each side.

signoff extracts the slice with capacitance only (``parasitics = "c"`` in ``signoff/rowdec64.toml``)
and the decoder with its resistors. The bench judges levels at its strobes, and the slice's
resistors added 68 to 78 % to a run's CPU time for the same bits (below).

Figures
-------

Under signoff, in ``.ci/run`` on a clean clone of commit bb5f56f (2026-12-25), every corner and
sample read every bit right:

====================  ==========  ==============
run                   bit_errors  read_split_mv
====================  ==========  ==============
typical               0           919.6
slow                  0           683.4
fast                  0           1,280.2
slow_fast             0           985.1
typical, sample 1     0           892.1
typical, sample 2     0           895.8
typical, sample 3     0           895.2
====================  ==========  ==============

The least split at slow, 683 mV, leaves the sense amplifier a wide margin on 8 rows.

The runs below measured the cost and the step. Each is the pattern deck of commit 0e559d8, before
the bitline samples were added, with signoff's extraction of ``rowdec64`` (with its resistors).
``signoff sim`` is ``signoff sim signoff/rowdec64.toml pattern --corner slow --samples 0``; the others
ran the same deck in batch ngspice with the corner's lv model section, temperature and supply,
outside signoff, on 2026-12-25 (the slice as named; the schematic and typical runs came before the
``.ic`` lines). CPU time is that of the ngspice process.

==========  ==========================================  ==========  =========
corner      slice                                       bit_errors  CPU s
==========  ==========================================  ==========  =========
slow        extracted with resistors (signoff sim)      0           about 797
slow        extracted, capacitance only                 0           449
fast        extracted with resistors                    0           837
fast        extracted, capacitance only                 0           498
typical     extracted with resistors, no ``.ic``        0           806
slow        schematic, 20 ps step, no ``.ic``           0           617
slow        schematic, 50 ps step, no ``.ic``           0           386
==========  ==========================================  ==========  =========

At slow on the schematic slice (probed outside the committed deck), the selected wordline reaches
half the supply 767 ps after EN rises, 1.87 ns into the cycle, and falls 470 ps after EN falls; at
fast 331 ps and 205 ps. By SAE the bitlines of the eight-row schematic slice are split by 0.92 V or
more at slow; on the extracted slice the least split at slow is 683 mV (above).
The high bitline is lifted about 0.1 V above the supply by SAE's edge through the isolation pfets.
Between the 20 ps and 50 ps runs no sampled output moved by more than 5 mV, so the bench takes the
50 ps largest step.

Fault
-----

``open_predecode`` cuts predecode line A3 in Metal2 just above its driver and the schematic alike,
because signoff extracts only a layout that matches its schematic, so only the pattern can see it.
Rows 3, 11, ..., 59 then hang on a line that nothing drives. In runs of the pattern deck on the
patched block, extracted by ``signoff extract``, slice row 3 (decoder row 27) read 8 wrong bits at
slow and at typical, where every column read 0 (0x2E1D holds 8 ones), as sense amplifiers that
resolve from two precharged bitlines give when the row's wordline does not rise; the wordline was
not probed. At fast the run read every bit right (0 wrong bits). A probe of the same run at fast
showed the floating part of the line at 0.655 V, half the supply, from the operating point, and up
to 0.98 V later, which selects its rows: WL27 rose to the supply when row 27 was accessed, and WL3
rose during the access of row 0. So the open acts as a line stuck high at fast, and the 8-row slice
can't see a line stuck high, because each B line selects exactly one of its rows; with rows a + 8(7
- a) added, an access of row 36 would also write row 35. Signoff's fault check runs the pattern row,
in its three samples at typical, on the patched block. In ``.ci/run`` on a clean clone of commit
bb5f56f it read 9, 8 and 7 wrong bits, all on row 27, whose least bitline split at SAE was -8.3,
-8.1 and -9.8 mV, so the fault is caught.

Cost
----

Design review finding R5 caps a pattern run at 1.8 CPU minutes. With the capacitance-only slice a
run at slow takes 449 CPU s, 7.5 CPU minutes, and this stays on ``signoff/pending``
(``study:pattern_cpu``). The pattern budget study put settling and 16 accesses on the decoder
alone at 7.8 CPU minutes at slow, so trimming columns can't reach the cap; the decoder's netlist,
its operating point and the 16 cycles are the levers left.
