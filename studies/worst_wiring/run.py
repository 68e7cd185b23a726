import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rowdec import layout
from rowdec.sizing import gates

BUILD = ROOT / "build" / "studies" / "worst_wiring"
LIMITS = ROOT / "signoff" / "rowdec64.limits.toml"
def models():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def walk(netlist, folder, corner_name):
    """The signoff walk of the corner on a netlist, run as signoff runs its command: its printed figures."""
    corner = gates.corner_named(LIMITS, corner_name)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner.name}, worst-case wiring extraction",
                                 f".lib {models() / 'cornerMOSlv.lib'} mos_{corner.process}",
                                 f".lib {models() / 'cornerRES.lib'} res_{corner.res}",
                                 f".lib {models() / 'cornerCAP.lib'} cap_{corner.cap}",
                                 ".option seed=1", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ""]))
    environment = dict(os.environ, SIGNOFF_CORNER=corner.name, SIGNOFF_VDD=f"{corner.vdd:g}",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    done = subprocess.run([sys.executable, "-m", "rowdec", "bench", "walk"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    (folder / "walk.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise RuntimeError(f"the walk failed; see {folder / 'walk.log'}")
    return done.stdout


def on_signoff_basis(netlist):
    """A copy of the netlist beside it with pre_layout=0 on every MOS device, as signoff sets it."""
    lines, count = [], 0
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and any(word.startswith("sg13_lv_") for word in words):
            if any(word.startswith("pre_layout=") for word in words):
                raise RuntimeError(f"'{line[:60]}' sets pre_layout already")
            line, count = f"{line} pre_layout=0", count + 1
        lines.append(line)
    if not count:
        raise RuntimeError(f"no MOS device in {netlist}")
    out = Path(netlist).with_name("basis0.spice")
    out.write_text("\n".join(lines) + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="the signoff walk on Magic's worst-case wiring extraction")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "rowdec64.gds"))
    parser.add_argument("--name", default="block", help="a folder name for this block under the study's build")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--style", default="hrhc", choices=["hrhc", "lrlc", "hrlc", "lrhc"])
    parser.add_argument("--basis", type=int, default=1, choices=[0, 1],
                        help="pre_layout of the block's devices: 1 as Magic writes them (the kit's default), 0 as "
                             "signoff sets them")
    args = parser.parse_args(argv)
    folder = BUILD / args.name / f"{args.corner}_{args.style}" / f"basis{args.basis}"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = layout.extract_rc(args.gds, "rowdec64", folder, args.style)
    if args.basis == 0:
        netlist = on_signoff_basis(netlist)
    print(walk(netlist, folder, args.corner), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
