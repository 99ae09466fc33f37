# CMOS stages

## Design

Each 4 Gb/s CML stream from a CML 1:2 stage passes one `cml2cmos` and one `demux12_cmos`, which hand two 2 Gb/s bits to the logic's capture registers. A thirteenth `cml2cmos`, inside `clockpath`, converts the 4 GHz clock that the second minimum buffer takes from the divider's I phase, inverted, and `div2_cmos` divides it to clk_2g for the twelve `demux12_cmos` and the logic.

`cml2cmos` is an NMOS pair of 14 fins a side on a 7-fin tail at `nbias`, which sinks 70 uA, loaded by a 1:1 PMOS mirror of 20 fins a side. The fins are chosen for current density. At balance the pair runs at 2.5 uA a fin and the mirror at 1.75 uA a fin. The low density of the pair keeps the tail saturated with an input common mode down to 0.7 VDD, and that of the mirror keeps the pair saturated up to 0.8 VDD, at ss and at both slow crossings. The data arrive at about 0.76 VDD and the clock from the minimum buffer at 0.72 to 0.74 VDD. A trip inverter of 1 NMOS and 5 PMOS fins restores full swing, and a second inverter drives the load. The trip point sits high, because the large mirror turns off slowly and delays the falling output, and it brings rise and fall delays within a few picoseconds of each other.

`demux12_cmos` holds five static latches. Each latch is a transmission gate into a storage node, an inverter out and a clocked keeper that is off while the latch reads, so the gate never fights the keeper. A local inverter pair makes `ckn` and `ckp`, so clk_2g sees one small inverter per demux. The even path is `even1` (reads while clk is low), `even2` (reads while clk is high) and `even3` (reads while clk is low), followed by an inverter that drives `qeven`. The odd path is `odd1` (reads while clk is high) and `odd2` (reads while clk is low), whose output inverter drives `qodd`.

`div2_cmos` is a master and a slave latch of the same kind, closed into a loop through the inverter `back`, so the slave toggles at each rising edge of `ckin`. `back` feeds the master, a taper of 4 and 12 NMOS fins that drives clk2, and a small inverter that drives clk2b. Every PMOS in the taper has 1.25 times the fins of its NMOS for equal edges.

| Cell | FinFETs | Fins | Wire loads |
|---|---|---|---|
| `cml2cmos` | 9 | 86 | 5 |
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

`even1` samples `d` at the rising edge of clk and `odd1` at the falling edge. Both outputs change together, one latch and one inverter delay after the falling edge, because `even3` and `odd2` read while clk is low. The logic's registers capture them at the next rising edge, near the middle of each 500 ps bit.

The data reaches the converters one clock-to-Q of the 4 GHz stage after each rising edge of the 4 GHz trunk. clk_2g follows the falling edge of the divider's I phase through the minimum buffer, the clock converter and `div2_cmos`. Both paths pass one `cml2cmos`, so a change of the converter's delay moves data and clock together and leaves the handoff where it was.

The divider starts in either of two states. The two states swap which 4 Gb/s bits land on `qeven` and `qodd`, so the logic must align once. You need no reset or kick.

## Bench

`benches/cmos_stage.sp` times the handoff on the real clock path. No phase in it is set by hand. Every edge follows from the 8 GHz source through real blocks.

| Part | In the bench |
|---|---|
| 8 GHz source | the lane's, 0.6 V a side open circuit behind 50 ohm with 15 ps edges, rising at time zero |
| clock path | a real `clockpath` with `bias_gen` on a 20 uA reference |
| 8 GHz trunk | 6 fF of wire a side, one real sampler stage, and 7.3 fF a side for the other eight sampler stages |
| sampler | its last stage, a real `cl_pair_dummy` at size 1, fed PRBS7 at 8 Gb/s through the 2.625 kohm of the buffer that drives it in the slice, both sides high through the operating point and each bit changing in the middle of the source's low phase |
| 4 GHz trunk | 6 fF of wire a side, one real `demux12_cml` at size 0.75 with `holdfins=12`, and 15 fF a side for the other five stages |
| data path | both outputs of that stage, each into a real `cml2cmos`, a real `demux12_cmos` and two capture registers, each followed by an INVx1 |
| clk_2g | the two real `demux12_cmos`, one stand-in for the ten others, four real register clock pins, 20 more at 0.47 fF each, 0.1 fF of wiring a pin and the 4 fF trunk |
| saturation probes | two spare `cml2cmos` with both inputs at the common mode of the real stage's output and of the real minimum buffer's output |

The stand-ins halve the run. With ten real load demuxes in place of the stand-in, a run at tt on the earlier resistor-loaded clock path took 362 CPU seconds against 179, and its handoff figures agreed within 0.01 ps (`realloads-tt` against `h4-tt`). The stand-in for the ten idle `demux12_cmos` is ten times their two local clock inverters, with each local clock loaded by the gates that an idle stage holding zero presents, three NMOS and three PMOS over `vss` and two of each over `vdd`, ten times over. A subcircuit multiplier does not reach the OSDI devices, so the stand-in scales the fins. The sampler stages and the 4 GHz stages that are not built are capacitors from their clock charge at tt, as in the clock chain bench, and carry no cscale because they stand for gates. The 20 register pins take the CLK capacitance of the kit's typical Liberty data for DFFHQNx1. The registers are the kit's DFFHQNx1_ASAP7_75t_R and INVx1_ASAP7_75t_R schematics rewritten with N cards and the junction rule, without the kit's extracted parasitics.

The slice starts from its operating point on a fixed supply, with 1 Gohm from every node to ground as in the lane. Only the two data demuxes and the registers start unpowered, with their supplies ramping from zero in 200 ps, because a direct operating point of the kit's rvt register returns NaN at -40 C when its input is high. The deck runs 9.5 ns at a fixed 1 ps step and measures from 3 ns on, which leaves the clock path and the CML stages 3 ns to settle. It finds every threshold crossing and times each latch against its clock. It reads both demux outputs at each rising clk_2g edge and each register 200 ps later, and counts a capture once a whole clk_2g period has passed since 3 ns. A capture holds bits 4k to 4k + 3 of the 8 Gb/s stream in the order `qeven` of the stage's even output, `qeven` of its odd output, then the two `qodd`, whichever state either divider starts in. The bench aligns that stream once on PRBS7 and counts a bit wrong if a demux output or a register differs from the pattern. It also reads the stage's two CML outputs half a 4 GHz period after each rising trunk crossing and counts their errors apart, so that a fault before the converters shows as such. It stops with a non-zero exit if the run ends early or any measure misses its event.

Run it with `build/venv/bin/python -m wespa.deck benches/cmos_stage.sp --corner tt`, or with `--corner ss --wirescale 2` for doubled wires. `build/venv/bin/python -m pytest -q tests/test_cmos_stage.py` checks the pattern, the handoff, the bit checks, the sampler timing and the saturation measure against known answers in about 30 s.

| Figure | Meaning |
|---|---|
| `errors`, `bits_checked` | wrong bits and bits compared, demux outputs and registers together |
| `stage_errors`, `stage_bits_checked` | wrong bits and bits compared at the 4 GHz stage's CML outputs, aligned by themselves |
| `cmos_setup_ps`, `cmos_hold_ps` | each converter output against both clk_2g edges at the demux input, worst of both paths, as the lane measures it |
| `saturation_margin_mv` | smallest Vds - Vdsat of the probes' pair, tail and mirror, averaged over the measured window |
| `sampler_clock_to_q_ps`, `sampler_clock_to_q_worst_ps` | the sampler stage's output crossing after the last rising trunk crossing, mean and largest |
| `even_sample_*`, `odd_sample_*` | `even1` and `odd1` against `d`, timed from the local `ckp` |
| `even_hold_hold_ps`, `even_release_hold_ps`, `odd_release_hold_ps`, `race_margin_ps` | hold of `even2`, `even3` and `odd2` against the latch before them, and their smallest |
| `capture_setup_ps`, `capture_hold_ps` | registers against `qeven` and `qodd` at the rising clk_2g edge |
| `clk2_duty_error_ps` | clk2 high time minus 250 ps, worst period |
| `cml2cmos_duty_error_ps` | converted 4 GHz clock high time minus 125 ps, worst period |
| `cml2cmos_delay_ps` | data converter, differential input crossing to output crossing, mean of rise and fall |
| `cml2cmos_supply_ma`, `demux12_cmos_supply_ma`, `load_demux12_cmos_supply_ma` | mean supply current of one data converter, one data demux and one idle demux over twelve clk_2g periods |
| `clockpath_supply_ma` | the same for the whole clock path, clock converter and `div2_cmos` included |
| `data_common_mode_v`, `clock_common_mode_v`, `converter_tail_v` | the probes' input common modes and the data probe's tail voltage, averaged over the measured window |
| `rscale`, `cscale`, `wirescale` | the passive scales of the run |

The saturation probes stand in for an operating point with the data at balance. Such a point leaves every CMOS latch behind the converters at its trip point, and ngspice found none. The inverters of the converters, the CMOS 1:2 stages, the divider and the registers are logic and are left out of the figure.

## Results

All figures come from the schematic. Each column is one run of the bench with `wespa.deck`, in the folder `final-` and the column's name, `final-ss-wires2` for doubled wires. Every circuit the runs read is the committed one, with the clock path on loads fed from `nbias` and the coupled latches sized for `ss_low_rc`, and a copy is in `final-circuits`. Every run meets every limit. The headroom rule of the plan asks for the 20 mV of saturation margin at `ss_low_rc` and at ss, -40 C, and the other corners keep it too.

| Figure | Limit | tt | ss | ff | ss_cold | ff_hot_low | ss_low_rc | ff_high_rc | ss, wires x2 |
|---|---|---|---|---|---|---|---|---|---|
| `errors` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `bits_checked` | at least 40 | 44 | 48 | 44 | 48 | 44 | 48 | 44 | 48 |
| `stage_errors` | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| `cmos_setup_ps` | at least 60 | 111.1 | 126.7 | 100.9 | 122.0 | 109.0 | 130.3 | 94.9 | 141.9 |
| `cmos_hold_ps` | at least 60 | 134.9 | 121.3 | 143.2 | 126.1 | 136.3 | 117.7 | 148.8 | 106.4 |
| `saturation_margin_mv` | at least 20 | 75.1 | 54.0 | 84.5 | 59.8 | 54.7 | 42.1 | 85.2 | 54.0 |
| `sampler_clock_to_q_ps` |  | 16.0 | 18.3 | 13.8 | 16.8 | 14.9 | 14.4 | 17.7 | 19.2 |
| `race_margin_ps` | above 0 | 10.2 | 14.6 | 7.2 | 12.8 | 8.9 | 13.5 | 7.8 | 19.1 |
| `capture_setup_ps` | at least 60 | 212.6 | 199.5 | 221.8 | 204.4 | 215.8 | 202.9 | 220.0 | 186.6 |
| `capture_hold_ps` | at least 60 | 278.5 | 287.4 | 271.9 | 284.6 | 276.1 | 285.1 | 273.2 | 296.4 |
| `clk2_duty_error_ps` |  | 0.7 | -0.5 | 1.1 | 0.9 | 0.6 | -0.5 | 1.2 | -0.6 |
| `cml2cmos_duty_error_ps` | within +/-10 | 0.7 | -1.0 | 1.2 | -2.1 | 2.3 | -1.4 | 2.0 | -1.6 |
| `cml2cmos_delay_ps` |  | 20.3 | 25.9 | 16.6 | 22.8 | 19.3 | 24.7 | 17.5 | 29.9 |
| `cml2cmos_supply_ma` | 0.08 plan | 0.0730 | 0.0693 | 0.0771 | 0.0659 | 0.0780 | 0.0733 | 0.0747 | 0.0698 |
| `demux12_cmos_supply_ma` | 0.01 plan | 0.0073 | 0.0074 | 0.0076 | 0.0063 | 0.0080 | 0.0069 | 0.0082 | 0.0096 |
| `data_common_mode_v` |  | 0.534 | 0.507 | 0.561 | 0.508 | 0.507 | 0.519 | 0.559 | 0.507 |
| `clock_common_mode_v` |  | 0.517 | 0.477 | 0.550 | 0.481 | 0.493 | 0.467 | 0.561 | 0.478 |

The blocks now draw less at tt than with the converter of 4-fin pair and mirror that they replace. Both runs are the same bench on the same tree.

| Current at tt | 4-fin pair and mirror (`before-final-tt`) | 14-fin pair, 20-fin mirror (`final-tt`) |
|---|---|---|
| one data converter | 0.0763 mA | 0.0730 mA |
| clock path with its converter and `div2_cmos` | 6.2386 mA | 6.2374 mA |
| `saturation_margin_mv` | -21.1 | 75.1 |

Over the twelve data converters and the clock converter that is 0.041 mA less. The divider's current includes charging the whole clk_2g load. The CMOS 1:2 stages and `div2_cmos` are unchanged.

## Limits

The smallest margin in the stage is the hold of `even2`, `even3` and `odd2`, the race of a master-slave pair. The latch before each of them opens on the same edge at which it closes, so its margin is one latch delay less the local clock skew, and it is smallest at ff.

The saturation figure holds at balance. Once the input is fully steered, the converter pulls its output to a rail and the conducting half of the pair leaves saturation, as any rail-to-rail stage does.

The 14-fin pair puts about three and a half times the gate of the old 4-fin pair on each 4 GHz stage output and on the clock's minimum buffer. The results above include that load, and so do other benches that carry a real `cml2cmos`.

On the coupled latches before their resizing for `ss_low_rc`, the bench fails at that crossing before the converters, as the failures table shows. With the resistor-loaded clock path before it moved to loads fed from `nbias`, and the converter of 8 and 12 fins on a ramped supply, the other corners and crossings gave 0 errors and at least 98.7 ps of setup and 101.3 ps of hold (`h4-` and the corner).

No mismatch is simulated, and the registers lack the kit's extracted parasitics. The run takes about 4 CPU minutes on this machine while other runs share it.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| With the old sizes the converter's pair read 24 mV below saturation at balance at tt (`before-tt`). | A 4-fin pair at 12.5 uA a fin pulled the tail down to its own saturation voltage, and a 4-fin mirror diode at 17.5 uA a fin left the pair's drain too low. | Size the pair and mirror for density, first 8 and 12 fins on an 8-fin tail. |
| With 8 and 12 fins the clock probe's tail kept only 6.6 mV at ss (`live1-ss`). | The minimum buffer on PMOS loads puts the clock at 0.72 VDD, below the 0.76 VDD of the data that those sizes were set for. | Take 14 and 20 fins on a 7-fin tail, which hold the margin from 0.7 to 0.8 VDD, and a trip inverter of 1 and 5 fins for the slower turn-off of the larger mirror. |
| An operating point with the data balanced failed after 2.5 CPU minutes of gmin and source stepping (`optest`). | Every CMOS latch behind a balanced converter sat at its trip point. | Read the saturation from two spare converters at the real common modes. |
| With the supply ramped from zero and the reference on, a `bias_gen` whose cascode is held by a loop left `nbias` at 2.7 V and still 1.6 V after 10 ns (`biasramp`). | The reference current had no path while the loop was unpowered. | Start the slice from its operating point on a fixed supply, as the lane does. |
| On a fixed supply the operating point failed at ss, -40 C (`h1-ss_cold`, `opdc`). | Without a path to ground the clock path's balanced latches gave no solution there, while `bias_gen` alone solved. | Give every node 1 Gohm to ground, as the lane and the clock chain bench do. |
| At -40 C the operating point failed with the registers unpowered (`opdc/ff`). | The kit's rvt register returns NaN when its input is high, and the data demuxes held it high. | Ramp the data demuxes with the registers. |
| At ss, -40 C, the operating point still failed with the sampler's input steered (`attempts/final-ss_cold`). | The steered input set every stage behind it, and gmin stepping stalled on the idle devices of the stand-in and the unpowered registers. | Hold both sides of the input high through the operating point, as the lane's transmitter holds zero differential. |
| At `ss_low_rc`, clk_2g toggled only from 2.6 ns after a ramped start (`dbg2-ss_low_rc`). | The clock path settles slowly from zero at that crossing. | Measure from 3 ns and run 9.5 ns. |
| At ss, -40 C, one bit read wrong with every margin above 100 ps (`h2-ss_cold`). | The first capture held a bit that `even1` had sampled before the measured window. | Count a capture once a whole clk_2g period has passed since the start. |
| At `ss_low_rc` the sampler stage's output followed its input 109 ps after the rising trunk crossing, and the 4 GHz stage lost 11 of 50 bits (`h4-ss_low_rc`). | The coupled latches before their resizing for `ss_low_rc` let their input through while they should hold at that crossing. | None in these blocks. The resized coupled latches hold there. |
| The deck could not include the kit's DFFHQNx1_ASAP7_75t_R netlist. | ngspice refuses M cards that name the kit's OSDI models. | Carry the cell's schematic in the bench, rewritten with N cards. |
| After a supply ramp, every bit read wrong and the duty errors neared 240 ps. | The checks took half the supply at time zero as their threshold. | Take the supply at the end of the run. |
| A subcircuit multiplier `m=3` on one `demux12_cmos` drew 3.6 uA where three real copies drew 8.2 uA. | The multiplier does not reach the OSDI devices inside the subcircuit. | Scale fins in the stand-in instead. |
| The first edge search took 90 s. | The control loop stepped through every 1 ps sample. | Step 20 ps at a time and place each crossing inside its window with vector operations. |
| `echo` printed nothing for an indexed vector element, and a `foreach` variable did not reach a `save` or `@` name. | ngspice substitutes neither. | Copy the element into a scalar before printing it, and write each saved name out. |
