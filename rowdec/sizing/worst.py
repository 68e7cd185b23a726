import math


class AddressError(ValueError):
    pass


def read(text, rows):
    """{address: delay} from lines `ADDRESS DELAY`, one for every address from 0 to rows - 1 exactly once."""
    delays = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 2:
            raise AddressError(f"line {number}: expected an address and a delay, not {line!r}")
        try:
            address, delay = int(words[0]), float(words[1])
        except ValueError:
            raise AddressError(f"line {number}: no address and delay in {line!r}") from None
        if not math.isfinite(delay) or delay < 0:
            raise AddressError(f"line {number}: delay {words[1]} is not a finite delay")
        if not 0 <= address < rows:
            raise AddressError(f"line {number}: address {address} is outside 0 to {rows - 1}")
        if address in delays:
            raise AddressError(f"line {number}: address {address} given twice")
        delays[address] = delay
    if missing := [address for address in range(rows) if address not in delays]:
        shown = ", ".join(map(str, missing[:8])) + (" ..." if len(missing) > 8 else "")
        raise AddressError(f"no delay for address {shown}")
    return delays


def worst(delays):
    """(address, delay) of the largest delay; of equal delays the lowest address."""
    if not delays:
        raise AddressError("no delays")
    for address, delay in delays.items():
        if delay is None or isinstance(delay, bool) or not isinstance(delay, (int, float)) or not math.isfinite(delay):
            raise AddressError(f"address {address} has no finite delay: {delay!r}")
    address = max(sorted(delays), key=lambda key: delays[key])
    return address, delays[address]
