source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib coarse_measure.tcl]

# ngspice places (places.tcl): every deck here is the coarse line, with the selector
places::bench line

set seed ""
if {[info exists ::env(SIGNOFF_SEED)]} { set seed $::env(SIGNOFF_SEED) }
if {$seed eq ""} {
    puts "note: nominal run, no mismatch"
} else {
    puts "note: the kit's mismatch on, seed $seed"
}

# STAGE DELAYS AT THREE TRIM WORDS AND SAMPLED CODES, ONE DECK
# DIV mid-bin in bins 1, 5 and 8 must give codes 1, 5 and 8; a falling DIV mid-bin 3 gives
# the falling word, which the logic reads as saturated.
set result [coarse::sample $seed]
set codes {0 8 15}
set rows [dict get $result rows]
set table "trim,[join [lmap i {1 2 3 4 5 6 7 8} {string cat stage $i}] ,]\n"
foreach code $codes row $rows {
    append table "$code,[join [lmap delay [coarse::delays $row] {format %.3f $delay}] ,]\n"
}
set path [file join [spice::dir] coarse_delays.csv]
spice::spit $path $table
foreach word [dict get $result words] want $coarse::expected case $coarse::cases {
    if {$word ne $want} { error "wrong coarse code: DIV [lindex $case 0] mid-bin [lindex $case 1] gave TC0..8 = $word, expected $want" }
}
puts "note: DIV crossed at [join [lmap off [dict get $result landed] {format %+.2f $off}] { }] bins from mid-bin (cases: rise 1, rise 5, rise 8, fall 3)"
puts "note: DIVP and DIVN crossed [join [lmap split [dict get $result split] {format %.1f $split}] { }] ps after DIV, same cases"
puts "note: trim-8 taps spread by up to [format %.2f [dict get $result spread]] ps over the four cycles; their mean is used"

# CALIBRATION MODEL
set output [exec python3 -m adpll.coarse $path --tc-nominal 80 --hits 400 --duty 0.5]
set found [spice::values $output]
if {![regexp -line {^trims: ((?:\d+ ){7}\d+)$} $output -> trims]} { error "the calibration gave no trim word" }

# FIGURES
puts "note: calibrated trims $trims (stage 1 first)"
foreach name {dnl_cal_lsb dnl_raw_lsb tc_ps trim_range_pct tc_hits_ps cal_passes} {
    if {![dict exists $found $name] || [llength [dict get $found $name]] != 1} {
        error "the calibration model gave no single $name"
    }
    spice::figure $name [lindex [dict get $found $name] 0]
}
set low [lindex $rows 0]
set taps [lindex $rows 1]
set high [lindex $rows 2]
spice::figure trim_gain_ps [expr {(([lindex $high 8] - [lindex $high 0]) - ([lindex $low 8] - [lindex $low 0])) * 1e12 / (8 * 15)}]
spice::figure latency_ps [expr {[lindex $taps 0] * 1e12}]
