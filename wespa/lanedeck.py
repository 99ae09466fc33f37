"""Lane deck assembly"""

import os
import pathlib
import re

from wespa import corners, deck, pam4

ROOT = corners.ROOT
UNIT_INTERVAL = 62.5e-12
EDGE = 15e-12
TX_SWING_PPD = 0.8
TX_COMMON_MODE = 0.35
CLOCK_PERIOD = 2 * UNIT_INTERVAL
START = 1.0e-9
LEVELS = ("demux12_cml", "slicer", "clockpath", "wespa_rx")
LEAVES = ("rx_term", "ctle", "preamp", "offset_dac", "cl_pair", "cl_pair_dummy", "ckbuf_cml",
          "div2_cml", "cml_buf", "clock_load_bias", "cq_replica", "cml2cmos", "demux12_cmos", "div2_cmos", "bias_gen")
KIT_CELLS = ("DFFHQNx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R")
CODE_STEP = 0.2e-9
START_CODE = 127

# Bound the transient's time step at 2 ps. Against 1 ps, over the first 4 ns at tt the
# CTLE output moved by at most 0.9 mV and the 8 GHz crossings by 0.04 ps, for 30% less
# CPU time, and three quarters of the 1 ps run's points sat at the bound.
MAXIMUM_STEP = 2e-12

# Rerun on 1 ps when ngspice's time step collapses on the 2 ps bound. At ff_high_rc the
# lane stopped at 11.9 ns of 13.4 ns on 2 ps and ran to its end on 1 ps.
FALLBACK_STEP = 1e-12


def code_bits(value, width):
    """Return the bits of a code, LSB first."""
    if not 0 <= value < 2 ** width:
        raise ValueError(f"code {value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width)]


def kit_cells(folder):
    """Copy the capture cells from the kit's schematic netlist, with devices named N for OSDI.

    The kit's extracted netlist of DFFHQNx1 holds femtofarad RC meshes that took 24 registers
    over 5 CPU minutes for 2 ns, so the registers take the kit's schematic netlist, and
    capture_registers adds an estimated 0.1 fF of wiring a clock pin.
    """
    source = corners.PDK_ROOT / "asap7" / "netlist" / "asap7sc7p5t_28_R.cdl"
    lines = source.read_text().splitlines()
    out = []
    for name in KIT_CELLS:
        start = next((i for i, line in enumerate(lines) if line.upper().startswith(f".SUBCKT {name.upper()} ")), None)
        if start is None:
            raise deck.SimulationError(f"{name} is missing from {source}")
        end = next(i for i in range(start, len(lines)) if lines[i].upper().startswith(".ENDS"))
        for line in lines[start:end + 1]:
            # Drop W, which BSIM-CMG takes from nfin, and name devices N
            line = re.sub(r"\s[Ww]=\S+", "", line)
            out.append(re.sub(r"^M", "N", line))
    path = pathlib.Path(folder) / "kit_cells.sp"
    path.write_text("* capture cells copied from the kit at run time\n" + "\n".join(out) + "\n")
    return path


def leaf_includes(leaves, behavioural):
    """Return the leaf files for a partial deck, from the signoff netlist where it holds them all."""
    signoff_netlist = os.environ.get("SIGNOFF_NETLIST")
    if signoff_netlist and not behavioural:
        return [pathlib.Path(signoff_netlist)]
    files = [ROOT / "circuits" / ("behavioural/" if leaf in behavioural else "") / f"{leaf}.sp" for leaf in leaves]
    missing = [str(path) for path in files if not path.exists()]
    if missing:
        raise deck.SimulationError(f"missing subcircuit files: {', '.join(missing)}")
    return files


def netlist_includes(behavioural=()):
    """Return the files that define the slice: leaves, then levels."""
    return leaf_includes(LEAVES, behavioural) + [ROOT / "circuits" / f"{level}.sp" for level in LEVELS]


def code_sources(ctle_code, thresholds, start_thresholds=None):
    """Return CMOS code drivers through a register's output resistance.

    With start_thresholds, the threshold codes hold those values through the operating
    point and step to thresholds at CODE_STEP, well before the first symbol.
    """
    start_thresholds = thresholds if start_thresholds is None else start_thresholds
    lines = ["* Codes from the logic's registers"]
    nets = [(f"ctle{bit}", value, value) for bit, value in enumerate(code_bits(ctle_code, 3))]
    for slicer, (code, start) in enumerate(zip(thresholds, start_thresholds)):
        nets += [(f"thr{slicer}_{bit}", value, first)
                 for bit, (value, first) in enumerate(zip(code_bits(code, 8), code_bits(start, 8)))]
    for net, value, first in nets:
        level = "{vdd}" if value else "0"
        if first == value:
            lines.append(f"V{net} {net}_src 0 {level}")
        else:
            initial = "{vdd}" if first else "0"
            lines.append(f"V{net} {net}_src 0 PWL(0 {initial} {CODE_STEP:.3e} {initial} {CODE_STEP + EDGE:.3e} {level})")
        lines.append(f"R{net} {net}_src {net} 1k")
    return lines


def transmitter(levels, start):
    """Return a PWL differential transmitter: 1.6 Vppd open circuit behind 50 ohm a side."""
    volts = pam4.level_volts(levels, 2 * TX_SWING_PPD)
    points = [(0.0, 0.0)]
    previous = 0.0
    for i, value in enumerate(volts):
        edge_start = start + i * UNIT_INTERVAL
        points.append((edge_start, previous))
        points.append((edge_start + EDGE, value))
        previous = value
    end = start + len(volts) * UNIT_INTERVAL
    points.append((end, previous))
    points.append((end + EDGE, 0.0))
    half_p = " ".join(f"{t:.4e} {TX_COMMON_MODE + v / 2:.5f}" for t, v in points)
    half_n = " ".join(f"{t:.4e} {TX_COMMON_MODE - v / 2:.5f}" for t, v in points)
    return [
        "* PAM4 transmitter, zero differential through the operating point",
        f"Vtxp txsp 0 PWL({half_p})",
        f"Vtxn txsn 0 PWL({half_n})",
        "Rtxp txsp txp 50",
        "Rtxn txsn txn 50",
        "Ctxp txp 0 150f",
        "Ctxn txn 0 150f",
    ]


def clock_source(phase):
    """Return the 8 GHz clock: 0.6 Vpp a side open circuit behind 50 ohm, delayed by phase.

    The common mode sits at VDD - 0.15 V, where a CML driver would hold it, so that
    each input of ckbuf_cml swings from VDD to VDD - 0.3 V across its termination.
    """
    delay = phase % CLOCK_PERIOD
    width = CLOCK_PERIOD / 2 - EDGE
    high = "{vdd+0.15}"
    low = "{vdd-0.45}"
    return [
        "* 8 GHz half-rate clock through 50 ohm a side",
        f"Vckp cksp 0 PULSE({low} {high} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {CLOCK_PERIOD:.4e})",
        f"Vckn cksn 0 PULSE({high} {low} {delay:.4e} {EDGE:.3e} {EDGE:.3e} {width:.4e} {CLOCK_PERIOD:.4e})",
        "Rckp cksp ckp 50",
        "Rckn cksn ckn 50",
    ]


def capture_registers():
    """Return the logic's first registers on a supply of their own: DFFHQNx1 and INVx1."""
    lines = ["* Capture registers, kit cells, not counted in the slice's current",
             "* Ramp their supply from zero, as the CMOS stage bench does, where a direct",
             "* operating point of the kit's rvt register returned NaN at -40 C.",
             "Vddcapture vddcap 0 PWL(0 0 200p {vdd})"]
    for bit in range(24):
        lines.append(f"xflop{bit} clk2g d{bit} qn{bit} vddcap 0 DFFHQNx1_ASAP7_75t_R")
        lines.append(f"xinv{bit} qn{bit} vddcap 0 cap{bit} INVx1_ASAP7_75t_R")
        lines.append(f"Cpin{bit} clk2g 0 {{0.1f*cscale*wirescale}}")
    return lines


def slice_instance():
    """Return the wespa_rx instance line."""
    thresholds = " ".join(f"thr{s}_{b}" for s in range(3) for b in range(8))
    outputs = " ".join(f"d{bit}" for bit in range(24))
    return [f"xrx padp padn ckp ckn iref ctle0 ctle1 ctle2 {thresholds} {outputs} clk2g vdd 0 wespa_rx"]


def lane_deck(header, includes, kit, ctle_code, thresholds, phase, stop, levels, start_thresholds=None,
              step=MAXIMUM_STEP, straight_to_gmin=False):
    """Return the whole lane deck and the names of the vectors that it writes.

    straight_to_gmin skips plain Newton in the operating point.
    """
    probes = ["v(padp)-v(padn)", "v(xrx.ctlep)-v(xrx.ctlen)", "v(xrx.ck8p)-v(xrx.ck8n)",
              "v(clk2g)", "i(vdd)", "v(xrx.xslicer1.c0)"] + [f"v(cap{bit})" for bit in range(24)]
    names = ["pad", "ctle", "ck8", "clk2g", "idd", "cmosd"] + [f"cap{bit}" for bit in range(24)]
    lines = ["wespa lane", f".include {header}"] + [f".include {path}" for path in includes]
    lines += [f".include {kit}", f".include {ROOT / 'benches' / 'channel.sp'}"]
    lines += ["* Supplies", "Vdd vdd 0 {vdd}", "Iref vdd iref 20u"]
    lines += transmitter(levels, START)
    lines += ["* Channel with far-end coupling", "xchannel txp txn padp padn channel"]
    lines += clock_source(phase)
    lines += code_sources(ctle_code, thresholds, start_thresholds)
    lines += slice_instance()
    lines += capture_registers()
    lines += ["* Give every node 1 Gohm to ground, so that the capture registers, unpowered at the",
              "* operating point, leave no node floating. It draws under 1 nA a node.",
              ".option rshunt=1e9"]
    if straight_to_gmin:
        lines += ["* Go straight to gmin stepping. At ss_cold plain Newton's own fallback failed",
                  "* from codes 127 with the DAC of eight-high cells.", ".option noopiter"]
    lines += [".control", f"tran {step:.0e} {stop:.4e} 0 {step:.0e}",
              f"wrdata lane.txt {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", names
