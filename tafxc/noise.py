# Noise figure estimate

import argparse
import cmath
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
OUTPUTS_BB = ("bb1", "bb2", "d1", "d2", "m1r", "m1i", "m2r", "m2i")
RF_CELLS = ("tafxc_lnta", "tafxc_bias", "tafxc_lo", "tafxc_clk")
CORE = "tafxc_core"
PHASES = {f"p{phase}_{receiver}" for phase in (0, 90, 180, 270) for receiver in (1, 2)}
SOURCE = "rsrc"
GATE_TOLERANCE = 0.05
MIX = 10.0
INJECT = {1: ("vs1p", "vs1n"), 2: ("vs2p", "vs2n")}
CONTRIBUTORS = 10
CHECK = Path(__file__).resolve().parent.parent / "benches" / "operating_point.cir"

# ngspice falls back to the end of a 10 us ramp where gmin and source stepping fail; a zero step turns that off
NO_FALLBACK = "optran 1 1 1 0 10u 0"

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


def noise_factor(rf, baseband, devices, temp_c, transimpedance, receiver, coupling=(0, 0)):
    """Noise factor of one receiver, or of the crosscorrelated pair when receiver is None."""
    return sum(contributions(rf, baseband, devices, temp_c, transimpedance, receiver, coupling).values())


def contributions(rf, baseband, devices, temp_c, transimpedance, receiver, coupling=(0, 0)):
    """Each device's share of the noise factor of one receiver, or of the pair when receiver is None.

    rf maps each harmonic to its Point, baseband is the Point at the IF, and transimpedance gives Z_T of each receiver,
    the IF output per unit of differential current into its TIA inputs. coupling gives, for each receiver, the IF output
    of the other receiver per volt of differential baseband voltage at its own mixer port (see coupling_of).
    The unsimulated harmonics are bounded by the last one's level of all devices together, and that bound is shared
    among the devices in proportion to their own last level.
    """
    kelvin = temp_c + 273.15
    if kelvin <= 0:
        raise EstimateError(f"temperature {temp_c} C is below absolute zero")
    if 1 not in rf:
        raise EstimateError("the fundamental was not simulated")
    harmonics = sorted(rf)
    last = harmonics[-1]
    if harmonics != list(range(1, last + 1, 2)):
        raise EstimateError(f"harmonics {harmonics} leave odd ones out")

    def term(point, device):
        if receiver is None:
            return point.cross(device, *OUTPUTS_RF)
        return point.power(device, OUTPUTS_RF[receiver - 1])

    zt = [abs(value) for value in transimpedance]
    if receiver is None:
        gain_rf = CONVERSION ** 2 * zt[0] * zt[1]
    else:
        gain_rf = CONVERSION ** 2 * zt[receiver - 1] ** 2

    # fold each RF-side device over the harmonics, the source at 290 K
    source_scale = T0 / kelvin
    shares = {}
    for name, device in devices.items():
        if device.baseband:
            continue
        scale = source_scale if name == SOURCE else 1.0
        shares[name] = [term(rf[n], name) * scale for n in harmonics]
    level_last = sum(levels[-1] for levels in shares.values())
    tail = max(level_last, 0.0) * folding_left(last)
    signal = shares[SOURCE][0] if SOURCE in shares else 0.0
    if not signal > 0:
        raise EstimateError("the source's own noise does not reach the output")

    found = {}
    for name, levels in shares.items():
        folded = sum(level / n ** 2 for level, n in zip(levels, harmonics))
        own_tail = tail * levels[-1] / level_last if level_last else 0.0
        found[name] = (folded + own_tail) / signal

    # baseband devices at the IF, and on their way into the other receiver
    for name, device in devices.items():
        if not device.baseband:
            continue
        if receiver is None:
            value = baseband_cross(baseband, name, coupling)
        else:
            value = baseband.power(name, OUTPUTS_BB[receiver - 1])
        found[name] = value / (signal * gain_rf)
    return found


def baseband_cross(point, device, coupling):
    """Correlated output power of a baseband-side device, with only its differential port voltage crossing over.

    The device's own receiver is the one whose output it reaches more. At the IF it gives that output H_o and puts
    H_d across its own mixer port. In the running mixer only that differential voltage reaches the other receiver,
    through the RF sidebands, as coupling[own] * H_d. The cross term is Re(H_o * conj(coupling * H_d)).
    """
    own = 1 if point.power(device, "bb1") >= point.power(device, "bb2") else 2
    output, port = point.power(device, f"bb{own}"), point.power(device, f"d{own}")
    real = (point.power(device, f"m{own}r") - output - MIX ** 2 * port) / (2 * MIX)
    imaginary = (point.power(device, f"m{own}i") - output - MIX ** 2 * port) / (2 * MIX)
    product = complex(real, imaginary)
    return (product * complex(coupling[own - 1]).conjugate()).real


def coupling_of(transfer_upper, transfer_lower, transimpedance_other):
    """IF output of the other receiver per volt of differential IF voltage at one receiver's I mixer port.

    The running mixer puts sqrt(2)/pi of that voltage on each RF sideband of its LO, the other receiver's LNTA and
    switches take it from RF to current with the held-phase transfers of both sidebands, and its mixer folds each
    sideband back with sqrt(2)/pi. The lower sideband comes back conjugated.
    """
    return CONVERSION ** 2 * transimpedance_other * (complex(transfer_upper) + complex(transfer_lower).conjugate())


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

def subcircuit_blocks(texts):
    """Each subcircuit's header words and the words of every line inside it, from netlist text."""
    found = {}
    for text in texts:
        inside = None
        for line in _joined(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if len(words) < 2:
                    raise EstimateError(f"garbled line: {line}")
                inside = words[1].lower()
                found[inside] = (words, [])
            elif head.startswith(".ends"):
                inside = None
            elif inside is not None:
                found[inside][1].append(words)
    return found


def read_subcircuits(texts):
    """Each subcircuit's element lines."""
    return {name: [words for words in lines if not words[0].startswith(".")] for name, (_, lines) in subcircuit_blocks(texts).items()}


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
                    found[KIT_NOISY[model].format(path=where)] = Device("", _baseband(cells, words))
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
                found[vector] = Device(vector, name != SOURCE and _baseband(cells, words))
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


def _baseband(cells, words=()):
    """Devices outside the LNTA, bias and LO cells act at the IF: TIAs, switches and the bench's own loads.

    In a flat extracted core the switches are the MOS whose gate is a phase, and every other device is the LNTA's.
    """
    if cells and cells[-1] == CORE:
        return len(words) > 2 and words[2].lower() in PHASES
    return not any(cell in RF_CELLS for cell in cells)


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


def transfer_frequencies(lo_hz=LO_HZ, if_hz=IF_HZ):
    """One linear AC sweep, in steps of the IF, that holds both first sidebands of every LO."""
    wanted = sorted({lo + side * if_hz for lo in lo_hz for side in (-1, 1)})
    first, last = wanted[0], wanted[-1]
    points = int(round((last - first) / if_hz)) + 1
    place = {}
    for frequency in wanted:
        index = (frequency - first) / if_hz
        if abs(index - round(index)) > 1e-6:
            raise EstimateError(f"sideband {frequency:g} Hz is off the IF grid")
        place[frequency] = int(round(index))
    return points, first, last, place


def deck_text(includes, devices, lo_hz=LO_HZ, harmonics=HARMONICS, gates=(), modes=(("matched", None),)):
    lines = ["* tafxc noise estimate", *[f".include {path}" for path in includes]]

    # noiseless views of each receiver's output plus its port voltage, and plus its port voltage turned by 90 degrees
    for receiver in (1, 2):
        lines += [
            f"eturn{receiver} turn{receiver}a 0 d{receiver} 0 1",
            f"vturn{receiver} turn{receiver}a turn{receiver}b 0",
            f"cturn{receiver} turn{receiver}b 0 {1 / (2 * math.pi * IF_HZ):.12g}",
            f"bmix{receiver}r m{receiver}r 0 v = v(bb{receiver}) + {MIX:g} * v(d{receiver})",
            f"bmix{receiver}i m{receiver}i 0 v = v(bb{receiver}) + {MIX:g} * i(vturn{receiver})",
        ]
    lines += [".control", "set num_threads=1", NO_FALLBACK, "set numdgt=12", "set filetype=ascii"]
    rf_sweeps, _ = sweeps(lo_hz, harmonics)
    points, first, last, place = transfer_frequencies(lo_hz)

    def dump(tag, points):
        # a sweep of several points leaves its integrated noise on top of the densities; printing them costs more than the sweep
        if points > 1:
            lines.append("setplot previous")
        lines.append(f"echo @@ {tag}")
        lines.append(f"write {raw_name(tag)}")
        lines.append("destroy all")

    def transfers(tag, outputs):
        lines.append(f"ac lin {points} {first:.9g} {last:.9g}")
        lines.append(f"echo @@ {tag}")
        for output in outputs:
            for frequency, index in sorted(place.items()):
                lines.append(f"let {output}_re_{index} = real(v({output})[{index}])")
                lines.append(f"let {output}_im_{index} = imag(v({output})[{index}])")
                lines.append(f"print {output}_re_{index} {output}_im_{index}")
        lines.append("destroy all")

    for mode, alter in modes:
        if alter:
            # The nodesets hold the first mode's operating point. Where another mode moves many nodes far from it (the
            # high-impedance mode at slow_hot), each analysis's own operating point went into true gmin stepping for
            # about 27 minutes, where source stepping from zero takes a few seconds.
            lines.append("option gminsteps=0")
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
            lines.append(f"let zt{receiver} = v(bb{receiver}) / v(rf{receiver})")
            lines.append(f"let zt{receiver}_re = real(zt{receiver})")
            lines.append(f"let zt{receiver}_im = imag(zt{receiver})")
            lines.append(f"echo @@ zt {mode} {receiver}")
            lines.append(f"print zt{receiver}_re zt{receiver}_im")
            lines.append(f"alter @izt{receiver}[acmag] = 0")
            lines.append("destroy all")

        # a differential volt at one receiver's I port, on both sidebands, into the other receiver
        for receiver in (1, 2):
            positive, negative = INJECT[receiver]
            lines.append(f"alter @{positive}[acmag] = 0.5")
            lines.append(f"alter @{negative}[acmag] = 0.5")
            lines.append(f"alter @{negative}[acphase] = 180")
            transfers(f"port {mode} {receiver}", [f"rf{3 - receiver}", f"d{receiver}"])
            lines.append(f"alter @{positive}[acmag] = 0")
            lines.append(f"alter @{negative}[acmag] = 0")
        lines.append("alter @vrf[acmag] = 1")

        # source to each receiver's TIA current, for the gain the estimate implies
        transfers(f"gain {mode}", ["rf1", "rf2"])

        # itemise the noise at the IF and on every folded sideband
        for output in OUTPUTS_BB:
            lines.append(f"noise v({output}) vrf lin 1 {IF_HZ:.9g} {IF_HZ:.9g} 1")
            dump(f"sweep {mode} {output} if", 1)
        for output in OUTPUTS_RF:
            for number, (count, low, high) in enumerate(rf_sweeps):
                lines.append(f"noise v({output}) vrf lin {count} {low:.9g} {high:.9g} 1")
                dump(f"sweep {mode} {output} {number}", count)
    lines += ["echo @@ done", ".endc", ".end", ""]
    return "\n".join(lines) + "\n"


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a figure of the operating point check
CHECKED = re.compile(rf"^(op_\w+) = ({NUMBER})\s*$", re.M)


@dataclass
class Mode:
    """What one mode of the estimate's session gave."""
    gates: dict
    transimpedance: list
    baseband: Point
    rf: dict
    ports: dict = field(default_factory=dict)
    gains: dict = field(default_factory=dict)


def raw_name(tag):
    """The file that the noise sweep of one section is written to."""
    return tag.replace(" ", "_") + ".raw"


@dataclass
class Spectrum:
    """The noise densities of one sweep, as ngspice wrote them."""
    frequencies: list
    densities: dict
    repeated: set


def read_raw(path):
    """Read one ASCII raw file of noise densities, refusing anything short, garbled or of another kind."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"ngspice wrote no noise densities to {path}")
    lines = path.read_text(errors="replace").splitlines()
    header, at = {}, 0
    while at < len(lines) and lines[at] != "Variables:":
        key, _, value = lines[at].partition(":")
        header[key.strip()] = value.strip()
        at += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise EstimateError(f"{path} has no count of variables and points") from None
    if "Noise Spectral Density" not in header.get("Plotname", "") or header.get("Flags") != "real":
        raise EstimateError(f"{path} holds {header.get('Plotname')!r} ({header.get('Flags')}), not real noise densities")
    names = []
    for line in lines[at + 1:at + 1 + count]:
        words = line.split()
        if len(words) < 2 or words[0] != str(len(names)):
            raise EstimateError(f"{path}: variable line {line!r} is garbled")
        names.append(words[1].lower())
    if len(names) != count or names[0] != "frequency" or lines[at + 1 + count:at + 2 + count] != ["Values:"]:
        raise EstimateError(f"{path}: the list of variables is cut short")
    words = " ".join(lines[at + 2 + count:]).split()
    if len(words) != points * (count + 1):
        raise EstimateError(f"{path} holds {len(words)} numbers where {points} points of {count} variables need {points * (count + 1)}")
    try:
        table = [[float(word) for word in words[start + 1:start + 1 + count]] for start in range(0, len(words), count + 1)]
    except ValueError:
        raise EstimateError(f"{path} holds a value that is not a number") from None
    densities, repeated = {}, set()
    for index, name in enumerate(names[1:], start=1):
        if name in densities:
            repeated.add(name)
        densities[name] = [row[index] for row in table]
    return Spectrum([row[0] for row in table], densities, repeated)


def parse_log(text, devices, modes, spectra, lo_hz=LO_HZ, harmonics=HARMONICS, gates=()):
    """Noise powers, transfers and gate voltages from ngspice's log and noise sweeps, each checked to be there.

    spectra gives the Spectrum of a section's tag."""
    wanted = {f"onoise_{device.vector}".lower(): name for name, device in devices.items()}
    _, place = sweeps(lo_hz, harmonics)
    _, _, _, grid = transfer_frequencies(lo_hz)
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

    def number(tag, key):
        value = block(tag).get(key)
        if value is None or not math.isfinite(value):
            raise EstimateError(f"section {tag!r} lacks a value of {key}")
        return value

    def phasor(tag, output, frequency):
        index = grid[frequency]
        return complex(number(tag, f"{output}_re_{index}"), number(tag, f"{output}_im_{index}"))

    def powers(tag, index, frequency):
        block(tag)
        spectrum = spectra(tag)
        if index >= len(spectrum.frequencies) or abs(spectrum.frequencies[index] - frequency) > 1e-6 * frequency:
            raise EstimateError(f"section {tag!r} has no point at {frequency:g} Hz")
        found = {}
        for vector, name in wanted.items():
            if vector in spectrum.repeated:
                raise EstimateError(f"section {tag!r} names the noise of {name} twice")
            if vector not in spectrum.densities:
                raise EstimateError(f"section {tag!r} lacks the noise of {name} at point {index}")
            density = spectrum.densities[vector][index]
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
            tag = f"zt {mode} {receiver}"
            value = complex(number(tag, f"zt{receiver}_re"), number(tag, f"zt{receiver}_im"))
            if not abs(value) > 0:
                raise EstimateError(f"no transimpedance of receiver {receiver} in mode {mode}")
            transimpedance.append(value)
        ports = {}
        for receiver in (1, 2):
            tag = f"port {mode} {receiver}"
            for lo in lo_hz:
                sides = []
                for side in (1, -1):
                    frequency = lo + side * IF_HZ
                    voltage = phasor(tag, f"d{receiver}", frequency)
                    if not abs(voltage) > 0:
                        raise EstimateError(f"no port voltage of receiver {receiver} at {frequency:g} Hz in mode {mode}")
                    sides.append(phasor(tag, f"rf{3 - receiver}", frequency) / voltage)
                ports[receiver, lo] = tuple(sides)
        gains = {lo: tuple(phasor(f"gain {mode}", f"rf{receiver}", lo + IF_HZ) for receiver in (1, 2)) for lo in lo_hz}
        baseband = Point({output: powers(f"sweep {mode} {output} if", 0, IF_HZ) for output in OUTPUTS_BB})
        rf = {lo: {n: Point({output: powers(f"sweep {mode} {output} {place[lo, n][0]}", place[lo, n][1], harmonic_frequency(n, lo))
                             for output in OUTPUTS_RF})
                   for n in harmonics}
              for lo in lo_hz}
        result[mode] = Mode(gate_values, transimpedance, baseband, rf, ports, gains)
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
    parser.add_argument("--lo", default=",".join(f"{lo / 1e6:g}" for lo in LO_HZ), help="LO frequencies in MHz, by commas")
    options = parser.parse_args(arguments)

    for what in ("header", "netlist", "temp", "vdd"):
        if getattr(options, what) is None:
            raise EstimateError(f"no {what}: set SIGNOFF_{what.upper()} or --{what}")
    entries = [_number(lo.strip()) for lo in options.lo.split(",")]
    if None in entries:
        raise EstimateError(f"LO frequencies {options.lo!r} have an empty entry")
    lo_hz = tuple(sorted({lo * 1e6 for lo in entries}))
    if min(lo_hz) <= IF_HZ:
        raise EstimateError(f"LO frequencies {options.lo!r} must each lie above the {IF_HZ / 1e6:g} MHz IF")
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
    # a drawn core comes in the netlist, extracted, in the place of the schematic one
    drawn = CORE in read_subcircuits([paths["netlist"].read_text()])
    cores = [] if drawn else [paths["core"]]
    texts = [path.read_text() for path in (*cores, paths["netlist"])] + [sense.read_text(), bench]
    devices = devices_of(top_elements(bench), read_subcircuits(texts))
    print(f"noise: {len(devices)} noise sources, {sum(d.baseband for d in devices.values())} on the baseband side", flush=True)

    gates = [f"xdut.p{phase}_{receiver}" for receiver in (1, 2) for phase in (0, 90, 180, 270)]
    modes = (("matched", None), ("highz", "alter vmode dc = 0"))
    includes = [paths["header"], paths["netlist"], *cores, sense, paths["bench"]]
    results = simulate(folder, includes, devices, gates=gates, modes=modes, lo_hz=lo_hz)
    for mode_name, mode in results.items():
        for gate, volts in mode.gates.items():
            print(f"gate_{gate.split('.')[-1]}_{mode_name}_v = {volts:.4f}")
        check_gates(mode.gates, options.vdd)
        for value in mode.transimpedance:
            print(f"zt_{mode_name}_ohm = {abs(value):.1f}")

    # gain that the transfers imply, each receiver, and the path of baseband noise into the other receiver
    for lo, values in gains_of(results["matched"]).items():
        for value in values:
            print(f"gain_estimate_{lo / 1e6:.0f}mhz_db = {value:.3f}")
    for mode_name, mode in results.items():
        for lo in lo_hz:
            for receiver, value in zip((1, 2), couplings(mode, lo)):
                print(f"noise: {mode_name}, {lo / 1e6:.0f} MHz LO, receiver {3 - receiver} output per volt across receiver "
                      f"{receiver}'s I port: {abs(value):.4g} V/V at {math.degrees(cmath.phase(value)):.1f} degrees")

    # report each LO, its largest contributors, then the worst
    shares = breakdowns(results, devices, options.temp)
    for name, each in shares.items():
        for lo, found in zip(lo_hz, each):
            total = sum(found.values())
            print(f"{name.replace('_db', '')}_{lo / 1e6:.0f}mhz_db = {db(total):.3f}")
            print(f"noise: largest shares of {name.replace('_db', '')} at a {lo / 1e6:.0f} MHz LO, of a noise factor of {total:.3f}:")
            for device, value in largest(found):
                print(f"noise:   {value:+.4f}  {device}")
    for name, each in shares.items():
        print(f"{name} = {worst(db(sum(found.values())) for found in each):.3f}")


def ngspice(folder, deck, name, bench="noise"):
    """Run one deck in batch mode and return its log, failing on any error that ngspice reports."""
    print(f"{bench}: running ngspice on {deck}", flush=True)
    # keep the messages apart, so they never split a printed line
    log, messages = folder / f"{name}.log", folder / f"{name}.err"
    with open(log, "w") as out, open(messages, "w") as err:
        done = subprocess.run(["ngspice", "-b", str(deck)], stdout=out, stderr=err, cwd=folder)
    text = log.read_text(errors="replace")
    both = text + messages.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*Error\b|simulation interrupted|no such vector", both, re.I):
        first = next((line for line in both.splitlines() if re.search(r"error|no such vector", line, re.I)), "exit code")
        raise EstimateError(f"ngspice failed ({first.strip()}); see {log} and {messages}")
    return text


def nodesets(text):
    """Turn the node voltages that ngspice's wrnodev wrote (.ic lines) into .nodeset lines."""
    found = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(rf"\.ic\s+(v\(\S+\))\s*=\s*({NUMBER})", line.strip(), re.I)
        if not match:
            raise EstimateError(f"the operating point has a line that is not a node voltage: {line!r}")
        found.append(f".nodeset {match[1]}={match[2]}")
    if not found:
        raise EstimateError("the operating point holds no node voltage")
    return "\n".join(found) + "\n"


def operating_point(folder, includes, bench="noise", elements=(), check=CHECK):
    """Find and check the operating point of the included netlist in a run of its own, and write it as nodesets; return
    that file.

    ngspice works out the operating point again for every analysis of a session; started from these node voltages it
    takes a few Newton steps rather than gmin stepping."""
    folder = Path(folder)
    for old in (folder / "op.ic", folder / "nodeset.spice"):
        old.unlink(missing_ok=True)
    deck = folder / "op.sp"
    deck.write_text("\n".join([f"* tafxc {bench}: operating point", *[f".include {path}" for path in includes],
                               f".include {check}", *elements, ".control", "if $op_ok", "wrnodev op.ic", "end", ".endc",
                               ".end", ""]))
    text = ngspice(folder, deck, "op", bench)
    checked = dict(CHECKED.findall(text))
    for name, value in checked.items():
        print(f"{name} = {value}")
    if checked.get("op_ok") != "1":
        raise EstimateError(f"the operating point check failed or did not run; see {folder / 'op.log'}")
    if not (folder / "op.ic").is_file():
        raise EstimateError(f"ngspice wrote no operating point to {folder / 'op.ic'}")
    start = folder / "nodeset.spice"
    start.write_text(nodesets((folder / "op.ic").read_text()))
    return start


def simulate(folder, includes, devices, gates=(), modes=(("matched", None),), lo_hz=LO_HZ, check=CHECK):
    """Run the estimate's ngspice session from the operating point and read back what it gave."""
    folder = Path(folder)
    for old in folder.glob("*.raw"):
        old.unlink()
    start = operating_point(folder, includes, check=check)
    deck = folder / "noise.sp"
    deck.write_text(deck_text([*includes, start], devices, lo_hz=lo_hz, gates=gates, modes=modes))
    text = ngspice(folder, deck, "noise")
    return parse_log(text, devices, [mode for mode, _ in modes], lambda tag: read_raw(folder / raw_name(tag)), lo_hz=lo_hz,
                     gates=gates)


def couplings(mode, lo):
    """coupling_of for each receiver at one LO."""
    return tuple(coupling_of(*mode.ports[receiver, lo], mode.transimpedance[2 - receiver]) for receiver in (1, 2))


def breakdowns(results, devices, temp_c):
    """Each figure's device shares at each LO: {figure: [shares at each LO]}."""
    found = {"nf_single_db": [], "nf_corr_db": [], "nf_corr_highz_db": []}
    for lo in results["matched"].rf:
        mode = results["matched"]
        singles = [contributions(mode.rf[lo], mode.baseband, devices, temp_c, mode.transimpedance, receiver) for receiver in (1, 2)]
        found["nf_single_db"].append(max(singles, key=lambda shares: sum(shares.values())))
        found["nf_corr_db"].append(contributions(mode.rf[lo], mode.baseband, devices, temp_c, mode.transimpedance, None,
                                                 couplings(mode, lo)))
        if "highz" in results:
            mode = results["highz"]
            found["nf_corr_highz_db"].append(contributions(mode.rf[lo], mode.baseband, devices, temp_c, mode.transimpedance,
                                                           None, couplings(mode, lo)))
    if not found["nf_corr_highz_db"]:
        del found["nf_corr_highz_db"]
    return found


def figures_of(results, devices, temp_c):
    """Single-receiver, correlated and high-impedance figures in dB, one for each LO."""
    return {name: [db(sum(shares.values())) for shares in each] for name, each in breakdowns(results, devices, temp_c).items()}


def gains_of(mode):
    """Conversion gain in dB from the available input voltage of each receiver at each LO, from the held-phase transfers."""
    return {lo: [20 * math.log10(CONVERSION * abs(current) * 2 * abs(zt)) for current, zt in zip(mode.gains[lo], mode.transimpedance)]
            for lo in mode.gains}


def largest(shares, count=CONTRIBUTORS):
    """The devices with the largest shares, by size whatever their sign."""
    return sorted(shares.items(), key=lambda item: abs(item[1]), reverse=True)[:count]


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
