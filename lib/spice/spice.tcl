# oddtap::spice -- ngspice deck writer, parallel runner and measurement parser.
#
# A deck is written by the block's bench generator as a netlist body plus a .control
# section; this package wraps it with the corner library, temperature and options,
# runs decks in parallel with progress on stderr and returns the figures each deck
# printed as lines "@@ name value" (a measurement that failed prints no line and
# comes back as NA).
package provide oddtap::spice 0.1
package require oddtap::util

namespace eval ::spice {
    variable jobs 0
}

proc ::spice::cores {} {
    if {![catch {exec nproc} n] && [string is integer -strict $n]} { return $n }
    return 2
}

# Corner name -> section of libs.tech/combined/sky130.lib.spice.
# mc=1 selects the mismatch section (tt_mm, ss_mm, ...).
proc ::spice::libsection {corner {mc 0}} {
    util::check_corner $corner
    return [expr {$mc ? "${corner}_mm" : $corner}]
}

# Write a deck: DIR/NAME.spice.  body is netlist + .control text (no .end).
# opts: mc (0/1), seed (integer), options (extra .option text).
proc ::spice::deck {dir name corner temp body args} {
    array set o {mc 0 seed 1 options ""}
    array set o $args
    util::check_temp $temp
    file mkdir $dir
    set lib [util::models_lib]
    set spinit [file join [util::pdk_root] sky130A libs.tech ngspice spinit]
    if {![file exists [file join $dir .spiceinit]]} {
        # one thread per ngspice: the runner parallelizes over decks instead
        set s "[util::slurp $spinit]\nset num_threads=1\n"
        util::spit [file join $dir .spiceinit] $s
    }
    set hdr "* oddtap-sizer deck $name: corner $corner[expr {$o(mc) ? "_mm seed $o(seed)" : ""}], $temp C\n"
    append hdr ".lib $lib [libsection $corner $o(mc)]\n"
    append hdr ".temp $temp\n"
    if {$o(mc)} { append hdr ".option seed=$o(seed)\n" }
    if {$o(options) ne ""} { append hdr "$o(options)\n" }
    set path [file join $dir $name.spice]
    util::spit $path "$hdr\n$body\n.end\n"
    return $path
}

# Parse "@@ name value" lines from ngspice output.
proc ::spice::parse {log} {
    set d [dict create]
    foreach line [split $log \n] {
        if {[regexp {^@@\s+(\S+)\s+(\S+)} $line -> k v]} {
            if {![string is double -strict $v]} { set v NA }
            dict set d $k $v
        }
    }
    return $d
}

# Run a list of jobs in parallel.  Each job is a dict with keys
#   deck (path), block, label (progress text).
# Returns a list of dicts: job + rc, log, figures.
proc ::spice::run {jobs {njobs 0}} {
    util::need_tool ngspice
    if {$njobs <= 0} { set njobs [cores] }
    variable state
    array unset state
    set pending $jobs
    set running 0
    set results {}
    set total [llength $jobs]
    set done 0
    set ::spice::wake 0
    while {[llength $pending] || $running} {
        while {$running < $njobs && [llength $pending]} {
            set j [lindex $pending 0]; set pending [lrange $pending 1 end]
            set deck [dict get $j deck]
            set dir [file dirname $deck]
            set here [pwd]; cd $dir
            set ch [open |[list ngspice -b [file tail $deck] 2>@1] r]
            cd $here
            fconfigure $ch -blocking 0 -buffering line
            set state($ch) [list $j ""]
            fileevent $ch readable [list ::spice::_read $ch]
            incr running
            util::progress [dict get $j block] "sim start" [dict get $j label]
        }
        vwait ::spice::wake
        foreach ch [array names state] {
            lassign $state($ch) j log
            if {[dict exists $j _done]} {
                incr running -1; incr done
                dict unset j _done
                set rc [dict get $j rc]
                set figs [parse $log]
                # ngspice errors that leave a run meaningless
                if {[regexp -line {^(Error|ERROR)[: ].*$} $log m] && $rc == 0} { set rc 1; dict set j error $m }
                dict set j log $log
                dict set j figures $figs
                dict set j rc $rc
                util::spit [file rootname [dict get $j deck]].log $log
                util::progress [dict get $j block] "sim done ($done/$total)" [dict get $j label] \
                    [expr {$rc ? "rc=$rc" : ""}]
                lappend results $j
                unset state($ch)
            }
        }
    }
    return $results
}

proc ::spice::_read {ch} {
    variable state
    lassign $state($ch) j log
    append log [read $ch]
    if {[eof $ch]} {
        fconfigure $ch -blocking 1
        set rc [catch {close $ch} msg opts]
        set code 0
        if {$rc} {
            set ec [dict get $opts -errorcode]
            set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
        }
        dict set j rc $code
        dict set j _done 1
        set state($ch) [list $j $log]
        set ::spice::wake 1
        return
    }
    set state($ch) [list $j $log]
}

# Helper for decks: the control-section lines that print figures.
proc ::spice::echo_figs {names} {
    set out ""
    foreach n $names { append out "echo \"@@ $n \$&$n\"\n" }
    return $out
}

# ---------------------------------------------------------------- composing netlists
# The port names of subckt CELL in FILE, in order (continuation lines joined, parameters left
# out); {} when the file has no such subckt.  FILE may be a path or the netlist text itself
# (text: a string holding a newline).
proc ::spice::subckt_pins {file cell} {
    set txt [expr {[string first \n $file] >= 0 ? $file : [util::slurp $file]}]
    set txt [string map {"\n+" " "} $txt]
    foreach line [split $txt \n] {
        if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $cell]\\s+(.*)$" $line -> rest]} {
            set out {}
            foreach w $rest { if {[string first = $w] < 0} { lappend out $w } }
            return $out
        }
    }
    return {}
}

# An instance line NAME of subckt CELL (defined in FILE, a path or netlist text) by port name:
# nets is a dict port -> net (port names compared in lower case); every port must be given.
# The one place the benches that compose blocks from their own netlists (the filter's, whose
# blocks come as schematic or extracted netlists with their ports in differing orders) wire a
# subckt by its ports.
proc ::spice::inst {name file cell nets} {
    set pins [subckt_pins $file $cell]
    if {![llength $pins]} { util::fail "no .subckt $cell in [expr {[string first \n $file] >= 0 ? "the netlist text" : $file}]" }
    set lc [dict create]
    dict for {k v} $nets { dict set lc [string tolower $k] $v }
    set o $name
    foreach p $pins {
        set p [string tolower $p]
        if {![dict exists $lc $p]} { util::fail "no net for port $p of $cell" }
        append o " [dict get $lc $p]"
    }
    return "$o $cell"
}
