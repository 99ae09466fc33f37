# Channel

The channel is the testbench's own model of a short host-board trace followed by a package trace. It is not the channel of any standard. Each side of the pair is a single-ended 50 ohm line, and the two sides are uncoupled, so the differential loss into 100 ohm equals the single-ended loss into 50 ohm. The model lives in `wespa/channel.py`, which also writes the ngspice subcircuit `benches/channel.sp` from the same element values. The channel is a testbench part, so its values are plain numbers and do not follow `rscale`, `cscale` or `wirescale`.

## Design

Each segment is a short RLGC ladder that carries the whole loss of the segment, followed by an ideal lossless line (`T` with `rel=10`) that carries the rest of its delay. A 100 nF coupling capacitor in series with each side ends the channel at the receiver, and its corner with the 100 ohm of source and load lies at 16 kHz.

A ladder is four identical symmetric pi sections. The series branch holds R_dc, L and four skin branches, each a resistor in parallel with an inductor. The shunt branch holds C and four dielectric branches, each a resistor in series with a capacitor. The branch corners are 0.3, 1.5, 7.5 and 37.5 GHz. The branch resistances are fitted by nonnegative least squares over 0.3 to 20 GHz, so that the series resistance above R_dc grows as r_skin sqrt(f / 1 GHz) and the shunt conductance grows as g_dielectric f / 1 GHz. From 0.5 to 20 GHz the fit holds both laws within 5%.

The branches add reactance of their own, as internal inductance and dielectric dispersion do in a real trace. L and C are therefore what remains of the ladder delay at 50 ohm once the branch reactance at 8 GHz has been taken out. The ladder is then 50 ohm and one ladder delay long at 8 GHz. If you shorten the ladder delay until L or C would turn negative, the model raises an error.

| Segment | Delay (ps) | R_dc (ohm) | r_skin at 1 GHz (ohm) | g_dielectric at 1 GHz (mS) | Ladder delay (ps) | Ideal line (ps) | Loss at 8 GHz (dB) |
|---|---|---|---|---|---|---|---|
| board | 300 | 1.2 | 6.4 | 0.91 | 16 | 284 | 3.32 |
| package | 100 | 1.8 | 5.3 | 0.68 | 16 | 84 | 2.68 |

The element values of one section are listed below. Half of the shunt branch sits at each end of a section, and the netlist merges the halves where two sections meet.

| Element | Board | Package |
|---|---|---|
| R_dc | 0.3 ohm | 0.45 ohm |
| L | 133.7 pH | 145.1 pH |
| C | 14.83 fF | 31.3 fF |
| skin branch, 0.3 GHz | 1.42 ohm, 753.4 pH | 1.176 ohm, 623.9 pH |
| skin branch, 1.5 GHz | 0.9067 ohm, 96.2 pH | 0.7508 ohm, 79.67 pH |
| skin branch, 7.5 GHz | 3.842 ohm, 81.53 pH | 3.181 ohm, 67.51 pH |
| skin branch, 37.5 GHz | 5.882 ohm, 24.96 pH | 4.871 ohm, 20.67 pH |
| dielectric branch, 0.3 GHz | 10.12 kohm, 52.41 fF | 13.55 kohm, 39.16 fF |
| dielectric branch, 1.5 GHz | 3.083 kohm, 34.41 fF | 4.126 kohm, 25.71 fF |
| dielectric branch, 7.5 GHz | 571.1 ohm, 37.16 fF | 764.3 ohm, 27.76 fF |
| dielectric branch, 37.5 GHz | 87.21 ohm, 48.67 fF | 116.7 ohm, 36.37 fF |

## Ports

The subcircuit is `channel inp inn outp outn`. Ground inside it is node 0.

| Port | Function |
|---|---|
| inp | positive input, from the transmitter |
| inn | negative input, from the transmitter |
| outp | positive output, behind its coupling capacitor, to the receiver pad |
| outn | negative output, behind its coupling capacitor, to the receiver pad |

## Use

You include `benches/channel.sp` in a deck and instantiate `Xchannel inp inn outp outn channel`. The netlist is generated, so never edit it. Change `SEGMENTS` in `wespa/channel.py` and regenerate the netlist and the plot with

```
build/venv/bin/python -m wespa.channel --write benches/channel.sp --plot doc/channel_loss.png
```

From Python, `channel.s21(f)` and `channel.loss_db(f)` give one side between 50 ohm ports, and `channel.network(f)` gives it as a scikit-rf Network. `channel.pulse_response(channel.network(channel.uniform_grid()), ui, edge, amplitude)` gives the far-end pulse response by inverse FFT. The amplitude is the height that a matched load at the source would see, and the network's grid must be uniform and start at its step. `channel.simulate_losses` and `channel.simulate_pulse` run the same channel in ngspice in a folder that you choose, such as `build/runs/channel-tt/`.

## Results

The model figures come from `build/venv/bin/python -m wespa.channel`. The ngspice figures come from `tests/test_channel.py`, which runs `benches/channel.sp` in ngspice, so they come from the schematic.

| Figure | Value | Run |
|---|---|---|
| loss at 10 MHz | 0.26 dB | model |
| loss at 2 GHz | 2.34 dB | model |
| loss at 4 GHz | 3.61 dB | model |
| loss at 8 GHz | 6.001 dB | model |
| loss at 8 GHz, each side | 6.0012 dB | ngspice `.ac` |
| loss at 16 GHz | 9.96 dB | model |
| worst return loss up to 16 GHz | 20.9 dB, at 1.6 GHz | model |
| group delay at 8 GHz | 392 ps | model |
| pulse peak for a 1 V pulse | 0.713 V | model, inverse FFT |
| pulse peak after the pulse centre | 408 ps | model, inverse FFT |
| ngspice pulse against the FFT, worst difference | 2.3e-4 of the peak, after a 0.00 ps shift | ngspice transient at 0.5 ps |

![|S21| of one side from the model](../channel_loss.png)

## Tests

`build/venv/bin/python -m pytest -s tests/test_channel.py` runs eight cases in about 2 s, and `-s` shows their progress. The `-m` form puts the work tree on the import path.

| Case | Check |
|---|---|
| Python loss | 6.0 dB within 0.3 dB at 8 GHz |
| ngspice loss | the same limit on each side, and within 0.01 dB of the model |
| branch laws | R above R_dc against sqrt(f), and G against f, within 10% from 0.5 to 20 GHz |
| pure delay | the FFT of a delayed trapezoid gives its height within 1%, and its half-height edges within 0.2 ps |
| ngspice pulse | a differential 62.5 ps pulse with 15 ps edges matches the FFT, peak within 2%, whole response within 3% of the peak, delay within 1 ps |
| generated netlist | `benches/channel.sp` equals the generator's output |
| bad `.ac` output | a missing, garbled or infinite loss raises |
| bad waveform | a missing, short, garbled or backward `wrdata` file raises |

A planted swap of `outp` and `outn`, and a 30 ps error in the board line, each fail the ngspice pulse case.

## Failures met

| Failure | Cause | Fix |
|---|---|---|
| Loss ripple of 0.3 dB above 8 GHz, return loss of 15.5 dB at 16 GHz | The dielectric branches added their capacitance to the ladder's own C, so the ladder sat near 42 ohm. | L and C keep only what remains of the ladder delay at 50 ohm once the branch reactance at 8 GHz is taken out. |
| Return loss of 22 dB at 8 GHz after that fix | Sections with the series branch first leave half a section of mismatch at each end of the ladder. | Symmetric pi sections, which bring the ripple to 0.02 dB. |
| Negative C with a 12 ps ladder | The branch capacitance at 8 GHz exceeded the ladder delay's share of C. | A 16 ps ladder, and the model raises if C or L would be negative. |

## Limits

The sides are uncoupled, so the model has no crosstalk and no mode conversion. It has no discontinuities at vias, balls or bumps, and the coupling capacitors are ideal.
