import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

from ..cells import rowdec64
from ..sizing import gates
from . import walk

LIMITS = Path("signoff/rowdec64.limits.toml")
GDS = Path("build/gds/rowdec64.gds")
FOLDER = Path("build/rowdec64/bridge")
CORNER = "typical"
# row 31 from 0 and then row 32 from 31, so that each of the rows that the fault bridges is selected once
WALK = (0, 31, 32)
SHORTED = re.compile(r'Ports "(\S+)" and "(\S+)" are electrically shorted')
EXTRACT = """crashbackups stop
drc off
gds read {gds}
load {cell}
select top cell
extract style ngspice()
extract no resistance
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {cell}_c.spice
quit -noprompt
"""


class BridgeError(ValueError):
    pass


def glitch_limit(limits=LIMITS):
    """The glitch row's most, in mV, from the specification's limits."""
    try:
        rows = tomllib.loads(Path(limits).read_text())["spec"]
        return float(next(row["max"] for row in rows if row["name"] == "glitch"))
    except (FileNotFoundError, tomllib.TOMLDecodeError, KeyError, StopIteration, TypeError, ValueError) as error:
        raise BridgeError(f"{limits} holds no glitch row with a max ({error!r})") from None


def header(corner, models):
    """The corner's model sections, as signoff's header selects them."""
    wiring = {"typical": "typ"}
    return "\n".join([f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
                      f".lib {models}/cornerRES.lib res_{wiring.get(corner.res, corner.res)}",
                      f".lib {models}/cornerCAP.lib cap_{wiring.get(corner.cap, corner.cap)}",
                      f".temp {corner.temp:g}", ""])


def extract(gds, folder):
    """Magic's capacitance-only extraction of the block: (netlist text, the log's shorted port pairs)."""
    gds, folder = Path(gds).resolve(), Path(folder)
    if not gds.exists():
        raise BridgeError(f"no layout {gds}; run make first")
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    if not rc.exists():
        raise BridgeError(f"no {rc}")
    if shutil.which("magic") is None:
        raise BridgeError("magic is not on the PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=gds, cell=rowdec64.NAME))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                          capture_output=True, text=True, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)
    netlist = folder / f"{rowdec64.NAME}_c.spice"
    if done.returncode or not netlist.exists():
        raise BridgeError(f"magic did not extract {gds} (see {folder / 'magic.log'})")
    return netlist.read_text(), sorted(set(SHORTED.findall(log)))


def wrapper(text, shorts):
    """The extracted subcircuit renamed, under a rowdec64 with every port of the block. A port that Magic merged
    into another is joined to it, and only where its log names the short."""
    lines = text.replace("\n+", " ").splitlines()
    heads = [n for n, line in enumerate(lines) if line.lower().startswith(f".subckt {rowdec64.NAME.lower()} ")]
    if len(heads) != 1:
        raise BridgeError(f"the extraction holds {len(heads)} subcircuits named {rowdec64.NAME}")
    ports = lines[heads[0]].split()[2:]
    if not ports or "=" in " ".join(ports):
        raise BridgeError("the extracted subcircuit has no plain port list")
    joined = {}
    for first, second in shorts:
        if first in ports and second not in ports:
            joined[second] = first
        elif second in ports and first not in ports:
            joined[first] = second
    nets = []
    for port in rowdec64.PORTS:
        if port in ports:
            nets.append(port)
        elif port in joined:
            nets.append(joined[port])
        else:
            raise BridgeError(f"the extracted block has no port {port} and its log names no short of it")
    if unknown := [port for port in ports if port not in rowdec64.PORTS]:
        raise BridgeError(f"the extracted block has ports that the block does not: {', '.join(unknown[:4])}")
    lines[heads[0]] = f".subckt {rowdec64.NAME}_extracted {' '.join(ports)}"
    outer = [f".subckt {rowdec64.NAME} {' '.join(rowdec64.PORTS)}",
             f"xblock {' '.join(ports)} {rowdec64.NAME}_extracted", f".ends {rowdec64.NAME}"]
    return "\n".join(lines + outer) + "\n"


def judge(glitch_mv, limit_mv):
    """A line for the figure and whether it holds."""
    holds = glitch_mv <= limit_mv
    word = "within" if holds else "over"
    return holds, f"bridge: glitch {glitch_mv:.1f} mV, {word} the {limit_mv:g} mV of the glitch row"


def run(gds=GDS, folder=FOLDER, limits=LIMITS):
    """Our own glitch check of the drawn block, for a layout that signoff can't extract."""
    try:
        limit = glitch_limit(limits)
        corner = gates.corner_named(limits, CORNER)
        folder = Path(folder)
        text, shorts = extract(gds, folder)
        (folder / "block.spice").write_text(wrapper(text, shorts))
        models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
        (folder / "header.spice").write_text(header(corner, models))
        if not walk.LOAD.exists():
            raise BridgeError(f"no wordline load {walk.LOAD}; run make first")
        period = walk.period_ps(walk.predicted(walk.SIZING, CORNER))
        deck = walk.deck(list(WALK), period, CORNER, corner.vdd, (folder / "header.spice").resolve(),
                         (folder / "block.spice").resolve(), walk.LOAD.read_text(), title="bridge check")
        seconds = walk.simulate(deck, folder / "walk")
        waves = walk.read_waves(folder / "walk" / "walk.txt", walk.vectors())
        results, notes = walk.measure(waves, walk.steps(list(WALK), period), corner.vdd, period)
        found = walk.worst(results, "glitch_mv")
    except (BridgeError, walk.WalkError, gates.GatesError) as error:
        print(f"bridge: {error}", file=sys.stderr)
        return 2
    for short in shorts:
        print(f"bridge: magic finds {short[0]} and {short[1]} shorted")
    for note in notes:
        print(f"bridge: {note}")
    holds, line = judge(found["glitch_mv"], limit)
    print(f"{line}, on WL{found['victim']} in {found['old']} -> {found['new']} at {CORNER}, {seconds:.0f} CPU s")
    return 0 if holds else 1
