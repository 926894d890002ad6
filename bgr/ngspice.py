"""Decks that command benches write and run in their signoff folder."""

import os
import re
import subprocess
from pathlib import Path

from bgr.measure import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "design" / "bgr_top.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Blocks that a bench includes itself, as schematic, where its configuration judges one drawn block
# alone; the phase generator's kit cells come with it.
SCHEMATIC_FILES = {
    "bgr_mirror": [ROOT / "design" / "bgr_mirror.spice"],
    "bgr_amp": [ROOT / "design" / "bgr_amp.spice"],
    "bgr_startup": [ROOT / "design" / "bgr_startup.spice"],
    "bgr_trim": [ROOT / "design" / "bgr_trim.spice"],
    "bgr_filter": [ROOT / "design" / "bgr_filter.spice"],
    "bgr_curve": [ROOT / "design" / "bgr_curve.spice"],
    "chopgen": [KIT_CELLS, ROOT / "build" / "chopgen.spice"],
}
schematic_blocks = []

ERRORS = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"could not find a valid modelname|undefined parameter|unable to open", re.I | re.M)


def environment():
    """The header (models, corner) and cells that signoff wrote for this run, and the run's folder."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set: run this bench through signoff") from None


def inputs(code=16, supply="supply", phase="phase_select", chop="0", reset="0", curve="0", nodeset=True):
    """Supply and digital inputs for a DC point, each input through 1 kOhm, as the chip drives them."""
    bits = [(code >> bit) & 1 for bit in range(4, -1, -1)]
    lines = [f"vdd VDD 0 {{{supply}}}"]
    for name, level in [("CLK", "0"), ("RST_N", reset), ("CHOP_EN", chop), ("PHASE", phase), ("CURVE_EN", curve)] + \
            [(f"TRIM{4 - index}", f"trim{4 - index}") for index in range(5)]:
        lines += [f"v{name.lower()} {name.lower()}_drive 0 {{{supply}*{level}}}", f"r{name.lower()} {name.lower()}_drive {name} 1k"]
    lines.append(".param " + " ".join(f"trim{4 - index}={bit}" for index, bit in enumerate(bits)))
    lines.append("xtop VDD 0 CLK RST_N CHOP_EN PHASE CURVE_EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 VREF bgr_top")
    lines.append("cload VREF 0 2p")
    # res_xhigh_po's body overflows in the first Newton steps from zero. A deck that sets its own nodesets
    # on these nodes leaves this line out, so that no node has two.
    if nodeset:
        lines.append(".nodeset v(vref)=1.2 v(xtop.vtap)=1.2")
    return lines


def schematic_files(blocks):
    """The files of blocks that the bench includes as schematic, each once."""
    files = []
    for block in blocks:
        if block not in SCHEMATIC_FILES:
            raise MeasurementError(f"{block} is no block of this design")
        for path in SCHEMATIC_FILES[block]:
            if not path.exists():
                raise MeasurementError(f"{path} is missing: run make first")
            if path not in files:
                files.append(path)
    return files


def run(name, body, top=None):
    """Run a deck whose body follows the header, the cells and the top level; return its log."""
    header, netlist, folder = environment()
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    top_text = top if top is not None else f'.include "{TOP}"'
    blocks = [f'.include "{path}"' for path in schematic_files(schematic_blocks)]
    deck.write_text("\n".join([f"* {name}", f'.include "{header}"', f'.include "{netlist}"', *blocks, top_text, *body,
                               ".end", ""]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0 or ERRORS.search(text):
        found = ERRORS.search(text)
        raise MeasurementError(f"ngspice failed in {deck}: {found[0] if found else f'exit code {done.returncode}'}; see {log}")
    return log
