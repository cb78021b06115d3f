source [file join [file dirname [info script]] lib spice.tcl]
source [file join [file dirname [info script]] lib coarse_measure.tcl]

# ngspice places (places.tcl): every deck here is the coarse line, with the selector
places::bench line

set seed ""
if {[info exists ::env(SIGNOFF_SEED)]} { set seed $::env(SIGNOFF_SEED) }
if {$seed eq ""} { puts "note: nominal run, no mismatch" } else { puts "note: the kit's mismatch on, seed $seed" }

# SKEW AT EVERY SEL
# mid trim on every stage; DIV mid-bin of the selected tap's bin
set result [coarse::selector_skew $seed [lrepeat 8 8]]
set skews [dict get $result skew]
set halves [dict get $result half]
puts "note: REFF - DIVF at SEL 0..7: [join [lmap skew $skews {format %.1f $skew}] { }] ps"

set worst 0.0
foreach skew $skews { set worst [expr {max($worst, abs($skew))}] }
set sum 0.0
foreach half $halves { set sum [expr {$sum + $half}] }

# SELECT TO REFF
set select [coarse::select_delay $seed]

# FIGURES
spice::figure skew_max_ps $worst
spice::figure half_stage_ps [expr {$sum / [llength $halves]}]
spice::figure sel_to_reff_ps $select
