# rowdec

`rowdec` sizes and draws two-level static CMOS row decoders for SRAM on IHP SG13G2, by the
method of *Fast Low-Power Decoders for RAMs* (Amrutur and Horowitz, Section II). It is a Python
package with a command line of the same name. The proof block is `rowdec64`, a 6-to-64 decoder
whose word drivers sit on the pitch of the project's own 6T bit cell, each wordline loaded by 64
cells.

Built so far are the bit cell `sram6t` and the word-driver leaf `wldrv2` (two mirrored rows of
NAND2 and inverter on twice the bit-cell pitch), both drawn by Python that writes Magic Tcl, a
second leaf `wldrv2_long` at larger sizes, the tile `drvtile` that places the default cells side
by side, the block `rowdec64` itself, and `slice16`, 8 rows and 16 columns of `sram6t` with
precharge, write drivers and sense amplifiers, on which the pattern bench writes and reads words
through the decoder. `rowdec characterise` fits the gates at every corner of
the specification in ngspice, `rowdec size` sizes the decoder by the methods of the paper and
writes its sizing report, and `rowdec block` draws `rowdec64` from the chosen sizing with its
schematic, LEF abstract and behavioural Verilog. All six cells pass DRC, LVS and extraction in
`signoff`. The walk, leak and sizing benches measure the block's delay, far-end rise, glitch,
energy, model error, leakage and area saving on signoff's extraction, and `doc/rowdec64.rst`
gives their figures with the run that made them. Rows not met, and everything else still open, are
listed in `signoff/pending`.

## Commands

On a fresh machine with the tools below:

    pip install -e '.[test]'
    make          # gate tables, the sizing report, rowdec64 and its views, and the default cells, in build/
    make test     # the project's own tests, after the gate tables and the block that they read
    make rules    # LU.b and the wide-metal spacings of the built layouts, worst case per cell
    make rails    # resistance from each supply pin to every transistor of the extracted rowdec64

`make` characterises each corner of `signoff/rowdec64.limits.toml` in one ngspice process
(`build/gates/CORNER.json`), and `make -j` runs the corners side by side. It then writes
`build/rowdec64/sizing.json` and prints the method table. `rowdec size --help` lists the
decoder's figures that the sizing takes, with the defaults of `rowdec64`. For `rowdec64` the model
takes every wire that the block generator draws, from the block's frame and the kit's Magic
extraction rules, and the sizing is repeated until the chosen sizing draws the block whose wires
it was sized with. The area method searches every size (address stage, NAND4, line driver, NAND2
and final inverter) for the least drawn area, and the report adds the least area against the
delay target from the tool's target to 1,300 ps. Where no sizing meets the tool's own target, the
table says so and the area method takes the least area within 5 % of the fastest sizing; a target
given with `--target-ps` is refused instead. A method that finds no sizing is printed as failed
with its reason; without the area method's sizing `rowdec size` ends with that reason in one line.
Last, `rowdec block`
writes `build/schematic/rowdec64.spice`, `build/gds/rowdec64.gds`, `build/views/rowdec64.lef` and
`build/views/rowdec64.v` from the chosen sizing. The LEF and Verilog views are committed in
`views/`, and `signoff` compares them with the ones just built; after a change that moves them,
copy the built ones over the committed ones.

`make` also writes the wordline load of the benches (`rowdec load`, from signoff's extraction of
`sram6t`) and the leak deck (`rowdec bench leak`). The walk is a command bench that signoff runs
at each corner and sample (`rowdec bench walk`), and `rowdec figure sizing` prints the area saving
of the sizing report. The EN bench (`rowdec bench enable`) raises and lowers EN on rows 0, 31, 32
and 63, and signoff runs it at every corner for the project's own rows `enable_rise` (700 ps) and
`enable_glitch` (120 mV) of `signoff/rowdec64.toml`. `rowdec bench bridge` is the project's own
glitch check of a block that signoff can't extract. `make` writes the pattern deck (`rowdec bench
pattern`), in which signoff's extractions of `rowdec64` and `slice16` write 8 words and read them
back; after each run `rowdec bench pattern-post` counts the wrong bits at the strobes for the
pattern row and prints the least bitline split at sense enable, and `doc/slice16.rst` describes
the slice and the bench. `make rails` runs `rowdec rails` on signoff's extraction of the block, prints the worst transistor of each stage, and fails where a transistor
lies more than 10 ohm from its supply pin. The sizing report also prints the predecode race margin
of the chosen sizing at every corner, judged against its 20 ps guard, and the delay from EN to the
far end of the selected wordline. The studies in `studies/` run outside CI:

    python3 studies/worst_transition/run.py    # predecode edges over every transition, the walk's study changes
    python3 studies/every_row/run.py           # every row from its complement against the walk's list
    python3 studies/walk_step/run.py --corner typical --largest 50 20 2
    python3 studies/pattern_budget/run.py      # cost of an access with extracted slice rows
    python3 studies/predecode_margin/sweep.py v3 --size nand_wp=13.5 --size driver_wn=29.8   # other predecoder sizes
    python3 studies/predecode_margin/shapes.py characterise   # candidate skew shapes, then `shapes.py table`
    python3 studies/worst_wiring/run.py        # the walk at slow on Magic's worst-case wiring extraction; --basis 0 as signoff sets the devices
    python3 studies/model_gap/run.py           # the tool's stage delays against the schematic and the extraction, 31 to 32
    python3 studies/device_basis/run.py        # what pre_layout=1 adds to the gates against Magic's extraction of a leaf; --walk runs the walk at slow on both bases
    python3 studies/sizing_speed/run.py        # the time of rowdec size for rowdec64 and the profile of its slowest steps
    python3 studies/area_curve/plot.py build/rowdec64/sizing.json doc/area_curve.svg   # the area curve's plot

`bash .ci/run` runs `make test`, `make` and `make rules` in a virtual environment of its own, then runs
`signoff run signoff/rowdec64.toml` and prints `signoff/pending`. `make rules` fails on a
violation of either rule. The kit's DRC deck in `signoff` remains the sign-off of both rules. The
script prints the margin of each, and it holds LU.b to every point of an N+ area, where the deck
asks only that each area touch the grown ties.

## Tools

| tool | used for |
|---|---|
| ngspice (45) | simulation, with the kit's OSDI models |
| Magic (8.3) | layout from the generators' Tcl, extraction |
| KLayout (0.30) | the kit's DRC deck, `rowdec/rules.py`, reading GDS in the tests |
| netgen | comparison tools that `signoff` may call |
| Icarus Verilog (`iverilog`, `vvp`) | the behavioural model's test |
| `signoff` | the project's sign-off |
| IHP SG13G2 kit | in `$PDK_ROOT/ihp-sg13g2` (default `/opt/pdk`) |

`signoff run signoff/rowdec64.toml` is the project's sign-off. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

The Python packages come from PyPI: Jinja2 (imported as `jinja2`), klayout (the KLayout Python
module, imported as `klayout.db`, which places the tile, measures the rules of `rowdec/rules.py` and
reads GDS in the tests) and, for the tests, pytest.

## Cells

| cell | pitch (w x h) | pitch area | signoff area | content |
|---|---|---|---|---|
| `sram6t` | 2.900 x 2.625 um | 7.61 um2 | 9.46 um2 | 6T cell, PD 0.50, AX 0.20, PU 0.15 um wide, L 0.13 um |
| `wldrv2` | 14.010 x 5.250 um | 73.55 um2 | 78.60 um2 | two word-driver rows, NAND2 2.000/2.560 um, inverter 6.045/12.025 um drawn |
| `wldrv2_long` | 44.650 x 5.250 um | 234.41 um2 | 250.49 um2 | `wldrv2` at NAND2 3/3 um and inverter 30/60 um, with tie columns inside its inverter |
| `drvtile` | 19.810 x 10.500 um | 208.01 um2 | 215.46 um2 | two `wldrv2` beside four rows of two `sram6t`, for abutment |
| `rowdec64` | 14.570 x 288.420 um | 4202.28 um2 | 4202.28 um2 | the 6-to-64 decoder, drawn from the chosen sizing |

The cell height of `sram6t`, 2.625 um, is the wordline pitch, and `wldrv2` is exactly twice it.
The pitch is the abutment box that the cells tile by, from the generators (`rowdec.cells.sram6t.frame`,
`rowdec.cells.wldrv2.frame`). The signoff area is `CELL.area_um2` of `signoff run
signoff/rowdec64.toml` in `.ci/run` on a clean clone of commit 64148bf, 2026-12-24 (that of
`rowdec64` on a clean clone of commit 5d85f39, 2026-12-25), which is the bounding box of every
drawn shape. It is larger than the pitch because the shared rails, ties,
wells and implants reach past the abutment box into the neighbouring cells, where they overlap the
neighbours' own. The word-driver leaf was 17.990 um wide before its ties moved into a column
(101.26 um2 by signoff on commit 6a70adf).
The outline of `rowdec64` is its bounding box, which is also its LEF size, so its pitch and signoff
areas are one figure: 4,202.3 um2 against the 6,500 um2 of the specification, in `.ci/run` on a
clean clone of commit 5d85f39 (4,719.0 um2 on commit e591b63, before the area search over every
size). Its pins, floorplan, drawn sizes and checks are in
`doc/rowdec64.rst`. The sizes of the leaves and their reasons are in `doc/method.rst`.
