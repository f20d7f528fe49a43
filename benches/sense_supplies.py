"""Write a copy of a SPICE level with a 1 mOhm sense resistor in each instance's supply and reference nodes.

The power split and power-down benches include such copies; the product netlist carries no sense resistors. A
zero-volt source would read the current directly, but each one adds a branch current that must converge, and they
made the power split run about ten times slower. A copy of the power-down deck at fast_hot with sources had not
finished after 13 minutes, where the same deck with resistors took 95 s.
"""

import argparse
import re

NODES = ("vdd", "vrefp", "vrefn")
SENSE_OHMS = "1m"


def sense(text, nodes=NODES):
    """Feed each listed node of each x instance through r_sense_<node>_<instance>."""
    lines = text.splitlines()
    out, resistors = [], []
    index = 0
    while index < len(lines):
        line = lines[index]
        index += 1
        if not re.match(r"^x\w*\s", line, re.IGNORECASE):
            if line.lower().startswith(".ends"):
                out.extend(resistors)
                resistors = []
            out.append(line)
            continue
        card = [line]
        while index < len(lines) and lines[index].startswith("+"):
            card.append(lines[index])
            index += 1
        instance = line.split()[0].lower()
        found = False
        for node in nodes:
            private = f"{node}_{instance}"
            renamed = [re.sub(rf"(?<=\s){node}(?=\s|$)", private, part) for part in card]
            if renamed != card:
                found = True
                card = renamed
                resistors.append(f"r_sense_{node}_{instance} {node} {private} {SENSE_OHMS}")
        if not found:
            raise ValueError(f"{instance} has none of the nodes {', '.join(nodes)}")
        out.extend(card)
    if resistors:
        raise ValueError("an instance lies outside any .subckt")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="copy a SPICE level with sense resistors in its supply nodes")
    parser.add_argument("source_file", metavar="IN")
    parser.add_argument("target_file", metavar="OUT")
    parser.add_argument("--nodes", default=",".join(NODES), help="comma-separated supply and reference nodes")
    arguments = parser.parse_args()
    with open(arguments.source_file) as source:
        text = sense(source.read(), tuple(arguments.nodes.split(",")))
    with open(arguments.target_file, "w") as target:
        target.write(text)
