"""Highest node of the power-down bench at the start of its window, against the supply."""

import math
import os
import sys
from pathlib import Path

RAW = "start.raw"
SUPPLY_NODE = "vsup"  # the board supply's own node, at the corner's vdd
LIMIT_V = 0.1


class RawError(ValueError):
    pass


def read_raw(path):
    """Vectors of an ngspice ASCII raw file with real values, as {name: (kind, [value per point])}."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise RawError(f"cannot read {path}: {error}") from error
    header = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, colon, value = lines[index].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        index += 1
    if index == len(lines):
        raise RawError(f"{path} has no variable list")
    if header.get("Flags") != "real":
        raise RawError(f"{path} does not hold real values")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path} has no readable variable or point count") from error
    if count < 2 or points < 1:
        raise RawError(f"{path} holds {count} variables and {points} points")

    variables = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != str(len(variables)):
            raise RawError(f"{path} has a garbled variable line: {line!r}")
        variables.append((fields[1].lower(), fields[2]))
    index += 1 + count
    if len(variables) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise RawError(f"{path} lists fewer than {count} variables")

    tokens = " ".join(lines[index + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise RawError(f"{path} holds {len(tokens)} numbers where {points} points of {count} need "
                       f"{points * (count + 1)}")
    values = [[] for _ in variables]
    for point in range(points):
        row = tokens[point * (count + 1):(point + 1) * (count + 1)]
        if row[0] != str(point):
            raise RawError(f"{path} has point {row[0]} where point {point} belongs")
        for column, token in enumerate(row[1:]):
            try:
                number = float(token)
            except ValueError as error:
                raise RawError(f"{path} has a value that is not a number: {token!r}") from error
            if not math.isfinite(number):
                raise RawError(f"{path} has a value that is not finite: {token!r}")
            values[column].append(number)
    names = [name for name, _ in variables]
    if len(set(names)) != len(names):
        raise RawError(f"{path} names a variable twice")
    return {name: (kind, column) for (name, kind), column in zip(variables, values)}


def node_voltages(raw):
    """{node: voltage} at the raw file's single time point, with v(...) taken off the names."""
    kind, time = raw.get("time", (None, []))
    if kind != "time":
        raise RawError("no time vector")
    if len(time) != 1:
        raise RawError(f"the state should be one time point, not {len(time)}")
    nodes = {}
    for name, (kind, values) in raw.items():
        if kind == "voltage":
            node = name[2:-1] if name.startswith("v(") and name.endswith(")") else name
            nodes[node] = values[0]
    if not nodes:
        raise RawError("no node voltages")
    return nodes


def highest_node(nodes):
    """(name, voltage) of the highest node; the first listed wins a tie."""
    if not nodes:
        raise RawError("no nodes to pick the highest from")
    name = max(nodes, key=nodes.get)
    return name, nodes[name]


def nodes_above(nodes, supply, limit=LIMIT_V):
    """(name, voltage) of every node more than limit above the supply, highest first."""
    above = [(name, value) for name, value in nodes.items() if value - supply > limit]
    return sorted(above, key=lambda item: -item[1])


def report(raw, supply_node=SUPPLY_NODE, limit=LIMIT_V):
    """Figure lines for the highest node, and the error for nodes above the limit (None where there are none)."""
    nodes = node_voltages(raw)
    if supply_node not in nodes:
        raise RawError(f"no supply node {supply_node}")
    supply = nodes[supply_node]
    name, value = highest_node(nodes)
    time_us = raw["time"][1][0] * 1e6
    lines = [
        f"start_max_v = {value:.4f}",
        f"start_margin_mv = {(supply - value) * 1e3:.1f}",
        f"highest node at {time_us:.3f} us: {name}, against {supply:.4f} V on {supply_node}",
    ]
    above = nodes_above(nodes, supply, limit)
    error = None
    if above:
        listed = ", ".join(f"{node} {volts:.3f} V" for node, volts in above)
        count = "1 node starts" if len(above) == 1 else f"{len(above)} nodes start"
        error = f"{count} more than {limit} V above the {supply:.3f} V supply: {listed}"
    return lines, error


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR must be set")
    try:
        lines, error = report(read_raw(Path(folder) / RAW))
    except RawError as failure:
        error, lines = str(failure), []
    for line in lines:
        print(line)
    if error:
        print(f"error: {error}", file=sys.stderr)
        raise SystemExit(1)


if __name__ == "__main__":
    main()
