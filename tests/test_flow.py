"""Logic flow's readers against excerpts of its reports, its netlists and the kit's Liberty"""

import pathlib
import shutil

import pytest

from flow import run

CASES = pathlib.Path(__file__).parent / "cases" / "flow"
FIXTURES = pathlib.Path(__file__).parent / "fixtures" / "flow"
REPORTS = pathlib.Path("reports") / run.PLATFORM_PATH
LOGS = pathlib.Path("logs") / run.PLATFORM_PATH
RESULTS = pathlib.Path("results") / run.PLATFORM_PATH
PLACES = {
    "6_finish_slow.rpt": REPORTS,
    "6_finish_fast.rpt": REPORTS,
    "6_finish_design.rpt": REPORTS,
    "5_route_drc.rpt": REPORTS,
    "5_2_route.log": LOGS,
    "1_synth.log": LOGS,
    "6_final.sdc": RESULTS,
    "6_final.v": RESULTS,
}
LIBERTY = ("seq_rvt.lib", "seq_lvt.lib", "invbuf_rvt.lib", "invbuf_lvt.lib")
# The run folder takes this netlist excerpt as its final netlist
NETLIST = "6_final_reset_capture.v"
PLAIN = "6_final_plain_capture.v"
EXPECTED = {
    "setup_slack_slow_ps": 13.87,
    "hold_slack_slow_ps": 47.83,
    "setup_slack_fast_ps": 192.57,
    "hold_slack_fast_ps": 18.06,
    "route_violations": 0,
    "derate_pct": 5.0,
    "clock_period_ps": 500.0,
    "cell_count": 6588,
    "flops": 24,
    "capture_cell_mismatches": 24,
    "multicycle_registers": 894,
}


def report(message):
    print(f"[flow test] {message}", flush=True)


def case(name):
    return (CASES / name).read_text()


def liberty():
    return run.read_liberty_cells([FIXTURES / name for name in LIBERTY])


def run_folder(tmp_path):
    """Lay the excerpts out as the flow lays out its reports in a run folder."""
    for name, place in PLACES.items():
        (tmp_path / place).mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / (NETLIST if name == "6_final.v" else name), tmp_path / place / name)
    return tmp_path


def test_corner_slacks():
    slow = run.parse_corner_report(case("6_finish_slow.rpt"), "slow")
    fast = run.parse_corner_report(case("6_finish_fast.rpt"), "fast")
    report(f"slow {slow}, fast {fast}")
    assert slow == {"setup": 13.87, "hold": 47.83}
    assert fast == {"setup": 192.57, "hold": 18.06}


def test_corner_swapped_fails():
    with pytest.raises(run.FlowError, match="corner"):
        run.parse_corner_report(case("6_finish_slow.rpt"), "fast")
    with pytest.raises(run.FlowError, match="corner"):
        run.parse_corner_report(case("6_finish_fast.rpt"), "slow")


def test_negative_slack_keeps_its_sign():
    text = case("6_finish_slow.rpt").replace("worst setup slack 13.87", "worst setup slack -13.87")
    assert run.parse_corner_report(text, "slow")["setup"] == -13.87


def test_slack_in_nanoseconds_is_scaled():
    text = case("6_finish_slow.rpt").replace(" time 1ps", " time 1ns").replace("13.87", "0.01387")
    assert run.parse_corner_report(text, "slow")["setup"] == pytest.approx(13.87)


@pytest.mark.parametrize("line", ["worst setup slack 13.87", "worst hold slack 47.83", " time 1ps"])
def test_corner_report_missing_line_fails(line):
    text = case("6_finish_slow.rpt").replace(line, "")
    with pytest.raises(run.FlowError):
        run.parse_corner_report(text, "slow")


def test_unparsed_slack_fails():
    text = case("6_finish_slow.rpt").replace("worst hold slack 47.83", "worst hold slack INF")
    with pytest.raises(run.FlowError):
        run.parse_corner_report(text, "slow")


def test_clock_period():
    assert run.parse_clock_period(case("6_finish_slow.rpt")) == 500.0
    assert run.parse_clock_period(case("6_finish_fast.rpt")) == 500.0
    with pytest.raises(run.FlowError):
        run.parse_clock_period(case("6_finish_slow.rpt"), clock="clk_1g")


def test_route_violations_clean():
    assert run.parse_route_violations(case("5_route_drc.rpt"), case("5_2_route.log")) == 0


def test_route_violations_counted():
    count = run.parse_route_violations(case("5_route_drc_iteration5.rpt"), case("5_2_route_iteration5.log"))
    report(f"iteration 5 of an earlier run: {count} violations")
    assert count == 5


def test_route_report_against_log_fails():
    with pytest.raises(run.FlowError, match="report holds 5"):
        run.parse_route_violations(case("5_route_drc_iteration5.rpt"), case("5_2_route.log"))
    with pytest.raises(run.FlowError, match="report holds 0"):
        run.parse_route_violations(case("5_route_drc.rpt"), case("5_2_route_iteration5.log"))
    with pytest.raises(run.FlowError, match="no count"):
        run.parse_route_violations(case("5_route_drc.rpt"), "")


def test_derate():
    assert run.parse_derate(case("6_final.sdc")) == 5.0


@pytest.mark.parametrize("early, late, expected", [
    ("0.9500", "1.1000", 5.0),
    ("0.9000", "1.0500", 5.0),
    ("0.9750", "1.0500", 2.5),
    ("0.9500", "1.0250", 2.5),
])
def test_derate_takes_the_smaller_side(early, late, expected):
    text = case("6_final.sdc").replace("-early 0.9500", f"-early {early}").replace("-late 1.0500", f"-late {late}")
    assert run.parse_derate(text) == pytest.approx(expected)


def test_derate_on_nets_alone_is_short_of_cells():
    text = (case("6_final.sdc").replace("-early 0.9500", "-net_delay -early 0.9500")
            .replace("-late 1.0500", "-net_delay -late 1.0500"))
    with pytest.raises(run.FlowError, match="cell_delay"):
        run.parse_derate(text)


def test_derate_missing_side_fails():
    text = case("6_final.sdc").replace("set_timing_derate -late 1.0500", "")
    with pytest.raises(run.FlowError):
        run.parse_derate(text)


def test_derate_of_named_cells_is_left_out():
    text = case("6_final.sdc") + "set_timing_derate -early 0.8000 [get_cells {word[0]$_DFFE_PN0P_}]\n"
    assert run.parse_derate(text) == 5.0


def test_design_report():
    cells, area = run.parse_design_report(case("6_finish_design.rpt"))
    report(f"{cells} cells, core {area:.2f} um2")
    assert cells == 6588
    assert area == pytest.approx(48.924 * 48.600)


def test_liberty_registers_and_buffers():
    registers, buffers = liberty()
    report(f"registers {sorted(registers)}, buffers {sorted(buffers)}")
    assert registers == {
        "DFFASRHQNx1_ASAP7_75t_R": {"D"},
        "DFFHQNx1_ASAP7_75t_R": {"D"},
        "DHLx1_ASAP7_75t_R": {"D"},
        "DFFASRHQNx1_ASAP7_75t_L": {"D"},
        "DFFHQNx1_ASAP7_75t_L": {"D"},
        "DFFHQx4_ASAP7_75t_L": {"D"},
    }
    assert buffers == {"BUFx2_ASAP7_75t_R": "A", "BUFx2_ASAP7_75t_L": "A"}


def test_liberty_missing_fails(tmp_path):
    with pytest.raises(run.FlowError, match="missing Liberty"):
        run.read_liberty_cells([FIXTURES / "seq_rvt.lib", tmp_path / "invbuf_rvt.lib"])


def test_liberty_without_registers_fails():
    with pytest.raises(run.FlowError, match="0 registers"):
        run.read_liberty_cells([FIXTURES / "invbuf_rvt.lib", FIXTURES / "invbuf_lvt.lib"])


def test_plain_capture_has_no_mismatch():
    flops, mismatches = run.read_netlist_figures(case(PLAIN), liberty())
    report(f"{flops} flops, mismatches {mismatches}")
    assert flops == 24
    assert mismatches == []


def test_capture_of_another_cell_is_a_mismatch():
    register = "\\u_deser.captured[5]"
    text = case(PLAIN).replace(f"DFFHQNx1_ASAP7_75t_L {register}", f"DFFHQx4_ASAP7_75t_L {register}")
    _, mismatches = run.read_netlist_figures(text, liberty())
    assert mismatches == ["u_deser.captured[5]$_DFF_P_ on d2g[5] is DFFHQx4_ASAP7_75t_L"]


def test_flops_of_the_reset_capture():
    flops, _ = run.read_netlist_figures(case(NETLIST), liberty())
    assert flops == 24


def test_reset_capture_mismatches():
    _, mismatches = run.read_netlist_figures(case(NETLIST), liberty())
    report(f"{len(mismatches)} mismatches, first {mismatches[0]}")
    assert len(mismatches) == 24
    assert all(mismatch.endswith("is DFFASRHQNx1_ASAP7_75t_R") for mismatch in mismatches)
    assert "u_deser.captured[0]$_DFF_PN0_ on d2g[0] is DFFASRHQNx1_ASAP7_75t_R" in mismatches


def test_netlist_names_read_whole():
    ports, instances = run.parse_netlist(case(NETLIST))
    assert ports["d2g"] == ("input", [f"d2g[{bit}]" for bit in range(24)])
    assert ports["clk_2g"] == ("input", ["clk_2g"])
    cells = {name: (cell, pins) for cell, name, pins in instances}
    assert cells["input1282"] == ("BUFx2_ASAP7_75t_R", {"A": "d2g[0]", "Y": "net1281"})
    assert cells["u_deser.captured[0]$_DFF_PN0_"][1]["D"] == "net1281"


def test_capture_through_an_assign_is_followed():
    text = case(NETLIST).replace(".A(d2g[0]),", ".A(d2g_0_held),").replace(
        "endmodule", " assign d2g_0_held = d2g[0];\nendmodule")
    _, mismatches = run.read_netlist_figures(text, liberty())
    assert "u_deser.captured[0]$_DFF_PN0_ on d2g[0] is DFFASRHQNx1_ASAP7_75t_R" in mismatches


def test_capture_through_logic_is_not_a_capture():
    text = case(NETLIST).replace("BUFx2_ASAP7_75t_R input1282 ", "INVx1_ASAP7_75t_R input1282 ")
    _, mismatches = run.read_netlist_figures(text, liberty())
    assert "d2g[0] reaches no register through buffers alone" in mismatches
    assert len(mismatches) == 24


def test_netlist_without_the_port_fails():
    text = case(NETLIST).replace(" input [23:0] d2g;\n", "")
    with pytest.raises(run.FlowError, match="no input port d2g"):
        run.read_netlist_figures(text, liberty())


def test_netlist_without_registers_fails():
    text = case(NETLIST).replace("DFFASRHQNx1_ASAP7_75t_R", "OA211x2_ASAP7_75t_R")
    with pytest.raises(run.FlowError, match="no register"):
        run.read_netlist_figures(text, liberty())


@pytest.mark.parametrize("cut", [
    lambda text: text[:text.index("    .QN(_01077_),")],
    lambda text: text.replace(".D(net1281),", ".D({net1281, net1282}),"),
    lambda text: text.replace(" input [23:0] d2g;", " input [23 0] d2g;"),
    lambda text: "",
])
def test_garbled_netlist_fails(cut):
    with pytest.raises(run.FlowError):
        run.read_netlist_figures(cut(case(NETLIST)), liberty())


def test_multicycle_register_count():
    assert run.parse_multicycle(case("1_synth.log")) == 894
    with pytest.raises(run.FlowError, match="found 0"):
        run.parse_multicycle(case("1_synth.log").replace("Multicycle of two", "Multicycle"))


def test_figures_from_a_run_folder(tmp_path):
    results = run.figures(run_folder(tmp_path), liberty())
    report(f"figures {results}")
    for name, value in EXPECTED.items():
        assert results[name] == pytest.approx(value), name


@pytest.mark.parametrize("name", sorted(PLACES))
def test_missing_report_fails(tmp_path, name):
    folder = run_folder(tmp_path)
    (folder / PLACES[name] / name).unlink()
    with pytest.raises(run.FlowError, match="missing report"):
        run.figures(folder, liberty())


def test_garbled_report_fails(tmp_path):
    folder = run_folder(tmp_path)
    (folder / REPORTS / "6_finish_fast.rpt").write_text("corner fast\nworst setup slack\n")
    with pytest.raises(run.FlowError):
        run.figures(folder, liberty())


def test_failing_flow_step_fails(tmp_path):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\t@echo 'Running floorplan.tcl, stage 2_1_floorplan'\n\t@exit 3\n")
    folder = tmp_path / "run"
    folder.mkdir()
    with pytest.raises(run.FlowError, match="exit code 2 after stage 2_1_floorplan"):
        run.run_flow(flow_home, folder)


def test_command_prints_no_figure_when_the_flow_fails(tmp_path, monkeypatch, capsys):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text("all:\n\t@exit 1\n")
    monkeypatch.setattr(run, "check_tools", lambda: (flow_home, "python3"))
    monkeypatch.setattr("sys.argv", ["run.py", "--folder", str(tmp_path / "run")])
    assert run.main() == 1
    printed = capsys.readouterr().out
    report(printed.strip())
    assert " = " not in printed
