# Flow report excerpts

Each file is cut from a report, log or netlist that the logic flow wrote, unedited apart from the cut.

| File | Cut from |
|---|---|
| `6_finish_slow.rpt`, `6_finish_fast.rpt` | the first 16 lines of the final corner reports of an earlier state of run `build/runs/flow`, on the logic before its rewrite |
| `6_finish_design.rpt` | the whole design report of that run |
| `6_final.sdc` | lines 1 to 11 and 390 to 396 of the final SDC of that run |
| `5_route_drc.rpt` | the detailed router's report of that run, which is empty |
| `5_2_route.log` | lines 473 to 561 of the detailed router's log of that run, its last two passes |
| `5_route_drc_iteration5.rpt` | the router's report after the pass that it numbers 5 in an earlier scratch run, `flow-try2`, with 5 violations |
| `5_2_route_iteration5.log` | lines 477 to 534 of that run's router log, up to the end of the same pass |
| `1_synth.log` | lines 47 to 53 of the synthesis step's log of scratch run `build/runs/flow-try-rvt`, with the multicycle's register count |
| `6_final_reset_capture.v` | the final netlist of scratch run `build/runs/flow-try-rvt`, on the logic before its rewrite, where every register had an asynchronous reset |
| `6_final_plain_capture.v` | the final netlist of run `build/runs/flow`, on the rewritten logic |

Each netlist excerpt keeps the module's header and port declarations (lines 1 to 33), then every instance statement whole that connects a `d2g` bit, or that takes the output of one of those input buffers at its D pin, and the closing `endmodule`. That is the 24 input buffers and the 24 capture registers.
