import math

ROWS = 64
CHANGES = 12


class RowsError(ValueError):
    pass


def complements(rows=ROWS):
    """Each row r of the lower half, its complement and r again, then the next r: every row is reached from
    its complement address."""
    if rows < 2 or rows & (rows - 1):
        raise RowsError(f"{rows} rows is not a power of two")
    found = []
    for row in range(rows // 2):
        found += [row, rows - 1 - row, row]
    return found


def chain(addresses, required):
    """The addresses followed by every required (from, to) change that they do not already walk, each reached
    by a step to its from address where the walk is not already there."""
    if not addresses:
        raise RowsError("no addresses to chain from")
    walked = set(zip(addresses, addresses[1:]))
    found = list(addresses)
    for old, new in dict.fromkeys(required):
        if (old, new) in walked:
            continue
        if old == new:
            raise RowsError(f"{old} -> {new} is no change")
        if found[-1] != old:
            found.append(old)
        found.append(new)
        walked.add((old, new))
    return found


def chunks(addresses, size=CHANGES):
    """The walk split into runs of about size changes each: [(first change number, addresses, lead)].

    A change's delay depends on the change before it, so every run after the first starts one change early
    and that lead change is measured but not counted. Every change is then counted in exactly one run and
    follows the same change as in the whole walk."""
    changes = len(addresses) - 1
    if changes < 1:
        raise RowsError("a walk of fewer than two addresses has no change")
    if size < 1:
        raise RowsError(f"chunks of {size} changes")
    count = math.ceil(changes / size)
    bounds = [round(n * changes / count) for n in range(count + 1)]
    return [(start + 1, addresses[max(start - 1, 0):stop + 1], min(start, 1))
            for start, stop in zip(bounds, bounds[1:])]
