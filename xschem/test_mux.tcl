#!/usr/bin/env tclsh
source [file join [file dirname [info script]] lib sheet.tcl]

set channels {snk0 snk1 snk2 snk3 src0 src1 ptat}

# HEADER
text -580 -800 0.3 [header [info script]]

# PORTS
text -580 -640 0.4 PORTS
set y -560
set ports {iopin avdd iopin avss}
for {set i 0} {$i < [llength $channels]} {incr i} {
    lappend ports ipin tsel$i
}
foreach channel $channels {
    lappend ports iopin $channel
}
foreach channel $channels {
    lappend ports iopin i$channel
}
lappend ports iopin atest
foreach {type net} $ports {
    pin $type -520 $y $net
    incr y 40
}

# GROUP NOTES
text 40 -720 0.4 "LOCAL INVERTERS ON AVDD"
text 1380 -720 0.4 "GATES TO OUTPUT PINS"
text 2080 -720 0.4 "GATES TO ATEST"
text 40 -680 0.25 "tsel arrives at dvdd levels and drives only the first inverter, whose long pull-up stays off
with its gate up to 0.36 V below avdd. The second inverter restores tsel to avdd levels
(tsela), because a low-threshold pfet gate left at dvdd would leak nA from the pin."
text 1380 -680 0.25 "On while tsel is low. Low-threshold devices keep the drop
at 1 uA to a few mV over the whole compliance range."
text 2080 -680 0.25 "On while tsel is high. The five off gates leak
well under 1 nA into atest at ff, 85 C."

# ONE ROW PER CHANNEL
set i 0
foreach channel $channels {
    set y [expr {-520 + 300 * $i}]
    set tsel tsel$i
    set tselb tselb$i
    set tsela tsela$i
    text -220 [expr {$y - 20}] 0.4 [string toupper $channel]

    mos 100 $y Minv_up$i pfet_01v8 0.42 1 "gate at dvdd high while selected" avdd $tsel avdd $tselb
    mos 420 $y Minv_down$i nfet_01v8 0.42 1 "holds avdd while idle" $tselb $tsel avss avss
    mos 740 $y Mbuf_up$i pfet_01v8 0.42 1 "holds avdd while idle" avdd $tselb avdd $tsela
    mos 1060 $y Mbuf_down$i nfet_01v8 0.42 1 "holds avdd while selected" $tsela $tselb avss avss

    mos 1440 $y Mpin_n$i nfet_01v8_lvt 4 0.5 "pin gate, n side, low threshold" $channel $tselb avss i$channel
    mos 1760 $y Mpin_p$i pfet_01v8_lvt 8 0.5 "pin gate, p side, low threshold" i$channel $tsela avdd $channel

    mos 2140 $y Mtest_n$i nfet_01v8_lvt 4 0.5 "test gate, n side, low threshold" $channel $tsela avss atest
    mos 2460 $y Mtest_p$i pfet_01v8_lvt 8 0.5 "test gate, p side, low threshold" atest $tselb avdd $channel
    incr i
}

finish
