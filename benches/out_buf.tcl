source [file join [file dirname [info script]] lib clock.tcl]

# ngspice places (places.tcl): the output gate alone
places::bench small

# The gate at 1.0 GHz, the product's highest output clock, timed in clock periods.
set vdd [spice::vdd]
set period 1e-9

# ENABLE EVENTS
# CLK_EN toggles at fixed-seed random phases of the clock, seven times, and ends enabled;
# the output is judged from 3 ns, after the flops have flushed their power-up state
expr {srand(20240611)}
set events {}
set level 0
foreach whole {4 14 22 31 39 48 55} {
    set level [expr {1 - $level}]
    lappend events [expr {($whole + rand()) * $period}] $level
}
set stop [expr {64 * $period}]
set pwl "0 @SOURCE0@"
foreach {when value} $events {
    # the logic's buffer inverts, so the source carries the complement
    set source [expr {$value ? 0 : $vdd}]
    set before [expr {$value ? $vdd : 0}]
    append pwl [format " %.4e %s %.4e %s" $when $before [expr {$when + 100e-12}] $source]
}
set pwl [string map [list @SOURCE0@ $vdd] $pwl]

# DECK
set name out_buf
set data [file join [spice::dir] $name.dat]
set deck [spice::deck $name [string map [list @CELLS@ [clock::cells] @VDD@ $vdd @CLOCK@ [clock::source in $period] \
    @PWL@ $pwl @STOP@ $stop @STEP@ [expr {$period / 100}] \
    @FROM@ [expr {8 * $period}] @TO@ [expr {13 * $period}] @DATA@ $data] {
.include @CELLS@
.option method=trap reltol=1e-3
Vsupply vdd 0 @VDD@
Vdut vdut 0 @VDD@
@CLOCK@

* ENABLE
* from the logic through a kit inverter
Venable enable_source 0 pwl(@PWL@)
Renable enable_source enable_in 100
Xenable enable_in 0 0 vdd vdd clk_en sky130_fd_sc_hd__inv_2

Xdut in clk_en clk_out vdut 0 out_buf
* the spine, outside the block
Cspine clk_out 0 1p

.tran 1p @STOP@ 0 @STEP@
.control
set num_threads=1
run
wrdata @DATA@ v(in) v(clk_out)
meas tran idd avg i(vdut) from=@FROM@ to=@TO@
.endc
}]]
set logs [spice::run [list $deck]]

# MEASURES
if {[catch {exec python3 -m adpll.edges gate --vdd $vdd --from [expr {3 * $period}] --steady [expr {8 * $period}] [expr {13.3 * $period}] $data} text]} {
    error "gate measure failed: $text"
}
set runts [spice::value $text runts]
set gaps [spice::value $text gaps]
# three disabled stretches lie between enabled ones; each must show as one gap
set glitch_free [expr {$runts == 0 && $gaps == 3}]
if {$gaps != 3} { puts stderr "expected 3 gated stretches, saw $gaps" }
spice::figure rise_ps [spice::value $text rise_ps]
spice::figure fall_ps [spice::value $text fall_ps]
spice::figure duty_pct [spice::value $text duty_pct]
spice::figure duty_in_pct [spice::value $text duty_in_pct]
spice::figure glitch_free $glitch_free
spice::figure shortest_pulse_pct [spice::value $text shortest_pulse_pct]
set idd [expr {-1e3 * [spice::value [dict get $logs $deck] idd]}]
spice::figure idd_ma $idd
spice::figure power_mw [expr {$idd * $vdd}]
