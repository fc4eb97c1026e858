# Loop stability tests

import cmath
import math
import subprocess
from pathlib import Path

import pytest

from tafxc import stability
from tafxc.stability import Loop, StabilityError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def measured(own_driver, own_gate, transfer, reverse):
    """What the voltage and current injections read on a network with the given two-port admittances."""
    # voltage run: v_x - v_y = 1, no current injected
    v_x1 = (own_gate + transfer) / (own_driver + own_gate + transfer + reverse)
    v_y1 = v_x1 - 1
    i_1 = own_gate * v_y1 + reverse * v_x1
    # current run: one ampere into the gate side, the break closed
    v_2 = 1 / (own_driver + own_gate + transfer + reverse)
    i_2 = -(own_driver + transfer) * v_2
    return (v_x1, i_1), (v_2, i_2)


# return ratio

@pytest.mark.parametrize("own_driver, own_gate, transfer, reverse", [
    (1e-3 + 2e-3j, 5e-4j, 0.02 - 0.01j, 0),
    (1e-3 + 2e-3j, 5e-4j, 0.02 - 0.01j, 1e-5 - 3e-5j),
    (2e-3, 4e-3j, -0.003 + 0.001j, 0),
])
def test_return_ratio_of_a_known_two_port(own_driver, own_gate, transfer, reverse):
    print(f"two-port with Ya {own_driver}, Yb {own_gate}, Gm {transfer}, Gr {reverse}")
    expected = (transfer + reverse) / (own_driver + own_gate)
    voltage_run, current_run = measured(own_driver, own_gate, transfer, reverse)
    assert stability.return_ratio(voltage_run, current_run) == pytest.approx(expected, rel=1e-9)


def test_swapped_runs_give_another_ratio():
    print("the two injections taken in the wrong order")
    voltage_run, current_run = measured(1e-3 + 2e-3j, 5e-4j, 0.02 - 0.01j, 0)
    right = stability.return_ratio(voltage_run, current_run)
    wrong = stability.return_ratio(current_run, voltage_run)
    assert abs(wrong - right) > 0.1 * abs(right)


def test_gate_load_does_not_bias_the_ratio():
    print("a gate load as large as the driver's own")
    voltage_run, current_run = measured(1e-3, 1e-3j, 0.01, 0)
    ratio = stability.return_ratio(voltage_run, current_run)
    v_x1, _ = voltage_run
    plain = -v_x1 / (v_x1 - 1)
    assert ratio == pytest.approx(0.01 / (1e-3 + 1e-3j), rel=1e-9)
    assert abs(plain - ratio) > 0.1 * abs(ratio)


def test_current_run_at_zero_volts_fails():
    print("a current injection that reads zero volts")
    with pytest.raises(StabilityError):
        stability.return_ratio((0.5, 1e-3), (0, 1e-3))


# phase margin

def two_pole(frequency, gain=100.0, first=1e6, second=50e6):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def analytic_margin(gain=100.0, first=1e6, second=50e6):
    low, high = first, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(two_pole(middle, gain, first, second)) > 1 else (low, middle)
    return 180 + math.degrees(cmath.phase(two_pole(low, gain, first, second)))


def sweep(points=20):
    return [10 ** (1 + index / points) for index in range(10 * points)]


@pytest.mark.parametrize("gain, second", [(100.0, 50e6), (100.0, 200e6), (1000.0, 30e6)])
def test_margin_of_a_two_pole_loop(gain, second):
    print(f"two-pole loop, gain {gain}, second pole {second:g} Hz")
    frequencies = sweep()
    found = stability.margin(frequencies, [two_pole(f, gain, 1e6, second) for f in frequencies])
    assert found == pytest.approx(analytic_margin(gain, 1e6, second), abs=0.5)


def three_pole(frequency, gain=1000.0, first=1e3, second=1e5):
    return gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second) ** 2)


def test_margin_of_an_unstable_loop_is_negative():
    print("three-pole loop whose phase passes -180 degrees above unity")
    frequencies = sweep()
    low, high = 1e3, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(three_pole(middle)) > 1 else (low, middle)
    expected = 180 - math.degrees(math.atan(low / 1e3) + 2 * math.atan(low / 1e5))
    print(f"crossing at {low:.4g} Hz, margin {expected:.2f} degrees")
    assert expected < -30
    assert stability.margin(frequencies, [three_pole(f) for f in frequencies]) == pytest.approx(expected, abs=0.5)


def test_positive_feedback_above_unity_fails():
    print("a loop gain of -10 at the lowest frequency")
    frequencies = sweep()
    with pytest.raises(StabilityError, match="positive feedback"):
        stability.margin(frequencies, [-10 / (1 + 1j * f / 1e3) for f in frequencies])


def test_positive_feedback_below_unity_has_no_margin():
    print("a loop gain of -0.5, as in the constant-gm loop")
    frequencies = sweep()
    assert stability.margin(frequencies, [-0.5 / (1 + 1j * f / 1e6) for f in frequencies]) is None


def test_margin_of_a_loop_that_stays_below_one():
    print("a loop gain under one everywhere")
    frequencies = sweep()
    assert stability.margin(frequencies, [0.5 / (1 + 1j * f / 1e6) for f in frequencies]) is None


def test_margin_of_a_loop_that_never_falls_fails():
    print("a loop gain over one at the top of the sweep")
    frequencies = sweep()
    with pytest.raises(StabilityError):
        stability.margin(frequencies, [1e6 / (1 + 1j * f / 1e6) for f in frequencies])


def test_margin_with_a_nan_fails():
    print("a sweep with a nan in it")
    frequencies = sweep()
    ratios = [two_pole(f) for f in frequencies]
    ratios[5] = complex(float("nan"), 0)
    with pytest.raises(StabilityError):
        stability.margin(frequencies, ratios)


# netlist surgery

def test_opening_moves_gates_and_keeps_diodes():
    print("a net with a gate and a diode")
    header = [".subckt", "tafxc_cell", "a", "b"]
    body = [["xm1", "x", "n", "a", "a", "sg13_lv_nmos", "w=1u"], ["xm2", "n", "n", "b", "b", "sg13_lv_pmos", "w=1u"],
            ["r1", "n", "a", "1k"]]
    opened, sides = stability.open_cell(header, body, ["n"])
    assert opened[0][2] == "n_brk"
    assert opened[1][2] == "n"
    assert opened[2] == ["r1", "n", "a", "1k"]
    assert sides == [("n", "n", None), ("n_brk", "n_brk", None)]


def test_opening_a_port_reaches_the_driver_through_it():
    print("a loop opened on a port")
    _, sides = stability.open_cell([".subckt", "tafxc_cell", "N"], [["xm1", "x", "n", "a", "a", "sg13_lv_nmos"]], ["n"])
    assert sides == [(None, "n", "N"), ("n_brk", "n_brk", None)]


def test_opening_a_net_without_gates_fails():
    print("a loop opened where no gate hangs")
    with pytest.raises(StabilityError, match="no MOS gate"):
        stability.open_cell([".subckt", "tafxc_cell", "a"], [["r1", "n", "a", "1k"]], ["n"])


# whole loop through ngspice

@pytest.mark.parametrize("case, cell, net", [("two_pole_loop.cir", "tafxc_loop", "sense"), ("two_pole_port.cir", "tafxc_amp", "in")])
def test_two_pole_loop_through_ngspice(tmp_path, case, cell, net):
    print(f"two-pole loop through ngspice, opened at {net} of {cell}")
    text = (CASES / case).read_text()
    loops = {cell: (Loop("main", cell, (net,)),)}
    opened, extra, ports = stability.open_hierarchy(stability.subcircuits([text]), "tafxc_top", loops)
    points = stability.break_points(extra, loops)
    (tmp_path / "opened.spice").write_text(opened)
    nodes = " ".join(f"brk_{port}" for port in ports)
    (tmp_path / "bench.cir").write_text(f"vdd vdd 0 1\nxdut vdd 0 {nodes} tafxc_top\n")
    deck = tmp_path / "loop.sp"
    deck.write_text(stability.deck_text([tmp_path / "opened.spice", tmp_path / "bench.cir"], points, []))
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    frequencies, v_x1, i_1 = stability.read_wrdata(tmp_path / "loop0_v.txt")
    _, v_2, i_2 = stability.read_wrdata(tmp_path / "loop0_i.txt")
    ratios = [stability.return_ratio((a, b), (c, d)) for a, b, c, d in zip(v_x1, i_1, v_2, i_2)]

    # each stand-in's 2 pF gate load sits on the node that drives it, also on the opened net in the closed loop
    gain = 10e-3 * 1e3 * 10e-3 * 1e3
    first = 1 / (2 * math.pi * 1e3 * 12e-12)
    second = 1 / (2 * math.pi * 1e3 * 3e-12)
    assert abs(ratios[0]) == pytest.approx(gain, rel=0.01)
    assert stability.margin(frequencies, ratios) == pytest.approx(analytic_margin(gain, first, second), abs=1.0)


def test_garbled_wrdata_fails(tmp_path):
    print("a garbled sweep file")
    path = tmp_path / "loop0_v.txt"
    path.write_text("1e3 0.5 0.1 1e3 0.2 banana\n")
    with pytest.raises(StabilityError):
        stability.read_wrdata(path)
    with pytest.raises(StabilityError):
        stability.read_wrdata(tmp_path / "missing.txt")


def test_loops_of_a_flat_core_take_the_lnta_nets_by_name():
    print("LNTA loops in a drawn core")
    cells = {"tafxc_core": ([".subckt", "tafxc_core"], []), "tafxc_tia": ([".subckt", "tafxc_tia"], [])}
    loops = stability.loops_of(cells)
    assert "tafxc_lnta" not in loops
    nets = [loop.nets for loop in loops["tafxc_core"]]
    assert ("xlnta1_eap_g",) in nets and ("xlnta2_eap_g",) in nets
    assert len(nets) == 2 * len(stability.LOOPS["tafxc_lnta"])
    assert stability.loops_of({"tafxc_lnta": None, "tafxc_core": None}) is stability.LOOPS


def test_subcircuit_without_a_name_fails():
    print("a .subckt line with no name is a stability error, not a crash")
    with pytest.raises(StabilityError):
        stability.subcircuits([".subckt\nxm1 a b c d sg13_lv_nmos\n.ends\n"])


# drawn core in place of the signed one

SIGNED = """.subckt tafxc_core a b VSS
X1 a g VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
X2 a b cap_cmim w=10u l=10u
X3 g b VSS rppd w=0.5u l=60u
Cw0 g VSS 1f
.ends tafxc_core
"""
DRAWN = """.subckt tafxc_core a b VSS
X1 a g VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
X2 a b cap_cmim w=10u l=10u
X3 g j1 VSS rppd w=0.5u l=20u
X4 j1 j2 VSS rppd w=0.5u l=20u
X5 j2 b VSS rppd w=0.5u l=20u
Cw0 j1 VSS 1f
.ends tafxc_core
"""


def test_drawn_core_with_the_same_devices_is_taken():
    print("a drawn core whose resistor is the signed one in three segments")
    stability.same_extraction(stability.subcircuits([SIGNED]), stability.subcircuits([DRAWN]))


@pytest.mark.parametrize("change, problem", [
    (("l=20u\nX5", "l=25u\nX5"), "add up"),
    (("w=0.5u l=20u\nX4", "w=1u l=20u\nX4"), "add up"),
    (("w=2u l=0.13u", "w=3u l=0.13u"), "MOS"),
    (("X2 a b cap_cmim", "X2 a VSS cap_cmim"), "capacitors"),
    ((".subckt tafxc_core", ".subckt tafxc_other"), "no subcircuit"),
])
def test_drawn_core_from_another_extraction_fails(change, problem):
    print(f"a drawn core with {change[1].split()[0]!r} changed")
    drawn = DRAWN.replace(*change)
    assert drawn != DRAWN
    with pytest.raises(StabilityError, match=problem):
        stability.same_extraction(stability.subcircuits([SIGNED]), stability.subcircuits([drawn]))


def test_bench_with_a_missing_drawn_core_fails(tmp_path):
    print("the bench pointed at a drawn core that was not written")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SIGNED)
    done = subprocess.run(["python3", "-m", "tafxc.stability", "--header", str(netlist), "--netlist", str(netlist),
                           "--vdd", "1.2", "--folder", str(tmp_path), "--core", str(tmp_path / "none.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "drawn core" in done.stderr
