#!/usr/bin/env bash
# Block testbenches at the sign-off corners
set -euo pipefail
cd "$(dirname "$0")/../.."

# name, MOS, resistor and capacitor corners, temperature, supply
declare -A corners=(
  [typical]="tt typ typ 27 1.20"
  [slow_cold]="ss bcs wcs -40 1.08"
  [slow_hot]="ss bcs wcs 85 1.08"
  [fast_cold]="ff wcs bcs -40 1.32"
)

# usage: corners.sh BENCH CORNER...
bench=$1
shift

mkdir -p build/corners
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/corners/.spiceinit

for name in "$@"; do
  if [ -z "${corners[$name]+set}" ]; then
    echo "corners: unknown corner $name"
    exit 1
  fi
  read -r mos res cap temp vdd <<< "${corners[$name]}"
  deck="build/corners/$bench.$name.sp"
  sed -e "s/\bmos_tt\b/mos_$mos/; s/\bres_typ\b/res_$res/; s/\bcap_typ\b/cap_$cap/" \
      -e "s/^\.temp .*/.temp $temp/" \
      -e "s/^\(\.param \(vdd\|vsupply\)\)=1\.2\b/\1=$vdd/" \
      "benches/blocks/$bench.sp" > "$deck"
  if ! grep -q "mos_$mos" "$deck" || ! grep -q "^\.temp $temp" "$deck" || ! grep -Eq "^\.param (vdd|vsupply)=$vdd" "$deck"; then
    echo "corners: $bench has no corner lines that this script can set"
    exit 1
  fi
  echo "corners: $bench at $name ($mos, res $res, cap $cap, $temp C, $vdd V)"
  (cd build/corners && PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$PWD" ngspice -b "$bench.$name.sp" > "$bench.$name.log" 2>&1) \
    || { echo "corners: $bench at $name: ngspice failed, see build/corners/$bench.$name.log"; exit 1; }
  sed -n "/results at/,/^idd_ma/p" "build/corners/$bench.$name.log"
done
