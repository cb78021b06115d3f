source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib dco_measure.tcl]

# ngspice places (places.tcl): one DCO a deck
places::bench small

# The tuning table: band word (32 SPEED + BAND), fine code and frequency.
proc write_table {path table} {
    set lines [list band,code,frequency_ghz]
    foreach key [lsort -dictionary [dict keys $table]] {
        lassign $key band code
        lappend lines [format "%d,%d,%.9g" $band $code [expr {1e-9 / [dict get $table $key]}]]
    }
    spice::spit $path [join $lines \n]\n
}

proc python {args} {
    return [exec python3 -m adpll.tuning {*}$args 2>@1]
}

set csv [file join [spice::dir] tuning.csv]
set periods [dict create]
set currents [dict create]

# BAND ENDS
# every band word, SPEED (its top bit) low and high, at both ends of the fine code: code 0 of
# each word in order and then code 255, so that each run's period sizes the next one's steps.
# Range and overlap take 3 periods after one skipped edge, which agree with 8 after two
# within 7e-4 of a period.
set points {}
foreach code {0 255} {
    for {set word 0} {$word < 64} {incr word} { lappend points [list $word $code] }
}
foreach point $points result [dco::measure $points -name dco_bands -edges {1 3}] {
    dict set periods $point [lindex $result 0]
    dict set currents $point [lindex $result 1]
}
write_table $csv $periods

# FINE CURVE NEAR 1.0 GHZ
# in the band nearest 1.0 GHz with SPEED high (lightly starved) where that range reaches it,
# else with SPEED low: every thermometer step, and single steps across the FB wraps and at both
# ends. The ends are measured again here, so that every code of the curve has the same steps.
set words [dict get [spice::values [python nearest $csv]] word]
set points {}
foreach word $words {
    foreach code {0 1 2 15 16 17 32 48 64 80 96 112 127 128 129 144 160 176 192 208 224 240 254 255} {
        lappend points [list $word $code]
    }
}
# each code's time step from its period interpolated between the band's ends
set estimates [dict create]
foreach point $points {
    lassign $point word code
    set low [dict get $periods [list $word 0]]
    set high [dict get $periods [list $word 255]]
    dict set estimates $point [expr {$low + ($high - $low) * $code / 255.0}]
}
foreach point $points result [dco::measure $points -name dco_fine -estimates $estimates] {
    dict set periods $point [lindex $result 0]
    dict set currents $point [lindex $result 1]
}
write_table $csv $periods

# FIGURES
# range and overlap over both SPEED ranges, and sN_ figures for SPEED N
set text [python figures $csv]
dict for {name values} [spice::values $text] {
    spice::figure $name [spice::value $text $name]
}

# supply current at the fine point nearest 1.0 GHz
foreach word $words {
    set speed [expr {$word / 32}]
    set nearest ""
    dict for {point period} $periods {
        if {[lindex $point 0] != $word} { continue }
        set distance [expr {abs(1.0 / $period - 1e9)}]
        if {$nearest eq "" || $distance < $best} {
            set nearest $point
            set best $distance
        }
    }
    spice::figure s${speed}_idd_ma [expr {1e3 * [dict get $currents $nearest]}]
    spice::figure s${speed}_idd_f_ghz [expr {1e-9 / [dict get $periods $nearest]}]
}

# EN STOPS THE RING WITH SPEED HIGH
# at the fastest point, SPEED high, BAND 0 and fine code 0: OUT must cross VDD/2 while EN is
# high and never from 3 periods after EN falls
set period [dict get $periods {32 0}]
lassign [dco::standby {32 0} $period] crossings_on crossings_off idd_off
if {$crossings_on < 10} { error "with EN high and SPEED high OUT crossed VDD/2 only $crossings_on times in 10 periods" }
spice::figure standby_crossings_on $crossings_on
spice::figure standby_crossings $crossings_off
spice::figure standby_idd_ua [expr {1e6 * $idd_off}]

# CPU time of the bench's ngspice and Python runs (clock ticks of exited children, /proc)
set stat [split [string range [spice::slurp /proc/self/stat] [expr {[string last ")" [spice::slurp /proc/self/stat]] + 2}] end]]
set ticks [expr {[lindex $stat 13] + [lindex $stat 14]}]
spice::figure cpu_min [expr {$ticks / double([exec getconf CLK_TCK]) / 60.0}]
