# BROKEN TABLES
# Each must stop the script with a non-zero exit and a message that names
# the file, and the line where there is one.
set script [file join $testing::root sizing size.tcl]
set zero_bytes [file join $testing::scratch ekv_zero_bytes.tsv]
close [open $zero_bytes w]

set cases [list \
    [file join $testing::cases ekv_missing.tsv] "no such table" \
    $zero_bytes "empty table" \
    [file join $testing::cases ekv_empty.tsv] "0 data rows" \
    [file join $testing::cases ekv_bad_text.tsv]:4 "gm_S 'abc' is not a finite number" \
    [file join $testing::cases ekv_bad_columns.tsv]:4 "9 fields, expected 10" \
    [file join $testing::cases ekv_bad_header.tsv]:2 "header is" \
    [file join $testing::cases ekv_short.tsv] "has 10 points, at least 40 needed" \
    [file join $testing::cases ekv_bad_type.tsv]:3 "type 'nfet_01v8_lvt' is not one of nfet, nfet_lvt, pfet"]

foreach {where message} $cases {
    set path [lindex [split $where :] 0]
    lassign [run_script $script -fit $path] code output
    set name [file tail $path]
    check "$name exits non-zero" {$code != 0}
    check "$name names [file tail $where]" {[string first $where $output] >= 0}
    check "$name says '$message'" {[string first $message $output] >= 0}
}

# A folder without sweep tables
set bare [file join $testing::scratch bare]
file delete -force $bare
file mkdir $bare
lassign [run_script $script -tables $bare -out $bare] code output
check "missing sweep tables exit non-zero" {$code != 0}
check "missing sweep tables name the folder" {[string first "$bare: no mos_*.tsv" $output] >= 0}

# The known curves pass the same reader
lassign [run_script $script -fit [file join $testing::cases ekv_known_mos.tsv]] code output
equal "known table fits" $code 0
