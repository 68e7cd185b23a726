from pathlib import Path

from .. import render
from ..cells import rowdec64

# standby is EN low, as between accesses, where every predecode line and wordline is held low whatever the address
EN = 0
# every address pin low, the leakiest address at typical on the schematic
ADDRESS = 0
DRIVER = {"wn": 2, "wp": 4, "l": 0.13}
# transient, in ns
STEP = 1
QUIET = 10
STOP = 20
# the quiet window's mean may leave the operating point's current by this fraction
DRIFT = 1e-3


def levels(address=ADDRESS):
    """Each address pin and EN with the level it is held at, 1 high and 0 low."""
    bits = 2 * rowdec64.BITS
    if isinstance(address, bool) or not isinstance(address, int) or not 0 <= address < 2 ** bits:
        raise ValueError(f"address {address!r} is not a row of {rowdec64.NAME} (0 to {2 ** bits - 1})")
    return [(f"a{bit}", address >> bit & 1) for bit in range(bits)] + [("en", EN)]


def deck(address=ADDRESS):
    ports = ["0" if port == "VSS" else port.lower() for port in rowdec64.PORTS]
    return render.render("leak.sp.j2", name=rowdec64.NAME, address=address, levels=levels(address), ports=ports,
                         driver=DRIVER, step=STEP, quiet=QUIET, stop=STOP, drift=DRIFT, abstol="1e-14",
                         gmin="1e-15")


def write(build="build"):
    path = Path(build) / rowdec64.NAME / "benches" / "leak.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck())
    return path
