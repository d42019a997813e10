# SELF-CHECK BENCH
# The model runs at its own typical parameters from a scratch model folder,
# so these tests do not wait for make model.
set model [scratch model]
file mkdir [file join $model tt]
set channel [open [file join $model tt model_params.svh] w]
puts $channel "// Written by tests/testmode/run.tcl: the model's own typical parameters"
puts $channel "`define MODEL_PARAMETERS .AVDD(1.8)"
close $channel

proc play {name procedure args} {
    return [run bash $::checker $procedure [scratch bench_$name] $::model {*}$args]
}

lassign [play known [case testmode_known_procedure.csv] tt] code output
check "known procedure passes the model" {$code == 0} $output
contains "known procedure prints its summary" $output "testmode tt: 10 steps, 9 reads, 0 misses"

foreach {name file summary miss} {
    narrow testmode_narrow_procedure.csv "10 steps, 9 reads, 1 misses" "tt step 3 isnk2"
    narrow_ptat testmode_narrow_ptat_procedure.csv "10 steps, 9 reads, 1 misses" "tt step 7 iptat"
    swapped testmode_swapped_procedure.csv "10 steps, 9 reads, 2 misses" "tt step 2 isnk2: tsel 0000010"
    swapped_powerdown testmode_swapped_powerdown_procedure.csv "10 steps, 9 reads, 2 misses"
        "tt step 8 iptat: tsel 0000001 tpd 1"
    short_wait testmode_short_wait_procedure.csv "10 steps, 9 reads, 1 misses" "tt step 1 isnk0"
} {
    lassign [play $name [case $file] tt] code output
    check "$name procedure fails" {$code != 0}
    contains "$name procedure counts its misses" $output "testmode tt: $summary"
    contains "$name procedure names the step" $output $miss
}

lassign [play garbled [case testmode_garbled_procedure.csv] tt] code output
check "garbled procedure fails" {$code != 0}
contains "garbled procedure has no closing line" $output "testmode tt: no closing line"
contains "garbled procedure names the line" $output "testmode_garbled_procedure.csv:6: tsel '001000' is not seven bits"

lassign [play missing [case testmode_missing_procedure.csv] tt] code output
check "missing procedure fails" {$code != 0}
contains "missing procedure is named" $output "testmode_missing_procedure.csv is missing"

lassign [play no_params [case testmode_known_procedure.csv] tt slow] code output
check "corner without parameters fails" {$code != 0}
contains "corner without parameters asks for make model" $output \
    "testmode slow: [file join $model slow model_params.svh] is missing, run make model first"

# MAKE TARGETS
set make_build [scratch make_build]
lassign [run make --no-print-directory -f testmode/testmode.mk testmode BUILD=$make_build] code output
check "make testmode without the model fails" {$code != 0}
contains "make testmode without the model asks for make model" $output "run make model first"

lassign [run make --no-print-directory -f testmode/testmode.mk testmode-table] code output
check "make testmode-table without RUN fails" {$code != 0}
contains "make testmode-table without RUN says so" $output "name the sign-off run"
