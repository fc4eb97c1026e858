# Extracted netlist reduction tests

import subprocess
import sys
from pathlib import Path

import pytest

from tafxc import extraction
from tafxc.extraction import MergeError

ROOT = Path(__file__).resolve().parent.parent

CELL = """* two receivers' worth of fingers
.subckt tafxc_cell a b g h VSS
X0 a g b VSS sg13_lv_nmos w=2u l=0.13u as=1p ad=3p ps=4u pd=8u pre_layout=0
X1 b g a VSS sg13_lv_nmos w=2u l=0.13u as=5p ad=7p ps=10u pd=12u pre_layout=0
X2 a h b VSS sg13_lv_nmos w=2u l=0.13u as=1p ad=1p ps=4u pd=4u pre_layout=0
X3 a g b VSS sg13_lv_nmos w=2u l=0.5u as=1p ad=1p ps=4u pd=4u pre_layout=0
X4 a b VSS rppd w=0.5u l=10u
Cw0 a b 1.5e-15
.ends tafxc_cell
"""


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("X") and words[5:6] and words[5] in extraction.MOS:
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_parallel_fingers_merge_with_their_areas():
    print("two fingers of one device, the second flipped")
    merged = devices(extraction.merge(CELL))
    nodes, params = merged["X0"]
    assert nodes == ["a", "g", "b", "VSS", "sg13_lv_nmos"]
    assert extraction.number(params["w"]) == pytest.approx(4e-6, rel=1e-6, abs=1e-21)
    assert params["ng"] == "2"
    # the flipped finger's drain areas belong to the first one's source
    assert extraction.number(params["as"]) == pytest.approx(1e-12 + 7e-12, rel=1e-6, abs=1e-21)
    assert extraction.number(params["ad"]) == pytest.approx(3e-12 + 5e-12, rel=1e-6, abs=1e-21)
    assert extraction.number(params["ps"]) == pytest.approx(4e-6 + 12e-6, rel=1e-6, abs=1e-21)
    assert extraction.number(params["pd"]) == pytest.approx(8e-6 + 10e-6, rel=1e-6, abs=1e-21)
    assert params["pre_layout"] == "0"
    assert "X1" not in merged


def test_other_gate_or_length_stays_apart():
    print("fingers on another gate or of another length")
    merged = devices(extraction.merge(CELL))
    assert set(merged) == {"X0", "X2", "X3"}
    assert extraction.number(merged["X2"][1]["w"]) == pytest.approx(2e-6, rel=1e-6, abs=1e-21)
    assert extraction.number(merged["X3"][1]["l"]) == pytest.approx(0.5e-6, rel=1e-6, abs=1e-21)


def test_other_elements_pass_unchanged():
    print("resistors and wiring capacitors")
    text = extraction.merge(CELL)
    assert "X4 a b VSS rppd w=0.5u l=10u" in text
    assert "Cw0 a b 1.5e-15" in text
    assert text.index("X0 ") < text.index(".ends")


@pytest.mark.parametrize("line, problem", [("X9 a g b VSS sg13_lv_nmos l=0.13u", "no w"),
                                           ("X9 a g b VSS sg13_lv_nmos w=2u l=0.13u stray", "no parameter"),
                                           ("X9 a g b VSS sg13_lv_nmos w=2x l=0.13u", "not a number")])
def test_garbled_device_fails(line, problem):
    print(f"a garbled finger: {line}")
    with pytest.raises(MergeError, match=problem):
        extraction.merge(f".subckt c a b g VSS\n{line}\n.ends c\n")


def test_unended_subcircuit_fails():
    print("a subcircuit with no .ends")
    with pytest.raises(MergeError):
        extraction.merge(".subckt c a b g VSS\nX0 a g b VSS sg13_lv_nmos w=2u l=0.13u\n")


def test_command_with_a_missing_netlist_fails(tmp_path):
    print("the command with no netlist")
    done = subprocess.run([sys.executable, "-m", "tafxc.extraction", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_small_couplings_go_to_ground_at_both_ends():
    print("couplings under 0.1 fF")
    text = ".subckt c a b d VSS\nCw0 a b 0.05f\nCw1 a d 2e-17\nCw2 a b 5e-15\nCw3 b VSS 1e-17\n.ends c\n"
    lines = extraction.lump(text).splitlines()
    assert "Cw2 a b 5e-15" in lines and "Cw3 b VSS 1e-17" in lines
    assert not any(line.startswith(("Cw0", "Cw1")) for line in lines)
    grounded = {line.split()[1]: extraction.number(line.split()[3]) for line in lines if line.startswith("Cl")}
    assert grounded["a"] == pytest.approx(0.05e-15 + 2e-17, rel=1e-6, abs=1e-21)
    assert grounded["b"] == pytest.approx(0.05e-15, rel=1e-6, abs=1e-21)
    assert grounded["d"] == pytest.approx(2e-17, rel=1e-6, abs=1e-21)
    assert all(line.split()[2] == "VSS" for line in lines if line.startswith("Cl"))


def test_lumping_without_a_ground_port_fails():
    print("a subcircuit without VSS")
    with pytest.raises(MergeError, match="VSS"):
        extraction.lump(".subckt c a b\nCw0 a b 1e-17\n.ends c\n")


CHAIN = """* a resistor drawn in three segments, and one that a port splits
.subckt tafxc_cell a d e VSS
X0 a j1 VSS rppd l=10u w=0.5u
X1 j2 j1 VSS rppd l=20u w=0.5u
X2 j2 b VSS rppd l=30u w=0.5u
X3 b e VSS rppd l=5u w=1u
X4 d e VSS rppd l=7u w=0.5u
X5 e k VSS rppd l=8u w=0.5u
X6 k VSS VSS rppd l=9u w=0.5u
X7 q k VSS VSS sg13_lv_nmos w=1u l=0.13u
Cw0 j1 VSS 2e-15
Cw1 j2 a 3e-15
Cw2 j1 j2 1e-15
.ends tafxc_cell
"""


def resistors(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if " rppd " in f" {line} "}


def test_segments_join_into_one_resistor():
    print("three segments of one width in a chain")
    found = resistors(extraction.join_resistors(CHAIN))
    assert "X1" not in found and "X2" not in found
    assert sorted(found["X0"][1:3]) == ["a", "b"]
    params = dict(word.split("=") for word in found["X0"][5:])
    assert extraction.number(params["l"]) == pytest.approx(60e-6, rel=1e-6, abs=1e-21)
    assert params["w"] == "0.5u"


def test_joints_that_are_ports_gates_or_other_widths_stay():
    print("a port, a gate and a wider segment on the joints")
    found = resistors(extraction.join_resistors(CHAIN))
    assert {"X3", "X4", "X5", "X6"} <= set(found)


def test_joint_capacitors_move_and_keep_their_farads():
    print("capacitors on the joints")
    lines = extraction.join_resistors(CHAIN).splitlines()
    caps = [line.split() for line in lines if line.startswith("Cw")]
    assert not any(node in ("j1", "j2") for words in caps for node in words[1:3])
    # both joints fold onto the chain's first end, so only the capacitor to VSS is left
    assert sum(extraction.number(words[3]) for words in caps) == pytest.approx(2e-15, rel=1e-6, abs=1e-21)
    assert [words[1:3] for words in caps] == [["a", "VSS"]]


def test_resistor_without_length_fails():
    print("a segment without l")
    with pytest.raises(MergeError):
        extraction.join_resistors(".subckt c a b VSS\nX0 a b VSS rppd w=0.5u\n.ends c\n")


HIERARCHY = """* a pair of cells, one with two instances on the same nets
.subckt tafxc_pair a b g VSS
xone a b g VSS tafxc_unit
xtwo a b g VSS tafxc_unit
.ends tafxc_pair
.subckt tafxc_unit d s g VSS
XMA d g inner VSS sg13_lv_nmos w=4u l=0.2u ng=2
XMB d g inner VSS sg13_lv_nmos w=4u l=0.2u ng=2
XMC inner g s VSS sg13_lv_nmos w=4u l=0.2u ng=2
.ends tafxc_unit
"""


def test_schematic_instances_are_counted_on_flat_names():
    print("instances of a two-level schematic")
    counts = extraction.schematic_instances(HIERARCHY, "tafxc_pair")
    assert counts[("sg13_lv_nmos", "g", "vss", 2e-7, "a", "xone_inner")] == 2
    assert counts[("sg13_lv_nmos", "g", "vss", 2e-7, "b", "xtwo_inner")] == 1


def test_merged_fingers_are_shared_out_to_the_schematic_instances():
    print("eight fingers of two instances")
    fingers = "\n".join(f"X{n} a g xone_inner VSS sg13_lv_nmos w=1u l=0.2u as=1p ad=1p ps=2u pd=2u" for n in range(8))
    text = f".subckt tafxc_pair a b g VSS\n{fingers}\n.ends tafxc_pair\n"
    counts = extraction.schematic_instances(HIERARCHY, "tafxc_pair")
    found = devices(extraction.merge(text, counts))
    assert len(found) == 2
    for _, params in found.values():
        assert params["ng"] == "4"
        assert extraction.number(params["w"]) == pytest.approx(4e-6, rel=1e-6, abs=1e-21)
        assert extraction.number(params["as"]) == pytest.approx(4e-12, rel=1e-6, abs=1e-21)
    assert len(devices(extraction.merge(text))) == 1


def test_schematic_without_the_cell_fails():
    print("a schematic that lacks the cell")
    with pytest.raises(MergeError):
        extraction.schematic_instances(HIERARCHY, "tafxc_missing")


def test_command_writes_the_segments_apart_beside_the_joined_netlist(tmp_path):
    print("the command with --segments on a three-segment chain")
    source = tmp_path / "cell.spice"
    source.write_text(CHAIN)
    done = subprocess.run([sys.executable, "-m", "tafxc.extraction", str(source), str(tmp_path / "joined.spice"),
                           "--segments", str(tmp_path / "drawn.spice")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    joined = resistors((tmp_path / "joined.spice").read_text())
    drawn = resistors((tmp_path / "drawn.spice").read_text())
    assert "X1" not in joined and {"X0", "X1", "X2"} <= set(drawn)
    length = sum(extraction.number(dict(word.split("=") for word in drawn[name][5:])["l"]) for name in ("X0", "X1", "X2"))
    assert length == pytest.approx(60e-6, rel=1e-6, abs=1e-21)
    lines = (tmp_path / "drawn.spice").read_text().splitlines()
    assert "Cw2 j1 j2 1e-15" in lines and "Cw0 j1 VSS 2e-15" in lines
