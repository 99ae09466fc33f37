"""Codes and clock phase for the lane, from short transistor runs at the same corner.

Until the logic trains the slice on the model, the lane takes its CTLE code from a
front-end run at each candidate code, its threshold codes from a DC sweep of the DAC
and preamp placed at the eye centres, and its 8 GHz phase from that run and a short
run of the clock buffer with its real load.
"""

import dataclasses

import numpy as np

from wespa import measure, pam4

CTLE_CODES = tuple(range(8))
FRONT_END_LEAVES = ("rx_term", "ctle", "preamp", "offset_dac", "bias_gen")
CLOCK_LEAVES = ("ckbuf_cml", "div2_cml", "cml_buf", "cq_replica", "cml2cmos", "div2_cmos",
                "cl_pair", "cl_pair_dummy", "bias_gen")
MID_CODE = 128


@dataclasses.dataclass
class FrontEnd:
    """What the front-end run found for one CTLE code."""

    code: int
    delay: float
    heights: np.ndarray
    centres: np.ndarray
    preamp_delay: float


def static_code(name, bits, supply):
    """Return DC sources for a code bus, LSB first."""
    return [f"V{name}{bit} {name}{bit} 0 {supply if value else 0}" for bit, value in enumerate(bits)]


def code_bits(value, width):
    """Return the bits of a code, LSB first."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def front_end_deck(header, includes, channel, transmitter_lines, stop, supply, code):
    """Return a deck of transmitter, channel, termination, CTLE and the middle preamp at one CTLE code."""
    lines = ["wespa front end", f".include {header}"] + [f".include {path}" for path in includes]
    lines += [f".include {channel}", "Vdd vdd 0 {vdd}", "Iref vdd iref 20u"]
    lines += transmitter_lines
    lines += ["xchannel txp txn padp padn channel",
              "xbias iref nbias ncml vdd 0 bias_gen",
              "xterm padp padn gatep gaten vdd 0 rx_term",
              "xctle gatep gaten ctlep ctlen c0 c1 c2 ncml vdd 0 ctle",
              "Cwctlep ctlep 0 {3f*cscale*wirescale}",
              "Cwctlen ctlen 0 {3f*cscale*wirescale}"]
    lines += static_code("c", code_bits(code, 3), supply)
    # Give the middle slicer a real DAC and preamp, and the other two their input capacitance
    bits = " ".join(f"t{bit}" for bit in range(8))
    lines += static_code("t", code_bits(MID_CODE, 8), supply)
    lines += [f"xdac {bits} thp thn ncml vdd 0 offset_dac",
              "xpreamp ctlep ctlen thp thn pp1 pn1 ncml vdd 0 preamp",
              "Csamplerp pp1 0 {1f*cscale}",
              "Csamplern pn1 0 {1f*cscale}",
              "Cpreampsp ctlep 0 {1.6f*cscale}",
              "Cpreampsn ctlen 0 {1.6f*cscale}"]
    lines += [".control", f"tran 1p {stop:.4e} 0 1p",
              f"wrdata front{code}.txt v(ctlep)-v(ctlen) v(pp1)-v(pn1) v(ctlep)+v(ctlen)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def best_delay(time, signal, levels, start, unit_interval, search, eyes=(0, 1, 2)):
    """Return the delay after the launch of each symbol with the largest smallest eye, and the heights."""
    compared = np.arange(pam4.PREAMBLE_SYMBOLS, levels.size)
    best = (None, None)
    for delay in search:
        instants = start + compared * unit_interval + delay
        heights = measure.eye_heights(measure.sample(time, signal, instants), levels[compared])
        if best[0] is None or heights[list(eyes)].min() > best[1][list(eyes)].min():
            best = (delay, heights)
    return best


def eye_centres(time, signal, levels, start, unit_interval, delay):
    """Return the three eye centres: midway between each level's lowest and the one below's highest."""
    compared = np.arange(pam4.PREAMBLE_SYMBOLS, levels.size)
    samples = measure.sample(time, signal, start + compared * unit_interval + delay)
    chosen = levels[compared]
    return np.array([(samples[chosen == j + 1].min() + samples[chosen == j].max()) / 2 for j in range(3)])


def open_span_centre(time, signal, levels, start, unit_interval, delay, step=0.5e-12):
    """Return the centre of the widest span of sampling offsets after delay in which the middle
    preamp's output sign is right for every compared symbol."""
    compared = np.arange(pam4.PREAMBLE_SYMBOLS, levels.size)
    expected = levels[compared] >= 2
    offsets = np.arange(-unit_interval, 1.5 * unit_interval, step)
    right = np.array([np.array_equal(measure.sample(time, signal, start + compared * unit_interval + delay + offset) > 0,
                                     expected) for offset in offsets])
    if not right.any():
        raise measure.MeasurementError("the middle preamp makes errors at every sampling offset")
    best_start, best_length, run_start = 0, 0, None
    for index, good in enumerate(np.append(right, False)):
        if good and run_start is None:
            run_start = index
        elif not good and run_start is not None:
            if index - run_start > best_length:
                best_start, best_length = run_start, index - run_start
            run_start = None
    return float(offsets[best_start] + (best_length - 1) * step / 2)


def analyse_front_end(folder, levels, start, unit_interval):
    """Read each code's run and return its FrontEnd, best code first.

    Only the best code's preamp output is searched for its error-free span, because a
    code with a closed eye has none.
    """
    results = []
    search = np.arange(0.25e-9, 0.85e-9, 0.5e-12)
    for code in CTLE_CODES:
        time, waves = measure.read_wrdata(folder / f"front{code}.txt", ["ctle", "preamp", "cm"])
        delay, heights = best_delay(time, waves["ctle"], levels, start, unit_interval, search)
        centres = eye_centres(time, waves["ctle"], levels, start, unit_interval, delay)
        results.append(FrontEnd(code, delay, heights, centres, float("nan")))
    results.sort(key=lambda result: -result.heights.min())
    best = results[0]
    time, waves = measure.read_wrdata(folder / f"front{best.code}.txt", ["ctle", "preamp", "cm"])
    best.preamp_delay = open_span_centre(time, waves["preamp"], levels, start, unit_interval, best.delay)
    return results


def clock_deck(header, includes, clock_lines, stop):
    """Return a deck of the clock path with the three samplers and the trunk wires as its 8 GHz load."""
    lines = ["wespa clock path", f".include {header}"] + [f".include {path}" for path in includes]
    lines += ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "xbias iref nbias ncml vdd 0 bias_gen"]
    lines += clock_lines
    lines += ["xclock ckp ckn ck8p ck8n ck4p ck4n clk2 clk2b ncml nbias vdd 0 clockpath",
              "Cwck8p ck8p 0 {6f*cscale*wirescale}", "Cwck8n ck8n 0 {6f*cscale*wirescale}",
              "Cwck4p ck4p 0 {6f*cscale*wirescale}", "Cwck4n ck4n 0 {6f*cscale*wirescale}",
              "Cwclk2 clk2 0 {4f*cscale*wirescale}",
              "Vdatap datap 0 {vdd-0.1}", "Vdatan datan 0 {vdd-0.14}"]
    for slicer in range(3):
        lines.append(f"xsampler{slicer} datap datan ck8p ck8n e{slicer}p e{slicer}n o{slicer}p o{slicer}n "
                     "ncml vdd 0 demux12_cml size=1")
        for half in "eo":
            lines.append(f"xdemux{half}{slicer} {half}{slicer}p {half}{slicer}n ck4p ck4n "
                         f"s{half}{slicer}0p s{half}{slicer}0n s{half}{slicer}1p s{half}{slicer}1n "
                         "ncml vdd 0 demux12_cml size=0.75")
    lines += [".control", f"tran 1p {stop:.4e} 0 1p", "wrdata clock.txt v(ckp)-v(ckn) v(ck8p)-v(ck8n)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_delay(folder, period):
    """Return the delay from the source's crossing to the 8 GHz trunk's crossing, averaged over both edges."""
    time, waves = measure.read_wrdata(folder / "clock.txt", ["source", "trunk"])
    delays = []
    for rising in (True, False):
        source = measure.crossings(time, waves["source"], rising=rising)
        trunk = measure.crossings(time, waves["trunk"], rising=rising)
        source = source[source > time[-1] / 2]
        if source.size == 0:
            raise measure.MeasurementError("the clock source has no edge in the second half of the run")
        for edge in source:
            later = trunk[trunk > edge]
            if later.size == 0:
                raise measure.MeasurementError("the 8 GHz trunk stops toggling")
            delays.append(later[0] - edge)
    delay = float(np.mean(delays))
    if not 0 < delay < period:
        raise measure.MeasurementError(f"clock buffer delay of {delay * 1e12:.1f} ps is outside one period")
    return delay


def threshold_deck(header, includes, common_mode, codes, supply, sweep_mv=450):
    """Return a deck with the DAC output at every code, then a preamp input sweep at each given code."""
    lines = ["wespa thresholds", f".include {header}"] + [f".include {path}" for path in includes]
    lines += ["Vdd vdd 0 {vdd}", "Iref vdd iref 20u", "xbias iref nbias ncml vdd 0 bias_gen",
              "Vin in 0 0",
              "* Drive the preamp like the CTLE, about its output common mode through 300 ohm",
              f"Binp inp 0 V = {common_mode:.4f} + v(in)/2", f"Binn inn 0 V = {common_mode:.4f} - v(in)/2",
              "Rinp inp inpr 300", "Rinn inn innr 300"]
    lines += static_code("t", code_bits(MID_CODE, 8), supply)
    lines += ["xdac " + " ".join(f"t{bit}" for bit in range(8)) + " thp thn ncml vdd 0 offset_dac",
              "xpreamp inpr innr thp thn outp outn ncml vdd 0 preamp",
              "Coutp outp 0 {1f*cscale}", "Coutn outn 0 {1f*cscale}", ".control"]
    for code in range(256):
        lines += [f"alter vt{bit} = {supply if value else 0}" for bit, value in enumerate(code_bits(code, 8))]
        lines += ["op", "print v(thp)-v(thn)", "destroy all"]
    for code in codes:
        lines += [f"alter vt{bit} = {supply if value else 0}" for bit, value in enumerate(code_bits(code, 8))]
        lines += [f"dc vin {-sweep_mv / 1000} {sweep_mv / 1000} 0.001", f"wrdata sweep{code}.txt v(outp)-v(outn)",
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def dac_transfer(output):
    """Return the DAC's differential output at each of the 256 codes from the run's printout."""
    try:
        values = [float(line.split("=")[1]) for line in output.splitlines()
                  if line.strip().startswith("v(thp)-v(thn) =")]
    except ValueError as error:
        raise measure.MeasurementError("the DAC sweep printed a value that is not a number") from error
    if len(values) != 256:
        raise measure.MeasurementError(f"the DAC sweep printed {len(values)} codes, not 256")
    return np.array(values)


def balance_point(folder, code):
    """Return the preamp input at which its output crosses zero, from one code's sweep."""
    path = folder / f"sweep{code}.txt"
    sweep, waves = measure.read_wrdata(path, ["out"])
    rising = measure.crossings(sweep, waves["out"], rising=True)
    if rising.size != 1:
        raise measure.MeasurementError(f"the preamp output crosses zero {rising.size} times upward at code {code}")
    return float(rising[0])
