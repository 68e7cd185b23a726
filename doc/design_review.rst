Design review
=============

The plan went through one review before design work. Three reviews ran side by side, on ordinary
operation, on limits and mode changes, and on budgets, each with worked cases and short ngspice
runs on the kit's lv models. A second review read the plan and the specification without
simulation and added R8 and R9. The first cells, ``sram6t``, ``wldrv2`` and ``drvtile``, were
then reviewed by re-extracting and re-simulating their stated figures, which added C1 to C5. The
drawn block was reviewed by extraction, an independent solver and a reading of its models, which
added D1 to D11, and the plan's changes for them were reviewed once more, which added E1 to E5. No
limit was changed for any finding.

A finding is covered by the test or run named in its row. Where that test or run belongs to a
later step of the order of work, it is written as not yet run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - At ss, 1.08 V, 125 C the final inverter at a fan-out near 5 rises in about 320 ps, so the
       clean design fails ``wl_rise`` at slow and ``weak_driver`` has no passing item to break.
     - high
     - The gate sweeps fit the output transition against fan-out. Every method holds the
       predicted far-end rise at slow to 176 ps, which puts a floor under the last stage.
     - ``tests/test_sizing.py`` rejects a last stage at fan-out 6 at slow and holds every
       method's sizing to 176 ps (the chosen one at 172.2 ps on the heavier basis in ``.ci/run``
       on a clean clone of commit 723f62f, and at 174.7 ps on commit 09ca651), run in ``make test``. ``walk`` at slow (``spec:wl_rise``) is not yet run: it comes with the walk
       bench.
   * - R2
     - A 10 fF address pin is a fan-out of 1.1 from the 8.7 fF bench driver, and the model's best
       slow delay (645 ps) misses the target, so the area method finds no sizing.
     - high
     - The address pin is held at 35 fF, a fan-out of four from the bench driver, and EN is placed
       on the NAND4 input nearest ground. The tool's target at slow was 600 ps, and is the plan's
       665 ps since the skewed predecoders (D6), with which no sizing meets 600 ps.
     - ``tests/test_sizing.py`` holds OPT below the target at slow for ``rowdec64`` (651 ps on its
       model with the skewed predecoders and the predecode route of the drawn block, ``make all``
       on commit 09ca651; 569 ps against 600 on commit 723f62f), run in ``make test``. The path run at ss on the ``rowdec64`` schematic is
       not yet run (``build:path_run_ss``).
   * - R3
     - The glitch window opened only after the old row fell below 0.1 VDD, which floors the figure
       at 132 mV at fast, and rows not yet selected were never watched.
     - high
     - Each address change has a fixed window from the source schedule. The step's glitch is the
       peak over every wordline but the old and new rows, and the old row is watched again from
       the next change.
     - ``tests/test_walk.py`` (a glitch on a row never selected, a glitch at the pin with the far
       end low, a 0.1 VDD tail of the old row that does not count, the old row watched again from
       the next change, unequal step peaks in both orders), run in ``make test``. The walk at fast
       on the clean block gives 71.29 mV (``.ci/run`` on a clean clone of commit 6577de6).
   * - R4
     - A wordline bridged to its neighbour settles at 0.35 to 0.53 VDD, a failed measure voids the
       walk, and a void run is no catch of ``shorted_wordlines``.
     - high
     - A missing crossing is printed as the access period with the row named, so the walk's worst
       delay and rise keep the row and the run is not void. The walk is a command bench, so
       signoff reads only the figures it prints and no measure of a deck can void it.
     - ``tests/test_walk.py`` (a missing 50 % crossing and a rise that stops short of 90 % are
       the access period, with the row named), run in ``make test``, and the fault
       ``shorted_wordlines_glitch``. Signoff can't extract the bridged block, so
       ``shorted_wordlines`` gives no figure and is listed as a ``tool:`` row of ``signoff/pending``;
       the project's own extraction and a walk of 0, 31 and 32 at typical give 646.1 mV on WL32.
   * - R5
     - At 2 and 3 CPU minutes a walk and a pattern run, the benches and faults take about
       63 minutes on 2 cores.
     - high
     - A walk is capped at 1.2 CPU minutes and a pattern run at 1.8, with the access period set
       per corner. The pattern may trim columns.
     - The timed runs of the block document (Cost). An extracted walk costs 349 to 443 CPU s, past the
       1.2 CPU minute cap, and the whole of ``.ci/run`` on 2 cores took 4,160 s (commit 6577de6),
       past 60 minutes; ``study:ci_budget`` holds it. A pattern run at slow takes 449 CPU s with
       the slice extracted with capacitance only (797 with its resistors), past the 1.8 CPU minute
       cap (slice document, Cost); ``study:pattern_cpu`` holds it. With the slice, the pattern row and
       ``open_predecode``, ``.ci/run`` on a clean clone of commit bb5f56f took 3,584 s on eight
       shared cores.
   * - R6
     - Counting each swing at C VDD squared gives 0.63 pJ where the supply delivers 0.32 pJ.
     - medium
     - Only the capacitance charged from VDD in one access is counted.
     - ``tests/test_sizing.py`` checks a hand-worked two-node case (60 fF and 80 fF at 1.2 V,
       0.2016 pJ), run in ``make test``. The tool's typical energy, 1.876 pJ, is 3.4 % under the
       walk's 1.941 pJ at typical (``.ci/run`` on a clean clone of commit 6577de6), within 30 %;
       with the skewed predecoders 1.880 pJ against 1.923 pJ, 2.2 % under (commit 09ca651).
   * - R7
     - One sizing serves all rows, so a patch to the sizing can't weaken row 63 alone, and a
       per-row override would be a switch in the product.
     - medium
     - The patch scales row 63's final pfet to a quarter in both the layout generator and the
       schematic template.
     - ``tests/test_rowdec64.py`` builds the patched schematic in a copy and finds exactly one
       changed device, WL63's pfet at a quarter width. The fault ``weak_driver`` in
       ``signoff run``, LVS passing on the patched copy and ``wl_rise`` failing at every corner
       (477.4 ps at slow against 198.5 ps clean).
   * - R8
     - EN feeds all 16 NAND4 gates, about 130 fF or a fan-out of 15 from the bench driver, and no
       figure covers EN to the wordline or the wordlines falling after EN falls, so an access from
       EN can exceed 700 ps while every row passes.
     - high
     - EN gets an input stage held to 35 fF and is driven like an address pin. EN rising to the
       selected wordline is held to 700 ps and EN falling to every wordline low is measured, at
       every corner, and both are printed in the datasheet.
     - The EN bench (``rowdec bench enable``) at every corner, judged by the project's rows
       ``enable_rise`` and ``enable_glitch`` in ``signoff run``: 755.5 ps from EN to the wordline
       at slow, past 700 ps, and the wordlines fall within 509.3 ps (commit da4d154), so
       ``rowdec64:spec:enable_rise`` stays open with its figure. The EN input stage is the address
       stage's own.
   * - R9
     - A walk that reaches row 63 from row 54 switches one nfet in each NAND4 stack, while a change
       from the complement address turns on three series nfets together, so the worst-address
       delay can be missed by the walk.
     - high
     - The walk reaches every row from its complement address, where all six bits change, and
       also keeps the slowest transitions that the worst-transition study finds at each corner.
     - The walk carries the study's slowest access in both field orders at each corner
       (``tests/test_worst_transition.py`` holds its list to the study's fixture), and the
       every-row walk study reaches every row from its complement (``studies/every_row``), where no worst
       figure lies more than 0.23 % above the list's.
   * - C1
     - The final-stage study gave the slow far-end rise of the extracted ``wldrv2`` on the typical
       wiring of ``signoff extract`` (146.5 ps). With the wordline cell extracted at worst-case C
       it is 155.8 ps, and the margin to the 176 ps floor falls from 29.5 ps to 20.2 ps.
     - medium
     - Every slow figure of a study names the extraction it used, and the final-stage study adds a
       run on worst-case wiring.
     - ``studies/final_stage/rise.py``, whose figures in the method document each name their
       extraction.
   * - C2
     - The access-gate load per cell (0.530 fF) was measured with the model's default
       ``pre_layout``, the 107.0 fF row on the extracted netlist with ``pre_layout=0``. On one
       basis the row is 114.9 fF, and with worst-case C 123.3 fF.
     - medium
     - The load table gives gate and row on both bases, and the final-stage floor is held on the
       heavier one.
     - The load table and the slow sweep of ``studies/final_stage/rise.py`` in the method
       document.
   * - C3
     - Each 2.625 um row of ``wldrv2`` spent 0.96 um on tie strips and 0.62 um on the well gap, so
       an n and a p finger shared 1.05 um and the leaf was 17.99 um wide. A first fix that ended
       the fingers 105 nm from the row edge would join the gates of the mirrored rows.
     - high
     - The ties move into a column, and every finger ends 270 nm from the shared row edge (the gate
       end plus half the poly space), which leaves 2.085 um of each row to the fingers.
     - ``tests/test_wldrv2.py`` (facing poly ends at the least, default and most sizes, every
       finger count, the default leaf at most 14.5 um wide), and ``drc``, ``lvs`` and ``pex`` of
       ``wldrv2`` and ``drvtile`` in CI. The default leaf is 14.010 um wide.
   * - C4
     - With the 16 predecode tracks placed after the hand-over, a final stage of Wn 4.0 to 4.8 um
       gave one leaf width, because the tracks set it.
     - medium
     - The tie column stands at the left end under the supply straps. The NAND2 output reaches
       the inverter without Metal2, so the tracks start past the NAND2's last output link, and
       the frame states whether the tracks or the devices set the width.
     - ``tests/test_wldrv2.py`` (the width set by the tracks at Wn 3.0 um and by the devices at
       4.4 and 6.0 um) and the width table in the method document. The area method that reads
       the frame comes with the sizing tool (``build:sizing_tool``).
   * - C5
     - At Wn 4.8 um or less every Metal1 piece of a wordline lies under the track band, so a
       Metal2 bridge can't land, and a Metal1 bridge inside the leaf crosses a VSS rail.
     - medium
     - The bridge of ``shorted_wordlines`` is drawn where the wordlines leave the block, outside
       the track band, so that it joins exactly two wordlines.
     - The fault entries ``shorted_wordlines_lvs``, caught by lvs in ``signoff run``, and
       ``shorted_wordlines_glitch``, caught by the project's own glitch check of the bridged block
       (646.1 mV on WL32), because signoff can't extract the bridged block for
       ``shorted_wordlines``.
   * - D1
     - One 0.2 um Metal2 strap for each supply along the 320 um column, 63 to 137 ohm from the pin
       to a driver, sets the extracted delay and rise (943.7 ps and 261.5 ps at slow on worst-case
       wiring in the review's preview walk).
     - high
     - A supply grid of Metal3 straps on every rail and two stripes of Metal4 under Metal5 over
       the column, with the pins on the Metal5 stripes; source contacts along the NAND4's supply
       nodes and two contacts on the leaf NAND2's VDD nodes west of its output line; every
       transistor within 10 ohm of its pin.
     - ``rowdec rails`` and ``tests/test_rails.py`` on the extracted block: 124.9 and 124.0 ohm on
       the straps, 12.90 and 11.48 ohm on the Metal4 grid (a leaf's NAND2 the worst), and
       9.340 and 9.388 ohm on the grid with Metal5 and the added contacts, which the test now
       holds at 10 ohm. The walks before and after the grid, and one at slow on Magic's worst-case
       wiring, are in the block document.
   * - D2
     - The delay model sees the predecode tracks and none of the other drawn wires, so it
       predicts 373.4 ps at typical against 578.9 ps extracted.
     - high
     - Every drawn wire enters the delay, rise and energy models from the generator's frame.
     - ``rowdec.sizing.wires`` figures the address and EN nets (output run, column, lanes, gate
       poly, with the columns' coupling), the predecode lines (run, track, bars, stacks, lanes,
       poly) and the wordline exits from the block's frame at the candidate's sizes and the kit's
       Magic rules of each wiring, and the delay, rise, energy and EN models take them.
       ``tests/test_wires.py`` holds each kind of wire against a hand figure from its length,
       width and layer, within 20 to 30 %. ``studies/model_gap`` (commit 782f975) found the gap
       that this closes. The supply rails, the leaf's NAND2 output link and the NAND4's slower
       input edge behind a column are not in the model. ``spec:model_error`` measures the error in
       ``signoff run`` (method document, Model against the extracted block).
   * - D3
     - The area method scans two sizes and returns one sizing for every target.
     - high
     - An area search over every size.
     - The area method searches the address stage (up to the pin), the NAND4, the line driver,
       the NAND2 and the final inverter at once by single and paired moves from the fastest
       drawable sizing, on the generator's drawn area (method document, Sizing methods).
       ``tests/test_area.py`` holds the area never growing over a grid of targets, the delay
       binding at a tight target and the rise floor at 1,300 ps, and the result never larger than
       an exhaustive search of 243 sizings on a coarse grid at 1,000 ps. The report's curve gives
       4,232.9 um2 at 850 ps down to 3,683.9 um2 at 1,300 ps (``make all`` on commit 5d85f39),
       and the chosen sizing draws 4,202.3 um2 against 4,719.0 um2 before, signed off with every
       walk row that it met before still met (``.ci/run`` on a clean clone of commit 5d85f39;
       method document, Area against target). The four-stage word
       driver is not searched, because the generator draws two stages only
       (``build:word_driver_four`` on ``signoff/pending``), and the part below row 0 stays 120 um
       tall (``build:periphery_height``).
   * - D4
     - One method's failure ends the tool, and ``--cells 128`` stops it.
     - medium
     - Sizes are clamped in one place, and a failed method is reported beside the others.
     - ``model.word_sizes`` clamps the word driver to what the leaf draws, and the scans try only
       NAND2 widths that it draws (``tests/test_area.py``, a size just past each bound). A
       heuristic or the area method that finds no sizing is printed as failed with its reason
       beside the others (``tests/test_sizing.py``, ``tests/test_area.py``). ``--cells 128``
       ends in one line, that no two-stage word driver holds the rise behind a NAND2 of 6.8 um
       (``rowdec size`` on the tree of commit 5d85f39);
       resistive predecode wires finish with the fastest two-stage sizing as the area method's
       start; ``--at nokit`` lists the corners; a gate file without g names the gate and pin;
       and a target under the fastest sizing is refused before the area search
       (``tests/test_area.py``). The search takes about 100 s, not the 5 s of the plan
       (``build:sizing_speed``).
   * - D5
     - LB's D and the other methods' edge-followed path delays are printed side by side as if
       alike.
     - medium
     - Every method prints D and the path delay.
     - ``rowdec size`` prints D at slow beside every method's path delays, and LB in the D column
       only; ``tests/test_sizing.py`` reads the printed table against the report and holds LB at
       or below OPT on D (568 ps against 580 ps in the method document).
   * - D6
     - The old predecode line of one field falls after the new line of the other rises, so an
       unselected row sees both NAND2 inputs high. On the schematic at typical that row's far
       end reached 135.8 mV in the review, over the 120 mV glitch limit.
     - high
     - Every predecode line falls before any line rises: each predecoder's NAND4 and line driver
       are skewed (NAND4 pfets 3 times, driver nfet twice the plain share; the pfets were 2.5 times
       until the address columns entered the margin), characterised beside the tool's gates so that
       the skew's delay is in the path model. The walk carries the worst race pairing of the
       worst-transition study at each corner, in both field orders.
     - ``tests/test_margin.py`` holds the tool's margin without wires within 15 ps of the study's
       schematic sweep at every corner, and ``tests/test_sizing.py`` the chosen sizing to the 20 ps
       guard at every corner on the wires of its block, run in ``make test``. On the schematic the
       margin is 40.1 to 95.4 ps and on the extracted block at slow 82.9 and 138.4 ps
       (``studies/worst_transition``, 2026-12-25); the tool with the drawn columns gives 20.2 to
       89.9 ps, on the short side (``study:margin_model``). Signoff judges the glitch row only in
       its samples at typical, which is the ``tool:`` row ``corners:glitch``.
   * - D7
     - The netlist that signoff simulates holds typical wiring at every corner, and its devices
       carry ``pre_layout=0``, which drops the kit's allowance for gate overlap and fringe.
     - medium
     - A slow run on worst-case wiring beside signoff's, and a study of the device basis, with a
       ``tool:`` row only where it shows signoff's basis wrong.
     - The device-basis study (``studies/device_basis``, 2026-12-25, commit 836a4dc):
       ``pre_layout=1`` adds 0.285 and 0.332 fF/um to an nfet and a pfet gate that is off, and
       0.413 and 0.508 fF/um over a swing, at typical (0.280 and 0.306 fF/um of overlap by hand),
       while Magic puts 0.012 to 0.013 fF/um on the gates of the ``rowdec64`` leaf and has no rule
       between poly and diffusion or contacts. The extracted netlist at ``pre_layout=0`` lacks the
       allowance, so the figures and the tool's gate fits belong on ``pre_layout=1``, and
       signoff's basis is the ``tool:`` row ``extraction:device_basis``. Signoff's walk at slow
       gives 828.8 ps and 150.9 ps of delay and rise on its own basis, and 1,009.0 ps and 165.1 ps
       with the block's devices at ``pre_layout=1``. The tool sizes at slow on worst-case wiring,
       and the worst-wiring study's walk at slow, with a choice of device basis, gives 849.2 ps at
       ``pre_layout=0``, 1.8 % over the tool, and 1,046 ps at ``pre_layout=1`` on the block sized
       with the drawn wires (method document, Model against the extracted block). The gate fits at
       ``pre_layout=1`` and a walk with the wordline loads at ``pre_layout=1`` are not run.
   * - D8
     - EN drives its 102 fF column at a fan-out of 5.5, outside the model.
     - medium
     - The EN stage is sized with its column, and EN to wordline is a datasheet figure.
     - The EN stage drives its column and the 16 NAND4 EN inputs at a fan-out of four, the column's
       length taken from the drawn block, and ``rowdec size`` prints EN to the far end of the
       selected wordline at every corner; ``tests/test_sizing.py`` holds the column in the load
       and the EN path against its stages written out. The EN bench measures it on the extracted
       block, within 3.7 % of the tool at every corner (776.3 ps against 779 ps at slow, method
       document, EN path), and its row ``enable_rise`` stays on ``signoff/pending``.
   * - D9
     - A far-end cut of one wordline, and a swap of two wordlines in both views, pass every check.
     - high
     - A test of the wordline pins on the east edge joined to their drivers, and the truth table
       checked against every address.
     - ``tests/test_rowdec64.py``, in ``make test``: every pin on the east edge and on one piece of
       Metal1 with an n and a p drain of its row, which finds the planted cut of
       ``tests/faults/wordline_cut.patch``, and the truth table against A equal to k, which finds
       the planted swap of ``tests/faults/swapped_wordlines.patch`` (LVS passes on it). The walk's
       loads hang on the WL pins of the block.
   * - D10
     - Absolute paths in the generated Magic Tcl, boxes painted twice, a slow ``rowdec size``,
       no drain and source areas in the schematic, and two unclear error messages.
     - low
     - Each is repaired where it is named.
     - ``tests/test_magic_scripts.py``: the scripts name no absolute path, a copied build tree
       writes only into itself, and no box of the block is painted twice (a drawing keeps each box
       once). ``tests/test_diffusion.py``: every device of the schematic carries the drain and
       source areas and perimeters of its drawn diffusion, and their sums for each kind of device
       agree with signoff's extraction within 1 % (exactly on commit 33827e2). The messages:
       ``--at nokit`` lists the valid corners and a gate file without g names the gate and pin
       (``tests/test_area.py``). ``rowdec size`` is still slow: about 100 s for ``rowdec64`` with
       the search over every size (``build:sizing_speed`` on ``signoff/pending``).
   * - D11
     - One access on the extracted block costs about 30 CPU s at slow, so a walk of every row
       from its complement would cost about 45 CPU minutes a corner.
     - high
     - The walk is a short fixed list (rows 0, 63, 31 and 32 from their complements, adjacent
       rows at both ends and the study's four changes), about 17 changes at each corner. The
       every-row walk is a study, whose worst figures the walk's list must match within 1 %.
     - ``tests/test_walk.py`` (the structure) and ``tests/test_worst_transition.py`` (the
       study's changes), run in ``make test``, and the every-row study (``studies/every_row``). The
       list's worst figures are never more than 0.23 % under the every-row walk's, but they exceed
       them by more than the 1 % of the comparison in places (``study:every_row_match``).
   * - E1
     - The 600 ps target counts the drawn wiring twice once the model sees it.
     - high
     - The slow target is 700 ps less a guard from the model's measured error.
     - The tool's target is the plan's 665 ps since the skewed predecoders (commit 09ca651). With
       every drawn wire in the model no sizing meets it (OPT gives 827 ps at slow), so the tool
       prints the miss and the area method takes the least area within 5 % of OPT's delay; a target
       given on the command line is refused instead (``tests/test_sizing.py``). The guard's tie to
       the model's measured error is not built, and is listed as ``build:target_guard``.
   * - E2
     - The area method can remake the predecode race.
     - high
     - The predecode margin with its guard is a constraint of every method.
     - The skew's delay is in every method's path model, and every method holds the 20 ps guard at
       every corner in both field orders (``Problem.holds_margin``), on the wires of the block that
       each sizing draws, the address nets' coupling taken by transition. ``tests/test_sizing.py`` holds
       every method's sizing to it, the guard just past and inside the chosen sizing's margin, and
       a guard of 1 ns that no method can meet; ``tests/test_margin.py`` holds the chosen sizing to
       the guard at every corner.
   * - E3
     - On the drawn block the two fields differ, so a walk that keeps one field order of the race
       can miss the worse one.
     - medium
     - The study sweeps both fields, and the walk carries both orders of the race pairing and of
       the slowest access.
     - The worst-transition study, whose extracted case at slow gives different pairings in the
       two orders (on the straps ``race_a_late`` 32 to 1 with 144.8 ps of overlap and
       ``race_b_late`` 39 to 43 with 209.6 ps; with the skewed predecoders on commit 09ca651, 42
       to 11 and 52 to 56, each with its old line falling first, by 104.8 and 52.6 ps), and
       ``tests/test_worst_transition.py``, which holds the walk to all four
       changes of each corner.
   * - E4
     - The plan's walks and faults sum to about 120 CPU minutes against a CI of 60 minutes on
       2 cores.
     - high
     - Each item is timed as it is built, the pattern trims to 8 rows, and a coarser extraction
       is measured on the gridded block before signoff uses it.
     - The timed runs and the 2-core CI run of the block document (Cost): 4,160 s, past
       60 minutes (``study:ci_budget``). The coarser extraction is written and not yet run
       (``study:coarse_extraction``). ``slice16`` has 8 rows, decoder rows 0, 9, ..., 63, which
       take each of the 16 predecode lines once, and 16 columns; it is extracted with capacitance
       only, which read the same bits as the extraction with resistors at slow and fast in 56 to
       60 % of the CPU time (slice document).
   * - E5
     - One call of the block's frame is too slow for a global area search.
     - medium
     - A closed-form frame, cached and held by a test to the generator's frame.
     - Not built. The search judges a candidate's delay, rise and margin before its frame, and
       the frame plans the rows of each kind of gate once for each size of those gates, so that a
       move of one size plans only the rows that hold it (the frames of the tree before and after
       agree on a grid of twelve sizings, a one-off comparison that is not committed). The closed
       form stays on ``signoff/pending`` (``build:sizing_speed``).
