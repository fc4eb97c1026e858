# Loop stability

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from tafxc.extraction import RESISTORS, MergeError, number as extracted_number
from tafxc.noise import NO_FALLBACK, EstimateError, check_gates, model_of, operating_point, subcircuit_blocks, with_includes

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
SWEEP = "ac dec 20 10 20e9"


@dataclass
class Loop:
    """A loop opened at the gates on one net of a cell, or on two nets driven in antiphase."""
    name: str
    cell: str
    nets: tuple


# every loop of each cell, opened where only MOS gates hang on the gate side
LOOPS = {
    "tafxc_tia": (Loop("differential", "tafxc_tia", ("inp", "inn")), Loop("common_mode", "tafxc_tia", ("cms",))),
    "tafxc_lnta": (Loop("rfp_load", "tafxc_lnta", ("eap_g",)), Loop("rfn_load", "tafxc_lnta", ("csn_g",))),
    "tafxc_bias": (Loop("constant_gm", "tafxc_bias", ("vn",)),),
}


class StabilityError(EstimateError):
    pass


def loops_of(cells):
    """LOOPS, with the LNTA's loops taken in a flat extracted core by their nets' hierarchical names."""
    if "tafxc_lnta" in cells or "tafxc_core" not in cells:
        return LOOPS
    loops = {cell: found for cell, found in LOOPS.items() if cell != "tafxc_lnta"}
    loops["tafxc_core"] = tuple(Loop(f"{instance}.{loop.name}", "tafxc_core", tuple(f"{instance}_{net}" for net in loop.nets))
                                for instance in ("xlnta1", "xlnta2") for loop in LOOPS["tafxc_lnta"])
    return loops


# netlist variant with every loop opened

def subcircuits(texts):
    """Each subcircuit's header words and element lines, from joined netlist text."""
    try:
        return subcircuit_blocks(texts)
    except EstimateError as error:
        raise StabilityError(str(error)) from None


def open_cell(header, elements, nets):
    """Move the MOS gates on each net to NET_brk, and list what the level above must reach of both sides.

    A diode-connected device stays on the driver side, as part of the load that the driver sees. Each side is
    (new port, net side, existing port): an inner net becomes a new port, and a net that is already a port is reached
    through that port.
    """
    ports = {word.lower(): word for word in header[2:] if "=" not in word}
    out, moved = [], {net: 0 for net in nets}
    for words in elements:
        mos = words[0].lower().startswith("x") and model_of(words) in MOS
        if mos and words[2].lower() in moved and words[1].lower() != words[2].lower():
            moved[words[2].lower()] += 1
            words = [words[0], words[1], f"{words[2]}_brk", *words[3:]]
        out.append(words)
    sides = []
    for net, count in moved.items():
        if not count:
            raise StabilityError(f"cell {header[1]} has no MOS gate on net {net}")
        sides.append((None, net, ports[net]) if net in ports else (net, net, None))
        sides.append((f"{net}_brk", f"{net}_brk", None))
    return out, sides


def open_hierarchy(cells, top, loops):
    """Every subcircuit, with each loop's cell opened and its break nets carried up to the ports of top.

    Returns the netlist text and the new ports of top, each as (port, instance path, cell, net side).
    """
    cells = {name: (list(header), [list(words) for words in body]) for name, (header, body) in cells.items()}
    if top not in cells:
        raise StabilityError(f"no subcircuit {top}")
    opened = {}
    for cell, cell_loops in loops.items():
        if cell not in cells:
            raise StabilityError(f"no subcircuit {cell} to open")
        body, sides = open_cell(*cells[cell], [net for loop in cell_loops for net in loop.nets])
        cells[cell] = (cells[cell][0], body)
        opened[cell] = [(port, "", cell, side, through) for port, side, through in sides]

    done = {}

    def carry(name):
        """The sides that cell name brings to its ports: (new port or None, path, cell, side, existing port or None)."""
        if name in done:
            return done[name]
        header, body = cells[name]
        ports = [word for word in header[2:] if "=" not in word]
        lower = {port.lower() for port in ports}
        extra = list(opened.get(name, []))
        for index, words in enumerate(body):
            child = model_of(words) if words[0].lower().startswith("x") else ""
            if child not in cells or child == name:
                continue
            child_extra = carry(child)
            if not child_extra:
                continue
            instance = words[0].lower()
            child_ports = [word.lower() for word in cells[child][0][2:] if "=" not in word]
            positional = [word for word in words[1:] if "=" not in word][:-1]
            params = [word for word in words[1:] if "=" in word]
            appended = []
            for port, path, cell, side, through in child_extra:
                where = f"{instance}.{path}".rstrip(".")
                if through is None:
                    node = f"{instance}__{port}"
                    appended.append(node)
                    extra.append((node, where, cell, side, None))
                else:
                    node = positional[child_ports.index(through.lower())]
                    if node.lower() in lower:
                        extra.append((None, where, cell, side, node))
                    else:
                        extra.append((node, where, cell, side, None))
            body[index] = [words[0], *positional[:len(child_ports)], *appended, child, *params]
        new = []
        for port, *_ in extra:
            if port is not None and port.lower() not in lower and port not in new:
                new.append(port)
        params = [word for word in header[2:] if "=" in word]
        cells[name] = ([header[0], header[1], *ports, *new, *params], body)
        done[name] = extra
        return extra

    extra = carry(top)
    for port, path, cell, side, through in extra:
        if through is not None:
            raise StabilityError(f"the {side} side of {path} is a port of {top}, which this bench cannot probe")
    text = []
    for name, (header, body) in cells.items():
        text.append(" ".join(header))
        text += [" ".join(words) for words in body]
        text.append(f".ends {name}")
    top_ports = []
    for port, *_ in extra:
        if port not in top_ports:
            top_ports.append(port)
    return "\n".join(text) + "\n", [(port, path, cell, side) for port, path, cell, side, _ in extra], top_ports


def break_points(extra, loops, prefix="brk_"):
    """Each opened loop at the top: its name and, for each net, the top-level nodes of the driver and gate sides."""
    nodes = {(path, cell, side): f"{prefix}{port}" for port, path, cell, side in extra}
    found = []
    for path, cell in sorted({(path, cell) for _, path, cell, _ in extra}):
        for loop in loops[cell]:
            sides = [(nodes[path, cell, net], nodes[path, cell, f"{net}_brk"]) for net in loop.nets]
            found.append((f"{path}.{loop.name}", sides))
    if not found:
        raise StabilityError("no loop reached the top level")
    return found


def same_extraction(signed, drawn, cell="tafxc_core"):
    """Refuse a drawn core that is not the signed one with its resistors in other segments.

    Both must hold the same MOS and capacitors, and the resistors of each model and width must add up to the same length.
    """
    for name, cells in (("signed", signed), ("drawn", drawn)):
        if cell not in cells:
            raise StabilityError(f"the {name} netlist has no subcircuit {cell}")
    kept, lengths = [], []
    for cells in (signed, drawn):
        header, body = cells[cell]
        devices, total = [], {}
        for words in body:
            model = model_of(words) if words[0].lower().startswith("x") else ""
            if model in RESISTORS:
                params = dict(word.lower().split("=", 1) for word in words if "=" in word)
                try:
                    key = (model, round(extracted_number(params["w"]), 12))
                    total[key] = total.get(key, 0.0) + extracted_number(params["l"])
                except (KeyError, MergeError):
                    raise StabilityError(f"resistor {words[0]} of the {cell} has no readable w and l") from None
            elif model:
                devices.append(" ".join(words[1:]).lower())
        kept.append((header[2:], sorted(devices)))
        lengths.append(total)
    if kept[0] != kept[1]:
        raise StabilityError(f"the drawn core differs from the signed {cell} in its ports, MOS or capacitors")
    if lengths[0].keys() != lengths[1].keys() or any(abs(lengths[0][key] - lengths[1][key]) > 1e-9 * lengths[0][key] for key in lengths[0]):
        raise StabilityError(f"the resistors of the drawn core do not add up to those of the signed {cell}")


# return ratio from the two injections

def return_ratio(voltage_run, current_run):
    """Loop gain T, with 1 + T = 0 on the edge of oscillation, from a voltage and a current injection at one break.

    Each run gives the driver-side voltage and the probe current from the driver side to the gate side: first with
    one volt in series and no current, then with one ampere into the gate side and no series voltage. The network
    seen from the break is taken as i_driver = Ya*v_driver + Gm*v_gate and i_gate = Gr*v_driver + Yb*v_gate, and
    T = (Gm + Gr) / (Ya + Yb), which holds whatever the loading and reverse transfer at the break.
    """
    v_x1, i_1 = voltage_run
    v_2, i_2 = current_run
    v_y1 = v_x1 - 1
    if v_2 == 0:
        raise StabilityError("the current injection left the break at zero volts")
    forward_sum = -i_2 / v_2
    reverse_sum = (i_2 + 1) / v_2
    own_driver = -i_1 - forward_sum * v_y1
    transfer = forward_sum - own_driver
    reverse = i_1 - reverse_sum * v_y1
    own_gate = reverse_sum - reverse
    denominator = own_driver + own_gate
    if denominator == 0:
        raise StabilityError("the break has no admittance")
    return (transfer + reverse) / denominator


def margin(frequencies, ratios):
    """Phase margin in degrees at the last unity crossing of |T|, negative for an unstable loop, or None where |T|
    stays below one."""
    if len(frequencies) != len(ratios) or len(frequencies) < 2:
        raise StabilityError("too few points for a margin")
    for value in ratios:
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise StabilityError(f"loop gain {value} is not a number")
    magnitudes = [abs(value) for value in ratios]
    if magnitudes[0] >= 1 and abs(cmath.phase(ratios[0])) > math.pi / 2:
        raise StabilityError(f"positive feedback with a loop gain of {magnitudes[0]:.3g} at {frequencies[0]:g} Hz")

    # unwrap the phase from the lowest frequency
    # A margin taken modulo 360 degrees would read a loop whose phase passes -180 degrees above unity as stable.
    phases, last = [], None
    for value in ratios:
        phase = math.degrees(cmath.phase(value))
        if last is not None:
            phase += 360 * round((last - phase) / 360)
        phases.append(phase)
        last = phase
    crossing = None
    for index in range(len(ratios) - 1):
        if magnitudes[index] >= 1 > magnitudes[index + 1]:
            crossing = index
    if crossing is None:
        if max(magnitudes) >= 1:
            raise StabilityError("the loop gain never falls below one in the sweep")
        return None
    first, second = magnitudes[crossing], magnitudes[crossing + 1]
    share = math.log(first) / (math.log(first) - math.log(second))
    phase = phases[crossing] + share * (phases[crossing + 1] - phases[crossing])
    return 180 + phase


# deck

def break_elements(points):
    """A voltage source across each break, which closes the loop at DC, and a current source into its gate side."""
    lines = []
    for number, (_, sides) in enumerate(points):
        for side, (driver, gate) in enumerate(sides):
            lines.append(f"vbrk{number}_{side} {driver} {gate} dc 0 ac 0")
            lines.append(f"ibrk{number}_{side} 0 {gate} dc 0 ac 0")
    return lines


def deck_text(includes, points, gates):
    lines = ["* tafxc loop stability", *[f".include {path}" for path in includes], *break_elements(points)]
    lines += [".control", "set num_threads=1", NO_FALLBACK, "set numdgt=12", "op", "echo @@ gates"]
    lines += [f"print v({gate})" for gate in gates]
    lines.append("destroy all")
    for number, (name, sides) in enumerate(points):
        signs = (1, -1) if len(sides) == 2 else (1,)
        for kind in ("v", "i"):
            for side, sign in enumerate(signs):
                lines.append(f"alter @{kind}brk{number}_{side}[acmag] = {1 / len(sides):g}")
                if sign < 0:
                    lines.append(f"alter @{kind}brk{number}_{side}[acphase] = 180")
            lines.append(SWEEP)
            if len(sides) == 2:
                lines.append(f"let vx = v({sides[0][0]}) - v({sides[1][0]})")
                lines.append(f"let ix = i(vbrk{number}_0) - i(vbrk{number}_1)")
            else:
                lines.append(f"let vx = v({sides[0][0]})")
                lines.append(f"let ix = i(vbrk{number}_0)")
            lines.append(f"wrdata loop{number}_{kind}.txt vx ix")
            lines.append("destroy all")
            for side in range(len(signs)):
                lines.append(f"alter @{kind}brk{number}_{side}[acmag] = 0")
    lines += ["echo @@ done", ".endc", ".end", ""]
    return "\n".join(lines)


def read_wrdata(path):
    """Frequency and two complex vectors from an ngspice wrdata file of an AC sweep."""
    if not path.is_file():
        raise StabilityError(f"{path.name} was not written")
    frequencies, first, second = [], [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise StabilityError(f"{path.name}: garbled line {line!r}") from None
        if len(values) != 6:
            raise StabilityError(f"{path.name}: {len(values)} columns, not 6")
        frequencies.append(values[0])
        first.append(complex(values[1], values[2]))
        second.append(complex(values[4], values[5]))
    if not frequencies:
        raise StabilityError(f"{path.name} is empty")
    return frequencies, first, second


# command

def run(arguments):
    parser = argparse.ArgumentParser(description="loop stability of tafxc")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ["SIGNOFF_VDD"]) if os.environ.get("SIGNOFF_VDD") else None)
    parser.add_argument("--root", default=str(Path(__file__).resolve().parent.parent))
    parser.add_argument("--core", help="a netlist of the drawn core to take in place of the one in the netlist")
    options = parser.parse_args(arguments)
    for what in ("header", "netlist", "vdd"):
        if getattr(options, what) is None:
            raise StabilityError(f"no {what}: set SIGNOFF_{what.upper()} or --{what}")
    root, folder = Path(options.root), Path(options.folder).resolve()
    paths = {"header": Path(options.header).resolve(), "netlist": Path(options.netlist).resolve(), "core": root / "spice/tafxc_core.spice",
             "top": root / "spice/tafxc_top.spice", "bench": root / "benches/stability.cir"}
    if options.core:
        paths["drawn core"] = Path(options.core).resolve()
    for what, path in paths.items():
        if not path.is_file() or path.stat().st_size == 0:
            raise StabilityError(f"the {what} file {path} is missing or empty")

    # open every loop and probe it at the top
    # a drawn core in the netlist stands in the place of the schematic one
    texts = [paths[what].read_text() for what in ("core", "netlist")]
    if options.core:
        drawn = paths["drawn core"].read_text()
        same_extraction(subcircuits(texts[1:]), subcircuits([drawn]))
        texts.append(drawn)
        print(f"stability: core taken from {paths['drawn core']}", flush=True)
    found = subcircuits([*texts, paths["top"].read_text()])
    loops = loops_of(found)
    opened, extra, top_ports = open_hierarchy(found, "tafxc_top", loops)
    points = break_points(extra, loops)
    variant = folder / "tafxc_opened.spice"
    variant.write_text(opened)
    bench = folder / "stability_bench.cir"
    text = with_includes(paths["bench"])
    if "{OPENED}" not in text:
        raise StabilityError("the stability bench has no {OPENED} place for the break nodes")
    bench.write_text(text.replace("{OPENED}", " ".join(f"brk_{port}" for port in top_ports)))
    print(f"stability: {len(points)} loops opened", flush=True)

    gates = [f"xdut.p{phase}_{receiver}" for receiver in (1, 2) for phase in (0, 90, 180, 270)]
    includes = [paths["header"], variant, bench]
    try:
        start = operating_point(folder, includes, "stability", break_elements(points))
    except EstimateError as error:
        raise StabilityError(str(error)) from None
    deck = folder / "stability.sp"
    deck.write_text(deck_text([*includes, start], points, gates))
    with open(folder / "stability.log", "w") as out:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=subprocess.STDOUT, cwd=folder)
    log = (folder / "stability.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*Error\b|simulation interrupted|no such vector", log, re.I) or "@@ done" not in log:
        raise StabilityError(f"ngspice failed; see {folder / 'stability.log'}")

    # check the held phase
    voltages = {}
    for line in log.split("@@ gates", 1)[1].splitlines():
        match = re.fullmatch(r"\s*v\((\S+)\)\s*=\s*(\S+)\s*", line)
        if match:
            voltages[match[1]] = float(match[2])
    for gate in gates:
        if gate not in voltages:
            raise StabilityError(f"no voltage of {gate}")
        print(f"gate_{gate.split('.')[-1]}_v = {voltages[gate]:.4f}")
    check_gates({gate: voltages[gate] for gate in gates}, options.vdd)

    # margin of each loop
    margins = []
    for number, (name, _) in enumerate(points):
        frequencies, v_x1, i_1 = read_wrdata(folder / f"loop{number}_v.txt")
        other, v_2, i_2 = read_wrdata(folder / f"loop{number}_i.txt")
        if other != frequencies:
            raise StabilityError(f"loop {name}: the two sweeps differ")
        ratios = [return_ratio((a, b), (c, d)) for a, b, c, d in zip(v_x1, i_1, v_2, i_2)]
        found = margin(frequencies, ratios)
        low = 20 * math.log10(abs(ratios[0]))
        if found is None:
            print(f"stability: {name}: |T| stays below one (peak {20 * math.log10(max(abs(r) for r in ratios)):.1f} dB)")
            continue
        print(f"stability: {name}: loop gain {low:.1f} dB at {frequencies[0]:g} Hz, phase margin {found:.1f} degrees")
        margins.append(found)
    if not margins:
        raise StabilityError("no loop reached a unity crossing")
    print(f"pm_min_deg = {min(margins):.2f}")


def main():
    try:
        run(sys.argv[1:])
    except EstimateError as error:
        print(f"stability: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
