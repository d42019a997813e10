#!/bin/bash
# Load pair gm at the corner against the same pair at typical, 27 C.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?}

# CORNER RUN
{
  echo "* load gm at ${SIGNOFF_CORNER:?}"
  cat "${SIGNOFF_HEADER:?}"
  echo ".param dvdd=${SIGNOFF_DVDD:?}"
  cat "${SIGNOFF_NETLIST:?}"
  sed "1d; s#\$ROOT#$root#g" "$root/benches/gm.sp"
} > "$work/gm_corner.sp"

# TYPICAL RUN
{
  echo "* load gm at tt, 27 C"
  echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
  echo ".temp 27"
  echo ".param vdd=1.8 dvdd=1.8"
  cat "$SIGNOFF_NETLIST"
  sed "1d; s#\$ROOT#$root#g" "$root/benches/gm.sp"
} > "$work/gm_typical.sp"

cd "$work"
for run in corner typical; do
  ngspice -b "gm_$run.sp" > "gm_$run.log" 2>&1 || { echo "gm: ngspice failed on gm_$run.sp"; tail -5 "gm_$run.log"; exit 1; }
  # An operating point reached only by the transient fallback may sit in the
  # reference's zero-current state, so it voids the run.
  if grep -q 'Transient op finished' "gm_$run.log"; then
    echo "gm: the operating point of gm_$run.sp fell back to a transient"; exit 1
  fi
  if grep -Eqi '^(error|fatal)|simulation\(s\) aborted|Timestep too small' "gm_$run.log"; then
    echo "gm: errors in gm_$run.log"; grep -Ei '^(error|fatal)' "gm_$run.log" | head -3; exit 1
  fi
done

value() { awk -v name="$1" '$1 == name && $2 == "=" {found = $3} END {if (found == "") exit 1; print found}' "$2"; }
gm_corner=$(value gm_us gm_corner.log) || { echo "gm: no gm in gm_corner.log"; exit 1; }
gm_typical=$(value gm_us gm_typical.log) || { echo "gm: no gm in gm_typical.log"; exit 1; }
tail_corner=$(value tail_ua gm_corner.log) || { echo "gm: no tail current in gm_corner.log"; exit 1; }

echo "tail_ua = $(awk -v t="$tail_corner" 'BEGIN {printf "%.5g", t * 1e6}')"
echo "gm_us = $(awk -v g="$gm_corner" 'BEGIN {printf "%.5g", g * 1e6}')"
awk -v g="$gm_corner" -v t="$gm_typical" 'BEGIN {
  if (t <= 0) { print "gm: typical gm is not positive"; exit 1 }
  d = (g - t) / t * 100; if (d < 0) d = -d
  printf "gm_dev_pct = %.4g\n", d
}'
