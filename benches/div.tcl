source [file join [file dirname [info script]] lib clock.tcl]

# ngspice places (places.tcl): the divider deck (0.70 GB at tt) and the DCO range deck (clock.tcl)
places::bench block

# The divider at 1.1 times the DCO's top frequency, measured first at this corner. One deck of
# nine runs, N = 12 to 20: each run holds the divider (DIV_RSTB low) while N is set, releases
# DIV_RSTB at a REF fall and lets the next REF rise restart it, with REF's rise (and that fall)
# at a lead before a clock rise that steps over one clock period, one run at the middle of
# 80 to 170 ps; N's pins move to the next run's ratio during each run, which the divider must
# not take. REF keeps its period of N clock periods, so its later rises come while running.
set vdd [spice::vdd]
# The divide-ratio check (make div-ratio) names its clock with DIV_CLOCK_GHZ and skips the DCO's
# range: it judges the counts and the restart, not the divider's speed.
if {[info exists ::env(DIV_CLOCK_GHZ)]} {
    set given $::env(DIV_CLOCK_GHZ)
    if {![string is double -strict $given] || $given < 0.3 || $given > 3.0} { error "DIV_CLOCK_GHZ must be 0.3 to 3.0, not '$given'" }
    set top ""
    set frequency [expr {$given * 1e9}]
} else {
    set range [clock::dco_range]
    set top [dict get $range top]
    set frequency [expr {1.1 * $top}]
}
set period [expr {1.0 / $frequency}]
set ratios {12 13 14 15 16 17 18 19 20}
# A shorter run for the divide-ratio check: DIV_RATIOS names some of the ratios, which keep
# the first of the leads below.
if {[info exists ::env(DIV_RATIOS)]} {
    set chosen $::env(DIV_RATIOS)
    if {[llength $chosen] == 0 || [llength $chosen] > 9} { error "DIV_RATIOS must name 1 to 9 ratios: '$chosen'" }
    foreach ratio $chosen {
        if {![string is integer -strict $ratio] || $ratio < 12 || $ratio > 20} { error "DIV_RATIOS: $ratio is not a ratio of 12 to 20" }
    }
    set ratios $chosen
}
# leads before the clock source's rise: 125 ps, then ninths of a period on from it
set leads {}
foreach k [lrange {0 4 8 3 7 2 6 1 5} 0 [expr {[llength $ratios] - 1}]] {
    lappend leads [expr {fmod(125e-12 + $k * $period / 9.0, $period)}]
}

# STIMULUS
# Times in clock periods from the source's first rise; edge(j) is the middle of its j-th rise.
set delay 1e-9
proc edge {j} {
    global delay period
    return [expr {$delay + $j * $period + 15e-12}]
}
set ref_events {}
set reset_events {}
set code_events {}
set cycle 2
set windows {}
foreach ratio $ratios lead $leads next [concat [lrange $ratios 1 end] [lindex $ratios 0]] {
    set half [expr {$ratio / 2}]
    # held from the last run's end: N set, a REF rise that must not release it, then REF
    # falls and DIV_RSTB rises four periods after that rise (the logic raises DIV_RSTB at a
    # REF fall, half a reference period after its rise), and REF rises again three periods on
    lappend code_events [edge [expr {$cycle + 1}]] $ratio
    lappend ref_events [expr {[edge [expr {$cycle + 1}]] + 0.5 * $period}] 1
    set release [expr {$cycle + 9}]
    lappend ref_events [expr {[edge [expr {$release - 3}]] - $lead}] 0
    lappend reset_events [expr {[edge [expr {$release - 3}]] - $lead}] 1
    set rise [expr {[edge $release] - $lead}]
    lappend ref_events $rise 1
    # N's pins move while running
    lappend code_events [edge [expr {$release + 3}]] $next
    # REF runs on at N periods; the run ends 3 periods after the first DIV period
    set end [expr {$release + 2 * $ratio + 3}]
    for {set k 0} {$release + $k * $ratio + $ratio - $half < $end} {incr k} {
        lappend ref_events [expr {$rise + ($k * $ratio + $ratio - $half) * $period}] 0
        if {$release + ($k + 1) * $ratio < $end} {
            lappend ref_events [expr {$rise + ($k + 1) * $ratio * $period}] 1
        }
    }
    if {[lindex $ref_events end] == 1} { lappend ref_events [edge $end] 0 }
    lappend reset_events [edge $end] 0
    # supply current over the whole DIV period after the first rise
    lappend windows [expr {$rise + $ratio * $period}] [expr {$rise + 2 * $ratio * $period}]
    set cycle $end
}
set stop [edge [expr {$cycle + 1}]]

# kit inverters drive DIV_RSTB and N, as the logic's buffers do, so each source is the inverse
set lines [list ".include [clock::cells]" ".option method=trap reltol=1e-3" "Vsupply vdd 0 $vdd" "Vdut vdut 0 $vdd"]
lappend lines [clock::source clk $period $delay]
lappend lines [clock::reference ref [clock::pwl $ref_events 0]]
set inverse {}
foreach {when level} $reset_events { lappend inverse $when [expr {1 - $level}] }
lappend lines "* DIV_RSTB AND N" "Vreset rstb_source 0 [clock::pwl $inverse 1]" \
    "Xreset rstb_source 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2"
for {set bit 0} {$bit < 5} {incr bit} {
    set inverse {}
    foreach {when ratio} $code_events { lappend inverse $when [expr {1 - (($ratio >> $bit) & 1)}] }
    set first [expr {1 - (([lindex $ratios 0] >> $bit) & 1)}]
    lappend lines "Vn$bit n${bit}_source 0 [clock::pwl $inverse $first]" \
        "Xn$bit n${bit}_source 0 0 vdd vdd n$bit sky130_fd_sc_hd__inv_2"
}
lappend lines "Xdut clk ref n0 n1 n2 n3 n4 rstb div vdut 0 div_tspc"
lappend lines [clock::div_load div]
set data [file join [spice::dir] div.dat]
lappend lines ".control" "set num_threads=1" [format "tran 1p %.6g 0 %.4g" $stop [expr {$period / 50}]]
# the first retiming flop (xdut.sa) shows which clock rise took REF
lappend lines "wrdata $data v(clk) v(ref) v(rstb) v(div) v(xdut.sa)"
foreach ratio $ratios {from to} $windows {
    lappend lines [format "meas tran idd_n%d avg i(vdut) from=%.6g to=%.6g" $ratio $from $to]
}
lappend lines ".endc"
set deck [spice::deck div [join $lines \n]]
set log [dict get [spice::run [list $deck]] $deck]

# MEASURES
if {[catch {exec python3 -m adpll.edges restart --vdd $vdd --ratios {*}$ratios --periods 1 $data} text]} {
    error "divider measure failed: $text"
}
puts [string trim [join [lsearch -all -inline [split $text \n] run*] \n]]
set bad {}
# the stimulus itself: leads over the whole cycle, one in the old window; a shorter run of
# DIV_RATIOS covers only its own leads, so it checks ratios and the restart window alone
if {[llength $ratios] == 9} {
    if {[spice::value $text lead_gap] > 0.2} { lappend bad "the REF leads leave a gap of [spice::value $text lead_gap] periods" }
    if {[spice::value $text in_window] != 1} { lappend bad "no REF lead lies 80 to 170 ps before a clock rise" }
} else {
    puts "note: N = $ratios only; the REF phases over one clock cycle are judged by the whole bench"
}
# The design puts the first DIV rise N clock periods after the clock rise that took REF, at
# every release phase: N + 1 clock rises from that one on, and the clock rise that raises DIV
# 0 to 1 period after N periods from the REF rise (edges.py widens it to -0.5 to 1.25 for the
# first flop's sampling instant); at lock that is 0 to 1 DCO period plus the clock-to-DIV delay
# after the next REF edge, around DIV's locked place.
if {[spice::value $text window_ok] != 1} { lappend bad "a first DIV rise is raised by a clock rise outside -0.5 to 1.25 clock periods after N periods from its REF rise" }
if {[spice::value $text first_ok] != 1} { lappend bad "wrong first count: a first DIV rise comes at another count than N periods after the clock rise that took REF" }
if {[spice::value $text ratio_ok] != 1} { lappend bad "wrong divide ratio: a DIV period after the first rise counts other than N" }
if {[llength $bad] > 0} {
    puts "restart_ok = 0"
    foreach line $bad { puts $line }
    foreach line $bad { puts stderr $line }
    exit 1
}
spice::figure restart_ok 1
if {$top ne ""} { spice::figure top_ghz [expr {$top / 1e9}] }
spice::figure clock_ghz [expr {$frequency / 1e9}]
# the first DIV rise less N clock periods after its REF rise, in clock periods
spice::figure first_offset_min [spice::value $text offset_min]
spice::figure first_offset_max [spice::value $text offset_max]
# the same less each run's clock-to-DIV delay: the clock rise that raises it
spice::figure first_capture_min [spice::value $text capture_min]
spice::figure first_capture_max [spice::value $text capture_max]
# from the clock rise before it to the first DIV rise, mean over the runs
spice::figure clk_to_div_ps [spice::value $text clk_to_div_ps]
spice::figure duty_min_pct [spice::value $text duty_min_pct]
spice::figure duty_max_pct [spice::value $text duty_max_pct]
# supply current dividing by 20 at the clock above
spice::figure idd_ma [expr {-1e3 * [spice::value $log idd_n20]}]
