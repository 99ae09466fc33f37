"""Crossing corners, their signoff options and the wires comparison."""

import pytest

from wespa import corners, crossings, deck, wires2x


def test_crossings_take_their_process_from_a_locked_corner():
    table = corners.corners()
    assert table["ss_low_rc"]["process"] == "ss"
    assert table["ff_hot_low"]["process"] == "ff"
    assert table["ss_low_rc"]["params"] == {"rscale": 0.85, "cscale": 0.85, "wirescale": 1.0}
    assert table["ff_high_rc"]["params"]["rscale"] == 1.15
    assert table["ss_cold"]["temp"] == -40 and table["ff_hot_low"]["temp"] == 105
    assert table["ff_hot_low"]["vdd"] == 0.665 and table["ff_high_rc"]["vdd"] == 0.735


def test_header_of_a_crossing_sets_its_scales():
    text = corners.header_text("ss_low_rc")
    assert "7nm_SS.pm" in text
    assert ".temp 105" in text
    assert ".param rscale=0.85" in text and ".param cscale=0.85" in text
    assert ".param vdd=0.665" in text


def test_crossing_commands_name_the_crossing_and_the_bench():
    folder = corners.ROOT / "build" / "runs" / "crossings" / "ctle-ss_cold"
    line = crossings.command("ctle", "ss_cold", folder)
    assert line[1:4] == ["-m", "wespa.deck", "benches/ctle.sp"]
    assert line[line.index("--corner") + 1] == "ss_cold"
    clock = crossings.command("clock", "ff_hot_low", folder)
    assert clock[2] == "wespa.clock_bench" and clock[clock.index("--corner") + 1] == "ff_hot_low"


def test_report_marks_a_bench_that_failed_to_run():
    results = {"ctle": [{"bench": "ctle", "crossing": "ss_cold", "exit": 1, "figures": {},
                         "tail": ["ngspice exited with 1"]}]}
    text = crossings.report(results, ["ss_cold"])
    assert "| saturation_margin_mv | not printed |" in text
    assert "At ss_cold the bench failed to run: ngspice exited with 1" in text


def test_wires_table_gives_the_signed_move():
    figures = {}
    for bench, name, _ in wires2x.MARGINS:
        figures.setdefault((bench, 1.0), {})[name] = 10.0
        figures.setdefault((bench, 2.0), {})[name] = 7.5
    text = wires2x.table(figures, "ss", corners.ROOT / "build" / "runs" / "wires2x")
    assert "| lane smallest eye, mV | 10 | 7.5 | -2.5 |" in text


def test_wires_table_fails_on_a_missing_figure():
    figures = {(bench, scale): {} for bench in ("lane", "clock", "latch") for scale in (1.0, 2.0)}
    with pytest.raises(deck.SimulationError):
        wires2x.table(figures, "ss", corners.ROOT / "build" / "runs" / "wires2x")
