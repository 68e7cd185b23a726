from collections import defaultdict

import numpy

from reduce import GROUND, NetlistError, nets_of


def label(node):
    return node.split("__")[0]


def groups(netlist, port):
    """{(model, channel net, gate net, first device): [device names]} of the devices whose channel ends on the
    port's net, parallel fingers together."""
    nets = nets_of(netlist)
    found = defaultdict(list)
    for device in netlist.devices:
        d, g, s, _ = device.nodes
        if nets[port] in (nets[d], nets[s]) and nets[d] != nets[s]:
            other = s if nets[d] == nets[port] else d
            found[device.model, device.values.get("w"), label(other), label(g)].append(device.name)
    return {(model, other, gate, names[0]): names for (model, _, other, gate), names in found.items()}


def to_port(netlist, port, named):
    """{group: ohms} from the port to each group of devices, with the group's current shared equally by its
    devices' channel ends on the port's net."""
    nets = nets_of(netlist)
    net = nets[port]
    nodes = sorted({node for a, b, _ in netlist.resistors for node in (a, b) if nets[node] == net and node != port})
    if not nodes:
        return {key: 0.0 for key in named}
    index = {node: n for n, node in enumerate(nodes)}
    matrix = numpy.zeros((len(nodes), len(nodes)))
    for a, b, ohms in netlist.resistors:
        if nets[a] != net or GROUND in (a, b):
            continue
        for one, other in ((a, b), (b, a)):
            if one in index:
                matrix[index[one], index[one]] += 1 / ohms
                if other in index:
                    matrix[index[one], index[other]] -= 1 / ohms
    devices = {device.name: device for device in netlist.devices}
    currents = numpy.zeros((len(nodes), len(named)))
    for column, names in enumerate(named.values()):
        for name in names:
            d, _, s, _ = devices[name].nodes
            end = d if nets[d] == net else s
            if end != port:
                currents[index[end], column] += 1 / len(names)
    try:
        voltages = numpy.linalg.solve(matrix, currents)
    except numpy.linalg.LinAlgError:
        raise NetlistError(f"the resistor network of {port} is singular") from None
    return {key: float(currents[:, column] @ voltages[:, column]) for column, key in enumerate(named)}
