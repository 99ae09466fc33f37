# Circuits

Every leaf block of the wespa receiver slice is one hand-written ngspice subcircuit in this folder, one block a file. The levels (`demux12_cml`, `slicer`, `clockpath`, `wespa_rx`) only instantiate leaves. Behavioural views with the same ports are kept in `behavioural/` as references for the lane bench, and no signed-off row uses them.

## Device rules

Devices are the kit's BSIM-CMG FinFETs at L = 20 nm, sized by `nfin`, with names that start with `N`. Use `nmos_slvt` and `pmos_slvt` unless a block says why it needs another flavour.

Every FinFET carries source and drain junctions from its fin count. Each diffusion is taken as one fin pitch (27 nm) per fin by a contacted diffusion length of 44 nm, so the area is `nfin x 1.188e-15 m2` and the perimeter is `(54 nfin + 88) nm`. Each subcircuit opens with the two functions below and writes every device with them.

```
.func aj(n) {n*1.188e-15}
.func pj(n) {(n*54+88)*1e-9}
N1 d g s vss nmos_slvt l=20n nfin=8 asej={aj(8)} adej={aj(8)} psej={pj(8)} pdej={pj(8)}
```

Resistors and capacitors are ideal, because the kit has none. Write every resistor as `{R*rscale}` and every capacitor as `{C*cscale}`. Every net that a leaf drives, its outputs included, carries 0.15 fF to `vss` written as `{0.15f*cscale*wirescale}`, so an input net gets its load from the block that drives it. The long nets carry their estimate in the level that routes them, also scaled by `cscale*wirescale`.

| Long net | Estimate |
|---|---|
| CTLE outputs | 3 fF each |
| 8 GHz clock trunk | 6 fF each side |
| 4 GHz clock trunk | 6 fF each side |
| clk_2g | 4 fF |

No ideal source, switch, delay or amplifier stands in or between the blocks. Static code inputs are CMOS levels at `vdd` or `vss`.

## Bias

`bias_gen` takes the 20 uA reference current `iref` and makes two gate voltages for `nmos_slvt` current sources.

| Net | Definition | Used by |
|---|---|---|
| `ncml` | one fin at a drain of 0.2 V sinks I_u with I_u x 1 kohm x rscale = VDD / 70, which is 10 uA at tt; held by a replica loop, so every I x R drop tracks the resistor spread and the supply | every resistor-loaded block |
| `nbias` | one fin at a drain of 0.2 V sinks 10 uA, mirrored from iref | blocks without resistor loads |

A tail of N fins at `ncml` therefore drops N x 10 uA x R at tt. Every block bench biases its block from `bias_gen` on a 20 uA reference, so its currents follow the resistor spread and the supply as they do in the slice.

## Signal levels

| Node | Level |
|---|---|
| pad common mode | 0.6 VDD from the divider in `rx_term` |
| CTLE gate | pad common mode, at most 0.1 V each side |
| CTLE output common mode | about 0.5 V at tt |
| threshold DAC output common mode | the CTLE output common mode within 30 mV |
| preamp output | common mode VDD - 0.12 V, at most 0.12 V each side |
| CML | high at VDD, low at VDD - 0.45 VDD (0.3 V single-ended) |
| CMOS | rail to rail |

A CML pair is positive when its `p` net is above its `n` net. The preamp output is positive when the CTLE output is above the threshold.

## Ports

| Block | Ports | Function |
|---|---|---|
| `rx_term` | padp padn gatep gaten vdd vss | 2 x 50 ohm to 0.6 VDD, each leg tapped at its middle for the CTLE gates, 150 fF pad and ESD per input |
| `ctle` | inp inn outp outn code0 code1 code2 ncml vdd vss | source-degenerated pair with a 3-bit switched source capacitor |
| `preamp` | inp inn thp thn outp outn ncml vdd vss | subtracting stage of two matched pairs with a gain near 0.5, then an undegenerated CML gain stage |
| `offset_dac` | code0 ... code7 outp outn ncml vdd vss | 8-bit threshold voltage, (code - 127.5) LSB, at least +/-320 mV |
| `cl_pair` | dap dan dbp dbn qap qan qbp qbn ckp ckn ncml vdd vss | coupled latches A (reads while ckp is high) and B (reads while ckp is low), shared read and hold sources, each with its inserted buffer; parameters `size` and `holdfins`, the hold source's fins at size 1 (8 by default) |
| `cl_pair_dummy` | dap dan qap qan ckp ckn ncml vdd vss | as `cl_pair`, with latch B as the dummy and no buffer on it |
| `ckbuf_cml` | inp inn outp outn ncml vdd vss | 100 ohm terminated 8 GHz clock receiver and buffer |
| `div2_cml` | ckp ckn ip in qp qn ncml vdd vss | static divide-by-2, I from the latch that reads while ckp is high, Q from the other |
| `cml_buf` | inp inn outp outn ncml vdd vss | CML buffer; parameter `size` scales the current and divides the load |
| `cq_replica` | inp inn outp outn ncml vdd vss | coupled latch held in read mode and its inserted buffer |
| `cml2cmos` | inp inn out nbias vdd vss | CML to rail-to-rail, out high when inp is above inn |
| `demux12_cmos` | d clk qeven qodd vdd vss | static CMOS 1:2, outputs change after the falling edge of clk |
| `div2_cmos` | ckin clk2 clk2b vdd vss | CMOS divide-by-2 with the clk_2g drivers |
| `bias_gen` | iref nbias ncml vdd vss | iref mirror and replica-bias loop |

The sampler and each CML 1:2 stage are a `demux12_cml` of three coupled stages, which passes `size` and `holdfins` to each. The even path is master, slave and master, and the odd path is master and slave, so both outputs change while ckp is high. The sampler keeps the default hold source of two thirds of its read source. The 4 GHz stages take `holdfins=12`, so that their hold source carries as much as their read source and a holding latch outruns the leak of the off read switch at 105 C.

## Timing

The sampler's outputs change one clock-to-Q after the rising 8 GHz edge, so the 4 GHz clock must have its edges one clock-to-Q after the falling 8 GHz edge. The divider latch that toggles on the rising edge (I), its minimum buffer and the tapered chain of sizes 2, 4 and 6 take 62.5 ps at tt, and `cq_replica` adds the sampler's clock-to-Q. A second minimum buffer reads I inverted and feeds `cml2cmos` and `div2_cmos`, so clk_2g samples the CMOS 1:2 inputs near the middle of each CML bit. The CMOS 1:2 outputs change after the falling edge of clk_2g, so the logic's first registers capture them on the rising edge near the centre of each 500 ps bit.
