package require csv

namespace eval results {
    variable columns {row where value unit netlist}

    # Rows that the procedure is written from, with their units
    variable needed {
        output_current_typical uA
        output_current_corners uA
        wake_time              us
        sink_mismatch          %
        sink_pair_01           %
        sink_pair_02           %
        sink_pair_03           %
        sink_pair_12           %
        sink_pair_13           %
        sink_pair_23           %
        test_pin_match         %
        test_powerdown_step    nA
    }

    # Figures that no row holds, as BENCH.NAME with their unit and a row of
    # the same bench. They are read from the logs of that row's runs, so
    # they carry its corners and its netlist.
    variable figures {
        operating.i_ptat_ua      uA output_current_corners
        testpin.atest_pd_ptat_na nA test_powerdown_step
    }
}

# Every row of a results table with its unit, figures included
proc results::units {} {
    variable needed
    variable figures
    set units $needed
    foreach {name unit row} $figures {
        dict set units $name $unit
    }
    return $units
}

proc results::fail {message} {
    throw {TESTMODE} $message
}

# Options as -key value pairs: every key must be known and given a value,
# and the required ones must be present.
proc results::options {usage arguments known required} {
    set options [dict create]
    foreach key $known {
        dict set options $key ""
    }
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key] || $value eq ""} {
            fail $usage
        }
        dict set options $key $value
    }
    foreach key $required {
        if {[dict get $options $key] eq ""} {
            fail $usage
        }
    }
    return $options
}

proc results::number {text} {
    if {![string is double -strict $text] || [catch {expr {double($text)}} value]} {
        return ""
    }
    if {$value != $value || abs($value) > 1e300} {
        return ""
    }
    return $value
}

# TABLE READER
# Reads a table in the form of signoff's spec/values.csv. Comment lines start
# with '#', and a comment of the form "# key: value" before the column line
# is kept as a header entry. Returns a dict of header and records, each
# record a dict of the five columns, line and text. Values are checked by
# results::rows, so rows that nobody reads may hold anything.
proc results::read {path} {
    variable columns
    if {![file exists $path]} {
        fail "$path: no such table"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        fail "$path: empty table"
    }

    set header [dict create]
    set records {}
    set seen_columns 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line \r]
        if {[string trim $line] eq ""} {
            continue
        }
        if {[string index $line 0] eq "#"} {
            if {!$seen_columns && [regexp {^#\s*([a-z]+):\s*(.*?)\s*$} $line -> key value]} {
                dict set header $key $value
            }
            continue
        }
        if {!$seen_columns} {
            if {$line ne [join $columns ,]} {
                fail "$path:$number: column line is '$line', expected '[join $columns ,]'"
            }
            set seen_columns 1
            continue
        }

        # csv::split accepts an open quote, so the quotes are counted first
        if {[regexp -all {"} $line] % 2} {
            fail "$path:$number: unbalanced quote"
        }
        set fields [csv::split $line]
        if {[llength $fields] != [llength $columns]} {
            fail "$path:$number: [llength $fields] fields, expected [llength $columns]"
        }
        set record [dict create line $number text $line]
        foreach key $columns field $fields {
            dict set record $key $field
        }
        lappend records $record
    }
    if {!$seen_columns} {
        fail "$path: no column line '[join $columns ,]'"
    }
    if {![llength $records]} {
        fail "$path: 0 data rows"
    }
    return [dict create header $header records $records]
}

# The records of one row, each checked for its unit and number
proc results::rows {path table row unit} {
    set found {}
    foreach record [dict get $table records] {
        if {[dict get $record row] ne $row} {
            continue
        }
        set where "$path:[dict get $record line]"
        if {[dict get $record unit] ne $unit} {
            fail "$where: $row in '[dict get $record unit]', expected '$unit'"
        }
        set value [number [dict get $record value]]
        if {$value eq ""} {
            fail "$where: $row value '[dict get $record value]' is not a finite number"
        }
        dict set record value $value
        lappend found $record
    }
    if {![llength $found]} {
        fail "$path: no $row row"
    }
    return $found
}
