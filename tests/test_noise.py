# Noise estimate tests

import math
import subprocess
import sys
from pathlib import Path

import pytest

from tafxc import noise
from tafxc.noise import Device, EstimateError, Point, Spectrum

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CHECK = CASES / "matched_load_check.cir"
BOLTZMANN = 1.380649e-23


def chain(levels, harmonics=noise.HARMONICS):
    """A point for each harmonic, from per-device (p1, p2) powers and the unweighted level of each harmonic."""
    rf = {}
    for n in harmonics:
        scale = levels(n)
        outputs = {"rf1": {}, "rf2": {}, "rfsum": {}}
        for name, (first, second) in DEVICES_RF.items():
            outputs["rf1"][name] = first * scale
            outputs["rf2"][name] = second * scale
            outputs["rfsum"][name] = (math.sqrt(first) + SIGNS[name] * math.sqrt(second)) ** 2 * scale
        rf[n] = Point(outputs)
    return rf


def quiet_baseband(devices):
    return Point({output: {name: 0.0 for name in devices} for output in noise.OUTPUTS_BB})


def baseband_of(name, own, other, port, devices):
    """IF powers of one baseband device from its complex transfers to its own output, the other output and its port."""
    point = quiet_baseband(devices)
    first, second = (own, other) if name.endswith("1") else (other, own)
    receiver = 1 if name.endswith("1") else 2
    point.powers["bb1"][name] = abs(first) ** 2
    point.powers["bb2"][name] = abs(second) ** 2
    point.powers[f"d{receiver}"][name] = abs(port) ** 2
    point.powers[f"m{receiver}r"][name] = abs((first if receiver == 1 else second) + noise.MIX * port) ** 2
    point.powers[f"m{receiver}i"][name] = abs((first if receiver == 1 else second) + noise.MIX * 1j * port) ** 2
    return point


def matched(temp_c):
    """A 50 ohm source into a 50 ohm load at temp_c, both seen alike by both receivers."""
    kelvin = temp_c + 273.15
    DEVICES_RF.clear()
    SIGNS.clear()
    DEVICES_RF.update({"rsrc": (4 * BOLTZMANN * kelvin * 50,) * 2, "r.xstage.rload": (4 * BOLTZMANN * kelvin * 50,) * 2})
    SIGNS.update({"rsrc": 1, "r.xstage.rload": 1})
    return {"rsrc": Device("rsrc", False), "r.xstage.rload": Device("r.xstage.rload", False), "rbb": Device("rbb", True)}


DEVICES_RF = {}
SIGNS = {}


def narrow(n):
    return 1.0 if n == 1 else 0.0


def flat(n):
    return 1.0


# source referred to 290 K

@pytest.mark.parametrize("temp_c, expected_db", [(85, 3.49), (-40, 2.56)])
def test_matched_load_reads_its_temperature(temp_c, expected_db):
    print(f"matched load at {temp_c} C")
    devices = matched(temp_c)
    factor = noise.noise_factor(chain(narrow), quiet_baseband(devices), devices, temp_c, (1.0, 1.0), 1)
    assert noise.db(factor) == pytest.approx(expected_db, abs=0.005)


def test_source_not_taken_at_the_corner_temperature():
    print("a matched load at 85 C must not read 3.01 dB")
    devices = matched(85)
    factor = noise.noise_factor(chain(narrow), quiet_baseband(devices), devices, 85, (1.0, 1.0), 1)
    assert abs(noise.db(factor) - 3.01) > 0.4


# harmonic folding

def test_flat_chain_folds_pi_squared_over_eight():
    print("flat chain against its fundamental-only figure")
    devices = matched(27)
    fundamental = noise.noise_factor(chain(narrow), quiet_baseband(devices), devices, 27, (1.0, 1.0), 1)
    folded = noise.noise_factor(chain(flat), quiet_baseband(devices), devices, 27, (1.0, 1.0), 1)
    assert noise.db(folded) - noise.db(fundamental) == pytest.approx(0.91, abs=0.005)
    assert folded / fundamental == pytest.approx(math.pi ** 2 / 8, rel=1e-9)


def test_falling_chain_folds_less_than_a_flat_one():
    print("a chain that falls with frequency folds less")
    devices = matched(27)
    falling = noise.noise_factor(chain(lambda n: 1.0 / n ** 2), quiet_baseband(devices), devices, 27, (1.0, 1.0), 1)
    folded = noise.noise_factor(chain(flat), quiet_baseband(devices), devices, 27, (1.0, 1.0), 1)
    fundamental = noise.noise_factor(chain(narrow), quiet_baseband(devices), devices, 27, (1.0, 1.0), 1)
    assert fundamental < falling < folded


def test_harmonic_sidebands():
    print("sidebands kept by I + jQ")
    assert noise.harmonic_frequency(1, 500e6) == pytest.approx(510e6)
    assert noise.harmonic_frequency(3, 500e6) == pytest.approx(1490e6)
    assert noise.harmonic_frequency(5, 500e6) == pytest.approx(2510e6)
    assert noise.harmonic_frequency(7, 500e6) == pytest.approx(3490e6)


def test_missing_harmonic_is_refused():
    print("a gap in the harmonics")
    devices = matched(27)
    rf = chain(flat)
    del rf[5]
    with pytest.raises(EstimateError):
        noise.noise_factor(rf, quiet_baseband(devices), devices, 27, (1.0, 1.0), 1)


# cross term

def correlated_case(sign):
    """The source seen alike by both receivers, and a device at half its power seen with the given sign."""
    DEVICES_RF.clear()
    SIGNS.clear()
    DEVICES_RF.update({"rsrc": (1.0, 1.0), "n.xdut.xm1.nsg13_lv_nmos": (0.5, 0.5)})
    SIGNS.update({"rsrc": 1, "n.xdut.xm1.nsg13_lv_nmos": sign})
    return {"rsrc": Device("rsrc", False), "n.xdut.xm1.nsg13_lv_nmos": Device("x", False), "rbb": Device("rbb", True)}


@pytest.mark.parametrize("sign, expected", [(-1, 0.5), (1, 1.5)])
def test_cross_term_keeps_sign_and_size(sign, expected):
    print(f"device seen with sign {sign} by the other receiver")
    devices = correlated_case(sign)
    factor = noise.noise_factor(chain(narrow), quiet_baseband(devices), devices, noise.T0 - 273.15, (1.0, 1.0), None)
    assert factor == pytest.approx(expected, rel=1e-9)


def test_single_receiver_ignores_the_other():
    print("single-receiver figure of the same case")
    devices = correlated_case(-1)
    factor = noise.noise_factor(chain(narrow), quiet_baseband(devices), devices, noise.T0 - 273.15, (1.0, 1.0), 1)
    assert factor == pytest.approx(1.5, rel=1e-9)


# baseband devices on their way into the other receiver

@pytest.mark.parametrize("name", ["r1", "r2"])
def test_baseband_cross_term_takes_the_port_voltage_only(name):
    print(f"baseband device {name}: own output, port voltage and a complex coupling")
    own, port, coupling = 2.0 + 1.0j, 0.5 - 0.3j, 0.1 + 0.2j
    devices = {name: Device(name, True)}
    point = baseband_of(name, own, 1.5, port, devices)
    receiver = 1 if name.endswith("1") else 2
    couple = (coupling, 0j) if receiver == 1 else (0j, coupling)
    expected = (own * (coupling * port).conjugate()).real
    assert noise.baseband_cross(point, name, couple) == pytest.approx(expected, rel=1e-9)
    # the direct held-phase path to the other output (1.5) must not count
    assert abs(expected) < 1.0


def test_baseband_cross_term_keeps_the_quadrature_part():
    print("a coupling at 90 degrees")
    devices = {"r1": Device("r1", True)}
    point = baseband_of("r1", 1.0, 0.0, 1.0j, devices)
    # a port voltage at +90 degrees, turned by another +90, lands in antiphase with the own output
    assert noise.baseband_cross(point, "r1", (1.0j, 0j)) == pytest.approx(-1.0, rel=1e-9)
    assert noise.baseband_cross(point, "r1", (-1.0j, 0j)) == pytest.approx(1.0, rel=1e-9)


def test_coupling_folds_both_sidebands():
    print("coupling of an upper and a lower sideband")
    upper, lower, zt = 0.02 + 0.01j, 0.03 - 0.02j, 1000 + 200j
    expected = 2 / math.pi ** 2 * zt * (upper + lower.conjugate())
    assert noise.coupling_of(upper, lower, zt) == pytest.approx(expected, rel=1e-12)
    assert noise.coupling_of(upper, 0, zt) != pytest.approx(noise.coupling_of(0, upper, zt))


def test_transfer_sweep_holds_both_sidebands():
    print("the AC sweep of the sidebands")
    points, first, last, place = noise.transfer_frequencies()
    assert first == pytest.approx(90e6) and last == pytest.approx(1010e6)
    for lo in noise.LO_HZ:
        for side in (-1, 1):
            assert first + place[lo + side * noise.IF_HZ] * noise.IF_HZ == pytest.approx(lo + side * noise.IF_HZ)


def test_adc_load_is_taken_at_the_if():
    print("the bench's ADC model resistors are baseband sources")
    text = (ROOT / "benches/adc.cir").read_text() + "\nrsrc a 0 50\nxadc1i o1 o2 0 tafxc_adc\nxdut a 0 tafxc_lnta\n"
    lnta = ".subckt tafxc_lnta a b\nr1 a b 1k\n.ends\n"
    devices = noise.devices_of(noise.top_elements(text), noise.read_subcircuits([text, lnta]))
    assert devices["r.xadc1i.rp"].baseband and devices["r.xadc1i.rd"].baseband
    assert not devices["r.xdut.r1"].baseband
    assert not devices["rsrc"].baseband


def test_baseband_terms_are_referred_through_the_transimpedance():
    print("baseband noise against the RF gain")
    devices = correlated_case(1)
    baseband = quiet_baseband(devices)
    baseband.powers["bb1"]["rbb"] = 4.0 * noise.CONVERSION ** 2 * 100.0 ** 2
    factor = noise.noise_factor(chain(narrow), baseband, devices, noise.T0 - 273.15, (100.0, 100.0), 1)
    assert factor == pytest.approx(1.5 + 4.0, rel=1e-9)


def test_receivers_in_opposite_phase_fail():
    print("receivers 180 degrees apart")
    DEVICES_RF.clear()
    SIGNS.clear()
    DEVICES_RF.update({"rsrc": (1.0, 1.0), "n.xdut.xm1.nsg13_lv_nmos": (0.5, 0.5)})
    SIGNS.update({"rsrc": -1, "n.xdut.xm1.nsg13_lv_nmos": 1})
    devices = {"rsrc": Device("rsrc", False), "n.xdut.xm1.nsg13_lv_nmos": Device("x", False), "rbb": Device("rbb", True)}
    with pytest.raises(EstimateError):
        noise.noise_factor(chain(narrow), quiet_baseband(devices), devices, 27, (1.0, 1.0), None)


# worst of several

@pytest.mark.parametrize("values", [(3.1, 2.9), (2.9, 3.1), (2.9, 3.1, 3.0)])
def test_worst_takes_the_largest_in_any_order(values):
    print(f"worst of {values}")
    assert noise.worst(values) == 3.1


def test_worst_refuses_nothing_and_nan():
    print("worst of nothing, and of nan")
    with pytest.raises(EstimateError):
        noise.worst([])
    with pytest.raises(EstimateError):
        noise.worst([2.0, float("nan")])


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_worse_receiver_is_reported(first, second):
    print(f"receivers with device powers {first} and {second}")
    DEVICES_RF.clear()
    SIGNS.clear()
    DEVICES_RF.update({"rsrc": (1.0, 1.0), "n.xdut.xm1.nsg13_lv_nmos": (first, second)})
    SIGNS.update({"rsrc": 1, "n.xdut.xm1.nsg13_lv_nmos": 1})
    devices = {"rsrc": Device("rsrc", False), "n.xdut.xm1.nsg13_lv_nmos": Device("x", False), "rbb": Device("rbb", True)}
    rf = chain(narrow)
    ports = {(receiver, lo): (0j, 0j) for receiver in (1, 2) for lo in noise.LO_HZ}
    results = {"matched": noise.Mode({}, [1.0, 1.0], quiet_baseband(devices), {lo: rf for lo in noise.LO_HZ}, ports)}
    figures = noise.figures_of(results, devices, noise.T0 - 273.15)
    assert figures["nf_single_db"] == pytest.approx([10 * math.log10(2.0)] * 3, abs=1e-9)


# switch gates

def gates(on):
    return {f"xdut.p{phase}_{rx}": (1.2 if f"p{phase}_{rx}" in on else 0.0) for rx in (1, 2) for phase in (0, 90, 180, 270)}


def test_gates_held_at_p0_pass():
    print("P0 held in both receivers")
    noise.check_gates(gates({"p0_1", "p0_2"}), 1.2)


@pytest.mark.parametrize("on", [{"p0_1"}, {"p90_1", "p0_2"}, {"p0_1", "p0_2", "p180_2"}])
def test_gates_not_held_fail(on):
    print(f"gates on: {sorted(on)}")
    with pytest.raises(EstimateError):
        noise.check_gates(gates(on), 1.2)


def test_gate_half_on_fails():
    print("P0 of receiver 2 at mid-rail")
    values = gates({"p0_1", "p0_2"})
    values["xdut.p0_2"] = 0.6
    with pytest.raises(EstimateError):
        noise.check_gates(values, 1.2)


# log reading

def complete_log(devices):
    """A log and noise sweeps with every section, where each sweep holds rsrc alone."""
    found, _ = noise.sweeps()
    lines = ["@@ gates matched", "@@ zt matched 1", "zt1_re = 1", "zt1_im = 0", "@@ zt matched 2", "zt2_re = 1", "zt2_im = 0"]
    _, _, _, grid = noise.transfer_frequencies()
    for receiver in (1, 2):
        lines.append(f"@@ port matched {receiver}")
        for index in grid.values():
            lines += [f"rf{3 - receiver}_re_{index} = 0", f"rf{3 - receiver}_im_{index} = 0", f"d{receiver}_re_{index} = 1", f"d{receiver}_im_{index} = 0"]
    lines.append("@@ gain matched")
    for index in grid.values():
        lines += [f"rf{receiver}_{part}_{index} = 0.01" for receiver in (1, 2) for part in ("re", "im")]
    spectra = {}
    for output in noise.OUTPUTS_BB:
        lines.append(f"@@ sweep matched {output} if")
        spectra[f"sweep matched {output} if"] = Spectrum([noise.IF_HZ], {"onoise_rsrc": [1e-9]}, set())
    for output in noise.OUTPUTS_RF:
        for number, (points, first, last) in enumerate(found):
            lines.append(f"@@ sweep matched {output} {number}")
            step = (last - first) / (points - 1) if points > 1 else 0.0
            spectra[f"sweep matched {output} {number}"] = Spectrum([first + index * step for index in range(points)],
                                                                   {"onoise_rsrc": [1e-9] * points}, set())
    lines.append("@@ done")
    return "\n".join(lines), spectra


def test_complete_log_is_read():
    print("a log and sweeps with every section give the density of rsrc everywhere")
    text, spectra = complete_log({})
    results = noise.parse_log(text, {"rsrc": Device("rsrc", False)}, ["matched"], spectra.__getitem__)
    assert results["matched"].baseband.powers["bb1"]["rsrc"] == pytest.approx(1e-18)
    assert all(point.powers["rf1"]["rsrc"] == pytest.approx(1e-18) for each in results["matched"].rf.values() for point in each.values())


def test_log_without_a_noise_source_fails():
    print("a log that lacks one device")
    devices = {"rsrc": Device("rsrc", False), "rbb": Device("rbb", True)}
    text, spectra = complete_log(devices)
    with pytest.raises(EstimateError, match="lacks the noise of rbb"):
        noise.parse_log(text, devices, ["matched"], spectra.__getitem__)


def test_density_named_twice_fails():
    print("a sweep that names the noise of rsrc twice")
    devices = {"rsrc": Device("rsrc", False)}
    text, spectra = complete_log(devices)
    spectra["sweep matched rf2 1"].repeated.add("onoise_rsrc")
    with pytest.raises(EstimateError, match="twice"):
        noise.parse_log(text, devices, ["matched"], spectra.__getitem__)


def test_sweep_at_another_frequency_fails():
    print("a sweep whose points lie 1 MHz off the folded sidebands")
    devices = {"rsrc": Device("rsrc", False)}
    text, spectra = complete_log(devices)
    moved = spectra["sweep matched rfsum 2"]
    moved.frequencies = [frequency + 1e6 for frequency in moved.frequencies]
    with pytest.raises(EstimateError, match="no point at"):
        noise.parse_log(text, devices, ["matched"], spectra.__getitem__)


def test_sweeps_hold_every_sideband():
    print("sweeps of the folded sidebands")
    found, place = noise.sweeps()
    assert len(place) == len(noise.LO_HZ) * len(noise.HARMONICS)
    for (lo, n), (number, index) in place.items():
        points, first, last = found[number]
        step = (last - first) / (points - 1) if points > 1 else 0.0
        assert first + index * step == pytest.approx(noise.harmonic_frequency(n, lo))
    assert max(last for _, _, last in found) == pytest.approx(14.99e9)


def test_log_cut_short_fails():
    print("a log that stops early")
    devices = {"rsrc": Device("rsrc", False), "rbb": Device("rbb", True)}
    with pytest.raises(EstimateError):
        noise.parse_log("@@ gates matched\nv(x) = 1.2\n", devices, ["matched"], {}.__getitem__)


def test_garbled_log_fails():
    print("a garbled log")
    devices = {"rsrc": Device("rsrc", False), "rbb": Device("rbb", True)}
    with pytest.raises(EstimateError):
        noise.parse_log("@@ zt matched 1\nzt1 = banana\n@@ done\n", devices, ["matched"], {}.__getitem__)


# noise densities as ngspice writes them

def raw_text(names, rows, plot="Noise Spectral Density Curves", flags="real"):
    lines = ["Title: * case", "Date: none", f"Plotname: {plot}", f"Flags: {flags}", f"No. Variables: {len(names) + 1}",
             f"No. Points: {len(rows)}", "Variables:", "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names, start=1)]
    lines.append("Values:")
    for point, row in enumerate(rows):
        lines.append(f" {point}\t{row[0]:.12e}")
        lines += [f"\t{value:.12e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def test_raw_file_is_read_by_name_and_point(tmp_path):
    print("two densities at two frequencies, read back by name and point")
    path = tmp_path / "case.raw"
    path.write_text(raw_text(["onoise_rsrc", "ONOISE_RBB"], [(1e8, 1e-9, 3e-9), (5e8, 2e-9, 4e-9)]))
    found = noise.read_raw(path)
    assert found.frequencies == pytest.approx([1e8, 5e8])
    assert found.densities["onoise_rsrc"] == pytest.approx([1e-9, 2e-9])
    assert found.densities["onoise_rbb"] == pytest.approx([3e-9, 4e-9])
    assert not found.repeated


@pytest.mark.parametrize("case", ["missing", "short", "garbled", "wrong plot", "complex"])
def test_bad_raw_file_fails(tmp_path, case):
    print(f"a raw file that is {case}")
    path = tmp_path / "case.raw"
    text = raw_text(["onoise_rsrc"], [(1e8, 1e-9), (5e8, 2e-9)])
    if case == "short":
        text = text.rsplit("\n", 2)[0] + "\n"
    elif case == "garbled":
        text = text.replace("2.000000000000e-09", "banana")
    elif case == "wrong plot":
        text = raw_text(["onoise_total"], [(1e8, 1e-9), (5e8, 2e-9)], plot="Integrated Noise")
    elif case == "complex":
        text = raw_text(["onoise_rsrc"], [(1e8, 1e-9), (5e8, 2e-9)], flags="complex")
    if case != "missing":
        path.write_text(text)
    with pytest.raises(EstimateError):
        noise.read_raw(path)


def test_nodesets_from_written_node_voltages():
    print("node voltages written by ngspice become nodesets; anything else fails")
    text = "* Intermediate Transient Solution\n.ic v(vdd) = 1.2\n.ic v(xdut.net1) = -3.5e-05\n"
    assert noise.nodesets(text) == ".nodeset v(vdd)=1.2\n.nodeset v(xdut.net1)=-3.5e-05\n"
    for bad in ("* only a comment\n", ".ic v(vdd) = banana\n", ".ic v(vdd) = 1.2\ngarbage\n"):
        with pytest.raises(EstimateError):
            noise.nodesets(bad)


def test_garbled_netlist_fails():
    print("a subcircuit with no name")
    with pytest.raises(EstimateError):
        noise.read_subcircuits([".subckt\nxm1 a b c d sg13_lv_nmos\n.ends\n"])


def test_unknown_cell_fails():
    print("an instance of a cell that no netlist defines")
    with pytest.raises(EstimateError, match="no netlist defines"):
        noise.devices_of([["rsrc", "a", "b", "50"], ["xdut", "a", "b", "tafxc_missing"]], {})


def test_sense_variant_of_the_top():
    print("sense variant of the top level")
    text = noise.sense_variant((ROOT / "spice/tafxc_top.spice").read_text())
    head = text.splitlines()[0].split()
    assert head[1] == "tafxc_top_sense"
    assert head[-8:] == ["i1p", "i1p_tia", "i1n", "i1n_tia", "i2p", "i2p_tia", "i2n", "i2n_tia"]
    assert "xtia1i VDD VSS i1p_tia i1n_tia OUT1_IP OUT1_IN itia1i tafxc_tia" in text


def test_sense_variant_without_tia_fails():
    print("a top level with no TIA")
    with pytest.raises(EstimateError):
        noise.sense_variant(".subckt tafxc_top a b\nx1 a b tafxc_core\n.ends\n")


def test_command_without_netlist_fails(tmp_path):
    print("the command with a missing netlist")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    done = subprocess.run([sys.executable, "-m", "tafxc.noise", "--header", str(header), "--netlist", str(tmp_path / "none.spice"),
                           "--folder", str(tmp_path), "--temp", "27", "--vdd", "1.2"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "missing" in done.stderr
    assert "nf_" not in done.stdout


def test_command_without_corner_fails(tmp_path):
    print("the command with no corner temperature")
    done = subprocess.run([sys.executable, "-m", "tafxc.noise", "--header", "x", "--netlist", "y", "--folder", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "nf_" not in done.stdout


@pytest.mark.parametrize("lo", ["5", "banana", ""])
def test_command_with_a_bad_lo_fails(tmp_path, lo):
    print(f"the command with LO frequencies {lo!r}")
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text("* header\n")
    netlist.write_text(".subckt tafxc_tia a b\n.ends\n")
    done = subprocess.run([sys.executable, "-m", "tafxc.noise", "--header", str(header), "--netlist", str(netlist),
                           "--folder", str(tmp_path), "--temp", "27", "--vdd", "1.2", "--lo", lo],
                          cwd=ROOT, capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0
    assert "error" in done.stderr
    assert "nf_" not in done.stdout


def test_matched_load_at_other_lo_frequencies(tmp_path):
    print("matched load through ngspice at LO frequencies of 200 and 700 MHz")
    case = CASES / "matched_load.cir"
    text = case.read_text()
    devices = noise.devices_of(noise.top_elements(text), noise.read_subcircuits([text]))
    results = noise.simulate(tmp_path, [CASES / "header_85c.spice", case], devices, lo_hz=(200e6, 700e6), check=CHECK)
    assert sorted(noise.gains_of(results["matched"])) == [200e6, 700e6]
    figures = noise.figures_of(results, devices, 85)
    assert len(figures["nf_single_db"]) == 2
    expected = 10 * math.log10((1 + (85 + 273.15) / noise.T0) * math.pi ** 2 / 8)
    assert figures["nf_single_db"] == pytest.approx([expected, expected], abs=0.01)


# whole estimate through ngspice

@pytest.mark.parametrize("temp_c, header", [(85, "header_85c.spice"), (-40, "header_m40c.spice")])
def test_matched_load_through_ngspice(tmp_path, temp_c, header):
    print(f"matched load through ngspice at {temp_c} C")
    case = CASES / "matched_load.cir"
    text = case.read_text()
    devices = noise.devices_of(noise.top_elements(text), noise.read_subcircuits([text]))
    assert set(devices) == {"rsrc", "r.xstage.rload", "rbb"}
    results = noise.simulate(tmp_path, [CASES / header, case], devices, check=CHECK)
    zt = results["matched"].transimpedance
    assert [abs(value) for value in zt] == pytest.approx([1000.0, 1000.0], rel=1e-6)
    gains = noise.gains_of(results["matched"])
    expected_gain = 20 * math.log10(noise.CONVERSION * (1 / 100) * 2 * 1000)
    for values in gains.values():
        assert values == pytest.approx([expected_gain, expected_gain], abs=1e-6)
    figures = noise.figures_of(results, devices, temp_c)
    expected = 10 * math.log10((1 + (temp_c + 273.15) / noise.T0) * math.pi ** 2 / 8)
    for value in figures["nf_single_db"] + figures["nf_corr_db"]:
        assert value == pytest.approx(expected, abs=0.01)


def test_failed_operating_point_check_stops_the_estimate(tmp_path):
    print("an operating point that fails its check gives no noise session")
    case = CASES / "matched_load.cir"
    check = tmp_path / "offset_check.cir"
    check.write_text(CHECK.read_text().replace("abs(level) lt 1e-3", "abs(level - 0.05) lt 1e-3"))
    with pytest.raises(EstimateError, match="operating point check failed"):
        noise.operating_point(tmp_path, [CASES / "header_85c.spice", case], check=check)
    assert not (tmp_path / "nodeset.spice").exists()


def test_operating_point_check_figures_are_printed(tmp_path, capsys):
    print("the check's figures reach the bench's output")
    case = CASES / "matched_load.cir"
    start = noise.operating_point(tmp_path, [CASES / "header_85c.spice", case], check=CHECK)
    assert start.is_file()
    printed = capsys.readouterr().out
    assert "op_ok = 1" in printed
    assert "op_in_v = 0" in printed


def test_flat_extracted_core_is_split_by_gate():
    print("a drawn core, flat: switches by their gate, the rest as the LNTA")
    core = (".subckt tafxc_core RFIN P0_1 I1P rf1p VSS\nX0 I1P P0_1 rf1p VSS sg13_lv_nmos w=144u l=0.13u\n"
            "X1 rf1p xlnta1_gcg RFIN VSS sg13_lv_nmos w=100u l=0.13u\nX2 RFIN xlnta1_vhold VSS rppd w=0.5u l=50u\n.ends tafxc_core\n")
    bench = "rsrc a 0 50\nrbb b 0 1k\nxcore a p i r 0 tafxc_core\n"
    devices = noise.devices_of(noise.top_elements(bench), noise.read_subcircuits([core, bench]))
    assert devices["n.xcore.x0.nsg13_lv_nmos"].baseband
    assert not devices["n.xcore.x1.nsg13_lv_nmos"].baseband
    assert not devices["n.xcore.x2.nr1"].baseband


def test_other_modes_skip_gmin_stepping():
    """Only a mode that alters the circuit away from the nodesets turns gmin stepping off, and before its alter."""
    text = noise.deck_text(["a.spice"], {}, lo_hz=(500e6,), modes=(("matched", None), ("highz", "alter vmode dc = 0")))
    lines = text.splitlines()
    first_op = lines.index("op")
    option = lines.index("option gminsteps=0")
    assert first_op < option
    assert lines[option + 1] == "alter vmode dc = 0"
    assert lines.count("option gminsteps=0") == 1
    alone = noise.deck_text(["a.spice"], {}, lo_hz=(500e6,))
    assert "gminsteps" not in alone
