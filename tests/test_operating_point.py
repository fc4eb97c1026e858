# Operating point check tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
CELLS = ("tafxc_tia", "tafxc_lo", "tafxc_clk", "tafxc_bias")
CORE = BUILD / "extracted" / "tafxc_core.reduced.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set"
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert models.is_dir(), f"no ihp-sg13g2 models under {root}"
    return models


def typical_header(models):
    """The kit's model sections of the typical corner, as the sign-off header names them."""
    sections = {"cornerMOSlv.lib": "mos_tt", "cornerMOShv.lib": "mos_tt", "cornerRES.lib": "res_typ",
                "cornerCAP.lib": "cap_typ", "cornerHBT.lib": "hbt_typ", "cornerDIO.lib": "dio_tt"}
    lines = ["* typical corner"] + [f".lib {models / 'models' / name} {section}" for name, section in sections.items()]
    lines.append(f".include {models / 'models' / 'sg13g2_bondpad.lib'}")
    lines.append(f".include {models.parent.parent / 'libs.ref' / 'sg13g2_stdcell' / 'spice' / 'sg13g2_stdcell.spice'}")
    return "\n".join(lines + [".temp 27", ".param vdd=1.2", ""])


def bench_tree(target, core=CORE):
    """The benches with the corner's models, the cells as built and the extracted core, in a tree of their own."""
    models = kit()
    for path in [core, *[BUILD / f"{cell}.spice" for cell in CELLS]]:
        assert path.is_file(), f"{path} is missing: run make netlists layout extracted first"
    shutil.copytree(ROOT / "benches", target / "benches")
    (target / "spice").mkdir()
    shutil.copy(ROOT / "spice" / "tafxc_top.spice", target / "spice")
    (target / "spice" / "tafxc_core.spice").write_text(core.read_text())
    cells = "".join(f".include {BUILD / cell}.spice\n" for cell in CELLS)
    (target / "corner.spice").write_text(typical_header(models) + cells)
    (target / ".spiceinit").write_text((models / ".spiceinit").read_text())
    return target


def run_deck(tree, deck):
    environment = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(tree))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          env=environment, timeout=600)
    return done.stdout + done.stderr


def gain_deck(tree, extra=""):
    """The gain bench on the typical corner, with extra lines before its control block."""
    text = (tree / "benches" / "gain.sp").read_text()
    title, rest = text.split("\n", 1)
    text = f"{title}\n.include ../corner.spice\n{rest}".replace(".control\n", f"{extra}\n.control\n", 1)
    deck = tree / "benches" / "gain_start.sp"
    deck.write_text(text)
    return deck


def started_at(tree, level):
    """Figures and log of the gain bench with RF+ of receiver 1 started at a given level."""
    log = run_deck(tree, gain_deck(tree, f".ic v(xdut.xcore.xlnta1_rfp)={level:.6f}"))
    return dict(FIGURE.findall(log)), log


@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    return bench_tree(tmp_path_factory.mktemp("operating_point"))


@pytest.fixture(scope="module")
def operating_point(tree):
    """The DC solution of the gain bench, read from a run whose start is held at 0 V."""
    figures, log = started_at(tree, 0.0)
    assert "gain_db" not in figures, log[-2000:]
    return figures


def test_converged_operating_point_passes(operating_point):
    print("the typical operating point converges and passes its check")
    assert operating_point.get("op_ok") == "1", operating_point
    assert abs(float(operating_point["op_block_ua"])) < 1
    assert float(operating_point["op_cg1_headroom_v"]) >= 0.12
    assert float(operating_point["op_cg2_headroom_v"]) >= 0.12


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_transient_started_50_mv_off_prints_no_figure(tree, operating_point, offset):
    print(f"the gain bench with RF+ of receiver 1 started {1000 * offset:+.0f} mV from its operating point")
    figures, log = started_at(tree, float(operating_point["op_rf1p_v"]) + offset)
    assert figures.get("op_ok") == "1", log[-2000:]
    assert float(figures["start_rf1p_from_op_mv"]) == pytest.approx(1000 * offset, abs=2)
    assert figures.get("start_ok") == "0"
    assert "gain: no figure, the operating point check failed" in log
    assert "gain_db" not in figures


REFERENCES = {"rfp": 0.83, "rfn": 0.60}

STAND_IN = """* operating point check on fixed levels
.param vdd=1.2
.subckt stand_in_core
vrf1p xlnta1_rfp 0 {rf1p}
vrf1n xlnta1_rfn 0 {rf1n}
vref1p xlnta1_vref 0 0.83
vref1n xlnta1_vrefn 0 0.60
vcg1 xlnta1_cg_d 0 0.60
vrf2p xlnta2_rfp 0 {rf2p}
vrf2n xlnta2_rfn 0 {rf2n}
vref2p xlnta2_vref 0 0.83
vref2n xlnta2_vrefn 0 0.60
vcg2 xlnta2_cg_d 0 0.60
.ends
.subckt stand_in_top
xcore stand_in_core
.ends
xdut stand_in_top
vrfin rfin 0 0.40
rblk rfblk 0 1k
.include {check}
.end
"""


def checked(tmp_path, offsets):
    """The check's figures with each output held at its reference plus an offset in volts."""
    levels = {f"rf{receiver}{side}": REFERENCES[f"rf{side}"] + offsets.get(f"rf{receiver}{side}", 0.0)
              for receiver in (1, 2) for side in ("p", "n")}
    text = STAND_IN.format(check=ROOT / "benches" / "operating_point.cir", **levels)
    deck = tmp_path / "stand_in.sp"
    deck.write_text(text)
    return dict(FIGURE.findall(run_deck(tmp_path, deck)))


@pytest.mark.parametrize("output", ["rf1p", "rf1n", "rf2p", "rf2n"])
@pytest.mark.parametrize("offset, passes", [(0.015, True), (-0.018, True), (0.025, False), (-0.025, False)])
def test_output_off_its_reference_fails(tmp_path, output, offset, passes):
    print(f"{output} {1000 * offset:+.0f} mV from its reference, the other outputs on theirs")
    figures = checked(tmp_path, {output: offset})
    assert float(figures[f"op_{output}_from_ref_mv"]) == pytest.approx(1000 * offset, abs=0.01)
    assert figures["op_ok"] == ("1" if passes else "0")


def test_missing_core_fails(tmp_path):
    print("a tree without the extracted core cannot be built")
    with pytest.raises(AssertionError, match="is missing"):
        bench_tree(tmp_path, core=tmp_path / "absent.spice")
