# CMOS stages

## Design

Each 4 Gb/s CML stream from a CML 1:2 stage passes one `cml2cmos` and one `demux12_cmos`, which hand two 2 Gb/s bits to the logic's capture registers. A thirteenth `cml2cmos`, inside `clockpath`, converts the 4 GHz clock that the second minimum buffer takes from the divider's I phase, inverted, and `div2_cmos` divides it to clk_2g for the twelve `demux12_cmos` and the logic.

`cml2cmos` is an NMOS pair of 14 fins a side on a 7-fin tail at `nbias`, which sinks 70 uA, loaded by a 1:1 PMOS mirror of 20 fins a side. The fins are chosen for current density. At balance the pair runs at 2.5 uA a fin and the mirror at 1.75 uA a fin. The low density of the pair keeps the tail saturated with an input common mode down to 0.7 VDD, and that of the mirror keeps the pair saturated up to 0.8 VDD, at ss and at both slow crossings. The data arrive at about 0.77 VDD and the clock from the minimum buffer at about 0.72 VDD. A trip inverter of 1 NMOS and 5 PMOS fins restores full swing, and a second inverter drives the load. The trip point sits high, because the large mirror turns off slowly and delays the falling output, and it brings rise and fall delays within a few picoseconds of each other.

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
| sampler | its last stage, a real `cl_pair_dummy` at size 1, fed PRBS7 at 8 Gb/s through the 2.625 kohm of the buffer that drives it in the slice, each bit changing in the middle of the source's low phase |
| 4 GHz trunk | 6 fF of wire a side, one real `demux12_cml` at size 0.75 with `holdfins=12`, and 15 fF a side for the other five stages |
| data path | both outputs of that stage, each into a real `cml2cmos`, a real `demux12_cmos` and two capture registers, each followed by an INVx1 |
| clk_2g | the two real `demux12_cmos`, one stand-in for the ten others, four real register clock pins, 20 more at 0.47 fF each, 0.1 fF of wiring a pin and the 4 fF trunk |
| saturation probes | two spare `cml2cmos` with both inputs at the common mode of the real stage's output and of the real minimum buffer's output |

The stand-ins halve the run. With ten real load demuxes in place of the stand-in, a run at tt on the committed clock blocks took 362 CPU seconds against 179, and its handoff figures agreed within 0.01 ps (`realloads-tt` against `h4-tt`). The stand-in for the ten idle `demux12_cmos` is ten times their two local clock inverters, with each local clock loaded by the gates that an idle stage holding zero presents, three NMOS and three PMOS over `vss` and two of each over `vdd`, ten times over. A subcircuit multiplier does not reach the OSDI devices, so the stand-in scales the fins. The sampler stages and the 4 GHz stages that are not built are capacitors from their clock charge at tt, as in the clock chain bench, and carry no cscale because they stand for gates. The 20 register pins take the CLK capacitance of the kit's typical Liberty data for DFFHQNx1. The registers are the kit's DFFHQNx1_ASAP7_75t_R and INVx1_ASAP7_75t_R schematics rewritten with N cards and the junction rule, without the kit's extracted parasitics.

The slice starts from its operating point on a fixed supply, with 1 Gohm from every node to ground as in the lane. Only the two data demuxes and the registers start unpowered, with their supplies ramping from zero in 200 ps, because a direct operating point of the kit's rvt register returns NaN at -40 C when its input is high. The deck runs 9.5 ns at a fixed 1 ps step and measures from 3 ns on, which leaves the clock path and the CML stages 3 ns to settle. It finds every threshold crossing and times each latch against its clock. It reads both demux outputs at each rising clk_2g edge and each register 200 ps later, and counts a capture once a whole clk_2g period has passed since 3 ns. A capture holds bits 4k to 4k + 3 of the 8 Gb/s stream in the order `qeven` of the stage's even output, `qeven` of its odd output, then the two `qodd`, whichever state either divider starts in. The bench aligns that stream once on PRBS7 and counts a bit wrong if a demux output or a register differs from the pattern. It also reads the stage's two CML outputs half a 4 GHz period after each rising trunk crossing and counts their errors apart, so that a fault before the converters shows as such. It stops with a non-zero exit if the run ends early or any measure misses its event.

Run it with `build/venv/bin/python -m wespa.deck benches/cmos_stage.sp --corner tt`, or with `--corner ss --wirescale 2` for doubled wires. `build/venv/bin/python -m pytest -q tests/test_cmos_stage.py` checks the pattern, the handoff, the bit checks, the sampler timing and the saturation measure against known answers in about 30 s.

| Figure | Meaning |
|---|---|
| `errors`, `bits_checked` | wrong bits and bits compared, demux outputs and registers together |
| `stage_errors`, `stage_bits_checked` | wrong bits at the 4 GHz stage's CML outputs, aligned by themselves |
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
| `rscale`, `cscale`, `wirescale` | the passive scales of the run |

The saturation probes stand in for an operating point with the data at balance. Such a point leaves every CMOS latch behind the converters at its trip point, and ngspice found none. The inverters of the converters, the CMOS 1:2 stages, the divider and the registers are logic and are left out of the figure.

## Results

RESULTS_TABLE

## Limits

LIMITS

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| With the old sizes the converter's pair read 24 mV below saturation at balance at tt (`before-tt`). | A 4-fin pair at 12.5 uA a fin pulled the tail down to its own saturation voltage, and a 4-fin mirror diode at 17.5 uA a fin left the pair's drain too low. | Size the pair and mirror for density, 8 and 12 fins, on an 8-fin tail. The trip inverter went from 2 to 1 NMOS fins to keep rise and fall equal on the new mirror. |
| An operating point with the data balanced failed after 2.5 CPU minutes of gmin and source stepping (`optest`). | Every CMOS latch behind a balanced converter sat at its trip point. | Read the saturation from two spare converters at the real common modes. |
| At `ss_cold` the operating point of a DC supply failed (`h1-ss_cold`, `opcold`). | The clock path's latches, balanced in that point, gave no solution at ss and -40 C, while `bias_gen` alone solved. | Ramp the supply from zero, with the reference on from the start. |
| After the ramp at `ss_low_rc`, clk_2g toggled only from 2.6 ns (`dbg2-ss_low_rc`). | The clock path settles slowly from zero at that crossing. | Measure from 3 ns and run 9.5 ns. |
| At `ss_cold` one bit read wrong with every margin above 100 ps (`h2-ss_cold`). | The first capture held a bit that `even1` had sampled before the measured window. | Count a capture once a whole clk_2g period has passed since the start. |
| With ten real load demuxes the run took 5.6 CPU minutes (`dev1-tt`). | Most of the time went into 460 FinFETs that only switch their clocks. | Put one stand-in of their clock inputs and local clocks in their place. |
| The deck could not include the kit's DFFHQNx1_ASAP7_75t_R netlist. | ngspice refuses M cards that name the kit's OSDI models. | Carry the cell's schematic in the bench, rewritten with N cards. |
| At ff the operating point failed with NaN on every node. | The register's `nmos_rvt` and `pmos_rvt` at -40 C return NaN in a direct operating point when D is high. | Start from the all-zero point with the supply ramp. |
| After the ramp, every bit read wrong and the duty errors neared 240 ps. | The checks took half the supply at time zero as their threshold. | Take the supply at the end of the run. |
| A subcircuit multiplier `m=3` on one `demux12_cmos` drew 3.6 uA where three real copies drew 8.2 uA. | The multiplier does not reach the OSDI devices inside the subcircuit. | Scale fins in the stand-in instead. |
| With `bias_gen` on a reference that ramped with the supply, the converted clock started late. | The 20 uA reference alone charged the 200 fF on `nbias`, which took about 1.4 ns. | Keep the reference on from the start. |
| The first edge search took 90 s. | The control loop stepped through every 1 ps sample. | Step 20 ps at a time and place each crossing inside its window with vector operations. |
| `echo` printed nothing for an indexed vector element, and a `foreach` variable did not reach a `save` or `@` name. | ngspice substitutes neither. | Copy the element into a scalar before printing it, and write each saved name out. |
