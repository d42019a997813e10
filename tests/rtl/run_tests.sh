#!/usr/bin/env bash
# Runs each compiled bench given as NAME=VVP and prints the closing count.
set -u

# With --figure the exit status says only whether every bench ran and printed
# its count, so that failures reach sign-off as a figure rather than a crash.
figure=0
if [[ ${1:-} == --figure ]]; then
  figure=1
  shift
fi

log_dir=$1
shift

passed=0
failed=0
unrun=0
total_failures=0

for test in "$@"; do
  name=${test%%=*}
  image=${test#*=}
  log=$log_dir/$name.log

  vvp -n "$image" > "$log" 2>&1
  status=$?

  # A bench counts as passed only when it exited cleanly and its last
  # figure line reads zero. A missing line is a failure.
  count=$(grep -E '^failures = [0-9]+$' "$log" | tail -n 1 | awk '{print $3}')
  if [[ -z $count ]]; then
    echo "$name: no failures line (exit $status), see $log"
    failed=$((failed + 1))
    unrun=$((unrun + 1))
    total_failures=$((total_failures + 1))
  elif [[ $status -ne 0 || $count -ne 0 ]]; then
    echo "$name: failures = $count (exit $status), see $log"
    failed=$((failed + 1))
    total_failures=$((total_failures + (count > 0 ? count : 1)))
  else
    echo "$name: failures = 0"
    passed=$((passed + 1))
  fi
done

echo "failures = $total_failures"
echo "$passed passed, $failed failed"
if [[ $figure -eq 1 ]]; then
  [[ $unrun -eq 0 && $(( passed + failed )) -gt 0 ]]
else
  [[ $failed -eq 0 && $passed -gt 0 ]]
fi
