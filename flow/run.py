"""Logic flow: wespa_logic through the kit's OpenROAD flow for asap7"""

import argparse
import gzip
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
CAPTURE_PORT = "d2g"
CAPTURE_CELLS = ("DFFHQNx1_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_L")
# Every register and every buffer of the kit, at each threshold flavour
KIT_LIBERTY = ("asap7sc7p5t_SEQ_*_SS_nldm_*.lib", "asap7sc7p5t_INVBUF_*_SS_nldm_*.lib.gz")
VERILOG_TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bBoOdDhH][0-9a-fA-FxXzZ_]+|\d+|[()\[\]{}:;,.=]")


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


def parse_liberty_cells(text):
    """Return the registers and buffers of a Liberty text.

    Registers map to their data inputs, the pins that their ff or latch group reads as data. Buffers map
    to their input pin.
    """
    registers = {}
    buffers = {}

    def close(cell):
        if cell is None:
            return
        if cell["sequential"]:
            registers[cell["name"]] = frozenset(cell["data"])
            return
        inputs = [pin for pin, direction in cell["directions"].items() if direction == "input"]
        outputs = [pin for pin, direction in cell["directions"].items() if direction == "output"]
        if len(inputs) == 1 and len(outputs) == 1:
            if cell["functions"].get(outputs[0], "").strip("() ") == inputs[0]:
                buffers[cell["name"]] = inputs[0]

    cell = None
    pin = None
    for line in text.splitlines():
        opened = re.match(r'\s*cell\s*\(\s*"?([\w$]+)"?\s*\)', line)
        if opened:
            close(cell)
            cell = {"name": opened.group(1), "sequential": False, "data": set(), "directions": {}, "functions": {}}
            pin = None
            continue
        if cell is None:
            continue
        named = re.match(r'\s*pin\s*\(\s*"?(\w+)"?\s*\)', line)
        if named:
            pin = named.group(1)
            continue
        if re.match(r"\s*(ff|latch|ff_bank|latch_bank|statetable)\s*\(", line):
            cell["sequential"] = True
            pin = None
            continue
        attribute = re.match(r'\s*(direction|function|next_state|data_in)\s*:\s*"?([^";]*)"?\s*;', line)
        if not attribute:
            continue
        key, value = attribute.groups()
        if key in ("next_state", "data_in"):
            cell["data"].update(re.findall(r"[A-Za-z_]\w*", value))
        elif pin is not None:
            cell["directions" if key == "direction" else "functions"][pin] = value.strip()
    close(cell)
    return registers, buffers


def read_liberty_cells(paths):
    """Return the registers and buffers of the Liberty files at paths, which must name some of each."""
    registers = {}
    buffers = {}
    for path in paths:
        path = pathlib.Path(path)
        if not path.is_file():
            raise FlowError(f"missing Liberty {path}")
        opener = gzip.open if path.suffix == ".gz" else open
        with opener(path, "rt", errors="replace") as handle:
            found = parse_liberty_cells(handle.read())
        registers.update(found[0])
        buffers.update(found[1])
    if not registers or not buffers:
        raise FlowError(f"the Liberty files name {len(registers)} registers and {len(buffers)} buffers")
    return registers, buffers


def kit_liberty(flow_home):
    """Return the kit's Liberty files that hold its registers and buffers."""
    folder = pathlib.Path(flow_home) / "platforms" / "asap7" / "lib" / "NLDM"
    paths = []
    for pattern in KIT_LIBERTY:
        found = sorted(folder.glob(pattern))
        if not found:
            raise FlowError(f"no Liberty {pattern} in {folder}")
        paths += found
    return paths


def verilog_net(tokens, index, statement):
    """Return the net name at tokens[index] and the index after it, a bit select joined to its name."""
    if index >= len(tokens):
        raise FlowError(f"netlist statement ends early: {statement}")
    token = tokens[index]
    if token.startswith("\\"):
        return token[1:], index + 1
    if not re.match(r"[A-Za-z_]|\d+'", token):
        raise FlowError(f"netlist net not read at '{token}': {statement}")
    if index + 3 < len(tokens) and tokens[index + 1] == "[" and tokens[index + 3] == "]":
        return f"{token}[{tokens[index + 2]}]", index + 4
    return token, index + 1


def parse_netlist(text):
    """Return the ports and instances of a flat structural Verilog netlist.

    Ports map a name to its direction and bits, and each instance is its cell, its name and a mapping
    of pin to net. An assign joins two nets as a buffer would, its right side driving its left.
    """
    text = re.sub(r"/\*.*?\*/|\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = VERILOG_TOKEN.findall(text)
    if "module" not in tokens or "endmodule" not in tokens:
        raise FlowError("the netlist holds no whole module")
    ports = {}
    instances = []
    statement = []
    for token in tokens[tokens.index("module"):]:
        if token == "endmodule":
            break
        if token != ";":
            statement.append(token)
            continue
        words, statement = statement, []
        line = " ".join(words)
        if not words or words[0] in ("module", "wire", "supply0", "supply1"):
            continue
        if words[0] in ("input", "output", "inout"):
            names = words[1:]
            if names[:1] == ["["]:
                if len(names) < 5 or names[2] != ":" or names[4] != "]":
                    raise FlowError(f"netlist port width not read: {line}")
                high, low = int(names[1]), int(names[3])
                names = names[5:]
                bits = [f"[{bit}]" for bit in range(min(high, low), max(high, low) + 1)]
            else:
                bits = [""]
            for name in (name for name in names if name != ","):
                ports[name.lstrip("\\")] = (words[0], [name.lstrip("\\") + bit for bit in bits])
            continue
        if words[0] == "assign":
            left, index = verilog_net(words, 1, line)
            if index >= len(words) or words[index] != "=":
                raise FlowError(f"netlist assign not read: {line}")
            right, index = verilog_net(words, index + 1, line)
            if index != len(words):
                raise FlowError(f"netlist assign not read: {line}")
            instances.append(("assign", f"assign {left}", {"A": right, "Y": left}))
            continue
        if len(words) < 4 or words[2] != "(" or words[-1] != ")":
            raise FlowError(f"netlist statement not read: {line}")
        cell, name = words[0], words[1].lstrip("\\")
        pins = {}
        index = 3
        while index < len(words) - 1:
            if words[index] == ",":
                index += 1
                continue
            if words[index] != "." or index + 3 >= len(words) or words[index + 2] != "(":
                raise FlowError(f"netlist pin not read in {name}: {line}")
            pin = words[index + 1]
            if words[index + 3] == ")":
                index += 4
                continue
            net, index = verilog_net(words, index + 3, line)
            if index >= len(words) or words[index] != ")":
                raise FlowError(f"netlist pin {pin} of {name} is not one net: {line}")
            pins[pin] = net
            index += 1
        instances.append((cell, name, pins))
    else:
        raise FlowError("the netlist's module has no end")
    if statement:
        raise FlowError("the netlist ends inside a statement")
    return ports, instances


def count_flops(instances, registers):
    """Return the number of sequential cells among the instances."""
    flops = sum(1 for cell, _, _ in instances if cell in registers)
    if not flops:
        raise FlowError("the netlist holds no register of the kit")
    return flops


def capture_mismatches(ports, instances, registers, buffers, port=CAPTURE_PORT, cells=CAPTURE_CELLS):
    """Return the capture registers of port that are not of the measured cell, with the reasons.

    A capture register has its data input on a bit of port, directly or through buffers. A bit that
    reaches no register that way counts as a mismatch too, since its capture is not the measured cell.
    """
    if port not in ports or ports[port][0] != "input":
        raise FlowError(f"the netlist has no input port {port}")
    loads = {}
    for cell, name, pins in instances:
        for pin, net in pins.items():
            loads.setdefault(net, []).append((cell, name, pin, pins))
    mismatches = []
    for bit in ports[port][1]:
        captured = []
        nets = [bit]
        seen = set(nets)
        while nets:
            net = nets.pop()
            for cell, name, pin, pins in loads.get(net, []):
                if cell == "assign" and pin == "A":
                    after = pins["Y"]
                elif cell in buffers and pin == buffers[cell]:
                    outputs = [other for other in pins if other != pin]
                    if len(outputs) != 1:
                        raise FlowError(f"buffer {name} has pins {sorted(pins)}")
                    after = pins[outputs[0]]
                else:
                    if cell in registers and pin in registers[cell]:
                        captured.append((cell, name))
                    continue
                if after not in seen:
                    seen.add(after)
                    nets.append(after)
        if not captured:
            mismatches.append(f"{bit} reaches no register through buffers alone")
        mismatches += [f"{name} on {bit} is {cell}" for cell, name in captured if cell not in cells]
    return mismatches


def read_netlist_figures(netlist, liberty):
    """Return the flop count and the capture registers that are not the measured cell."""
    registers, buffers = liberty
    ports, instances = parse_netlist(netlist)
    flops = count_flops(instances, registers)
    mismatches = capture_mismatches(ports, instances, registers, buffers)
    return flops, mismatches


def parse_multicycle(log):
    """Return how many registers the multicycle of two covers, from the flow's log of the SDC's first read."""
    found = re.findall(r"^Multicycle of two on the paths among (\d+) registers of ", log, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"the multicycle's register count: expected one line, found {len(found)}")
    return int(found[0])


def figures(folder, liberty):
    """Read every figure from the flow's own reports and netlist in folder.

    liberty is the registers and buffers of the kit, from read_liberty_cells.
    """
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
    flops, mismatches = read_netlist_figures(
        read_report(folder / "results" / PLATFORM_PATH / "6_final.v"), liberty)
    for mismatch in mismatches:
        say(f"capture register mismatch: {mismatch}")
    results["flops"] = flops
    results["capture_cell_mismatches"] = len(mismatches)
    log = read_report(folder / "logs" / PLATFORM_PATH / "1_synth.log")
    results["multicycle_registers"] = parse_multicycle(log)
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
        timed = set()
        for line in process.stdout:
            log.write(line)
            # Report each stage as it starts and ends
            started = re.match(r"Running (\S+), stage (\S+)", line)
            if started:
                stage = started.group(2)
                say(f"stage {stage} started")
            # Skip the stages that the flow's closing table of times repeats
            ended = re.match(r"(\d_\S+)\s+(\d+)\s+\d+", line)
            if ended and ended.group(1) not in timed:
                timed.add(ended.group(1))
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
        liberty = read_liberty_cells(kit_liberty(flow_home))
        run_flow(flow_home, folder)
        results = figures(folder, liberty)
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
