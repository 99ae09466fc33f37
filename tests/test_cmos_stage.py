"""Tests of the CMOS stage bench's pattern, handoff, bit check and saturation measure"""

import numpy as np
import pytest

from wespa import corners, deck

BENCH = corners.ROOT / "benches" / "cmos_stage.sp"
PATTERN = ("* Write PRBS7 into the sampler's input", "* Keep only the nets that the measures read")
EDGES = ("* Find the crossings of each signal", "* Measure setup and hold at each latch")
BITS = ("* Sample the four outputs at each capture edge", "* Check the 4 GHz stage's bits")
STAGE = ("* Check the 4 GHz stage's bits", "* Measure the sampler stage's clock-to-Q")
SAMPLER = ("* Measure the sampler stage's clock-to-Q", "* Measure the duty-cycle errors")
SATURATION = ("* Check saturation at balance", "* Stop if any measure missed its event")
SIGNALS = ("dataa clocka evenmastera evenslavea oddmastera outevena outodda datab clockb evenmasterb "
           "evenslaveb oddmasterb outevenb outoddb clk2g clock4 inputa clockcml clock8 samplerout").split()
SUPPLY = 0.7
# Rising clk_2g crossings at 450.5 ps + k x 500 ps, falling ones 250 ps later
RISING_PS = [450.5 + 500 * k for k in range(16)]
# Rising 4 GHz trunk crossings at 455.5 ps + m x 250 ps
TRUNK_PS = [455.5 + 250 * m for m in range(31)]


def report(message):
    print(f"[cmos_stage] {message}", flush=True)


def block(markers, bench=BENCH):
    """Return one step of the bench's control block, from its title comment to the next step."""
    first, after = markers
    text = bench.read_text()
    if first not in text or after not in text:
        raise AssertionError(f"{bench} has lost the step '{first}'")
    return first + text.split(first, 1)[1].split(after, 1)[0]


def prbs7(count):
    """Return x^7 + x^6 + 1 from all ones, from a shift register."""
    register = [1] * 7
    bits = []
    for _ in range(count):
        bits.append(register[6])
        register = [register[6] ^ register[5]] + register[:6]
    return np.array(bits)


def wave(initial, changes):
    """Return an ngspice expression of t that starts at initial and takes each (time in ps, level)."""
    terms = [f"{initial} + 0*t"]
    level = initial
    for time, value in changes:
        if value != level:
            terms.append(f"({value - level})*(t gt {time}e-12)")
            level = value
    return " + ".join(terms)


def toggles(edges, initial=0.0):
    """Return a rail-to-rail square wave that toggles at each edge in ps."""
    changes, level = [], initial
    for edge in edges:
        level = SUPPLY - level
        changes.append((edge, level))
    return wave(initial, changes)


def clock_2g():
    return toggles(sorted(RISING_PS + [edge + 250 for edge in RISING_PS]))


def run(folder, body, name="measure"):
    """Run a deck of one dummy resistor and the given control lines, and return its figures."""
    corners.prepare_run_folder(folder)
    lines = [f"{name} test", "Vdatap datasourcep 0 pwl(0 0.7 1n 0.7)", "Vdatan datasourcen 0 pwl(0 0.7 1n 0.7)",
             "Rdatap datasourcep 0 1k", "Rdatan datasourcen 0 1k", ".control", "op"] + body + [".endc", ".end"]
    (folder / f"{name}.sp").write_text("\n".join(lines) + "\n")
    return deck.figures(deck.run_ngspice(f"{name}.sp", folder))


def measure_lines(signals):
    """Return the lines that set the bench's names on made-up waves, then its edge and handoff steps."""
    lines = [block(PATTERN), "let t = vector(8001)*1e-12", "let n = length(t)", f"let supply = {SUPPLY}",
             "let half = supply/2", "let start = 0.4n"]
    lines += [f"let {name} = {signals.get(name, clock_2g())}" for name in SIGNALS]
    return lines + [block(EDGES)]


def test_pattern_is_prbs7_at_sampler_levels(tmp_path):
    body = [block(PATTERN), "tran 1p 9.5n 0 1p", "wrdata pattern.txt v(datasourcep) v(datasourcen)"]
    run(tmp_path, body, "pattern")
    table = np.loadtxt(tmp_path / "pattern.txt")
    time, positive, negative = table[:, 0] * 1e12, table[:, 1], table[:, 3]
    high, low = SUPPLY, 0.55 * SUPPLY
    bits = prbs7(76)
    starts = 101.25 + 125 * np.arange(76)
    report(f"first bits {''.join(map(str, bits[:16]))}, levels {high} and {low} V")
    assert np.interp([0.0, 50.0, 93.0], time, positive) == pytest.approx([high] * 3, abs=1e-6)
    assert np.interp([0.0, 50.0, 93.0], time, negative) == pytest.approx([high] * 3, abs=1e-6)
    assert np.interp(starts + 62.5, time, positive) == pytest.approx(low + (high - low) * bits, abs=1e-6)
    assert np.interp(starts + 62.5, time, negative) == pytest.approx(high - (high - low) * bits, abs=1e-6)
    changes = np.array([j for j in range(1, 76) if bits[j] != bits[j - 1]])
    report(f"{len(changes)} changes after the first bit, first at {starts[changes[0]]} ps")
    assert np.interp(starts[changes], time, positive) == pytest.approx((high + low) / 2, abs=1e-6)
    assert np.interp(starts[changes] - 7.5, time, positive) == pytest.approx(low + (high - low) * bits[changes - 1], abs=1e-6)
    assert np.interp(starts[changes] + 7.5, time, positive) == pytest.approx(low + (high - low) * bits[changes], abs=1e-6)


def test_pattern_repeats_every_127_bits():
    bits = prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64


def test_handoff_takes_the_worst_of_both_paths_and_both_edges(tmp_path):
    # Path a changes 70 ps before each rising and 40 ps before each falling edge, path b 25 ps after each rising edge
    dataa = sorted([edge - 70 for edge in RISING_PS] + [edge + 250 - 40 for edge in RISING_PS])
    datab = [edge + 25 for edge in RISING_PS]
    body = measure_lines({"dataa": toggles(dataa), "datab": toggles(datab)})
    body += ['echo "cmos_setup_ps = $&cmos_setup_ps"', 'echo "cmos_hold_ps = $&cmos_hold_ps"',
             'echo "events_missed = $&missing"']
    found = run(tmp_path, body, "handoff")
    report(f"cmos_setup_ps = {found.get('cmos_setup_ps')}, cmos_hold_ps = {found.get('cmos_hold_ps')}")
    assert found["cmos_setup_ps"] == pytest.approx(40, abs=1e-3)
    assert found["cmos_hold_ps"] == pytest.approx(25, abs=1e-3)
    assert found["events_missed"] == 0


def test_handoff_without_data_edges_is_missed(tmp_path):
    body = measure_lines({"datab": f"{SUPPLY} + 0*t"}) + ['echo "events_missed = $&missing"']
    found = run(tmp_path, body, "silent")
    report(f"events_missed = {found.get('events_missed')}")
    assert found["events_missed"] >= 1


def stream_waves(offset, swap=False, flip=None):
    """Return demux outputs and register outputs that carry PRBS7 from bit offset, four bits a capture."""
    bits = prbs7(offset + 4 * len(RISING_PS) + 4)
    order = ["outevena", "outevenb", "outodda", "outoddb"]
    if swap:
        order = ["outevenb", "outevena", "outoddb", "outodda"]
    registers = {"outevena": "flopevena", "outevenb": "flopevenb", "outodda": "flopodda", "outoddb": "flopoddb"}
    waves = {}
    for position, name in enumerate(order):
        values = [bits[offset + 4 * k + position] * SUPPLY for k in range(len(RISING_PS))]
        waves[name] = wave(0.0, [(edge - 220, value) for edge, value in zip(RISING_PS, values)])
        held = [SUPPLY - value for value in values]
        if flip is not None and name == flip[0]:
            held[flip[1]] = SUPPLY - held[flip[1]]
        waves[registers[name]] = wave(SUPPLY, [(edge + 40, value) for edge, value in zip(RISING_PS, held)])
    return waves


def check_bits(folder, waves):
    body = measure_lines({}) + [f"let {name} = {expression}" for name, expression in waves.items()]
    body += [block(BITS), 'echo "errors = $&errors"', 'echo "bits_checked = $&bits"',
             'echo "first_bit = $&bestoffset"', 'echo "events_missed = $&missing"']
    found = run(folder, body, "bits")
    report(f"errors = {found.get('errors')} of {found.get('bits_checked')}, first bit {found.get('first_bit')}")
    return found


def test_bits_align_in_the_slice_order(tmp_path):
    found = check_bits(tmp_path, stream_waves(37))
    assert found["errors"] == 0
    assert found["bits_checked"] == 56
    assert found["first_bit"] == 41
    assert found["events_missed"] == 0


def test_one_wrong_register_bit_counts_once(tmp_path):
    found = check_bits(tmp_path, stream_waves(37, flip=("outodda", 6)))
    assert found["errors"] == 1


def test_swapped_paths_read_as_errors(tmp_path):
    found = check_bits(tmp_path, stream_waves(37, swap=True))
    assert found["errors"] >= 10


def check_stage(folder, offset, swap=False, flip=None):
    """Run the 4 GHz stage check on outputs that carry PRBS7 from bit offset, two bits a trunk period."""
    bits = prbs7(offset + 2 * len(TRUNK_PS) + 2)
    streams = {"inputa": [], "inputb": []}
    for m, edge in enumerate(TRUNK_PS):
        first, second = bits[offset + 2 * m], bits[offset + 2 * m + 1]
        if swap:
            first, second = second, first
        if flip == m:
            second = 1 - second
        streams["inputa"].append((edge + 30, first * SUPPLY))
        streams["inputb"].append((edge + 30, second * SUPPLY))
    trunk = toggles(sorted(TRUNK_PS + [edge + 125 for edge in TRUNK_PS]))
    body = measure_lines({"clockcml": trunk}) + [f"let {name} = {wave(0.0, changes)}" for name, changes in streams.items()]
    body += ["let step = 1e-12", block(STAGE), 'echo "stage_errors = $&stageerrors"',
             'echo "stage_bits_checked = $&stagebits"', 'echo "events_missed = $&missing"']
    found = run(folder, body, "stage")
    report(f"stage_errors = {found.get('stage_errors')} of {found.get('stage_bits_checked')}")
    return found


def test_stage_bits_read_in_the_middle_of_each_bit(tmp_path):
    found = check_stage(tmp_path, 21)
    assert found["stage_errors"] == 0
    assert found["stage_bits_checked"] == 60
    assert found["events_missed"] == 0


def test_stage_counts_a_wrong_bit_and_swapped_outputs(tmp_path):
    assert check_stage(tmp_path / "flip", 21, flip=9)["stage_errors"] == 1
    assert check_stage(tmp_path / "swap", 21, swap=True)["stage_errors"] >= 10


def test_sampler_clock_to_q_from_the_last_rising_crossing(tmp_path):
    # Rising 8 GHz crossings at 455.5 ps + k x 125 ps, and output changes 20 ps after some of them, one 33 ps after
    rising = [455.5 + 125 * k for k in range(60)]
    delays = {k: 20.0 for k in range(0, 58, 3)}
    delays[30] = 33.0
    changes = [rising[k] + delay for k, delay in sorted(delays.items())]
    trunk = toggles(sorted(rising + [edge + 62.5 for edge in rising]))
    body = measure_lines({"clock8": trunk, "samplerout": toggles(changes)}) + [block(SAMPLER)]
    body += ['echo "sampler_clock_to_q_ps = $&sampler_clock_to_q_ps"',
             'echo "sampler_clock_to_q_worst_ps = $&sampler_clock_to_q_worst_ps"']
    found = run(tmp_path, body, "sampler")
    expected = np.mean(list(delays.values()))
    report(f"sampler_clock_to_q_ps = {found.get('sampler_clock_to_q_ps')}, expected {expected:.4f}")
    assert found["sampler_clock_to_q_ps"] == pytest.approx(expected, abs=1e-3)
    assert found["sampler_clock_to_q_worst_ps"] == pytest.approx(33.0, abs=1e-3)


def test_saturation_margin_against_the_operating_point(tmp_path):
    corners.prepare_run_folder(tmp_path, "tt")
    saves = ["save v(probedata) v(probeclock)"]
    saves += [line for line in BENCH.read_text().splitlines() if line.startswith("save") and "xprobe" in line]
    devices = {"ntail": ("tail", None), "npairp": ("mirror", "tail"), "npairn": ("amplified", "tail"),
               "ndiode": ("vdd", "mirror"), "nmirror": ("vdd", "amplified")}
    prints = []
    for probe in ("xprobedata", "xprobeclock"):
        prints += [f"print v({probe}.{node})" for node in ("tail", "mirror", "amplified")]
        prints += [f"print @n.{probe}.{device}[vdssat]" for device in devices]
    lines = ["saturation test", ".include header.spice", f".include {corners.ROOT / 'circuits' / 'bias_gen.sp'}",
             f".include {corners.ROOT / 'circuits' / 'cml2cmos.sp'}", "Vsupply vdd 0 {vdd}", "Ireference vdd iref 20u",
             "Xbias iref nbias ncml vdd 0 bias_gen", "Vprobedata probedata 0 0.54", "Vprobeclock probeclock 0 0.57",
             "Xprobedata probedata probedata probedataout nbias vdd 0 cml2cmos",
             "Xprobeclock probeclock probeclock probeclockout nbias vdd 0 cml2cmos",
             ".control", "op"] + prints + ["save v(vdd)"] + saves
    lines += ["tran 1p 5p 0 1p", "linearize", "let t = time", "let n = length(t)", "let start = 0", block(SATURATION), 'echo "saturation_margin_mv = $&saturation_margin_mv"',
              ".endc", ".end"]
    (tmp_path / "saturation.sp").write_text("\n".join(lines) + "\n")
    output = deck.run_ngspice("saturation.sp", tmp_path)
    values = {}
    for line in output.splitlines():
        if " = " in line and (line.startswith("v(") or line.startswith("@n.")):
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    margins = []
    for probe in ("xprobedata", "xprobeclock"):
        node = {"vdd": SUPPLY, None: 0.0}
        node.update({key: values[f"v({probe}.{key})"] for key in ("tail", "mirror", "amplified")})
        for device, (drain, source) in devices.items():
            margins.append(abs(node[drain] - node[source]) - abs(values[f"@n.{probe}.{device}[vdssat]"]))
    lines = [line.strip().strip('"') for line in output.splitlines()]
    listed = [line for line in lines if line.startswith("cmos_stage: ") and line[12:13] in "-0123456789"]
    if not listed:
        raise AssertionError("the bench no longer lists the probe margins")
    each = [float(value) for value in listed[-1][12:].split()]
    found = deck.figures(output)["saturation_margin_mv"]
    report(f"saturation_margin_mv = {found:.3f}, from the operating point {1000 * min(margins):.3f}")
    assert each == pytest.approx(margins, abs=1e-5)
    assert found == pytest.approx(1000 * min(margins), abs=0.01)
