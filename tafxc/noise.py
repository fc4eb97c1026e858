# Noise figure estimate

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

T0 = 290.0
IF_HZ = 10e6
LO_HZ = (100e6, 500e6, 1e9)
HARMONICS = (1, 3, 5, 7, 9, 11, 13, 15)
CONVERSION = math.sqrt(2) / math.pi
FLAT_FOLDING = math.pi ** 2 / 8
OUTPUTS_RF = ("rf1", "rf2", "rfsum")
OUTPUTS_BB = ("bb1", "bb2", "bbsum")
BASEBAND_CELLS = ("tafxc_tia", "tafxc_mixer")
SOURCE = "rsrc"
GATE_TOLERANCE = 0.05

# noisy kit devices and the name of the element inside each
KIT_NOISY = {
    "sg13_lv_nmos": "n.{path}.nsg13_lv_nmos",
    "sg13_lv_pmos": "n.{path}.nsg13_lv_pmos",
    "rppd": "n.{path}.nr1",
    "rsil": "n.{path}.nr1",
    "rhigh": "n.{path}.nr1",
    "cap_cmim": "r.{path}.r1",
}
KIT_QUIET = {"cparasitic"}


class EstimateError(Exception):
    pass


@dataclass
class Device:
    vector: str
    baseband: bool


@dataclass
class Point:
    """Noise powers (per Hz) of every device at one frequency, for each output."""
    powers: dict = field(default_factory=dict)

    def power(self, device, output):
        try:
            return self.powers[output][device]
        except KeyError:
            raise EstimateError(f"no noise of {device} at output {output}") from None

    def cross(self, device, first, second, total):
        return (self.power(device, total) - self.power(device, first) - self.power(device, second)) / 2


def harmonic_frequency(harmonic, lo_hz, if_hz=IF_HZ):
    """The RF frequency that harmonic n folds onto +IF of the complex output I + jQ."""
    return harmonic * lo_hz + (if_hz if harmonic % 4 == 1 else -if_hz)


def folding_left(last):
    """Share of the odd-harmonic weights 1/n^2 beyond harmonic `last`."""
    return FLAT_FOLDING - sum(1 / n ** 2 for n in range(1, last + 1, 2))


def db(factor):
    if not factor > 0 or not math.isfinite(factor):
        raise EstimateError(f"noise factor {factor} has no value in dB")
    return 10 * math.log10(factor)


def noise_factor(rf, baseband, devices, temp_c, transimpedance, receiver):
    """Noise factor of one receiver, or of the crosscorrelated pair when receiver is None.

    rf maps each harmonic to its Point, baseband is the Point at the IF, and transimpedance gives |Z_T| of each receiver,
    the IF output per unit of differential current into its TIA inputs.
    """
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise EstimateError(f"temperature {temp_c} C is below absolute zero")
    if 1 not in rf:
        raise EstimateError("the fundamental was not simulated")

    def term(point, device, outputs):
        if receiver is None:
            return point.cross(device, *outputs)
        return point.power(device, outputs[receiver - 1])

    if receiver is None:
        gain_rf = CONVERSION ** 2 * transimpedance[0] * transimpedance[1]
    else:
        gain_rf = CONVERSION ** 2 * transimpedance[receiver - 1] ** 2

    # sum each harmonic, then bound the ones not simulated by the last one's level
    source_scale = T0 / kelvin
    rf_devices = [name for name, device in devices.items() if not device.baseband]
    harmonics = sorted(rf)
    level = {}
    for harmonic in harmonics:
        total = sum(term(rf[harmonic], name, OUTPUTS_RF) for name in rf_devices if name != SOURCE)
        total += term(rf[harmonic], SOURCE, OUTPUTS_RF) * source_scale
        level[harmonic] = total
    folded = sum(level[n] / n ** 2 for n in harmonics)
    last = harmonics[-1]
    if harmonics != list(range(1, last + 1, 2)):
        raise EstimateError(f"harmonics {harmonics} leave odd ones out")
    tail = max(level[last], 0.0) * folding_left(last)

    quiet = sum(term(baseband, name, OUTPUTS_BB) for name, device in devices.items() if device.baseband)
    signal = term(rf[1], SOURCE, OUTPUTS_RF) * source_scale
    if not signal > 0:
        raise EstimateError("the source's own noise does not reach the output")
    return ((folded + tail) * gain_rf + quiet) / (signal * gain_rf)


def worst(figures):
    """The largest of a set of figures, whatever their order."""
    values = list(figures)
    if not values:
        raise EstimateError("no figure to choose from")
    for value in values:
        if not math.isfinite(value):
            raise EstimateError(f"figure {value} is not a number")
    return max(values)


# netlist walk

def read_subcircuits(texts):
    found = {}
    for text in texts:
        lines = _joined(text)
        inside = None
        for line in lines:
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise EstimateError(f"garbled line: {line}")
                inside = words[1].lower()
                found[inside] = []
            elif head.startswith(".ends"):
                inside = None
            elif inside is not None and not head.startswith("."):
                found[inside].append(words)
    return found


def _joined(text):
    lines = []
    control = False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        lower = line.lower()
        if lower.startswith(".control"):
            control = True
        if control:
            control = not lower.startswith(".endc")
            continue
        line = re.sub(r"\s[;$].*", "", line)
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def model_of(words):
    names = [word for word in words[1:] if "=" not in word]
    return names[-1].lower() if names else ""


def devices_of(elements, subcircuits):
    """Every noisy element under the bench's top level, by its noise vector name."""
    found = {}

    def walk(elements, path, cells):
        for words in elements:
            name = words[0].lower()
            letter = name[0]
            where = f"{path}.{name}" if path else name
            if letter == "x":
                model = model_of(words)
                if model in KIT_NOISY:
                    found[KIT_NOISY[model].format(path=where)] = Device("", _baseband(cells))
                elif model in KIT_QUIET:
                    continue
                elif model in subcircuits:
                    walk(subcircuits[model], where, cells + (model,))
                else:
                    raise EstimateError(f"{where} is a {model or 'nameless'} cell that no netlist defines")
            elif letter == "r":
                if re.search(r"\bnoisy\s*=\s*0\b", " ".join(words), re.I):
                    continue
                vector = f"r.{where}" if path else name
                found[vector] = Device(vector, name != SOURCE and _baseband(cells))
            elif letter in "mnqdj":
                raise EstimateError(f"{where} is a bare device that this estimate cannot itemise")

    walk(elements, "", ())
    for vector, device in found.items():
        device.vector = vector
    if SOURCE not in found:
        raise EstimateError(f"the bench has no source resistor {SOURCE}")
    if not any(device.baseband for device in found.values()):
        raise EstimateError("no device on the baseband side")
    if not any(not device.baseband for name, device in found.items() if name != SOURCE):
        raise EstimateError("no device on the RF side")
    return found


def _baseband(cells):
    """Devices of the TIAs and switches, and the bench's own loads, act at the IF."""
    return any(cell in BASEBAND_CELLS for cell in cells) or not any(cell.startswith("tafxc_") for cell in cells)


def top_elements(text):
    """The bench's own elements, outside every subcircuit."""
    elements, depth = [], 0
    for line in _joined(text):
        head = line.split()[0].lower()
        if head == ".subckt":
            depth += 1
        elif head.startswith(".ends"):
            depth -= 1
        elif depth == 0 and not head.startswith("."):
            elements.append(line.split())
    return elements


def with_includes(path, seen=()):
    """A project file with the project files that it includes read in."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path} is missing")
    out = []
    for line in path.read_text(errors="replace").splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not match[1].startswith("/"):
            other = (path.parent / match[1]).resolve()
            if other in seen:
                raise EstimateError(f"{other} includes itself")
            out.append(with_includes(other, (*seen, path.resolve())))
        else:
            out.append(line)
    return "\n".join(out)


# sense variant of the top level

def sense_variant(text, cell="tafxc_top", tia="tafxc_tia", paths=("i1p", "i1n", "i2p", "i2n")):
    """The top level with the P0 TIA inputs brought out as ports, core side and TIA side apart."""
    lines = _joined(text)
    head = next((i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\s", line + " ", re.I)), None)
    if head is None:
        raise EstimateError(f"no .subckt {cell} in the top netlist")
    ports = [word for word in lines[head].split()[2:] if "=" not in word]
    out, renamed, ended = [], set(), False
    for line in lines[head + 1:]:
        if re.match(r"\.ends", line, re.I):
            ended = True
            break
        words = line.split()
        if words[0].lower().startswith("x") and model_of(words) == tia:
            nodes = [f"{node}_tia" if node.lower() in paths else node for node in words[1:-1]]
            renamed |= {node.lower() for node in words[1:-1]} & set(paths)
            line = " ".join([words[0], *nodes, words[-1]])
        out.append(line)
    if not ended:
        raise EstimateError(f".subckt {cell} has no .ends")
    if renamed != set(paths):
        raise EstimateError(f"the top netlist feeds no {tia} from {sorted(set(paths) - renamed)}")
    extra = [name for node in paths for name in (node, f"{node}_tia")]
    return "\n".join([f".subckt {cell}_sense {' '.join(ports + extra)}", *out, f".ends {cell}_sense", ""])


# deck

def sweeps(lo_hz=LO_HZ, harmonics=HARMONICS, if_hz=IF_HZ):
    """Linear sweeps that hold every folded sideband, and where each one lies.

    The sidebands of the harmonics 1, 5, 9 ... sit 4 LO apart above the IF, and those of 3, 7, 11 ... 4 LO apart below it,
    so each LO needs two short sweeps. Every sweep starts from a fresh operating point, which costs far more than a point.
    """
    found, place = [], {}
    for lo in lo_hz:
        for first in (1, 3):
            members = [n for n in harmonics if n % 4 == first]
            if not members:
                continue
            frequencies = [harmonic_frequency(n, lo, if_hz) for n in members]
            step = 4 * lo
            for number, frequency in enumerate(frequencies):
                if abs(frequency - (frequencies[0] + number * step)) > 1e-3 * step:
                    raise EstimateError(f"harmonics {members} of {lo:g} Hz are not evenly spaced")
            for number, n in enumerate(members):
                place[lo, n] = (len(found), number)
            found.append((len(members), frequencies[0], frequencies[-1]))
    return found, place


def deck_text(includes, devices, lo_hz=LO_HZ, harmonics=HARMONICS, gates=(), modes=(("matched", None),)):
    lines = ["* tafxc noise estimate", *[f".include {path}" for path in includes], ".control", "set num_threads=1"]
    vectors = sorted(f"onoise_{device.vector}" for device in devices.values())
    rf_sweeps, _ = sweeps(lo_hz, harmonics)

    def dump(tag, points):
        if points > 1:
            lines.append("setplot previous")
        lines.append(f"echo @@ {tag}")
        # a one-point sweep leaves scalars, which ngspice refuses to index
        items = [f"{vector}[{place}]" if points > 1 else vector for place in range(points) for vector in vectors]
        for first in range(0, len(items), 16):
            lines.append("print " + " ".join(items[first:first + 16]))
        lines.append("destroy all")

    for mode, alter in modes:
        if alter:
            lines.append(alter)

        # check the held phase
        lines.append("op")
        lines.append(f"echo @@ gates {mode}")
        for gate in gates:
            lines.append(f"print v({gate})")
        lines.append("destroy all")

        # measure each TIA's transimpedance
        lines.append("alter @vrf[acmag] = 0")
        for receiver in (1, 2):
            lines.append(f"alter @izt{receiver}[acmag] = 1")
            lines.append(f"ac lin 1 {IF_HZ:g} {IF_HZ:g}")
            lines.append(f"let zt{receiver} = mag(v(bb{receiver}) / v(rf{receiver}))")
            lines.append(f"echo @@ zt {mode} {receiver}")
            lines.append(f"print zt{receiver}")
            lines.append(f"alter @izt{receiver}[acmag] = 0")
            lines.append("destroy all")
        lines.append("alter @vrf[acmag] = 1")

        # itemise the noise at the IF and on every folded sideband
        for output in OUTPUTS_BB:
            lines.append(f"noise v({output}) vrf lin 1 {IF_HZ:.9g} {IF_HZ:.9g} 1")
            dump(f"sweep {mode} {output} if", 1)
        for output in OUTPUTS_RF:
            for number, (points, first, last) in enumerate(rf_sweeps):
                lines.append(f"noise v({output}) vrf lin {points} {first:.9g} {last:.9g} 1")
                dump(f"sweep {mode} {output} {number}", points)
    lines += ["echo @@ done", ".endc", ".end", ""]
    return "\n".join(lines) + "\n"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_log(text, devices, modes, lo_hz=LO_HZ, harmonics=HARMONICS, gates=()):
    """Noise powers, transimpedances and gate voltages from ngspice's log, each checked to be there."""
    wanted = {f"onoise_{device.vector}": name for name, device in devices.items()}
    _, place = sweeps(lo_hz, harmonics)
    blocks, tag = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("@@ "):
            tag = line[3:]
            blocks.setdefault(tag, {})
            continue
        match = re.fullmatch(rf"(\S+)\s*=\s*({NUMBER}|nan|-?inf)", line, re.I)
        if tag and match:
            blocks[tag][match[1].lower()] = float(match[2])
    if "done" not in blocks:
        raise EstimateError("ngspice stopped before the last analysis")

    def block(tag):
        if tag not in blocks:
            raise EstimateError(f"the log has no section {tag!r}")
        return blocks[tag]

    def powers(tag, index):
        values = block(tag)
        found = {}
        for vector, name in wanted.items():
            key = f"{vector}[{index}]"
            if key not in values and index == 0:
                key = vector
            if key not in values:
                raise EstimateError(f"section {tag!r} lacks the noise of {name} at point {index}")
            density = values[key]
            if not math.isfinite(density) or density < 0:
                raise EstimateError(f"section {tag!r} gives {name} a noise of {density}")
            found[name] = density ** 2
        return found

    result = {}
    for mode in modes:
        voltages = block(f"gates {mode}")
        gate_values = {}
        for gate in gates:
            key = f"v({gate})".lower()
            if key not in voltages:
                raise EstimateError(f"no voltage of {gate} in mode {mode}")
            gate_values[gate] = voltages[key]
        transimpedance = []
        for receiver in (1, 2):
            value = block(f"zt {mode} {receiver}").get(f"zt{receiver}")
            if value is None or not value > 0 or not math.isfinite(value):
                raise EstimateError(f"no transimpedance of receiver {receiver} in mode {mode}")
            transimpedance.append(value)
        baseband = Point({output: powers(f"sweep {mode} {output} if", 0) for output in OUTPUTS_BB})
        rf = {lo: {n: Point({output: powers(f"sweep {mode} {output} {place[lo, n][0]}", place[lo, n][1]) for output in OUTPUTS_RF})
                   for n in harmonics}
              for lo in lo_hz}
        result[mode] = (gate_values, transimpedance, baseband, rf)
    return result


def check_gates(values, vdd, held=("p0_1", "p0_2")):
    """Raise unless each held phase sits at VDD and every other one at VSS."""
    if len(values) != 8:
        raise EstimateError(f"{len(values)} switch gates found, not 8")
    for gate, volts in values.items():
        on = gate.split(".")[-1].lower() in held
        aim = vdd if on else 0.0
        if abs(volts - aim) > GATE_TOLERANCE:
            state = "on" if on else "off"
            raise EstimateError(f"switch gate {gate} sits at {volts:.3f} V, not held {state}")


# command

def run(arguments):
    parser = argparse.ArgumentParser(description="noise figure estimate of tafxc")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=_number(os.environ.get("SIGNOFF_TEMP")))
    parser.add_argument("--vdd", type=float, default=_number(os.environ.get("SIGNOFF_VDD")))
    parser.add_argument("--root", default=str(Path(__file__).resolve().parent.parent))
    options = parser.parse_args(arguments)

    for what in ("header", "netlist", "temp", "vdd"):
        if getattr(options, what) is None:
            raise EstimateError(f"no {what}: set SIGNOFF_{what.upper()} or --{what}")
    root = Path(options.root)
    folder = Path(options.folder)
    paths = {
        "header": Path(options.header),
        "netlist": Path(options.netlist),
        "core": root / "spice/tafxc_core.spice",
        "top": root / "spice/tafxc_top.spice",
        "bench": root / "benches/noise.cir",
    }
    for what, path in paths.items():
        if not path.is_file() or path.stat().st_size == 0:
            raise EstimateError(f"the {what} file {path} is missing or empty")

    # build the sense variant and find every noise source
    print(f"noise: corner at {options.temp:g} C and {options.vdd:g} V", flush=True)
    sense = folder / "tafxc_top_sense.spice"
    sense.write_text(sense_variant(paths["top"].read_text()))
    bench = with_includes(paths["bench"])
    texts = [paths[what].read_text() for what in ("netlist", "core")] + [sense.read_text(), bench]
    devices = devices_of(top_elements(bench), read_subcircuits(texts))
    print(f"noise: {len(devices)} noise sources, {sum(d.baseband for d in devices.values())} on the baseband side", flush=True)

    gates = [f"xdut.p{phase}_{receiver}" for receiver in (1, 2) for phase in (0, 90, 180, 270)]
    modes = (("matched", None), ("highz", "alter vmode dc = 0"))
    includes = [paths["header"], paths["netlist"], paths["core"], sense, paths["bench"]]
    results = simulate(folder, includes, devices, gates=gates, modes=modes)
    for mode, (gate_values, transimpedance, _, _) in results.items():
        for gate, volts in gate_values.items():
            print(f"gate_{gate.split('.')[-1]}_{mode}_v = {volts:.4f}")
        check_gates(gate_values, options.vdd)
        for value in transimpedance:
            print(f"zt_{mode}_ohm = {value:.1f}")

    # report each LO, then the worst
    figures = figures_of(results, devices, options.temp)
    for name, values in figures.items():
        for lo, value in zip(LO_HZ, values):
            print(f"{name.replace('_db', '')}_{lo / 1e6:.0f}mhz_db = {value:.3f}")
    for name, values in figures.items():
        print(f"{name} = {worst(values):.3f}")


def simulate(folder, includes, devices, gates=(), modes=(("matched", None),)):
    """Run the estimate's one ngspice session and read back what it printed."""
    folder = Path(folder)
    deck = folder / "noise.sp"
    deck.write_text(deck_text(includes, devices, gates=gates, modes=modes))
    print(f"noise: running ngspice on {deck}", flush=True)
    # keep the messages apart, so they never split a printed line
    log, messages = folder / "noise.log", folder / "noise.err"
    with open(log, "w") as out, open(messages, "w") as err:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=err, cwd=folder)
    text = log.read_text(errors="replace")
    both = text + messages.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*Error\b|simulation interrupted|no such vector", both, re.I):
        first = next((line for line in both.splitlines() if re.search(r"error|no such vector", line, re.I)), "exit code")
        raise EstimateError(f"ngspice failed ({first.strip()}); see {log} and {messages}")
    return parse_log(text, devices, [mode for mode, _ in modes], gates=gates)


def figures_of(results, devices, temp_c):
    """Single-receiver, correlated and high-impedance figures in dB, one for each LO."""
    figures = {"nf_single_db": [], "nf_corr_db": [], "nf_corr_highz_db": []}
    for lo in LO_HZ:
        _, zt, baseband, rf = results["matched"]
        singles = [db(noise_factor(rf[lo], baseband, devices, temp_c, zt, receiver)) for receiver in (1, 2)]
        figures["nf_single_db"].append(worst(singles))
        figures["nf_corr_db"].append(db(noise_factor(rf[lo], baseband, devices, temp_c, zt, None)))
        if "highz" in results:
            _, zt, baseband, rf = results["highz"]
            figures["nf_corr_highz_db"].append(db(noise_factor(rf[lo], baseband, devices, temp_c, zt, None)))
    if not figures["nf_corr_highz_db"]:
        del figures["nf_corr_highz_db"]
    return figures


def _number(text):
    try:
        return float(text) if text not in (None, "") else None
    except ValueError:
        raise EstimateError(f"{text!r} is not a number") from None


def main():
    try:
        run(sys.argv[1:])
    except EstimateError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
