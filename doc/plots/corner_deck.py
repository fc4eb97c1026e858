# Datasheet deck at one corner

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from tafxc.noise import EstimateError, ngspice, with_includes

ROOT = Path(__file__).resolve().parents[2]


def record_commit(folder):
    """Write the commit that a run is made from, with -dirty for uncommitted changes, into its folder."""
    done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        sys.exit("corner_deck: git describe failed")
    (Path(folder) / "commit").write_text(done.stdout.strip() + "\n")


def corner_setup(corner, folder):
    """Let signoff write the corner's header and netlist through its s11 bench; return both and the init folder."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    record_commit(folder)
    print(f"corner_deck: signoff sim s11 at {corner}", flush=True)
    signoff = folder / "signoff"
    with open(folder / "signoff.log", "w") as log:
        done = subprocess.run(["signoff", "sim", "signoff/tafxc.toml", "s11", "--corner", corner, "-j", "1",
                               "--out", str(signoff)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    run = signoff / "spec" / "s11" / corner / "run.sp"
    if done.returncode != 0 or not run.is_file():
        sys.exit(f"corner_deck: signoff sim s11 at {corner} failed, see {folder / 'signoff.log'}")
    header = []
    for line in run.read_text().splitlines()[1:]:
        if re.match(r"\.include\s+cells\.spice", line, re.I):
            break
        header.append(line)
    else:
        sys.exit(f"corner_deck: {run} includes no cells.spice")
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text((run.parent / "cells.spice").read_text())
    return folder / "header.spice", folder / "cells.spice", signoff / "spice"


def run_deck(deck, corner, folder):
    """Run one datasheet deck behind the corner's header and netlist, failing on any ngspice error."""
    folder = Path(folder).resolve()
    _, _, init = corner_setup(corner, folder)

    # put the deck behind the header and netlist, then run it
    deck = Path(deck).resolve()
    try:
        body = with_includes(deck).splitlines()
    except EstimateError as error:
        sys.exit(f"corner_deck: {error}")
    text = [body[0] + f" ({corner})", ".include header.spice", ".include cells.spice", *body[1:]]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    os.environ["SPICE_USERINIT_DIR"] = str(init)
    try:
        text = ngspice(folder, folder / "run.sp", "run", "corner_deck")
    except EstimateError as error:
        sys.exit(f"corner_deck: {deck.name} at {corner}: {error}")

    # refuse a run whose operating point or transient start failed its check
    checks = re.findall(r"(?m)^(op_ok|start_ok)\s*=\s*(\S+)", text)
    if not checks or any(value != "1" for _, value in checks):
        sys.exit(f"corner_deck: {deck.name} at {corner} printed {checks or 'no operating point check'}")

    # refuse a small-signal sweep whose P0 phase was not held
    held = re.findall(r"(?m)^held\s*=\s*(\S+)", text)
    if "held" in deck.read_text() and held != ["1"]:
        sys.exit(f"corner_deck: {deck.name} at {corner} printed held = {held}, where P0 must be held")
    print(f"corner_deck: {deck.name} at {corner} done", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", required=True)
    options = parser.parse_args()
    run_deck(options.deck, options.corner, options.folder)


if __name__ == "__main__":
    main()
