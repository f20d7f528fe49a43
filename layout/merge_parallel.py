"""Merge the parallel devices of a flat extracted netlist into one instance each."""

import argparse
import re
import sys
from collections import defaultdict

# Parallel fingers become m copies of one finger, with mult = m, the area that the kit's mismatch reads. We avoid nf
# because ngspice bins an nf device on its total width: merged as nf = 4, four 5/0.35 lvt fingers read 2% more
# current at 0.9 V on gate and drain than apart (ngspice-45, tt), and as m = 4 the same current.
JUNCTIONS = ("ad", "pd", "as", "ps")
TRANSISTOR_KEYS = {"w", "l", *JUNCTIONS}
MIM_KEYS = {"w", "l"}
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class NetlistError(ValueError):
    pass


def number(text, where):
    if not NUMBER.match(text):
        raise NetlistError(f"{where}: '{text}' is not a number")
    return float(text)


def parameters(tokens, where, required=None):
    """Read key=value tokens; with required, exactly those keys and each of them."""
    values = {}
    for token in tokens:
        key, equals, value = token.partition("=")
        key = key.lower()
        if not equals or key in values or (required is not None and key not in required):
            raise NetlistError(f"{where}: unexpected parameter '{token}'")
        values[key] = number(value, where)
    missing = (required or set()) - values.keys()
    if missing:
        raise NetlistError(f"{where}: no {', '.join(sorted(missing))}")
    return values


def cards(text):
    """Join continuation lines and drop comments, keeping each card's first line number."""
    joined = []
    for line_number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {line_number}: continuation with nothing to continue")
            joined[-1][1].extend(line[1:].split())
        else:
            joined.append((line_number, line.split()))
    return joined


def kind(model):
    if re.search(r"__[np]fet_", model):
        return "transistor"
    if "__cap_mim_" in model:
        return "mim"
    return "other"


def parse(text):
    """Read one flat .subckt into its header and a list of devices."""
    header = None
    ended = False
    devices = []
    names = set()
    for line, tokens in cards(text):
        where = f"line {line}"
        name = tokens[0].lower()
        if name == ".subckt":
            if header is not None or len(tokens) < 2:
                raise NetlistError(f"{where}: a second or empty .subckt")
            header = tokens
            continue
        if name == ".ends":
            ended = True
            continue
        if header is None or ended:
            raise NetlistError(f"{where}: '{tokens[0]}' lies outside the .subckt")
        if name in names:
            raise NetlistError(f"{where}: a second device named '{tokens[0]}'")
        names.add(name)

        if name.startswith("c"):
            if len(tokens) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nets and a value")
            devices.append({"kind": "capacitor", "name": tokens[0], "nets": tokens[1:3],
                            "value": number(tokens[3], where)})
        elif name.startswith("x"):
            split = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens))
            nets, model, values = tokens[1:split - 1], tokens[split - 1], tokens[split:]
            if not KIT_DEVICE.match(model):
                raise NetlistError(f"{where}: '{model}' is no device of the kit")
            device = {"kind": kind(model), "name": tokens[0], "nets": nets, "model": model}
            if device["kind"] == "transistor":
                if len(nets) != 4:
                    raise NetlistError(f"{where}: a transistor needs four nets")
                device["values"] = parameters(values, where, TRANSISTOR_KEYS)
            elif device["kind"] == "mim":
                if len(nets) != 2:
                    raise NetlistError(f"{where}: a MIM capacitor needs two nets")
                device["values"] = parameters(values, where, MIM_KEYS)
            else:
                if not nets:
                    raise NetlistError(f"{where}: an instance with no nets")
                parameters(values, where)
                device["tokens"] = tokens
            devices.append(device)
        else:
            raise NetlistError(f"{where}: unknown element '{tokens[0]}'")

    if header is None or not ended:
        raise NetlistError("no complete .subckt")
    return header, devices


def turned(device):
    """The transistor with drain and source in name order, its junctions swapped with them."""
    drain, gate, source, body = device["nets"]
    values = dict(device["values"])
    if source < drain:
        drain, source = source, drain
        values["ad"], values["as"] = values["as"], values["ad"]
        values["pd"], values["ps"] = values["ps"], values["pd"]
    return [drain, gate, source, body], values


def group_key(device):
    if device["kind"] == "transistor":
        nets, values = turned(device)
        return ("transistor", device["model"], *nets, values["w"], values["l"])
    if device["kind"] == "mim":
        return ("mim", device["model"], *device["nets"], device["values"]["w"], device["values"]["l"])
    if device["kind"] == "capacitor":
        return ("capacitor", *sorted(device["nets"]))
    return ("other", device["name"])


def figure(value):
    return f"{value:.10g}"


def merged_card(members):
    first = members[0]
    count = len(members)
    if first["kind"] == "other":
        return " ".join(first["tokens"])
    if first["kind"] == "capacitor":
        return f"{first['name']} {' '.join(first['nets'])} {figure(sum(m['value'] for m in members))}"
    if count == 1:
        values = first["values"]
        return " ".join([first["name"], *first["nets"], first["model"],
                         *(f"{key}={figure(value)}" for key, value in values.items())])

    if first["kind"] == "mim":
        values = first["values"]
        return " ".join([first["name"], *first["nets"], first["model"],
                         f"w={figure(values['w'])}", f"l={figure(values['l'])}", f"m={count}", f"mult={count}"])

    # every copy gets the mean junction, so the totals on each net stay as drawn
    nets, values = turned(first)
    junctions = {key: sum(turned(m)[1][key] for m in members) / count for key in JUNCTIONS}
    return " ".join([first["name"], *nets, first["model"],
                     *(f"{key}={figure(junctions[key])}" for key in JUNCTIONS),
                     f"w={figure(values['w'])}", f"l={figure(values['l'])}", f"m={count}", f"mult={count}"])


def merge(text, source="the netlist"):
    """Return the merged netlist and the device counts before and after, by kind."""
    header, devices = parse(text)
    groups = defaultdict(list)
    for device in devices:
        groups[group_key(device)].append(device)

    before = defaultdict(int)
    after = defaultdict(int)
    for device in devices:
        before[device["kind"]] += 1
    for members in groups.values():
        after[members[0]["kind"]] += 1

    lines = [f"* {header[1]}, extracted by Magic, with parallel devices merged (generated by "
             f"layout/merge_parallel.py from {source}; do not edit)",
             " ".join(header)]
    lines += [merged_card(members) for members in groups.values()]
    lines.append(f".ends {header[1]}")
    return "\n".join(lines) + "\n", dict(before), dict(after)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted")
    parser.add_argument("merged")
    arguments = parser.parse_args()
    with open(arguments.extracted) as source:
        text = source.read()
    try:
        merged, before, after = merge(text, arguments.extracted)
    except NetlistError as error:
        sys.exit(f"{arguments.extracted}: {error}")
    with open(arguments.merged, "w") as target:
        target.write(merged)
    for name in sorted(before):
        print(f"{name}: {before[name]} to {after[name]}")


if __name__ == "__main__":
    main()
