# wespa datasheet

wespa receives 32 Gb/s PAM4 at 16 GBd from a pad pair and delivers 24 deserialized slicer bits at 2 Gb/s with clk_2g to the logic. Every figure below comes from the schematic (pre-layout ngspice on the ASAP7 models) and names the bench run that made it. Nothing here comes from an extracted layout. This page is still written by hand from the runs named, and each block's note in `doc/notes/` holds the rest of its figures. `make datasheet RUN=build/signoff/wespa` writes it and its plots from one sign-off run, but it needs the flow and trim benches and each lane's `eye_traces.csv`, which no sign-off run holds yet.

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

The lane's figures, with the model's beside them, are in the results table of the README, from the lane runs `lane-tt`, `wires2x/lane-ss-wires1x` and `lane-ff`. The slice draws 19.84 mA at tt, or 0.434 pJ/bit, and carries 127 PAM4 symbols with no error at tt, ss and ff at the codes that the logic found on the model, and at ss with every wire load doubled. It also makes no error at the four crossings of the specification's ranges, from the runs `lane-ss_cold`, `lane-ff_hot_low`, `lane-ss_low_rc` and `lane-ff_high_rc`, which the lane's note gives in full.

## Blocks

| Block | Figure | tt | ss | ff | Runs |
|---|---|---|---|---|---|
| `ctle` | boost at 8 GHz over DC, code 7 (dB) | 9.00 | 8.47 | 8.67 | `ctle-tt`, `-ss`, `-ff` |
| `ctle` | saturation margin over the PAM4 levels (mV) | 63.3 | 28.8 | 83.2 | same |
| `preamp` | gain at 8 GHz, threshold +250 mV (dB) | 12.80 | 7.05 | 18.58 | `signoff sim` of `preamp`, in `build/signoff/wespa.sim.preamp/spec/preamp` |
| `preamp` | saturation margin of the preamp and DAC over the thresholds (mV) | 60.3 | 38.2 | 76.3 | same |
| `offset_dac` | span, code 255 less code 0 (mV) | 685.7 | 677.6 | 691.9 | `offset_dac-tt`, `-ss`, `-ff` |
| `offset_dac` | LSB (mV) | 2.69 | 2.66 | 2.71 | same |
| `offset_dac` | common mode from the CTLE's (mV) | 15.2 | 21.4 | 7.7 | same |
| `demux12_cml` | bit errors at a large and a small input, 76 bits each | 0, 0 | 0, 0 | 0, 0 | `demux12_cml-tt`, `-ss`, `-ff` |
| `demux12_cml` | worst level a holding odd slave keeps (V) | 0.277 | 0.254 | 0.296 | same |
| clock chain | chain delay after the 8 GHz edge (ps) | 71.00 | 72.36 | 70.57 | `clockchain-tt`, `-ss`, `-ff` |
| clock chain | slowest edge of a clock into a coupled latch or the divider (ps) | 12.2 | 14.7 | 10.4 | same |
| clock path | 4 GHz clock from the centre of the 1:2 data, signed (ps) | +0.15 | +0.97 | +1.06 | `clock-tt`, `-ss`, `-ff` |
| `bias_gen` | error of the ncml unit (%) | 0.73 | 0.87 | 1.60 | `bias_gen-tt`, `-ss`, `-ff` |
| `rx_term` | pads within 20 mV of 0.6 VDD from empty coupling capacitors (ms) | 5.14 | 5.81 | 4.44 | `cm_settling-tt`, `-ss`, `-ff` |

Every block bench biases from `bias_gen` on a 20 uA reference and loads its block with its real next stage. The coupled-latch bench takes its clocks from the real clock path, and the CMOS stage bench its clock from the real converter and divider. `doc/crossings.md` gives the same benches at the four crossings.
