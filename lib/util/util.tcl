# oddtap::util -- paths, errors, progress, small file helpers shared by every package.
package provide oddtap::util 0.1

namespace eval ::util {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable blocks {gaincell gcarray mdac delayline chargeamp tapslice filter clkgen}
    variable corners {tt ss ff fs sf}
}

# A user-facing error: one line naming the cause, exit code 2.
# Raised as a Tcl error with -errorcode ODT so the CLI prints it and exits 2.
proc ::util::fail {msg} {
    return -code error -errorcode {ODT USER} $msg
}

proc ::util::root {} { return $::util::root }
# Generated output goes under build/ (ODT_BUILD overrides it, e.g. for tests of bad input).
proc ::util::build {args} {
    if {[info exists ::env(ODT_BUILD)] && $::env(ODT_BUILD) ne ""} { return [file join $::env(ODT_BUILD) {*}$args] }
    return [file join $::util::root build {*}$args]
}

# Progress on stderr: block, corner, temperature, step.
proc ::util::progress {block what args} {
    set t [clock format [clock seconds] -format %H:%M:%S]
    puts stderr "\[$t\] $block: $what[expr {[llength $args] ? " [join $args { }]" : ""}]"
    flush stderr
}

proc ::util::slurp {path} {
    set f [open $path r]; set d [read $f]; close $f; return $d
}

# Write a file atomically: write PATH.tmp then rename, so nothing half-written
# is ever left under its real name.
proc ::util::spit {path data} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]; puts -nonewline $f $data; close $f
    file rename -force $tmp $path
}

# Require an external tool on PATH.
proc ::util::need_tool {name} {
    if {[auto_execok $name] eq ""} { fail "missing tool: '$name' is not on PATH" }
}

proc ::util::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set (it must point at the folder holding sky130A)"
    }
    set p [file join $::env(PDK_ROOT) sky130A]
    if {![file isdirectory $p]} { fail "PDK not found: $p does not exist" }
    return $::env(PDK_ROOT)
}

proc ::util::models_lib {} {
    set f [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $f]} { fail "PDK model library missing: $f" }
    return $f
}

proc ::util::check_block {b} {
    if {$b ni $::util::blocks} { fail "unknown block '$b' (blocks: [join $::util::blocks {, }])" }
}
proc ::util::check_corner {c} {
    if {$c ni $::util::corners} { fail "unknown corner '$c' (corners: [join $::util::corners {, }])" }
}
proc ::util::check_temp {t} {
    if {![string is double -strict $t] || $t < -55 || $t > 125} {
        fail "temperature '$t' out of range (-55..125 C)"
    }
}

# Number formatting with engineering suffix-free significant digits.
proc ::util::fmt {x {sig 4}} {
    if {![string is double -strict $x]} { return $x }
    if {$x == 0} { return 0 }
    if {abs($x) >= 1e6 || abs($x) < 1e-4} { return [format %.[expr {$sig-1}]e $x] }
    set e [expr {int(floor(log10(abs($x))))}]
    set d [expr {max(0, $sig - 1 - $e)}]
    if {$d > 8} { return [format %.[expr {$sig-1}]e $x] }
    return [format %.${d}f $x]
}

# Run a command list, capture combined output; returns {rc output}.
proc ::util::run {cmd {dir .}} {
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}$cmd 2>@1} out opts]
    cd $here
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [list [lindex $ec 2] $out] }
        if {[lindex $ec 0] eq "NONE"} { return [list 0 $out] }
        return [list 1 $out]
    }
    return [list 0 $out]
}
