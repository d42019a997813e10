#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"
work=$root/build/bench-test
cases=$root/tests/cases
jobs=${BENCH_TEST_JOBS:-$(nproc)}

: "${PDK_ROOT:?PDK_ROOT is not set}"
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
for file in "$models" "$cells" build/rtl/test_sequencer_cosim.vvp; do
  [[ -f $file ]] || { echo "bench-test: missing $file"; exit 1; }
done

# KNOWN MISSES
# A case listed here is run and reported, but its failure does not fail the suite.
declare -A known_misses=(
)

# An ngspice run is void when its log holds any of these.
error_pattern='^(error|fatal)|error:|failed!|no such vector|simulation\(s\) aborted|timestep too small'
number_pattern='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'

rm -rf "$work"
mkdir -p "$work"
names=()

# CASE SETUP
new_case() {
  local name=$1 kind=$2
  if [[ -e $work/$name ]]; then
    echo "bench-test: case $name is defined twice"
    exit 1
  fi
  mkdir -p "$work/$name"
  echo "$kind" > "$work/$name/kind"
  : > "$work/$name/expect"
  printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$work/$name/.spiceinit"
  names+=("$name")
}

header() {
  printf '.lib %s tt\n.include %s\n.temp %s\n' "$models" "$cells" "${1:-27}"
}

# deck NAME BENCH [--standin FILE] [--include FILE] [--param "NAME=VALUE ..."] [--edit SED]
# The bench's top level and routed sequencer are replaced by stand-ins from
# tests/cases, and every --param line is appended, so it wins over the
# stand-in's own value.
deck() {
  local name=$1 bench=$2
  shift 2
  local standin=bench_bias.spice sequencer=bench_sequencer.spice
  local includes=() params=() edits=()
  while (( $# )); do
    case $1 in
      --standin) standin=$2 ;;
      --include) includes+=("$2") ;;
      --param) params+=($2) ;;
      --edit) edits+=(-e "$2") ;;
      *) echo "bench-test: $name: unknown option $1"; exit 1 ;;
    esac
    shift 2
  done

  new_case "$name" deck
  local dir=$work/$name
  sed "s#\$ROOT#$root#g" benches/include/sequencer.spice > "$dir/sequencer.spice"
  {
    head -n 1 "benches/$bench.sp"
    header
    for file in "${includes[@]}"; do
      echo ".include $cases/$file"
    done
    sed "${edits[@]}" \
      -e '1d' \
      -e '/^\.end$/d' \
      -e "s#^\.include \$ROOT/spice/housekeeping_bias\.spice\$#.include $cases/$standin#" \
      -e "s#^\.include \$ROOT/build/rtl/test_sequencer_routed\.spice\$#.include $cases/$sequencer#" \
      -e "s#^\.include \$ROOT/benches/include/sequencer\.spice\$#.include $dir/sequencer.spice#" \
      -e "s#\$ROOT#$root#g" \
      "benches/$bench.sp"
    for param in "${params[@]}"; do
      echo ".param $param"
    done
    echo ".end"
  } > "$dir/deck.sp"

  # A missed include pattern would run the real design, so stop here.
  if grep -Eq "$root/(spice/housekeeping_bias|build/rtl/test_sequencer_routed)\.spice" "$dir/deck.sp"; then
    echo "bench-test: $name: benches/$bench.sp still includes the real design"
    exit 1
  fi
  echo "cd '$dir' && timeout 600 ngspice -b deck.sp > log 2>&1; echo \$? > status" > "$dir/run"
}

# script NAME COMMAND: runs COMMAND in the case folder, judged by its exit status
script() {
  local name=$1 command=$2
  new_case "$name" script
  local dir=$work/$name
  echo "cd '$dir' && ( $command ) > log 2>&1; echo \$? > status" > "$dir/run"
}

# expect NAME FIGURE TOLERANCE "VALUE ...": every value printed under FIGURE, in order
expect() {
  echo "$2 $3 $4" >> "$work/$1/expect"
}

# fails NAME: the run must end in an error, never in a plausible number
fails() {
  echo "fail" >> "$work/$1/expect"
}

source tests/benches/cases.sh

# Names on the command line pick cases, for reruns by hand.
if (( $# )); then
  for name in "$@"; do
    [[ -d $work/$name ]] || { echo "bench-test: no case $name"; exit 1; }
  done
  names=("$@")
fi

# RUN
start=$(date +%s)
printf '%s\n' "${names[@]}" | xargs -P "$jobs" -I {} bash "$work/{}/run"
elapsed=$(( $(date +%s) - start ))

# CHECK
figures() {
  awk -v name="$1" '$1 == name && $2 == "=" {print ($3 == "" ? "(empty)" : $3)}' "$2"
}

judge() {
  local dir=$work/$1 trouble="" status
  status=$(cat "$dir/status" 2>/dev/null || echo "none")
  if [[ $status != 0 ]]; then
    trouble="exit status $status, $(grep -Eim1 "$error_pattern|fail|missing|cannot|lists|no such" "$dir/log" || grep -v '^ *$' "$dir/log" | tail -n 1)"
  elif [[ $(cat "$dir/kind") == deck ]]; then
    trouble=$(grep -Eim1 "$error_pattern" "$dir/log")
  fi

  if [[ ! -s $dir/expect ]]; then
    echo "the case expects nothing"
    return 1
  fi
  if grep -qx fail "$dir/expect"; then
    if [[ -n $trouble ]]; then
      echo "$trouble"
      return 0
    fi
    echo "ran clean: $(grep -E '^[A-Za-z0-9_]+ = ' "$dir/log" | head -n 4 | paste -sd ' ')"
    return 1
  fi
  if [[ -n $trouble ]]; then
    echo "$trouble"
    return 1
  fi

  local figure tolerance expected actual
  while read -r figure tolerance expected; do
    actual=$(figures "$figure" "$dir/log" | paste -sd ' ')
    if [[ -z $actual ]]; then
      echo "no $figure printed"
      return 1
    fi
    for value in $actual; do
      if ! [[ $value =~ $number_pattern ]]; then
        echo "$figure = $actual, not a number"
        return 1
      fi
    done
    if ! awk -v actual="$actual" -v expected="$expected" -v tolerance="$tolerance" 'BEGIN {
      count = split(actual, got, " ")
      if (count != split(expected, want, " ")) exit 1
      for (i = 1; i <= count; i++) {
        difference = got[i] - want[i]
        if (difference > tolerance || -difference > tolerance) exit 1
      }
    }'; then
      echo "$figure = $actual, expected $expected within $tolerance"
      return 1
    fi
  done < "$dir/expect"
}

passed=0
failed=0
unexpected=0
for name in "${names[@]}"; do
  if result=$(judge "$name"); then
    passed=$((passed + 1))
    if [[ -n ${known_misses[$name]:-} ]]; then
      printf '%-34s pass, but listed as a known miss\n' "$name"
    elif [[ -n $result ]]; then
      printf '%-34s pass, failed on: %s\n' "$name" "${result:0:90}"
    else
      printf '%-34s pass\n' "$name"
    fi
  else
    failed=$((failed + 1))
    if [[ -n ${known_misses[$name]:-} ]]; then
      printf '%-34s KNOWN MISS: %s\n' "$name" "$result"
    else
      unexpected=$((unexpected + 1))
      printf '%-34s FAIL: %s (see %s)\n' "$name" "$result" "build/bench-test/$name/log"
    fi
  fi
done

for name in "${!known_misses[@]}"; do
  if [[ ! -d $work/$name ]]; then
    echo "bench-test: known miss $name is not a case"
    unexpected=$((unexpected + 1))
  fi
done
listed=()
for name in "${names[@]}"; do
  [[ -n ${known_misses[$name]:-} ]] && listed+=("  $name: ${known_misses[$name]}")
done
if (( ${#listed[@]} )); then
  echo
  echo "Known misses:"
  printf '%s\n' "${listed[@]}"
fi

echo
echo "bench-test: ${#names[@]} cases in $elapsed s on $jobs jobs"
echo "$passed passed, $failed failed"
[[ $unexpected -eq 0 && $passed -gt 0 ]]
