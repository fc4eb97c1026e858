#!/usr/bin/env bash
# Logic bench and reset test of tafxc_sync

set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/logic}
models=$here/tafxc_clocking.sv
sync=$root/rtl/tafxc_sync.sv

# check the tools and sources
for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "logic: $tool is missing" >&2; exit 1; }
done
for file in "$models" "$sync" "$here/tafxc_logic_tb.sv" "$here/tafxc_reset_tb.sv"; do
  [ -f "$file" ] || { echo "logic: $file is missing" >&2; exit 1; }
done
mkdir -p "$work"

# compile and run one testbench, then pass on its progress and keep its figure
run() {
  local top=$1 figure=$2 corner=${3:-}
  local name=$top${corner:+.$corner}
  local log=$work/$name.log
  local options=()
  [ -n "$corner" ] && options=("-P$top.CORNER=\"$corner\"")
  echo "logic: compiling $name"
  if ! iverilog -g2012 -Wall -Wno-timescale "${options[@]}" -o "$work/$name.vvp" -s "$top" "$models" "$sync" \
      "$here/$top.sv" > "$work/$name.compile.log" 2>&1; then
    cat "$work/$name.compile.log" >&2
    echo "logic: $top does not compile" >&2
    exit 1
  fi
  echo "logic: running $name"
  if ! vvp -n "$work/$name.vvp" > "$log" 2>&1; then
    cat "$log" >&2
    echo "logic: $top stopped with an error" >&2
    exit 1
  fi
  grep -v -e "^$figure = " -e '\$finish called' "$log" || true
  if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$log")" != 1 ]; then
    echo "logic: $top printed no single '$figure = N' line" >&2
    exit 1
  fi
  value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log")
  echo "logic: $name gives $figure $value"
}

# sweep the releases at each corner's measured timing
total=0
for corner in typical slow_hot fast_cold; do
  run tafxc_logic_tb failures "$corner"
  total=$((total + value))
done
echo "failures = $total"

run tafxc_reset_tb reset_unknowns
echo "reset_unknowns = $value"
