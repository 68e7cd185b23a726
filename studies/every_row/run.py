import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "worst_transition"))

import bench
import rows
from bench import ROOT, walk

BUILD = ROOT / "build" / "studies" / "every_row"
FIXTURE = ROOT / "tests" / "fixtures" / "worst_transition.json"
GENERATOR = "studies/every_row/run.py"
SLOWEST = ("slow_a_last", "slow_b_last")
FIGURES = (("delay", "delay_ps"), ("rise", "rise_ps"), ("glitch", "glitch_mv"))
LIMIT_PCT = 1.0


def study(case):
    """The worst-transition study's changes of a case, as (name, from, to)."""
    if not FIXTURE.exists():
        raise walk.WalkError(f"no {FIXTURE.relative_to(ROOT)}; run studies/worst_transition/run.py first")
    cases = json.loads(FIXTURE.read_text())["cases"]
    if case.name not in cases:
        raise walk.WalkError(f"{FIXTURE.relative_to(ROOT)} has no case {case.name}")
    return [(change["name"], change["from"], change["to"]) for change in cases[case.name]["changes"]]


def lists(case):
    """The address lists of a case: the every-row walk and the signoff walk at the case's corner."""
    required = [(old, new) for name, old, new in study(case) if name in SLOWEST]
    return {"every_row": rows.chain(rows.complements(walk.ROWS), required), "signoff": walk.addresses(case.corner)}


def chunk_run(case, label, first, addresses, lead, period, standin):
    folder = BUILD / case.name / f"{label}_{first:03d}"
    text, load, _ = bench.render(case, addresses, period, folder, standin, f"{label} from change {first}",
                                 lines=False)
    seconds = walk.simulate(text, folder)
    waves = walk.read_waves(folder / "walk.txt", walk.vectors())
    results, notes = walk.measure(waves, walk.steps(addresses, period), bench.corner(case).vdd, period)
    results = results[lead:]
    for result in results:
        result["change"] += first - 1 - lead
    # the notes number the changes of this run from 1, its lead change included
    return {"first": first, "addresses": addresses, "lead": lead, "cpu_s": seconds, "results": results,
            "notes": [f"{folder.name}: {note}" for note in notes], "load": load}


def worst(results):
    return {name: walk.worst(results, key) for name, key in FIGURES}


def summary(runs):
    results = [result for one in runs for result in one["results"]]
    return {"changes": len(results), "cpu_s": sum(one["cpu_s"] for one in runs),
            "chunks": [{"first": one["first"], "changes": len(one["results"]), "lead": one["lead"],
                        "cpu_s": one["cpu_s"]} for one in runs],
            "notes": [note for one in runs for note in one["notes"]],
            "worst": {name: {key: found[key] for key in ("change", "old", "new", "delay_ps", "rise_ps", "glitch_mv",
                                                         "victim")}
                      for name, found in worst(results).items()},
            "load": sorted({one["load"] for one in runs}), "results": results}


def compare(every, other):
    """Each worst figure of another list against the every-row walk's, in percent of the every-row figure."""
    found = {}
    for name, key in FIGURES:
        mine, theirs = every["worst"][name][key], other["worst"][name][key]
        found[name] = (theirs - mine) / mine * 100
    return found


def within(differences):
    return all(abs(value) <= LIMIT_PCT for value in differences.values())


def show(name, result):
    every = result["every_row"]
    print(f"{name}: period {result['period_ps']} ps, load {', '.join(every['load'])}")
    for label, found in result["lists"].items():
        worst_of = found["worst"]
        chunks = " ".join(f"{one['cpu_s']:.0f}" for one in found["chunks"])
        print(f"  {label:14s} {found['changes']:3d} changes  delay {worst_of['delay']['delay_ps']:6.1f} ps "
              f"({worst_of['delay']['old']}->{worst_of['delay']['new']})  rise {worst_of['rise']['rise_ps']:6.1f} ps "
              f"({worst_of['rise']['old']}->{worst_of['rise']['new']})  glitch {worst_of['glitch']['glitch_mv']:6.1f} "
              f"mV ({worst_of['glitch']['old']}->{worst_of['glitch']['new']} on WL{worst_of['glitch']['victim']})  "
              f"CPU {found['cpu_s']:.0f} s [{chunks}]")
        if label != "every_row":
            differences = result["differences"][label]
            verdict = "within" if result["within"][label] else "outside"
            print(f"  {'':14s} against every_row: " + "  ".join(f"{key} {value:+.2f} %"
                                                                 for key, value in differences.items())
                  + f"  ({verdict} {LIMIT_PCT:g} %)")
        for note in found["notes"]:
            print(f"  {'':14s} {note}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="every row from its complement, against the signoff walk's list")
    parser.add_argument("--cases", nargs="+", choices=list(bench.CASES), default=list(bench.CASES))
    parser.add_argument("--standin", action="store_true", help="the stand-in wordline load, not the tool's")
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    parser.add_argument("--size", type=int, default=rows.CHANGES, help="changes a chunk")
    args = parser.parse_args(argv)
    when = bench.stamp(GENERATOR, sys.argv[1:] if argv is None else argv)

    # every chunk of every case is one job; the extracted ones and then the longest go first
    jobs, periods = [], {}
    for name in args.cases:
        case = bench.CASES[name]
        periods[name] = walk.period_ps(walk.predicted(bench.SIZING, case.corner))
        for label, addresses in lists(case).items():
            # the signoff walk runs whole, as signoff runs it
            parts = rows.chunks(addresses, args.size) if label == "every_row" else [(1, addresses, 0)]
            jobs += [(case, label, *part) for part in parts]
    jobs.sort(key=lambda job: (job[0].netlist != "extracted", -len(job[3])))
    # each run in a process of its own, because a process counts the CPU time of every child it reaps
    with ProcessPoolExecutor(args.jobs) as pool:
        running = [(job, pool.submit(chunk_run, *job, periods[job[0].name], args.standin)) for job in jobs]

    failed = False
    for name in args.cases:
        done = {}
        try:
            for (case, label, *_), future in running:
                if case.name == name:
                    done.setdefault(label, []).append(future.result())
        except (walk.WalkError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
            continue
        found = {label: summary(sorted(runs, key=lambda one: one["first"]))
                 for label, runs in sorted(done.items(), key=lambda item: item[0] != "every_row")}
        result = {"corner": bench.CASES[name].corner, "netlist": bench.CASES[name].netlist, "run": when,
                  "period_ps": periods[name], "every_row": found["every_row"], "lists": found,
                  "differences": {label: compare(found["every_row"], other)
                                  for label, other in found.items() if label != "every_row"}}
        result["within"] = {label: within(differences) for label, differences in result["differences"].items()}
        (BUILD / name).mkdir(parents=True, exist_ok=True)
        (BUILD / name / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        show(name, result)
        if not all(result["within"].values()):
            print(f"{name}: the signoff list misses the every-row walk by more than {LIMIT_PCT:g} %", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
