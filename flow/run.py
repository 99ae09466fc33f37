"""Logic flow: wespa_logic through the kit's OpenROAD flow for asap7"""

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DEFAULT_FOLDER = ROOT / "build" / "runs" / "flow"
STAGES = ("logs", "objects", "reports", "results")
PLATFORM_PATH = pathlib.Path("asap7") / "wespa_logic" / "base"
CORNERS = ("slow", "fast")
CLOCK = "clk_2g"
TOOLS = ("make", "yosys", "openroad", "klayout")
TIME_UNITS_PS = {"fs": 1e-3, "ps": 1.0, "ns": 1e3, "us": 1e6}
IMAGE_PIXELS = 640
ROUTING_COLOURS = {20: 0x4060ff, 30: 0xff4040, 40: 0x40d040, 50: 0xffd000, 60: 0xff40ff, 70: 0x40e0e0}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """A flow step failed, or a report is missing or cannot be read."""


def say(message):
    print(f"[flow] {message}", flush=True)


def read_report(path):
    """Return the text of a report that the flow must have written."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def one_number(pattern, text, what):
    """Return the number of the only line that matches pattern."""
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return float(found[0])


def time_scale_ps(text):
    """Return picoseconds per unit of time from report_units."""
    found = re.findall(r"^\s*time\s+1([a-z]+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1 or found[0] not in TIME_UNITS_PS:
        raise FlowError(f"time unit not found or not known: {found}")
    return TIME_UNITS_PS[found[0]]


def parse_corner_report(text, corner):
    """Return the worst setup and hold slack, in ps, of a final report of one corner."""
    first = text.splitlines()[0].strip() if text.strip() else ""
    if first != f"corner {corner}":
        raise FlowError(f"report of corner '{first}' where {corner} was wanted")
    scale = time_scale_ps(text)
    setup = one_number(rf"^worst setup slack ({NUMBER})\s*$", text, f"setup slack at {corner}")
    hold = one_number(rf"^worst hold slack ({NUMBER})\s*$", text, f"hold slack at {corner}")
    return {"setup": setup * scale, "hold": hold * scale}


def parse_clock_period(text, clock=CLOCK):
    """Return the period of a clock, in ps, from report_clock_properties."""
    scale = time_scale_ps(text)
    period = one_number(rf"^{re.escape(clock)}\s+({NUMBER})\s+{NUMBER}\s+{NUMBER}\s*$", text,
                        f"period of {clock}")
    return period * scale


def parse_route_violations(report, log):
    """Return the violations left by the detailed router, from its report and its log."""
    in_report = len(re.findall(r"^\s*violation type:", report, flags=re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no count of violations")
    if int(counts[-1]) != in_report:
        raise FlowError(f"the router's report holds {in_report} violations, its log {counts[-1]}")
    return in_report


def parse_derate(sdc):
    """Return the smallest early and late derate on cell and net delays, in percent."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {word for word in words[1:] if word.startswith("-")}
        values = [word for word in words[1:] if not word.startswith("-")]
        if len(values) != 1:
            # Derates of named objects bear on those alone
            continue
        if flags & {"-rise", "-fall", "-data", "-clock"}:
            raise FlowError(f"derate on one edge or path type only: {line.strip()}")
        kinds = flags & {"-cell_delay", "-net_delay", "-cell_check"} or {"-cell_delay", "-net_delay"}
        sides = flags & {"-early", "-late"} or {"-early", "-late"}
        for kind in kinds:
            for side in sides:
                factors[(kind, side)] = float(values[0])
    shares = []
    for kind in ("-cell_delay", "-net_delay"):
        if (kind, "-early") not in factors or (kind, "-late") not in factors:
            raise FlowError(f"no early and late derate of {kind[1:]}")
        shares += [1 - factors[(kind, "-early")], factors[(kind, "-late")] - 1]
    # Round off the float's last bits, which could put 5% just under itself
    return round(100 * min(shares), 9)


def parse_design_report(text):
    """Return the logic cell count and the core area in um2."""
    cells = one_number(r"^cells (\d+)\s*$", text, "cell count")
    width = one_number(rf"^core width um ({NUMBER})\s*$", text, "core width")
    height = one_number(rf"^core height um ({NUMBER})\s*$", text, "core height")
    return int(cells), width * height


def figures(folder):
    """Read every figure from the flow's own reports in folder."""
    reports = folder / "reports" / PLATFORM_PATH
    results = {}
    periods = []
    for corner in CORNERS:
        text = read_report(reports / f"6_finish_{corner}.rpt")
        slack = parse_corner_report(text, corner)
        results[f"setup_slack_{corner}_ps"] = slack["setup"]
        results[f"hold_slack_{corner}_ps"] = slack["hold"]
        periods.append(parse_clock_period(text))
    if periods[0] != periods[1]:
        raise FlowError(f"the corners give {CLOCK} periods of {periods}")
    results["route_violations"] = parse_route_violations(
        read_report(reports / "5_route_drc.rpt"),
        read_report(folder / "logs" / PLATFORM_PATH / "5_2_route.log"))
    results["derate_pct"] = parse_derate(read_report(folder / "results" / PLATFORM_PATH / "6_final.sdc"))
    results["clock_period_ps"] = periods[0]
    cells, area = parse_design_report(read_report(reports / "6_finish_design.rpt"))
    results["cell_count"] = cells
    results["core_area_um2"] = area
    return results


def check_tools():
    """Stop unless every tool of the flow is here."""
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (pathlib.Path(flow_home) / "Makefile").is_file():
        missing.append("FLOW_HOME with the OpenROAD flow's Makefile")
    python = os.environ.get("PYTHON_EXE", "")
    if not python or subprocess.run([python, "-c", "import klayout.lay"], capture_output=True).returncode:
        missing.append("PYTHON_EXE with the klayout module")
    if missing:
        raise FlowError("missing: " + ", ".join(missing))
    return pathlib.Path(flow_home), python


def run_flow(flow_home, folder):
    """Run the flow from synthesis to the final report, writing its output to flow.log."""
    for stage in STAGES:
        shutil.rmtree(folder / stage, ignore_errors=True)
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}"]
    say("running " + " ".join(command))
    with open(folder / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                   text=True, errors="replace")
        stage = None
        for line in process.stdout:
            log.write(line)
            # Report each stage as it starts and ends
            started = re.match(r"Running (\S+), stage (\S+)", line)
            if started:
                stage = started.group(2)
                say(f"stage {stage} started")
            ended = re.match(r"(\d_\S+)\s+(\d+)\s+\d+", line)
            if ended:
                say(f"stage {ended.group(1)} took {ended.group(2)} s")
        code = process.wait()
    if code:
        raise FlowError(f"the flow stopped with exit code {code} after stage {stage}, see {folder / 'flow.log'}")


def render(gds, lyp, png):
    """Draw the routing of the block from its GDS into a small PNG with klayout."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds))
    view.load_layer_props(str(lyp))
    # Show the drawn routing layers alone, M2 to M7, each in a colour of its own
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current().dup()
        colour = ROUTING_COLOURS.get(properties.source_layer)
        properties.visible = colour is not None and properties.source_datatype == 0
        if properties.visible:
            properties.fill_color = properties.frame_color = colour
        view.set_layer_properties(layer, properties)
        layer.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), IMAGE_PIXELS, IMAGE_PIXELS)


def save_image(python, flow_home, folder):
    """Render routed.png in the run folder from the final GDS."""
    gds = folder / "results" / PLATFORM_PATH / "6_final.gds"
    if not gds.is_file():
        raise FlowError(f"missing layout {gds}")
    lyp = flow_home / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    png = folder / "routed.png"
    done = subprocess.run([python, __file__, "--render", str(gds), str(lyp), str(png)])
    if done.returncode or not png.is_file():
        raise FlowError("klayout did not write routed.png")
    say(f"wrote {png}, {png.stat().st_size} bytes")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=pathlib.Path, help="run folder (default $SIGNOFF_DIR or build/runs/flow)")
    parser.add_argument("--render", nargs=3, metavar=("GDS", "LYP", "PNG"), help=argparse.SUPPRESS)
    args = parser.parse_args()
    if args.render:
        render(*args.render)
        return 0
    folder = args.folder or pathlib.Path(os.environ.get("SIGNOFF_DIR") or DEFAULT_FOLDER)
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    try:
        flow_home, python = check_tools()
        run_flow(flow_home, folder)
        results = figures(folder)
        save_image(python, flow_home, folder)
    except FlowError as error:
        say(f"failed: {error}")
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    results["wall_s"] = time.monotonic() - start
    results["cpu_s"] = used.ru_utime + used.ru_stime
    for name, value in results.items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
