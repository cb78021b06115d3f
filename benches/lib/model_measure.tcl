if {![namespace exists ::spice]} { source [file join [file dirname [info script]] spice.tcl] }
if {![namespace exists ::dco]} { source [file join [file dirname [info script]] dco_measure.tcl] }

# Small decks for the model bench: each block alone, in the oscillator, fine and reference
# benches' own circuits, with the kit's mismatch at the bench's seed.
namespace eval model {
    # ring nodes of the dco, as the flattened netlist names them
    variable nodes {xdut.ring1 xdut.ring2 xdut.ring3}
    # the ISF runs' tolerance: at tt, 1e-3 and 1e-4 gave the same ISF within 2 % of its peak
    # (rms within 0.3 %), and 1e-3 runs in four fifths of the time
    variable isf_reltol 1e-3
    # offset frequencies of .noise (Hz): flicker and white are told apart by the kit's own
    # generator names, and three points give flicker's slope
    variable noise_points {dec 1 1e5 1e7}
}

# THE RING'S IMPULSE SENSITIVITY
# The oscillator bench's circuit with EN held high from the start in a noise deck, or rising at
# 125 ps in a transient; one kick source on each ring node, zero until a kicked run sets it.
proc model::ring_circuit {{held 0}} {
    variable nodes
    set lines [dco::circuit]
    if {$held} {
        set vdd [spice::vdd]
        set index [lsearch -regexp $lines {^Ven_in }]
        if {$index < 0} { error "the oscillator circuit has no EN source" }
        # EN's driver inverts: a low source holds EN high
        set lines [lreplace $lines $index $index "Ven_in en_in 0 0"]
    }
    set n 0
    foreach node $nodes {
        incr n
        lappend lines "Ikick$n 0 $node pwl(0 0 1 0)"
    }
    return $lines
}

# The ISF session's deck at one code point {word code}: the code levels as sources from the
# start, trap integration with a small absolute tolerance (a kick's edge shift is about 1 ps).
proc model::isf_deck {name seed point} {
    set lines [model::ring_circuit]
    set vdd [spice::vdd]
    # the oscillator bench's code sources, set to the point's levels in place
    foreach alter [dco::alters {*}$point] {
        if {![regexp {^alter (\S+) dc=(\S+)$} $alter -> source value]} { error "unexpected code line $alter" }
        set index [lsearch -nocase -regexp $lines "^$source "]
        if {$index < 0} { error "no source $source in the oscillator circuit" }
        lset lines $index [regsub {\S+$} [lindex $lines $index] $value]
    }
    set index [lsearch -exact $lines ".option method=trap reltol=1e-3"]
    if {$index < 0} { error "the oscillator circuit's option line changed" }
    lset lines $index ".option method=trap reltol=$model::isf_reltol abstol=1e-13"
    return [spice::deck $name [join $lines \n] -seed $seed]
}

# One run of the ISF session: the kick sources set (a dict node index -> PWL points, missing
# ones zero), a transient of stop seconds at step, the ring nodes written to file.
proc model::isf_run {session file stop step kicks} {
    variable nodes
    set lines {}
    for {set n 1} {$n <= [llength $nodes]} {incr n} {
        set points {0 0 1 0}
        if {[dict exists $kicks $n]} { set points [dict get $kicks $n] }
        lappend lines "alter @ikick$n\[pwl\] = \[ [join $points { }] \]"
    }
    lappend lines [format "tran %.4g %.6g 0 %.4g" [expr {$step / 4}] $stop $step]
    lappend lines "wrdata $file [join [lmap node $nodes {string cat v( $node )}] { }]" "destroy all"
    file delete $file
    spice::ask $session [join $lines \n]
    if {![file exists $file]} { error "the ISF run wrote no $file" }
}

# THE RING FROZEN AT ITS BIAS POINTS
# The same circuit with EN high and each ring node held by a source; a CCVS reads each
# holder's current as a voltage, so .noise on it gives the noise current that all devices
# drive into that node with the ring stopped at one point of its cycle.
proc model::noise_deck {name seed point} {
    variable nodes
    set lines [model::ring_circuit 1]
    foreach alter [dco::alters {*}$point] {
        if {![regexp {^alter (\S+) dc=(\S+)$} $alter -> source value]} { error "unexpected code line $alter" }
        set index [lsearch -nocase -regexp $lines "^$source "]
        lset lines $index [regsub {\S+$} [lindex $lines $index] $value]
    }
    set n 0
    foreach node $nodes {
        incr n
        lappend lines "Vhold$n $node 0 dc 0.9" "Hsense$n sense$n 0 Vhold$n 1"
    }
    # the input that .noise asks for; it drives nothing
    lappend lines "Vnoise_in noise_in 0 dc 0 ac 1" "Rnoise_in noise_in 0 1k"
    # .noise needs the default sparse solver (KLU breaks it)
    set index [lsearch -exact $lines ".option method=trap reltol=1e-3"]
    lset lines $index ".option method=trap reltol=1e-3"
    lappend lines ".control" "set filetype=binary" ".endc"
    return [spice::deck $name [join $lines \n] -seed $seed]
}

# .noise at each bias point for each node's holder: levels is a list of {v1 v2 v3}; one raw
# file per point and node, NAME_POINT_NODE.raw. Returns the files in that order.
proc model::noise_runs {session name levels} {
    variable nodes
    variable noise_points
    set files {}
    set k 0
    foreach level $levels {
        set lines {}
        foreach value $level n {1 2 3} { lappend lines [format "alter vhold$n dc = %.6f" $value] }
        foreach n {1 2 3} {
            set file [file join [spice::dir] ${name}_${k}_$n.raw]
            file delete $file
            # the first plot of .noise holds the spectra; the second, made last, the integrals
            lappend lines "noise v(sense$n) vnoise_in $noise_points 1" "setplot previous" "write $file" "destroy all"
            lappend files $file
        }
        spice::ask $session [join $lines \n]
        incr k
    }
    foreach file $files { if {![file exists $file]} { error "the noise run wrote no $file" } }
    return $files
}

# THE COARSE LINE
# tdc_coarse with its taps loaded as built (the fine bench's Tc deck) at mid trim: one START
# edge, each tap's rising crossing, so the eight stage delays of this draw.
proc model::coarse_deck {name seed} {
    set text [spice::slurp [fine::tc_deck ${name}_base $seed]]
    file delete [file join [spice::dir] ${name}_base.sp]
    set half [expr {[spice::vdd] / 2}]
    set measures {}
    for {set i 0} {$i <= 8} {incr i} { lappend measures "meas tran tap_$i when v(TAP$i)=$half rise=1" }
    set marker "print tc_ps tap8_ns"
    if {[string first $marker $text] < 0} { error "the fine bench's Tc deck changed: no '$marker'" }
    set text [string map [list $marker "$marker\n[join $measures \n]"] $text]
    set path [file join [spice::dir] $name.sp]
    spice::spit $path $text
    return $path
}

# THE REFERENCE BUFFER
# A transient of one rising reference edge (50 ohm source, 200 ps edges, 25 fF as the reference
# bench loads it): for each stage, its output's slope when it crosses VDD/2.
namespace eval model {
    variable ref_stages {{ref_in xdut.input_b} {xdut.input_b xdut.sharp} {xdut.sharp xdut.drive_b} {xdut.drive_b ref_clk}}
}

proc model::ref_edge_deck {name seed} {
    variable ref_stages
    set vdd [spice::vdd]
    set half [expr {$vdd / 2}]
    set lines [list "Vdut vdut 0 $vdd" "Vref source 0 pulse(0 $vdd 1n 200p 200p 9.8n 20n)" "Rref source ref_in 50" \
        "Xdut ref_in ref_clk vdut 0 ref_buf" "Cload ref_clk 0 25f" ".option method=trap reltol=1e-4" \
        ".control" "tran 0.5p 3n 0 2p"]
    set k 0
    foreach stage $ref_stages {
        lassign $stage in out
        lappend lines "let dvdt_$k = deriv(v($out))" \
            "meas tran slope_$k find dvdt_$k when v($out)=$half cross=1"
        incr k
    }
    lappend lines ".endc"
    return [spice::deck $name [join $lines \n] -seed $seed]
}

# Stage k frozen at its DC trip point (its input swept until its output sits at VDD/2), the
# stages before it held where the rising edge leaves them: .noise of the stage's output
# voltage from 10 kHz to 100 GHz, integrated.
proc model::ref_noise_deck {name k seed} {
    variable ref_stages
    set vdd [spice::vdd]
    set half [expr {$vdd / 2}]
    lassign [lindex $ref_stages $k] in out
    set lines [list "Vdut vdut 0 $vdd" "Xdut ref_in ref_clk vdut 0 ref_buf" "Cload ref_clk 0 25f"]
    if {$k == 0} {
        lappend lines "Vref ref_in 0 dc 0 ac 1"
        set held vref
    } else {
        lappend lines "Vref ref_in 0 dc $vdd ac 1" "Vhold $in 0 dc 0"
        set held vhold
    }
    lappend lines ".control" "dc $held 0 $vdd 1m" "meas dc trip_$k find v($in) when v($out)=$half cross=1" \
        "alter $held dc = \$&trip_$k" "destroy all" "noise v($out) vref dec 10 1e4 1e11" "print onoise_total" ".endc"
    return [spice::deck $name [join $lines \n] -seed $seed]
}
