# Logic bench and reset test tests

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parent.parent
SCRIPT = Path("benches/logic/run.sh")
FAULT = ROOT / "tests/faults/sync_reset_value.patch"
RESET_FAULT = ROOT / "tests/faults/sync_reset_dropped.patch"
NO_RESET = ROOT / "tests/cases/sync_without_reset.sv"
RELEASES = 290


def copy_tree(target):
    """The sources that the script reads, in a tree of their own."""
    for folder in ("rtl", "benches/logic"):
        shutil.copytree(ROOT / folder, target / folder)
    return target


def run(tree, work, path=None):
    environment = dict(os.environ, SIGNOFF_DIR=str(work))
    if path is not None:
        environment["PATH"] = path
    return subprocess.run(["bash", str(SCRIPT)], cwd=tree, env=environment,
                          capture_output=True, text=True, timeout=600)


def figures(output):
    found = {}
    for name, value in re.findall(r"^(failures|reset_unknowns) = (\d+)$", output, re.M):
        assert name not in found, f"{name} printed twice"
        found[name] = int(value)
    return found


def compile_and_run(tree, work, top, *options):
    work.mkdir(parents=True, exist_ok=True)
    sources = [tree / "benches/logic/tafxc_clocking.sv", tree / "rtl/tafxc_sync.sv",
               tree / f"benches/logic/{top}.sv"]
    subprocess.run(["iverilog", "-g2012", *options, "-o", str(work / f"{top}.vvp"), "-s", top, *map(str, sources)],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(work / f"{top}.vvp")], check=True,
                          capture_output=True, text=True).stdout


# the design as it stands

def test_design_reset_test_passes(tmp_path):
    print("reset test on the worktree's own sources")
    result = run(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["reset_unknowns"] == 0
    assert f"{RELEASES} releases" in result.stdout
    assert "logic: running tafxc_reset_tb" in result.stdout


# A listed miss: at the slow_hot delays the first stage's late settling inside its own window leaves the second
# stage's master too little setup, so the bench counts failures (signoff/pending, logic_bench).
@pytest.mark.xfail(strict=True, reason="logic bench fails at the slow_hot delays of tafxc_clk, listed on signoff/pending")
def test_design_passes_bench(tmp_path):
    print("logic bench on the worktree's own sources")
    result = run(ROOT, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["failures"] == 0


# planted and broken designs

def patched_figures(tmp_path, patch, expected):
    """Figures of the script on a copy with a planted patch, whose changed line must be in the source."""
    tree = copy_tree(tmp_path / "tree")
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    assert expected in (tree / "rtl/tafxc_sync.sv").read_text()
    result = run(tree, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    return figures(result.stdout)


def test_planted_fault_fails_the_bench(tmp_path):
    print("reset value of the flip-flop set to 1 by the planted patch")
    found = patched_figures(tmp_path, FAULT, "released <= 1'b1;\n    else")
    print(f"failures = {found['failures']}")
    assert found["failures"] > RELEASES // 2
    assert found["reset_unknowns"] == 0


def test_flip_flop_without_reset_leaves_two_unknowns(tmp_path):
    print("flip-flop without its reset, reset test from time zero")
    tree = copy_tree(tmp_path / "tree")
    shutil.copy(NO_RESET, tree / "rtl/tafxc_sync.sv")
    result = run(tree, tmp_path / "run")
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout)["reset_unknowns"] == 2
    assert "no clock edge: tafxc_sync.held held" in result.stdout


def test_release_in_divider_window_fails_every_offset(tmp_path):
    print("RSTS_N moved onto CK's fall, inside the dividers' typical window")
    output = compile_and_run(ROOT, tmp_path, "tafxc_logic_tb", "-Ptafxc_logic_tb.RELEASE_SHIFT_PS=-80")
    assert figures(output) == {"failures": RELEASES}
    assert "RSTS_N rose 231.1 to 231.1 ps after CK's rise" in output
    assert f"dividers {RELEASES} and {RELEASES}" in output


def test_planted_reset_fault_leaves_unknowns(tmp_path):
    print("asynchronous clear of the flip-flop dropped by the planted patch")
    assert patched_figures(tmp_path, RESET_FAULT, "always_ff @(posedge clk) begin")["reset_unknowns"] > 0


def test_seed_changes_no_verdict(tmp_path):
    print("another seed for the window resolutions")
    output = compile_and_run(ROOT, tmp_path, "tafxc_logic_tb", "-Ptafxc_logic_tb.SEED=7")
    assert figures(output) == {"failures": 0}
    assert "the first stage took 73 releases inside its window, 42 of them a period late" in output


# inputs that must stop the script

def test_missing_source_fails(tmp_path):
    print("rtl/tafxc_sync.sv removed")
    tree = copy_tree(tmp_path / "tree")
    (tree / "rtl/tafxc_sync.sv").unlink()
    result = run(tree, tmp_path / "run")
    assert result.returncode != 0
    assert figures(result.stdout) == {}
    assert "tafxc_sync.sv is missing" in result.stderr


def test_syntax_error_fails(tmp_path):
    print("tafxc_sync.sv cut short")
    tree = copy_tree(tmp_path / "tree")
    source = tree / "rtl/tafxc_sync.sv"
    source.write_text(source.read_text().replace("endmodule", ""))
    result = run(tree, tmp_path / "run")
    assert result.returncode != 0
    assert "does not compile" in result.stderr


def test_garbled_figure_fails(tmp_path):
    print("bench prints its figure in another form")
    tree = copy_tree(tmp_path / "tree")
    bench = tree / "benches/logic/tafxc_logic_tb.sv"
    text = bench.read_text()
    assert '"failures = %0d"' in text
    bench.write_text(text.replace('"failures = %0d"', '"failures: %0d"'))
    result = run(tree, tmp_path / "run")
    assert result.returncode != 0
    assert "no single 'failures = N' line" in result.stderr


def test_missing_iverilog_fails(tmp_path):
    print("PATH without iverilog")
    tools = tmp_path / "bin"
    tools.mkdir()
    for name in ("bash", "dirname", "mkdir", "grep", "cat", "vvp"):
        found = shutil.which(name)
        if found:
            (tools / name).symlink_to(found)
    result = run(ROOT, tmp_path / "run", path=str(tools))
    assert result.returncode != 0
    assert "iverilog is missing" in result.stderr
