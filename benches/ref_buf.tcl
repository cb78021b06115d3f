source [file join [file dirname [info script]] lib spice.tcl]

# ngspice places (places.tcl): the buffer alone
places::bench small

set vdd [spice::vdd]
set reference 20e-9

# DECKS
# the reference from a 50 ohm source, square 0 to VDD, with its usual 200 ps edges and with
# slow 1 ns edges
proc body {edge vdd reference name} {
    set low [expr {0.2 * $vdd}]
    set high [expr {0.8 * $vdd}]
    set middle [expr {0.5 * $vdd}]
    return [string map [list @VDD@ $vdd @EDGE@ $edge @HALF@ [expr {$reference / 2 - $edge}] \
        @REFERENCE@ $reference @STOP@ [expr {2.5 * $reference}] @LOW@ $low @HIGH@ $high @MIDDLE@ $middle \
        @FROM@ [expr {0.5 * $reference}] @TO@ [expr {1.5 * $reference}]] {
.option method=trap reltol=1e-3
Vdut vdut 0 @VDD@

* REFERENCE SOURCE
Vref source 0 pulse(0 @VDD@ 1n @EDGE@ @EDGE@ @HALF@ @REFERENCE@)
Rref source ref_in 50

Xdut ref_in ref_clk vdut 0 ref_buf
* the logic's clock tree input and wire (20 fF) and the coarse line's start input (5 fF)
Cload ref_clk 0 25f

.tran 1p @STOP@ 0 5p
.control
run
let slope_out = deriv(v(ref_clk))
let slope_source = deriv(v(ref_in))
meas tran delay trig v(ref_in) val=@MIDDLE@ rise=2 targ v(ref_clk) val=@MIDDLE@ rise=2
meas tran delay_fall trig v(ref_in) val=@MIDDLE@ fall=2 targ v(ref_clk) val=@MIDDLE@ fall=2
meas tran rise trig v(ref_clk) val=@LOW@ rise=2 targ v(ref_clk) val=@HIGH@ rise=2
meas tran fall trig v(ref_clk) val=@HIGH@ fall=2 targ v(ref_clk) val=@LOW@ fall=2
meas tran slope find slope_out when v(ref_clk)=@MIDDLE@ rise=2
meas tran slope_in find slope_source when v(ref_in)=@MIDDLE@ rise=2
meas tran idd avg i(vdut) from=@FROM@ to=@TO@
.endc
}]
}

set decks {}
foreach edge {200e-12 1e-9} name {ref_buf_edge200p ref_buf_edge1n} {
    lappend decks [spice::deck $name [body $edge $vdd $reference $name]]
}
set logs [spice::run $decks]

# FIGURES
lassign [lmap deck $decks {dict get $logs $deck}] fast slow
proc edge_ps {log} {
    return [expr {1e12 * max([spice::value $log rise], [spice::value $log fall])}]
}
spice::figure edge_ps [expr {max([edge_ps $fast], [edge_ps $slow])}]
spice::figure rise_ps [expr {1e12 * [spice::value $fast rise]}]
spice::figure fall_ps [expr {1e12 * [spice::value $fast fall]}]
spice::figure delay_ps [expr {1e12 * [spice::value $fast delay]}]
spice::figure delay_fall_ps [expr {1e12 * [spice::value $fast delay_fall]}]
spice::figure slope_v_per_ns [expr {1e-9 * [spice::value $fast slope]}]
spice::figure slope_in_v_per_ns [expr {1e-9 * [spice::value $fast slope_in]}]
spice::figure edge_slow_input_ps [edge_ps $slow]
spice::figure delay_slow_input_ps [expr {1e12 * [spice::value $slow delay]}]
spice::figure slope_in_slow_input_v_per_ns [expr {1e-9 * [spice::value $slow slope_in]}]
spice::figure idd_ma [expr {-1e3 * [spice::value $fast idd]}]
