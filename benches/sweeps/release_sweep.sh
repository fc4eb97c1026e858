#!/usr/bin/env bash
# Divider release sweep at named corners
set -euo pipefail
cd "$(dirname "$0")/../.."

# release offsets in ps from 2 ns: first, last, step
kstart=${KSTART:-0}
kstop=${KSTOP:-450}
kstep=${KSTEP:-5}

# set the offsets, then run the sweep at each corner and read its windows
mkdir -p build/sweeps
sed -e "s/KSTART/$kstart/; s/KSTOP/$kstop/; s/KSTEP/$kstep/" benches/sweeps/tafxc_release_sweep.sp \
  > build/sweeps/tafxc_release_sweep.sp
for name in "$@"; do
  echo "release_sweep: $name, offsets $kstart to $kstop ps"
  CORNERS_DIR=build/sweeps benches/blocks/corners.sh build/sweeps/tafxc_release_sweep.sp "$name"
  python3 benches/sweeps/release_windows.py "build/sweeps/tafxc_release_sweep.$name.log"
done
