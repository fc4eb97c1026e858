#!/usr/bin/env bash
# Divider release sweep at named corners
set -euo pipefail
cd "$(dirname "$0")/../.."

# name, MOS, resistor and capacitor corners, temperature, supply
declare -A corners=(
  [typical]="tt typ typ 27 1.20"
  [slow_cold]="ss bcs wcs -40 1.08"
  [slow_hot]="ss bcs wcs 85 1.08"
  [fast_cold]="ff wcs bcs -40 1.32"
)

# release offsets in ps from 2 ns: first, last, step
kstart=${KSTART:-0}
kstop=${KSTOP:-450}
kstep=${KSTEP:-5}

mkdir -p build/sweeps
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/sweeps/.spiceinit

for name in "$@"; do
  if [ -z "${corners[$name]+set}" ]; then
    echo "release_sweep: unknown corner $name"
    exit 1
  fi
  read -r mos res cap temp vdd <<< "${corners[$name]}"
  deck="build/sweeps/release.$name.sp"
  sed -e "s/\bmos_tt\b/mos_$mos/; s/\bres_typ\b/res_$res/; s/\bcap_typ\b/cap_$cap/" \
      -e "s/^\.temp .*/.temp $temp/" \
      -e "s/^\(\.param vdd\)=1\.2\b/\1=$vdd/" \
      -e "s/KSTART/$kstart/; s/KSTOP/$kstop/; s/KSTEP/$kstep/" \
      benches/sweeps/tafxc_release_sweep.sp > "$deck"
  echo "release_sweep: $name ($mos, res $res, cap $cap, $temp C, $vdd V), offsets $kstart to $kstop ps"
  (cd build/sweeps && PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$PWD" ngspice -b "release.$name.sp" > "release.$name.log" 2>&1)
  python3 benches/sweeps/release_windows.py "build/sweeps/release.$name.log"
done
