source [file join [file dirname [info script]] lib spice.tcl]

# CORNER FREQUENCIES
# the highest DCO frequency expected at each corner, with margin
array set top {tt 1.6e9 slow 1.1e9 fast 2.2e9}
set corner [spice::corner]
if {![info exists top($corner)]} { error "no top frequency for corner $corner" }
set vdd [spice::vdd]
set cells [file join [spice::need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set ratios {12 13 14 15 16 17 18 19 20}
set ratios_nominal {12 16 20}

# DECKS
proc body {ratio frequency vdd cells name} {
    set period [expr {1.0 / $frequency}]
    set release [expr {5.3 * $period}]
    # reset release, the first DIV rise and three DIV periods; the measure judges the last two
    set stop [expr {$release + ($ratio / 2 + 3 * $ratio + 6) * $period}]
    set ties ""
    for {set bit 0} {$bit < 5} {incr bit} {
        # a kit inverter ties each code bit, as the logic's buffers would drive it
        set input [expr {(($ratio >> $bit) & 1) ? "0" : "vdd"}]
        append ties "Xn$bit $input 0 0 vdd vdd n$bit sky130_fd_sc_hd__inv_2\n"
    }
    return [string map [list @CELLS@ $cells @VDD@ $vdd @PERIOD@ $period @HALF@ [expr {$period / 2 - 30e-12}] \
        @RELEASE@ $release @RELEASE2@ [expr {$release + 50e-12}] @STOP@ $stop @STEP@ [expr {$period / 50}] \
        @FROM@ [expr {$release + ($ratio / 2 + 6) * $period}] @TO@ [expr {$release + ($ratio / 2 + 6 + $ratio) * $period}] \
        @TIES@ $ties @DATA@ [file join [spice::dir] $name.dat]] {
.include @CELLS@
.option method=trap reltol=1e-3
Vsupply vdd 0 @VDD@
Vdut vdut 0 @VDD@

* CLOCK
* source through 100 ohm and two kit inverters, as the DCO's output buffer would drive it
Vclock source 0 pulse(0 @VDD@ 0.1n 30p 30p @HALF@ @PERIOD@)
Rclock source clock_in 100
Xclock1 clock_in 0 0 vdd vdd clock_b sky130_fd_sc_hd__inv_2
Xclock2 clock_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* RESET AND CODE
Vreset reset_source 0 pwl(0 @VDD@ @RELEASE@ @VDD@ @RELEASE2@ 0)
Rreset reset_source reset_in 100
Xreset reset_in 0 0 vdd vdd rstb sky130_fd_sc_hd__inv_2
@TIES@
Xdut clk n0 n1 n2 n3 n4 rstb div vdut 0 div_tspc
* nine SAFF data inputs of the coarse TDC and the replica path of the tap selector
Cload div 0 40f

.tran 1p @STOP@ 0 @STEP@
.control
run
wrdata @DATA@ v(clk) v(div)
meas tran idd avg i(vdut) from=@FROM@ to=@TO@
.endc
}]
}

set runs {}
foreach frequency [list 1.0e9 $top($corner)] ratio_list [list $ratios_nominal $ratios] {
    foreach ratio $ratio_list {
        set name [format "div_n%d_f%.0f" $ratio [expr {$frequency / 1e6}]]
        lappend runs [list $name $ratio $frequency]
        spice::deck $name [body $ratio $frequency $vdd $cells $name]
    }
}
set decks {}
foreach run $runs { lappend decks [file join [spice::dir] [lindex $run 0].sp] }
set logs [spice::run $decks]

# MEASURES
set wrong {}
set duty_min 100.0
set duty_max 0.0
set delay_max 0.0
set idd ""
foreach run $runs deck $decks {
    lassign $run name ratio frequency
    set data [file join [spice::dir] $name.dat]
    if {[catch {exec python3 -m adpll.edges divide --ratio $ratio --vdd $vdd $data} text]} {
        error "divider measure failed on $name: $text"
    }
    if {[spice::value $text ratio_ok] != 1} {
        regexp {counts([ 0-9]*)} $text -> counts
        lappend wrong "N = $ratio at [expr {$frequency / 1e9}] GHz (clock periods per DIV period:$counts)"
        continue
    }
    set duty_min [expr {min($duty_min, [spice::value $text duty_min_pct])}]
    set duty_max [expr {max($duty_max, [spice::value $text duty_max_pct])}]
    set delay_max [expr {max($delay_max, [spice::value $text clk_to_div_ps])}]
    if {$ratio == 20 && $frequency == 1.0e9} {
        set idd [expr {-1e3 * [spice::value [dict get $logs $deck] idd]}]
    }
}
if {[llength $wrong] > 0} {
    puts "ratio_ok = 0"
    foreach line $wrong { puts stderr "wrong divide ratio: $line" }
    puts "wrong divide ratio in [llength $wrong] of [llength $runs] runs"
    exit 1
}
spice::figure ratio_ok 1
spice::figure duty_min_pct $duty_min
spice::figure duty_max_pct $duty_max
# from the CLK fall that clocks the retime flop to the DIV rise
spice::figure clk_to_div_ps $delay_max
spice::figure idd_ma $idd
spice::figure top_ghz [expr {$top($corner) / 1e9}]
