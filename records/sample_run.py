"""Run folders for the trim trials outside signoff, with the header and netlist that signoff writes for a sample."""
import os
import re
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff/cinsar.limits.toml"
CONFIG = ROOT / "signoff/cinsar.toml"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
TRIAL_CELLS = ["comparator", "trim_array", "sr_latch", "tail_bias", "bootstrap_switch", "cdac", "dac_driver"]


def corners():
    return {corner["name"]: corner for corner in tomllib.loads(LIMITS.read_text())["corner"]}


def _section(path, name):
    text = path.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*\n(.*?)^\.endl", text, re.S | re.M)[1]
    for line in body.splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        else:
            yield line


def kit_models(corner, mismatch=False):
    """The kit's .lib section for the corner's process, every line with its includes made absolute.

    A corner that names res and cap gets those resistor and capacitor models in place of the nominal ones.
    """
    lines = list(_section(KIT / "sky130.lib.spice", corner["process"] + ("_mm" if mismatch else "")))
    if "res" in corner or "cap" in corner:
        res, cap = corner["res"], corner["cap"]
        swaps = {"parameters_res_nom": f"parameters_res_{res}", "parameters_cap_nom": f"parameters_cap_{cap}",
                 "res_typical__cap_typical": f"res_{res}__cap_{cap}"}
        for nominal, swapped in swaps.items():
            lines = [line.replace(nominal, swapped) for line in lines]
    return lines


def header(corner_name, seed=None, options=None):
    """The models, seed, temperature and parameters, line for line as signoff writes header.spice.

    seed None is the plain corner; seed N is signoff's mismatch sample N, which it numbers from 1.
    """
    corner = corners()[corner_name]
    lines = [line for line in kit_models(corner, mismatch=bool(seed)) if line.startswith(".")]
    if options is None:
        options = tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")
    label = f"{corner_name} sample {seed}" if seed else corner_name
    lines = [f"* {label}", *lines, f".option seed={seed or 1} {options}", f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {name}={value}" for name, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def netlist(cells=TRIAL_CELLS):
    """The trial cells, with the comparator as Magic extracted it when build/extracted holds it.

    signoff simulates the drawn comparator (its trim arrays included) from its extraction, which
    `signoff extract signoff/cinsar.toml comparator` writes to build/extracted/comparator.spice.
    """
    extracted = ROOT / "build/extracted/comparator.spice"
    parts = []
    for cell in cells:
        if extracted.exists() and cell == "comparator":
            parts.append("* comparator, extracted\n" + extracted.read_text())
        elif extracted.exists() and cell == "trim_array":
            continue
        else:
            parts.append(f"* {cell}\n" + (ROOT / f"cells/{cell}.spice").read_text())
    return "* The cells of the trim trials\n" + "\n".join(parts)


def prepare(folder, corner_name, seed=None, options=None):
    """Write header.spice and cells.spice into folder and set the variables that signoff gives a command bench."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner_name, seed, options))
    (folder / "cells.spice").write_text(netlist())
    corner = corners()[corner_name]
    os.environ.update({
        "SIGNOFF_HEADER": str(folder / "header.spice"),
        "SIGNOFF_NETLIST": str(folder / "cells.spice"),
        "SIGNOFF_DIR": str(folder),
        "SIGNOFF_CORNER": corner_name,
        "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_SEED": str(seed or ""),
        **{f"SIGNOFF_{name.upper()}": str(value) for name, value in corner.get("params", {}).items()},
    })
