if {![namespace exists ::spice]} {
    source [file join [file dirname [info script]] spice.tcl]
}

namespace eval clock {
    # the DCO range runs: rising edges skipped at the start, then whole periods measured
    variable skip 2
    variable least 6
    # first run of the DCO range, and the most reruns that lengthen it
    variable first_stop 12e-9
    variable reruns 3
}

proc clock::cells {} {
    return [file join [spice::need PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
}

# A clock on NET of PERIOD (s), its first rise at DELAY: a source through 100 ohm and two kit
# inverters, as the DCO's output stage drives the divider, counter and output gate.
proc clock::source {net period {delay 0}} {
    set vdd [spice::vdd]
    set high [expr {$period / 2 - 30e-12}]
    return [join [list "* CLOCK" \
        "Vclock ${net}_source 0 pulse(0 $vdd [format %.6g $delay] 30p 30p [format %.6g $high] [format %.6g $period])" \
        "Rclock ${net}_source ${net}_in 100" \
        "Xclock1 ${net}_in 0 0 vdd vdd ${net}_b sky130_fd_sc_hd__inv_2" \
        "Xclock2 ${net}_b 0 0 vdd vdd $net sky130_fd_sc_hd__inv_4"] \n]
}

# A reference on NET from a source through 50 ohm and two kit inverters, as the reference
# buffer drives it; SOURCE is the source's own line after its name and nodes.
proc clock::reference {net source} {
    return [join [list "* REFERENCE" \
        "Vref ${net}_source 0 $source" \
        "Rref ${net}_source ${net}_in 50" \
        "Xref1 ${net}_in 0 0 vdd vdd ${net}_b sky130_fd_sc_hd__inv_2" \
        "Xref2 ${net}_b 0 0 vdd vdd $net sky130_fd_sc_hd__inv_2"] \n]
}

# A PWL source text from a list of {time level} pairs (levels 0 or 1), with 100 ps edges.
proc clock::pwl {events {start 0}} {
    set vdd [spice::vdd]
    set level $start
    set text "pwl(0 [expr {$level * $vdd}]"
    foreach {when value} $events {
        append text [format " %.6e %s %.6e %s" $when [expr {$level * $vdd}] [expr {$when + 100e-12}] [expr {$value * $vdd}]]
        set level $value
    }
    return "$text)"
}

# The port list of subcircuit NAME in the cells' netlist.
proc clock::ports {name} {
    set text [spice::slurp [spice::need SIGNOFF_NETLIST]]
    set lines [split [regsub -all {\n\+} $text " "] \n]
    foreach line $lines {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$name\\s+(.*)$" $line -> rest]} {
            set ports {}
            foreach word $rest {
                if {[string first = $word] >= 0} { break }
                lappend ports $word
            }
            return $ports
        }
    }
    error "no subcircuit $name in the cells' netlist: list it in the bench's cell"
}

# The body of subcircuit NAME in the cells' netlist, one element a line, continuations joined.
proc clock::body {name} {
    set text [regsub -all {\n\+} [spice::slurp [spice::need SIGNOFF_NETLIST]] " "]
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [lindex [split $line ";$"] 0]]
        if {[llength $words] == 0 || [string match {\**} [lindex $words 0]]} { continue }
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            set inside [expr {[string equal -nocase [lindex $words 1] $name]}]
            continue
        }
        if {[string match .ends* $head]} { set inside 0; continue }
        if {$inside} { lappend lines $words }
    }
    if {[llength $lines] == 0} { error "no subcircuit $name in the cells' netlist: list it in the bench's cell" }
    return $lines
}

# The nodes of one element line (words): a capacitor's two, or an instance's words between
# its name and its subcircuit or model (the last word before any parameter).
proc clock::nodes {words} {
    set kind [string tolower [string index [lindex $words 0] 0]]
    if {$kind in {c r}} { return [lrange $words 1 2] }
    if {$kind ne "x"} { error "clock::nodes: element [lindex $words 0] is not an instance or a capacitor" }
    set plain {}
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} { break }
        lappend plain $word
    }
    return [lrange $plain 0 end-1]
}

# A subcircuit LOAD_NAME with ports PIN VDD VSS: every element of block NAME that has PIN
# among its nodes, as built, and its inner nets. Of the block's other ports, those matching
# the pattern TIED are held low (inputs that the kept elements read, idle) and those matching
# OPEN are left as inner nets (outputs of the kept elements); any other port stops the bench,
# so that a new pin is never tied by guess. It loads a net as the block's input does, without
# the rest of the block, whose elements never see that net.
proc clock::input_load {name pin load_name tied open} {
    set ports [clock::ports $name]
    foreach port $ports {
        set key [string toupper $port]
        if {$key in [list [string toupper $pin] VDD VSS]} { continue }
        if {![regexp "^($tied)\$" $key] && ![regexp "^($open)\$" $key]} {
            error "clock::input_load: port $port of $name is not known to the bench"
        }
    }
    set lines [list ".subckt $load_name $pin VDD VSS"]
    set kept 0
    foreach words [clock::body $name] {
        set nodes [clock::nodes $words]
        if {[lsearch -exact -nocase $nodes $pin] < 0} { continue }
        set mapped [list [lindex $words 0]]
        foreach node $nodes {
            set key [string toupper $node]
            if {[lsearch -exact -nocase $ports $node] >= 0 && [regexp "^($tied)\$" $key]} {
                lappend mapped VSS
            } else {
                lappend mapped $node
            }
        }
        lappend mapped {*}[lrange $words [expr {[llength $nodes] + 1}] end]
        lappend lines [join $mapped]
        incr kept
    }
    if {$kept == 0} { error "no element of $name has $pin among its nodes" }
    lappend lines ".ends"
    return [join $lines \n]
}

# The DIV load of the core: the coarse TDC's and the tap selector's DIV inputs as built
# (clock::input_load; the line idle with its taps low, no tap selected) and the core's wire
# estimate on DIV.
proc clock::div_load {net} {
    set lines [list "* DIV LOAD: the coarse TDC's and tap selector's DIV inputs as built"]
    lappend lines [clock::input_load tdc_coarse DIV div_load_coarse {START|TRIM\d+|TAP\d+} {TC\d+}]
    lappend lines [clock::input_load tap_sel DIV div_load_sel {TAP\d+|SEL\d+|CTRIM\d+} {REFF|DIVF}]
    lappend lines "Xload_coarse $net vdd 0 div_load_coarse" "Xload_sel $net vdd 0 div_load_sel"
    lappend lines "Cw_div $net 0 4f"
    return [join $lines \n]
}

# The DCO's lowest and highest frequency at this corner (Hz), as a dict {bottom top}: the dco
# subcircuit as built, with every code pin low and every code pin high, and each level of any
# further control pin, one instance each in one transient. The run is lengthened until the
# slowest instance gives its count of whole periods, from the period that the run before saw.
proc clock::dco_range {} {
    variable skip
    variable least
    variable first_stop
    variable reruns
    set vdd [spice::vdd]
    set ports [clock::ports dco]
    set controls {}
    foreach port $ports {
        set key [string toupper $port]
        if {$key in {EN OUT VDD VSS} || [regexp {^(BAND|FT|FB)\d+$} $key]} { continue }
        lappend controls $key
    }
    set cases {}
    foreach code {0 1} {
        set choices [list {}]
        foreach control $controls {
            set grown {}
            foreach choice $choices { lappend grown [concat $choice 0] [concat $choice 1] }
            set choices $grown
        }
        foreach choice $choices { lappend cases [list $code $choice] }
    }
    set stop $first_stop
    for {set attempt 0} {$attempt <= $reruns} {incr attempt} {
        set lines [list ".include [clock::cells]" "Vsupply vdd 0 $vdd" ".option method=trap reltol=1e-3"]
        # EN rises after the operating point, so every ring starts from its stopped state
        lappend lines "Ven en 0 pwl(0 0 100p 0 150p $vdd)"
        set saved {}
        set index 0
        foreach case $cases {
            lassign $case code choice
            set nodes {}
            foreach port $ports {
                set key [string toupper $port]
                if {$key eq "EN"} { lappend nodes en
                } elseif {$key eq "OUT"} { lappend nodes out$index
                } elseif {$key eq "VDD"} { lappend nodes vdd
                } elseif {$key eq "VSS"} { lappend nodes 0
                } elseif {[regexp {^(BAND|FT|FB)\d+$} $key]} { lappend nodes [expr {$code ? "vdd" : "0"}]
                } else { lappend nodes [expr {[lindex $choice [lsearch $controls $key]] ? "vdd" : "0"}] }
            }
            lappend lines "Xdco$index [join $nodes] dco"
            # the divider, counter and output gate clock inputs and the core's wire
            lappend lines "Xload${index}a out$index 0 0 vdd vdd load${index}a sky130_fd_sc_hd__inv_4"
            lappend lines "Xload${index}b out$index 0 0 vdd vdd load${index}b sky130_fd_sc_hd__inv_4"
            lappend lines "Xload${index}c out$index 0 0 vdd vdd load${index}c sky130_fd_sc_hd__inv_4"
            lappend lines "Cw_out$index out$index 0 4f ; wire estimate"
            lappend saved v(out$index)
            incr index
        }
        set data [file join [spice::dir] dco_range.dat]
        lappend lines ".control" "set num_threads=1" [format "tran 2p %.6g 0 8p" $stop] "wrdata $data [join $saved]" ".endc"
        set deck [spice::deck dco_range [join $lines \n]]
        # four DCOs in one transient: 0.58 GB at tt (count and div benches)
        spice::run [list $deck] -weight block
        set text [exec python3 -m adpll.edges periods --vdd $vdd --skip $skip $data 2>@1]
        set fewest [spice::value $text fewest_periods]
        set longest [expr {[spice::value $text longest_ns] * 1e-9}]
        if {$fewest >= $least} {
            return [dict create bottom [expr {1e9 / [spice::value $text longest_ns]}] \
                top [expr {1e9 / [spice::value $text shortest_ns]}]]
        }
        if {$longest <= 0} {
            set stop [expr {2 * $stop}]
        } else {
            set stop [expr {$stop + ($least - $fewest + 1) * $longest * 1.2}]
        }
    }
    error "the DCO range run gave $fewest whole periods after [expr {$reruns + 1}] runs, need $least"
}
