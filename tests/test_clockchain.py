"""Known answers for the clock path bench's measurements"""

import re

import numpy as np
import pytest

from wespa import corners, deck

BENCH = corners.ROOT / "benches" / "clockchain.sp"
CIRCUITS = corners.ROOT / "circuits"
SUPPLY = 0.7
PS = 1e-12

# Devices that the bench leaves out of the saturation check, by subcircuit
EXEMPT = {
    "ckbuf_cml": {"nloadp", "nloadn"},
    "div2_cml": {"nloadap", "nloadan", "nloadbp", "nloadbn",
                 "nclockreada", "nclockholda", "nclockreadb", "nclockholdb"},
    "cml_buf": {"nloadp", "nloadn"},
    "clock_load_bias": {"nload", "npair"},
}


def report(message):
    print(f"[clockchain] {message}", flush=True)


def ramps(start, moves):
    """Return PWL points that hold start and ramp linearly at each (time, duration, level) move."""
    points = [(0.0, start)]
    level = start
    for time, duration, target in sorted(moves):
        points += [(time, level), (time + duration, target)]
        level = target
    return points


def pwl(name, node, points):
    """Return a voltage source line that plays the points."""
    pairs = " ".join(f"{time:.6e} {value:.6f}" for time, value in points)
    return f"{name} {node} 0 pwl({pairs})"


def toggles(crossings, start_high, high, low, rise, fall, offset_rise=None, offset_fall=None):
    """Return the moves of one side that crosses its midpoint at the given instants.

    Each rise lasts rise and each fall lasts fall. A move starts offset before its
    crossing, half its duration unless given, so that a pair of sides built with
    mirrored durations crosses each other at the instants.
    """
    moves = []
    up = not start_high
    for instant in crossings:
        duration = rise if up else fall
        offset = (offset_rise if up else offset_fall)
        offset = duration / 2 if offset is None else offset
        moves.append((instant - offset, duration, high if up else low))
        up = not up
    return moves


def test_ramps_known_answer():
    points = ramps(0.35, [(100 * PS, 10 * PS, 0.7), (162.5 * PS, 20 * PS, 0.35)])
    time, value = np.array(points).T
    assert np.interp(105 * PS, time, value) == pytest.approx(0.525)
    assert np.interp(172.5 * PS, time, value) == pytest.approx(0.525)
    assert np.interp(110 * PS, time, value) == pytest.approx(0.7)
    assert np.interp(50 * PS, time, value) == pytest.approx(0.35)
    assert np.interp(182.5 * PS, time, value) == pytest.approx(0.35)


def test_toggles_cross_at_the_instants():
    high, low = 0.7, 0.385
    instants = [155 * PS, 280 * PS]
    # Mirrored edges of 15 ps and 25 ps cross 9.375 ps into the move
    plus = ramps(low, toggles(instants, False, high, low, 15 * PS, 25 * PS, 9.375 * PS, 9.375 * PS))
    minus = ramps(high, toggles(instants, True, high, low, 15 * PS, 25 * PS, 9.375 * PS, 9.375 * PS))
    grid = np.linspace(0, 400 * PS, 400001)
    difference = np.interp(grid, *np.array(plus).T) - np.interp(grid, *np.array(minus).T)
    signs = np.sign(difference)
    found = grid[1:][signs[1:] != signs[:-1]]
    assert found == pytest.approx(instants, abs=0.01 * PS)


def measure_section():
    """Return the bench's .control lines up to the supply current, which hold every waveform measurement."""
    text = BENCH.read_text()
    return text[text.index(".control"):text.index("* Measure the supply current")]


def known_waveforms():
    """Return source lines for every node the measurements read, and the answers they must give."""
    lines = [f"Vsupply vdd 0 {SUPPLY}"]
    period = 125 * PS
    count = 25
    # 8 GHz trunk: 10 ps rises and 20 ps falls on ckp, mirrored on ckn
    swing8 = 0.35
    rising = [100 * PS + n * period for n in range(count)]
    falling = [162.5 * PS + n * period for n in range(count)]
    plus = [(t, 10 * PS, SUPPLY) for t in rising] + [(t, 20 * PS, SUPPLY - swing8) for t in falling]
    minus = [(t, 10 * PS, SUPPLY - swing8) for t in rising] + [(t, 20 * PS, SUPPLY) for t in falling]
    lines += [pwl("Vck8p", "ck8p", ramps(SUPPLY - swing8, plus)), pwl("Vck8n", "ck8n", ramps(SUPPLY, minus))]
    # Chain output: crossings 40 ps after the trunk's rising crossings, falls 3 ps later still
    swing_chain = 0.385
    chain = sorted([145 * PS + m * 2 * period for m in range(12)] + [273 * PS + m * 2 * period for m in range(12)])
    high, low = SUPPLY, SUPPLY - swing_chain
    internal = [pwl("Vt3p", "t3p", ramps(low, toggles(chain, False, high, low, 10 * PS, 10 * PS))),
                pwl("Vt3n", "t3n", ramps(high, toggles(chain, True, high, low, 10 * PS, 10 * PS)))]
    # 4 GHz trunk: crossings 50 ps after each trunk crossing, 15 ps rises and 25 ps falls
    swing4 = 0.315
    clock4 = [155 * PS + n * period for n in range(count)]
    high, low = SUPPLY, SUPPLY - swing4
    lines += [pwl("Vck4p", "ck4p", ramps(low, toggles(clock4, False, high, low, 15 * PS, 25 * PS, 9.375 * PS, 9.375 * PS))),
              pwl("Vck4n", "ck4n", ramps(high, toggles(clock4, True, high, low, 15 * PS, 25 * PS, 9.375 * PS, 9.375 * PS)))]
    # Divider: I leaves balance at 300 ps, then crosses at 125 ps + n x 125 ps, and Q 60 ps before I
    swing_i = 0.35
    high, low, middle = SUPPLY, SUPPLY - swing_i, SUPPLY - swing_i / 2
    start = [(300 * PS, 20 * PS, high)]
    i_crossings = [125 * PS + n * period for n in range(4, count)]
    internal += [pwl("Vip", "ip", ramps(middle, start + toggles(i_crossings, True, high, low, 20 * PS, 20 * PS))),
                 pwl("Vin", "in", ramps(middle, [(300 * PS, 20 * PS, low)]
                                        + toggles(i_crossings, False, high, low, 20 * PS, 20 * PS)))]
    q_crossings = [65 * PS + n * period for n in range(4, count)]
    internal += [pwl("Vqp", "qp", ramps(low, toggles(q_crossings, False, high, low, 20 * PS, 20 * PS))),
                 pwl("Vqn", "qn", ramps(high, toggles(q_crossings, True, high, low, 20 * PS, 20 * PS)))]
    lines += [".subckt stand vss"] + [line.replace(" 0 pwl", " vss pwl") for line in internal] + [".ends stand",
                                                                                                "xclock 0 stand"]
    answers = {"rscale": 0.85, "cscale": 1.15, "divider_start_ps": 300 + 20 * 0.15 / 0.35,
               "chain_delay_ps": (40 + 43) / 2, "clock4_delay_ps": 50, "duty_error_ps": 3, "q_to_i_ps": 60,
               "trunk_swing_ratio": swing8 / SUPPLY, "trunk_edge_ps": 12,
               "chain_swing_ratio": swing_chain / SUPPLY, "chain_edge_ps": 6,
               "clock4_swing_ratio": swing4 / SUPPLY, "clock4_edge_ps": 15,
               "clock_swing_ratio": swing4 / SUPPLY, "clock_edge_ps": 15, "i_swing_ratio": swing_i / SUPPLY}
    return lines, answers


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clockchain")
    corners.prepare_run_folder(folder)
    lines, answers = known_waveforms()
    params = [line for line in BENCH.read_text().splitlines() if line.startswith(".csparam")]
    text = "\n".join(["clockchain measurements on known waveforms", ".param rscale=0.85 cscale=1.15"]
                     + params + lines + [measure_section(), ".endc", ".end"]) + "\n"
    (folder / "known.sp").write_text(text)
    report(f"running the bench's measurements on known waveforms in {folder}")
    found = deck.figures(deck.run_ngspice("known.sp", folder))
    report(f"measured {len(found)} figures")
    return found, answers


@pytest.mark.parametrize("name", ["rscale", "cscale", "divider_start_ps", "chain_delay_ps", "clock4_delay_ps",
                                  "duty_error_ps", "q_to_i_ps", "trunk_swing_ratio", "trunk_edge_ps",
                                  "chain_swing_ratio", "chain_edge_ps", "clock4_swing_ratio", "clock4_edge_ps",
                                  "clock_swing_ratio", "clock_edge_ps", "i_swing_ratio"])
def test_measurement_known_answer(measured, name):
    found, answers = measured
    assert name in found, f"the bench printed no {name}"
    tolerance = 0.05 if name.endswith("_ps") else 1e-3
    assert found[name] == pytest.approx(answers[name], abs=tolerance)


def subcircuits():
    """Return every subcircuit of the circuits folder as name -> (ports, device lines)."""
    found = {}
    for path in sorted(CIRCUITS.glob("*.sp")):
        current = None
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current and words[0][0].lower() in "nx":
                found[current][1].append([w.lower() for w in line.split("$")[0].split()])
    return found


def bench_instance():
    """Return the clock path instance of the bench as (name, connections, subcircuit)."""
    for line in BENCH.read_text().splitlines():
        words = line.lower().split()
        if words and words[-1] == "clockpath":
            return words[0], words[1:-1], "clockpath"
    raise AssertionError("the bench has no clockpath instance")


def resolve(path):
    """Return the device line, model and bench-level drain and source nodes of a device path such as xclock.xckbuf.ntail."""
    cells = subcircuits()
    name, connections, cell = bench_instance()
    parts = path.lower().split(".")
    assert parts[0] == name
    mapping = dict(zip(cells[cell][0], connections))
    prefix = name
    for instance in parts[1:-1]:
        line = next(words for words in cells[cell][1] if words[0] == instance)
        child = line[-1] if "=" not in line[-1] else next(w for w in reversed(line) if "=" not in w)
        nodes = [w for w in line[1:] if "=" not in w][:-1]
        mapping = {port: mapping.get(node, f"{prefix}.{node}") for port, node in zip(cells[child][0], nodes)}
        prefix = f"{prefix}.{instance}"
        cell = child
    device = next(words for words in cells[cell][1] if words[0] == parts[-1])
    drain, gate, source = (mapping.get(node, f"{prefix}.{node}") for node in device[1:4])
    return cell, device[5], drain, source


def margin_lines():
    """Return (drain, source, device path) of every margin expression in the bench."""
    pattern = re.compile(r"=\s*(?:v\(([^)]+)\))?(?:-v\(([^)]+)\))?-@n\.([a-z0-9_.]+)\[vdssat\]")
    found = []
    for line in BENCH.read_text().lower().splitlines():
        match = pattern.search(line)
        if line.strip().startswith("let") and match:
            found.append(match.groups())
    return found


def test_margins_take_drain_less_source():
    lines = margin_lines()
    report(f"checking {len(lines)} saturation margin expressions against the netlists")
    assert len(lines) > 40
    for first, second, path in lines:
        cell, model, drain, source = resolve(path)
        minuend, subtrahend = first, second or "0"
        if model.startswith("pmos"):
            assert (minuend, subtrahend) == (source, drain), f"{path} must be v(source)-v(drain)"
        else:
            assert (minuend, subtrahend) == (drain, source), f"{path} must be v(drain)-v(source)"


def test_margins_cover_every_saturated_device():
    cells = subcircuits()
    checked = {path for _, _, path in margin_lines()}
    name, _, _ = bench_instance()
    missing = []
    for line in cells["clockpath"][1]:
        instance, child = line[0], next(w for w in reversed(line) if "=" not in w)
        if child not in EXEMPT:
            continue
        for device in cells[child][1]:
            path = f"{name}.{instance}.{device[0]}"
            if device[0] not in EXEMPT[child] and path not in checked:
                missing.append(path)
    report(f"{len(checked)} devices checked, {len(missing)} missing")
    assert not missing, f"no saturation margin for {', '.join(missing)}"
