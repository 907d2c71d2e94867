# Tap slice (one delay-line sample, its MDAC and sign switch) -- hand analysis: the parts.
#   (T1) area = MDAC array + switch row (estimated 10 % of the array) + one delay-line stage (D11)
package require oddtap::util
source [file join [file dirname [info script]] .. mdac size.tcl]
source [file join [file dirname [info script]] .. delayline size.tcl]
namespace eval ::tapslice {}
proc ::tapslice::size {{over {}}} {
    set m [mdac::size]
    set d [delayline::size]
    set am [dict get $m area]
    set area [expr {1.1*$am + [dict get $d sizes area]}]                        ;# (T1)
    return [dict create p {} figs [list \
        [list "MDAC array" $am um2 T1] \
        [list "tap slice area estimate" $area um2 T1]]]
}
