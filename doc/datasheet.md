# wespa datasheet

wespa receives 32 Gb/s PAM4 at 16 GBd from a pad pair and delivers 24 deserialized slicer bits at 2 Gb/s with clk_2g to the logic. Every figure below comes from the schematic (pre-layout ngspice on the ASAP7 models) and names the bench run that made it. Nothing here comes from an extracted layout. `make datasheet` is not built yet, so this page is written by hand from the runs named, and each block's note in `doc/notes/` holds the rest of its figures.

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

The lane's figures, with the model's beside them, are in the results table of the README, from the lane runs `lane-tt` and `lane-ss`. The slice draws 18.31 mA at tt, or 0.401 pJ/bit, and carries 127 PAM4 symbols with no error at tt and ss at the codes that the logic found on the model.

## Blocks

| Block | Figure | tt | ss | ff | Runs |
|---|---|---|---|---|---|
| `ctle` | boost at 8 GHz over DC, code 7 (dB) | 8.51 | 7.87 | 8.28 | `circuits-ctle-tt`, `-ss`, `-ff` |
| `preamp` | gain at 8 GHz, threshold +250 mV (dB) | 6.35 | 2.22 | 10.50 | `circuits-preamp-tt`, `-ss`, `-ff` |
| `offset_dac` | span, code 255 less code 0 (mV) | 865.2 | 843.1 | 876.0 | `circuits-offset_dac-tt`, `-ss`, `-ff` |
| `offset_dac` | LSB (mV) | 3.39 | 3.31 | 3.44 | same |
| `demux12_cml` | bit errors at +/-100 mV and +/-15 mV, 76 bits each | 0, 0 | 0, 0 | 0, 0 | `circuits-demux-tt`, `-ss`, `-ff` |
| `demux12_cml` | worst level a holding odd slave keeps (V) | 0.263 | 0.186 | 0.298 | same |
| clock chain | 4 GHz trunk delay after the 8 GHz edge (ps) | 72.94 | 81.65 | 64.66 | `circuits-clockchain-tt`, `-ss`, `-ff` |
| `rx_term` | pads within 20 mV of 0.6 VDD from empty coupling capacitors (ms) | 5.14 | 5.81 | 4.44 | `cm_settling-tt`, `-ss`, `-ff` |

Every block bench biases from `bias_gen` on a 20 uA reference and loads its block with its real next stage. The coupled-latch and CMOS stage benches still take their clocks from ideal sources.
