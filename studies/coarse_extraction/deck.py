import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
MODELS = KIT / "libs.tech/ngspice/models"
CORNERS = {"slow": ("ss", "wcs", "ss", 125, 1.08), "typical": ("tt", "typ", "tt", 25, 1.2)}
ROWS = 64
BITS = 6
EDGE = 0.05e-9
END = 12.5e-9
# address 0 from the start, then 0 to 63, 63 to 0 and 0 to 1
CHANGES = ((5e-9, 63), (7.5e-9, 0), (10e-9, 1))
# rows selected in the deck; every other far end is a glitch victim
SELECTED = (0, 1, 63)
VICTIMS = (7, 56, 31, 32, 62)
STATISTICS = {"loading": "Netlist loading time", "expansion": "Subckt and Param expansion time",
              "parsing": "Netlist parsing time", "analysis": "Total analysis time", "transient": "Transient analysis time",
              "factor": "Transient factor time", "load": "Transient load time", "equations": "Circuit Equations",
              "fill": "Circuit fill-in non-zeroes", "timepoints": "Transient timepoints", "iterations": "Total iterations"}


class DeckError(RuntimeError):
    pass


def header(corner):
    mos, wiring, diode, temp, vdd = CORNERS[corner]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib mos_{mos}",
        f".lib {MODELS}/cornerMOShv.lib mos_{mos}",
        f".lib {MODELS}/cornerRES.lib res_{wiring}",
        f".lib {MODELS}/cornerCAP.lib cap_{wiring}",
        f".lib {MODELS}/cornerHBT.lib hbt_typ",
        f".lib {MODELS}/cornerDIO.lib dio_{diode}",
        f".include {MODELS}/sg13g2_bondpad.lib",
        f".temp {temp}",
    ])


def source(bit, vdd):
    """pwl of the pin before the bit's inverter, which sets address 0 at the start."""
    points, level = ["0", f"{vdd}"], 0
    for time, address in CHANGES:
        new = address >> bit & 1
        if new != level:
            points += [f"{time * 1e9:.3f}n", f"{vdd if level == 0 else 0}", f"{(time + EDGE) * 1e9:.3f}n", f"{0 if new else vdd}"]
            level = new
    return f"pwl({' '.join(points)})"


def measures(vdd):
    half, low, high = vdd / 2, 0.1 * vdd, 0.9 * vdd
    start, first, second, third = 5e-9, *(time for time, _ in CHANGES)
    lines = [
        f"meas tran delay63 trig v(a0) val={half} rise=1 targ v(far63) val={half} rise=1",
        f"meas tran delay0 trig v(a0) val={half} fall=1 targ v(far0) val={half} rise=1 td={second * 1e9}n",
        f"meas tran delay1 trig v(a0) val={half} rise=2 targ v(far1) val={half} rise=1",
        f"meas tran fall0 trig v(a0) val={half} rise=1 targ v(far0) val={half} fall=1",
        f"meas tran fall63 trig v(a0) val={half} fall=1 targ v(far63) val={half} fall=1",
        f"meas tran rise63 trig v(far63) val={low} rise=1 targ v(far63) val={high} rise=1",
        f"meas tran rise0 trig v(far0) val={low} rise=1 td={second * 1e9}n targ v(far0) val={high} rise=1 td={second * 1e9}n",
        f"meas tran rise1 trig v(far1) val={low} rise=1 targ v(far1) val={high} rise=1",
    ]
    for row in range(ROWS):
        if row not in SELECTED:
            lines.append(f"meas tran peak{row} max v(far{row}) from={start * 1e9}n to={END * 1e9}n")
    lines.append(f"meas tran peak1 max v(far1) from={start * 1e9}n to={third * 1e9}n")
    return lines


def names():
    return ["delay63", "delay0", "delay1", "fall0", "fall63", "rise63", "rise0", "rise1", "peak1",
            *(f"peak{row}" for row in range(ROWS) if row not in SELECTED)]


def text(netlist, corner, largest):
    vdd = CORNERS[corner][4]
    digest = hashlib.sha1(Path(netlist).read_bytes()).hexdigest()[:12]
    lines = [f"* rowdec64 timing, {Path(netlist).name} {digest}, {corner}, largest step {largest * 1e12:g} ps",
             header(corner), ".options klu",
             f".include {Path(netlist).resolve()}",
             ".subckt binv a y vdd vss", "xn y a vss vss sg13_lv_nmos w=2u l=0.13u ng=1",
             "xp y a vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1", ".ends",
             ".subckt wlload in far"]
    for section in range(4):
        near = "in" if section == 0 else f"n{section}"
        end = "far" if section == 3 else f"n{section + 1}"
        lines += [f"r{section + 1} {near} {end} 32", f"c{section + 1} {end} 0 27f"]
    lines += [".ends", f"vdd vdd 0 {vdd}", "vss vss 0 0", "ven en_s 0 0", "xen en_s en vdd vss binv"]
    for bit in range(BITS):
        lines += [f"va{bit} s{bit} 0 {source(bit, vdd)}", f"xb{bit} s{bit} a{bit} vdd vss binv"]
    pins = [*(f"a{bit}" for bit in range(BITS)), "en", *(f"wl{row}" for row in range(ROWS)), "vdd", "vss"]
    lines.append(f"xdut {' '.join(pins)} rowdec64")
    lines += [f"xl{row} wl{row} far{row} wlload" for row in range(ROWS)]
    lines += [".control", "set num_threads=1", f"tran 2p {END * 1e9}n 0 {largest * 1e12:g}p", "rusage all",
              *measures(vdd), *(f"echo result {name} $&{name}" for name in names()), ".endc", ".end", ""]
    return "\n".join(lines)


def parse(log):
    results = {}
    for name in names():
        found = re.findall(rf"^result {name} (\S+)\s*$", log, re.M)
        try:
            results[name] = float(found[-1])
        except (IndexError, ValueError):
            raise DeckError(f"no value for {name}") from None
    for name, label in STATISTICS.items():
        found = re.findall(rf"^{re.escape(label)}(?: \(seconds\))?\s*=\s*(\S+)", log, re.M)
        if not found:
            raise DeckError(f"no '{label}' in the log")
        results[name] = float(found[-1])
    return results


def run(folder, deck, reuse=False):
    """Run one deck in batch ngspice in a fresh folder: (results, CPU seconds). With reuse, a folder that holds the
    same deck and its log gives its results again."""
    folder = Path(folder)
    if reuse and (folder / "deck.sp").is_file() and (folder / "deck.sp").read_text() == deck and (folder / "cpu").is_file():
        return parse((folder / "deck.log").read_text(errors="replace")), float((folder / "cpu").read_text())
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(KIT / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "deck.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment)
        # wait4 gives this child's own CPU time, which stays apart from the other run going on beside it
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if process.returncode:
        raise DeckError(f"ngspice failed in {folder}; see deck.log")
    try:
        results = parse((folder / "deck.log").read_text(errors="replace"))
    except DeckError as error:
        raise DeckError(f"{error} (in {folder}/deck.log)") from None
    seconds = usage.ru_utime + usage.ru_stime
    (folder / "cpu").write_text(f"{seconds:.3f}\n")
    return results, seconds
