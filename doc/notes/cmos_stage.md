# CMOS stages

## Design

Each 4 Gb/s CML stream from a CML 1:2 stage passes one `cml2cmos` and one `demux12_cmos`, which hand two 2 Gb/s bits to the logic's capture flops. A thirteenth `cml2cmos` converts the 4 GHz CML clock, and `div2_cmos` divides it to clk_2g for the twelve `demux12_cmos` and the logic.

`cml2cmos` is an NMOS pair on a 10-fin tail at `nbias`, loaded by a 1:1 PMOS mirror. The CML swing steers the pair fully, so the mirror output swings close to the rails. A trip inverter restores full swing and a second inverter drives the load. The trip inverter's fin ratio sets equal rise and fall delays, which keeps the converted clock's duty cycle true.

`demux12_cmos` holds five static latches. Each latch is a transmission gate into a storage node, an inverter out and a clocked keeper that is off while the latch reads, so the gate never fights the keeper. A local inverter pair makes `ckn` and `ckp`, so clk_2g sees one small inverter per demux. The even path is `even1` (reads while clk is low), `even2` (reads while clk is high) and `even3` (reads while clk is low), followed by an inverter that drives `qeven`. The odd path is `odd1` (reads while clk is high) and `odd2` (reads while clk is low), whose output inverter drives `qodd`.

`div2_cmos` is a master and a slave latch of the same kind, closed into a loop through the inverter `back`, so the slave toggles at each rising edge of `ckin`. `back` feeds the master, a taper of 4 and 12 NMOS fins that drives clk2, and a small inverter that drives clk2b. Every PMOS in the taper has 1.25 times the fins of its NMOS for equal edges.

| Cell | FinFETs | Fins | Wire loads |
|---|---|---|---|
| `cml2cmos` | 9 | 36 | 5 |
| `demux12_cmos` | 46 | 54 | 23 |
| `div2_cmos` | 28 | 68 | 14 |

## Ports

| Cell | Ports in order | Function |
|---|---|---|
| `cml2cmos` | `inp inn out nbias vdd vss` | `out` is high when `inp` is above `inn` |
| `demux12_cmos` | `d clk qeven qodd vdd vss` | `qeven` holds the bit sampled at the rising edge of `clk`, `qodd` the bit sampled at the following falling edge |
| `div2_cmos` | `ckin clk2 clk2b vdd vss` | `clk2` toggles at each rising edge of `ckin`, `clk2b` is its complement |

`inp` and `inn` are CML. Every other signal port is CMOS. `nbias` is the `bias_gen` gate voltage for `nmos_slvt` sinks.

## Operation

`even1` samples `d` at the rising edge of clk and `odd1` at the falling edge. Both outputs change together, one latch and one inverter delay after the falling edge, because `even3` and `odd2` read while clk is low. The logic's flops capture them at the next rising edge, near the middle of each 500 ps bit.

The sampling instants follow the rising edges of `ckin` by the divider, clk_2g and local clock delays. In the bench, the input latches' setup and hold balance when the 4 GHz CML clock rises about 60 ps after each bit boundary of the CML data, interpolated between scratch runs at 52 ps and 72 ps. `clockpath` gives that phase within about 12 ps, because the clock converter's minimum buffer reads the `div2_cml` output that toggles on the rising 8 GHz edge (I), inverted, so that the converted clock rises when I falls. The estimate adds the published tt delays of `div2_cml`, `cml_buf`, the chain, `cq_replica` and the 4 GHz clock-to-Q.

The divider starts in either of two states. The two states swap which 4 Gb/s bits land on `qeven` and `qodd`, so the logic must align once. You need no reset or kick.

The converters draw about their planned 0.08 mA and the other blocks less than their plan, as the results show. The converter's tail sits near 0.1 V whenever the pair is steered, so it carries less than its ten nbias units.

## Bench

`benches/cmos_stage.sp` sends 52 bits of PRBS7 (x^7 + x^6 + 1 from all ones) at 4 Gb/s from ideal sources through 100 ohm a side, with CML levels and 15 ps edges, into one `cml2cmos` and `demux12_cmos`. A 4 GHz CML clock from the same kind of source drives a second `cml2cmos` and `div2_cmos`, whose clk2 clocks the demux. The clock rises 72 ps after each bit boundary, the phase the chain gives by the estimate above. clk2 carries eleven more `demux12_cmos`, two capture flops, 22 more flop clock pins at an estimated 0.5 fF each and the 4 fF trunk. Each output drives a capture flop, and each flop's QN carries 0.5 fF for its INVx1. `nbias` comes from `bias_gen` on a 20 uA reference, which is on from the start while the supplies ramp, as the SoC's bandgap would be.

The capture flop is the kit's DFFHQNx1_ASAP7_75t_R schematic rewritten with N cards, for the reason under failures met. It carries the junction rule but none of the kit's extracted parasitics.

The deck runs 12.5 ns at a fixed 1 ps step. Every supply ramps from zero in the first 200 ps. From 2 ns on, the deck finds every threshold crossing, samples `qeven` and `qodd` at each rising clk2 edge and reads each flop's QN 200 ps later. It aligns the captured stream once on the reference PRBS7, which accepts either divider state, and counts a bit as wrong if the demux output or the captured bit differs from the pattern. It stops with a non-zero exit if the run ends early or any measure misses its event.

Run it with `python3 -m wespa.deck benches/cmos_stage.sp --corner tt`. It takes five to six minutes on one thread, most of it in the eleven load demuxes.

| Figure | Meaning |
|---|---|
| `errors`, `bits_checked` | wrong bits and bits compared, demux outputs and captured bits together |
| `setup_margin_ps`, `hold_margin_ps` | worst of the latch figures below |
| `even_sample_*`, `odd_sample_*` | `even1` and `odd1` against `d` |
| `even_hold_*`, `even_release_*`, `odd_release_*` | `even2`, `even3` and `odd2` against the latch before them |
| `capture_even_*`, `capture_odd_*` | capture flops against `qeven` and `qodd` at the rising clk2 edge |
| `clk2_duty_error_ps` | clk2 high time minus 250 ps, worst period |
| `cml2cmos_duty_error_ps` | converted 4 GHz clock high time minus 125 ps, worst period |
| `cml2cmos_delay_ps` | data converter, differential input crossing to output crossing, mean of rise and fall |
| `*_supply_ma` | mean supply current of each block over twenty clk2 periods |

A latch's setup figure is the time from the last edge at its data input to its closing clock edge, and its hold figure the time from that edge to the next data edge. The demux latches are timed from the crossing of the local `ckp`, which is the later of the two local clocks at every edge. The flops are timed from clk2 at their pins. Neither subtracts the latch's own setup or hold time.

## Results

All figures come from the schematic, in the bench runs `circuits-cmos_stage-tt` and `circuits-cmos_stage-ss`. The columns marked before are the bench with its diode reference, in the runs `circuits-before-cmos_stage-tt` and `circuits-before-cmos_stage-ss`. The blocks were sized at tt only.

| Figure | Target | tt before | tt | ss before | ss |
|---|---|---|---|---|---|
| `errors` | 0 | 0 | 0 | 0 | 0 |
| `bits_checked` | at least 40 | 42 | 42 | 42 | 42 |
| `even_sample_setup_ps` | at least 60 | 136.7 | 137.0 | 165.6 | 166.0 |
| `even_sample_hold_ps` | at least 60 | 112.6 | 112.6 | 84.3 | 83.9 |
| `odd_sample_setup_ps` | at least 60 | 138.5 | 138.8 | 165.0 | 165.0 |
| `odd_sample_hold_ps` | at least 60 | 111.5 | 111.2 | 83.4 | 83.1 |
| `even_hold_hold_ps` | above 0 | 10.7 | 10.7 | 15.3 | 15.3 |
| `even_release_hold_ps` | above 0 | 13.1 | 13.1 | 18.8 | 18.8 |
| `odd_release_hold_ps` | above 0 | 12.7 | 12.7 | 17.8 | 17.8 |
| `capture_even_setup_ps` | at least 60 | 213.0 | 213.0 | 199.6 | 199.6 |
| `capture_even_hold_ps` | at least 60 | 284.9 | 284.9 | 297.2 | 297.2 |
| `capture_odd_setup_ps` | at least 60 | 220.4 | 220.4 | 210.0 | 210.0 |
| `capture_odd_hold_ps` | at least 60 | 278.2 | 278.2 | 287.5 | 287.5 |
| `clk2_duty_error_ps` | | 0.63 | 0.63 | -0.48 | -0.48 |
| `cml2cmos_duty_error_ps` | within +/-10 | 0.40 | 0.09 | -1.62 | -1.92 |
| `cml2cmos_delay_ps` | | 15.9 | 15.8 | 20.9 | 20.8 |
| `cml2cmos_data_supply_ma` | 0.08 plan | 0.073 | 0.076 | 0.059 | 0.060 |
| `cml2cmos_clock_supply_ma` | 0.08 plan | 0.080 | 0.083 | 0.065 | 0.067 |
| `demux12_cmos_supply_ma` | 0.01 plan | 0.0063 | 0.0063 | 0.0065 | 0.0065 |
| `div2_cmos_supply_ma` | 0.05 plan | 0.044 | 0.044 | 0.045 | 0.045 |

The setup figures of `even2`, `even3` and `odd2` are all above 350 ps and are left out of the table. `hold_margin_ps` is therefore the `even2` hold and `setup_margin_ps` the smaller input setup. The divider's supply includes charging the whole clk_2g load. The converters draw about 4% more with `bias_gen`, which sets the `nbias` unit at a 0.2 V drain where the diode set it at its gate voltage. The ff corner, run since the change in `circuits-cmos_stage-ff`, makes no errors, with the smallest input setup at 117.9 ps, the smallest input hold at 130.1 ps and the `even2` hold at 7.5 ps.

## Limits

The hold figures of `even2`, `even3` and `odd2` are the race of a master-slave pair. The latch before each of them opens on the same edge at which it closes, so its margin is one latch delay less the local clock skew. It stays positive at every corner but is the smallest margin in the stage. No mismatch was simulated.

The handoff from the 4 GHz stages through `cml2cmos` to the CMOS 1:2 input is timed in the lane, with `clockpath` taking the clock converter's minimum buffer from I inverted. The lane reads 116.4 ps of setup and 133.1 ps of hold at tt (`circuits-lane-tt`) and 128.4 ps and 118.3 ps at ss (`circuits-lane-ss`), where the first lane, with the buffer on Q inverted, read 180 ps and 70 ps at tt and 34 ps and 94 ps at ss (`lane-tt`, `lane-ss`), where the 34 ps came from 4 GHz stages that lost bits. Both corners now keep more than the 60 ps that the handoff needs. ff and the doubled wires have not been run since.

The run is 12.5 ns long, because 40 checked bits at 4 Gb/s need 10 ns after the 2 ns start-up. The load demuxes hold `d` low, so they switch only their clocks. The capture flops lack the kit's extracted parasitics. Only the tt, ss and ff corners were run.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| The deck could not include the kit's DFFHQNx1_ASAP7_75t_R netlist. | ngspice refuses M cards that name the kit's OSDI models. | Carry the cell's schematic in the bench, rewritten with N cards. |
| At ff the operating point failed with NaN on every node. | The flop's `nmos_rvt` and `pmos_rvt` at -40 C return NaN in a direct operating point when D is high. A lone flop fails the same way, and one built from `slvt` devices does not. | Ramp every supply from zero in 200 ps, so the run starts from the all-zero operating point. |
| After the ramp, ss and ff read every bit wrong and duty errors near 240 ps. | The checks took half the supply at time zero as their threshold, which the ramp made zero. | Take the supply at the end of the run. |
| In a scratch run at tt, a subcircuit multiplier `m=3` on one `demux12_cmos` drew 3.6 uA where three real copies drew 8.2 uA. | The multiplier does not reach the OSDI devices inside the subcircuit. | Instantiate all eleven load demuxes. |
| The first edge search took 90 s. | The control loop stepped through every 1 ps sample. | Step 20 ps at a time and place each crossing inside its window with vector operations. |
| `echo` printed nothing for an indexed vector element. | ngspice does not substitute `$&name[index]`. | Copy the element into a scalar before printing it. |
| With `bias_gen` on a reference that ramped with the supplies, the converted clock read a duty error of 27.1 ps at tt, and at ss `qodd` showed only 7 edges and the run stopped on a missed measure (`circuits-cmos_stage-ramp-tt`, `circuits-cmos_stage-ramp-ss`). | The 20 uA reference alone charges the 200 fF on `nbias`, which took about 1.4 ns, so the clock converter started late and its first periods fell in the measured window. | Keep the reference at 20 uA from the start, so that the operating point sets `nbias` before the supplies ramp. |
