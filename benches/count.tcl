source [file join [file dirname [info script]] lib clock.tcl]

# ngspice places (places.tcl): the counter decks (0.38 and 0.51 GB at tt) and the DCO range deck (clock.tcl)
places::bench block

# The counter at 1.1 times the DCO's top frequency and at its bottom, both measured first at
# this corner (band search reaches the bottom). REF's period is the whole number of clock
# periods and a quarter next above the product's 20 ns, so its rise steps a quarter clock
# period later each period and the retiming takes it at four phases, one near the clock's own
# edge. CNT is read 10 ns after each REF rise, where the logic registers it on REF's fall, and
# must have settled by then.
set vdd [spice::vdd]
set range [clock::dco_range]
set rises 5

proc body {frequency name} {
    global vdd rises
    set period [expr {1.0 / $frequency}]
    set reference [expr {(ceil(20e-9 * $frequency - 0.25) + 0.25) * $period}]
    # REF's first rise half a period after the 20th clock rise
    set delay [expr {20.5 * $period}]
    set stop [expr {$delay + ($rises - 1) * $reference + 11e-9}]
    set lines [list ".include [clock::cells]" ".option method=trap reltol=1e-3" "Vsupply vdd 0 $vdd" "Vdut vdut 0 $vdd"]
    lappend lines [clock::source clk $period]
    lappend lines [clock::reference ref [format "pulse(0 %s %.6g 200p 200p %.6g %.6g)" $vdd $delay \
        [expr {$reference / 2 - 200e-12}] $reference]]
    lappend lines "Xdut clk ref cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 vdut 0 dco_count"
    lappend lines "* LOAD: one sc_hd input of the logic on each bit, and the wire across to it"
    for {set bit 0} {$bit < 6} {incr bit} {
        lappend lines "Xin$bit cnt$bit 0 0 vdd vdd in$bit sky130_fd_sc_hd__inv_1" "Cw_cnt$bit cnt$bit 0 8f"
    }
    set data [file join [spice::dir] $name.dat]
    lappend lines ".control" "set num_threads=1" [format "tran 1p %.6g 0 %.4g" $stop [expr {$period / 50}]]
    lappend lines "wrdata $data v(clk) v(ref) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5)"
    lappend lines [format "meas tran idd avg i(vdut) from=%.6g to=%.6g" [expr {$delay + $reference}] [expr {$delay + 2 * $reference}]]
    lappend lines ".endc"
    return [join $lines \n]
}

set runs [list top [expr {1.1 * [dict get $range top]}] bottom [dict get $range bottom]]
set decks {}
foreach {name frequency} $runs {
    lappend decks [spice::deck count_$name [body $frequency count_$name]]
}
set logs [spice::run $decks]

# MEASURES
set ok 1
set settle 0.0
foreach {name frequency} $runs deck $decks {
    set data [file join [spice::dir] count_$name.dat]
    if {[catch {exec python3 -m adpll.edges count --vdd $vdd --slack 1 $data} text]} {
        error "count measure failed at the $name: $text"
    }
    puts "$name, [format %.4f [expr {$frequency / 1e9}]] GHz: [join [lrange [split [string trim $text] \n] 0 1] {; }]"
    if {[spice::value $text count_ok] != 1} {
        set ok 0
        puts stderr "wrong count at the $name, [expr {$frequency / 1e9}] GHz:\n$text"
    }
    set late [spice::value $text cnt_settle_ns]
    if {$late >= 10.0} {
        set ok 0
        puts stderr "CNT settles [format %.3f $late] ns after REF's rise at the $name, not before the logic reads it at 10 ns"
    }
    set settle [expr {max($settle, $late)}]
    if {$name eq "top"} {
        set idd [expr {-1e3 * [spice::value [dict get $logs $deck] idd]}]
    }
}
spice::figure count_ok $ok
spice::figure cnt_settle_ns $settle
spice::figure top_ghz [expr {[dict get $range top] / 1e9}]
spice::figure bottom_ghz [expr {[dict get $range bottom] / 1e9}]
spice::figure count_top_ghz [expr {[dict get $runs top] / 1e9}]
spice::figure count_bottom_ghz [expr {[dict get $runs bottom] / 1e9}]
# supply current at the top clock above
spice::figure idd_ma $idd
if {!$ok} { exit 1 }
