#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# merge_fingers.py  fold extracted MOS fingers into schematic devices
# ---------------------------------------------------------------------------
"""Usage: merge_fingers.py FINGERS.spice MERGED.spice

Fingers on the same gate, body, length and drain-source pair (in either order)
become one device with w and nf added. Magic may put the whole diffusion of a node
on one of its fingers, so each node's summed ad/as and pd/ps are shared among the
devices on it in proportion to width. N and P diffusion are summed apart, because
an inverter's output node has both. Capacitors pass unchanged.
"""

import re
import sys

SIZES = ("ad", "as", "pd", "ps")
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
POLARITY = re.compile(r"([np])fet", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match or match.group(2).lower() not in SCALE:
        raise NetlistError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def join_lines(text):
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number_}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number_, line))
    return lines


def polarity(model, where):
    match = POLARITY.search(model)
    if not match:
        raise NetlistError(f"{where}: not an nfet or a pfet: {model!r}")
    return match.group(1).lower()


def parse_device(fields, where):
    if len(fields) < 6:
        raise NetlistError(f"{where}: a device needs four nodes, a model and its sizes")
    nodes, model = fields[1:5], fields[5]
    params = {}
    for item in fields[6:]:
        key, sep, value = item.partition("=")
        if not sep or not key or not value:
            raise NetlistError(f"{where}: not a parameter: {item!r}")
        params[key.lower()] = number(value, where)
    missing = [key for key in ("w", "l") + SIZES if key not in params]
    if missing:
        raise NetlistError(f"{where}: missing {', '.join(missing)}")
    if params.get("m", 1.0) != 1.0 or params.get("mult", 1.0) != 1.0:
        raise NetlistError(f"{where}: a multiplier is not folded")
    return nodes, model, params


def merge(text):
    """Return the folded netlist; raise NetlistError on any line not understood."""
    header, devices, order, passive, footer = [], {}, [], [], []
    diffusion = {}
    subckt = None
    for where_number, line in join_lines(text):
        where = f"line {where_number}"
        fields = line.split(" $")[0].split()
        if not fields or line.startswith("*"):
            if subckt is None and fields:
                header.append(line)
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if subckt is not None or len(fields) < 2:
                raise NetlistError(f"{where}: a second or empty .subckt")
            subckt = line
        elif head == ".ends":
            if subckt is None:
                raise NetlistError(f"{where}: .ends before .subckt")
            footer.append(line)
        elif subckt is None or footer:
            raise NetlistError(f"{where}: outside the subcircuit: {line!r}")
        elif head.startswith("x") or head.startswith("m"):
            (drain, gate, source, body), model, params = parse_device(fields, where)
            kind = polarity(model, where)
            key = (model, gate, body, params["l"], frozenset((drain, source)))
            if key not in devices:
                first, second = sorted((drain, source))
                devices[key] = {"nodes": (first, gate, second, body), "kind": kind, "w": 0.0, "nf": 0}
                order.append(key)
            devices[key]["w"] += params["w"]
            devices[key]["nf"] += int(round(params.get("nf", 1.0)))
            for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
                total = diffusion.setdefault((node, kind), [0.0, 0.0, 0.0])
                total[0] += params[area]
                total[1] += params[perimeter]
                total[2] += params["w"]
        elif head.startswith("c"):
            if len(fields) != 4:
                raise NetlistError(f"{where}: a capacitor needs two nodes and a value")
            number(fields[3], where)
            passive.append(fields)
        else:
            raise NetlistError(f"{where}: not a MOS finger or a capacitor: {line!r}")
    if subckt is None or not footer:
        raise NetlistError("no complete .subckt in the input")
    if not devices:
        raise NetlistError("no device in the input")

    # Magic writes its elements in an order that changes from run to run, and the
    # order of a netlist moves a 300-cycle figure by a few hundredths of a dB, so
    # devices (drain and source in name order) and capacitors are written sorted.
    order.sort(key=lambda key: devices[key]["nodes"] + (key[0], key[3]))
    capacitors = sorted((min(a, b), max(a, b), value) for _, a, b, value in passive)
    out = header + [subckt]
    for index, key in enumerate(order):
        device = devices[key]
        drain, gate, source, body = device["nodes"]
        sizes = []
        for node in (drain, source):
            area, perimeter, width = diffusion[(node, device["kind"])]
            share = device["w"] / width
            sizes += [area * share, perimeter * share]
        out.append(
            f"XM{index} {drain} {gate} {source} {body} {key[0]} "
            f"w={device['w']:.6g} l={key[3]:.6g} nf={device['nf']} "
            f"ad={sizes[0]:.6g} as={sizes[2]:.6g} pd={sizes[1]:.6g} ps={sizes[3]:.6g}")
    out += [f"C{index} {a} {b} {value}" for index, (a, b, value) in enumerate(capacitors)]
    out += footer
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        merged = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(f"* folded from {argv[1]} by layout/merge_fingers.py\n")
        handle.write(merged)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
