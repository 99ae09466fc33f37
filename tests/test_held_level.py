"""Tests of the held-level measure in the coupled-latch bench"""

import pytest

from wespa import corners, deck

BENCH = corners.ROOT / "benches" / "demux12_cml.sp"
FIRST = "* Find the worst level that the odd slaves keep while they hold"
AFTER = "* Compare each output bit with the sent one"

# Rising 4 GHz crossings at m x 250 ps + 10 ps, so the odd slave holds from
# m x 250 + 135 ps to 10 ps before the next rising crossing.
SETUP = """\
let step = 1e-12
let unit = 62.5e-12
let firstbit = 4
let lastbit = 25
let lastedge = 6
let missed = 0
let bits = vector(30)*0 + 1
let offsets = vector(4)
let offsets[0] = 0
let offsets[1] = -2
let offsets[2] = -1
let offsets[3] = -3
let rise4 = vector(lastedge + 1)
let m = 1
while m <= lastedge
  let rise4[m] = m*250e-12 + 10e-12
  let m = m + 1
end
let t = vector(1800)*step
"""

SINE_CLOCK = "let clock4 = 0.3*sin(2*pi*(t - 10e-12)/250e-12)"


def report(message):
    print(f"[held level] {message}", flush=True)


def measure_block(bench=BENCH):
    """Return the bench's held-level measure, from its title comment to the next step."""
    text = bench.read_text()
    if FIRST not in text or AFTER not in text:
        raise AssertionError(f"{bench} has lost the held-level measure")
    return FIRST + text.split(FIRST, 1)[1].split(AFTER, 1)[0]


def level(base, pieces):
    """Return an ngspice expression of t: base, with each (start, stop, value) in ps laid over it."""
    terms = [f"{base} + 0*t"] + [f"({value} - {base})*(t gt {start}e-12)*(t lt {stop}e-12)"
                           for start, stop, value in pieces]
    return " + ".join(terms)


def run(tmp_path, odd, even, clock=SINE_CLOCK, zero_bits=()):
    """Run the measure on made-up waveforms and return its figures."""
    corners.prepare_run_folder(tmp_path)
    lines = ["held level test", "Vdummy a 0 0", "Rdummy a 0 1", ".control", "op", SETUP]
    lines += [f"let bits[{bit}] = 0" for bit in zero_bits]
    lines += [clock, f"let heldodd = {odd}", f"let heldeven = {even}", measure_block(),
              'echo "events_missed = $&missed"', ".endc", ".end"]
    (tmp_path / "held.sp").write_text("\n".join(lines) + "\n")
    found = deck.figures(deck.run_ngspice("held.sp", tmp_path))
    report(f"held_level_v = {found.get('held_level_v')}, events_missed = {found.get('events_missed')}")
    return found


def test_flat_hold_reads_its_level(tmp_path):
    found = run(tmp_path, level(0.2, []), level(0.2, []))
    assert found["held_level_v"] == pytest.approx(0.2, abs=1e-9)
    assert found["events_missed"] == 0


def test_dip_inside_the_hold_counts(tmp_path):
    found = run(tmp_path, level(0.2, [(950, 960, 0.05)]), level(0.2, []))
    assert found["held_level_v"] == pytest.approx(0.05, abs=1e-9)


def test_dips_while_reading_and_at_the_next_read_do_not_count(tmp_path):
    odd = level(0.2, [(780, 800, 0.02), (1003, 1008, 0.01)])
    found = run(tmp_path, odd, level(0.2, []))
    assert found["held_level_v"] == pytest.approx(0.2, abs=1e-9)


def test_level_is_signed_by_the_bit(tmp_path):
    # Bit 12 is held by the odd stage from 885 to 1000 ps
    found = run(tmp_path, level(0.2, [(760, 1010, -0.2)]), level(0.2, []), zero_bits=(12,))
    assert found["held_level_v"] == pytest.approx(0.2, abs=1e-9)
    found = run(tmp_path, level(0.2, [(900, 1010, -0.1)]), level(0.2, []))
    assert found["held_level_v"] == pytest.approx(-0.1, abs=1e-9)


def test_even_stage_holds_the_bit_before(tmp_path):
    # The even stage's odd slave holds bit 4m - 1, so bit 15 from 1135 to 1250 ps
    found = run(tmp_path, level(0.2, []), level(0.2, [(1010, 1260, -0.15)]), zero_bits=(15,))
    assert found["held_level_v"] == pytest.approx(0.15, abs=1e-9)
    found = run(tmp_path, level(0.2, []), level(0.2, [(1010, 1260, -0.15)]))
    assert found["held_level_v"] == pytest.approx(-0.15, abs=1e-9)


def test_worst_of_both_stages_in_either_order(tmp_path):
    low, high = [(650, 700, 0.1)], [(1150, 1200, 0.15)]
    first = run(tmp_path, level(0.2, low), level(0.2, high))
    second = run(tmp_path, level(0.2, [(650, 700, 0.15)]), level(0.2, [(1150, 1200, 0.1)]))
    assert first["held_level_v"] == pytest.approx(0.1, abs=1e-9)
    assert second["held_level_v"] == pytest.approx(0.1, abs=1e-9)


def test_clock_without_falling_crossings_fails(tmp_path):
    with pytest.raises(deck.SimulationError):
        run(tmp_path, level(0.2, []), level(0.2, []), clock="let clock4 = 0.3 + 0*t")


def test_bench_without_the_measure_fails(tmp_path):
    garbled = tmp_path / "demux12_cml.sp"
    garbled.write_text(BENCH.read_text().replace(FIRST, "* Read something else"))
    with pytest.raises(AssertionError):
        measure_block(garbled)
