"""Channel model"""

import argparse
import dataclasses
import pathlib
import sys

import numpy as np
import skrf
from scipy.optimize import nnls

from wespa import deck

ROOT = deck.ROOT
NETLIST = ROOT / "benches" / "channel.sp"

Z0 = 50.0
UI = 62.5e-12
EDGE = 15e-12
NYQUIST = 8e9
COUPLING = 100e-9

# Corners of the skin and dielectric branches, and the band they are fitted over
CORNERS = (0.3e9, 1.5e9, 7.5e9, 37.5e9)
FIT_BAND = (0.3e9, 20e9)


@dataclasses.dataclass(frozen=True)
class Segment:
    """One single-ended 50 ohm trace, described by its delay and its losses.

    The series resistance is r_dc plus r_skin at 1 GHz growing as sqrt(f), and the
    shunt conductance is g_dielectric at 1 GHz growing as f. The ladder keeps
    ladder_delay of the delay, and an ideal line carries the rest.
    """
    name: str
    delay: float
    r_dc: float
    r_skin: float
    g_dielectric: float
    ladder_delay: float
    sections: int


SEGMENTS = (
    Segment("board", delay=300e-12, r_dc=1.2, r_skin=6.4, g_dielectric=0.91e-3,
            ladder_delay=16e-12, sections=4),
    Segment("package", delay=100e-12, r_dc=1.8, r_skin=5.3, g_dielectric=0.68e-3,
            ladder_delay=16e-12, sections=4),
)


@dataclasses.dataclass(frozen=True)
class Section:
    """Element values of one symmetric pi section.

    The series branch is r_dc, inductance and the skin (R, L) pairs, each pair in
    parallel. The shunt branch is capacitance and the dielectric (R, C) pairs, each
    pair in series, and half of it sits at either end of the section.
    """
    r_dc: float
    inductance: float
    skin: tuple
    capacitance: float
    dielectric: tuple


@dataclasses.dataclass(frozen=True)
class Ladder:
    """A segment's identical sections and the ideal line behind them."""
    segment: Segment
    section: Section
    line_delay: float


def series_impedance(section, frequency):
    """Return the series impedance of one section."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    z = section.r_dc + s * section.inductance
    for r, inductance in section.skin:
        z = z + r * s * inductance / (r + s * inductance)
    return z


def shunt_admittance(section, frequency):
    """Return the shunt admittance of one section."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y = s * section.capacitance
    for r, capacitance in section.dielectric:
        y = y + s * capacitance / (1 + s * r * capacitance)
    return y


def rounded(value):
    """Round to the four digits that the netlist carries."""
    return float(f"{value:.4g}")


def branch_weights(frequency):
    """Return the normalized real part of each branch, (f/fk)^2 / (1 + (f/fk)^2)."""
    ratio = np.asarray(frequency)[:, None] / np.asarray(CORNERS)[None, :]
    return ratio**2 / (1 + ratio**2)


def fit_branches(target):
    """Fit nonnegative branch values so that their sum follows target(f) in the fit band.

    The error is weighted by 1/target, so the fit holds its relative error.
    """
    frequency = np.geomspace(*FIT_BAND, 200)
    weight = 1 / target(frequency)
    values, _ = nnls(branch_weights(frequency) * weight[:, None], target(frequency) * weight)
    return values


def ladder(segment):
    """Return the ladder of one segment with its element values rounded."""
    n = segment.sections

    # Fit the skin and dielectric branches for the whole segment
    skin_r = fit_branches(lambda f: segment.r_skin * np.sqrt(f / 1e9))
    dielectric_g = fit_branches(lambda f: segment.g_dielectric * f / 1e9)

    # Split the segment into equal sections
    skin = tuple((rounded(r / n), rounded(r / n / (2 * np.pi * fk)))
                 for r, fk in zip(skin_r, CORNERS) if r > 0)
    dielectric = tuple((rounded(n / g), rounded(g / n / (2 * np.pi * fk)))
                       for g, fk in zip(dielectric_g, CORNERS) if g > 0)

    # Set 50 ohm and the ladder delay at the Nyquist frequency
    # The branches carry reactance of their own, so L and C keep only what remains.
    omega = 2 * np.pi * NYQUIST
    branches = Section(0.0, 0.0, skin, 0.0, dielectric)
    skin_inductance = series_impedance(branches, NYQUIST).imag / omega
    dielectric_capacitance = shunt_admittance(branches, NYQUIST).imag / omega
    section = Section(r_dc=rounded(segment.r_dc / n),
                      inductance=rounded(Z0 * segment.ladder_delay / n - skin_inductance), skin=skin,
                      capacitance=rounded(segment.ladder_delay / Z0 / n - dielectric_capacitance),
                      dielectric=dielectric)
    if section.inductance <= 0 or section.capacitance <= 0:
        raise ValueError(f"the {segment.name} ladder delay is too short for its loss branches")
    return Ladder(segment, section, rounded(segment.delay - segment.ladder_delay))


LADDERS = tuple(ladder(segment) for segment in SEGMENTS)


def abcd_series(z):
    one = np.ones_like(z)
    return np.stack([np.stack([one, z], -1), np.stack([0 * one, one], -1)], -2)


def abcd_shunt(y):
    one = np.ones_like(y)
    return np.stack([np.stack([one, 0 * one], -1), np.stack([y, one], -1)], -2)


def abcd_line(delay, frequency):
    """Return the ABCD matrices of an ideal 50 ohm line."""
    theta = 2 * np.pi * np.asarray(frequency, dtype=float) * delay
    cos, sin = np.cos(theta) + 0j, np.sin(theta) + 0j
    return np.stack([np.stack([cos, 1j * Z0 * sin], -1), np.stack([1j * sin / Z0, cos], -1)], -2)


def abcd(frequency, ladders=LADDERS):
    """Return the ABCD matrices of one side of the channel, shape (len(f), 2, 2).

    The frequencies must be above zero, because the coupling capacitor blocks DC.
    """
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if np.any(frequency <= 0):
        raise ValueError("the channel's ABCD matrices need frequencies above zero")
    total = np.tile(np.eye(2, dtype=complex), (len(frequency), 1, 1))

    # Cascade each segment's sections and its ideal line
    for item in ladders:
        z = series_impedance(item.section, frequency)
        y = shunt_admittance(item.section, frequency)
        section = abcd_shunt(y / 2) @ abcd_series(z) @ abcd_shunt(y / 2)
        for _ in range(item.segment.sections):
            total = total @ section
        total = total @ abcd_line(item.line_delay, frequency)

    # Close with the coupling capacitor
    return total @ abcd_series(1 / (2j * np.pi * frequency * COUPLING))


def s21(frequency, ladders=LADDERS):
    """Return S21 of one side between 50 ohm ports."""
    m = abcd(frequency, ladders)
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    return 2 / (a + b / Z0 + c * Z0 + d)


def loss_db(frequency, ladders=LADDERS):
    """Return the insertion loss of one side in dB, positive for loss."""
    return -20 * np.log10(np.abs(s21(frequency, ladders)))


def network(frequency, ladders=LADDERS):
    """Return one side of the channel as a scikit-rf two-port with 50 ohm ports."""
    grid = skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz")
    return skrf.Network(frequency=grid, s=skrf.network.a2s(abcd(frequency, ladders), Z0),
                        z0=Z0, name="channel")


def pulse_spectrum(frequency, ui=UI, edge=EDGE, amplitude=1.0):
    """Return the spectrum of a trapezoidal pulse that starts rising at t = 0.

    The pulse is one UI wide at half height with linear edges of the given 0 to 100% time.
    """
    f = np.asarray(frequency, dtype=float)
    return (amplitude * ui * np.sinc(f * ui) * np.sinc(f * edge)
            * np.exp(-1j * np.pi * f * (ui + edge)))


def pulse_response(channel, ui=UI, edge=EDGE, amplitude=1.0, time_step=1e-12):
    """Return time and far-end voltage for one pulse sent into the channel.

    amplitude is the pulse height that a matched load at the source would see.
    The channel is a scikit-rf Network on a uniform grid that starts at its step.
    Its S21 is extrapolated to DC and multiplied by the pulse spectrum, and the
    inverse FFT spans one period of the frequency step.
    """
    full = channel.extrapolate_to_dc(kind="linear")
    frequency = full.f
    step = frequency[1] - frequency[0]
    if not np.allclose(np.diff(frequency), step, rtol=1e-6):
        raise ValueError("the pulse response needs a uniform frequency grid")
    spectrum = full.s[:, 1, 0] * pulse_spectrum(frequency, ui, edge, amplitude)
    points = int(round(1 / (step * time_step)))
    volts = np.fft.irfft(spectrum, points) * points * step
    return np.arange(points) / (points * step), volts


def uniform_grid(stop=100e9, step=5e6):
    """Return a uniform frequency grid from step to stop."""
    return step * np.arange(1, int(round(stop / step)) + 1)


# Netlist

SUFFIXES = {-15: "f", -12: "p", -9: "n", -6: "u", -3: "m", 0: "", 3: "k"}


def spice_number(value):
    """Write a value with an SI suffix, as 706.3p, keeping every digit of the model."""
    exponent = min(max(3 * int(np.floor(np.log10(abs(value)) / 3)), -15), 3)
    return f"{value / 10.0**exponent:.6g}{SUFFIXES[exponent]}"


def netlist():
    """Return the text of benches/channel.sp."""
    lines = ["* Channel model, generated by wespa/channel.py",
             "* Do not edit by hand. Regenerate it with",
             "* build/venv/bin/python -m wespa.channel --write benches/channel.sp",
             ".subckt channel inp inn outp outn"]
    for side in ("p", "n"):
        lines += ["", f"* Side {side}"]
        node = f"in{side}"
        for item in LADDERS:
            node = segment_lines(lines, item, side, node)
        lines.append(f"Ccouple_{side} {node} out{side} {spice_number(COUPLING)} $ AC coupling at the receiver")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def segment_lines(lines, item, side, node):
    """Append one segment of one side and return the node that it ends on.

    Neighbouring half shunts of the pi sections are merged, so the segment has
    sections + 1 shunt groups and the two end groups are halves.
    """
    name, n, section = item.segment.name, item.segment.sections, item.section
    lines.append(f"* {name.capitalize()} trace")
    shunt_lines(lines, item, side, 0, node, 2)
    for k in range(1, n + 1):
        tag = f"{name}_{side}{k}"
        share = f"1/{n} of the {name}"
        lines.append(f"Rdc_{tag} {node} {tag}_dc {spice_number(section.r_dc)} $ {share} DC resistance")
        lines.append(f"Lline_{tag} {tag}_dc {tag}_skin0 {spice_number(section.inductance)}"
                     f" $ {share} ladder delay at 50 ohm")
        for j, (r, inductance) in enumerate(section.skin, 1):
            end = tag if j == len(section.skin) else f"{tag}_skin{j}"
            corner = f"{r / (2 * np.pi * inductance) / 1e9:.3g} GHz"
            lines.append(f"Rskin{j}_{tag} {tag}_skin{j - 1} {end} {spice_number(r)} $ skin loss above {corner}")
            lines.append(f"Lskin{j}_{tag} {tag}_skin{j - 1} {end} {spice_number(inductance)}"
                         f" $ shorts Rskin{j} below {corner}")
        node = tag
        shunt_lines(lines, item, side, k, node, 2 if k == n else 1)
    out = f"{name}_{side}_line"
    lines.append(f"T{name}_{side} {node} 0 {out} 0 z0={Z0:g} td={spice_number(item.line_delay)} rel=10"
                 f" $ rest of the {name} delay")
    return out


def shunt_lines(lines, item, side, k, node, divider):
    """Append one shunt group, the section's shunt branch divided by divider."""
    name, section = item.segment.name, item.section
    tag = f"{name}_{side}{k}"
    share = f"1/{item.segment.sections * divider} of the {name}"
    lines.append(f"Cline_{tag} {node} 0 {spice_number(section.capacitance / divider)}"
                 f" $ {share} ladder delay at 50 ohm")
    for j, (r, capacitance) in enumerate(section.dielectric, 1):
        corner = f"{1 / (2 * np.pi * r * capacitance) / 1e9:.3g} GHz"
        lines.append(f"Rdiel{j}_{tag} {node} {tag}_diel{j} {spice_number(r * divider)}"
                     f" $ dielectric loss above {corner}")
        lines.append(f"Cdiel{j}_{tag} {tag}_diel{j} 0 {spice_number(capacitance / divider)}"
                     f" $ opens Rdiel{j} below {corner}")


# ngspice runs

def prepare_folder(folder):
    """Create a run folder with the one-thread .spiceinit."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def terminated_deck(title, sources, analysis):
    """Return a deck with the channel between 50 ohm sources and 50 ohm loads."""
    lines = [title, f".include {NETLIST}"] + sources
    lines += ["Rsourcep srcp inp 50", "Rsourcen srcn inn 50",
              "Xchannel inp inn outp outn channel",
              "Rloadp outp 0 50", "Rloadn outn 0 50",
              ".control"] + analysis + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def ac_deck(frequency):
    """Return a deck that prints loss_p_k and loss_n_k in dB at each frequency.

    The sources are 2 V behind 50 ohm, so each output voltage equals S21.
    """
    analysis = []
    for k, f in enumerate(frequency):
        analysis += [f"ac lin 1 {f:.6g} {f:.6g}",
                     f"let loss_p_{k} = -db(v(outp))", f"let loss_n_{k} = -db(v(outn))",
                     f"print loss_p_{k}", f"print loss_n_{k}"]
    sources = ["Vsourcep srcp 0 dc 0 ac 2", "Vsourcen srcn 0 dc 0 ac 2"]
    return terminated_deck("channel loss", sources, analysis)


def read_losses(text, count):
    """Return the losses of both sides from an ac_deck run, raising on a missing or bad one."""
    try:
        found = deck.figures(text)
    except ValueError as error:
        raise deck.SimulationError(f"ngspice printed a garbled figure ({error})") from None
    losses = {}
    for side in ("p", "n"):
        names = [f"loss_{side}_{k}" for k in range(count)]
        missing = [name for name in names if name not in found]
        if missing:
            raise deck.SimulationError(f"ngspice printed no {missing[0]}")
        losses[side] = np.array([found[name] for name in names])
        if not np.all(np.isfinite(losses[side])):
            raise deck.SimulationError(f"ngspice printed a loss that is not finite on side {side}")
    return losses


def simulate_losses(frequency, folder):
    """Run the .ac deck in folder and return the loss in dB of each side."""
    frequency = np.atleast_1d(frequency)
    folder = prepare_folder(folder)
    (folder / "channel_ac.sp").write_text(ac_deck(frequency))
    return read_losses(deck.run_ngspice("channel_ac.sp", folder), len(frequency))


WAVEFORM = "channel_pulse.txt"


def pulse_deck(ui=UI, edge=EDGE, amplitude=1.0, start=20e-12, stop=1.5e-9, step=0.5e-12):
    """Return a deck that drives one differential pulse and writes both outputs.

    Each source is 2 x amplitude behind 50 ohm, so a matched load would see amplitude.
    The flat top is ui - edge, which makes the pulse one UI wide at half height.
    """
    shape = f"{edge:.6g} {edge:.6g} {ui - edge:.6g} 1"
    sources = [f"Vsourcep srcp 0 pulse(0 {2 * amplitude:.6g} {start:.6g} {shape})",
               f"Vsourcen srcn 0 pulse(0 {-2 * amplitude:.6g} {start:.6g} {shape})"]
    analysis = [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", f"wrdata {WAVEFORM} v(outp) v(outn)"]
    return terminated_deck("channel pulse response", sources, analysis)


def read_waveform(path):
    """Return time, v(outp) and v(outn) from a wrdata file, raising on a missing or bad one."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise deck.SimulationError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise deck.SimulationError(f"{path}:{number} is not numeric") from None
        if len(values) != 4 or values[0] != values[2]:
            raise deck.SimulationError(f"{path}:{number} is not a row of time, v(outp), time, v(outn)")
        rows.append(values)
    table = np.array(rows)
    if len(table) < 100 or not np.all(np.isfinite(table)) or np.any(np.diff(table[:, 0]) <= 0):
        raise deck.SimulationError(f"{path} holds no usable waveform")
    return table[:, 0], table[:, 1], table[:, 3]


def simulate_pulse(folder, ui=UI, edge=EDGE, amplitude=1.0, start=20e-12, stop=1.5e-9, step=0.5e-12):
    """Run the pulse deck in folder and return time, v(outp) and v(outn)."""
    folder = prepare_folder(folder)
    (folder / "channel_pulse.sp").write_text(pulse_deck(ui, edge, amplitude, start, stop, step))
    deck.run_ngspice("channel_pulse.sp", folder)
    return read_waveform(folder / WAVEFORM)


# Summary and plot

SUMMARY_FREQUENCIES = (2e9, 4e9, 8e9, 16e9)


def group_delay(frequency, ladders=LADDERS, width=100e6):
    """Return the group delay of one side from the phase slope over width."""
    f = np.asarray(frequency, dtype=float)
    phase = np.angle(s21(f + width / 2, ladders) / s21(f - width / 2, ladders))
    return -phase / (2 * np.pi * width)


def plot(path, note=None):
    """Write the |S21| plot of the model from 10 MHz to 20 GHz, with a footnote if one is given."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.geomspace(10e6, 20e9, 400)
    figure, axes = plt.subplots(figsize=(5, 3.5), dpi=80)
    axes.semilogx(frequency / 1e9, -loss_db(frequency), color="tab:blue")
    nyquist = -loss_db([NYQUIST])[0]
    axes.plot([NYQUIST / 1e9], [nyquist], "o", color="tab:red")
    axes.annotate(f"{nyquist:.2f} dB at 8 GHz", (NYQUIST / 1e9, nyquist), xytext=(-110, -10),
                  textcoords="offset points")
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("Channel |S21| from the model, one side, 50 ohm ports", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    if note:
        figure.text(0.01, 0.01, note, fontsize=6, color="gray")
    figure.savefig(path, dpi=80)
    plt.close(figure)


def summary():
    """Return the model's figures as name = number lines."""
    lines = [f"loss_10mhz_db = {loss_db([10e6])[0]:.3f}"]
    for f, loss in zip(SUMMARY_FREQUENCIES, loss_db(SUMMARY_FREQUENCIES)):
        lines.append(f"loss_{f / 1e9:g}ghz_db = {loss:.3f}")
    lines.append(f"group_delay_8ghz_ps = {group_delay([NYQUIST])[0] * 1e12:.1f}")

    # Time the pulse peak from the centre of the launched pulse
    time, volts = pulse_response(network(uniform_grid()))
    peak = np.argmax(volts)
    lines.append(f"pulse_peak = {volts[peak]:.4f}")
    lines.append(f"pulse_peak_delay_ps = {(time[peak] - (UI + EDGE) / 2) * 1e12:.1f}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="channel model: netlist, plot and summary")
    parser.add_argument("--write", metavar="PATH", help="write the channel subcircuit")
    parser.add_argument("--plot", metavar="PATH", help="write the |S21| plot")
    args = parser.parse_args()
    if args.write:
        pathlib.Path(args.write).write_text(netlist())
        print(f"wrote {args.write}")
    if args.plot:
        plot(args.plot)
        print(f"wrote {args.plot}")
    print("channel model figures:")
    for line in summary():
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
