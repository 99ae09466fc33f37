"""Corner headers for standalone runs."""

import os
import pathlib
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "wespa.limits.toml"
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODEL_FILES = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}

# Crossings that the specification's ranges allow beside the locked corners
CROSSINGS = {
    "ss_cold": {"base": "ss", "temp": -40, "vdd": 0.665, "params": {"rscale": 1.15, "cscale": 1.15}},
    "ff_hot_low": {"base": "ff", "temp": 105, "vdd": 0.665, "params": {"rscale": 0.85, "cscale": 0.85}},
    "ss_low_rc": {"base": "ss", "temp": 105, "vdd": 0.665, "params": {"rscale": 0.85, "cscale": 0.85}},
    "ff_high_rc": {"base": "ff", "temp": -40, "vdd": 0.735, "params": {"rscale": 1.15, "cscale": 1.15}},
}


def corners():
    """Return the corner table of the locked limits and the crossings, by name."""
    table = tomllib.loads(LIMITS.read_text())
    found = {corner["name"]: corner for corner in table["corner"]}
    for name, crossing in CROSSINGS.items():
        base = found[crossing["base"]]
        found[name] = {"name": name, "process": base["process"], "vdd": crossing["vdd"],
                       "temp": crossing["temp"], "params": {**base["params"], **crossing["params"]}}
    return found


def header_text(name, wirescale=None):
    """Return a header with the same lines as the one signoff writes."""
    corner = corners()[name]
    params = dict(corner["params"])
    if wirescale is not None:
        params["wirescale"] = wirescale
    model = PDK_ROOT / "asap7" / "models" / "ngspice" / MODEL_FILES[corner["process"]]
    lines = [f"* {name}", f".include {model}", ".option seed=1", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in params.items()]
    return "\n".join(lines) + "\n"


def spiceinit_text():
    """Return the .spiceinit lines that every run folder needs."""
    osdi = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    return f"set num_threads=1\nosdi {osdi}\n"


def prepare_run_folder(folder, name=None, wirescale=None):
    """Write .spiceinit, and header.spice when no signoff header is given."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    if name is None:
        return None
    header = folder / "header.spice"
    header.write_text(header_text(name, wirescale))
    return header


def main():
    import argparse
    parser = argparse.ArgumentParser(description="write a corner header and .spiceinit into a run folder")
    parser.add_argument("corner", choices=sorted(corners()))
    parser.add_argument("folder")
    parser.add_argument("--wirescale", type=float)
    args = parser.parse_args()
    header = prepare_run_folder(args.folder, args.corner, args.wirescale)
    print(f"wrote {header} and {pathlib.Path(args.folder) / '.spiceinit'}")


if __name__ == "__main__":
    main()
