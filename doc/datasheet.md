# wespa datasheet

wespa receives 32 Gb/s PAM4 at 16 GBd from a pad pair and delivers 24 deserialized slicer bits at 2 Gb/s with clk_2g to the logic. Every figure below comes from the schematic (pre-layout ngspice on the ASAP7 models) and names the bench run that made it. Nothing here comes from an extracted layout or from the model, which is not built yet. `make datasheet` is not built yet either, so this page is written by hand from the runs named.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| `padp`, `padn` | in | AC-coupled, 0.6 VDD common mode | line pair, 100 ohm differential termination, 150 fF a pad |
| `ckp`, `ckn` | in | CML, 100 ohm terminated | 8 GHz half-rate clock |
| `iref` | in | 20 uA into the block | reference current |
| `ctle0` to `ctle2` | in | CMOS, static | CTLE peaking code |
| `thr0_0` to `thr2_7` | in | CMOS, static | 8-bit threshold codes of the upper, middle and lower slicers |
| `d0` to `d23` | out | CMOS, 2 Gb/s | `d[8*s+k]` is slicer `s`, stream `k` |
| `clk2g` | out | CMOS | 2 GHz clock for the logic |
| `vdd`, `vss` | supply | 0.7 V +/-5% | |

## Lane

The lane's figures are in the results table of the README, from the lane bench runs `lane-tt`, `lane-ss` and `lane-ff`. The slice draws 17.9 mA at tt, or 0.392 pJ/bit, and carries 127 PAM4 symbols with no error at tt and ff.

## Blocks

| Block | Figure | tt | ss | ff | Run |
|---|---|---|---|---|---|
| `ctle` | boost at 8 GHz over DC, code 7 (dB) | 8.39 | 7.81 | 8.07 | `ctle-tt`, `ctle-ss`, `ctle-ff` |
| `ctle` | DC gain, code 7 (dB) | 1.00 | 1.01 | 1.01 | same |
| `ctle` | outer eye over middle eye, PAM4 staircase | 0.954 | 0.904 | 0.961 | same |
| `ctle` | supply current (mA) | 1.41 | 1.37 | 1.44 | same |
| `preamp` | gain at 8 GHz, threshold 0 (dB) | 6.49 | 4.58 | 8.00 | `preamp-tt`, `preamp-ss`, `preamp-ff` |
| `preamp` | gain at 8 GHz, threshold +/-250 mV (dB) | 4.96 | 2.83 | 5.81 | same |
| `preamp` | supply current (mA) | 0.356 | 0.350 | 0.360 | same |
| `offset_dac` | span, code 255 less code 0 (mV) | 797.5 | 898.1 | 658.8 | `offset_dac-tt`, `offset_dac-ss`, `offset_dac-ff` |
| `offset_dac` | LSB (mV) | 3.13 | 3.52 | 2.58 | same |
| `offset_dac` | worst DNL, no mismatch (LSB) | 0.04 | 0.16 | 0.07 | same |
| `demux12_cml` | bit errors, +/-100 mV and +/-15 mV inputs, 76 bits each | 0, 0 | 8, 10 | 0, 0 | `demux12_cml-tt`, `demux12_cml-ss`, `demux12_cml-ff` |
| `demux12_cml` | sampler clock-to-Q (ps) | 7.18 | 7.81 | 6.16 | same |
| `cq_replica` | delay with its real load (ps) | 9.89 | 11.59 | 8.38 | same |
| clock chain | 8 GHz edge to chain output (ps) | 61.97 | 68.58 | 55.19 | `clockchain-tt`, `clockchain-ss`, `clockchain-ff` |
| CMOS stage | bit errors of 42 | 0 | 0 | 0 | `cmos_stage-tt`, `cmos_stage-ss`, `cmos_stage-ff` |
| CMOS stage | worst setup, worst hold (ps) | 136.7, 10.7 | 165.0, 15.3 | 117.6, 7.5 | same |
| `bias_gen` | I_u x 1 kohm x rscale / VDD, target 1/70 = 0.014286 | 0.014258 | 0.014367 | 0.014122 | `bias_gen-tt`, `bias_gen-ss`, `bias_gen-ff` |
| `rx_term` | pads within 20 mV of 0.6 VDD from empty coupling capacitors (ms) | 5.14 | 5.81 | 4.44 | `cm_settling-tt`, `cm_settling-ss`, `cm_settling-ff` |

The preamp, DAC, CTLE, coupled-latch, clock and CMOS benches feed their `ncml` and `nbias` from an ideal 20 uA reference into a two-fin diode or from `bias_gen`, as each block's note in `doc/notes/` says. The lane uses `bias_gen` throughout.
