#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
run=build/cells
here=tests/cells

: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
test -f "$models" || { echo "models not found: $models"; exit 1; }

# NETLISTS
make --no-print-directory build/sch/power_down.spice build/sch/test_mux.spice

expected_power_down="avdd avss pd tpd pdi pdib nref pref ncas pcas nbias pptat pcas_t"
expected_test_mux="avdd avss tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 snk0 snk1 snk2 snk3 src0 src1 ptat isnk0 isnk1 isnk2 isnk3 isrc0 isrc1 iptat atest"

mkdir -p "$run"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"

# xschem leaves the top cell's .subckt and .ends as comments, and a long port
# list continues on "*+" lines. Turn them back into a real subcircuit.
for cell in power_down test_mux; do
  awk '
    /^\*\*\.subckt / { sub(/^\*\*/, ""); print; header = 1; next }
    header && /^\*\+/ { sub(/^\*/, ""); print; next }
    { header = 0 }
    /^\*\*\.ends/ { print ".ends"; next }
    /^\.end$/ { next }
    { print }
  ' "build/sch/$cell.spice" > "$run/$cell.spice"

  ports=$(awk '/^\.subckt /{ $1 = ""; $2 = ""; line = $0; getline; while ($1 == "+") { $1 = ""; line = line $0; getline } print line; exit }' "$run/$cell.spice" | xargs)
  expected_name=expected_$cell
  if [ "$ports" != "${!expected_name}" ]; then
    echo "$cell port order: $ports"
    echo "$cell expected:   ${!expected_name}"
    exit 1
  fi
  echo "$cell ports = $ports"
done

# CORNERS
corner_file() {
  printf '.lib "%s" %s\n.temp %s\n.param vdd=%s vdig=%s\n' "$models" "$1" "$2" "$3" "$4"
}

simulate() {
  local deck=$1 name=$2
  shift 2
  corner_file "$@" > "$run/corner.spice"
  cp "$here/$deck.cir" "$run/$deck.cir"
  echo "== $deck $name: $1, $2 C, avdd $3 V, inputs $4 V"
  if ! (cd "$run" && ngspice -b "$deck.cir" > "$deck.$name.log" 2>&1); then
    tail -20 "$run/$deck.$name.log"
    echo "$deck $name: ngspice failed"
    exit 1
  fi
  if grep -Eiq '^error|measure.*failed|no such vector|not found' "$run/$deck.$name.log"; then
    grep -Ei '^error|measure.*failed|no such vector|not found' "$run/$deck.$name.log" | head
    echo "$deck $name: a measurement failed"
    exit 1
  fi
  local results
  results=$(grep -E '^[A-Za-z0-9_().]+ = [^ ]+$' "$run/$deck.$name.log") || { echo "$deck $name: no results"; exit 1; }
  if grep -Eiq '= .*(nan|inf)' <<< "$results"; then
    echo "$results"
    echo "$deck $name: a result is not a number"
    exit 1
  fi
  echo "$results"
  echo "$results" | sed "s/^/$deck.$name /" >> "$run/results.txt"
}

decks=${*:-power_down test_mux_drop test_mux_leak}
: > "$run/results.txt"
for deck in $decks; do
  case $deck in
    power_down)
      simulate power_down ff_leak ff 85 1.98 1.62
      simulate power_down tt tt 27 1.8 1.8
      simulate power_down ss_slow ss -20 1.62 1.62
      ;;
    test_mux_drop)
      simulate test_mux_drop tt tt 27 1.62 1.62
      simulate test_mux_drop ss_slow ss -20 1.62 1.62
      simulate test_mux_drop ff_hot ff 85 1.62 1.62
      ;;
    test_mux_leak)
      simulate test_mux_leak ff_leak ff 85 1.98 1.62
      simulate test_mux_leak ff_full ff 85 1.98 1.98
      ;;
    *)
      echo "unknown deck: $deck"
      exit 1
      ;;
  esac
done

# BOUNDS
# Each figure is held to the budget it serves: the test-pin error (2 %), the
# power-down current (50 nA for the whole IP) and the wake-up time (5 us).
awk '
  function bound(low, high) {
    checked++
    if (value < low || value > high) {
      printf "%s %s = %s is outside %s to %s\n", run, name, value, low, high
      wrong++
    }
  }
  {
    run = $1; name = $2; value = $4 + 0
    if (name ~ /_drop_mv_/) bound(-5, 5)
    else if (name ~ /^atest_current_ua_/) bound(0.99, 1.01)
    else if (name ~ /^atest_leak_na_/) bound(-1, 1)
    else if (name ~ /^selected_pin_leak_na_/) bound(-1, 1)
    else if (name ~ /^avdd_current_na_/) bound(-1, 1)
    else if (name ~ /^idd_.*_na$/) bound(-1, 1)
    else if (name ~ /^clamp_leak_pa_/) bound(-100, 100)
    else if (name ~ /^clamp_offset_mv_/) bound(-10, 10)
    else if (name ~ /^clamp_settle_ns_/) bound(0, 500)
    else if (name ~ /^pdi_(assert|release)_delay_ns$/) bound(0, 100)
  }
  END {
    printf "cells: %d figures held to their bounds, %d outside\n", checked, wrong
    if (checked == 0 || wrong > 0) exit 1
  }
' "$run/results.txt"
