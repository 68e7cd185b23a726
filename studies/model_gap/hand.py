from pathlib import Path

from rowdec.benches import walk
from rowdec.cells import rowdec64
from rowdec.sizing.wires import WireError as HandError
from rowdec.sizing.wires import (address_net, coefficients, column_line, predecode_net, run_alongside,
                                 wordline_exit)


def figures(row, variant=""):
    """Hand figures of the wires on the selected row's paths, from the chosen sizing's frame and the kit's layer
    data."""
    try:
        sizes = rowdec64.read_sizes(Path(__file__).resolve().parents[2] / walk.SIZING)
    except ValueError as error:
        raise HandError(str(error)) from None
    f = rowdec64.frame(sizes)
    kit = coefficients(variant)
    found = {}
    for field, shift in (("a", 0), ("b", walk.FIELD)):
        value = row >> shift & rowdec64.LINES - 1
        selected = (field.upper(), value)
        for bit in range(rowdec64.BITS):
            key = f"{field}{'t' if value >> bit & 1 else 'c'}{bit}"
            found[key] = address_net(f, key, selected, kit)
        found[f"p{field}{value}"] = predecode_net(f, f"p{field}{value}", row, kit)
    found["enable"] = address_net(f, "enable", None, kit)
    found[f"WL{row}"] = wordline_exit(f, kit)
    return found
