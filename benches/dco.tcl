source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib dco_measure.tcl]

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
set points {}
for {set band 0} {$band < 32} {incr band} {
    lappend points [list $band 0] [list $band 255]
}
foreach point $points result [dco::measure $points -name dco_bands] {
    dict set periods $point [lindex $result 0]
    dict set currents $point [lindex $result 1]
}
write_table $csv $periods

# FINE CURVE NEAR 1.0 GHZ
# every thermometer step, and single steps across the FB wraps and at both ends
set band [spice::value [python nearest $csv] band]
set points {}
foreach code {1 2 15 16 17 32 48 64 80 96 112 127 128 129 144 160 176 192 208 224 240 254} {
    lappend points [list $band $code]
}
foreach point $points result [dco::measure $points -name dco_fine] {
    dict set periods $point [lindex $result 0]
    dict set currents $point [lindex $result 1]
}
write_table $csv $periods

# FIGURES
set text [python figures $csv]
foreach name {f_min_ghz f_max_ghz overlap_min_pct fine_lsb_mhz fine_min_step_mhz band_step_ps
              fine_range_ps kdco_ps_per_lsb band_1ghz} {
    spice::figure $name [spice::value $text $name]
}

# supply current at the fine point nearest 1.0 GHz
set nearest ""
dict for {point period} $periods {
    if {[lindex $point 0] != $band} { continue }
    set distance [expr {abs(1.0 / $period - 1e9)}]
    if {$nearest eq "" || $distance < $best} {
        set nearest $point
        set best $distance
    }
}
spice::figure idd_ma [expr {1e3 * [dict get $currents $nearest]}]
spice::figure idd_f_ghz [expr {1e-9 / [dict get $periods $nearest]}]
