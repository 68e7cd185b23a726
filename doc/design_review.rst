Design review
=============

The plan went through one review before design work. Three reviews ran side by side, on ordinary
operation, on limits and mode changes, and on budgets, each with worked cases and short ngspice
runs on the kit's lv models. A second review read the plan and the specification without
simulation and added R8 and R9. The first cells, ``sram6t``, ``wldrv2`` and ``drvtile``, were
then reviewed by re-extracting and re-simulating their stated figures, which added C1 to C5. No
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
       on a clean clone of commit 723f62f), run in ``make test``. ``walk`` at slow (``spec:wl_rise``) is not yet run: it comes with the walk
       bench.
   * - R2
     - A 10 fF address pin is a fan-out of 1.1 from the 8.7 fF bench driver, and the model's best
       slow delay (645 ps) misses the target, so the area method finds no sizing.
     - high
     - The address pin is held at 35 fF, a fan-out of four from the bench driver, and EN is placed
       on the NAND4 input nearest ground. The tool's target at slow is 600 ps.
     - ``tests/test_sizing.py`` holds OPT below 600 ps at slow for ``rowdec64`` (569 ps on its
       model, with the predecode route of the drawn block, in ``.ci/run`` on a clean clone of
       commit 723f62f), run in ``make test``. The path run at ss on the ``rowdec64`` schematic is
       not yet run (``build:path_run_ss``).
   * - R3
     - The glitch window opened only after the old row fell below 0.1 VDD, which floors the figure
       at 132 mV at fast, and rows not yet selected were never watched.
     - high
     - Each address change has a fixed window from the source schedule. The step's glitch is the
       peak over every wordline but the old and new rows, and the old row is watched again from
       the next change.
     - Post-script cases of the walk and a walk at fast on a clean design. Not yet run: they come
       with the walk bench.
   * - R4
     - A wordline bridged to its neighbour settles at 0.35 to 0.53 VDD, a failed measure voids the
       walk, and a void run is no catch of ``shorted_wordlines``.
     - high
     - Per-row crossings are listed in the walk's ``may_fail``, and a missing crossing is printed
       as the access period with the row named.
     - ``signoff run`` of the walk on the bridged copy. Not yet run: it comes with the walk bench
       and the fault.
   * - R5
     - At 2 and 3 CPU minutes a walk and a pattern run, the benches and faults take about
       63 minutes on 2 cores.
     - high
     - A walk is capped at 1.2 CPU minutes and a pattern run at 1.8, with the access period set
       per corner. The pattern may trim columns.
     - Timed extracted walk and pattern runs and a timed full run. Not yet run: they come with the
       walk and pattern benches. The CI time of this step is given in the README.
   * - R6
     - Counting each swing at C VDD squared gives 0.63 pJ where the supply delivers 0.32 pJ.
     - medium
     - Only the capacitance charged from VDD in one access is counted.
     - ``tests/test_sizing.py`` checks a hand-worked two-node case (60 fF and 80 fF at 1.2 V,
       0.2016 pJ), run in ``make test``. The typical energy against ``walk.energy_pj`` within
       30 % is not yet run: it comes with the walk bench.
   * - R7
     - One sizing serves all rows, so a patch to the sizing can't weaken row 63 alone, and a
       per-row override would be a switch in the product.
     - medium
     - The patch scales row 63's final pfet to a quarter in both the layout generator and the
       schematic template.
     - ``signoff run`` with ``weak_driver``, LVS passing and ``wl_rise`` failing. Not yet run: it
       comes with the walk bench and the fault.
   * - R8
     - EN feeds all 16 NAND4 gates, about 130 fF or a fan-out of 15 from the bench driver, and no
       figure covers EN to the wordline or the wordlines falling after EN falls, so an access from
       EN can exceed 700 ps while every row passes.
     - high
     - EN gets an input stage held to 35 fF and is driven like an address pin. EN rising to the
       selected wordline is held to 700 ps and EN falling to every wordline low is measured, at
       every corner, and both are printed in the datasheet.
     - An EN bench at every corner. Not yet run: it comes with ``rowdec64`` and is listed as
       ``build:enable``.
   * - R9
     - A walk that reaches row 63 from row 54 switches one nfet in each NAND4 stack, while a change
       from the complement address turns on three series nfets together, so the worst-address
       delay can be missed by the walk.
     - high
     - The walk reaches every row from its complement address, where all six bits change, and
       also keeps the slowest transitions that the worst-transition study finds at each corner.
     - The walk bench and the worst-transition study. Not yet run: they are listed as
       ``build:walk`` and ``study:worst_transition``.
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
     - The fault entries ``shorted_wordlines`` and ``shorted_wordlines_lvs``. Not yet run: they
       come with ``rowdec64`` and are listed as ``build:fault:shorted_wordlines`` and
       ``build:fault:shorted_wordlines_lvs``.
