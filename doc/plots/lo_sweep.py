# Noise estimate against LO frequency at one corner

import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

from corner_deck import ROOT, corner_setup

LO_MHZ = (100, 200, 300, 400, 500, 600, 700, 800, 900, 1000)


def corner_of(name):
    """Temperature and supply of a locked corner."""
    limits = tomllib.loads((ROOT / "signoff/tafxc.limits.toml").read_text())
    for corner in limits.get("corner", []):
        if corner["name"] == name:
            return corner["temp"], corner["vdd"]
    sys.exit(f"lo_sweep: no corner {name} in signoff/tafxc.limits.toml")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--folder", required=True)
    options = parser.parse_args()
    folder = Path(options.folder).resolve()
    temp, vdd = corner_of(options.corner)
    header, cells, init = corner_setup(options.corner, folder)

    # run the noise estimate at every LO of the sweep
    lo = ",".join(str(value) for value in LO_MHZ)
    print(f"lo_sweep: noise estimate at {options.corner}, LO {lo} MHz", flush=True)
    command = [sys.executable, "-m", "tafxc.noise", "--header", str(header), "--netlist", str(cells), "--folder",
               str(folder), "--temp", str(temp), "--vdd", str(vdd), "--lo", lo]
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PYTHONPATH=str(ROOT))
    with open(folder / "lo_sweep.log", "w") as log:
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode != 0:
        sys.exit(f"lo_sweep: the noise estimate failed at {options.corner}, see {folder / 'lo_sweep.log'}")
    print(f"lo_sweep: {options.corner} done", flush=True)


if __name__ == "__main__":
    main()
