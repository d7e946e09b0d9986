#!/usr/bin/env python3
# ==============================================================================
# reduce_extracted.py  Extracted netlist with fingers merged, dummies dropped
# ==============================================================================

import argparse
import re
import sys
from collections import Counter

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
# model name and the number of nets ahead of it
DEVICE_NETS = {
    "sg13_lv_nmos": 4,
    "sg13_lv_pmos": 4,
    "cap_cmim":     2,
    "rhigh":        3,
    "rppd":         3,
}
SUFFIXES = {
    "t":   1e12,
    "g":   1e9,
    "meg": 1e6,
    "k":   1e3,
    "m":   1e-3,
    "u":   1e-6,
    "n":   1e-9,
    "p":   1e-12,
    "f":   1e-15,
}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class ReduceError(RuntimeError):
    pass


def value(text, where):
    match = NUMBER.match(text)
    if not match:
        raise ReduceError(f"{where}: '{text}' is not a number")
    scale = SUFFIXES[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def scaled(number, unit):
    return f"{number / SUFFIXES[unit]:.10g}{unit}"


# ------------------------------------------------------------------------------
# Parsing
# ------------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ReduceError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line.strip()))
    return lines


def parse_device(number, fields):
    where = f"line {number}"
    models = [index for index, field in enumerate(fields) if field in DEVICE_NETS]
    if len(models) != 1:
        raise ReduceError(f"{where}: no known model in '{' '.join(fields)}'")
    position = models[0]
    model = fields[position]
    nets = fields[1:position]
    if len(nets) != DEVICE_NETS[model]:
        raise ReduceError(f"{where}: {model} with {len(nets)} nets")

    parameters = {}
    for field in fields[position + 1:]:
        key, equals, text = field.partition("=")
        if not equals or not key or not text:
            raise ReduceError(f"{where}: parameter '{field}' is not name=value")
        if key in parameters:
            raise ReduceError(f"{where}: parameter {key} given twice")
        parameters[key] = text
    return {"kind": "device", "name": fields[0], "model": model, "nets": nets, "parameters": parameters, "line": number}


def parse(text):
    header = None
    ports = None
    elements = []
    ended = False
    for number, line in logical_lines(text):
        fields = line.split()
        head = fields[0].lower()
        if ended:
            raise ReduceError(f"line {number}: '{line}' after .ends")

        if head == ".subckt":
            if header is not None:
                raise ReduceError(f"line {number}: second .subckt")
            header = fields[1]
            ports = fields[2:]
        elif head == ".ends":
            if header is None:
                raise ReduceError(f"line {number}: .ends with no .subckt")
            ended = True
        elif header is None:
            raise ReduceError(f"line {number}: '{line}' outside .subckt")
        elif head.startswith("x"):
            elements.append(parse_device(number, fields))
        elif head.startswith("c") or head.startswith("r"):
            if len(fields) != 4:
                raise ReduceError(f"line {number}: '{line}' is not NAME NET NET VALUE")
            elements.append({
                "kind": "capacitor" if head.startswith("c") else "resistor",
                "name": fields[0],
                "nets": fields[1:3],
                "value": value(fields[3], f"line {number}"),
                "line": number,
            })
        else:
            raise ReduceError(f"line {number}: cannot read '{line}'")

    if header is None or not ended:
        raise ReduceError("no complete .subckt")
    return header, ports, elements


# ------------------------------------------------------------------------------
# Reduction
# ------------------------------------------------------------------------------

def is_shorted_dummy(element):
    if element["kind"] != "device":
        return False
    if element["model"] == "cap_cmim" or element["model"] in MOS_MODELS:
        return len(set(element["nets"])) == 1
    return False


def finger_key(element):
    drain, gate, source, bulk = element["nets"]
    parameters = element["parameters"]
    for required in ("w", "l", "as", "ad", "ps", "pd"):
        if required not in parameters:
            raise ReduceError(f"line {element['line']}: {element['name']} has no {required}")
    if parameters.get("ng", "1") != "1" or "m" in parameters:
        raise ReduceError(f"line {element['line']}: {element['name']} is already a multi-finger device")
    others = tuple(sorted((key, text) for key, text in parameters.items()
                          if key not in ("w", "l", "as", "ad", "ps", "pd")))
    # fingers of one width only, so that every copy of the merged device is exact
    return (element["model"], frozenset((drain, source)), gate, bulk,
            value(parameters["l"], element["name"]), value(parameters["w"], element["name"]), others)


def merge_fingers(fingers):
    first = fingers[0]
    drain = first["nets"][0]
    totals = {"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
    for finger in fingers:
        parameters = {key: value(text, finger["name"]) for key, text in finger["parameters"].items()
                      if key in totals}
        # a finger that faces the other way brings its source area to the drain
        if finger["nets"][0] != drain:
            parameters["as"], parameters["ad"] = parameters["ad"], parameters["as"]
            parameters["ps"], parameters["pd"] = parameters["pd"], parameters["ps"]
        for key in totals:
            totals[key] += parameters[key]

    # The fingers become m copies of one finger and not one device with ng
    # fingers, because the kit divides the outer fringe capacitance (cfrw) by
    # ng. Each copy takes the mean area and perimeter, which is exact as the
    # junctions are linear in both. The kit scales delvto with m * w * l, and
    # one draw then serves the whole device.
    count = len(fingers)
    parameters = {
        "w":  first["parameters"]["w"],
        "l":  first["parameters"]["l"],
        "m":  str(count),
        "as": scaled(totals["as"] / count, "p"),
        "ad": scaled(totals["ad"] / count, "p"),
        "ps": scaled(totals["ps"] / count, "u"),
        "pd": scaled(totals["pd"] / count, "u"),
    }
    for key, text in first["parameters"].items():
        if key not in parameters:
            parameters[key] = text
    return dict(first, parameters=parameters)


def reduce(elements):
    counts = Counter()
    groups = {}
    order = []
    capacitors = {}

    for element in elements:
        if is_shorted_dummy(element):
            counts["dummy " + element["model"]] += 1
            continue

        if element["kind"] == "device" and element["model"] in MOS_MODELS:
            key = finger_key(element)
            if key not in groups:
                groups[key] = []
                order.append(("mos", key))
            groups[key].append(element)
        elif element["kind"] == "capacitor":
            first, second = element["nets"]
            if first == second:
                counts["shorted wiring capacitor"] += 1
                continue
            pair = tuple(sorted(element["nets"]))
            if pair in capacitors:
                capacitors[pair]["value"] += element["value"]
                counts["parallel wiring capacitor"] += 1
            else:
                capacitors[pair] = dict(element)
                order.append(("capacitor", pair))
        else:
            order.append(("element", element))

    reduced = []
    for kind, item in order:
        if kind == "mos":
            fingers = groups[item]
            if len(fingers) > 1:
                counts["merged finger"] += len(fingers) - 1
                reduced.append(merge_fingers(fingers))
            else:
                reduced.append(fingers[0])
        elif kind == "capacitor":
            reduced.append(capacitors[item])
        else:
            reduced.append(item)
    return reduced, counts


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def element_line(element):
    if element["kind"] == "device":
        parameters = " ".join(f"{key}={text}" for key, text in element["parameters"].items())
        return f"{element['name']} {' '.join(element['nets'])} {element['model']} {parameters}"
    return f"{element['name']} {' '.join(element['nets'])} {element['value']:.9g}"


def wiring_capacitance(elements):
    return sum(element["value"] for element in elements if element["kind"] == "capacitor")


def write(path, source, header, ports, elements):
    lines = [
        f"* {header}, extracted by Magic, fingers merged and shorted dummies dropped",
        f"* from {source}",
        f".subckt {header} {' '.join(ports)}",
    ]
    lines += [element_line(element) for element in elements]
    lines.append(f".ends {header}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def device_counts(elements):
    return Counter(element["model"] if element["kind"] == "device" else element["kind"] for element in elements)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args()

    try:
        with open(arguments.source) as handle:
            header, ports, elements = parse(handle.read())
        reduced, counts = reduce(elements)
    except ReduceError as error:
        sys.exit(f"reduce_extracted: {arguments.source}: {error}")
    write(arguments.target, arguments.source, header, ports, reduced)

    before = device_counts(elements)
    after = device_counts(reduced)
    for kind in sorted(set(before) | set(after)):
        print(f"{kind:16s} {before[kind]:6d} -> {after[kind]:6d}")
    for change in sorted(counts):
        print(f"{change:28s} {counts[change]:6d}")
    print(f"wiring capacitance  {wiring_capacitance(elements) * 1e15:.1f} fF -> {wiring_capacitance(reduced) * 1e15:.1f} fF")
    print(f"wrote {arguments.target}")


if __name__ == "__main__":
    main()
