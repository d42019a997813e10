# BROKEN TABLES
# Each must stop the writer with a non-zero exit and a message that names
# the file, and the line where there is one, and must leave no procedure.
set zero_bytes [file join $testing::scratch testmode_zero_bytes.csv]
close [open $zero_bytes w]

set cases [list \
    [case testmode_missing.csv] "no such table" \
    $zero_bytes "empty table" \
    [case testmode_bad_number.csv]:11 "output_current_corners value '1.2x' is not a finite number" \
    [case testmode_missing_row.csv] "no test_pin_match row" \
    [case testmode_missing_corner.csv] "no output_current_corners row at fast" \
    [case testmode_bad_columns.csv]:14 "4 fields, expected 5" \
    [case testmode_bad_header.csv]:4 "column line is 'row,where,value,unit'" \
    [case testmode_bad_quote.csv]:18 "unbalanced quote" \
    [case testmode_bad_unit.csv]:14 "wake_time in 'ns', expected 'us'" \
    [case testmode_no_commit.csv] "no '# commit:' line naming the run" \
    [case testmode_powerdown_over.csv]:28 "outside its own window of +/- 4 nA" \
    [case testmode_missing_ptat_row.csv] "no operating.i_ptat_ua row" \
    [case testmode_missing_ptat_corner.csv] "no testpin.atest_pd_ptat_na row at slow" \
    [case testmode_bad_ptat_number.csv]:31 "operating.i_ptat_ua value '0.85.1' is not a finite number" \
    [case testmode_bad_ptat_unit.csv]:32 "operating.i_ptat_ua in 'nA', expected 'uA'" \
    [case testmode_ptat_negative.csv]:31 "operating.i_ptat_ua -0.85 uA is not positive" \
    [case testmode_ptat_powerdown_over.csv]:35 \
        "testpin.atest_pd_ptat_na reads -4.2 nA, outside its own window of +/- 4 nA"]

foreach {where message} $cases {
    set path [lindex [split $where :] 0]
    set name [file tail $path]
    set out [scratch [file rootname $name]]
    lassign [write $path $out] code output
    check "$name exits non-zero" {$code != 0}
    contains "$name names $where" $output "$where: "
    contains "$name says '$message'" $output $message
    check "$name writes no procedure" {![file exists [file join $out procedure.csv]]}
}

# BROKEN CONFIGURATIONS
set out [scratch no_config]
lassign [write [case testmode_known.csv] $out -config [case testmode_missing.toml]] code output
check "missing configuration exits non-zero" {$code != 0}
contains "missing configuration is named" $output "[case testmode_missing.toml]: no such configuration"

set out [scratch no_limit]
lassign [write [case testmode_known.csv] $out -config [case testmode_config_no_row.toml]] code output
check "configuration without the row exits non-zero" {$code != 0}
contains "configuration without the row says so" $output "no \[\[spec\]\] named test_powerdown_step"

lassign [run [info nameofexecutable] $writer -table [case testmode_known.csv]] code output
check "writer without -out exits non-zero" {$code != 0}
contains "writer without -out prints its usage" $output "usage: write_procedure.tcl"
