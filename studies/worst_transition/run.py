import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

import bench
import compose
from bench import ROOT, walk

BUILD = ROOT / "build" / "studies" / "worst_transition"
FIXTURE = ROOT / "tests" / "fixtures" / "worst_transition.json"
GENERATOR = "studies/worst_transition/run.py"
# the lines settle well within this period at every corner; each window checks it
SWEEP_PS = 1000
SETTLED = 0.1


def level(times, values, at):
    # the last window ends at the stop time, which the sum of the schedule can overshoot by a rounding error
    if times[-1] < at <= times[-1] + walk.PICO:
        at = times[-1]
    for n in range(1, len(times)):
        if times[n - 1] <= at <= times[n]:
            return values[n - 1] + (values[n] - values[n - 1]) * (at - times[n - 1]) / (times[n] - times[n - 1])
    raise walk.WalkError(f"no sample at {at:g} s")


def lines(waves, addresses, period, vdd, nodes):
    """Per step, per field that changes: the 50 % fall of the old line and the 50 % rise of the new one, in ps
    from the step's source time. Every line must have settled to within 10 % of its rail by the next step."""
    times = waves["time"]
    found = []
    for n, step in enumerate(walk.steps(addresses, period), start=1):
        fields = {}
        for field, shift in (("a", 0), ("b", walk.FIELD)):
            old, new = step.old >> shift & compose.VALUES - 1, step.new >> shift & compose.VALUES - 1
            for value in range(compose.VALUES):
                settled = level(times, waves[f"v({nodes[f'p{field}{value}']})"], step.stop)
                high = settled > (1 - SETTLED) * vdd
                low = settled < SETTLED * vdd
                if not (high if value == new else low):
                    raise walk.WalkError(f"change {n} ({step.old} -> {step.new}): p{field}{value} is at "
                                         f"{settled:.3f} V at the end of its window")
            if old == new:
                continue
            fall = walk.crossing(times, waves[f"v({nodes[f'p{field}{old}']})"], vdd / 2, step.start, step.stop,
                                 rising=False)
            rise = walk.crossing(times, waves[f"v({nodes[f'p{field}{new}']})"], vdd / 2, step.start, step.stop)
            if fall is None or rise is None:
                raise walk.WalkError(f"change {n} ({step.old} -> {step.new}): p{field}{old} or p{field}{new} did "
                                     f"not cross 50 % in its window")
            fields[field] = {"from": old, "to": new, "fall_ps": (fall - step.start) / walk.PICO,
                             "rise_ps": (rise - step.start) / walk.PICO}
        found.append(fields)
    return found


def simulate(case, addresses, period, folder, standin, title):
    text, label, nodes = bench.render(case, addresses, period, folder, standin, title)
    seconds = walk.simulate(text, folder)
    waves = walk.read_waves(Path(folder) / "walk.txt", walk.vectors(bench.vectors(nodes)))
    return waves, seconds, label, nodes


def sweep(case, standin):
    """Both fields over every transition in one run: {"a": entries, "b": entries}, CPU s, load, probes."""
    first = compose.circuit()
    second = first[::-1]
    addresses = compose.walk(first, second)
    waves, seconds, label, nodes = simulate(case, addresses, SWEEP_PS, BUILD / case.name / "sweep", standin,
                                            f"worst-transition sweep, {case.name}")
    measured = lines(waves, addresses, SWEEP_PS, bench.corner(case).vdd, nodes)
    fields = {field: [step[field] for step in measured] for field in ("a", "b")}
    return fields, seconds, label, nodes


def positions(addresses, required):
    """The step number (from 1) of each required change in a chained walk, matched in order."""
    found, n = [], 0
    pairs = list(zip(addresses, addresses[1:]))
    for pair in required:
        while n < len(pairs) and pairs[n] != pair:
            n += 1
        if n == len(pairs):
            raise walk.WalkError(f"change {pair[0]} -> {pair[1]} is not in the walk")
        found.append(n + 1)
        n += 1
    return found


def confirm(case, changes, composed, standin):
    """The four changes chained in one walk at the access period, each with its wordline figures and its lines,
    and for a race the peak on its own victim row."""
    required = [(found["from"], found["to"]) for found in changes]
    addresses = walk.chain(required, required[0][0])
    found = bench.corner(case)
    period = walk.period_ps(walk.predicted(bench.SIZING, found.name))
    waves, seconds, _, nodes = simulate(case, addresses, period, BUILD / case.name / "confirm", standin,
                                        f"worst-transition confirmation, {case.name}")
    walk_steps = walk.steps(addresses, period)
    results, notes = walk.measure(waves, walk_steps, found.vdd, period)
    measured = lines(waves, addresses, period, found.vdd, nodes)
    figures = {}
    for one, n in zip(changes, positions(addresses, required)):
        result = results[n - 1]
        figures[one["name"]] = {"change": n, "delay_ps": result["delay_ps"], "rise_ps": result["rise_ps"],
                                "glitch_mv": result["glitch_mv"], "victim": result["victim"],
                                "lines": measured[n - 1]}
        if "late" in composed[one["name"]]:
            row, step = compose.race_row(one, composed[one["name"]]["late"]), walk_steps[n - 1]
            peaks = [walk.peak(waves["time"], waves[f"v({node}{row})"], step.start, step.stop)
                     for node in ("wl", "far")]
            if None in peaks:
                raise walk.WalkError(f"change {n}: no sample of WL{row} in its window")
            figures[one["name"]].update(race_row=row, race_row_mv=max(peaks) * 1e3)
    return {"addresses": addresses, "period_ps": period, "cpu_s": seconds, "notes": notes, "figures": figures}


def run_case(case, standin, when):
    fields, sweep_seconds, label, nodes = sweep(case, standin)
    changes, composed = compose.compose(fields)
    confirmed = confirm(case, changes, composed, standin)
    result = {"corner": case.corner, "netlist": case.netlist, "load": label, "run": when,
              "sweep": {"period_ps": SWEEP_PS, "cpu_s": sweep_seconds}, "probes": nodes,
              "changes": changes, "composed": composed, "confirmed": confirmed, "transitions": fields}
    path = BUILD / case.name / "result.json"
    path.write_text(json.dumps(result, indent=1) + "\n")
    return result


def fixture():
    """The fixture from every case's last result."""
    cases = {}
    for name in bench.CASES:
        path = BUILD / name / "result.json"
        if not path.exists():
            raise walk.WalkError(f"case {name} has no result {path}; run it first")
        result = json.loads(path.read_text())
        cases[name] = {key: result[key] for key in ("corner", "netlist", "load", "run", "changes", "composed")}
        cases[name]["confirmed"] = {key: result["confirmed"][key]
                                    for key in ("addresses", "period_ps", "notes", "figures")}
        cases[name]["transitions"] = result["transitions"]
        if result["netlist"] == "extracted":
            cases[name]["probes"] = result["probes"]
    FIXTURE.parent.mkdir(parents=True, exist_ok=True)
    FIXTURE.write_text(json.dumps({"generator": GENERATOR, "cases": cases}, indent=1) + "\n")
    return cases


def show(name, result):
    print(f"{name} ({result['netlist']}, {result['load']}): sweep {result['sweep']['cpu_s']:.0f} CPU s, "
          f"confirmation {result['confirmed']['cpu_s']:.0f} CPU s at {result['confirmed']['period_ps']} ps")
    for one in result["changes"]:
        composed, figures = result["composed"][one["name"]], result["confirmed"]["figures"][one["name"]]
        if "overlap_ps" in composed:
            times = f"fall {composed['fall_ps']:6.1f}  rise {composed['rise_ps']:6.1f}  overlap " \
                    f"{composed['overlap_ps']:6.1f} ps"
        else:
            times = f"rise {composed['rise_ps']:6.1f}  other {composed['other_rise_ps']:6.1f} ps          "
        print(f"  {one['name']:12s} {one['from']:2d} -> {one['to']:2d}  {times}  delay {figures['delay_ps']:6.1f} ps"
              f"  rise {figures['rise_ps']:6.1f} ps  glitch {figures['glitch_mv']:6.1f} mV on WL{figures['victim']}"
              + (f" (WL{figures['race_row']} {figures['race_row_mv']:.1f} mV)" if "race_row" in figures else ""))
    for note in result["confirmed"]["notes"]:
        print(f"  {note}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="predecode line times over every transition of each field")
    parser.add_argument("--cases", nargs="+", choices=list(bench.CASES), default=list(bench.CASES))
    parser.add_argument("--standin", action="store_true", help="the stand-in wordline load, not the tool's")
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    args = parser.parse_args(argv)
    when = bench.stamp(GENERATOR, sys.argv[1:] if argv is None else argv)
    # the extracted case is the longest run, so it goes first
    order = sorted(args.cases, key=lambda name: bench.CASES[name].netlist != "extracted")
    # each run in a process of its own, because a process counts the CPU time of every child it reaps
    with ProcessPoolExecutor(args.jobs) as pool:
        running = {name: pool.submit(run_case, bench.CASES[name], args.standin, when) for name in order}
    failed = False
    for name in args.cases:
        try:
            show(name, running[name].result())
        except (walk.WalkError, compose.CompositionError, ValueError) as error:
            print(f"{name}: {error}", file=sys.stderr)
            failed = True
    if failed:
        return 1
    try:
        fixture()
    except walk.WalkError as error:
        print(f"fixture not written: {error}", file=sys.stderr)
        return 1
    print(f"wrote {FIXTURE.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
