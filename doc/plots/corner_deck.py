# Datasheet deck at one corner

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def inlined(path):
    """A deck's text with its relative includes read in, minus its title line."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and not match[1].startswith("/"):
            other = (path.parent / match[1]).resolve()
            # the extracted core comes with the netlist that signoff writes
            if other.name == "tafxc_core.spice":
                continue
            lines += inlined(other).splitlines()[1:]
        else:
            lines.append(line)
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", required=True)
    options = parser.parse_args()
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # let signoff write the corner's header and netlist through its s11 bench
    print(f"corner_deck: signoff sim s11 at {options.corner}", flush=True)
    signoff = folder / "signoff"
    with open(folder / "signoff.log", "w") as log:
        done = subprocess.run(["signoff", "sim", "signoff/tafxc.toml", "s11", "--corner", options.corner, "-j", "1",
                               "--out", str(signoff)], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    run = signoff / "spec" / "s11" / options.corner / "run.sp"
    if done.returncode != 0 or not run.is_file():
        sys.exit(f"corner_deck: signoff sim s11 at {options.corner} failed, see {folder / 'signoff.log'}")
    header = []
    for line in run.read_text().splitlines()[1:]:
        if re.match(r"\.include\s+cells\.spice", line, re.I):
            break
        header.append(line)
    else:
        sys.exit(f"corner_deck: {run} includes no cells.spice")
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    (folder / "cells.spice").write_text((run.parent / "cells.spice").read_text())

    # put the deck behind the header and netlist, then run it
    deck = Path(options.deck).resolve()
    body = inlined(deck).splitlines()
    text = [body[0] + f" ({options.corner})", ".include header.spice", ".include cells.spice", *body[1:]]
    (folder / "run.sp").write_text("\n".join(text) + "\n")
    print(f"corner_deck: ngspice on {deck.name} at {options.corner} in {folder}", flush=True)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(signoff / "spice"))
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment)
    text = (folder / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?m)^\s*Error\b|simulation interrupted|no such vector", text, re.I):
        sys.exit(f"corner_deck: ngspice failed on {deck.name} at {options.corner}, see {folder / 'run.log'}")
    print(f"corner_deck: {deck.name} at {options.corner} done", flush=True)


if __name__ == "__main__":
    main()
