import json
import math
import sys
from pathlib import Path


def area_saving(path):
    """The chosen sizing's area saving against the speed-optimal one, in percent, from a sizing report."""
    path = Path(path)
    try:
        value = json.loads(path.read_text())["area_saving_pct"]
    except FileNotFoundError:
        raise ValueError(f"no sizing report {path}; run make first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ValueError(f"{path} holds no area saving ({error!r})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: the area saving is {value!r}, not a number")
    return float(value)


def run(path):
    try:
        value = area_saving(path)
    except ValueError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    print(f"area_saving_pct = {value:.4g}")
    return 0
