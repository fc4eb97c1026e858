#!/usr/bin/env bash
# Block testbenches at the crossings of the supply, temperature and process ranges
set -euo pipefail
cd "$(dirname "$0")/../.."

benches=("$@")
if [ "${#benches[@]}" -eq 0 ]; then
  benches=(tafxc_lnta_tb tafxc_tia_tb tafxc_bias_tb tafxc_lo_tb tafxc_clk_tb)
fi

# run every bench at every crossing, and go on past a failed run
for bench in "${benches[@]}"; do
  for name in ss_cold_low ff_hot_low ff_bcs ss_wcs; do
    CORNERS_DIR=build/crossings benches/blocks/corners.sh "benches/blocks/$bench.sp" "$name" \
      || echo "crossings: $bench at $name failed"
  done
done
