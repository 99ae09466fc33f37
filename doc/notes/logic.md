# Logic

## Design

`wespa_logic` finishes the last 1:2 stage, decodes the thermometer bits of the three slicers into Gray pairs, checks PRBS7 and trains the slice: it finds the CTLE code and each slicer's threshold code by counting errors. Everything runs on `clk_2g`. The capture registers, the 1:2 stage, the Gray decode, the output word and the register port load on every edge. The 1 GHz part (`u_prbs7_check`, `u_threshold_search`, `u_ctle_search` and `u_bringup`) loads only on `enable`, which is high every other cycle, and the flow gives the paths among its registers two cycles. The data path (`u_deser`) has no reset, so its capture registers map to the kit's plain flop.

| Module | Function |
|---|---|
| `deser` | captures `d2g`, rotates each slicer's eight streams into time order and pairs two 2 GHz words into 16 symbols |
| `gray_decode` | takes the first bit of each symbol from the middle slicer and the second from the upper and lower ones, exclusive-ORed |
| `prbs7_check` | seeds and locks on the middle slicer alone, then runs free, flags each word with an error for the searches and counts the errors of each slicer |
| `threshold_search` | finds the widest error-free window of one slicer's codes, from the code at which lock came or over the whole range, and sets its midpoint |
| `ctle_search` | runs the middle search at each of the 8 CTLE codes and keeps the code of the widest span |
| `bringup` | sequences bring-up, times each state and holds the trained codes, edges and flags |
| `regs` | register port, overrides, error counts and the registered codes to the slice |

Reset is asserted at once by `rst_n` and released through a two-stage synchroniser, so the logic leaves reset two `clk_2g` edges after `rst_n` rises.

The middle slicer sees every other bit of PRBS7, which is itself PRBS7 with the same recurrence, and the second bit of symbol n is the first bit of symbol n + 64, because 128 = 1 mod 127. The checker therefore predicts all three slicers from seven bits of the middle stream. It seeds from seven received middle bits, never from seven zeros (which a stuck stream would match forever), and locks after 8 words in a row that match the prediction.

Each 2 GHz word is rotated before pairing, by a rotation that the lock search sets, so that streams in any rotated order reach the checker in time order. A word on `word` holds 16 consecutive symbols, symbol 0 earliest, symbol i in bits 2i+1 (first sent) and 2i. The divider's two start states shift the symbols by four, which keeps them in time order, so either state locks at rotation 0. The bit map is the architecture's, `d2g[8*s+k]` for slicer s and stream k, as in `wespa/d2g_table.py`.

## Size

The logic holds 736 registers, 559 of them with an asynchronous reset. The logic of commit a866f4c held 1,282, every one with a reset, because it timed its 1 GHz part at the full 500 ps and pipelined every 8-bit step and compare to meet it, with counters that passed carries between nibbles a cycle apart. The table counts the registers of each module after `yosys -p "read_slang rtl/*.sv --top wespa_logic; synth -top wespa_logic -flatten"`, grouped by the source file of each register, with the nibble counters of the earlier logic counted in the module that used them. Yosys leaves a few registers without a source file, and the last row but one holds them.

| Module | Before | After | Where the change comes from |
|---|---|---|---|
| `bringup` | 316 | 213 | a binary state and plain counters, the time-outs in slots, and the three edges and narrow flags added |
| `prbs7_check` | 277 | 161 | no pipelined adder tree, and the three error counters moved in from `regs` |
| `regs` | 280 | 143 | the request registered raw, and the error counters moved out |
| `threshold_search` | 251 | 80 | no precomputed sums and compares |
| `ctle_search` | 46 | 25 | |
| `deser`, `gray_decode`, `wespa_logic` and no source | 112 | 114 | the capture, 1:2 and word registers, now without reset in `deser` |
| total | 1,282 | 736 | |

The flow prints `flops` from the routed netlist, and `doc/notes/flow.md` gives it.

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk_2g` | in | 2 GHz clock from the slice |
| `rst_n` | in | asynchronous reset, low active |
| `d2g[23:0]` | in | slicer s, stream k on bit 8s+k (0 upper, 1 middle, 2 lower) |
| `ctle_code[2:0]` | out | CTLE peaking code, registered |
| `thr_code0..2[7:0]` | out | threshold DAC codes, upper, middle, lower, registered |
| `word[31:0]` | out | 16 symbols at 1 GHz, symbol i in bits 2i+1 and 2i |
| `word_valid` | out | high for the cycle after each new word, once training is ready |
| `ready`, `fail` | out | training ended with every code found, or failed |
| `reg_addr[4:0]`, `reg_wdata[15:0]` | in | register address and write data |
| `reg_write`, `reg_read` | in | one-cycle request, taken on any `clk_2g` edge |
| `reg_rdata[15:0]` | out | read data |

## Registers

Drive `reg_write` or `reg_read` high for one cycle with the address, in either phase of the enable. The edge that samples the request registers it, and the next edge applies it, whatever the phase, so requests may come on every cycle and none is lost. A write takes effect at the second edge, and `reg_rdata` carries the read data from the second edge on, until the next read (`READ_LATENCY` in `wespa/training.py`). A read on the edge after a write returns the written value. A pulse bit of the control register is held until the 1 GHz logic has taken it, so it acts exactly once.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | control | read, write | 0 | 0 restart bring-up (pulse), 1 clear the error counts (pulse), 2 to 5 override the CTLE, upper, middle and lower codes |
| 1 | status | read | | 0 ready, 1 fail, 2 locked, 3 timed out, 4 lock failed, 5 to 7 no error-free code, 8 to 10 window railed, 11 to 13 window narrow (each upper, middle, lower) |
| 2 | state | read | | 3:0 state, 7:4 state in which training failed, 10:8 stream rotation |
| 3 | ctle | read, write | 3 | 2:0 override code, 10:8 code in use |
| 4, 5, 6 | upper, middle, lower | read, write | 166, 128, 89 | 7:0 override code, 15:8 code in use |
| 7, 8, 9 | errors | read | 0 | symbol errors of the upper, middle and lower slicer since ready or the last clear, saturating at 65535 |
| 10 | dwell | read, write | 64 | 1 GHz words a search step counts when it sees no error, where 0 counts one word |
| 11 | settle | read, write | 4 | 3:0 words waited after a code change beyond the logic's own pipeline |
| 12 | cm_wait | read, write | 10000 | common-mode wait in microseconds |
| 13 | min_span | read, write | 8 | 7:0 narrowest window, high less low edge in codes, that is not flagged narrow |
| 14 | span | read | | 7:0 span of the CTLE code chosen, 10:8 that code |
| 15, 16, 17 | edges | read | 0 | 7:0 low and 15:8 high edge of the upper, middle and lower window |

The pulse bits read 0. An override holds a code at its override value. An overridden slicer is not searched, and a middle override also skips the CTLE search and the sweep of the middle code.

## Bring-up

After reset or a restart the sequencer steps through the states below. A microsecond is 1000 words.

| State | Number | Leaves when |
|---|---|---|
| reset | 0 | after one word, setting the reset codes and clearing the flags and edges |
| cm_wait | 1 | `cm_wait` microseconds have passed |
| words | 2 | some slicer toggled within each of 16 words in a row |
| lock | 3 | the checker locks, or fails with lock failed once every rotation at every sweep code has been tried |
| ctle | 4 | the middle search has run at all 8 CTLE codes |
| middle | 5 | the middle search at the chosen CTLE code is done |
| upper | 6 | the upper search is done |
| lower | 7 | the lower search is done, then done, or fail when any slicer has a flag |
| done | 8 | a restart |
| fail | 9 | a restart |

A lock attempt waits settle + 4 words after a code or rotation change, clears the checker and gives it 24 words. Without lock it tries the next of the 8 rotations, and after all 8 it moves the middle code out from its reset code by 8 codes, alternately up and down, until both rails are passed: 32 codes and 256 attempts from a reset code of 128.

All three searches always run, so every flag is known when training ends. Bring-up fails in the lower state when any slicer's window is missing, railed or narrow.

Writing `cm_wait` shortens or lengthens the wait in progress, because the wait ends as soon as the state's time reaches the register. The default of 10 ms covers the settling of the pads after power-up, which the design review puts at about 5 ms. Training on the model writes a few microseconds instead, because 10 ms is 2 x 10^7 `clk_2g` cycles.

### Time-outs

Every state from words to lower has a time-out, sized from the dwells that it may take. A slot is dwell + 48 words, and a search step, one dwell with its settling wait, must end within one slot. A search state may take the steps below, each within a slot, and a waiting state the slots of time below. A time-out ends in fail with timed out and the failed state set, returns the codes to their reset values, and returns both searches to idle with their results cleared. There is no time-out register.

| State | Bound | Most that the state needs |
|---|---|---|
| words | 16 slots | 16 words |
| lock | 1024 slots | 256 attempts of at most settle + 32 words each |
| ctle | 16384 steps | 8 middle searches |
| middle | 2048 steps | 2 at the start code and 2 at each of 256 codes |
| upper, lower | 1024 steps | 2 at each of 256 codes |

A restart returns both searches to idle and clears their results in the same way, so a search never resumes across it.

## Searches

A search step sets a code, waits, and counts the error flags of one slicer over `dwell` words. The step ends at the first word with an error, or clean after `dwell` words. The wait is `settle` words on top of 4 words of the logic's own pipeline, from the search's code register to the first error flag that the code can reach. The logic's pipeline is a word shorter than those 4 words, so `settle` words cover a slice latency of up to `settle` + 1 ns with the model in place of the slice: with no settle wait, 1.0 ns left every code where it was with no latency, and 1.5 ns failed training (run `logic`, case `latency`). The slice's latency is about 1 ns in the model's tt table and 1.5 ns in its ss table.

An error that would end an open run of clean codes, or at the start code of a middle search, is confirmed by a second dwell at the same code, and a clean second dwell counts the code clean.

The middle search (`full_range` = 0) starts at the code at which lock came. When that code is clean it steps up until a confirmed error or the rail, then down below the start code likewise. When the start code errs twice it scans the whole range once as the outer search does. The outer searches (`full_range` = 1) scan from code 0 to code 255 and keep the widest run of clean codes, the first one on a tie, because every code outside a slicer's own eye errs for it.

A search sets the midpoint (low + high) >> 1 of its window, with the carry of the 9-bit sum kept, and raises at most these flags:

| Flag | Set when | Code set |
|---|---|---|
| no error-free code | no code was clean | the start code |
| railed | the window touches code 0 or 255 | the midpoint |
| narrow | high less low is below `min_span` | the midpoint |

The CTLE search runs the middle search from the lock code at CTLE codes 0 to 7 and keeps the code whose span is widest, the lower code on a tie. A code with no window or a span below `min_span` scores 0 and raises no flag, because the lowest codes close the middle eye at ss. When no code scores, the CTLE keeps its reset code and the middle search that follows raises the flag.

## Reset codes

The middle threshold resets to code 128, mid-scale, where the DAC makes about 0 mV (1.8 mV in the model's tt table) and the middle eye is centred, so that the checker can lock before any search. The CTLE resets to code 3, which the front-end run of the transistor lane chose at tt and which opens a middle eye of 101 mV in the model's tt table. The outer thresholds reset to 166 and 89, the codes that the transistor lane placed at the outer eye centres at tt, so that a slice whose searches are overridden still decodes. No search depends on them, because the outer searches scan the whole range.

The reset codes are parameters of `wespa_logic` (`RESET_CTLE`, `RESET_UPPER`, `RESET_MIDDLE`, `RESET_LOWER`), which the bench sets for its reset cases.

## Training on the model

`wespa/training.py` puts the model of one slice table in place of the slice. On each `clk_2g` cycle it reads the codes and gives back the 24 bits of `d2g` through `decode.decisions_to_word`. Slicer s decides 1 when the sample of its symbol, moved by the symbol's jitter times the sample's slope and by the slicer's own noise, lies above its threshold at its code plus its offset. Jitter is shared by the three slicers of a symbol. Noise and jitter are drawn for every symbol whatever the codes, from one seed, so that two runs with one seed see the same noise. A code takes effect the table's latency after it changes, rounded up to whole cycles. The words are computed 64 cycles ahead while the codes hold, which gives the same bits as one cycle at a time and is tested so. For the bench, a slicer can be inverted, and the table can be swapped for another once the sequencer leaves lock.

Run training with

```
build/venv/bin/python -m wespa.training tests/cases/slice_table_tt.json --folder build/runs/logic-training-tt
```

It builds the RTL in Icarus in the folder, writes the common-mode wait of 2 us through the register port, runs the whole bring-up under cocotb and writes the result, with the codes, edges, flags and a trace of state and codes, to `training.json`. From Python, `training.train(table_path, folder, seed=1, settle_us=2)` returns the same. On the model's tt table it ended ready at CTLE code 2 with codes 164, 127 and 91 and edges 150 to 179, 113 to 142 and 76 to 106 (upper, middle, lower) after 48,192 cycles, in 6.8 s of CPU for the whole command (run `logic-training-tt`).

## Bench

The logic bench runs self-checking cocotb cases closed around the model:

```
build/venv/bin/python -m wespa.logic_bench
```

It reads `tests/cases/slice_table_tt.json` and `tests/cases/slice_table_ss.json`, which `make slice-table` and `make slice-table CORNER=ss` generate from the model bench (runs `blocksim-model-tt` and `model-table-ss`), each with a `source` field that names its command. It works in `$SIGNOFF_DIR`, or `build/runs/logic` when that is not set. It prints each check, each case as it ends, then `cpu_seconds`, `failures` (failed checks), `cases` and `unknown_outputs`. It exits non-zero when it cannot run, that is without Icarus, with a missing or garbled table, or when a case crashed or its simulation left no result. Every bring-up case writes a common-mode wait of 2 us.

The threshold checks compare each trained code with the code whose threshold, plus the slicer's offset, lies nearest the eye centre, which is midway between the lowest sample of the level above and the highest of the level below at the trained CTLE code. The edge checks compare each window with the widest run of codes that never err on the noiseless table, within 2 codes on a noisy table and exactly on a noiseless one, and check that the code is the window's midpoint. Tables that a case derives are written into its folder, with a source field that says how.

Cases whose dwell is not what they test write a dwell of 8 words, the shortest whose 128 symbols see every symbol of the 127-symbol pattern. They are marked "dwell 8" below. The restart and time-out cases train on the tt table with noise and jitter set to zero, so that a run restarted at another time meets the same decisions at every code and must end with exactly the same codes. With noise, a restarted run sees other noise at each code and may move an edge by a code.

A time-out case stalls the checker. At its trigger it forces `u_prbs7_check.flag_valid` low with cocotb's `Force`, so that the search step under way cannot end, holds it until `fail` rises (at most 448 cycles), releases it, reads the state, then restarts bring-up through the control register and runs it to its end. The trigger of the CTLE state is the middle code 133 at CTLE code 3, of the middle state the middle code 133, and of the outer states the code in the middle of the eye's clean run.

The results below come from the model of the schematic at tt (the table of run `blocksim-model-tt`) and at ss (the table of run `model-table-ss`), in the bench run `logic`. It ended with `failures = 0` and `unknown_outputs = 0` in 31 cases, and the whole bench took 243 s of CPU.

| Case | What it does | Result |
|---|---|---|
| nominal | trains, checks each code within 4 LSB of its eye centre and its edges, no flag, 32 words after ready against the pattern, the CTLE code against the widest middle eye less 3 sigma of noise and jitter a side, and the span register | ready, CTLE 2 (the widest), codes 164, 127, 91 against centres 164, 127, 91, edges 150 to 179, 113 to 142, 76 to 106 against 150 to 179, 112 to 142, 76 to 106, 0 of 512 symbols wrong |
| outer_reset_outside | outer reset codes at the rails (255 and 0). The outer searches scan the whole range whatever the reset codes, so this run cannot differ from nominal, and the case checks cycle for cycle that the trained codes do not depend on the outer reset codes | ready, the same codes and edges in the same 48,192 cycles |
| middle_reset_outside | middle reset code 156 at +99 mV, outside the middle eye | ready after 5 lock settings, the same codes |
| offsets_plus | offsets of +57, -57 and +57 mV (three sigma of the preamp's 19 mV) | ready, codes 148, 143, 74 against 148, 144, 74 |
| offsets_minus | offsets of -57, +57 and -57 mV | ready, codes 181, 111, 107 against 181, 111, 107 |
| opposite_offsets | +57 mV on the upper and -57 mV on the middle slicer, then -57 mV on the lower and +57 mV on the middle, where a search ending at the middle code would cut the outer eye (the design review's case 40), code within 1 LSB, dwell 8 | upper 148 with edges 134 to 163 against 133 to 162, though the middle threshold sits at upper code 111, and lower 107 with edges 92 to 122 against 93 to 122, both at their centres |
| dac_step | noiseless table whose lower DAC falls 11.2 mV from code 63 to 64, with codes 61 to 63 just inside the lower eye's lower edge and 64 and 65 below it (the design review's case 26), edges exact, dwell 8 | ready, lower edges 66 to 95 as the table's widest clean run, code 80 at -128.9 mV against the centre at -126.9 mV |
| ss_table | the ss table, whose CTLE code 0 closes the middle eye (-22.2 mV) while code 1 opens 53.6 mV, and so a copy whose code 1 middle eye is narrowed to 6 LSB, below the minimum span (dwell 8) | both ready at CTLE 2 (the widest) with codes 168, 128, 86 on their centres and no flag |
| middle_offset | +57 mV on the middle slicer, and the same offset arriving once the sequencer leaves lock, so that the lock code errs at every CTLE code and every middle search scans its range | ready with codes 164, 111, 90 within the time-outs, the first scanning at CTLE codes 0, 1, 5, 6 and 7 in 76,864 cycles, the second at all 8 codes in 95,232 cycles |
| closed_eye | upper level lowered 20 mV below the level under it at every CTLE code | fail, upper flagged with no error-free code and nothing else |
| railed_dac | upper DAC shrunk so that code 255 sits in the upper eye | fail, upper window 190 to 255 flagged railed and nothing else |
| middle_flags | middle eye closed 20 mV once the sequencer leaves lock (lock needs 128 clean middle decisions, which cover every symbol of the pattern), middle DAC shrunk to sit inside the eye, middle eye set to 6 LSB at every CTLE code, dwell 8 | each fails after the lower search with exactly its flag: no error-free code with the middle code back at 128 and the CTLE at 3, railed with window 0 to 255, narrow with window 126 to 131, CTLE kept at 3 and span 0 |
| lower_flags | the same for the lower slicer, with its eye closed from the start and its DAC shrunk so that code 0 sits in the eye, dwell 8 | each fails with exactly its flag: no error-free code with the code back at 89, railed with window 0 to 68, narrow with window 88 to 93 |
| min_span_edge | noiseless table with `min_span` written to the middle window's span of 30 codes, where the upper window spans 29 and the lower 30, dwell 8 | fail with only the upper slicer flagged narrow, CTLE 2 |
| lock_failed | middle slicer inverted, so its stream never matches PRBS7, dwell 8 | fail with lock failed in state lock and no other flag, after the 32 sweep codes 128, 136, 120, ... 248, 8, 0 in turn |
| restart_ctle, restart_middle, restart_upper, restart_lower | restart through the control register in each search state, against an undisturbed run of the same table, dwell 8 | each ends as the undisturbed run, ready at CTLE 2 with codes 164, 127, 91 and the same edges and flags |
| time_out_ctle, time_out_middle, time_out_upper, time_out_lower | stalled checker in each search state, then a restart | each failed 113 cycles after the stall (its slot is 116) with timed out in its state, the codes at 3, 166, 128, 89, both searches idle with no window, no flag and span 0, and the restart ended as the undisturbed run |
| register_port | reset values, writes and reads in both enable phases with the read data exactly two edges on, three writes on consecutive edges from each phase, a read on the edge after a write in each phase, restart and overrides in both phases | all 15 checks pass |
| settling_wait | default wait of 10 ms still running after 20 us, a shorter wait written during the wait ends it, a wait of 3 us lasts 3 us | all 4 checks pass, 6,004 cycles for 3 us |
| dwell_zero | noiseless table with a dwell of 0 and of 2 | trains to done with no time-out, and a clean middle step takes 22 cycles at dwell 0 and 24 at dwell 2, one word less |
| divider_states | trains with both divider start states | both ready with codes within 1 LSB of the centres, 0 symbols wrong |
| latency | the same seed with no latency, with the table's latency and with random decisions until a code takes effect, then with no settle wait at 1.0 and 1.5 ns against the same at no latency (dwell 8) | codes 2, 164, 127, 91 in the first three, no settle wait covers 1.0 ns and falls short at 1.5 ns, where training failed |
| rotated_streams | streams rotated by four within each word | ready at rotation 4, 0 symbols wrong |
| dead_slice | `d2g` held at zero | fail, timed out in state words after 1,810 words, against 16 slots of 112 words |
| reset | every output checked for x or z with the clock stopped in reset, clocked in reset and 64 cycles after release | `unknown_outputs = 0` |

### The previous RTL

The new cases ran against the RTL of commit a866f4c in a scratch copy whose register map was adapted, its time-out register written to 40 us in the restart and time-out cases (run `logic-old`). That RTL has no edge registers and no narrow flag, so every edge check fails there, and the cases below name the other misses.

| Case | Result on the previous RTL |
|---|---|
| dac_step | ready with no flag, lower code 62 at -176.2 mV, 49.3 mV from the eye centre and 4.0 mV above the highest sample of the level below |
| restart_ctle | ready at CTLE 3 with codes 168, 128, 86 instead of CTLE 2 with 164, 127, 91 |
| restart_middle, restart_upper, restart_lower | ready at CTLE 0 with codes 157, 128, 97 |
| time_out_ctle, time_out_middle, time_out_upper, time_out_lower | timed out 77,432 to 79,756 cycles after the stall, with a search still busy and, outside the CTLE state, the trained codes kept, and the restart ended at CTLE 3 or 0 as above |
| middle_flags | no error-free code failed in the CTLE state, railed failed in the middle state, both before the outer searches, and the narrow eye ended ready at CTLE 4 with no flag |
| lower_flags | the narrow eye ended ready with no flag |
| middle_offset | ready with codes on their centres, but the middle search never scanned from code 0 |
| dwell_zero | a clean step at dwell 0 took 3 words less than at dwell 2 |

It passed nominal's codes, opposite_offsets, ss_table, lock_failed and register_port apart from the reset value of address 13, which is its time-out register.

### Fault

The fault `tests/faults/logic_search_slip.patch` builds the threshold search's sum of its two edges eight bits wide, which loses its carry. Applied with `patch -p1` to a copy of the tree, the bench reported `failures = 49` (run `logic-fault`): the upper code came out at 36 against 164, the words after ready were wrong, and a middle window of 129 to 158 set code 15. Without it the bench reports `failures = 0`.

## Tests

`tests/test_training.py` checks the emulator against a table whose samples sit on four known levels: the decisions and the d2g bits at known codes, a swapped slicer order, a code taking effect exactly after the latency and not a cycle sooner or later, the four-symbol shift of a start state, noise that does not depend on the codes, one sigma of noise or of jitter times slope crossing 16% of a level, noise drawn for each slicer and jitter shared, an inverted slicer, a table swapped mid-run, the eye centre codes, and a missing or garbled table, which must fail both training and the bench. It checks each table builder of the bench against known answers on the same table: the closed, narrowed and opened eyes, the scaled, moved and stepped DACs, the clean windows, the opposite offsets, the lock sweep codes and the measures taken from a trace.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first RTL took 220 us of CPU a cycle in Icarus alone, in a plain testbench with random `d2g` (scratch run, not kept). | Icarus re-evaluated the loops in `always_comb` blocks and the automatic functions in continuous assignments on every change. | Loops became generate blocks of continuous assignments, and functions stay out of run-time paths. |
| The common-mode wait of 2 us written after reset was lost, and training sat in the 10 ms default. | The harness wrote the register before the synchronised reset had released. | The harness waits for the release before its first request. |
| The checker locked on a middle stream stuck at zero. | A seed of seven zeros predicts zeros forever. | The checker never takes a seed of seven zeros. |
| The first run of the flow missed 500 ps by 652 ps after placement at the slow corner (an earlier state of run `logic-flow`). | Decisions of the searches and the sequencer went through 8 to 16-bit adders and comparators, which the flow builds as ripple half-adders. | That RTL prepared sums and comparisons in registers a nibble a stage. The present RTL gives the paths among the 1 GHz registers two cycles instead. |
| On a stand-in table built before the model's table existed (scratch runs, not kept), the latency case passed even with a settle wait shorter than the latency. | The few symbols decided at the old code rarely err at the edge of an eye, so the searches did not move. | The bench adds a run with random decisions while a code is on its way, and runs with no settle wait that must cover one latency and fall short of a longer one. |
| The trace of training showed states that never occurred. | The state number was registered bit by bit, and the trace read it between the bits. | The state number is registered as one vector. |
| A railed DAC ended bring-up in `ready` with its flag set, while the slice must end in `fail` when a DAC rails. | The sequencer failed only on a slicer with no error-free code. | It fails on any flag, after all three searches, so that every flag is known. |
| On this RTL, the latency case's run with no settle wait trained to the same codes as with the default wait, so its check that the wait falls short failed (a scratch run of the bench). | The logic's pipeline is a word shorter than the 4 words that the search waits, so no settle wait still covers the tt table's 0.97 ns. That run also stepped at other times than the run it was compared with, so noise alone could have moved its codes. | The case finds the edge of what no settle wait covers, 1.0 ns covered and 1.5 ns short, each against a run with no settle wait at no latency, which steps at the same times. |
| The case of a middle slicer with no error-free code ended in lock failed instead (a scratch run of the bench). | The bench closed the middle eye when the checker first locked, which came during the lock state's settling wait, before the sequencer's own relock. | The bench swaps the table once the sequencer enters the CTLE state. |
| The restart and time-out cases in the upper state never struck on the previous RTL. | Their trigger was the middle of the window read from the edge registers, which that RTL lacks. | The trigger comes from the table's clean run of codes. |
