import json
import math
import os
import re
import sys
from collections import defaultdict
from pathlib import Path

ROWS = 64
# the drawn final stage may differ from the report's by its fingers' rounding to the grid
TOLERANCE = 0.01
WORDLINE = re.compile(r"WL(\d+)(?:__|$)")
MODELS = {"sg13_lv_nmos": "inv_wn", "sg13_lv_pmos": "inv_wp"}


def report(path):
    path = Path(path)
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise ValueError(f"no sizing report {path}; run make first") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is not a sizing report ({error})") from None


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{what} is {value!r}, not a number")
    return float(value)


def area_saving(path):
    """The chosen sizing's area saving against the speed-optimal one, in percent, from a sizing report."""
    try:
        value = report(path)["area_saving_pct"]
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path} holds no area saving ({error!r})") from None
    return number(value, f"{path}: the area saving")


def final_stage(path):
    """The chosen sizing's drawn final inverter, {"inv_wn": um, "inv_wp": um}."""
    try:
        found = report(path)
        drawn = found["methods"][found["chosen"]]["wldrv2"]
        return {name: number(drawn[name], f"{path}: {name}") for name in MODELS.values()}
    except (KeyError, TypeError) as error:
        raise ValueError(f"{path} holds no drawn final stage ({error!r})") from None


def wordline_widths(path):
    """{(row, size name): total width in um} of the lv devices whose drain or source is on a wordline, from a
    flat netlist such as signoff's extraction."""
    path = Path(path)
    try:
        text = path.read_text()
    except (FileNotFoundError, UnicodeDecodeError) as error:
        raise ValueError(f"no readable netlist {path} ({error})") from None
    found = defaultdict(float)
    for number_, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 4 or nodes[-1] not in MODELS:
            continue
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        try:
            width = float(values["w"].removesuffix("u"))
        except (KeyError, ValueError):
            raise ValueError(f"{path} line {number_}: no width in {line.strip()[:60]!r}") from None
        for net in (nodes[0], nodes[2]):
            if match := WORDLINE.match(net):
                found[int(match.group(1)), MODELS[nodes[-1]]] += width
                break
    return found


def check_drawn(netlist, sizing):
    """Raise unless every wordline of the netlist is driven by the final stage of the sizing."""
    drawn, widths = final_stage(sizing), wordline_widths(netlist)
    for row in range(ROWS):
        for name, expected in drawn.items():
            width = widths.get((row, name), 0.0)
            if abs(width - expected) > TOLERANCE * expected:
                raise ValueError(f"WL{row}: {name} is {width:.3f} um in {netlist}, where the sizing draws "
                                 f"{expected:.3f} um, so the netlist is not this sizing's block")


def run(path, netlist=None):
    netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not netlist:
            raise ValueError("no netlist: give --netlist or run under signoff")
        check_drawn(netlist, path)
        value = area_saving(path)
    except ValueError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"area_saving_pct = {value:.4g}")
    return 0
