# ----------------------------------------------------------------------------
# stress.py    Worst voltage across the 1.8 V devices of a run
# ----------------------------------------------------------------------------

import argparse
import itertools
import re
import sys
from pathlib import Path

import numpy as np

from .waves import MeasureError, read_table, report

THIN_MODELS = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$", re.IGNORECASE)
GROUNDS = {"0", "vss", "gnd"}


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """SPICE lines with comments removed and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def nodes_of(fields):
    """Node names of an instance line, up to its first parameter."""
    return [field for field in fields if "=" not in field]


def read_subcircuits(paths):
    """Ports and instance lines of every subcircuit in the files."""
    cells = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"{path}: no such netlist")
        current = None
        for line in logical_lines(path.read_text()):
            fields = line.split()
            keyword = fields[0].lower()
            if keyword == ".subckt":
                if len(fields) < 2:
                    raise MeasureError(f"{path}: a .subckt line without a name")
                current = fields[1].lower()
                cells[current] = (nodes_of(fields[2:]), [])
            elif keyword == ".ends":
                current = None
            elif current is not None and keyword.startswith("x"):
                cells[current][1].append(fields)
    return cells


def thin_devices(cells, top, instance, bindings):
    """Each 1.8 V device below the instance, with the run's names of its four terminals."""
    if top.lower() not in cells:
        raise MeasureError(f"no subcircuit {top} in the netlists")

    def net_name(net, prefix, ports):
        if net.lower() in ports:
            return ports[net.lower()]
        if net.lower() in GROUNDS:
            return "0"
        return f"{prefix}{net}".lower()

    devices = []

    def expand(cell, prefix, ports, depth):
        if depth > 20:
            raise MeasureError(f"subcircuit {cell} nests too deep")
        for fields in cells[cell][1]:
            nodes = nodes_of(fields[1:])
            model = nodes[-1].lower()
            connections = [net_name(net, prefix, ports) for net in nodes[:-1]]
            name = f"{prefix}{fields[0]}".lower()
            if THIN_MODELS.match(model):
                if len(connections) != 4:
                    raise MeasureError(f"{name}: a MOS device needs four nodes")
                devices.append((name, connections))
            elif model in cells:
                child_ports = cells[model][0]
                if len(child_ports) != len(connections):
                    raise MeasureError(f"{name}: {len(connections)} nodes for {len(child_ports)} ports of {model}")
                expand(model, f"{name}.", dict(zip((port.lower() for port in child_ports), connections)), depth + 1)

    ports = cells[top.lower()][0]
    if len(bindings) != len(ports):
        raise MeasureError(f"{len(bindings)} nets bound to the {len(ports)} ports of {top}")
    top_ports = {port.lower(): ("0" if net.lower() in GROUNDS else net.lower()) for port, net in zip(ports, bindings)}
    expand(top.lower(), f"{instance}.".lower(), top_ports, 0)
    if not devices:
        raise MeasureError(f"no 1.8 V device in {top}")
    return devices


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------

def worst_voltage(devices, voltages):
    """Largest voltage between two terminals of any listed device, and that device."""
    worst, where = 0.0, None
    for name, terminals in devices:
        for first, second in itertools.combinations(sorted(set(terminals)), 2):
            difference = float(np.max(np.abs(voltages(first) - voltages(second))))
            if difference > worst:
                worst, where = difference, name
    return worst, where


def read_columns(waves, nets):
    """Time and node voltages by net name, from columns named v(net) or net."""
    time, _ = read_table(waves, [])
    with Path(waves).open() as stream:
        header = [name.lower() for name in stream.readline().split()]
    names = []
    for net in nets:
        for candidate in (f"v({net})", net):
            if candidate in header:
                names.append(candidate)
                break
        else:
            raise MeasureError(f"{waves}: no column for net {net}")
    _, wave = read_table(waves, names)
    return time, {net: wave[name] for net, name in zip(nets, names)}


def figures(waves, netlists, top, instance, bindings, start=None):
    devices = thin_devices(read_subcircuits(netlists), top, instance, bindings)
    nets = sorted({net for _, terminals in devices for net in terminals if net != "0"})
    time, columns = read_columns(waves, nets)
    keep = np.ones_like(time, dtype=bool) if start is None else time >= start
    if not np.any(keep):
        raise MeasureError(f"the run ends before {start:.4g} s")

    def voltages(net):
        return np.zeros(int(np.sum(keep))) if net == "0" else columns[net][keep]

    worst, where = worst_voltage(devices, voltages)
    print(f"stress: worst 1.8 V device {where}", file=sys.stderr)
    return {"worst_thin_v": worst, "thin_devices": float(len(devices))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst voltage across the 1.8 V devices of a run")
    parser.add_argument("waves", help="wrdata table holding every node of the instance")
    parser.add_argument("--netlist", nargs="+", required=True, help="files that define the subcircuits")
    parser.add_argument("--top", required=True, help="subcircuit of the instance")
    parser.add_argument("--instance", required=True, help="instance name in the testbench, such as xdut")
    parser.add_argument("--bind", nargs="+", required=True, metavar="NET",
                        help="testbench nets on the ports of the instance, in port order")
    parser.add_argument("--from", dest="start", type=float, help="time from which to look, in seconds")
    arguments = parser.parse_args(argv)
    return report("stress", lambda: figures(arguments.waves, arguments.netlist, arguments.top, arguments.instance,
                                            arguments.bind, arguments.start))


if __name__ == "__main__":
    sys.exit(main())
