# Model bench tests

import cmath
import math
import os

import numpy as np
import pytest

from tafxc import model, xcorr
from tafxc.model import ModelError

BOLTZMANN = 1.380649e-23


# levels

def test_minus_40_dbm_is_3_16_mv():
    print("-40 dBm available from 50 ohm")
    assert model.amplitude_of(-40.0) == pytest.approx(3.16228e-3, rel=1e-5)
    assert model.dbm_of(3.16228e-3) == pytest.approx(-40.0, abs=1e-4)
    assert model.dbm_of(model.amplitude_of(-3.7)) == pytest.approx(-3.7, abs=1e-9)


@pytest.mark.parametrize("amplitude", [0.0, -1e-3, float("nan")])
def test_level_of_nothing_fails(amplitude):
    print(f"an amplitude of {amplitude} V")
    with pytest.raises(ModelError):
        model.dbm_of(amplitude)


# third-order term

def two_tone_cubic(tone, iip3, count=1000):
    """Output amplitudes at f1 and 2 f1 - f2 of y = x - (4/3) x^3 / A^2 with two real tones."""
    times = np.arange(count) / count
    x = tone * (np.cos(2 * np.pi * 20 * times) + np.cos(2 * np.pi * 30 * times))
    y = x - 4 / 3 * x ** 3 / iip3 ** 2
    spectrum = 2 * np.abs(np.fft.fft(y)) / count
    return spectrum[20], spectrum[10]


def test_iip3_of_a_known_cubic():
    print("two tones 40 dB below an IIP3 of 0.2 V")
    fundamental, product = two_tone_cubic(2e-3, 0.2)
    found = model.iip3_amplitude(2e-3, fundamental, product)
    assert model.dbm_of(found) == pytest.approx(model.dbm_of(0.2), abs=0.01)


def test_iip3_rises_with_a_weaker_product():
    print("a product 6 dB lower raises the IIP3 by 3 dB")
    first = model.iip3_amplitude(1e-3, 1.0, 1e-4)
    second = model.iip3_amplitude(1e-3, 1.0, 0.5e-4)
    assert model.dbm_of(second) - model.dbm_of(first) == pytest.approx(3.0103, abs=1e-3)


@pytest.mark.parametrize("values", [(1e-3, 1.0, 0.0), (1e-3, 0.0, 1e-4), (0.0, 1.0, 1e-4), (1e-3, 1.0, float("inf"))])
def test_iip3_of_nothing_fails(values):
    print(f"tone, fundamental, product {values}")
    with pytest.raises(ModelError):
        model.iip3_amplitude(*values)


@pytest.mark.parametrize("first, second", [(0.2, 1.0), (1.0, 0.2)])
def test_cascade_in_either_order(first, second):
    print(f"stages of {first} and {second} V")
    expected = 1 / math.sqrt(1 / first ** 2 + 1 / second ** 2)
    assert model.cascade(first, second) == pytest.approx(expected, rel=1e-12)
    assert model.cascade(first, second) < min(first, second)


def test_equal_stages_lose_3_db():
    print("two stages of -4 dBm each")
    amplitude = model.amplitude_of(-4.0)
    assert model.dbm_of(model.cascade(amplitude, amplitude)) == pytest.approx(-7.0103, abs=1e-3)


@pytest.mark.parametrize("stages", [(), (0.2, 0.0), (0.2, -0.1)])
def test_cascade_of_nothing_fails(stages):
    print(f"stages {stages}")
    with pytest.raises(ModelError):
        model.cascade(*stages)


def test_tia_referred_through_the_current_gain():
    print("a TIA with an input IIP3 of 10 mA behind 50 mA/V")
    transimpedance, pin, limit = 1000.0, 1e-4, 0.01
    product = transimpedance * pin ** 3 / limit ** 2
    found = model.tia_iip3_amplitude(pin, product, transimpedance, 0.05)
    assert found == pytest.approx(0.2, rel=1e-9)
    # twice the current gain brings the TIA's limit 6 dB nearer the input
    assert model.dbm_of(model.tia_iip3_amplitude(pin, product, transimpedance, 0.1)) == pytest.approx(
        model.dbm_of(found) - 6.0206, abs=1e-3)


def test_tia_with_pin_and_product_swapped_fails_the_answer():
    print("the pin current and the product swapped")
    found = model.tia_iip3_amplitude(1.0, 1e-4, 1000.0, 0.05)
    assert abs(found - 0.2) > 0.1


# running mixer

def impedances(core, tia, order=model.ORDER):
    """Tables of core and TIA impedance at every sideband, from functions of frequency."""
    frequencies = [abs(frequency) for frequency in model.mixer_frequencies(order=order)]
    return {f: core(f) for f in frequencies}, {f: tia(f) for f in frequencies}


def test_switching_function_of_the_25_percent_mixer():
    print("Fourier coefficients of +1, 0, -1, 0")
    assert model.switching(1) == pytest.approx(math.sqrt(2) / math.pi, rel=1e-12)
    assert model.switching(-1) == pytest.approx(model.switching(1), rel=1e-12)
    assert model.switching(3) == pytest.approx(model.switching(1) / 3, rel=1e-12)
    assert model.switching(5) == pytest.approx(-model.switching(1) / 5, rel=1e-12)
    assert model.switching(2) == 0.0
    # the path is on half the time, so its coefficients hold a power of one half
    assert sum(model.switching(n) ** 2 for n in range(-20001, 20002)) == pytest.approx(0.5, rel=1e-4)


def test_tia_seen_at_the_if_only():
    print("a 1 kohm core everywhere, a 100 ohm TIA at the IF and a short elsewhere")
    core, tia = impedances(lambda f: 1000.0, lambda f: 100.0 if f < 100e6 else 0.0)
    # every harmonic puts the IF voltage back on the core, half the TIA in all
    assert model.running_ratio(core, tia) == pytest.approx(1000 / 1050, rel=2e-3)
    core, tia = impedances(lambda f: 1000.0, lambda f: 100.0 if f < 100e6 else 0.0, order=101)
    assert abs(model.running_ratio(core, tia, order=101)) == pytest.approx(1000 / 1050, rel=2e-4)


def test_fundamental_alone_folds_four_over_pi_squared():
    print("a core open at every sideband but LO + IF")
    core, tia = impedances(lambda f: 1000.0 if abs(f - 510e6) < 1 else 1e12, lambda f: 100.0 if f < 100e6 else 0.0)
    assert model.running_ratio(core, tia) == pytest.approx(1000 / (1000 + 400 / math.pi ** 2), rel=1e-6)


def test_tia_at_rf_is_what_the_held_phase_adds():
    print("a TIA of 40 ohm at LO + IF and a short elsewhere")
    core, tia = impedances(lambda f: 300.0, lambda f: 40.0 if abs(f - 510e6) < 1 else 0.0)
    found = model.running_ratio(core, tia)
    # the running mixer never sees the TIA at LO + IF through the fundamental, only through the image sidebands
    assert abs(found) == pytest.approx(340 / 300, rel=0.02)
    assert abs(found) > 1


def test_capacitive_tia_at_rf_raises_the_running_gain():
    print("a capacitive core and TIA above the IF against a resistive TIA at the IF")
    core, tia = impedances(lambda f: 40 - 320j * 510e6 / f,
                           lambda f: 45.0 if f < 100e6 else -37j * 510e6 / f)
    low = model.running_ratio(core, tia)
    core, tia = impedances(lambda f: 40 - 320j * 510e6 / f,
                           lambda f: 90.0 if f < 100e6 else -37j * 510e6 / f)
    high = model.running_ratio(core, tia)
    assert 0 < 20 * math.log10(abs(low)) < 1.5
    assert abs(high) < abs(low)


def test_missing_sideband_fails():
    print("a table that lacks 2 LO - IF")
    core, tia = impedances(lambda f: 1000.0, lambda f: 100.0)
    del core[990e6]
    with pytest.raises(ModelError):
        model.running_ratio(core, tia)


def test_differential_impedance_of_a_pin_matrix():
    print("pins of 20 ohm each, 2 ohm between them")
    assert model.differential([[20, 2], [2, 20]]) == pytest.approx(36.0)


def test_ports_are_split_between_tia_and_core():
    print("one ampere into each pin, shared by a 20 ohm TIA pin and a 180 ohm core pin")
    sweeps = model.port_sweeps()
    tia, core = 20.0, 180.0
    both = tia * core / (tia + core)
    blocks = {}
    for number, (count, _, _) in enumerate(sweeps):
        for side in "pn":
            section = {}
            for index in range(count):
                into = 1.0 if side == "p" else 0.0
                section.update({f"vp_re_{index}": both * into, f"vn_re_{index}": both * (1 - into),
                                f"tp_re_{index}": core / (tia + core) * into, f"tn_re_{index}": core / (tia + core) * (1 - into)})
                section.update({f"{name}_im_{index}": 0.0 for name in ("vp", "vn", "tp", "tn")})
            blocks[f"port 1 {side} {number}"] = section
    ports = model.read_ports(blocks, sweeps, 1)
    frequencies = sorted(abs(frequency) for frequency in model.mixer_frequencies())
    assert sorted(ports.tia) == pytest.approx(frequencies)
    assert ports.tia[510e6] == pytest.approx(2 * tia)
    assert ports.core[10e6] == pytest.approx(2 * core)
    del blocks["port 1 n 1"]
    with pytest.raises(ModelError):
        model.read_ports(blocks, sweeps, 1)


def test_port_sweeps_hold_every_sideband():
    print("sidebands of a 500 MHz LO up to the 15th harmonic")
    points = set()
    for count, low, high in model.port_sweeps():
        points |= {round(low + index * (high - low) / max(count - 1, 1)) for index in range(count)}
    assert points == {round(abs(frequency)) for frequency in model.mixer_frequencies()}


# noise

def test_densities_of_known_figures():
    print("a correlated noise factor of 2 and a single one of 4")
    common, own = model.densities(10 * math.log10(2), 10 * math.log10(4))
    unit = 2 * 50 * BOLTZMANN * 290
    assert common == pytest.approx(2 * unit, rel=1e-9)
    assert own == pytest.approx(2 * unit, rel=1e-9)


@pytest.mark.parametrize("corr, single", [(6.0, 3.0), (-1.0, 3.0)])
def test_impossible_figures_fail(corr, single):
    print(f"correlated {corr} dB, single {single} dB")
    with pytest.raises(ModelError):
        model.densities(corr, single)


def test_floor_and_sfdr_level():
    print("the source alone in 1 MHz, and an IIP3 of -4 dBm")
    assert model.floor_dbm(0.0) == pytest.approx(-113.98, abs=0.01)
    assert model.sfdr_level_dbm(-4.0, -110.0) == pytest.approx(-39.333, abs=1e-3)


# records

FS = model.FS_HZ


def record_of(first, second):
    return xcorr.Record(FS, np.asarray(first, complex), np.asarray(second, complex))


def test_path_gains_of_a_known_record():
    print("a 10 MHz tone through gains of 20 and 8 V/V")
    times = np.arange(1500) / FS
    x = 1e-3 * np.exp(2j * np.pi * 10e6 * times)
    gains = model.path_gains(record_of(20 * x, 8j * x), 10e6, 1e-3)
    assert gains == pytest.approx([26.0206, 26.0206, 18.0618, 18.0618], abs=1e-3)


def test_tone_off_the_grid_fails():
    print("a tone that does not fit the record")
    with pytest.raises(ModelError):
        model.phasor(np.ones(1500), FS, 10.03e6)


@pytest.mark.parametrize("model_gains, transistor", [([28.0, 28.1, 27.9, 28.0], [28.0, 28.0, 28.0, 28.4]),
                                                     ([28.0, 28.0, 28.0, 28.4], [28.0, 28.1, 27.9, 28.0])])
def test_worst_error_in_either_order(model_gains, transistor):
    print(f"model {model_gains}, transistors {transistor}")
    assert model.worst_error(model_gains, transistor) == pytest.approx(0.4)


def test_error_of_missing_paths_fails():
    print("three model paths against four")
    with pytest.raises(ModelError):
        model.worst_error([28.0] * 3, [28.0] * 4)


# logs and decks

LOG = """ngspice banner
@@ lnta
tone1 = 4.233176e-04
product1 = 4.794151e-07
@@ done
"""


def test_sections_are_read():
    print("a log of one section")
    blocks = model.sections(LOG)
    assert model.entry(blocks, "lnta", "tone1") == pytest.approx(4.233176e-4)


@pytest.mark.parametrize("case", ["cut short", "garbled", "not finite", "missing value", "missing section"])
def test_bad_log_fails(case):
    print(f"a log that is {case}")
    text = {"cut short": LOG.replace("@@ done\n", ""), "garbled": LOG.replace("4.794151e-07", "4.79e-0x7"),
            "not finite": LOG.replace("4.794151e-07", "nan"), "missing value": LOG.replace("product1", "product9"),
            "missing section": LOG.replace("@@ lnta", "@@ tia")}[case]
    with pytest.raises(ModelError):
        model.entry(model.sections(text), "lnta", "product1")


def test_printed_gains_are_counted():
    print("four gains, then three")
    text = "gain_db = 27.9\ngain_db = 28.0\ngain_db = 28.1\ngain_db = 28.2\n"
    assert model.printed(text, "gain_db", 4) == [27.9, 28.0, 28.1, 28.2]
    with pytest.raises(ModelError):
        model.printed(text.replace("gain_db = 28.2\n", ""), "gain_db", 4)
    with pytest.raises(ModelError):
        model.printed(text.replace("28.2", "oops"), "gain_db", 4)


def test_gain_deck_takes_the_corner(tmp_path):
    print("the gain deck on a corner's header and netlist")
    text = "* title\n.include ../spice/tafxc_core.spice\n.include ../spice/tafxc_top.spice\n.include transient.cir\n.end\n"
    deck = model.gain_deck(text, ["/a/header.spice", "/a/cells.spice"], tmp_path)
    lines = deck.splitlines()
    assert lines[:3] == ["* title", ".include /a/header.spice", ".include /a/cells.spice"]
    assert f".include {tmp_path / 'spice' / 'tafxc_top.spice'}" in lines
    assert f".include {tmp_path / 'benches' / 'transient.cir'}" in lines
    assert not any("tafxc_core" in line for line in lines)


@pytest.mark.parametrize("text", ["* title\n.include other.cir\n.include transient.cir\n", "* title\n.end\n", ".include transient.cir\n"])
def test_gain_deck_that_cannot_be_placed_fails(tmp_path, text):
    print(f"a gain deck {text!r}")
    with pytest.raises(ModelError):
        model.gain_deck(text, ["/a/header.spice"], tmp_path)


def test_lnta_bench_gets_two_tones():
    print("the noise testbench's source as two tones")
    text = "* bench\nvrf rfsrc 0 dc 0 ac 1\nrsrc rfsrc rfblk 50\n"
    bench = model.lnta_bench(text, 6.3e-3, (520e6, 530e6))
    assert "vrf rfsrc rfmid dc 0 ac 0 sin(0 0.0063 520000000)" in bench
    assert "vtone2 rfmid 0 sin(0 0.0063 530000000)" in bench
    with pytest.raises(ModelError):
        model.lnta_bench("* bench\nrsrc rfsrc rfblk 50\n", 6.3e-3, (520e6, 530e6))


# the model in Icarus

GAINS = (20 + 5j, -3 + 24j)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    print("compiling the model with Icarus")
    root = model.Path(model.__file__).resolve().parent.parent
    return model.compile_model(root, tmp_path_factory.mktemp("model"))


def quiet(iip3=0.2):
    return model.model_parameters(GAINS, (iip3, iip3), 0.0, (0.0, 0.0))


def test_tone_gives_the_set_gain(binary, tmp_path):
    print("one -40 dBm tone at +10 MHz, noise off")
    tone_v = model.amplitude_of(-40.0)
    record = model.run_model(binary, tmp_path / "tone.txt", **quiet(iip3=1e3), samples=1500, tone1_hz=10e6,
                             tone1_v=tone_v, tone2_v=0.0)
    expected = [20 * math.log10(abs(gain)) for gain in GAINS for _ in (0, 1)]
    assert model.path_gains(record, 10e6, tone_v) == pytest.approx(expected, abs=1e-5)
    # the complex output keeps each gain's phase
    found = model.phasor(record.first, record.fs_hz, 10e6) / tone_v
    assert cmath.phase(found) == pytest.approx(cmath.phase(GAINS[0]), abs=1e-6)
    assert abs(model.phasor(record.first, record.fs_hz, -10e6)) < 1e-9


def test_two_tones_give_the_set_iip3(binary, tmp_path):
    print("two -40 dBm tones at +20 and +30 MHz against an IIP3 of -4 dBm")
    tone_v = model.amplitude_of(-40.0)
    iip3 = model.amplitude_of(-4.0)
    record = model.run_model(binary, tmp_path / "two.txt", **quiet(iip3), samples=1500, tone1_hz=20e6, tone1_v=tone_v,
                             tone2_hz=30e6, tone2_v=tone_v)
    for found in model.model_iip3(record, (20e6, 30e6), tone_v, GAINS):
        assert model.dbm_of(found) == pytest.approx(-4.0, abs=0.2)


def test_noise_splits_into_common_and_own(binary, tmp_path):
    print("common noise under twice as much of each receiver's own")
    common, own = 1e-18, 2e-18
    parameters = model.model_parameters(GAINS, (1e3, 1e3), common, (own, own))
    length = xcorr.segment_length(model.FS_HZ)
    record = model.run_model(binary, tmp_path / "noise.txt", **parameters, samples=200 * length, tone1_v=0.0, tone2_v=0.0)
    spectrum = xcorr.crosscorrelate(record, 200)
    scale = abs(GAINS[0]) * abs(GAINS[1]) * xcorr.RBW_HZ
    assert np.mean(np.abs(spectrum.cross)) / scale == pytest.approx(common, rel=0.1)
    assert np.mean(spectrum.auto_first) / (abs(GAINS[0]) ** 2 * xcorr.RBW_HZ) == pytest.approx(common + own, rel=0.05)


def test_model_refuses_a_zero_iip3(binary, tmp_path):
    print("an IIP3 of 0 V")
    with pytest.raises(ModelError):
        model.run_model(binary, tmp_path / "bad.txt", **quiet(iip3=0.0), samples=10)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    print("no iverilog on the path")
    monkeypatch.setenv("PATH", str(tmp_path))
    root = model.Path(model.__file__).resolve().parent.parent
    with pytest.raises(ModelError):
        model.compile_model(root, tmp_path)


def test_missing_model_source_fails(tmp_path):
    print("no model source")
    with pytest.raises(ModelError):
        model.compile_model(tmp_path, tmp_path)


# command

def test_command_without_netlist_fails(tmp_path, monkeypatch):
    print("the bench without a netlist")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ModelError):
        model.run(["--header", os.devnull, "--temp", "27", "--vdd", "1.2", "--folder", str(tmp_path)])


def test_command_with_an_empty_header_fails(tmp_path):
    print("the bench with an empty header")
    header = tmp_path / "header.spice"
    header.write_text("")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(ModelError):
        model.run(["--header", str(header), "--netlist", str(netlist), "--temp", "27", "--vdd", "1.2",
                   "--folder", str(tmp_path)])
