if {![namespace exists ::spice]} {
    source [file join [file dirname [info script]] spice.tcl]
}

namespace eval dco {
    # period guess at tt: base, band step and fine step (s), from the schematic's tuning table
    variable guess {0.61e-9 0.061e-9 0.4e-12}
    # corner factor on the guess, from the schematic's tuning tables
    variable stretch {tt 1.0 slow 1.42 fast 0.74}
    # transients run this much longer than the guess needs
    variable margin 1.15
    variable skip 2
    variable least 8
    variable steps 50
}

proc dco::pins {} {
    set pins {EN}
    for {set bit 0} {$bit < 5} {incr bit} { lappend pins BAND$bit }
    for {set unit 0} {$unit < 15} {incr unit} { lappend pins FT$unit }
    for {set bit 0} {$bit < 4} {incr bit} { lappend pins FB$bit }
    return $pins
}

# Levels (1 or 0) of the code pins BAND0..4 FT0..14 FB0..3 for one point.
proc dco::levels {band code} {
    if {![string is integer -strict $band] || $band < 0 || $band > 31} { error "band $band is not 0..31" }
    if {![string is integer -strict $code] || $code < 0 || $code > 255} { error "fine code $code is not 0..255" }
    set levels {}
    for {set bit 0} {$bit < 5} {incr bit} { lappend levels [expr {($band >> $bit) & 1}] }
    set units [expr {$code / 16}]
    for {set unit 0} {$unit < 15} {incr unit} { lappend levels [expr {$unit < $units}] }
    for {set bit 0} {$bit < 4} {incr bit} { lappend levels [expr {(($code % 16) >> $bit) & 1}] }
    return $levels
}

proc dco::guess {band code} {
    variable guess
    variable stretch
    lassign $guess base band_step fine_step
    set factor 1.5
    if {[dict exists $stretch [spice::corner]]} { set factor [dict get $stretch [spice::corner]] }
    return [expr {$factor * ($base + $band * $band_step + $code * $fine_step)}]
}

# Deck body. A kit inverter drives EN and BAND0..4 from a source through 1 kohm, as the
# logic's output buffers will (so each of those sources is the inverse of its pin): the band
# switch gates see the ring through their overlap. FT and FB load only the dco's own line
# drivers, so a source through 1 kohm sets each of them; kit inverters there doubled the run time.
# OUT drives 30 fF, the divider, counter and output buffer clock inputs: 3 fF of wire and one
# inverter of kit devices as wide as 3 sc_hd inv_4 (27 fF by the Liberty pin figure of 9.0 fF
# each), in one finger to keep the device count down.
proc dco::buffered {pin} {
    return [regexp {^(EN|BAND\d)$} $pin]
}

proc dco::body {points prefix} {
    variable skip
    variable least
    variable steps
    variable margin
    set vdd [spice::vdd]
    set cells [file join [spice::need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set lines [list ".include $cells" "Vsupply vdd 0 $vdd" "Vdco vdd_dco 0 $vdd"]

    # code drivers
    lappend lines "Ven_in en_in 0 pwl(0 $vdd 100p $vdd 150p 0)"
    foreach pin [lrange [dco::pins] 1 end] {
        set net [string tolower $pin]
        lappend lines "V${net}_in ${net}_in 0 [expr {[dco::buffered $pin] ? $vdd : 0}]"
    }
    foreach pin [dco::pins] {
        set net [string tolower $pin]
        if {[dco::buffered $pin]} {
            lappend lines "R${net} ${net}_in ${net}_r 1k" "X${net} ${net}_r 0 0 vdd vdd $pin sky130_fd_sc_hd__inv_1"
        } else {
            lappend lines "R${net} ${net}_in $pin 1k"
        }
    }

    # oscillator and its load
    lappend lines "Xdut [join [dco::pins]] OUT vdd_dco 0 dco"
    lappend lines "Cw_out OUT 0 3f"
    lappend lines "Xload_n load OUT 0 0 sky130_fd_pr__nfet_01v8 w=7.8 l=0.15 ad=2.262 as=2.262 pd=16.18 ps=16.18"
    lappend lines "Xload_p load OUT vdd vdd sky130_fd_pr__pfet_01v8_hvt w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58"
    lappend lines "Cw_load load 0 1f"
    lappend lines ".option method=trap reltol=1e-3"

    # one transient a point
    lappend lines ".control"
    set files {}
    foreach point $points {
        lassign $point band code
        foreach pin [lrange [dco::pins] 1 end] level [dco::levels $band $code] {
            set high [expr {$level != [dco::buffered $pin]}]
            lappend lines "alter v[string tolower $pin]_in dc=[expr {$high ? $vdd : 0}]"
        }
        set period [dco::guess $band $code]
        set stop [expr {150e-12 + ($skip + $least + 2) * $period * $margin}]
        set file [file join [spice::dir] ${prefix}_[llength $files].dat]
        lappend lines [format "tran %.4g %.6g 0 %.4g" [expr {$period / $steps}] $stop [expr {$period / $steps}]]
        lappend lines "wrdata $file v(OUT) i(vdco)" "destroy all"
        lappend files $file
    }
    lappend lines ".endc"
    return [list [join $lines \n] $files]
}

# Period (s) and mean DCO supply current (A) at each code point {band F}, F = 16*count(FT) + FB,
# as a list of pairs in the order of the points. Each point is one transient in a .control loop,
# so each ngspice process loads the models once. Options: -seed N runs the kit's mismatch at
# that seed; -name sets the deck names.
proc dco::measure {points args} {
    variable skip
    variable least
    set seed ""
    set name dco_tuning
    foreach {key value} $args {
        switch -- $key {
            -seed { set seed $value }
            -name { set name $value }
            default { error "dco::measure: unknown option $key" }
        }
    }
    if {[llength $points] == 0} { error "dco::measure: no code points" }

    # one deck a job, points dealt out in turn
    set jobs [expr {min($spice::jobs, [llength $points])}]
    set decks {}
    for {set job 0} {$job < $jobs} {incr job} {
        set share {}
        for {set index $job} {$index < [llength $points]} {incr index $jobs} {
            lappend share [lindex $points $index]
        }
        lassign [dco::body $share ${name}_$job] body files
        lappend decks [spice::deck ${name}_$job $body -seed $seed]
        set deckfiles($job) $files
    }
    spice::run $decks

    # periods from the waveforms
    set level [expr {[spice::vdd] / 2.0}]
    for {set job 0} {$job < $jobs} {incr job} {
        set text [exec python3 -m adpll.tuning measure $level $skip $least {*}$deckfiles($job) 2>@1]
        set results($job) {}
        for {set index 0} {$index < [llength $deckfiles($job)]} {incr index} {
            lappend results($job) [list [spice::value $text period_$index] [spice::value $text idd_$index]]
        }
        foreach file $deckfiles($job) { file delete $file }
    }
    set measured {}
    for {set index 0} {$index < [llength $points]} {incr index} {
        set job [expr {$index % $jobs}]
        lappend measured [lindex $results($job) [expr {$index / $jobs}]]
    }
    return $measured
}

# Periods (s) only, for fitting a behavioural oscillator.
proc dco::periods {points args} {
    set periods {}
    foreach pair [dco::measure $points {*}$args] { lappend periods [lindex $pair 0] }
    return $periods
}
