import dataclasses


@dataclasses.dataclass(frozen=True)
class Junctions:
    """Drain and source areas in nm2 and perimeters in nm of one schematic device, summed over its fingers."""

    drain_area: float = 0
    source_area: float = 0
    drain_perimeter: float = 0
    source_perimeter: float = 0

    def __add__(self, other):
        return Junctions(*(one + two for one, two in zip(dataclasses.astuple(self), dataclasses.astuple(other))))

    def __str__(self):
        return (f"ad={_area(self.drain_area)} as={_area(self.source_area)} "
                f"pd={_length(self.drain_perimeter)} ps={_length(self.source_perimeter)}")


def _area(square_nm):
    return f"{square_nm / 1e6:.6f}".rstrip("0").rstrip(".") + "p"


def _length(nm):
    return f"{nm / 1000:.4f}".rstrip("0").rstrip(".") + "u"


def regions(nodes, reach, length, width):
    """(area, perimeter) of each node's diffusion region in one strip of fingers of this width.

    A region runs from the strip's end, `reach` past the end node, or from the gate edge before the node to the
    gate edge after it. Its perimeter is the whole outline, gate edges included, as Magic counts it."""
    if len(nodes) < 2 or any(one >= two for one, two in zip(nodes, nodes[1:])):
        raise ValueError(f"a strip needs two or more nodes in order, not {nodes}")
    gates = [(one + two) / 2 for one, two in zip(nodes, nodes[1:])]
    found = []
    for index in range(len(nodes)):
        left = nodes[0] - reach if index == 0 else gates[index - 1] + length / 2
        right = nodes[-1] + reach if index == len(gates) else gates[index] - length / 2
        if right <= left or width <= 0:
            raise ValueError(f"the region of the node at x = {nodes[index]} nm is empty")
        found.append(((right - left) * width, 2 * (right - left + width)))
    return found


def strip(nodes, nets, devices, reach, length, width):
    """{instance: Junctions} of the fingers of one diffusion strip.

    `nets` names the net of each node, and `devices` gives (instance, drain net) for the gate between nodes j
    and j + 1. A region beside two gates goes half to each, area and perimeter alike, which is how Magic's
    extraction splits a shared region between the fingers that it extracts as devices of their own."""
    if len(nets) != len(nodes) or len(devices) != len(nodes) - 1:
        raise ValueError(f"{len(nodes)} nodes need as many nets and one device fewer, not {len(nets)} and "
                         f"{len(devices)}")
    shares = []
    for index, (area, perimeter) in enumerate(regions(nodes, reach, length, width)):
        beside = (index > 0) + (index < len(devices))
        shares.append((area / beside, perimeter / beside))
    found = {}
    for index, (name, drain) in enumerate(devices):
        sides = [(nets[index], shares[index]), (nets[index + 1], shares[index + 1])]
        drains = [share for net, share in sides if net == drain]
        sources = [share for net, share in sides if net != drain]
        if len(drains) != 1:
            raise ValueError(f"{name}: its drain {drain} is not on exactly one side of its finger between "
                             f"x = {nodes[index]} and {nodes[index + 1]} nm")
        (drain_area, drain_perimeter), (source_area, source_perimeter) = drains[0], sources[0]
        finger = Junctions(drain_area, source_area, drain_perimeter, source_perimeter)
        found[name] = found.get(name, Junctions()) + finger
    return found


def merged(*strips):
    """The junctions of several strips, each device's fingers summed over all of them."""
    found = {}
    for one in strips:
        for name, junctions in one.items():
            found[name] = found.get(name, Junctions()) + junctions
    return found
