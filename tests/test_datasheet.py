"""Datasheet generator tests on a made-up run"""

import shutil

import numpy as np
import pytest
from scipy import stats

from wespa import datasheet, lane, model, training
from wespa.datasheet import DatasheetError, Need, Section, figure

CASE = datasheet.ROOT / "tests" / "cases" / "datasheet"
CONFIG = CASE / "config.toml"
QINV = stats.norm.isf(model.RATE)


def say(message):
    print(f"[datasheet test] {message}", flush=True)


@pytest.fixture
def run(tmp_path):
    """Return a fresh copy of the made-up run, so that a test may break it."""
    folder = tmp_path / "run"
    shutil.copytree(CASE / "run", folder)
    return datasheet.Run(folder)


def table_row(lines, label):
    found = [line for line in lines if line.startswith(f"| {label} ") or line.startswith(f"| `{label}` ")]
    assert len(found) == 1, f"{label} is in {len(found)} lines"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# Figures in their cells

def test_figure_lands_under_its_own_run(run):
    section = Section("lane", ("tt", "ss"), (
        figure("eye_height_mv", "Smallest eye", "mV"),
        figure(("cmos_setup_ps", "cmos_hold_ps"), "Setup and hold", "ps", 1),
        figure("symbol_errors", "Symbol errors", digits=None),
    ))
    lines = datasheet.figure_table(run, section)
    say("\n".join(lines))
    assert lines[0] == "| Figure | Unit | Source | `lane/tt` | `lane/ss` |"
    assert table_row(lines, "Smallest eye")[3:] == ["83.04", "88.73"]
    assert table_row(lines, "Setup and hold")[3:] == ["100.0, 146.9", "113.9, 135.1"]
    assert table_row(lines, "Symbol errors")[3:] == ["0", "2"]


def test_a_count_that_is_not_whole_fails(run):
    section = Section("lane", ("tt",), (figure("eye_height_mv", "Smallest eye", digits=None),))
    with pytest.raises(DatasheetError, match="eye_height_mv = 83.04 is not a whole number"):
        datasheet.figure_table(run, section)


def test_block_table_names_the_bench_and_leaves_other_conditions_not_run(run):
    blocks = (("Lane", Section("lane", ("ss",), (figure("eye_height_mv", "Smallest eye", "mV"),))),)
    lines = datasheet.block_table(run, blocks)
    assert lines[0].startswith("| Block | Figure | Unit | ss | Run |")
    assert table_row(lines, "Lane") == ["Lane", "Smallest eye", "mV", "88.73", "`spec/lane/`"]


# Missing folders, files and figures

def test_missing_figure_is_named(run):
    lines = datasheet.missing(run, [Need("lane", "ss", ("eye_height_mv", "eye_width_ui"))])
    assert lines == ["spec/lane/ss: eye_width_ui was not printed"]
    with pytest.raises(DatasheetError, match="spec/lane/ss: eye_width_ui was not printed"):
        run.value("lane", "ss", "eye_width_ui")


def test_missing_folder_and_file_are_named(run):
    lines = datasheet.missing(run, [Need("lane", "ff", ("eye_height_mv",)),
                                    Need("lane", "tt", (), ("eye_traces.csv",))])
    assert lines == ["spec/lane/ff: the folder is missing, so the lane bench did not run at ff",
                     "spec/lane/tt/eye_traces.csv: the file is missing"]


def test_missing_command_is_named(run):
    (run.path("lane", "tt") / "command.log.cmd").unlink()
    assert datasheet.missing(run, [Need("lane", "tt", ("eye_height_mv",))]) == [
        "spec/lane/tt: command.log.cmd, the command that made the folder, is missing"]


def test_missing_log_is_named(run):
    (run.path("lane", "tt") / "command.log").unlink()
    assert datasheet.missing(run, [Need("lane", "tt", ("eye_height_mv",))]) == [
        "spec/lane/tt: neither command.log nor run.log is there"]


def test_build_fails_on_the_made_up_run_and_writes_nothing(run, tmp_path):
    doc = tmp_path / "doc"
    with pytest.raises(DatasheetError) as error:
        datasheet.build(run.folder, doc, config=CONFIG, pending=CASE / "pending")
    text = str(error.value)
    say(text)
    assert "spec/flow/tt: the folder is missing" in text
    assert "spec/trim/ss: the folder is missing" in text
    assert "spec/lane/tt: eye_height_mv" not in text and "spec/lane/tt: symbols_checked was not printed" in text
    assert "spec/lane/ff: the folder is missing" in text
    assert "spec/lane/ss/eye_traces.csv" not in text
    assert "spec/lane/tt/eye_traces.csv: the file is missing" in text
    assert not (doc / datasheet.PAGE).exists()


def test_main_exits_non_zero_on_a_missing_run(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "nothing"), "--doc", str(tmp_path / "doc")]) == 1
    assert "datasheet failed: the run folder" in capsys.readouterr().err


def test_figure_printed_twice_with_different_values_fails(run):
    log = run.path("lane", "tt", "command.log")
    log.write_text(log.read_text() + "eye_height_mv = 80.00\n")
    with pytest.raises(DatasheetError, match="printed 2 times"):
        run.value("lane", "tt", "eye_height_mv")


def test_measure_lines_with_more_after_the_number_are_not_figures(run):
    assert "held_v" not in run.figures("lane", "ss")


# Specification rows

def test_rows_keep_their_limit_side_and_verdict(run):
    report = run.report()
    lines = datasheet.spec_table(run, report, datasheet.config_rows(CONFIG))
    say("\n".join(lines))
    eye = table_row(lines, "eye_height")
    assert eye[3] == "at least 40 mV" and eye[4] == "ss 88.73" and eye[6] == "pass"
    prbs = table_row(lines, "prbs")
    assert prbs[3] == "at most 0" and prbs[4] == "tt 0, ss 2" and prbs[6] == "fail, on the pending list"
    stretch = table_row(lines, "energy_stretch")
    assert stretch[3] == "at most 1 pJ/bit" and stretch[6] == "stretch, met on the schematic"


def test_a_row_without_an_item_fails(run):
    report = run.report()
    report["checks"]["spec"]["items"].pop(1)
    with pytest.raises(DatasheetError, match="no item for the row prbs"):
        datasheet.spec_table(run, report, datasheet.config_rows(CONFIG))


def test_a_value_from_a_layout_fails(run):
    path = run.folder / "spec" / "values.csv"
    path.write_text(path.read_text().replace("eye_height,ss,88.73,mV,schematic", "eye_height,ss,88.73,mV,layout"))
    with pytest.raises(DatasheetError, match="layout netlist"):
        datasheet.spec_table(run, run.report(), datasheet.config_rows(CONFIG))


def test_places_name_their_folders_and_crossings():
    cases = {"tt": ("tt", "tt"), "ss temp=-40": ("ss_temp_-40", "ss_cold"),
             "ss cscale=0.85 rscale=0.85": ("ss_cscale_0.85_rscale_0.85", "ss_low_rc"),
             "ff temp=105 vdd=0.665": ("ff_temp_105_vdd_0.665", "ff_hot_low"),
             "ss wirescale=2.0": ("ss_wirescale_2.0", "ss wires x2")}
    for where, (folder, label) in cases.items():
        assert datasheet.folder_of(where) == folder
        assert datasheet.condition_label(folder) == label
    assert datasheet.condition("ss_temp_-40")["params"]["rscale"] == 1.15
    assert datasheet.condition("ff_temp_105_vdd_0.665")["vdd"] == 0.665


def test_pending_rows_show_their_state_and_unlisted_failures(run):
    lines = datasheet.pending_table(run.report(), CASE / "pending")
    say("\n".join(lines))
    assert table_row(lines, "demo:spec:prbs")[1].startswith("fail: 2 (at most 0) at ss")
    assert table_row(lines, "made_up_part")[1] == "not a row or check of the run"
    assert table_row(lines, "demo:faults:lost_fault")[2] == "open in the run, with no pending row"
    assert not any("eye_height" in line for line in lines)


# Plot data

def test_eye_traces_sample_after_each_instant():
    # A ramp of 1 V a nanosecond reads its own time, so a swapped offset or a doubled step shows
    time = np.linspace(0, 1e-9, 1001)
    signal = time * 1e9
    instants = np.array([300e-12, 412.5e-12])
    offsets, traces = lane.eye_traces(time, signal, instants)
    assert offsets.size == 51 and offsets[25] == 0
    assert offsets[26] == pytest.approx(2.5e-12) and offsets[-1] == pytest.approx(lane.UNIT_INTERVAL)
    assert traces[:, 25] == pytest.approx(instants * 1e9)
    assert traces[1, 30] == pytest.approx((412.5e-12 + 12.5e-12) * 1e9)
    assert traces[0, 0] == pytest.approx((300e-12 - 62.5e-12) * 1e9)


def test_eye_traces_read_back_as_written(tmp_path):
    time = np.linspace(0, 1e-9, 1001)
    signal = 0.2 * np.sin(2 * np.pi * 3e9 * time)
    instants = np.array([250e-12, 312.5e-12, 375e-12])
    levels = np.array([3, 0, 2])
    offsets, traces = lane.eye_traces(time, signal, instants)
    path = tmp_path / lane.EYE_TRACES
    lane.write_eye_traces(path, levels, instants, offsets, traces)
    read_levels, read_instants, read_offsets, read_traces = datasheet.read_eye_traces(path)
    assert list(read_levels) == [3, 0, 2]
    assert read_instants == pytest.approx(instants, abs=1e-15)
    assert read_offsets == pytest.approx(offsets, abs=1e-15)
    assert read_traces == pytest.approx(traces, abs=1e-6)


def test_eyes_at_the_instant_of_a_known_file(run):
    levels, instants, offsets, traces = datasheet.read_eye_traces(run.path("lane", "ss", "eye_traces.csv"))
    assert instants[1] == pytest.approx(1062.5e-12)
    assert offsets == pytest.approx([-2.5e-12, 0, 2.5e-12])
    assert datasheet.eyes_at_instant(levels, offsets, traces) == pytest.approx([0.040, 0.060, 0.050])


def test_eye_file_without_the_instant_fails(tmp_path):
    path = tmp_path / "eye_traces.csv"
    path.write_text("level,instant_ps,-2.50,2.50\n0,1000,1,2\n")
    with pytest.raises(DatasheetError, match="no column at the sampling instant"):
        datasheet.read_eye_traces(path)


@pytest.mark.parametrize("noise", [1e-3, 2e-3])
def test_bathtub_crosses_1e12_at_the_gaussian_tail(noise):
    main = 0.3
    thresholds, rates = model.bathtubs(main, 0.0, [], [], noise_rms=noise, points=4001)
    for eye in range(3):
        low, high = datasheet.bathtub_edges(thresholds[eye], rates[eye])
        expected = (model.LEVELS[eye] * main + QINV * noise, model.LEVELS[eye + 1] * main - QINV * noise)
        say(f"eye {eye} at {noise * 1e3:g} mV: edges {low * 1e3:.4f}, {high * 1e3:.4f} mV, "
            f"expected {expected[0] * 1e3:.4f}, {expected[1] * 1e3:.4f} mV")
        assert (low, high) == pytest.approx(expected, abs=5e-6)
    eyes = model.statistical_eyes(main, 0.0, [], [], noise_rms=noise)
    assert np.diff(np.array([datasheet.bathtub_edges(t, r) for t, r in zip(thresholds, rates)]), axis=1)[:, 0] \
        == pytest.approx(eyes, abs=1e-5)


def test_closed_bathtub_has_no_edges():
    thresholds, rates = model.bathtubs(0.01, 0.0, [], [], points=201)
    assert datasheet.bathtub_edges(thresholds[1], rates[1]) is None


def test_training_trace_runs_on_clk_2g_cycles():
    trace = [[0, "reset", 3, 166, 128, 89], [4000, "cm_wait", 3, 166, 128, 89], [5000, "ctle", 1, 166, 130, 89]]
    time, states, codes = datasheet.training_steps(trace)
    assert training.CYCLE == 500e-12
    assert time == pytest.approx([0, 2e-6, 2.5e-6])
    assert states == ["reset", "cm_wait", "ctle"]
    assert list(codes[2]) == [1, 166, 130, 89]


def test_training_trace_with_an_unknown_state_fails():
    with pytest.raises(DatasheetError, match="states the logic lacks: sleep"):
        datasheet.training_steps([[0, "sleep", 0, 0, 0, 0]])


def test_large_routed_picture_is_scaled_under_the_bound(tmp_path):
    from PIL import Image
    source = tmp_path / "routed.png"
    noise = np.random.default_rng(3).integers(0, 256, (400, 400, 3), dtype=np.uint8)
    Image.fromarray(noise).save(source)
    assert source.stat().st_size > datasheet.PLOT_BYTES
    how = datasheet.copy_routed(source, tmp_path / "copy.png")
    assert (tmp_path / "copy.png").stat().st_size <= datasheet.PLOT_BYTES
    assert how.startswith("scaled to")


def test_needs_cover_every_bench_of_the_page():
    found = {(need.bench, need.folder) for need in datasheet.needs()}
    for bench, folder in [("lane", "ss_wirescale_2.0"), ("model", "ss"), ("logic", "tt"), ("flow", "tt"),
                          ("trim", "ff"), ("demux12_cml", "ss_temp_-40")]:
        assert (bench, folder) in found
    files = {(need.bench, need.folder, name) for need in datasheet.needs() for name in need.files}
    assert ("flow", "tt", "routed.png") in files and ("lane", "ss", "eye_traces.csv") in files


def test_every_value_of_the_run_needs_its_bench_folder(run):
    rows = datasheet.config_rows(CONFIG)
    needed = {(need.bench, need.folder): need.names for need in datasheet.value_needs(run, rows)}
    assert needed == {("lane", "ss"): ("eye_height_mv", "symbol_errors"),
                      ("lane", "tt"): ("energy_pj_per_bit", "symbol_errors")}
    shutil.rmtree(run.path("lane", "ss"))
    assert datasheet.missing(run, datasheet.value_needs(run, rows)) == [
        "spec/lane/ss: the folder is missing, so the lane bench did not run at ss"]


def test_seeds_are_named_by_their_runs():
    say("seed lists named by runs of consecutive numbers")
    assert datasheet.seed_words(tuple(range(1, 11)) + (63,)) == "1 to 10 and 63"
    assert datasheet.seed_words((63, 2, 1, 3)) == "1 to 3 and 63"
    assert datasheet.seed_words((1, 3, 5)) == "1, 3 and 5"
    assert datasheet.seed_words((7,)) == "7"
    assert "seeds 1 to 10 and 63" in datasheet.TRIM.figures[0].label
