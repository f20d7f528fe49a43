"""Write a Yosys JSON netlist on sky130_fd_sc_hd cells as a SPICE subcircuit.

Pins follow the kit's own .subckt lines. Bulk and supply pins go to vdd and vss, which close the port list.
An output pin that the netlist leaves open (the unused half of a tie cell) gets a net of its own.
"""

import json
import re
import sys

SUPPLY = {"VGND": "vss", "VNB": "vss", "VPB": "vdd", "VPWR": "vdd"}


def kit_pins(kit_spice, cells):
    pins = {}
    text = open(kit_spice).read()
    for cell in cells:
        match = re.search(r"^\.subckt\s+" + re.escape(cell) + r"\s+([^\n]*(?:\n\+[^\n]*)*)", text, re.M | re.I)
        if not match:
            sys.exit(f"netlist_spice: {cell} is not in {kit_spice}")
        pins[cell] = match.group(1).replace("\n+", " ").split()
    return pins


def outputs(liberty, cells):
    text = open(liberty).read()
    found = {}
    for cell in cells:
        start = text.find(f'cell ("{cell}")')
        if start < 0:
            sys.exit(f"netlist_spice: {cell} is not in {liberty}")
        end = text.find("\n    cell (", start + 1)
        block = text[start:end if end > 0 else len(text)]
        found[cell] = set(re.findall(r'pin \("(\w+)"\) \{\s*[^}]*?direction : "output"', block))
    return found


def wrapped(words, width=100):
    lines, line = [], ""
    for word in words:
        if line and len(line) + len(word) + 1 > width:
            lines.append(line)
            line = "+"
        line = f"{line} {word}" if line else word
    lines.append(line)
    return "\n".join(lines)


def main(json_path, kit_spice, liberty, top, spice_path):
    design = json.load(open(json_path))
    module = design["modules"][top]

    # port bits keep their port names, LSB first
    names, ports = {}, []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if not isinstance(bit, int) or bit in names:
                sys.exit(f"netlist_spice: port bit {name} is a constant or shares a net with {names.get(bit)}")
            names[bit] = name
            ports.append(name)

    # then the design's own names, so that inner nets can be probed
    for net in sorted(module["netnames"]):
        info = module["netnames"][net]
        if info.get("hide_name", 1):
            continue
        base = re.sub(r"\W", "_", net)
        for index, bit in enumerate(info["bits"]):
            if isinstance(bit, int):
                names.setdefault(bit, base if len(info["bits"]) == 1 else f"{base}{index}")

    cells = module["cells"]
    types = sorted({cell["type"] for cell in cells.values()})
    pins = kit_pins(kit_spice, types)
    open_outputs = outputs(liberty, types)

    lines = [f"* {top} on sky130_fd_sc_hd cells, written from {json_path.split('/')[-1]}", ""]
    lines.append(wrapped([".subckt", top] + ports + ["vdd", "vss"]))
    for count, (cell_name, cell) in enumerate(cells.items()):
        instance = cell_name if re.fullmatch(r"[A-Za-z]\w*", cell_name) else f"g{count}"
        nodes = []
        for pin in pins[cell["type"]]:
            if pin in SUPPLY:
                nodes.append(SUPPLY[pin])
                continue
            bits = cell["connections"].get(pin)
            if bits is None and pin in open_outputs[cell["type"]]:
                nodes.append(f"open_{instance}_{pin}")
                continue
            if bits is None or len(bits) != 1:
                sys.exit(f"netlist_spice: {cell_name} pin {pin} is missing or not one bit")
            bit = bits[0]
            if not isinstance(bit, int):
                sys.exit(f"netlist_spice: {cell_name} pin {pin} is tied to constant {bit}")
            nodes.append(names.setdefault(bit, f"n{bit}"))
        extra = set(cell["connections"]) - set(pins[cell["type"]])
        if extra:
            sys.exit(f"netlist_spice: {cell_name} has pins {sorted(extra)} that the kit cell lacks")
        lines.append(wrapped([f"x{instance}"] + nodes + [cell["type"]]))
    lines.append(f".ends {top}")

    with open(spice_path, "w") as out:
        out.write("\n".join(lines) + "\n")
    print(" ".join(types))


if __name__ == "__main__":
    if len(sys.argv) != 6:
        sys.exit("usage: netlist_spice.py NETLIST.json KIT.spice KIT.lib TOP OUT.spice")
    main(*sys.argv[1:])
