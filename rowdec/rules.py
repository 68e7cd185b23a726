import argparse
import dataclasses
import functools
import json
import math
import os
import sys
from pathlib import Path

import klayout.db as db

# GDS layers of the kit (layers_def.drc)
LAYERS = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd_block": (7, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "psd": (14, 0),
    "ind": (27, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# wide-metal rules with their layer and key in the kit's rule values
SPACINGS = [
    ("M1.e", "metal1", "M1_e"),
    ("M1.f", "metal1", "M1_f"),
    *((f"M{number}.{letter}", f"metal{number}", f"Mn_{letter}") for number in range(2, 6) for letter in "ef"),
    ("TM2.bR", "topmetal2", "TM2_bR"),
]

# spaces are searched out to this multiple of the limit
WINDOW = 2

# corners of the coarse polygon that stands for a circle, and the first radius in um
COARSE = 16
START = 1.0

GDS_HEADER = b"\x00\x06\x00\x02"


class InputError(Exception):
    """A file or a kit file that can't be judged."""


@dataclasses.dataclass(frozen=True)
class Result:
    cell: str
    rule: str
    worst: float | None
    limit: float
    passed: bool
    location: tuple[float, float] | None
    text: str

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        where = f" at ({self.location[0]:.3f}, {self.location[1]:.3f})" if self.location else ""
        return f"{self.cell:<10} {self.rule:<7} {verdict:<4} {self.text}{where}"


def rule_values_path():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


@functools.cache
def rule_values():
    """The kit's rule values in um, by key (LU_b, M1_e, M1_e_w, M1_e_cr and so on)."""
    path = rule_values_path()
    try:
        values = json.loads(path.read_text())["drc_rules"]
        needed = ["LU_b"] + [key + suffix for _, _, key in SPACINGS for suffix in ("", "_w", "_cr")]
        return {key: float(values[key]) for key in needed}
    except (OSError, ValueError, KeyError, TypeError) as error:
        reason = error.strerror if isinstance(error, OSError) else f"{type(error).__name__}: {error}"
        raise InputError(f"{path}: the kit's rule values can't be read ({reason}), set PDK_ROOT") from None


def load(path):
    """The layout of a GDS stream and its single top cell."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise InputError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise InputError(f"{path}: unreadable GDS ({reason})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(sorted(cell.name for cell in tops)) or "none"
        raise InputError(f"{path}: {len(tops)} top cells ({names}), one is needed")
    return layout, tops[0]


def region(layout, cell, name):
    """The shapes of a layer in the cell and everything below it, flat."""
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def disc(radius, sides):
    """A polygon of the given number of corners on or just inside a circle of the radius in database units."""
    steps = (2 * math.pi * step / sides for step in range(sides))
    return db.Polygon([db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))) for angle in steps])


def fine_sides(radius):
    """Corners, a multiple of 4, of a polygon whose sides lie within 1 unit of a circle of the radius."""
    if radius < 2:
        return COARSE
    return max(COARSE, 4 * math.ceil(math.pi / math.acos(1 - 1 / radius) / 4))


def tie_reach(nplus, ties, limit, start):
    """Greatest distance in database units from a point of nplus to the nearest tie, and a piece of nplus that far."""
    # The ties grow by a polygon inscribed in the circle, its corners cut toward the centre onto the grid,
    # so the reach errs long. It is long by at most 1 unit of bisection, 1 unit where the polygon's sides
    # fall short of the circle and 1.4 units of cut corners, and the grid of the boolean adds about 1 unit
    # either way.
    def beyond(part, radius, sides):
        if sides is None:
            sides = fine_sides(radius)
        if radius <= 0:
            return part - ties
        around = db.Region()
        for piece in part.each():
            around.insert(piece.bbox().enlarged(radius, radius))
        return part - ties.interacting(around).minkowski_sum(disc(radius, sides))

    def search(left, low, high, sides, probes):
        """Close (low, high] in to one unit, doubling from start while high is None; also the areas left at each low."""
        kept = [(low, left)]
        while high is None or high - low > 1:
            if high is None:
                radius = 2 * low if low else start
            else:
                radius = probes.pop() if probes else (low + high) // 2
            rest = beyond(left, radius, sides)
            if rest.is_empty():
                high = radius
            else:
                low, left = radius, left.interacting(rest)
                kept.append((low, left))
        return low, high, kept

    # A coarse polygon brackets the reach and the fine one closes in on it. Areas covered at a radius are
    # left out at larger ones, so that the large radii, where the grown ties overlap most, see few areas.
    low, high, kept = search(nplus, 0, None, COARSE, [])
    low = max(0, int(low * math.cos(math.pi / COARSE)) - 2)
    left = [areas for radius, areas in kept if radius <= low][-1]

    # the limit is tried first, so that a reach of exactly the limit passes
    low, high, kept = search(left, low, high, None, [limit] if low < limit < high else [])

    left = kept[-1][1]
    farthest = beyond(left, low, None)
    return high, next((farthest if not farthest.is_empty() else left).each())


def centre(box, dbu):
    return round(box.center().x * dbu, 3), round(box.center().y * dbu, 3)


def latchup(path, layout, cell, values):
    dbu = layout.dbu
    activ = region(layout, cell, "activ")
    psd = region(layout, cell, "psd")
    nwell = region(layout, cell, "nwell")
    pwell_block = region(layout, cell, "pwell_block")

    # derivations of the kit deck
    nactiv = activ - (psd + region(layout, cell, "nsd_block"))
    pactiv = activ & psd
    nact_fet = nactiv - nwell - pwell_block
    ptap = pactiv - nwell - pwell_block
    ties = ptap.covering(region(layout, cell, "cont"))

    if nact_fet.is_empty():
        raise InputError(f"{path}: {cell.name} has no N+ area (Activ outside pSD and NWell) to check LU.b on")
    limit = values["LU_b"]
    if ties.is_empty():
        return Result(cell.name, "LU.b", None, limit, False, centre(nact_fet.bbox(), dbu),
                      "N+ Activ with no substrate tie (P+ Activ outside NWell holding a contact)")
    reach, farthest = tie_reach(nact_fet, ties, round(limit / dbu), round(START / dbu))
    worst = round(reach * dbu, 6)
    return Result(cell.name, "LU.b", worst, limit, worst <= limit, centre(farthest.bbox(), dbu),
                  f"greatest distance {worst:.3f} um from N+ Activ to a substrate tie, limit {limit:.3f} um")


def spacing(layout, cell, rule, layer, key, values):
    dbu = layout.dbu
    limit, width, run = values[key], values[key + "_w"], values[key + "_cr"]
    metal = region(layout, cell, layer)

    # wide lines as the deck finds them, an opening by half the width (inductors aside on TopMetal2)
    lines = metal - region(layout, cell, "ind") if rule == "TM2.bR" else metal
    half = round(width / dbu) // 2
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return Result(cell.name, rule, None, limit, True, None, f"no line wider than {width:.2f} um")

    window = round(WINDOW * limit / dbu)
    condition = f"beside a line wider than {width:.2f} um over a run above {run:.2f} um"
    pairs = metal.separation_check(wide, window, False, db.Metrics.Euclidian, None, round(run / dbu) + 1, None)
    nearest = min(pairs.each(), key=lambda pair: pair.distance(), default=None)
    if nearest is None:
        return Result(cell.name, rule, None, limit, True, None,
                      f"no space below {window * dbu:.3f} um {condition}, limit {limit:.3f} um")
    worst = round(nearest.distance() * dbu, 6)
    return Result(cell.name, rule, worst, limit, worst >= limit, centre(nearest.bbox(), dbu),
                  f"least space {worst:.3f} um {condition}, limit {limit:.3f} um")


def measure(path):
    """Results of LU.b and the wide-metal spacings on the single top cell of a GDS, flattened.

    Raises InputError when the file can't be judged.
    """
    values = rule_values()
    layout, cell = load(path)
    results = [latchup(path, layout, cell, values)]
    results += [spacing(layout, cell, rule, layer, key, values) for rule, layer, key in SPACINGS]
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m rowdec.rules",
                                     description="worst cases of LU.b and the wide-metal spacings on GDS files")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    args = parser.parse_args(argv)

    try:
        rule_values()
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    status = 0
    for path in args.files:
        try:
            results = measure(path)
        except InputError as error:
            print(f"rules: {error}", file=sys.stderr)
            status = 2
            continue
        for result in results:
            print(result.line())
        if not all(result.passed for result in results):
            status = max(status, 1)
    return status


if __name__ == "__main__":
    sys.exit(main())
