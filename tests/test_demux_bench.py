"""Tests of the replica timing, trunk and saturation measures in the coupled-latch bench"""

import re

import pytest

from wespa import corners, deck

BENCH = corners.ROOT / "benches" / "demux12_cml.sp"
REPLICA_FIRST = "* Time the replica on every edge and number the rising 4 GHz crossings"
REPLICA_AFTER = "* Time the 4 GHz stages from each rising 4 GHz crossing"
TRUNK_FIRST = "* Measure the swing and the 20% to 80% edges of both clock trunks"
TRUNK_AFTER = "* Find the worst level that the odd slaves keep while they hold"
MARGIN_FIRST = "* Check the saturation margins at balance"
MARGIN_AFTER = 'echo "demux12_cml bench: done"'


def report(message):
    print(f"[demux bench] {message}", flush=True)


def block(first, after, bench=BENCH):
    """Return the part of the bench from one step comment up to the next one named."""
    text = bench.read_text()
    if first not in text or after not in text:
        raise AssertionError(f"{bench} has lost the step '{first}'")
    return first + text.split(first, 1)[1].split(after, 1)[0]


def run_control(tmp_path, lines, netlist=("Vdummy a 0 0", "Rdummy a 0 1"), corner=None):
    """Run control lines after an operating point of a small netlist and return the figures."""
    header = corners.prepare_run_folder(tmp_path, corner)
    text = ["demux bench test"] + ([f".include {header}"] if header else []) + list(netlist)
    text += [".control", "op"] + list(lines) + [".endc", ".end"]
    (tmp_path / "measure.sp").write_text("\n".join(text) + "\n")
    return deck.figures(deck.run_ngspice("measure.sp", tmp_path))


# Replica timing

REPLICA_SETUP = """\
let step = 1e-12
let unit = 62.5e-12
let start = 0.75e-9
let preampdelay = 10e-12
let tcq_8g_ps = 15
let missed = 0
let t = vector(11200)*step
let last = length(t) - 2
"""


def replica_run(tmp_path, delay_ps, state, clock=None):
    """Run the replica step on sinusoids: the chain crosses every 125 ps, the trunk delay_ps later."""
    # The trunk rises 1.8 bit times after the sampler's bit 4m, or 2 bit times later in the other state
    rise = 0.75e-9 + 10e-12 + (1.8 + 2*state)*62.5e-12
    chain = rise - delay_ps*1e-12
    lines = [REPLICA_SETUP, f"let replicain = sin(2*pi*(t - {chain})/250e-12)",
             clock or f"let clock4 = sin(2*pi*(t - {rise})/250e-12)",
             block(REPLICA_FIRST, REPLICA_AFTER),
             "let rise5 = 1e12*rise4[5]", 'echo "rise5_ps = $&rise5"',
             'echo "events_missed = $&missed"']
    found = run_control(tmp_path, lines)
    report(f"delay {delay_ps} ps, state {state}: {found}")
    return found, (rise + 4*5*62.5e-12)*1e12


@pytest.mark.parametrize("delay_ps", [12.0, 24.0])
def test_replica_delay_and_first_state(tmp_path, delay_ps):
    found, rise5 = replica_run(tmp_path, delay_ps, 0)
    assert found["cq_replica_ps"] == pytest.approx(delay_ps, abs=0.01)
    assert found["replica_tracking_ps"] == pytest.approx(delay_ps - 15, abs=0.01)
    assert found["divider_state"] == 0
    assert found["rise5_ps"] == pytest.approx(rise5, abs=0.01)
    assert found["events_missed"] == 0


def test_replica_other_divider_state(tmp_path):
    found, rise5 = replica_run(tmp_path, 12.0, 1)
    assert found["divider_state"] == 2
    assert found["rise5_ps"] == pytest.approx(rise5, abs=0.01)


def test_replica_clock_that_jumps_phase_fails(tmp_path):
    # The trunk slips by half a 4 GHz period after 5 ns
    rise = 0.75e-9 + 10e-12 + 1.8*62.5e-12
    clock = f"let clock4 = sin(2*pi*(t - {rise})/250e-12 + pi*(t gt 5e-9))"
    with pytest.raises(deck.SimulationError):
        replica_run(tmp_path, 12.0, 0, clock=clock)


def test_replica_flat_clock_fails(tmp_path):
    with pytest.raises(deck.SimulationError):
        replica_run(tmp_path, 12.0, 0, clock="let clock4 = 0.3 + 0*t")


# Trunk swing, edge and clock charge

TRUNK_SETUP = """\
let step = 1e-12
let unit = 62.5e-12
let start = 0
let supplyvoltage = 0.7
let t = vector(3000)*step
let last = length(t) - 2
"""


def trapezoid(name, period, rise_ps, fall_ps, low, high, delay):
    """Return let lines for one side of a clock with linear rising and falling edges of given lengths."""
    phase = f"(t - {delay} - {period}*floor((t - {delay})/{period}))"
    return [f"let phase = {phase}",
            f"let up = phase/{rise_ps}e-12",
            "let up = up*(up lt 1) + (up ge 1)",
            f"let down = (phase - {period/2})/{fall_ps}e-12",
            "let down = down*(down gt 0)*(down lt 1) + (down ge 1)",
            f"let {name} = {low} + ({high} - {low})*(up - down)"]


def trunk_run(tmp_path, swing4=(0.35, 0.35), rise4=10.0, fall4=10.0, charge8=4e-15, charge4=7e-15):
    """Run the trunk step on trapezoid clocks and charges that step at each edge, and return its figures."""
    lines = [TRUNK_SETUP]
    lines += trapezoid("clock4p", 250e-12, rise4, fall4, 0.7 - swing4[0], 0.7, 1e-9)
    lines += trapezoid("clock4n", 250e-12, rise4, fall4, 0.7, 0.7 - swing4[1], 1e-9)
    lines += trapezoid("clock8p", 125e-12, 8.0, 8.0, 0.38, 0.7, 1e-9)
    lines += trapezoid("clock8n", 125e-12, 8.0, 8.0, 0.7, 0.38, 1e-9)
    lines += ["let clock4 = clock4p - clock4n", "let clock8 = clock8p - clock8n",
              "let chaincm = 0.5 + 0*t",
              # The p pin draws its charge on each rising edge and returns it on each falling one
              f"let samplerclockcharge = {charge8}*(clock8p - 0.38)/0.32",
              f"let stageclockcharge = {charge4}*(clock4p - {0.7 - swing4[0]})/{swing4[0]}",
              block(TRUNK_FIRST, TRUNK_AFTER),
              'echo "clock4_level_high = $&clock4high"', 'echo "clock4_level_low = $&clock4low"',
              'echo "chain_level = $&chainlevel"']
    found = run_control(tmp_path, lines)
    report(f"trunk: {found}")
    return found


def test_trunk_swing_edge_and_charge(tmp_path):
    found = trunk_run(tmp_path)
    assert found["clock4_swing_v"] == pytest.approx(0.35, abs=1e-6)
    assert found["clock4_swing_vdd"] == pytest.approx(0.5, abs=1e-6)
    # A linear edge crosses from 20% to 80% of the swing in 0.6 of its length
    assert found["clock4_edge_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["clock8_swing_v"] == pytest.approx(0.32, abs=1e-6)
    assert found["clock8_edge_ps"] == pytest.approx(4.8, abs=0.05)
    assert found["sampler_clock_ff"] == pytest.approx(4e-15/0.32*1e15, rel=1e-3)
    assert found["stage_clock_ff"] == pytest.approx(0.5*7e-15/0.35*1e15, rel=1e-3)
    assert found["clock4_level_high"] == pytest.approx(0.7, abs=1e-6)
    assert found["clock4_level_low"] == pytest.approx(0.35, abs=1e-6)
    assert found["chain_level"] == pytest.approx(0.5, abs=1e-6)


def test_trunk_takes_the_smaller_side(tmp_path):
    first = trunk_run(tmp_path, swing4=(0.30, 0.36))
    second = trunk_run(tmp_path, swing4=(0.36, 0.30))
    assert first["clock4_swing_v"] == pytest.approx(0.30, abs=1e-6)
    assert second["clock4_swing_v"] == pytest.approx(0.30, abs=1e-6)


@pytest.mark.parametrize("rise, fall", [(20.0, 10.0), (10.0, 20.0)])
def test_trunk_keeps_the_slower_edge(tmp_path, rise, fall):
    found = trunk_run(tmp_path, rise4=rise, fall4=fall)
    assert found["clock4_edge_ps"] == pytest.approx(12.0, abs=0.05)


def test_trunk_edge_that_never_settles_fails(tmp_path):
    with pytest.raises(deck.SimulationError):
        trunk_run(tmp_path, rise4=110.0, fall4=110.0)


# Saturation margins at balance

CELL_NODES = ["readtail", "holdtail", "reada", "readb", "holda", "holdb",
              "latchap", "latchan", "latchbp", "latchbn", "buffera", "bufferb"]
# Device: drain, source, gate node
CELL_DEVICES = {
    "nreadtail": ("readtail", "vss", "gate"), "nholdtail": ("holdtail", "vss", "gate"),
    "nreadap": ("latchan", "reada", "gate"), "nreadbn": ("latchbp", "readb", "gate"),
    "nholdan": ("latchap", "holda", "gate"), "nholdbp": ("latchbn", "holdb", "gate"),
    "nbuffertaila": ("buffera", "vss", "gate"), "nbuffertailb": ("bufferb", "vss", "gate"),
    "nbufferap": ("qan", "buffera", "gate"), "nbufferbp": ("qbn", "bufferb", "gate")}
DUMMY_DEVICES = [name for name in CELL_DEVICES if name not in ("nbuffertailb", "nbufferbp")]
# Phase in which each device counts
PHASES = {"nreadap": ("high",), "nreadbn": ("low",), "nholdan": ("low",), "nholdbp": ("high",)}
HOLD = ("nholdtail", "nholdan", "nholdbp")
DEFAULT = {"readtail": 0.30, "holdtail": 0.30, "reada": 0.32, "readb": 0.32, "holda": 0.32, "holdb": 0.32,
           "latchap": 0.55, "latchan": 0.55, "latchbp": 0.55, "latchbn": 0.55, "buffera": 0.30, "bufferb": 0.30,
           "qap": 0.55, "qan": 0.55, "qbp": 0.55, "qbn": 0.55}


def pinned(cell, node, phase, overrides):
    return overrides.get((cell, node, phase), overrides.get((cell, node), DEFAULT[node]))


def cell_subckt(name, cell, dummy, overrides):
    """Return a subcircuit with a cl_pair's ports whose nodes sit at pinned levels in each clock phase."""
    ports = "dap dan qap qan ckp ckn" if dummy else "dap dan dbp dbn qap qan qbp qbn ckp ckn"
    lines = [f".subckt {name} {ports}", "Vgate gate 0 0.45"]
    for node in CELL_NODES + ["qap", "qan"] + ([] if dummy else ["qbp", "qbn"]):
        low, high = pinned(cell, node, "low", overrides), pinned(cell, node, "high", overrides)
        lines.append(f"B{node} {node} 0 V = v(ckp) > v(ckn) ? {high} : {low}")
    for device in (DUMMY_DEVICES if dummy else CELL_DEVICES):
        drain, source, gate = CELL_DEVICES[device]
        source = "0" if source == "vss" else source
        lines.append(f"{device.upper()} {drain} {gate} {source} 0 nmos_slvt l=20n nfin=4")
    lines.append(f".ends {name}")
    return lines


REPLICA_NODES = {"readtail": 0.30, "read": 0.32, "latchn": 0.55, "buffer": 0.30}


def margin_netlist(overrides):
    """Return a netlist with the bench's instance and net names around pinned cells."""
    lines = []
    for tag in ("sampler", "stage"):
        for index in (1, 2, 3):
            lines += cell_subckt(f"cell{tag}{index}", f"{tag}{index}", index == 3, overrides)
    lines += [".subckt fakesampler dp dn ckp ckn qep qen qop qon",
              "X1 dp dn dp dn evenmasterp evenmastern oddmasterp oddmastern ckp ckn cellsampler1",
              "X2 oddmasterp oddmastern evenmasterp evenmastern qop qon evenslavep evenslaven ckp ckn cellsampler2",
              "X3 evenslavep evenslaven qep qen ckp ckn cellsampler3", ".ends fakesampler",
              ".subckt fakestage dp dn ckp ckn qep qen qop qon",
              "X1 dp dn dp dn evenmasterp evenmastern oddmasterp oddmastern ckp ckn cellstage1",
              "X2 oddmasterp oddmastern evenmasterp evenmastern qop qon evenslavep evenslaven ckp ckn cellstage2",
              "X3 evenslavep evenslaven qep qen ckp ckn cellstage3", ".ends fakestage",
              ".subckt fakereplica inp inn outp outn", "Vgate gate 0 0.45"]
    lines += [f"V{node} {node} 0 {value}" for node, value in REPLICA_NODES.items()]
    lines += ["Voutn outn 0 0.55", "Voutp outp 0 0.55",
              "NREADTAIL readtail gate 0 0 nmos_slvt l=20n nfin=4", "NREADP latchn gate read 0 nmos_slvt l=20n nfin=4",
              "NBUFFERTAIL buffer gate 0 0 nmos_slvt l=20n nfin=4", "NBUFFERP outn gate buffer 0 nmos_slvt l=20n nfin=4",
              ".ends fakereplica"]
    # Top level as in the bench
    lines += ["Vdata data 0 0.55", "Vclock vddclock 0 0.7", "Rclock vddclock 0 1k",
              "Vdatap datasourcep 0 pwl(0 0.55 1n 0.55)", "Vdatan datasourcen 0 pwl(0 0.45 1n 0.45)",
              "Rdatap datasourcep 0 1k", "Rdatan datasourcen 0 1k", "Vsensesamplerp ck8p sensesamplerp 0", "Vsensesamplern ck8n sensesamplern 0",
              "Vtrunk8p ck8p 0 0.7", "Vtrunk8n ck8n 0 0.7", "Vtrunk4p ck4p 0 0.7", "Vtrunk4n ck4n 0 0.7",
              "Rlinksamplerp sensesamplerp samplerclockp 1m", "Rlinksamplern sensesamplern samplerclockn 1m",
              "Rlinkstagep ck4p stageclockp 1m", "Rlinkstagen ck4n stageclockn 1m",
              "Vstatic8p static8p 0 0.7", "Vstatic8n static8n 0 0.7", "Vstatic4p static4p 0 0.7", "Vstatic4n static4n 0 0.7",
              "Rstatic8p static8p samplerclockp 1T", "Rstatic8n static8n samplerclockn 1T",
              "Rstatic4p static4p stageclockp 1T", "Rstatic4n static4n stageclockn 1T",
              "Xsampler data data samplerclockp samplerclockn evenp evenn oddp oddn fakesampler",
              "Xstageodd oddp oddn stageclockp stageclockn oddevenp oddevenn oddoddp oddoddn fakestage",
              "Vopchain opchain 0 0.5", "Xopreplica opchain opchain opreplicap opreplican fakereplica"]
    return lines


MARGIN_SETUP = """\
let balancewave = vector(4)
let balancewave[1] = 0.5
let balancewave[2] = 1e-9
let balancewave[3] = 0.5
let clock8high = 0.70
let clock8low = 0.37
let clock4high = 0.69
let clock4low = 0.36
let chainlevel = 0.5
"""


def expected_margins(tmp_path, overrides):
    """Solve the pinned cells in both phases and return the margins the bench should report, in mV."""
    names = {}
    for tag, top in (("sampler", "xsampler"), ("stage", "xstageodd")):
        for index in (1, 2, 3):
            for device in (DUMMY_DEVICES if index == 3 else CELL_DEVICES):
                names[(tag, index, device)] = f"@n.{top}.x{index}.{device}[vdssat]"
    lines = []
    for phase, (p8, n8, p4, n4) in (("low", (0.37, 0.70, 0.36, 0.69)), ("high", (0.70, 0.37, 0.69, 0.36))):
        lines += ["alter rlinksamplerp = 1e12", "alter rlinksamplern = 1e12", "alter rlinkstagep = 1e12",
                  "alter rlinkstagen = 1e12", "alter rstatic8p = 1e-3", "alter rstatic8n = 1e-3",
                  "alter rstatic4p = 1e-3", "alter rstatic4n = 1e-3",
                  f"alter vstatic8p = {p8}", f"alter vstatic8n = {n8}", f"alter vstatic4p = {p4}",
                  f"alter vstatic4n = {n4}", "op"]
        for (tag, index, device), name in names.items():
            lines += [f"let s = {name}", f'echo "{phase}_{tag}{index}_{device} = $&s"']
    lines += ["let s = @n.xopreplica.nreadtail[vdssat]", 'echo "replica_nreadtail = $&s"',
              "let s = @n.xopreplica.nreadp[vdssat]", 'echo "replica_nreadp = $&s"',
              "let s = @n.xopreplica.nbuffertail[vdssat]", 'echo "replica_nbuffertail = $&s"',
              "let s = @n.xopreplica.nbufferp[vdssat]", 'echo "replica_nbufferp = $&s"']
    found = run_control(tmp_path / "expected", lines, margin_netlist(overrides), corner="tt")
    worst = {"sampler": [], "stage": [], "hold": []}
    for (tag, index, device) in names:
        cell = f"{tag}{index}"
        drain, source, _ = CELL_DEVICES[device]
        for phase in PHASES.get(device, ("low", "high")):
            vds = pinned(cell, drain, phase, overrides) - (0 if source == "vss" else pinned(cell, source, phase, overrides))
            margin = 1000*(vds - found[f"{phase}_{cell}_{device}"])
            worst[tag].append(margin)
            if tag == "stage" and device in HOLD:
                worst["hold"].append(margin)
    replica = [1000*(0.30 - found["replica_nreadtail"]), 1000*(0.55 - 0.32 - found["replica_nreadp"]),
               1000*(0.30 - found["replica_nbuffertail"]), 1000*(0.55 - 0.30 - found["replica_nbufferp"])]
    result = {"min_vds_margin_mv": min(worst["sampler"]), "stage_margin_mv": min(worst["stage"]),
              "stage_hold_margin_mv": min(worst["hold"]), "replica_margin_mv": min(replica)}
    result["saturation_margin_mv"] = min(result["min_vds_margin_mv"], result["stage_margin_mv"], result["replica_margin_mv"])
    return result


def margin_run(tmp_path, overrides, setup=MARGIN_SETUP):
    """Run the bench's saturation step on the pinned cells and return its figures."""
    (tmp_path / "measured").mkdir()
    lines = [setup, block(MARGIN_FIRST, MARGIN_AFTER)]
    found = run_control(tmp_path / "measured", lines, margin_netlist(overrides), corner="tt")
    report(f"margins: {found}")
    return found


def check(found, expected):
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.01), name


def element_cases():
    """Return every device and phase that the bench counts, with an override that makes it the worst."""
    cases = []
    for tag in ("sampler", "stage"):
        for index in (1, 2, 3):
            for device in (DUMMY_DEVICES if index == 3 else CELL_DEVICES):
                drain, source, _ = CELL_DEVICES[device]
                for phase in PHASES.get(device, ("low", "high")):
                    if device.startswith("nbuffer") and source != "vss":
                        # The drain is an output that must stay balanced, so lift the source instead
                        override = ((f"{tag}{index}", source, phase), 0.50)
                    else:
                        override = ((f"{tag}{index}", drain, phase), 0.12 if source == "vss" else 0.37)
                    cases.append(pytest.param(tag, device, dict([override]), id=f"{tag}{index}-{device}-{phase}"))
    return cases


@pytest.mark.parametrize("tag, device, overrides", element_cases())
def test_each_counted_element_can_be_the_worst(tmp_path, tag, device, overrides):
    expected = expected_margins(tmp_path, overrides)
    found = margin_run(tmp_path, overrides)
    check(found, expected)
    worst = "min_vds_margin_mv" if tag == "sampler" else "stage_margin_mv"
    assert expected[worst] < 0, "the override did not make the element the worst"
    if tag == "stage" and device in HOLD:
        assert expected["stage_hold_margin_mv"] == pytest.approx(expected["stage_margin_mv"], abs=1e-6)


@pytest.mark.parametrize("index", [1, 2, 3])
@pytest.mark.parametrize("node, idle", [("latchap", "high"), ("latchbn", "low")])
def test_hold_pair_counts_only_while_it_holds(tmp_path, index, node, idle):
    # A hold pair idles while its latch reads, so a poor margin then must not count
    overrides = {(f"stage{index}", node, idle): 0.37}
    expected = expected_margins(tmp_path, overrides)
    found = margin_run(tmp_path, overrides)
    check(found, expected)
    assert expected["stage_hold_margin_mv"] > 0


def test_margins_match_the_pinned_levels(tmp_path):
    expected = expected_margins(tmp_path, {})
    found = margin_run(tmp_path, {})
    check(found, expected)
    assert found["read_source_v"] == pytest.approx(0.32, abs=1e-6)
    assert found["read_source_cml_v"] == pytest.approx(0.32, abs=1e-6)


@pytest.mark.parametrize("first, second", [("low", "high"), ("high", "low")])
def test_margins_keep_the_worst_phase(tmp_path, first, second):
    overrides = {("sampler1", "holdtail", first): 0.22, ("sampler1", "holdtail", second): 0.26}
    expected = expected_margins(tmp_path, overrides)
    found = margin_run(tmp_path, overrides)
    check(found, expected)


def test_swapped_clock_levels_fail(tmp_path):
    setup = MARGIN_SETUP.replace("let clock8high = 0.70", "let clock8high = 0.30")
    with pytest.raises(deck.SimulationError):
        margin_run(tmp_path, {}, setup=setup)


def test_unbalanced_copy_fails(tmp_path):
    with pytest.raises(deck.SimulationError):
        margin_run(tmp_path, {("sampler2", "qan"): 0.40})


def test_bench_without_a_step_fails(tmp_path):
    garbled = tmp_path / "demux12_cml.sp"
    garbled.write_text(BENCH.read_text().replace(MARGIN_FIRST, "* Check something else"))
    with pytest.raises(AssertionError):
        block(MARGIN_FIRST, MARGIN_AFTER, garbled)
