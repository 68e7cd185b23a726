import re
from pathlib import Path

from ..cells import rowdec64
from .rails import number

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
TOLERANCE = 0.01
# schematic devices by subcircuit and instance name
SCHEMATIC = {
    f"{rowdec64.NAME}_leaf": [(r"XN[AB]\d+_\d+|XP[AB]\d+", "leaf NAND2"), (r"X[NP]I\d+", "leaf inverter")],
    f"{rowdec64.NAME}_line": [(r"XN[1-4]_\d+|XP[1-4]", "NAND4"), (r"X[NP]D", "predecode driver")],
    f"{rowdec64.NAME}_address": [(r"X[NP]1", "address input"), (r"X[NP]2", "address second"),
                                 (r"X[NP]T", "transmission gate")],
    f"{rowdec64.NAME}_enable": [(r"X[NP]1", "EN input"), (r"X[NP]2", "EN second")],
}
# extracted devices by the net on their gate, as signoff names it (the part before "__")
EXTRACTED = [(r"p[ab]\d+", "leaf NAND2"), (r"xl\d+_y[01]", "leaf inverter"), (r"[ab][tc]\d+|enable", "NAND4"),
             (r"xp[ab]\d+_z", "predecode driver"), (r"A\d+", "address input"), (r"xa[ab]\d+_ab", "address second"),
             (r"VDD|VSS", "transmission gate"), (r"EN", "EN input"), (r"xen_e", "EN second")]


def _lines(path):
    """(line number, words) of every line of a SPICE file but comments, with continuations joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except (FileNotFoundError, IsADirectoryError, UnicodeDecodeError) as error:
        raise ValueError(f"can't read the netlist {path}: {error}") from None
    found = []
    for count, raw in enumerate(text.splitlines(), start=1):
        if raw.startswith("+") and found:
            found[-1] = (found[-1][0], found[-1][1] + raw[1:].split())
        elif raw.strip() and not raw.lstrip().startswith("*"):
            found.append((count, raw.split(" $")[0].split()))
    return found


def _device(words, where):
    """(model, nets, {parameter: value}) of a kit MOS line, or None for any other line."""
    plain = [word for word in words[1:] if "=" not in word]
    if not words[0][0] in "Xx" or not plain or plain[-1] not in MODELS:
        return None
    if len(plain) != 5:
        raise ValueError(f"{where}: {words[0]} has {len(plain) - 1} nets, not drain, gate, source and bulk")
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    try:
        found = {name: number(values[name]) for name in ("ad", "as", "pd", "ps")}
        found["ng"] = int(values.get("ng", "1"))
    except KeyError as error:
        raise ValueError(f"{where}: {words[0]} gives no {error.args[0]}") from None
    except ValueError as error:
        raise ValueError(f"{where}: {words[0]}: {error}") from None
    if found["ng"] < 1 or any(found[name] <= 0 for name in ("ad", "as", "pd", "ps")):
        raise ValueError(f"{where}: {words[0]} has a junction or finger count that is not positive")
    return plain[-1], plain[:-1], found


def _add(totals, kind, values):
    fingers, area, perimeter = totals.get(kind, (0, 0.0, 0.0))
    totals[kind] = (fingers + values["ng"], area + (values["ad"] + values["as"]) * 1e12,
                    perimeter + (values["pd"] + values["ps"]) * 1e6)


def schematic_totals(path, top=rowdec64.NAME):
    """{(kind, n or p): (fingers, AD + AS in um2, PD + PS in um)} of every device under the top subcircuit of the
    schematic, each subcircuit counted once for every instance of it."""
    cells, body = {}, None
    for count, words in _lines(path):
        if words[0].lower() == ".subckt":
            body = cells.setdefault(words[1], [])
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None:
            body.append((f"{path}:{count}", words))
    if top not in cells:
        raise ValueError(f"{path} holds no subcircuit {top}")
    totals = {}

    def walk(cell, depth):
        if depth > len(cells):
            raise ValueError(f"{path}: the subcircuits of {top} place each other in a loop")
        for where, words in cells[cell]:
            plain = [word for word in words[1:] if "=" not in word]
            if plain and plain[-1] in cells:
                walk(plain[-1], depth + 1)
                continue
            device = _device(words, where)
            if device is None:
                continue
            model, _, values = device
            kinds = [kind for pattern, kind in SCHEMATIC.get(cell, []) if re.fullmatch(pattern, words[0])]
            if len(kinds) != 1:
                raise ValueError(f"{where}: {words[0]} of {cell} is of no one kind of device")
            _add(totals, (kinds[0], MODELS[model]), values)

    walk(top, 0)
    return totals


def extracted_totals(path):
    """{(kind, n or p): (fingers, AD + AS in um2, PD + PS in um)} of a flat extracted netlist, each device's kind
    told by the net on its gate."""
    totals = {}
    for count, words in _lines(path):
        device = _device(words, f"{path}:{count}")
        if device is None:
            continue
        model, nets, values = device
        gate = nets[1].split("__")[0]
        kinds = [kind for pattern, kind in EXTRACTED if re.fullmatch(pattern, gate)]
        if len(kinds) != 1:
            raise ValueError(f"{path}:{count}: {words[0]} has {gate} on its gate, which names no one kind of device")
        _add(totals, (kinds[0], MODELS[model]), values)
    if not totals:
        raise ValueError(f"{path} holds no kit MOS device")
    return totals


def compare(schematic, extracted, tolerance=TOLERANCE):
    """Rows (kind, fingers, schematic and extracted area, schematic and extracted perimeter, worst relative
    difference) of two sets of totals, sorted by kind. Raises unless both hold the same kinds with the same
    fingers and every sum agrees within the tolerance of the extracted one."""
    if schematic.keys() != extracted.keys():
        odd = sorted(set(schematic) ^ set(extracted))
        raise ValueError(f"the schematic and the extraction differ in their kinds of device: {odd}")
    rows, wrong = [], []
    for kind in sorted(schematic):
        (fingers, area, perimeter), (found_fingers, found_area, found_perimeter) = schematic[kind], extracted[kind]
        if fingers != found_fingers:
            wrong.append(f"{' '.join(kind)}: {fingers} fingers in the schematic, {found_fingers} extracted")
            continue
        worst = max(abs(area - found_area) / found_area, abs(perimeter - found_perimeter) / found_perimeter)
        rows.append((kind, fingers, area, found_area, perimeter, found_perimeter, worst))
        if worst > tolerance:
            wrong.append(f"{' '.join(kind)}: AD + AS {area:.4f} against {found_area:.4f} um2, PD + PS "
                         f"{perimeter:.4f} against {found_perimeter:.4f} um, {100 * worst:.3g} % apart")
    if wrong:
        raise ValueError("; ".join(wrong))
    return rows
