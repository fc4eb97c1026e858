#!/usr/bin/env bash
# Block testbenches at the crossings of the supply, temperature and process ranges
set -euo pipefail
cd "$(dirname "$0")/../.."

# name, MOS, resistor and capacitor corners, temperature, supply
corners=(
  "ss_cold_low ss typ typ -40 1.08"
  "ff_hot_low ff typ typ 85 1.08"
  "ff_bcs ff bcs bcs 27 1.20"
  "ss_wcs ss wcs wcs 27 1.20"
)
benches=("$@")
if [ "${#benches[@]}" -eq 0 ]; then
  benches=(tafxc_lnta_tb tafxc_tia_tb tafxc_bias_tb tafxc_lo_tb tafxc_clk_tb)
fi

mkdir -p build/crossings
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" build/crossings/.spiceinit

# write each bench at each crossing beside the build folder's netlists, then run it
for bench in "${benches[@]}"; do
  for corner in "${corners[@]}"; do
    read -r name mos res cap temp vdd <<< "$corner"
    deck="build/crossings/$bench.$name.sp"
    sed -e "s/\bmos_tt\b/mos_$mos/; s/\bres_typ\b/res_$res/; s/\bcap_typ\b/cap_$cap/" \
        -e "s/^\.temp .*/.temp $temp/" \
        -e "s/^\(\.param \(vdd\|vsupply\)\)=1\.2\b/\1=$vdd/" \
        "benches/blocks/$bench.sp" > "$deck"
    if ! grep -q "mos_$mos" "$deck" || ! grep -q "^\.temp $temp" "$deck" || ! grep -Eq "^\.param (vdd|vsupply)=$vdd" "$deck"; then
      echo "crossings: $bench has no corner lines that this script can set"
      exit 1
    fi
    echo "crossings: $bench at $name ($mos, res $res, cap $cap, $temp C, $vdd V)"
    (cd build/crossings && PDK=ihp-sg13g2 SPICE_USERINIT_DIR="$PWD" ngspice -b "$bench.$name.sp" > "$bench.$name.log" 2>&1) \
      || echo "crossings: $bench at $name: ngspice failed, see build/crossings/$bench.$name.log"
  done
done
