#!/bin/bash
# Real-number model against the transistors: block parameters at the corner,
# the model's wake-up in Icarus, and the transistors' wake-up in ngspice.
# The argument is the power-down before the wake, in microseconds.
set -euo pipefail

root=$(pwd)
work=${SIGNOFF_DIR:?}
header=${SIGNOFF_HEADER:?}
netlist=${SIGNOFF_NETLIST:?}
corner=${SIGNOFF_CORNER:?}
down_us=${1:-20}

# Output pins held about where the loads' tails sit when awake, and the
# trim code of the block runs with the trim's fixed unit sources.
sink_v=0.45
source_offset_v=0.45
code=32
trim_base=80

fail() { echo "model: $*" >&2; exit 1; }

[[ $down_us =~ ^[0-9]+$ ]] && (( down_us >= 1 )) || fail "the power-down must be a whole number of microseconds, not '$down_us'"

value() {
  awk -v name="$1" '$1 == name && $2 == "=" {found = $3} END {if (found == "") exit 1; print found}' "$2" \
    || fail "no $1 in $2"
}

calc() { awk "BEGIN {printf \"%.6g\", $1}"; }

grep -q '^\.param vdd=' "$header" || fail "the header sets no vdd"
vdd=$(awk -F= '/^\.param vdd=/ {print $2}' "$header" | tail -n 1)
source_v=$(calc "$vdd - $source_offset_v")

# BLOCK DECKS
# Each deck is the header, the cells, the parameters it needs, then its body.
# ngspice's notes go to a file of their own, because the convergence notes
# of a deck with the PTAT core can land inside a figure's line in a shared log.
simulate() {
  local name=$1; shift
  {
    echo "* model block $name at $corner"
    cat "$header"
    cat "$netlist"
    for parameter in "$@"; do echo ".param $parameter"; done
    sed "1d; s#\$ROOT#$root#g" "$root/benches/model/$name.sp"
  } > "$work/$name.sp"
  (cd "$work" && ngspice -b "$name.sp" > "$name.log" 2> "$name.err") \
    || { tail -n 5 "$work/$name.log" "$work/$name.err"; fail "ngspice failed on $name.sp"; }
  if grep -Eqi '^(error|fatal)|simulation\(s\) aborted|Timestep too small' "$work/$name.log" "$work/$name.err"; then
    grep -hEi '^(error|fatal)' "$work/$name.log" "$work/$name.err" | head -3
    fail "errors in $name.log"
  fi
  if grep -q 'Transient op finished' "$work/$name.log" "$work/$name.err"; then
    fail "the operating point of $name.sp fell back to a transient"
  fi
}

# Wire loads of the top level on the gate lines; atest is not in the block decks.
awk '/^cw[a-z_]+ [a-z_]+ avss / && $2 != "atest" {print $1, $2, "0", $4}' "$root/spice/housekeeping_bias.spice" > "$work/wires.spice"
test -s "$work/wires.spice" || fail "no wire loads in spice/housekeeping_bias.spice"

# REFERENCE
simulate core
log=$work/core.log
nref_v=$(value nref_v "$log"); pref_v=$(value pref_v "$log")
ncas_v=$(value ncas_v "$log"); pcas_v=$(value pcas_v "$log")
core_supply=$(value core_supply_a "$log"); nref_g=$(value nref_g_s "$log")
pref_per_gate=$(value pref_per_gate "$log")
awk -v shift="$(value open_shift_v "$log")" 'BEGIN {exit (shift < 1e-3 && shift > -1e-3) ? 0 : 1}' \
  || fail "opening the loop moved nref by more than 1 mV, so M1's and M2's slopes are not at the operating point"

# BANKS
simulate bank "pref_v=$pref_v" "pcas_v=$pcas_v" "ncas_v=$ncas_v" "sink_v=$sink_v" "source_v=$source_v"
log=$work/bank.log
nbias_v=$(value nbias_v "$log")
for k in 0 1 2 3; do eval "sink$k=\$(value sink${k}_a \"\$log\")"; done
for k in 0 1; do eval "source$k=\$(value source${k}_a \"\$log\")"; done
bank_supply=$(value bank_supply_a "$log"); feed=$(value feed_a "$log")
sink_slope=$(value sink_slope_per_v "$log"); source_slope=$(value source_slope_per_v "$log")
branch=$source0
nref_slope=$(calc "$nref_g / $branch")
m2_slope=$(calc "$source_slope * $pref_per_gate")

# PTAT CORE AND TRIM
simulate ptat "nref_v=$nref_v" "pref_v=$pref_v" "ncas_v=$ncas_v" "source_v=$source_v" "code=$code"
log=$work/ptat.log
pptat_v=$(value pptat_v "$log"); pcas_t_v=$(value pcas_t_v "$log")
ptat=$(value ptat_a "$log"); ptat_supply=$(value ptat_supply_a "$log")
ptat_slope=$(value ptat_slope_per_v "$log")
input_tau=$(value input_tau_s "$log")
transfer=""
for side in up down; do
  for millivolts in 5 10 20 40 60; do
    transfer="$transfer.I_OTA_$(echo $side | tr a-z A-Z)_$millivolts($(value ota_${side}_${millivolts}_a "$log")), "
  done
done
comp_r=$(value comp_r_ohm "$log")
xa_v=$(value xa_v "$log"); cap_xa=$(value cap_xa "$log")
mirror_slope=$(calc "$(value mirror_g_s "$log") / (0.5 * $branch)")
awk -v shift="$(value open_shift "$log")" 'BEGIN {exit (shift < 1e-3 && shift > -1e-3) ? 0 : 1}' \
  || fail "opening the PTAT loop moved iptat by more than 0.1 %, so its slopes are not at the operating point"
unit=$(calc "$ptat / ($trim_base + $code)")

# WAKE HOLD
simulate hold "nref_v=$nref_v" "pref_v=$pref_v" "ncas_v=$ncas_v" "source_v=$source_v" "code=$code" "ptat_a=$ptat"
log=$work/hold.log
hold_ratio=$(value hold_ratio "$log"); replica_tau=$(value replica_tau_s "$log"); buffer_g=$(value buffer_g_s "$log")
buffer_up=$(value buffer_up_a "$log"); buffer_down=$(value buffer_down_a "$log")

# LINE CAPACITANCES
simulate lines "nref_v=$nref_v" "pref_v=$pref_v" "ncas_v=$ncas_v" "pcas_v=$pcas_v" "nbias_v=$nbias_v" \
  "pptat_v=$pptat_v" "pcas_t_v=$pcas_t_v" "sink_v=$sink_v" "source_v=$source_v" "code=$code" "comp_r=$comp_r"
log=$work/lines.log
for line in nref pref ncas pcas nbias pptat comp; do
  for percent in 0 50 75 90 100 120; do eval "cap_${line}_$percent=\$(value cap_${line}_$percent \"\$log\")"; done
done
line_caps() {
  local line=$1 name=$2
  for percent in 0 50 75 90 100 120; do eval "printf '.C_%s_%s(%s), ' $name $percent \$cap_${line}_$percent"; done
}

# START-UP
# The parked lines first, then the start-up cell alone at the parked level.
simulate park "sink_v=$sink_v" "source_v=$source_v" "code=$code"
log=$work/park.log
s_park=$(value s_park_v "$log"); nref_park=$(value nref_park_v "$log"); ncas_park=$(value ncas_park_v "$log")
simulate startup "pref_v=$pref_v" "pcas_v=$pcas_v" "pcas_t_v=$pcas_t_v" "s_park_v=$s_park" "nref_park_v=$nref_park"
log=$work/startup.log
stack=$(value stack_a "$log"); cap_start=$(value cap_start "$log"); fill_current=$(value fill_current_a "$log")
kick_pref=$(value kick_park_a "$log"); kick_low=$(value kick_low_a "$log"); kick_low_v=$(value kick_low_v "$log") kick_pcas=$(value kick_pcas_a "$log")
follow=$(value follow_a "$log"); follow_park=$(value follow_park_a "$log")
m2_park=$(calc "$(value pref_pull_a "$work/park.log") - $kick_pref")
awk -v m2="$m2_park" 'BEGIN {exit (m2 > 0) ? 0 : 1}' || fail "M2 draws no current with nref parked"
simulate fill "pref_v=$pref_v" "pcas_v=$pcas_v" "pcas_t_v=$pcas_t_v" "s_park_v=$s_park"
stack_charge=$(calc "$(value fill_charge_c "$work/fill.log") - $cap_start * $s_park / 2")

# LOOP AND WAKE HOLD
simulate loop "branch_a=$branch" "sink_v=$sink_v" "source_v=$source_v" "code=$code"
tau_loop=$(value loop_tau_s "$work/loop.log")
simulate hold_time "nref_v=$nref_v" "pref_v=$pref_v" "ncas_v=$ncas_v" "source_v=$source_v" "code=$code" \
  "nref_park_v=$nref_park"
hold_time=$(value hold_time_s "$work/hold_time.log")

# POWER-DOWN
simulate powerdown "code=$code"
powerdown=$(value powerdown_supply_a "$work/powerdown.log")
clamped=$(value clamped_sink_a "$work/powerdown.log")
clamped_ptat=$(value clamped_ptat_a "$work/powerdown.log")

# MODEL PARAMETERS
active=$(calc "$core_supply + $bank_supply + $source0 + $source1")
cat > "$work/model_params.svh" <<EOF
// Parameters of housekeeping_bias_model at $corner, written by benches/model.sh from block simulations.
\`define MODEL_PARAMETERS \\
  .AVDD($vdd), \\
  .I_BRANCH($branch), .I_FEED($feed), \\
  .I_SINK0($sink0), .I_SINK1($sink1), .I_SINK2($sink2), .I_SINK3($sink3), \\
  .I_SOURCE0($source0), .I_SOURCE1($source1), \\
  .V_NREF($nref_v), .V_PREF($pref_v), .V_NCAS($ncas_v), .V_PCAS($pcas_v), .V_NBIAS($nbias_v), \\
  $(line_caps nref NREF) \\
  $(line_caps pref PREF) \\
  $(line_caps nbias NBIAS) \\
  .C_NCAS($cap_ncas_100), .C_PCAS($cap_pcas_100), \\
  .SLOPE_NREF($nref_slope), .SLOPE_M2($m2_slope), .I_M2_PARK($m2_park), .SLOPE_NBIAS($sink_slope), .SLOPE_PREF($source_slope), \\
  .TAU_LOOP($tau_loop), \\
  .C_START($cap_start), .Q_STACK($stack_charge), .I_FILL($fill_current), \\
  .V_PARK($s_park), .I_STACK($stack), .V_NREF_PARK($nref_park), .V_NCAS_PARK($ncas_park), \\
  .I_FOLLOW($follow), .I_FOLLOW_PARK($follow_park), \\
  .I_KICK_PREF($kick_pref), .V_KICK_LOW($kick_low_v), .I_KICK_LOW($kick_low), .I_KICK_PCAS($kick_pcas), \\
  .I_UNIT($unit), .V_PPTAT($pptat_v), .SLOPE_PTAT($ptat_slope), \\
  $(line_caps pptat PPTAT) \\
  .R_COMP($comp_r), $(line_caps comp COMP) .TAU_INPUT($input_tau), \\
  $transfer\\
  .V_XA($xa_v), .C_XA($cap_xa), .SLOPE_MIRROR($mirror_slope), \\
  .HOLD_RATIO($hold_ratio), .TAU_REPLICA($replica_tau), .G_BUFFER($buffer_g), .I_BUFFER_UP($buffer_up), .I_BUFFER_DOWN($buffer_down), \\
  .T_HOLD($hold_time), \\
  .I_ACTIVE($active), .I_PTAT_SUPPLY($(calc "$ptat_supply - $ptat")), .I_POWERDOWN($powerdown), \\
  .I_CLAMPED($clamped), .I_PTAT_CLAMPED($clamped_ptat)
EOF

# MODEL WAKE-UP
(cd "$work" && iverilog -g2012 -Wall -I. -o model_wake.vvp \
  "$root/model/housekeeping_bias_model.sv" "$root/benches/model/tb_wake.sv" > iverilog.log 2>&1) \
  || { cat "$work/iverilog.log"; fail "the model does not compile"; }
(cd "$work" && vvp -n model_wake.vvp +wave +asleep_us=$down_us > model_wake.log 2>&1) || { tail -n 5 "$work/model_wake.log"; fail "the model run failed"; }
grep -q '^Error' "$work/model_wake.log" && { grep '^Error' "$work/model_wake.log"; fail "the model run reports an error"; }
model_wake=$(value model_wake_us "$work/model_wake.log")

# TRANSISTOR WAKE-UP
# The wake bench itself; its own supply parameters give way to the corner's,
# and its power-down to the argument's.
grep -q "^\.param vdd=1.8 dvdd=1.8 code=$code\$" "$root/benches/wake.sp" \
  || fail "benches/wake.sp no longer sets its supplies and code as expected"
grep -q '^\.param down=20u$' "$root/benches/wake.sp" \
  || fail "benches/wake.sp no longer sets its power-down as expected"
{
  echo "* transistor wake-up at $corner after ${down_us} us of power-down"
  cat "$header"
  cat "$netlist"
  sed "1d; s/^\.param vdd=1.8 dvdd=1.8 code=$code\$/.param code=$code/; s/^\.param down=20u\$/.param down=${down_us}u/; s#\$ROOT#$root#g" \
    "$root/benches/wake.sp"
} > "$work/wake.sp"
(cd "$work" && ngspice -b wake.sp > wake.log 2> wake.err) \
  || { tail -n 5 "$work/wake.log" "$work/wake.err"; fail "ngspice failed on wake.sp"; }
grep -Eqi '^(error|fatal)|simulation\(s\) aborted|Timestep too small' "$work/wake.log" "$work/wake.err" \
  && fail "errors in wake.log"
count=$(grep -c '^t_wake_us = ' "$work/wake.log" || true)
test "$count" -eq 7 || fail "wake.log has $count wake-up times, not 7"
transistor_wake=$(awk '$1 == "t_wake_us" && $2 == "=" {if ($3 > w) w = $3} END {print w}' "$work/wake.log")

# Each output's peak after the wake over its current before power-down, the worst of the seven
count=$(grep -c '^before  *= ' "$work/wake.log" || true)
test "$count" -eq 7 || fail "wake.log has $count currents before power-down, not 7"
transistor_peak=$(awk '$1 == "before" && $2 == "=" {before = $3}
  $1 == "peak" && $2 == "=" {if (before <= 0) exit 1; ratio = $3 / before; if (ratio > worst) worst = ratio}
  END {printf "%.4f", worst}' "$work/wake.log") || fail "an output of wake.log carries no current before power-down"

# FIGURES
cat "$work/model_wake.log" | grep -E '^[a-z_0-9]+ = '
echo "power_down_us = $down_us"
echo "transistor_wake_us = $transistor_wake"
echo "transistor_peak_ratio = $transistor_peak"
echo "loop_tau_us = $(calc "$tau_loop * 1e6")"
echo "nbias_tau_us = $(calc "$cap_nbias_100 / ($sink_slope * $sink0) * 1e6")"
awk -v m="$model_wake" -v t="$transistor_wake" 'BEGIN {
  if (t <= 0 || t >= 1000) { print "model: the transistors did not wake"; exit 1 }
  d = (m - t) / t * 100; if (d < 0) d = -d
  printf "wake_err_pct = %.4g\n", d
}'
