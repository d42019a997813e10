#!/bin/bash
# PTAT core at 43 C from the solution of a DC sweep of temperature, against
# a fresh operating point.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
corner=${SIGNOFF_CORNER:?}

fail() { echo "ptat_state: $*" >&2; exit 1; }

value() {
  awk -v name="$1" '$1 == name && $2 == "=" {found = $3} END {if (found == "") exit 1; print found}' "$2" \
    || fail "no $1 in $2"
}

for file in "$header" "$netlist"; do
  test -s "$file" || fail "missing $file"
done

simulate() {
  local name=$1
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2>&1) \
    || { tail -5 "$work/$name.log"; fail "ngspice failed on $name.sp"; }
  if grep -Eqi '^(error|fatal)|error:|failed!|simulation\(s\) aborted|Timestep too small' "$work/$name.log"; then
    grep -Ei '^(error|fatal)|error:|failed!' "$work/$name.log" | head -3
    fail "errors in $name.log"
  fi
}

# SWEEP AND FRESH OPERATING POINT
# From -20 C up in steps of 21 C, so that the last point is 43 C. Every node
# is kept for the state file. The fresh operating point follows a reset,
# because ngspice starts an operating point from the last solution it holds,
# and an .ic in the same deck would seed it too.
{
  echo "* PTAT state sweep at $corner"
  cat "$header"
  cat "$netlist"
  sed -e '1d' -e '/^\.include state\.ic$/d' -e '/^\.control$/,/^\.endc$/d' -e "s#\$ROOT#$root#g" \
    "$root/benches/ptat_state.sp"
  cat <<'DECK'
.control
set filetype=ascii
dc temp -20 43 21
write sweep.raw
let swept = i(vdrainp2)[length(i(vdrainp2)) - 1]
print swept
reset
set temp = 43
op
let alive = v(xbias.xdut.nref) gt 0.3 and v(xbias.xdut.xptat.ea) gt 0.3
if alive = 0
  echo "Error: the operating point at 43 C has no current in the reference or the PTAT core"
  quit 1
end
let fresh = i(vdrainp2)
print fresh
.endc
.end
DECK
} > "$work/sweep.sp"
simulate sweep
swept=$(value swept "$work/sweep.log")
fresh=$(value fresh "$work/sweep.log")

# STATE FILE
# Node voltages of the last point, 43 C. Device-internal nodes (with #) and
# branch currents are left out.
awk '
  /^No\. Variables:/ { count = $3 }
  /^Variables:/ { reading = 1; next }
  /^Values:/ { reading = 0; values = 1; next }
  reading { name[$1] = $2; type[$1] = $3 }
  values { for (field = 1; field <= NF; field++) token[tokens++] = $field }
  END {
    points = tokens / (count + 1)
    if (count == 0 || points < 1 || points != int(points)) exit 1
    first = (points - 1) * (count + 1) + 1
    if (name[0] != "temp-sweep" || token[first] + 0 != 43) exit 1
    for (variable = 1; variable < count; variable++) {
      if (type[variable] == "voltage" && name[variable] !~ /#/) {
        print ".ic " name[variable] "=" token[first + variable]
        written++
      }
    }
    if (written == 0) exit 1
  }' "$work/sweep.raw" > "$work/state.ic" || fail "no node voltages at 43 C in sweep.raw"
grep -q "^\.ic v(xbias\.xdut\.xptat\.ea)=" "$work/state.ic" || fail "state.ic has no PTAT core node"

# TRANSIENT FROM THE STATE
{
  echo "* PTAT state transient at $corner"
  cat "$header"
  cat "$netlist"
  sed -e '1d' -e "s#\$ROOT#$root#g" "$root/benches/ptat_state.sp"
  echo ".end"
} > "$work/state.sp"
simulate state
final=$(value final "$work/state.log")

awk -v swept="$swept" -v fresh="$fresh" -v final="$final" 'BEGIN {
  if (fresh <= 0) { print "ptat_state: the fresh operating point carries no current"; exit 1 }
  printf "fresh_ua = %.6g\n", fresh * 1e6
  printf "swept_ratio = %.6g\n", swept / fresh
  printf "state_ratio = %.6g\n", final / fresh
}'
