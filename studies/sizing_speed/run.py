"""Benchmark of `rowdec size` for rowdec64: the time of every method with the drawn route and the area curve, and
the profile of its slowest steps. It is a study and does not gate CI.

    python3 studies/sizing_speed/run.py [--build build] [--profile N]

It needs the gate tables of every corner in BUILD/gates (make gates), and writes nothing into the tree."""
import argparse
import cProfile
import io
import pstats
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rowdec.sizing import model, report  # noqa: E402

LIMITS = ROOT / "signoff" / "rowdec64.limits.toml"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--profile", type=int, default=12, help="rows of the profile to print, by cumulative time")
    args = parser.parse_args(argv)
    profile = cProfile.Profile()
    started, cpu = time.monotonic(), time.process_time()
    profile.enable()
    found = report.size(model.Decoder(), LIMITS, args.build, drawn_route=True, allowance=report.ALLOWANCE_PCT)
    profile.disable()
    wall, used = time.monotonic() - started, time.process_time() - cpu
    chosen = found["methods"][found["chosen"]]
    print(f"rowdec size of rowdec64: {wall:.1f} s wall, {used:.1f} CPU s, {found['passes']} passes, "
          f"{len(found['curve'])} curve targets; chosen area {chosen['area']['total_um2']:.1f} um2 (the profiler "
          f"slows the run)")
    text = io.StringIO()
    pstats.Stats(profile, stream=text).sort_stats("cumulative").print_stats(args.profile)
    print(text.getvalue())
    return 0


if __name__ == "__main__":
    sys.exit(main())
