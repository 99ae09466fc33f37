# Logic flow

## Design

`flow/run.py` takes `wespa_logic` from every file in `rtl/` through the kit's stock OpenROAD flow scripts for asap7 to a routed layout. It reads the slack, route violations, derate and clock period from the flow's own reports, and the register count and the capture cell from the flow's final netlist. It runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` with the flow's work folders in its run folder, so that nothing is written in `$FLOW_HOME` or in the source tree. The flow reads the RTL files by a wildcard, so a module added to `rtl/` joins the layout without an edit here.

| File | Function |
|---|---|
| `flow/run.py` | runs the flow in its run folder, reads the reports and the netlist, prints the figures and draws `routed.png` |
| `flow/config.mk` | the flow's design configuration |
| `flow/wespa_logic.sdc` | clock, derate, multicycle, fanout limit and port budgets, in ps and fF |
| `flow/pins.tcl` | pin placement, read by the floorplan step |
| `flow/post_cts.tcl` | timing repair once the clock tree is built |
| `flow/corner_reports.tcl` | runs the final timing of both corners side by side and writes the block's size |
| `flow/corner_timing.tcl` | the final timing of one corner, in a session of its own |

The logic runs on `clk_2g` alone. The last 1:2 stage, the Gray decode, the register port and the word load on every edge. The 1 GHz part, every register of `u_prbs7_check`, `u_threshold_search`, `u_ctle_search` and `u_bringup`, loads only when `enable` is high, on every other edge.

## Settings

| Setting | Value | Reason |
|---|---|---|
| `SYNTH_HDL_FRONTEND` | slang | the RTL is SystemVerilog with enums and packed arrays |
| `ADDER_MAP_FILE` | empty | the kit's map builds each adder as a ripple of half and full adder cells, which abc cannot reshape |
| `DONT_USE_CELLS` | the platform's list and DFFHQx4, DFFHQNx2, DFFHQNx3, under `override` | keeps every register without reset on DFFHQNx1, and the platform assigns the list after the design's file |
| `CORNER` | WC | synthesis maps on the slow library, where the paths are long |
| `CORNERS` | slow fast, with `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)` | repair and report see both corners |
| `ASAP7_USE_VT` | LVT | RVT misses setup on the one-cycle paths into the 1 GHz part, and two thresholds double the Liberty read in every step |
| `CORE_UTILIZATION`, `CORE_ASPECT_RATIO`, `CORE_MARGIN` | 40%, 1, 2 um | a core of 40.5 um by 40.2 um |
| `CELL_PAD_IN_SITES_GLOBAL_PLACEMENT`, `CELL_PAD_IN_SITES_DETAIL_PLACEMENT` | 1, 1 | a free site beside each cell eases the router's pin access |
| `PLACE_DENSITY` | 0.70 | room for the padding and the repair's buffers |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 15 ps, 5 ps | the flow repairs one session of both corners, and routing moves slack by a few ps |
| `SKIP_CTS_REPAIR_TIMING`, `POST_CTS_TCL` | 1, `flow/post_cts.tcl` | the SoC's port budgets must follow the built tree before repair |
| `POST_FINAL_REPORT_TCL` | `flow/corner_reports.tcl` | times each corner alone after the final step |
| `SKIP_REPORT_METRICS`, `PWR_NETS_VOLTAGES`, `GND_NETS_VOLTAGES` | 1, empty, empty | leave out the flow's own metrics and IR drop reports, which no figure reads |
| `NUM_CORES` | 4 | |

Synthesis maps the 576 registers that keep an asynchronous reset to DFFASRHQNx1, the kit's only flop with a clear, and the floorplan ties each one's set pin to a TIEHIx1 of its own. The 177 registers without reset map to DFFHQNx1 followed by an INVx1. Among them are the 24 capture registers of `d2g`, which is the cell that the lane and the CMOS stage bench measure. Every cell of the routed block is LVT, while the lane's capture registers are the RVT DFFHQNx1.

## Constraints

`clk_2g` has a period of 500 ps, with 10 ps of setup and 5 ps of hold uncertainty. Every cell and net delay is derated by 5% early and late, on data and clock paths alike. Inputs are driven by the kit's BUFx2 of the threshold flavour that the flow reads, and outputs carry 2 fF. No net may drive more than 20 loads.

| Ports | Budget counts from | Max (ps) | Min (ps) |
|---|---|---|---|
| `d2g[23:0]` | the `clk_2g` port | 330 | 250 |
| `ctle_code`, `thr_code0..2` | the `clk_2g` port | 100 | 0 |
| `reg_addr`, `reg_wdata`, `reg_write`, `reg_read` | the clock pin of one register that the group feeds, once the tree is built | 100 | 0 |
| `word`, `word_valid`, `ready`, `fail`, `reg_rdata` | the clock pin of one register that drives the group, once the tree is built | 100 | 0 |
| `rst_n` | false path | | |

The slice's CMOS 1:2 stages launch `d2g` from `clk_2g` ahead of this block's clock tree, so its budget counts from the port. Its bits change 271.9 to 313.4 ps after the rising `clk_2g` edge at the capture registers in the CMOS stage bench (schematic, the `final-` runs of the CMOS stage note), which the budget rounds out to 250 and 330 ps. The codes to the slice are static between code changes and get a fifth of the period.

The SoC's clock is balanced with this block's tree, so the register port and the word count from the clock at their registers. Before the tree exists they count from the port. After it, `flow/post_cts.tcl` sets `clock_tree_built`, reads the SDC again, which then gives each group a `-reference_pin` at the clock pin of the first register it finds on the group's first port, and only then repairs setup and hold. The reference pin follows each corner's own tree latency. `rst_n` clears the reset synchroniser at once, and its release reaches the logic through the synchroniser's two stages, so it is not timed.

### The 1 GHz part

The SDC gives the paths between the registers of the 1 GHz part two cycles for setup, and moves their hold check back to the launch edge.

| Check | Paths | Cycles |
|---|---|---|
| setup | from any register of the four instances to any register of the four | 2 |
| hold | the same paths | 1, which keeps the check at the launch edge |
| setup and hold | every other path, including those from `enable`, `u_deser`, `u_regs` and `reset_sync` into the 1 GHz part and out of it | 1, as by default |

The SDC collects the registers from `all_registers` by the name of their instance, prints how many it found in the log of the synthesis step and again after the tree is built, and stops if it finds none. The multicycle is exact because the RTL loads every register of those four instances on `enable` alone. `enable` toggles on every edge, so two such registers load on the same edges, two cycles apart, and the register one cycle after a launch does not load. A path that starts or ends outside the four instances keeps its single cycle, since the registers there load on every edge, or like `word` load on `enable` from registers that change on every edge. Without the hold companion the hold check would move a whole cycle late, to the edge after the launch.

The fanout limit builds a tree for `enable`, which loads every register of the 1 GHz part. Without it the repair left the enable's net on one overloaded buffer, 151 ps of delay at the slow corner.

## Floorplan and pins

The core is square at 40% utilisation, and the die adds 2 um on each side, 44.6 um by 44.6 um in all. The pins sit on M4 on the two sides that face their neighbours.

| Side | Pins |
|---|---|
| left, facing the slice | `clk_2g`, `d2g`, `ctle_code`, `thr_code0..2` |
| right, facing the SoC | `rst_n`, the register port, `word`, `word_valid`, `ready`, `fail` |

The power grid is the platform's, on M1, M2, M5 and M6. Routing uses M2 to M7, and the clock M4 and up.

## Corners

The flow times its own two corners from the kit's Liberty files, slow (SS, 0.63 V, 100 C) and fast (FF, 0.77 V, 25 C). Synthesis maps at the slow corner, and every repair step loads both corners in one session. After the flow's own final report, `flow/corner_reports.tcl` starts one openroad session for each corner, side by side on one thread each, which reads that corner's Liberty alone with the final layout, its SDC and the extracted parasitics. Each writes `6_finish_slow.rpt` or `6_finish_fast.rpt` with the corner's worst setup and hold slack, the units, the clock and the worst paths, and its log beside the flow's.

A session of both corners does not serve for the figures. On the same routed block it timed a leaf clock buffer of the fast corner 5.9 ps faster than a session with the fast Liberty alone, and gave 7.13 ps less setup slack and 0.07 ps more hold slack at that corner. The cause was not traced further. The timer warns in such a session that the two corners' libraries differ in some arcs (STA-1111).

## Figures

The script reads every figure from the flow's reports and final netlist in the run folder, and stops with a non-zero exit and no figure when the flow fails, a report is missing or a line cannot be read.

| Figure | Source |
|---|---|
| `setup_slack_slow_ps`, `hold_slack_slow_ps` | `reports/.../6_finish_slow.rpt`, scaled by its time unit |
| `setup_slack_fast_ps`, `hold_slack_fast_ps` | `reports/.../6_finish_fast.rpt` |
| `route_violations` | the detailed router's `reports/.../5_route_drc.rpt`, one entry per violation, which must equal the last count in its log `logs/.../5_2_route.log` |
| `derate_pct` | the smaller of the early and late derate on cell and on net delays in the flow's final SDC, `results/.../6_final.sdc` |
| `clock_period_ps` | the clock table of both corner reports, which must agree |
| `cell_count`, `core_area_um2` | `reports/.../6_finish_design.rpt`, logic cells without fill, taps or end caps |
| `flops` | the sequential cells in the final netlist, `results/.../6_final.v` |
| `capture_cell_mismatches` | the registers of the final netlist whose D pin a `d2g` bit drives, directly or through buffers, and that are not DFFHQNx1 of RVT or LVT, with one more for each bit that reaches no register that way |
| `multicycle_registers` | the count that the SDC prints in `logs/.../1_synth.log` |
| `wall_s`, `cpu_s` | the script's own clock and the CPU time of all its child processes |

A cell is sequential when its Liberty group holds an ff or latch, and a buffer when its one output's function is its one input. The script reads both from the kit's SEQ and INVBUF Liberty files at the slow corner, of every threshold flavour, before it starts the flow, and stops if they name no register or no buffer. It names each capture mismatch in its output. A netlist statement that it cannot read, a pin tied to more than one net, or a netlist without the `d2g` port or without any register stops it.

It then draws `routed.png`, 640 by 640 pixels of M2 to M7 from the final GDS, with klayout's Python module in `$PYTHON_EXE`. `doc/routed_logic.png` is the copy from run `build/runs/flow`.

Run it with `make flow`, or with `python3 flow/run.py --folder FOLDER`. Under signoff it works in `$SIGNOFF_DIR`, else in `build/runs/flow`, and it empties the flow's four work folders there before it starts.

## Results

Every figure comes from the routed layout with the flow's own RC extraction, in run `build/runs/flow` of `python3 flow/run.py` on the rewritten logic.

| Figure | Limit | Value in `build/runs/flow` |
|---|---|---|
| Setup slack, slow (ps) | at least 0 | 3.68 |
| Hold slack, slow (ps) | at least 0 | 34.52 |
| Setup slack, fast (ps) | at least 0 | 202.17 |
| Hold slack, fast (ps) | at least 0 | 14.46 |
| Violations left by the detailed router | 0 | 0 |
| Derate, early and late (%) | at least 5 | 5.00 |
| Period of `clk_2g` (ps) | at most 500 | 500.00 |
| Logic cells | | 4,982 |
| Core area (um2) | | 1,629.31 |
| Registers | | 753 |
| Capture registers that are not DFFHQNx1 | 0 | 0 |
| Registers under the multicycle | | 502 |

The worst setup path at the slow corner runs from a register of `u_deser` through the checker's word compare, a chain of OR gates, to a clean word count in `u_prbs7_check`. It is a one-cycle path, since `u_deser` loads on every edge. The worst hold path at the fast corner is a shift within `u_deser`. The hold repair added 89 buffers, all on the register port's inputs. The fanout and slew repair added 222 buffers and the setup repair 24.

## Layout fault

`tests/faults/flow_dont_use_override.patch` adds DFFHQx4, DFFHQNx2 and DFFHQNx3 to the platform's list of cells kept out of use with `+=`, where the flow repeats that list under `override`. The platform assigns the list after the design's file, so the three cells drop out without a message. Applied to a copy of the tree and run there with `python3 flow/run.py` (run `build/runs/flow-fault-dont-use`), the flow put all 177 registers without reset on DFFHQx4 and ended as below.

| Figure | Value in `build/runs/flow-fault-dont-use` |
|---|---|
| Capture registers that are not DFFHQNx1 | 24, each a DFFHQx4 |
| Setup slack, slow (ps) | -16.86 |
| Hold slack, slow (ps) | 34.91 |
| Setup slack, fast (ps) | 205.00 |
| Hold slack, fast (ps) | 17.74 |
| Route violations | 0 |

A row on `capture_cell_mismatches` with a limit of 0 fails by all 24 registers. The DFFHQx4's slower clock-to-output also takes the setup slack at the slow corner below zero, on the checker's word compare. The fault's run took 565 s of wall time and 1,435 s of CPU, about as long as the clean run.

The multicycle without its hold companion was tried first as the fault, since it guards the new constraint. It does not end. The hold repair after the tree met 525 endpoints up to 477 ps short, grew the block's area by 56% in buffers, and detailed placement then failed (run `build/runs/flow-fault-try1`).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| With RVT cells alone, routing ended with -21.8 ps of setup slack at the slow corner, on 23 endpoints, all but one in the sequencer (scratch run `flow-try`, logic before its rewrite). | The DFFASRHQNx1 registers and seven gates at 0.63 V fill the 500 ps with the 10 ps uncertainty and the derate on the clock tree. | The flow offered LVT cells beside RVT, and repair swapped the cells of failing paths. |
| With every port counted from `clk_2g`, the hold repair added 228 buffers, on the register port's inputs (scratch run `flow-try2`, logic before its rewrite). | The tree's latency of about 140 ps at the slow corner came between the SoC's launch and the capture. | The SoC's ports count from the clock at their registers once the tree is built, through `POST_CTS_TCL`. |
| The first corner reports came from the flow's session of both corners, which gave 192.57 ps of setup and 18.06 ps of hold slack at the fast corner where a session with the fast Liberty alone gave 199.70 and 17.99 ps on the same layout (an earlier state of run `build/runs/flow`). | A session of both corners timed the fast corner's clock buffers differently, for a cause not traced further. | Each corner's figures come from a session that reads its Liberty alone. |
| The final report stopped with STA-0562. | This OpenROAD's `report_worst_slack` has no `-corner`. | The report writes `sta::worst_slack`, now in a session of one corner. |
| The final report stopped with STA-0564. | `report_units` takes no redirection. | The report opens OpenSTA's file redirection around it. |
| A second `make` went on to the GDS after the failed final report. | The flow leaves the failed step's log, which `make` takes as done. | The script empties the work folders before each run and fails on `make`'s exit code. |
| The first `routed.png` showed a pale square. | Every layer of the kit's layer properties was drawn. | The image shows M2 to M7 alone, each in a colour of its own. |
| A first layout fault, a core aspect ratio of 10 where 1 was meant, was not caught. The flow repaired it to 16.99 ps of setup slack at the slow corner, 53.61 ps of hold at slow, 216.18 and 18.83 ps at fast, with no route violation (output `build/runs/fault-aspect.out`, its run folder not kept). | Repair buffers the long nets and swaps cells to LVT, so a taller core costs little slack here. | A later fault slipped the hold margin's sign, and the present one the list of cells kept out of use. |
| The hold margin typed -15 ps, the fault before the present one, was caught by 1.72 ps at slow and 8.46 ps at fast only (run `build/runs/flow-fault-hold`, logic before its rewrite). | The register port's write data was the only path below zero hold slack before repair. | The fault was replaced. |
| On the rewritten logic with RVT alone, routing ended with -230.38 ps of setup slack at the slow corner (scratch run `flow-rvt`). | The kit's adder map built the bring-up's 16-bit count as a ripple of 14 half adders, which abc cannot reshape. | `ADDER_MAP_FILE` is empty, so abc maps the adders as plain logic. |
| The same run reported 24 capture mismatches, each capture register a DFFHQx4. | Synthesis prefers a flop with a true output, and the kit has one in DFFHQx4. | The flow keeps DFFHQx4, DFFHQNx2 and DFFHQNx3 out of use. |
| A first `DONT_USE_CELLS += ...` in the design's file had no effect. | The platform assigns `DONT_USE_CELLS` after the design's file. | The flow repeats the platform's list under `override`. |
| With the adders fixed and RVT alone, 545 endpoints still missed setup by up to 177 ps after the tree's repair, all on one-cycle paths from `enable`, `u_deser` and `u_regs` into the 1 GHz part and within `u_regs` (scratch run `flow-rvt-adders`, stopped after the tree). | abc places `enable` deep in the registers' next-state logic, and the checker's word compare and the register port's read are single-cycle at 0.63 V. | LVT cells. |
| A tighter delay target for abc, 300 ps, gave the same netlist (scratch run `flow-exp-abc300`). | The platform's abc script does not read the target. | None needed. |
| RVT with LVT for repair ended with -19.56 ps of setup slack at the slow corner, in 769 s (scratch run `flow-rvt-lvt`). | Repair reached most but not all paths, and every step read both thresholds' Liberty. | LVT alone. |
| Synthesis stopped with STA-0453 when the flow read LVT alone. | The SDC named `BUFx2_ASAP7_75t_R` as the input driver. | The SDC takes the BUFx2 of the flavour that the flow reads. |
| LVT alone ended with -11.25 ps of setup slack at the slow corner, on 9 endpoints fed by `enable` (scratch run `flow-lvt`). | One buffer of the enable's net drove so many loads that it took 151 ps. | The SDC limits every net to 20 loads. |
| Pin access took 39 s in global routing and 33 s in the detailed router (scratch run `flow-lvt-fanout`). | Abutting cells gave the router many pin patterns to access. | One site of padding beside each cell, which brought pin access to 6 s in each. |
| `repair_tie_fanout -max_fanout 20` still gave each of the 577 loads of the tie net a tie cell of its own (scratch run `flow-ties`, stopped after the floorplan). | This OpenROAD does not share a tie cell by that option. | The flow keeps one tie cell for each load. |
| The corner sessions run side by side first stopped at once. | A pipe that Tcl opens for reading must leave its output to the caller. | The sessions are opened for writing, with their output in their logs. |

## Cost

One run from a clean state to the final report and image took 528 s of wall time and 1,313 s of CPU on 4 threads (run `build/runs/flow`). The detailed router took 304 s of it, global routing with its repair 33 s, the tree with its repair 19 s, and synthesis 19 s. The router's first three passes met 1,189, 97 and 34 violations, in 104, 96 and 47 s, and its fourth ended with none.

With RVT and LVT at two corners the steps that do little but read the design, such as the tapcell and power grid steps, took 9 s each where they take 6 s with LVT alone (scratch run `flow-rvt-lvt`). The clean run before the logic's rewrite took 1,433 s on 2 cores, 958 s of it in the detailed router.
