"""Standalone runs of plain bench decks."""

import pathlib
import re
import subprocess
import sys

from wespa import corners

ROOT = corners.ROOT
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class SimulationError(RuntimeError):
    """ngspice failed, stopped early or printed no figures."""


def circuit_files():
    """Return the leaf and level subcircuits, behavioural views excluded, and the channel."""
    return sorted((ROOT / "circuits").glob("*.sp")) + [ROOT / "benches" / "channel.sp"]


def run_ngspice(deck, folder, timeout=None):
    """Run one deck in batch mode in its folder and return its output."""
    folder = pathlib.Path(folder)
    log = folder / (pathlib.Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log}")
    fatal = [line for line in (result.stdout + result.stderr).splitlines()
             if re.search(r"(?i)\berror\b|aborted|timestep too small|singular matrix", line)
             and "warning" not in line.lower()]
    if fatal:
        raise SimulationError(f"ngspice reported: {fatal[0]} (see {log})")
    return result.stdout


def operating_point_failed(log):
    """Return whether ngspice gave up on a deck's operating point, as its log says."""
    text = pathlib.Path(log).read_text() if pathlib.Path(log).exists() else ""
    return "operating point could not be simulated" in text or "Transient op failed" in text


def step_collapsed(log):
    """Return whether ngspice's time step collapsed after the transient had started, as its log says."""
    text = pathlib.Path(log).read_text() if pathlib.Path(log).exists() else ""
    return re.search(r"TRAN:\s+Timestep too small; time =", text) is not None


def figures(text):
    """Return the 'name = number' lines of a run as a dictionary."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def own_includes(lines):
    """Return the files that a deck's own .include lines name."""
    return {pathlib.Path(line.split()[1]).resolve() for line in lines
            if line.lower().startswith(".include") and len(line.split()) > 1}


def wrap_deck(body_path, header, cells):
    """Return a deck with the header and the cells put in after its title.

    The deck's $ROOT becomes the project's root, as under signoff, and a cell file
    that the deck includes itself is left out of the added includes.
    """
    text = re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), pathlib.Path(body_path).read_text())
    lines = text.splitlines()
    title, body = lines[0], lines[1:]
    own = own_includes(body)
    added = [cell for cell in cells if pathlib.Path(cell).resolve() not in own]
    includes = [f".include {header}"] + [f".include {cell}" for cell in added]
    return "\n".join([title] + includes + body) + "\n"


def main():
    import argparse
    parser = argparse.ArgumentParser(description="run a plain bench deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--wirescale", type=float)
    parser.add_argument("--folder")
    args = parser.parse_args()
    deck = pathlib.Path(args.deck).resolve()
    folder = pathlib.Path(args.folder or ROOT / "build" / "runs" / f"{deck.stem}-{args.corner}").resolve()
    header = corners.prepare_run_folder(folder, args.corner, args.wirescale)
    wrapped = folder / deck.name
    wrapped.write_text(wrap_deck(deck, header, circuit_files()))
    print(f"running {deck.name} at {args.corner} in {folder}", flush=True)
    try:
        output = run_ngspice(wrapped.name, folder)
    except SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    found = figures(output)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    if not found:
        print("error: the deck printed no figures", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
