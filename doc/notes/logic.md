# Logic

## Design

`wespa_logic` finishes the last 1:2 stage, decodes the thermometer bits of the three slicers into Gray pairs, checks PRBS7 and trains the slice: it finds the CTLE code and each slicer's threshold code by counting errors. Everything runs on `clk_2g`. The capture registers, the 1:2 stage and the Gray decode run on every cycle. All else runs on a 1 GHz enable that is high every other cycle, and every path is timed at the full 500 ps, with no multicycle exception.

| Module | Function |
|---|---|
| `deser` | captures `d2g`, rotates each slicer's eight streams into time order and pairs two 2 GHz words into 16 symbols |
| `gray_decode` | takes the first bit of each symbol from the middle slicer and the second from the upper and lower ones, exclusive-ORed |
| `prbs7_check` | seeds and locks on the middle slicer alone, then runs free, flags each word with an error for the searches and counts the errors of each slicer |
| `threshold_search` | searches one slicer's threshold code, from a given code or inward from a rail |
| `ctle_search` | runs the middle search at each of the 8 CTLE codes and keeps the widest error-free span |
| `bringup` | sequences bring-up, times each state and holds the trained codes |
| `regs` | register port, overrides, error counts and the registered codes to the slice |
| `nibble_counter` | 16-bit counter whose carries pass between nibbles one cycle at a time |

Reset is asserted at once by `rst_n` and released through a two-stage synchroniser, so the logic leaves reset two `clk_2g` edges after `rst_n` rises.

The middle slicer sees every other bit of PRBS7, which is itself PRBS7 with the same recurrence, and the second bit of symbol n is the first bit of symbol n + 64, because 128 = 1 mod 127. The checker therefore predicts all three slicers from seven bits of the middle stream. It seeds from seven received middle bits, never from seven zeros (which a stuck stream would match forever), and locks after 8 words in a row that match the prediction.

Each 2 GHz word is rotated before pairing, by a rotation that the lock search sets, so that streams in any rotated order reach the checker in time order. A word on `word` holds 16 consecutive symbols, symbol 0 earliest, symbol i in bits 2i+1 (first sent) and 2i. The divider's two start states shift the symbols by four, which keeps them in time order, so either state locks at rotation 0. The bit map is the architecture's, `d2g[8*s+k]` for slicer s and stream k, as in `wespa/d2g_table.py`.

Adders and comparators wider than a nibble are kept out of single cycles, because the kit's flow builds them from ripple half-adders of about 43 ps a bit at the slow corner (run `logic-flow`). The searches prepare every sum and comparison in registers ahead of their decisions, a nibble a stage, the counters pass carries between nibbles a cycle later, and the bring-up state is one-hot.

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

Drive `reg_write` or `reg_read` high for one cycle with the address, in either phase of the enable. The edge that samples the request is the first. A write takes effect at the second edge, and `reg_rdata` carries the read data from the second edge on, until the next read. Requests may come on every cycle. A pulse bit of the control register is held until the 1 GHz logic has taken it, so it acts exactly once.

| Address | Name | Access | Reset | Bits |
|---|---|---|---|---|
| 0 | control | read, write | 0 | 0 restart bring-up (pulse), 1 clear the error counts (pulse), 2 to 5 override the CTLE, upper, middle and lower codes |
| 1 | status | read | | 0 ready, 1 fail, 2 locked, 3 timed out, 4 lock failed, 5 to 7 no error-free code (upper, middle, lower), 8 to 10 DAC railed (upper, middle, lower) |
| 2 | state | read | | 3:0 state, 7:4 state in which training failed, 10:8 stream rotation |
| 3 | ctle | read, write | 3 | 2:0 override code, 10:8 code in use |
| 4, 5, 6 | upper, middle, lower | read, write | 166, 128, 89 | 7:0 override code, 15:8 code in use |
| 7, 8, 9 | errors | read | 0 | symbol errors of the upper, middle and lower slicer since ready or the last clear, saturating at 65535 |
| 10 | dwell | read, write | 64 | 1 GHz words a search step counts when it sees no error |
| 11 | settle | read, write | 4 | 3:0 words waited after a code change beyond the logic's own pipeline |
| 12 | cm_wait | read, write | 10000 | common-mode wait in microseconds |
| 13 | timeout | read, write | 2000 | time-out of each training state in microseconds |
| 14 | span | read | | 7:0 widest error-free middle span in codes, 10:8 the CTLE code that had it |

The pulse bits read 0. An override holds a code at its override value. An overridden slicer is not searched, and a middle override also skips the CTLE search and the sweep of the middle code.

## Bring-up

After reset or a restart the sequencer steps through the states below. A microsecond is 1000 words, counted in three decades, and each state's time starts at zero when it is entered.

| State | Number | Leaves when | Time-out, fail |
|---|---|---|---|
| reset | 0 | after one word, setting the reset codes | |
| cm_wait | 1 | `cm_wait` microseconds have passed | the wait is its own bound |
| words | 2 | some slicer toggled within each of 16 words in a row | `timeout` |
| lock | 3 | the checker locks | `timeout`, or lock failed once every rotation at every sweep code has been tried |
| ctle | 4 | the middle search has run at all 8 CTLE codes | `timeout`, or no error-free middle code at any CTLE code |
| middle | 5 | the middle search at the chosen CTLE code is done | `timeout`, or no error-free middle code |
| upper | 6 | the upper search is done | `timeout` |
| lower | 7 | the lower search is done, then ready, or fail when an outer slicer has no error-free code | `timeout` |
| done | 8 | a restart | |
| fail | 9 | a restart | |

A lock attempt waits settle + 4 words after a code or rotation change, clears the checker and gives it 24 words. Without lock it tries the next of the 8 rotations, and after all 8 it moves the middle code out from its reset code by 8 codes, alternately up and down, until both rails are passed.

Writing `cm_wait` shortens or lengthens the wait in progress, because the wait ends as soon as the state's time reaches the register. The default of 10 ms covers the settling of the pads after power-up, which the design review puts at about 5 ms. Training on the model writes a few microseconds instead, because 10 ms is 2 x 10^7 `clk_2g` cycles.

The default time-out of 2 ms is about 200 times the longest state in training at tt, the CTLE search of 10.2 us (run `logic-training-tt`). A dwell written much longer than the default can make a search outlast it, so raise `timeout` with `dwell`.

## Searches

A search step sets a code, waits, and counts the error flags of one slicer over `dwell` words. The step ends at the first word with an error, or clean after `dwell` words and a few more, which the registers of the count and its comparison add (four at the default dwell). The wait is `settle` words on top of 4 words of the logic's own pipeline, from the search's code register to the first error flag that the code can reach. With the model in place of the slice, `settle` words cover a slice latency of up to `settle` nanoseconds. At the default of 4, a latency of 4.0 ns left every code where it was with no latency, and 4.5 ns failed training (run `logic-latency-tt`, model table of tt, decisions random while a code is on its way). The slice's latency is about 1 ns in the model's tt table.

The middle search starts at its current code. When that code errs it tries the codes out from it, up by one, down by one, up by two and so on. The upper search starts at code 255 and the lower at code 0, and each scans inward one code at a time up to the middle code. From the first error-free code, the search steps up until a code errs, then down from that first code until a code errs, and sets the midpoint of the last two error-free codes, with the carry of their sum kept. A search that reaches code 255 or 0 without an error takes the rail as that edge and flags the DAC railed, and one that finds no error-free code flags it and restores the code it started from. Bring-up ends in fail with the slicer's flag set when a search finds no error-free code or its DAC rails. It runs both outer searches first, so that both outer flags are known.

The CTLE search runs the middle search from the locked middle code at each CTLE code and keeps the code whose span (upper edge less lower edge) is widest, the lower code on a tie.

## Reset codes

The middle threshold resets to code 128, mid-scale, where the DAC makes about 0 mV (1.8 mV in the model's tt table) and the middle eye is centred, so that the checker can lock before any search. The CTLE resets to code 3, which the front-end run of the transistor lane chose at tt and which opens a middle eye of 101 mV in the model's tt table. The outer thresholds reset to 166 and 89, the codes that the transistor lane placed at the outer eye centres at tt, so that a slice whose searches are overridden still decodes. No search depends on them, because the outer searches scan in from the rails, and the bench trains with them at the rails.

The reset codes are parameters of `wespa_logic` (`RESET_CTLE`, `RESET_UPPER`, `RESET_MIDDLE`, `RESET_LOWER`), which the bench sets for its reset cases.

## Training on the model

`wespa/training.py` puts the model of one slice table in place of the slice. On each `clk_2g` cycle it reads the codes and gives back the 24 bits of `d2g` through `decode.decisions_to_word`. Slicer s decides 1 when the sample of its symbol, moved by the symbol's jitter times the sample's slope and by the slicer's own noise, lies above its threshold at its code plus its offset. Jitter is shared by the three slicers of a symbol. Noise and jitter are drawn for every symbol whatever the codes, from one seed, so that two runs with one seed see the same noise. A code takes effect the table's latency after it changes, rounded up to whole cycles. The words are computed 64 cycles ahead while the codes hold, which gives the same bits as one cycle at a time and is tested so.

Run training with

```
build/venv/bin/python -m wespa.training tests/cases/slice_table_tt.json --folder build/runs/logic-training-tt
```

It builds the RTL in Icarus in the folder, writes the common-mode wait of 2 us through the register port, runs the whole bring-up under cocotb and writes the result and a trace of state and codes to `training.json`. From Python, `training.train(table_path, folder, seed=1, settle_us=2)` returns the same. On the model's tt table it ended ready at CTLE code 2 with codes 164, 127 and 90 after 42,176 cycles, in 12.7 s of CPU for the whole command, of which 11.2 s in the simulator (run `logic-training-tt`).

## Bench

The logic bench runs self-checking cocotb cases closed around the model:

```
build/venv/bin/python -m wespa.logic_bench
```

It reads `tests/cases/slice_table_tt.json` and works in `$SIGNOFF_DIR`, or `build/runs/logic` when that is not set. It prints each check, each case as it ends, then `failures` (failed checks), `cases` and `unknown_outputs`. It exits non-zero when it cannot run: no Icarus, a missing or garbled table, or a case whose simulation left no result. The threshold checks compare each trained code with the code whose threshold, plus the slicer's offset, lies nearest the eye centre, which is midway between the lowest sample of the level above and the highest of the level below at the trained CTLE code. Every bring-up case writes a common-mode wait of 2 us.

The results below come from the model of the schematic at tt (the table of run `blocksim-model-tt`), in the bench run `logic`. The whole bench took 195 s of CPU.

| Case | What it does | Result |
|---|---|---|
| nominal | trains, checks each code within 4 LSB of its eye centre, no flag, 32 words after ready against the pattern, and the CTLE code against the widest middle eye less 3 sigma of noise and jitter a side | ready, CTLE 2 (the widest), codes 164, 127, 90 against centres 164, 127, 91, 0 of 512 symbols wrong, error counts 0 |
| outer_reset_outside | outer reset codes at the rails (255 and 0) | ready, the same codes |
| middle_reset_outside | middle reset code at +99 mV, outside the middle eye | ready after 5 lock settings, the same codes |
| offsets_plus | offsets of +57, -57 and +57 mV (three sigma of the preamp's 19 mV) | ready, codes 148, 143, 74 against 148, 144, 74 |
| offsets_minus | offsets of -57, +57 and -57 mV | ready, codes 181, 110, 107 against 181, 111, 107 |
| closed_eye | upper level lowered 20 mV below the level under it at every CTLE code | fail, upper flagged with no error-free code, nothing else flagged |
| railed_dac | upper DAC shrunk so that code 255 sits in the upper eye | fail, upper code 223, upper flagged railed, nothing else flagged |
| register_port | writes and reads in both enable phases, the read data exactly two edges on, writes in consecutive cycles, restart and overrides in both phases | all 10 checks pass |
| settling_wait | default wait of 10 ms still running after 20 us, a shorter wait written during the wait ends it, a wait of 3 us lasts 3 us | all 4 checks pass, 6,014 cycles for 3 us |
| divider_states | trains with both divider start states | both ready with codes within 1 LSB of the centres, 0 symbols wrong |
| latency | the same seed with no latency, with the table's latency, and with random decisions until a code takes effect, and then with no settle wait | codes 2, 164, 127, 90 in all three, and with no settle wait training fails |
| rotated_streams | streams rotated by four within each word | ready at rotation 4, 0 symbols wrong |
| dead_slice | `d2g` held at zero, time-out of 5 us | fail, timed out in state words |
| reset | every output checked for x or z with the clock stopped in reset, clocked in reset and 64 cycles after release | `unknown_outputs = 0` |

The fault `tests/faults/logic_search_slip.patch` builds the joined sum of a search's edges eight bits wide, which loses its carry. Applied to a copy of the tree, the bench reported `failures = 23` (run `logic-fault`): the upper code came out at 36 against 164, and a middle slicer three sigma off failed training. Without it the bench reports `failures = 0`.

## Tests

`tests/test_training.py` checks the emulator against a table whose samples sit on four known levels: the decisions and the d2g bits at known codes, a swapped slicer order, a code taking effect exactly after the latency and not a cycle sooner or later, the four-symbol shift of a start state, noise that does not depend on the codes, one sigma of noise or of jitter times slope crossing 16% of a level, noise drawn for each slicer and jitter shared, the eye centre codes, and a missing or garbled table, which must fail both training and the bench.

## Timing

A run of the kit's OpenROAD flow for asap7 on this RTL, with a configuration of this block's own (run `logic-flow`, slow corner libraries, 500 ps clock, 100 ps of input and output delay, a 5% early and late derate, 46% utilization), reached clock tree synthesis with a worst setup slack of -4.5 ps on 6 endpoints of the sequencer (the middle code and the lock wait) and a worst hold slack of +3.0 ps. It was not routed. The project's flow script, described in `doc/notes/flow.md`, now routes the block and meets setup and hold at both corners (run `build/runs/flow`).

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The first RTL took 220 us of CPU a cycle in Icarus alone, in a plain testbench with random `d2g` (scratch run, not kept). | Icarus re-evaluated the loops in `always_comb` blocks and the automatic functions in continuous assignments on every change. | Loops became generate blocks of continuous assignments, and functions stay out of run-time paths. |
| The common-mode wait of 2 us written after reset was lost, and training sat in the 10 ms default. | The harness wrote the register before the synchronised reset had released. | The harness waits for the release before its first request. |
| The checker locked on a middle stream stuck at zero. | A seed of seven zeros predicts zeros forever. | The checker never takes a seed of seven zeros. |
| The first run of the flow missed 500 ps by 652 ps after placement at the slow corner (an earlier state of run `logic-flow`). | Decisions of the searches and the sequencer went through 8 to 16-bit adders and comparators, which the flow builds as ripple half-adders. | Sums and comparisons are prepared in registers a nibble a stage, the midpoint is added in two-bit pieces joined by a carry look-ahead, counters pass carries between nibbles, the sequencer is one-hot, its waits are a walking one in a shift register, and the port decodes its address as it registers it. |
| On a stand-in table built before the model's table existed (scratch runs, not kept), the latency case passed even with a settle wait shorter than the latency. | The few symbols decided at the old code rarely err at the edge of an eye, so the searches did not move. | The bench adds a run with random decisions while a code is on its way, and a run with no settle wait that must fail. |
| That run first used a settle wait of one word, which covers the tt table's latency of 0.97 ns, so it could not fail. | One word of wait covers a latency of up to 1 ns. | It uses no settle wait. |
| The trace of training showed states that never occurred. | The state number was registered bit by bit, and the trace read it between the bits. | The state number is registered as one vector. |
| A railed DAC ended bring-up in `ready` with its flag set, while the slice must end in `fail` when a DAC rails. | The sequencer failed only on a slicer with no error-free code. | It fails on either flag, after both outer searches, so that both outer flags are known. The `railed_dac` case now expects `fail`. |
