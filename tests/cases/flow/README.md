# Flow report excerpts

Each file is cut from a report or log that the logic flow wrote, unedited apart from the cut.

| File | Cut from |
|---|---|
| `6_finish_slow.rpt`, `6_finish_fast.rpt` | the first 16 lines of the final corner reports of run `build/runs/flow` |
| `6_finish_design.rpt` | the whole design report of run `build/runs/flow` |
| `6_final.sdc` | lines 1 to 11 and 390 to 396 of the final SDC of run `build/runs/flow` |
| `5_route_drc.rpt` | the detailed router's report of run `build/runs/flow`, which is empty |
| `5_2_route.log` | lines 473 to 561 of the detailed router's log of run `build/runs/flow`, its last two passes |
| `5_route_drc_iteration5.rpt` | the router's report after the pass that it numbers 5 in an earlier scratch run, `flow-try2`, with 5 violations |
| `5_2_route_iteration5.log` | lines 477 to 534 of that run's router log, up to the end of the same pass |
