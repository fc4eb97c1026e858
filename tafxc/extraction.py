# Reduction of an extracted netlist

import argparse
import re
import sys
from pathlib import Path

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ng", "as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
RESISTORS = ("rppd", "rsil", "rhigh")
LUMP_FARADS = 0.1e-15
GROUND = "VSS"


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise MergeError(f"{text!r} is not a number")
    return float(match[1]) * SCALE.get(match[2] or "", 1.0)


def _params(name, words):
    """A device's name=value words, by lower-case name."""
    params = {}
    for word in words:
        if "=" not in word:
            raise MergeError(f"{name}: {word!r} is no parameter")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    return params


def merge(text, instances=None):
    """The netlist with the MOS fingers that share all four nets and their length merged into one device each.

    A finger whose drain and source are swapped against the first one brings its source areas to the drain and its
    drain areas to the source. Widths, finger counts and junction areas and perimeters add up. Where instances gives
    the schematic's number of devices on those nets (see schematic_instances), the sum is shared out among that many
    equal devices again, because the kit draws each instance's mismatch on its own.
    """
    out, merged, order = [], {}, []
    lines = text.splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    inside = False
    for line in joined:
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = True
        elif head.startswith(".ends"):
            for key in order:
                count = (instances or {}).get(key[:4] + tuple(sorted(key[4:])), 1)
                out += [_line(part) for part in _shares(merged[key], count)]
            merged, order, inside = {}, [], False
        if not inside or not head.startswith("x") or len(words) < 6 or words[5].lower() not in MOS:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model = words[:6]
        params = _params(name, words[6:])
        for key in ("w", "l"):
            if key not in params:
                raise MergeError(f"{name} has no {key}")
        length = round(number(params["l"]), 12)
        key = (model.lower(), gate.lower(), bulk.lower(), length, *sorted((drain.lower(), source.lower())))
        values = {item: number(params.get(item, "1" if item == "ng" else "0")) for item in SUMMED}
        if key not in merged:
            merged[key] = {"name": name, "nodes": [drain, gate, source, bulk], "model": model, "values": values,
                           "other": {k: v for k, v in params.items() if k not in SUMMED}}
            order.append(key)
            continue
        first = merged[key]
        flipped = drain.lower() != first["nodes"][0].lower()
        for item in SUMMED:
            first["values"][item] += values[SWAPPED.get(item, item) if flipped else item]
    if inside:
        raise MergeError("a .subckt has no .ends")
    return "\n".join(out) + "\n"


def join_resistors(text, models=RESISTORS):
    """The netlist with each chain of resistor segments of one width joined into one device, the sum of their lengths.

    A net between two segments that reaches nothing but wiring capacitors is no port of the cell, and its capacitors
    move to the far end of the first segment. Every segment of a long bias resistor is three noise sources of the
    kit, and the joined chain keeps the resistance but not the small contact resistance of each joint.
    """
    out, inside, body = [], False, []
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside, body, ports = True, [], {word.lower() for word in words[2:] if "=" not in word}
            out.append(line)
            continue
        if head.startswith(".ends"):
            out += _joined_body(body, ports, models)
            inside = False
        if inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise MergeError("a .subckt has no .ends")
    return "\n".join(out) + "\n"


def _joined_body(lines, ports, models):
    elements = [line.split() for line in lines]
    resistors = {}
    for index, words in enumerate(elements):
        if words and words[0][0].lower() == "x" and len(words) > 4 and words[4].lower() in models:
            params = _params(words[0], words[5:])
            if "l" not in params or "w" not in params:
                raise MergeError(f"{words[0]} has no l or w")
            resistors[index] = params

    # nets that only joints and capacitors reach
    users = {}
    for index, words in enumerate(elements):
        if not words or words[0].startswith("*"):
            continue
        if words[0][0].lower() == "c":
            continue
        nodes = words[1:3] if index in resistors else [word for word in words[1:] if "=" not in word][:-1]
        if index in resistors:
            users.setdefault(words[3].lower(), []).append((index, None))
        for place, node in enumerate(nodes):
            users.setdefault(node.lower(), []).append((index, place))
    for net, reached in list(users.items()):
        if net in ports or len(reached) != 2 or any(place is None for _, place in reached):
            continue
        (first, first_end), (second, second_end) = reached
        if first == second or first not in resistors or second not in resistors or first_end is None:
            continue
        a, b = resistors[first], resistors[second]
        same = {key: value for key, value in a.items() if key != "l"} == {key: value for key, value in b.items() if key != "l"}
        if not same or elements[first][3].lower() != elements[second][3].lower():
            continue
        far = elements[second][2 if second_end == 0 else 1]
        near = elements[first][2 if first_end == 0 else 1]
        elements[first][1 + first_end] = far
        a["l"] = f"{number(a['l']) + number(b['l']):.6g}"
        elements[second] = []
        del resistors[second]
        for place, (index, end) in enumerate(users.get(far.lower(), [])):
            if index == second:
                users[far.lower()][place] = (first, first_end)
        for words in elements:
            if words and words[0][0].lower() == "c":
                words[1:3] = [near if node.lower() == net else node for node in words[1:3]]
        users[net] = []
    out = []
    for index, words in enumerate(elements):
        if not words:
            continue
        if index in resistors:
            params = resistors[index]
            words = words[:5] + [f"{key}={value}" for key, value in params.items()]
        elif words[0][0].lower() == "c" and len(words) >= 4 and words[1].lower() == words[2].lower():
            continue
        out.append(" ".join(words))
    return out


def lump(text, threshold=LUMP_FARADS, ground=GROUND):
    """The netlist with each wiring capacitor under threshold between two signal nets moved to ground at both ends.

    Thousands of sub-femtofarad couplings hold about 1% of a drawn core's wiring capacitance but fill the sparse
    matrix, which slowed an AC sweep twentyfold. Each end keeps the whole capacitance, so no net is loaded less.
    """
    out, inside, grounded = [], False, {}
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside, grounded = True, {}
            if ground.lower() not in (word.lower() for word in words[2:]):
                raise MergeError(f"subcircuit {words[1]} has no port {ground}")
        elif head.startswith(".ends"):
            out += [f"Cl{index} {net} {ground} {farads:.6g}" for index, (net, farads) in enumerate(grounded.items())]
            inside = False
        elif inside and head.startswith("c") and len(words) == 4:
            first, second, farads = words[1], words[2], number(words[3])
            if farads < threshold and ground.lower() not in (first.lower(), second.lower()):
                for net in (first, second):
                    grounded[net] = grounded.get(net, 0.0) + farads
                continue
        out.append(line)
    return "\n".join(out) + "\n"


def _shares(device, count):
    """A merged device as count equal devices, its fingers shared out as evenly as they go."""
    fingers = int(round(device["values"]["ng"]))
    if count <= 1 or fingers < count:
        return [device]
    parts = []
    for index in range(count):
        own = fingers // count + (1 if index < fingers % count else 0)
        share = own / fingers
        values = {item: value * share for item, value in device["values"].items()}
        values["ng"] = own
        parts.append({**device, "name": f"{device['name']}_{index}", "values": values})
    return parts


def schematic_instances(text, top):
    """How many MOS the schematic has on each set of nets, (model, gate, bulk, length, drain and source sorted),
    with the inner nets of each instance named as in a flat extraction (instance_net)."""
    cells, inside = {}, None
    for line in _lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = words[1].lower()
            cells[inside] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif head.startswith(".ends"):
            inside = None
        elif inside and head[0] in "xm":
            cells[inside][1].append(words)
    if top.lower() not in cells:
        raise MergeError(f"the schematic has no .subckt {top}")
    counts = {}

    def walk(cell, prefix, mapping):
        ports, body = cells[cell]
        for words in body:
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1].lower()
            names = [mapping.get(node.lower(), f"{prefix}{node.lower()}") for node in nodes[:-1]]
            if model in MOS:
                params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
                drain, gate, source, bulk = names[:4]
                key = (model, gate, bulk, round(number(params["l"]), 12), *sorted((drain, source)))
                counts[key] = counts.get(key, 0) + 1
            elif model in cells:
                child_ports = cells[model][0]
                walk(model, f"{prefix}{words[0].lower()}_", dict(zip(child_ports, names)))

    walk(top.lower(), "", {port: port for port in cells[top.lower()][0]})
    return counts


def _lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line)
    return joined


def _line(device):
    values = device["values"]
    sizes = " ".join(f"{item}={values[item]:.6g}" if item != "ng" else f"ng={int(round(values[item]))}" for item in SUMMED)
    other = " ".join(f"{key}={value}" for key, value in device["other"].items())
    return " ".join(part for part in [device["name"], *device["nodes"], device["model"], sizes, other] if part)


def main():
    parser = argparse.ArgumentParser(description="merge the MOS fingers of an extracted netlist and ground its smallest couplings")
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--schematic", help="the cell's schematic, whose device count on each set of nets is kept")
    parser.add_argument("--cell", default="tafxc_core")
    parser.add_argument("--segments", help="a second netlist, reduced the same way but with every resistor segment as drawn")
    options = parser.parse_args()
    try:
        source = Path(options.source)
        if not source.is_file():
            raise MergeError(f"{source} is missing")
        text = source.read_text()
        instances = None
        if options.schematic:
            schematic = Path(options.schematic)
            if not schematic.is_file():
                raise MergeError(f"{schematic} is missing")
            instances = schematic_instances(schematic.read_text(), options.cell)
        merged = merge(text, instances)
        result = lump(join_resistors(merged))
        drawn = lump(merged) if options.segments else None
    except MergeError as error:
        print(f"extraction: error: {error}", file=sys.stderr)
        sys.exit(1)
    before = sum(1 for line in text.splitlines() if line.split()[5:6] and line.split()[5].lower() in MOS)
    after = sum(1 for line in result.splitlines() if line.split()[5:6] and line.split()[5].lower() in MOS)
    couplings = sum(1 for line in result.splitlines() if line.startswith("Cl"))
    Path(options.target).write_text(f"* reduced from {source.name} by tafxc.extraction\n{result}")
    print(f"extraction: {before} MOS fingers into {after} devices, {couplings} nets with small couplings grounded")
    if drawn is not None:
        Path(options.segments).write_text(f"* reduced from {source.name} by tafxc.extraction, resistor segments as drawn\n{drawn}")
        segments = sum(1 for line in drawn.splitlines() if line.split()[4:5] and line.split()[4].lower() in RESISTORS)
        print(f"extraction: {segments} resistor segments kept as drawn in {options.segments}")


if __name__ == "__main__":
    main()
