# Receiver model bench

import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tafxc import noise, xcorr
from tafxc.noise import CONVERSION, EstimateError
from tafxc.xcorr import XcorrError

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0
LO_HZ = 500e6
IF_HZ = 10e6
TONES_HZ = (20e6, 30e6)
GAIN_DBM = -40.0
LNTA_DBM = -36.0
TIA_DBM = -40.0
FS_HZ = 100e6
SHORT_SAMPLES = 1500
AVERAGES = 1000
PLOT_AVERAGES = (1, 10, 100, 1000)
SEEDS = {"seed_common": 11, "seed_first": 23, "seed_second": 37}
MODEL = "model/tafxc_model.sv"


class ModelError(Exception):
    pass


# levels

def dbm_of(amplitude, ohm=SOURCE_OHM):
    """Available power in dBm of a peak available voltage."""
    if not amplitude > 0 or not math.isfinite(amplitude):
        raise ModelError(f"amplitude {amplitude} V has no level in dBm")
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def amplitude_of(dbm, ohm=SOURCE_OHM):
    """Peak available voltage of an available power in dBm."""
    return math.sqrt(2 * ohm * 1e-3 * 10 ** (dbm / 10))


def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise ModelError(f"ratio {ratio} has no value in dB")
    return 20 * math.log10(ratio)


# third-order term

def iip3_amplitude(tone, fundamental, im3):
    """Input-referred IIP3 amplitude of two equal tones of input amplitude `tone`.

    fundamental and im3 are the output amplitudes of one tone and of its third-order product, taken through the same gain.
    """
    for name, value in (("tone", tone), ("fundamental", fundamental), ("third-order product", im3)):
        if not value > 0 or not math.isfinite(value):
            raise ModelError(f"the {name} amplitude {value} gives no IIP3")
    return tone * math.sqrt(fundamental / im3)


def cascade(*amplitudes):
    """IIP3 amplitude of stages whose IIP3 amplitudes are all referred to the same input, third-order products in phase."""
    if not amplitudes:
        raise ModelError("no stage to combine")
    for value in amplitudes:
        if not value > 0 or not math.isfinite(value):
            raise ModelError(f"stage IIP3 amplitude {value} cannot be combined")
    return 1 / math.sqrt(sum(1 / value ** 2 for value in amplitudes))


def tia_iip3_amplitude(pin, im3_out, transimpedance, current_gain):
    """A TIA's IIP3 referred to the RF input.

    pin is the amplitude of each tone's differential current into the TIA, im3_out the output amplitude of their
    product, transimpedance the output per unit of pin current at the product's frequency and current_gain the pin
    current per available RF volt.
    """
    for name, value in (("pin current", pin), ("product", im3_out), ("transimpedance", transimpedance),
                        ("current gain", current_gain)):
        if not value > 0 or not math.isfinite(value):
            raise ModelError(f"the TIA's {name} {value} gives no IIP3")
    cubic = im3_out / pin ** 3
    return math.sqrt(transimpedance / cubic) / current_gain


# running mixer

# Sidebands stop at the 15th LO harmonic, as the noise estimate's folding does. Ideal switches would keep every
# harmonic, while the real LO edges roll the high ones off.
ORDER = noise.HARMONICS[-1]


def switching(harmonic):
    """Complex Fourier coefficient of the differential I path of the 4-phase 25% mixer, +1, 0, -1, 0 by quarter periods."""
    if harmonic % 2 == 0:
        return 0.0
    return 2 * math.sin(harmonic * math.pi / 4) / (harmonic * math.pi)


def mixer_frequencies(lo_hz=LO_HZ, if_hz=IF_HZ, order=ORDER):
    """The frequencies IF + k LO, k from -order to order, that the running mixer couples."""
    return [if_hz + k * lo_hz for k in range(-order, order + 1)]


def running_ratio(core, tia, lo_hz=LO_HZ, if_hz=IF_HZ, order=ORDER):
    """Gain of the running mixer against the held-phase estimate, as a complex factor.

    core and tia map each frequency |IF + k LO| to a differential impedance: the LNTA's Thevenin impedance seen through
    the held switch, and the TIA's input. Held, the LNTA drives core + tia at LO + IF. Running, ideal switches multiply
    the RF current into the I and Q ports and the port voltages back onto the RF side, so every sideband IF + k LO of the
    RF current and of the port currents is solved at once, up to the given order. Negative frequencies take conjugates.
    """
    def at(table, frequency):
        key = round(abs(frequency))
        if key not in table:
            raise ModelError(f"no impedance at {abs(frequency):g} Hz")
        value = complex(table[key])
        return value if frequency > 0 else value.conjugate()

    table_core = {round(frequency): value for frequency, value in core.items()}
    table_tia = {round(frequency): value for frequency, value in tia.items()}
    frequencies = mixer_frequencies(lo_hz, if_hz, order)
    core_k = np.array([at(table_core, frequency) for frequency in frequencies])
    tia_k = np.array([at(table_tia, frequency) for frequency in frequencies])
    steps = np.arange(-order, order + 1)
    offsets = steps[:, None] - steps[None, :]
    in_phase = np.vectorize(switching)(offsets).astype(complex)
    quadrature = in_phase * np.exp(-0.5j * np.pi * offsets)
    system = np.diag(core_k) + in_phase @ np.diag(tia_k) @ in_phase + quadrature @ np.diag(tia_k) @ quadrature

    # a Thevenin source at LO + IF that gives a held current of one ampere
    fundamental, baseband = order + 1, order
    source = np.zeros(len(steps), complex)
    source[fundamental] = core_k[fundamental] + tia_k[fundamental]
    current = np.linalg.solve(system, source)
    return complex((in_phase @ current)[baseband] / switching(1))


# differential and common-mode halves of a pin pair
HALVES = np.array([[1, 1], [-1, 1]]) / math.sqrt(2)


def differential(matrix):
    """Differential impedance (voltage across the pins per current through them) of a pin impedance matrix."""
    return complex(2 * (HALVES.T @ np.asarray(matrix, complex) @ HALVES)[0, 0])


# noise

def densities(nf_corr_db, nf_single_db):
    """Input-referred common and independent densities of the complex envelope, V^2/Hz of available voltage."""
    common = 10 ** (nf_corr_db / 10)
    single = 10 ** (nf_single_db / 10)
    if not common >= 1 or not math.isfinite(single):
        raise ModelError(f"a correlated noise factor of {common:.3f} is below that of the source alone")
    if single < common:
        raise ModelError(f"the single-receiver noise factor {single:.3f} is below the correlated one {common:.3f}")
    unit = 2 * SOURCE_OHM * BOLTZMANN * T0
    return unit * common, unit * (single - common)


def floor_dbm(nf_corr_db, rbw_hz=xcorr.RBW_HZ):
    """Common noise floor in the RBW, referred to the input."""
    return 10 * math.log10(BOLTZMANN * T0 * rbw_hz / 1e-3) + nf_corr_db


def sfdr_level_dbm(iip3_dbm, floor):
    """Input level of each tone whose third-order products meet the floor."""
    return (2 * iip3_dbm + floor) / 3


# records

def phasor(values, fs_hz, frequency):
    """Complex amplitude of one frequency in a record that holds a whole number of its periods."""
    values = np.asarray(values)
    cycles = frequency * len(values) / fs_hz
    if abs(cycles - round(cycles)) > 1e-6:
        raise ModelError(f"{frequency:g} Hz does not fit a whole number of times in {len(values)} samples")
    times = np.arange(len(values)) / fs_hz
    return complex(np.mean(values * np.exp(-2j * np.pi * frequency * times)))


def path_gains(record, tone_hz, tone_v):
    """Gain in dB of each real output I1, Q1, I2, Q2 for one tone."""
    paths = (record.first.real, record.first.imag, record.second.real, record.second.imag)
    return [db(2 * abs(phasor(path, record.fs_hz, tone_hz)) / tone_v) for path in paths]


def model_iip3(record, tones_hz, tone_v, gains):
    """IIP3 amplitude of each receiver from a two-tone record, its product referred through the complex gains."""
    low, high = tones_hz
    found = []
    for signal, gain in zip((record.first, record.second), gains):
        if not abs(phasor(signal, record.fs_hz, low)) > 0.5 * abs(gain) * tone_v:
            raise ModelError("the model's tone came out far below its gain")
        product = abs(phasor(signal, record.fs_hz, 2 * low - high))
        found.append(iip3_amplitude(tone_v, abs(gain) * tone_v, product))
    return found


def worst_error(model, transistor):
    """Largest difference of the paths' gains, in dB."""
    if len(model) != len(transistor) or not model:
        raise ModelError(f"{len(model)} model paths against {len(transistor)} transistor paths")
    values = [abs(first - second) for first, second in zip(model, transistor)]
    if not all(math.isfinite(value) for value in values):
        raise ModelError("a gain difference is not a number")
    return max(values)


def spectrum_table(spectra, gains):
    """CSV lines of the crosscorrelated spectrum referred to the input, in dBm in the RBW, one column per count."""
    scale = abs(gains[0]) * abs(gains[1]) * 2 * SOURCE_OHM * 1e-3
    lines = ["frequency_mhz," + ",".join(f"averages_{spectrum.averages}_dbm" for spectrum in spectra)]
    for index, frequency in enumerate(spectra[0].frequencies):
        levels = [10 * math.log10(max(abs(spectrum.cross[index]) / scale, 1e-30)) for spectrum in spectra]
        lines.append(f"{frequency / 1e6:.4f}," + ",".join(f"{level:.2f}" for level in levels))
    return "\n".join(lines) + "\n"


# logs

def sections(text):
    """The 'name = number' lines of an ngspice log under each '@@ tag' line; the log must end with '@@ done'."""
    found, tag = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("@@ "):
            tag = line[3:].strip()
            found.setdefault(tag, {})
            continue
        match = re.fullmatch(rf"(\S+)\s*=\s*(\S+)", line)
        if not tag or not match:
            continue
        # a value that is no number is left out, so asking for it fails
        try:
            value = float(match[2])
        except ValueError:
            continue
        if not math.isfinite(value):
            raise ModelError(f"section {tag!r}: {line!r} is not finite")
        found[tag][match[1].lower()] = value
    if "done" not in found:
        raise ModelError("ngspice stopped before the last analysis")
    return found


def entry(blocks, tag, name):
    if tag not in blocks:
        raise ModelError(f"the log has no section {tag!r}")
    if name not in blocks[tag]:
        raise ModelError(f"section {tag!r} lacks {name}")
    return blocks[tag][name]


def printed(text, name, count):
    """Every value printed as 'name = number', which must appear exactly count times."""
    values = []
    for match in re.finditer(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text):
        try:
            number = float(match[1])
        except ValueError:
            raise ModelError(f"{name} = {match[1]!r} is not a number") from None
        if not math.isfinite(number):
            raise ModelError(f"{name} = {match[1]} is not finite")
        values.append(number)
    if len(values) != count:
        raise ModelError(f"{len(values)} values of {name} printed, not {count}")
    return values


# decks

def gain_deck(text, includes, root):
    """The gain bench's deck on the corner's models and netlist, its relative includes made absolute."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise ModelError("the gain deck has no title line")
    out = [lines[0], *[f".include {path}" for path in includes]]
    for line in lines[1:]:
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match:
            name = Path(match[1]).name
            # the corner's includes already hold the core that this corner simulates
            if name == "tafxc_core.spice":
                continue
            if name == "tafxc_top.spice":
                line = f".include {root / 'spice' / name}"
            elif name == "transient.cir":
                line = f".include {root / 'benches' / name}"
            else:
                raise ModelError(f"the gain deck includes {match[1]}, which this bench does not place")
        out.append(line)
    if not any("transient.cir" in line for line in out):
        raise ModelError("the gain deck does not include the transient testbench")
    return "\n".join(out) + "\n"


def impedance_deck(includes, sweeps_hz):
    """AC runs that inject into each pin of each receiver's I port in turn."""
    lines = ["* tafxc model: mixer port impedances", *[f".include {path}" for path in includes]]
    for receiver in (1, 2):
        for side in "pn":
            lines.append(f"iz{side}{receiver} 0 c{receiver}{side} dc 0 ac 0")
    lines += [".control", "set num_threads=1", noise.NO_FALLBACK, "alter @vrf[acmag] = 0"]

    def dump(tag, count, receiver):
        lines.append(f"echo @@ {tag}")
        vectors = {"vp": f"v(c{receiver}p)", "vn": f"v(c{receiver}n)", "tp": f"i(vs{receiver}p)", "tn": f"i(vs{receiver}n)"}
        for index in range(count):
            for name, vector in vectors.items():
                # a sweep of one point gives a scalar, which takes no index
                point = f"{vector}[{index}]" if count > 1 else vector
                lines.append(f"let {name}_re_{index} = real({point})")
                lines.append(f"let {name}_im_{index} = imag({point})")
                lines.append(f"print {name}_re_{index} {name}_im_{index}")
        lines.append("destroy all")

    # one ampere into each pin in turn
    for receiver in (1, 2):
        for side in "pn":
            lines.append(f"alter @iz{side}{receiver}[acmag] = 1")
            for number, (count, low, high) in enumerate(sweeps_hz):
                lines.append(f"ac lin {count} {low:.9g} {high:.9g}")
                dump(f"port {receiver} {side} {number}", count, receiver)
            lines.append(f"alter @iz{side}{receiver}[acmag] = 0")

    lines += ["echo @@ done", ".endc", ".end", ""]
    return "\n".join(lines)


def lnta_bench(text, emf, tones_hz):
    """The noise testbench with its AC source turned into two tones behind the same 50 ohm."""
    pattern = re.compile(r"(?m)^vrf\s+rfsrc\s+0\b.*$")
    if len(pattern.findall(text)) != 1:
        raise ModelError("the noise testbench has no single source vrf from rfsrc to ground")
    low, high = tones_hz
    tones = f"vrf rfsrc rfmid dc 0 ac 0 sin(0 {emf:.6g} {low:.9g})\nvtone2 rfmid 0 sin(0 {emf:.6g} {high:.9g})"
    return pattern.sub(lambda _: tones, text)


def demodulate(lines, vector, name, frequency):
    lines.append(f"let {name}_c = mean({vector} * gate * cos(2 * pi * {frequency:.9g} * time)) / mean(gate)")
    lines.append(f"let {name}_s = mean({vector} * gate * sin(2 * pi * {frequency:.9g} * time)) / mean(gate)")
    lines.append(f"let {name} = 2 * sqrt({name}_c ^ 2 + {name}_s ^ 2)")
    lines.append(f"print {name}")


def lnta_deck(includes, bench, tones_hz, step, stop, start):
    low, high = tones_hz
    lines = ["* tafxc model: LNTA two-tone transient, P0 held", *[f".include {path}" for path in includes], bench,
             ".options method=gear", ".save v(rf1) v(rf2)", ".control", "set num_threads=1", noise.NO_FALLBACK,
             f"tran {step:g} {stop:g} 0 {step:g}", "let first = v(rf1)", "let second = v(rf2)",
             "linearize first second", f"let gate = time gt {start + step / 2:g}", "echo @@ lnta"]
    for receiver, vector in ((1, "first"), (2, "second")):
        demodulate(lines, vector, f"tone{receiver}", low)
        demodulate(lines, vector, f"product{receiver}", 2 * low - high)
    lines += ["echo @@ done", ".endc", ".end", ""]
    return "\n".join(lines)


TIA_BENCH = """
* supply and bias sink
vdd vdd 0 {{vdd}}
ibias itia 0 50u
cbias itia 0 0.1p
xtia vdd 0 inp inn outp outn itia tafxc_tia

* mixer side: LNTA current, 10 pF coupling, switch, switch capacitance
isp1 0 sp dc 0 ac 0.5 sin(0 {current:.6g} {low:.9g})
isp2 0 sp dc 0 ac 0 sin(0 {current:.6g} {high:.9g})
rop sp 0 3k
ccp sp mp 10p
rswp mp np 20
vap np inp 0
csp inp 0 0.2p
isn1 0 sn dc 0 ac 0.5 180 sin(0 {negative:.6g} {low:.9g})
isn2 0 sn dc 0 ac 0 sin(0 {negative:.6g} {high:.9g})
ron sn 0 3k
ccn sn mn 10p
rswn mn nn 20
van nn inn 0
csn inn 0 0.2p

* ADC input model
rlp outp lp 50
clp lp 0 2p
rln outn ln 50
cln ln 0 2p
rld outp outn 5k
"""


def tia_deck(includes, current, tones_hz, step, stop, start):
    low, high = tones_hz
    bench = TIA_BENCH.format(current=current, negative=-current, low=low, high=high)
    lines = ["* tafxc model: TIA two-tone transient", *[f".include {path}" for path in includes], bench,
             ".save v(outp) v(outn) i(vap) i(van)", ".control", "set num_threads=1", noise.NO_FALLBACK,
             f"ac lin 1 {IF_HZ:g} {IF_HZ:g}", "let zt = mag((v(outp) - v(outn)) / (i(vap) - i(van)))", "echo @@ ac",
             "print zt", "destroy all",
             f"tran {step:g} {stop:g} 0 {step:g}", "let out = v(outp) - v(outn)", "let pin = i(vap) - i(van)",
             "linearize out pin", f"let gate = time gt {start + step / 2:g}", "echo @@ tia"]
    demodulate(lines, "pin", "pin_low", low)
    demodulate(lines, "pin", "pin_high", high)
    demodulate(lines, "out", "product", 2 * low - high)
    lines += ["echo @@ done", ".endc", ".end", ""]
    return "\n".join(lines)


# simulations

@dataclass
class Ports:
    """Differential impedances at one receiver's I port with P0 held, by frequency."""
    core: dict
    tia: dict


def read_ports(blocks, sweeps_hz, receiver):
    def pair(tag, index, first, second):
        return [complex(entry(blocks, tag, f"{name}_re_{index}"), entry(blocks, tag, f"{name}_im_{index}")) for name in (first, second)]

    core, tia = {}, {}
    for number, (count, low, high) in enumerate(sweeps_hz):
        for index in range(count):
            frequency = low + index * (high - low) / max(count - 1, 1)
            voltages = np.array([pair(f"port {receiver} {side} {number}", index, "vp", "vn") for side in "pn"]).T
            into_tia = np.array([pair(f"port {receiver} {side} {number}", index, "tp", "tn") for side in "pn"]).T
            into_core = np.eye(2) - into_tia
            for name, currents in (("TIA", into_tia), ("core", into_core)):
                if not abs(np.linalg.det(currents)) > 1e-12:
                    raise ModelError(f"receiver {receiver}'s {name} takes no independent pin currents at {frequency:g} Hz")
            tia[round(frequency)] = differential(voltages @ np.linalg.inv(into_tia))
            core[round(frequency)] = differential(voltages @ np.linalg.inv(into_core))
    return Ports(core, tia)


def port_sweeps(lo_hz=LO_HZ, if_hz=IF_HZ, order=ORDER):
    """Two linear sweeps that hold every frequency |IF + k LO| up to the order."""
    return [(order + 1, if_hz, if_hz + order * lo_hz), (order, lo_hz - if_hz, order * lo_hz - if_hz)]


def compile_model(root, folder):
    binary = folder / "tafxc_model.vvp"
    source = root / MODEL
    if not source.is_file():
        raise ModelError(f"the model {source} is missing")
    try:
        done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source)], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("iverilog is not installed") from None
    if done.returncode != 0 or not binary.is_file():
        raise ModelError(f"iverilog failed: {(done.stderr or done.stdout).strip()}")
    return binary


def run_model(binary, record, **parameters):
    """Run the compiled model once and read its record back."""
    record = Path(record)
    record.unlink(missing_ok=True)
    arguments = [f"+record={record}"] + [f"+{name}={value:.12g}" if isinstance(value, float) else f"+{name}={value}"
                                          for name, value in parameters.items()]
    try:
        done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("vvp is not installed") from None
    if done.returncode != 0 or "model: wrote" not in done.stdout:
        raise ModelError(f"the model stopped: {(done.stdout + done.stderr).strip()[-400:]}")
    return xcorr.read_record(record)


def model_parameters(gains, iip3s, common, own):
    parameters = {"fs_hz": FS_HZ}
    for receiver, (gain, iip3, density) in enumerate(zip(gains, iip3s, own), start=1):
        parameters[f"gain{receiver}_re"] = gain.real
        parameters[f"gain{receiver}_im"] = gain.imag
        parameters[f"iip3_{receiver}_v"] = iip3
        parameters[f"own{receiver}_v2hz"] = density
    parameters["common_v2hz"] = common
    parameters.update(SEEDS)
    return parameters


def polar(value):
    return f"{abs(value):.1f} ohm at {math.degrees(cmath.phase(value)):.1f} deg"


# command

def run(arguments):
    parser = argparse.ArgumentParser(description="model bench of tafxc")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--temp", type=float, default=noise._number(os.environ.get("SIGNOFF_TEMP")))
    parser.add_argument("--vdd", type=float, default=noise._number(os.environ.get("SIGNOFF_VDD")))
    parser.add_argument("--root", default=str(Path(__file__).resolve().parent.parent))
    options = parser.parse_args(arguments)

    for what in ("header", "netlist", "temp", "vdd"):
        if getattr(options, what) is None:
            raise ModelError(f"no {what}: set SIGNOFF_{what.upper()} or --{what}")
    root = Path(options.root)
    folder = Path(options.folder).resolve()
    paths = {
        "header": Path(options.header),
        "netlist": Path(options.netlist),
        "core": root / "spice/tafxc_core.spice",
        "top": root / "spice/tafxc_top.spice",
        "noise bench": root / "benches/noise.cir",
        "gain deck": root / "benches/gain.sp",
        "model": root / MODEL,
    }
    for what, path in paths.items():
        if not path.is_file() or path.stat().st_size == 0:
            raise ModelError(f"the {what} file {path} is missing or empty")
    print(f"model: corner at {options.temp:g} C and {options.vdd:g} V", flush=True)

    # place the core as the noise estimate does
    drawn = noise.CORE in noise.read_subcircuits([paths["netlist"].read_text()])
    cores = [] if drawn else [paths["core"]]
    corner = [paths["header"].resolve(), paths["netlist"].resolve(), *[path.resolve() for path in cores]]

    # start the transistors' gain transient beside the small-signal runs
    gain_folder = folder / "gain"
    gain_folder.mkdir(parents=True, exist_ok=True)
    deck = gain_folder / "gain.sp"
    deck.write_text(gain_deck(paths["gain deck"].read_text(), corner, root.resolve()))
    pool = ThreadPoolExecutor(max_workers=1)
    transient = pool.submit(noise.ngspice, gain_folder, deck, "gain", "model")
    try:
        figures = small_signal(options, root, folder, paths, corner)
        text = transient.result()
    finally:
        pool.shutdown(wait=True)
    transistor = printed(text, "gain_db", 4)
    for path, gain in zip(("i1", "q1", "i2", "q2"), transistor):
        print(f"gain_{path}_transistor_db = {gain:.3f}")

    # model runs
    model_runs(root, folder, figures, transistor)


def small_signal(options, root, folder, paths, corner):
    """Gain, noise and third-order figures of the transistors at this corner."""
    estimate = folder / "estimate"
    estimate.mkdir(parents=True, exist_ok=True)

    # noise estimate at 500 MHz, matched mode
    sense = estimate / "tafxc_top_sense.spice"
    sense.write_text(noise.sense_variant(paths["top"].read_text()))
    bench = noise.with_includes(paths["noise bench"])
    texts = [path.read_text() for path in corner[1:]] + [sense.read_text(), bench]
    devices = noise.devices_of(noise.top_elements(bench), noise.read_subcircuits(texts))
    gates = [f"xdut.p{phase}_{receiver}" for receiver in (1, 2) for phase in (0, 90, 180, 270)]
    includes = [*corner, sense, paths["noise bench"].resolve()]
    results = noise.simulate(estimate, includes, devices, gates=gates, lo_hz=(LO_HZ,))
    mode = results["matched"]
    noise.check_gates(mode.gates, options.vdd)
    start = estimate / "nodeset.spice"

    rf, baseband = mode.rf[LO_HZ], mode.baseband
    singles = [sum(noise.contributions(rf, baseband, devices, options.temp, mode.transimpedance, receiver).values())
               for receiver in (1, 2)]
    correlated = sum(noise.contributions(rf, baseband, devices, options.temp, mode.transimpedance, None,
                                         noise.couplings(mode, LO_HZ)).values())
    nf_single = [noise.db(value) for value in singles]
    nf_corr = noise.db(correlated)
    for receiver, value in zip((1, 2), nf_single):
        print(f"nf_single_{receiver}_db = {value:.3f}")
    print(f"nf_corr_db = {nf_corr:.3f}")

    # port impedances of the held mixer
    sweeps_hz = port_sweeps()
    deck = folder / "ports.sp"
    deck.write_text(impedance_deck([*includes, start], sweeps_hz))
    blocks = sections(noise.ngspice(folder, deck, "ports", "model"))
    running = []
    for receiver in (1, 2):
        ports = read_ports(blocks, sweeps_hz, receiver)
        current = mode.gains[LO_HZ][receiver - 1]
        zt = mode.transimpedance[receiver - 1]
        gain = CONVERSION * current * 2 * zt
        ratio = running_ratio(ports.core, ports.tia)
        running.append(gain * ratio)
        for name, frequency in (("at LO + IF", LO_HZ + IF_HZ), ("at the IF", IF_HZ), ("at 2 LO + IF", 2 * LO_HZ + IF_HZ)):
            print(f"model: receiver {receiver} {name}: core {polar(ports.core[round(frequency)])}, "
                  f"TIA {polar(ports.tia[round(frequency)])}", flush=True)
        print(f"gain_held_{receiver}_db = {db(abs(gain)):.3f}")
        print(f"mixer_correction_{receiver}_db = {db(abs(ratio)):.3f}")
        print(f"gain_running_{receiver}_db = {db(abs(gain * ratio)):.3f}")

    # LNTA two tones, P0 held, into the TIAs, whose inputs are only their capacitors at RF
    # The LNTA runs 4 dB above the TIA, where its product still falls by 17 dB for 6 dB at typical, clear of the floor.
    tone_v = amplitude_of(LNTA_DBM)
    deck = folder / "lnta.sp"
    bench = lnta_bench(noise.with_includes(paths["noise bench"]), 2 * tone_v, tuple(LO_HZ + tone for tone in TONES_HZ))
    deck.write_text(lnta_deck([*corner, sense, start], bench, tuple(LO_HZ + tone for tone in TONES_HZ), 10e-12, 150e-9, 50e-9))
    blocks = sections(noise.ngspice(folder, deck, "lnta", "model"))
    lnta = [iip3_amplitude(tone_v, entry(blocks, "lnta", f"tone{receiver}"), entry(blocks, "lnta", f"product{receiver}"))
            for receiver in (1, 2)]

    # one TIA with two tones at the current that its input level gives
    # The 10 pF coupling and 3 kohm source settle with about 36 ns, so the window opens after fourteen of them.
    pin_gain = [abs(gain) / abs(zt) for gain, zt in zip(running, mode.transimpedance)]
    current = max(pin_gain) * amplitude_of(TIA_DBM) / 2
    deck = folder / "tia.sp"
    deck.write_text(tia_deck(corner[:2], current, TONES_HZ, 0.1e-9, 600e-9, 500e-9))
    blocks = sections(noise.ngspice(folder, deck, "tia", "model"))
    pin = (entry(blocks, "tia", "pin_low") ** 2 * entry(blocks, "tia", "pin_high")) ** (1 / 3)
    tia = [tia_iip3_amplitude(pin, entry(blocks, "tia", "product"), entry(blocks, "ac", "zt"), each) for each in pin_gain]

    iip3s = []
    for receiver in (1, 2):
        whole = cascade(lnta[receiver - 1], tia[receiver - 1])
        iip3s.append(whole)
        print(f"iip3_lnta_{receiver}_dbm = {dbm_of(lnta[receiver - 1]):.2f}")
        print(f"iip3_tia_{receiver}_dbm = {dbm_of(tia[receiver - 1]):.2f}")
        print(f"iip3_block_{receiver}_dbm = {dbm_of(whole):.2f}")
    common = densities(nf_corr, max(nf_single))[0]
    own = [densities(nf_corr, value)[1] for value in nf_single]
    return {"gains": running, "iip3": iip3s, "common": common, "own": own, "nf_corr": nf_corr}


def model_runs(root, folder, figures, transistor):
    print("model: compiling the model with Icarus", flush=True)
    binary = compile_model(root, folder)
    base = model_parameters(figures["gains"], figures["iip3"], figures["common"], figures["own"])
    quiet = {**base, "common_v2hz": 0.0, "own1_v2hz": 0.0, "own2_v2hz": 0.0}

    # one tone for the gain
    tone_v = amplitude_of(GAIN_DBM)
    record = run_model(binary, folder / "tone.txt", **quiet, samples=SHORT_SAMPLES, tone1_hz=IF_HZ, tone1_v=tone_v,
                       tone2_v=0.0)
    gains = path_gains(record, IF_HZ, tone_v)
    for path, gain in zip(("i1", "q1", "i2", "q2"), gains):
        print(f"gain_{path}_model_db = {gain:.3f}")
    complex_gains = [phasor(signal, record.fs_hz, IF_HZ) / tone_v for signal in (record.first, record.second)]
    print(f"gain_error_db = {worst_error(gains, transistor):.3f}")

    # two tones for the IIP3
    record = run_model(binary, folder / "two_tone.txt", **quiet, samples=SHORT_SAMPLES, tone1_hz=TONES_HZ[0],
                       tone1_v=tone_v, tone2_hz=TONES_HZ[1], tone2_v=tone_v)
    found = model_iip3(record, TONES_HZ, tone_v, complex_gains)
    print(f"model_iip3_dbm = {min(dbm_of(each) for each in found):.2f}")
    print(f"block_iip3_dbm = {min(dbm_of(each) for each in figures['iip3']):.2f}")

    # long record at the level where the products meet the common floor
    floor = floor_dbm(figures["nf_corr"])
    level = sfdr_level_dbm(min(dbm_of(each) for each in figures["iip3"]), floor)
    print(f"floor_dbm = {floor:.2f}")
    print(f"sfdr_input_dbm = {level:.2f}")
    length = xcorr.segment_length(FS_HZ)
    print(f"model: {AVERAGES} averages of {length} samples at {FS_HZ / 1e6:g} MHz", flush=True)
    record = run_model(binary, folder / "sfdr.txt", **base, samples=AVERAGES * length, tone1_hz=TONES_HZ[0],
                       tone1_v=amplitude_of(level), tone2_hz=TONES_HZ[1], tone2_v=amplitude_of(level))
    spectra = [xcorr.crosscorrelate(record, count) for count in PLOT_AVERAGES]
    (folder / "model_spectrum.csv").write_text(spectrum_table(spectra, complex_gains))
    print(f"sfdr_db = {xcorr.sfdr_db(spectra[-1], list(TONES_HZ)):.2f}")


def main():
    try:
        run(sys.argv[1:])
    except (ModelError, EstimateError, XcorrError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
