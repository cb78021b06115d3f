source [file join [file dirname [info script]] lib spice.tcl]

# CORNER FREQUENCIES
# the highest DCO frequency expected at each corner, with margin
array set top {tt 1.6e9 slow 1.1e9 fast 2.2e9}
set corner [spice::corner]
if {![info exists top($corner)]} { error "no top frequency for corner $corner" }
set vdd [spice::vdd]
set cells [file join [spice::need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set reference 20e-9

# DECKS
# four reference rises, each read 10 ns later as the logic reads CNT on REF's fall
proc body {frequency vdd cells reference name} {
    set period [expr {1.0 / $frequency}]
    # REF reaches the block half a clock period after a clock rise, clear of the sampling edge
    set delay [expr {20 * $period + 0.5 * $period}]
    set stop [expr {$delay + 3 * $reference + 11e-9}]
    return [string map [list @CELLS@ $cells @VDD@ $vdd @PERIOD@ $period @HALF@ [expr {$period / 2 - 30e-12}] \
        @DELAY@ $delay @REFERENCE@ $reference @REFHALF@ [expr {$reference / 2 - 200e-12}] @STOP@ $stop \
        @STEP@ [expr {$period / 50}] @FROM@ [expr {$delay + $reference}] @TO@ [expr {$delay + 2 * $reference}] \
        @DATA@ [file join [spice::dir] $name.dat]] {
.include @CELLS@
.option method=trap reltol=1e-3
Vsupply vdd 0 @VDD@
Vdut vdut 0 @VDD@

* CLOCK
* source through 100 ohm and two kit inverters, as the DCO's output buffer would drive it
Vclock source 0 pulse(0 @VDD@ 0 30p 30p @HALF@ @PERIOD@)
Rclock source clock_in 100
Xclock1 clock_in 0 0 vdd vdd clock_b sky130_fd_sc_hd__inv_2
Xclock2 clock_b 0 0 vdd vdd clk sky130_fd_sc_hd__inv_4

* REFERENCE
* 50 ohm source with 200 ps edges and two kit inverters, as the reference buffer drives it
Vref ref_source 0 pulse(0 @VDD@ @DELAY@ 200p 200p @REFHALF@ @REFERENCE@)
Rref ref_source ref_in 50
Xref1 ref_in 0 0 vdd vdd ref_b sky130_fd_sc_hd__inv_2
Xref2 ref_b 0 0 vdd vdd ref sky130_fd_sc_hd__inv_2

Xdut clk ref cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 vdut 0 dco_count
* the logic's input flops and the wire across to them
Cload0 cnt0 0 10f
Cload1 cnt1 0 10f
Cload2 cnt2 0 10f
Cload3 cnt3 0 10f
Cload4 cnt4 0 10f
Cload5 cnt5 0 10f

.tran 1p @STOP@ 0 @STEP@
.control
run
wrdata @DATA@ v(clk) v(ref) v(cnt0) v(cnt1) v(cnt2) v(cnt3) v(cnt4) v(cnt5)
meas tran idd avg i(vdut) from=@FROM@ to=@TO@
.endc
}]
}

set runs {}
set decks {}
# 0.6 GHz is the lowest output frequency and the slowest settling of CNT
foreach frequency [list 0.6e9 1.0e9 $top($corner)] {
    set name [format "count_f%.0f" [expr {$frequency / 1e6}]]
    lappend runs [list $name $frequency]
    lappend decks [spice::deck $name [body $frequency $vdd $cells $reference $name]]
}
set logs [spice::run $decks]

# MEASURES
set ok 1
set settle 0.0
foreach run $runs deck $decks {
    lassign $run name frequency
    set data [file join [spice::dir] $name.dat]
    if {[catch {exec python3 -m adpll.edges count --vdd $vdd $data} text]} {
        error "count measure failed on $name: $text"
    }
    if {[spice::value $text count_ok] != 1} {
        set ok 0
        puts stderr "wrong count at [expr {$frequency / 1e9}] GHz:\n$text"
    }
    set settle [expr {max($settle, [spice::value $text cnt_settle_ns])}]
    if {$frequency == 1.0e9} {
        set idd [expr {-1e3 * [spice::value [dict get $logs $deck] idd]}]
    }
}
spice::figure count_ok $ok
spice::figure cnt_settle_ns $settle
spice::figure idd_ma $idd
spice::figure top_ghz [expr {$top($corner) / 1e9}]
if {!$ok} { exit 1 }
