#!/usr/bin/env bash
# Plays the written test procedure on the RTL sequencer and the model at each corner.
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
cd "$root"

if (( $# < 4 )); then
  echo "usage: check_model.sh PROCEDURE_CSV WORK_DIR MODEL_DIR CORNER ..."
  exit 1
fi
procedure=$1
work=$2
model=$3
shift 3

[[ -f $procedure ]] || { echo "check_model: $procedure is missing"; exit 1; }
sources=(rtl/test_sequencer.sv model/housekeeping_bias_model.sv tests/testmode/tb_procedure.sv)

failed=0
for corner in "$@"; do
  params=$model/$corner/model_params.svh
  if [[ ! -f $params ]]; then
    echo "testmode $corner: $params is missing, run make model first"
    failed=1
    continue
  fi
  dir=$work/$corner
  rm -rf "$dir"
  mkdir -p "$dir"

  # COMPILE
  if ! iverilog -g2012 -Wall -I "$model/$corner" -s tb_procedure -o "$dir/tb_procedure.vvp" \
       "${sources[@]}" > "$dir/compile.log" 2>&1; then
    echo "testmode $corner: the bench does not compile, see $dir/compile.log"
    tail -n 5 "$dir/compile.log"
    failed=1
    continue
  fi
  [[ -s $dir/compile.log ]] && cat "$dir/compile.log"

  # RUN
  # Only a clean exit with its closing line counts, so a bench that stops
  # early is a failure however many steps passed before.
  log=$dir/tb_procedure.log
  vvp -n "$dir/tb_procedure.vvp" +procedure="$procedure" +corner="$corner" > "$log" 2>&1
  status=$?
  summary=$(grep -E "^testmode $corner: [0-9]+ steps, [0-9]+ reads, [0-9]+ misses$" "$log" | tail -n 1)
  if [[ $status -ne 0 || -z $summary ]]; then
    echo "testmode $corner: no closing line (exit $status), see $log"
    tail -n 5 "$log"
    failed=1
    continue
  fi
  echo "$summary"
  misses=$(awk '{print $(NF - 1)}' <<< "$summary")
  if [[ $misses -ne 0 ]]; then
    grep -F MISS "$log"
    failed=1
  fi
done

exit $failed
