# lib/signoff/lvs.tcl -- netgen LVS runner and strict result parser (plain tclsh 8.6).
#
#   signoff::lvs::run LAYSPICE LAYCELL SCHSPICE SCHCELL OUTPREFIX
#       runs netgen (sky130A setup, -json), writes OUTPREFIX.out/.json/.log,
#       returns the dict of parse.
#   signoff::lvs::parse OUT.out OUT.json ?LOG?
#       -> dict {clean 0|1 reasons {...}}
# netgen's exit code and "Circuits match uniquely" are NOT trusted: property
# errors, pin mismatches and black-boxed cells all still print that line.

namespace eval signoff::lvs {
    variable setup [file join $::env(PDK_ROOT) sky130A libs.tech netgen sky130A_setup.tcl]
}

proc signoff::lvs::run {layspice laycell schspice schcell outprefix} {
    variable setup
    file mkdir [file dirname $outprefix]
    set out $outprefix.out
    set log $outprefix.log
    file delete -force $out $outprefix.json
    # netgen writes the JSON beside OUT as <root>.json
    catch {exec netgen -batch lvs "$layspice $laycell" "$schspice $schcell" \
               $setup $out -json >& $log}
    return [parse $out $outprefix.json $log]
}

# ---- minimal JSON reader (objects -> dict, arrays -> list, scalars -> string)
proc signoff::lvs::_json {text} {
    set pos 0
    set v [_jv $text pos]
    return $v
}
proc signoff::lvs::_ws {t posv} {
    upvar $posv pos
    while {$pos < [string length $t] && [string is space [string index $t $pos]]} { incr pos }
}
proc signoff::lvs::_jv {t posv} {
    upvar $posv pos
    _ws $t pos
    set c [string index $t $pos]
    switch -- $c {
        "\{" {
            incr pos; set d [dict create]
            _ws $t pos
            if {[string index $t $pos] eq "\}"} { incr pos; return $d }
            while 1 {
                _ws $t pos
                set k [_jv $t pos]
                _ws $t pos; incr pos                 ;# ':'
                dict set d $k [_jv $t pos]
                _ws $t pos
                set c [string index $t $pos]; incr pos
                if {$c eq "\}"} { return $d }
                if {$c ne ","} { error "json: expected , or \} at $pos" }
            }
        }
        "\[" {
            incr pos; set l {}
            _ws $t pos
            if {[string index $t $pos] eq "\]"} { incr pos; return $l }
            while 1 {
                lappend l [_jv $t pos]
                _ws $t pos
                set c [string index $t $pos]; incr pos
                if {$c eq "\]"} { return $l }
                if {$c ne ","} { error "json: expected , or \] at $pos" }
            }
        }
        "\"" {
            set s ""; incr pos
            while {[set ch [string index $t $pos]] ne "\""} {
                if {$ch eq "\\"} { incr pos; set ch [string index $t $pos] }
                if {$ch eq ""} { error "json: unterminated string" }
                append s $ch; incr pos
            }
            incr pos
            return $s
        }
        default {
            regexp -start $pos -- {[-+0-9.eEa-z]+} $t tok
            incr pos [string length $tok]
            return $tok
        }
    }
}

proc signoff::lvs::parse {out json {log ""}} {
    set reasons {}
    if {![file exists $out]} {
        return [dict create clean 0 reasons [list "no netgen output $out"]]
    }
    set fh [open $out]; set txt [read $fh]; close $fh
    set ltxt ""
    if {$log ne "" && [file exists $log]} { set fh [open $log]; set ltxt [read $fh]; close $fh }
    # --- text report
    foreach {pat why} {
        {Property errors were found}          {property errors}
        {Netlists do not match}               {netlists do not match}
        {Top level cell failed pin matching}  {top level pin matching failed}
        {\*\*Mismatch\*\*}                    {pin table mismatch}
        {[Cc]ell pin lists for .* altered}    {pin lists altered}
    } {
        if {[regexp -- $pat $txt]} { lappend reasons $why }
    }
    foreach t [list $txt $ltxt] {
        # (same line may appear in both files; reasons are de-duplicated below)
        foreach line [split $t \n] {
            if {![regexp -nocase {black[ -]?box|placeholder|has no contents|undefined subcircuit} $line]} continue
            # "Creating placeholder cell definition." follows "Call to undefined
            # subcircuit NAME", which carries the name
            if {[regexp {^Creating placeholder cell definition} $line]} continue
            # PDK primitives (sky130_fd_pr__*) are always placeholders; any other
            # cell named here is one of ours that netgen could not compare.
            set named [regexp -all -inline {(?:cell|subcircuit) (\S+)} $line]
            set ours 1
            if {[llength $named]} {
                set ours 0
                foreach {- n} $named { if {![string match sky130_fd_pr__* $n]} { set ours 1 } }
            }
            if {$ours} { lappend reasons "black box: [string trim $line]" }
        }
    }
    if {![regexp {Final result:([^\n]*)} $txt -> fin]} {
        lappend reasons "no final result in $out"
    } elseif {![regexp {Circuits match} $fin]} {
        lappend reasons "final result: [string trim $fin]"
    }
    # an empty cell is "not checked" yet the pin table can still look equivalent
    foreach t [list $txt $ltxt] {
        foreach line [split $t \n] {
            if {[regexp {Circuit (sky130_fd_pr__\S+) contains no devices} $line]} continue
            if {[regexp {has no elements|contains no devices|Not checked} $line]} {
                lappend reasons "empty cell: [string trim $line]"
            }
        }
    }
    # --- JSON report
    if {![file exists $json]} {
        lappend reasons "no JSON $json"
    } else {
        set fh [open $json]; set j [read $fh]; close $fh
        if {[catch {set cells [_json $j]} err]} {
            lappend reasons "JSON parse error: $err"
            set cells {}
        }
        set compared 0
        foreach c $cells {
            if {[dict exists $c devices]} { incr compared }
            set nm [expr {[dict exists $c name] ? [join [dict get $c name] /] : "?"}]
            foreach k {badnets badelements properties} {
                if {[dict exists $c $k] && [llength [dict get $c $k]] > 0} {
                    lappend reasons "$nm: $k ([llength [dict get $c $k]])"
                }
            }
            if {[dict exists $c pins]} {
                lassign [dict get $c pins] p1 p2
                if {[lsort $p1] ne [lsort $p2]} {
                    lappend reasons "$nm: pin lists differ {$p1} vs {$p2}"
                }
            }
            if {[dict exists $c devices]} {
                lassign [dict get $c devices] d1 d2
                if {[lsort $d1] ne [lsort $d2]} { lappend reasons "$nm: device counts differ {$d1} vs {$d2}" }
                if {[llength $d1] == 0 || [llength $d2] == 0} {
                    lappend reasons "$nm: cell has no contents (black box)"
                }
            }
        }
    }
    if {[info exists compared] && $compared == 0} { lappend reasons "JSON: no cell compared" }
    set reasons [lsort -unique $reasons]
    return [dict create clean [expr {[llength $reasons] == 0}] reasons $reasons]
}

# command line: tclsh lvs.tcl LAYSPICE LAYCELL SCHSPICE SCHCELL OUTPREFIX
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set r [signoff::lvs::run {*}$argv]
    puts "clean [dict get $r clean]"
    foreach x [dict get $r reasons] { puts "  $x" }
    exit [expr {![dict get $r clean]}]
}
