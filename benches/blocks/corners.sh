#!/usr/bin/env bash
# Block testbenches at named corners
set -euo pipefail
cd "$(dirname "$0")/../.."

# name, MOS, resistor and capacitor corners, temperature, supply
declare -A corners=(
  [typical]="tt typ typ 27 1.20"
  [slow_cold]="ss bcs wcs -40 1.08"
  [slow_hot]="ss bcs wcs 85 1.08"
  [fast_cold]="ff wcs bcs -40 1.32"
  [ss_cold_low]="ss typ typ -40 1.08"
  [ff_hot_low]="ff typ typ 85 1.08"
  [ff_bcs]="ff bcs bcs 27 1.20"
  [ss_wcs]="ss wcs wcs 27 1.20"
)

# usage: corners.sh DECK CORNER..., with the deck's includes relative to a folder two levels down
deck=$1
shift
bench=$(basename "$deck" .sp)
folder=${CORNERS_DIR:-build/corners}
mkdir -p "$folder"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$folder/.spiceinit"

# write the deck at each corner beside the build folder's netlists, then run it
for name in "$@"; do
  if [ -z "${corners[$name]+set}" ]; then
    echo "corners: unknown corner $name"
    exit 1
  fi
  read -r mos res cap temp vdd <<< "${corners[$name]}"
  out="$folder/$bench.$name.sp"
  sed -e "s/\bmos_tt\b/mos_$mos/; s/\bres_typ\b/res_$res/; s/\bcap_typ\b/cap_$cap/" \
      -e "s/^\.temp .*/.temp $temp/" \
      -e "s/^\(\.param \(vdd\|vsupply\)\)=1\.2\b/\1=$vdd/" \
      "$deck" > "$out"
  if ! grep -q "mos_$mos" "$out" || ! grep -q "^\.temp $temp" "$out" || ! grep -Eq "^\.param (vdd|vsupply)=$vdd" "$out"; then
    echo "corners: $bench has no corner lines that this script can set"
    exit 1
  fi
  echo "corners: $bench at $name ($mos, res $res, cap $cap, $temp C, $vdd V)"
  (cd "$folder" && PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$PWD" ngspice -b "$bench.$name.sp" > "$bench.$name.log" 2>&1) \
    || { echo "corners: $bench at $name: ngspice failed, see $folder/$bench.$name.log"; exit 1; }
  grep -E '^[a-z_0-9]+ = [-+0-9.eE]+$' "$folder/$bench.$name.log" || true
done
