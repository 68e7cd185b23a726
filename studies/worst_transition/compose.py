import math

VALUES = 8
TRANSITIONS = VALUES * (VALUES - 1)
NAMES = ("race_a_late", "race_b_late", "slow_a_last", "slow_b_last")


class CompositionError(ValueError):
    pass


def circuit(values=VALUES, start=0):
    """An Eulerian circuit of the complete directed graph on values, from start back to start: every ordered
    pair (x, y) with x != y is one step."""
    unused = {node: [other for other in reversed(range(values)) if other != node] for node in range(values)}
    stack, found = [start], []
    while stack:
        node = stack[-1]
        if unused[node]:
            stack.append(unused[node].pop())
        else:
            found.append(stack.pop())
    return found[::-1]


def walk(first, second):
    """Addresses of two field sequences of equal length, field A in the low bits."""
    if len(first) != len(second):
        raise CompositionError(f"field sequences of {len(first)} and {len(second)} values")
    return [a + VALUES * b for a, b in zip(first, second)]


def table(entries, field="the field"):
    """{(from, to): (fall_ps, rise_ps)} of a field's entries, each {from, to, fall_ps, rise_ps}; every one of the
    56 transitions exactly once, with finite times."""
    if not isinstance(entries, list):
        raise CompositionError(f"{field}: transitions are not a list")
    found = {}
    for entry in entries:
        try:
            old, new, fall, rise = entry["from"], entry["to"], entry["fall_ps"], entry["rise_ps"]
        except (KeyError, TypeError):
            raise CompositionError(f"{field}: {entry!r} is not a transition with from, to, fall_ps and "
                                   f"rise_ps") from None
        if any(isinstance(value, bool) or not isinstance(value, int) or not 0 <= value < VALUES
               for value in (old, new)) or old == new:
            raise CompositionError(f"{field}: {old!r} -> {new!r} is not a transition of a 3-bit field")
        if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               for value in (fall, rise)):
            raise CompositionError(f"{field}: {old} -> {new} has fall {fall!r} and rise {rise!r}")
        if (old, new) in found:
            raise CompositionError(f"{field}: {old} -> {new} twice")
        found[(old, new)] = (float(fall), float(rise))
    if len(found) != TRANSITIONS:
        missing = [(x, y) for x in range(VALUES) for y in range(VALUES) if x != y and (x, y) not in found]
        raise CompositionError(f"{field}: {len(found)} of {TRANSITIONS} transitions, "
                               f"{' '.join(f'{x}->{y}' for x, y in missing[:4])} missing")
    return found


def latest_fall(times):
    """The transition whose old line falls latest; of equal times the lowest (from, to)."""
    return min(times, key=lambda pair: (-times[pair][0], pair))


def earliest_rise(times):
    """The transition whose new line rises earliest; of equal times the lowest (from, to)."""
    return min(times, key=lambda pair: (times[pair][1], pair))


def latest_rise(times, bound=math.inf):
    """The transition whose new line rises latest but not after bound; of equal times the lowest (from, to)."""
    under = [pair for pair in times if times[pair][1] <= bound]
    if not under:
        raise CompositionError(f"no transition rises by {bound:g} ps")
    return min(under, key=lambda pair: (-times[pair][1], pair))


def change(name, a, b):
    return {"name": name, "from": a[0] + VALUES * b[0], "to": a[1] + VALUES * b[1]}


def race(name, late, early, late_field):
    """The change whose late field's old line falls latest while the other field's new line rises earliest."""
    fall, rise = latest_fall(late), earliest_rise(early)
    a, b = (fall, rise) if late_field == "a" else (rise, fall)
    composed = {"late": late_field, "late_transition": list(fall), "early_transition": list(rise),
                "fall_ps": late[fall][0], "rise_ps": early[rise][1], "overlap_ps": late[fall][0] - early[rise][1]}
    return change(name, a, b), composed


def race_row(change, late):
    """The unselected row of a race change that sees both inputs high: the late field's old value with the
    other field's new one."""
    old, new = change["from"], change["to"]
    if late == "a":
        return old % VALUES + VALUES * (new // VALUES)
    if late == "b":
        return new % VALUES + VALUES * (old // VALUES)
    raise CompositionError(f"no field {late!r}")


def slowest(name, last, other, last_field):
    """The change whose last field's new line rises latest, with the other field's latest rise not after it."""
    first = latest_rise(last)
    second = latest_rise(other, last[first][1])
    a, b = (first, second) if last_field == "a" else (second, first)
    composed = {"last": last_field, "last_transition": list(first), "other_transition": list(second),
                "rise_ps": last[first][1], "other_rise_ps": other[second][1]}
    return change(name, a, b), composed


def compose(fields):
    """The four changes of a case from its fields' transitions ({"a": entries, "b": entries}), in NAMES order:
    [{name, from, to}] and {name: composed times}."""
    if not isinstance(fields, dict) or set(fields) != {"a", "b"}:
        raise CompositionError(f"fields {sorted(fields) if isinstance(fields, dict) else fields!r}, not a and b")
    a, b = table(fields["a"], "field a"), table(fields["b"], "field b")
    picks = [race(NAMES[0], a, b, "a"), race(NAMES[1], b, a, "b"),
             slowest(NAMES[2], a, b, "a"), slowest(NAMES[3], b, a, "b")]
    return [found for found, _ in picks], {found["name"]: composed for found, composed in picks}
