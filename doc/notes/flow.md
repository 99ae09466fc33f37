# Logic flow

## Design

`flow/run.py` takes `wespa_logic` from every file in `rtl/` through the kit's stock OpenROAD flow scripts for asap7 to a routed layout, and reads the slack, route violations, derate and clock period from the flow's own reports. It runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with the flow's work folders in its run folder, so that nothing is written in `$FLOW_HOME` or in the source tree. The flow reads the RTL files by a wildcard, so a module added to `rtl/` joins the layout without an edit here.

| File | Function |
|---|---|
| `flow/run.py` | runs the flow in its run folder, reads the reports, prints the figures and draws `routed.png` |
| `flow/config.mk` | the flow's design configuration |
| `flow/wespa_logic.sdc` | clock, derate and port budgets, in ps and fF |
| `flow/pins.tcl` | pin placement, read by the floorplan step |
| `flow/post_cts.tcl` | timing repair once the clock tree is built |
| `flow/corner_reports.tcl` | runs the final timing of each corner and writes the block's size |
| `flow/corner_timing.tcl` | the final timing of one corner, in a session of its own |

## Settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog with enums and packed arrays |
| `CORNER` | WC | synthesis maps on the slow library, where the paths are long |
| `CORNERS` | slow fast, with `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)` | repair and report see both corners |
| `ASAP7_USE_VT` | RVT LVT | RVT is the primary threshold, and repair swaps a cell to LVT only on a path that misses setup |
| `CORE_UTILIZATION`, `CORE_ASPECT_RATIO`, `CORE_MARGIN` | 40%, 1, 2 um | a square core of 48.9 um by 48.6 um |
| `PLACE_DENSITY` | 0.60 | leaves room for the repair's buffers |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 15 ps, 5 ps | the flow repairs one session of both corners, and routing moves slack by a few ps |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the SoC's port budgets must follow the built tree before repair |
| `POST_FINAL_REPORT_TCL` | `flow/corner_reports.tcl` | times each corner alone after the final step |
| `NUM_CORES` | 2 | |

Every register of the RTL has an asynchronous reset, so synthesis maps all 1,280 registers to the kit's DFFASRHQNx1, whose clock-to-Q is about 100 ps at the slow corner. This holds for the 24 capture registers of `d2g` too. The lane and the CMOS stage bench model those as DFFHQNx1, each followed by an INVx1.

## Constraints

`clk_2g` has a period of 500 ps, with 10 ps of setup and 5 ps of hold uncertainty. Every cell and net delay is derated by 5% early and late, on data and clock paths alike. Inputs are driven by a BUFx2 and outputs carry 2 fF.

| Ports | Budget counts from | Max (ps) | Min (ps) |
|---|---|---|---|
| `d2g[23:0]` | the `clk_2g` port | 330 | 250 |
| `ctle_code`, `thr_code0..2` | the `clk_2g` port | 100 | 0 |
| `reg_addr`, `reg_wdata`, `reg_write`, `reg_read` | the clock pin of one register that the group feeds, once the tree is built | 100 | 0 |
| `word`, `word_valid`, `ready`, `fail`, `reg_rdata` | the clock pin of one register that drives the group, once the tree is built | 100 | 0 |
| `rst_n` | false path | | |

The slice's CMOS 1:2 stages launch `d2g` from `clk_2g` ahead of this block's clock tree, so its budget counts from the port. Its bits change 271.9 to 313.4 ps after the rising `clk_2g` edge at the capture registers in the CMOS stage bench (schematic, the `final-` runs of the CMOS stage note), which the budget rounds out to 250 and 330 ps. The codes to the slice are static between code changes and get a fifth of the period.

The SoC's clock is balanced with this block's tree, so the register port and the word count from the clock at their registers. Before the tree exists they count from the port. After it, `flow/post_cts.tcl` sets `clock_tree_built`, reads the SDC again, which then gives each group a `-reference_pin` at the clock pin of the first register it finds on the group's first port, and only then repairs setup and hold. The reference pin follows each corner's own tree latency. `rst_n` clears the reset synchroniser at once, and its release reaches the logic through the synchroniser's two stages, so it is not timed.

## Floorplan and pins

The core is square at 40% utilisation, and the die adds 2 um on each side, 53 um by 53 um in all. The pins sit on M4 on the two sides that face their neighbours.

| Side | Pins |
|---|---|
| left, facing the slice | `clk_2g`, `d2g`, `ctle_code`, `thr_code0..2` |
| right, facing the SoC | `rst_n`, the register port, `word`, `word_valid`, `ready`, `fail` |

The power grid is the platform's, on M1, M2, M5 and M6. Routing uses M2 to M7, and the clock M4 and up.

## Corners

The flow times its own two corners from the kit's Liberty files, slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C). Synthesis maps at the slow corner, and every repair step loads both corners in one session. After the flow's own final report, `flow/corner_reports.tcl` starts one openroad session for each corner, which reads that corner's Liberty alone with the final layout, its SDC and the extracted parasitics. Each writes `6_finish_slow.rpt` or `6_finish_fast.rpt` with the corner's worst setup and hold slack, the units, the clock and the worst paths, and its log beside the flow's.

A session of both corners does not serve for the figures. On the same routed block it timed a leaf clock buffer of the fast corner 5.9 ps faster than a session with the fast Liberty alone, and gave 7.13 ps less setup slack and 0.07 ps more hold slack at that corner. The cause was not traced further. The timer warns in such a session that the two corners' libraries differ in some arcs (STA-1111).

## Figures

The script reads every figure from the flow's reports in the run folder, and stops with a non-zero exit and no figure when the flow fails, a report is missing or a line cannot be read.

| Figure | Report |
|---|---|
| `setup_slack_slow_ps`, `hold_slack_slow_ps` | `reports/.../6_finish_slow.rpt`, scaled by its time unit |
| `setup_slack_fast_ps`, `hold_slack_fast_ps` | `reports/.../6_finish_fast.rpt` |
| `route_violations` | the detailed router's `reports/.../5_route_drc.rpt`, one entry per violation, which must equal the last count in its log `logs/.../5_2_route.log` |
| `derate_pct` | the smaller of the early and late derate on cell and on net delays in the flow's final SDC, `results/.../6_final.sdc` |
| `clock_period_ps` | the clock table of both corner reports, which must agree |
| `cell_count`, `core_area_um2` | `reports/.../6_finish_design.rpt`, logic cells without fill, taps or end caps |
| `wall_s`, `cpu_s` | the script's own clock and the CPU time of all its child processes |

It then draws `routed.png`, 640 by 640 pixels of M2 to M7 from the final GDS, with klayout's Python module in `$PYTHON_EXE`. `doc/routed_logic.png` is the copy from run `build/runs/flow`.

Run it with `make flow`, or with `python3 flow/run.py --folder FOLDER`. Under signoff it works in `$SIGNOFF_DIR`, else in `build/runs/flow`, and it empties the flow's four work folders there before it starts.

## Results

From the routed layout with the flow's own RC extraction, the last run `build/runs/flow` of `python3 flow/run.py` (1,438 s of wall time and 2,422 s of CPU on 2 cores).

| Figure | Limit | Value |
|---|---|---|
| Setup slack, slow (ps) | at least 0 | 13.87 |
| Hold slack, slow (ps) | at least 0 | 47.83 |
| Setup slack, fast (ps) | at least 0 | 199.70 |
| Hold slack, fast (ps) | at least 0 | 17.99 |
| Violations left by the detailed router | 0 | 0 |
| Derate, early and late (%) | at least 5 | 5.00 |
| Period of `clk_2g` (ps) | at most 500 | 500.00 |
| Logic cells | | 6,588 |
| Core area (um2) | | 2,377.71 |

The worst setup path at the slow corner runs from the sequencer's one-hot state through six gates and two buffers to the middle code register. Repair made 414 cells LVT, 6.3% of the logic, 14 of them registers. The hold repair added 78 buffers, mostly on the register port's write data, whose minimum budget of 0 ps leaves the 5% derate on the 140 ps tree to cover.

## Layout fault

`tests/faults/flow_hold_margin_sign.patch` types the hold margin of the repair after the clock tree and after global routing as -15 ps where +15 ps was meant. A negative margin lets the repair stop while hold slack is still down to -15 ps. The register port's write data starts below zero hold slack after the tree, so the repair leaves it short. Applied to a copy of the tree and run there with `python3 flow/run.py` (run `build/runs/flow-fault-hold`), the flow put in 27 hold buffers where the clean run has 78 and ended as below. Both runs of this table came before the corner reports moved to sessions of one corner, so their fast figures are from the session of both corners.

The fault is not yet a `[[fault]]` of the sign-off run. Sign-off runs its faults after its benches, and this one repeats the whole flow, about 24 minutes on 2 cores, which would take CI past 45 minutes on 8 cores. It stands as `fault_layout` in `signoff/pending` until the flow runs faster.

| Figure | Clean, `build/runs/flow` | Fault, `build/runs/flow-fault-hold` |
|---|---|---|
| Setup slack, slow (ps) | 13.87 | 16.29 |
| Hold slack, slow (ps) | 47.83 | -1.72 |
| Setup slack, fast (ps) | 192.57 | 192.81 |
| Hold slack, fast (ps) | 18.06 | -8.46 |
| Route violations | 0 | 0 |

Both negative slacks are on the path from `reg_wdata[2]` to its register. The run took 1,596 s of wall time and 2,768 s of CPU.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| With RVT cells alone, routing ended with -21.8 ps of setup slack at the slow corner, on 23 endpoints, all but one in the sequencer (scratch run `flow-try`). | The DFFASRHQNx1 registers and seven gates at 0.63 V fill the 500 ps with the 10 ps uncertainty and the derate on the clock tree. | The flow offers LVT cells beside RVT, and repair swaps the cells of failing paths. |
| With every port counted from `clk_2g`, the hold repair added 228 buffers, on the register port's inputs (scratch run `flow-try2`). | The tree's latency of about 140 ps at the slow corner came between the SoC's launch and the capture. | The SoC's ports count from the clock at their registers once the tree is built, through `POST_CTS_TCL`, and 78 hold buffers remain. |
| The first corner reports came from the flow's session of both corners, which gave 192.57 ps of setup and 18.06 ps of hold slack at the fast corner where a session with the fast Liberty alone gave 199.70 and 17.99 ps on the same layout (an earlier state of run `build/runs/flow`). | A session of both corners timed the fast corner's clock buffers differently, for a cause not traced further. | Each corner's figures come from a session that reads its Liberty alone. |
| The final report stopped with STA-0562. | This OpenROAD's `report_worst_slack` has no `-corner`. | The report writes `sta::worst_slack`, now in a session of one corner. |
| The final report stopped with STA-0564. | `report_units` takes no redirection. | The report opens OpenSTA's file redirection around it. |
| A second `make` went on to the GDS after the failed final report. | The flow leaves the failed step's log, which `make` takes as done. | The script empties the work folders before each run and fails on `make`'s exit code. |
| The first `routed.png` showed a pale square. | Every layer of the kit's layer properties was drawn. | The image shows M2 to M7 alone, each in a colour of its own. |
| A first layout fault, a core aspect ratio of 10 where 1 was meant, was not caught. The flow repaired it to 16.99 ps of setup slack at the slow corner, 53.61 ps of hold at slow, 216.18 and 18.83 ps at fast, with no route violation (output `build/runs/fault-aspect.out`, its run folder not kept). | Repair buffers the long nets and swaps cells to LVT, so a taller core costs little slack here. | The fault is a repair margin with its sign slipped, which repair itself obeys. |

## Cost

One run from a clean state to the final report and image took 1,433 s of wall time and 2,496 s of CPU on 2 cores (run `build/runs/flow`). The detailed router took 958 s of it and global routing with its repair 163 s. The router's first two passes met 1,715 and 131 violations and its sixth ended with none.
