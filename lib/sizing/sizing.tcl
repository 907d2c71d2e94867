# oddtap::sizing -- physical constants, device characterization from the kit models, tables.
#
# The hand analysis of every block is equations in Tcl (blocks/BLOCK/size.tcl).  Their device
# numbers come from the model files the benches load (libs.tech/combined/sky130.lib.spice):
#   - model parameters of the selected bin, evaluated by ngspice's `showmod` (toxe, cgdo, cjs,
#     jsws, ...), and operating-point quantities of a single device by `show` (vth, cgg, cbd);
#   - single-device DC tables (drain current against one bias), the way a designer reads a
#     device datasheet or a gm/ID chart;
#   - mismatch coefficients read as text from continuous/models_global.spice and
#     continuous/models_capacitors.spice.
# Results are cached per corner/temperature in build/char/.
package provide oddtap::sizing 0.1
package require oddtap::util
package require oddtap::spice

namespace eval ::sizing {
    variable k 1.380649e-23
    variable q 1.602176634e-19
    variable eps0 8.8541878128e-12
    variable epsox [expr {3.9 * 8.8541878128e-12}]
}

proc ::sizing::vT {tempC} { return [expr {$::sizing::k * ($tempC + 273.15) / $::sizing::q}] }

# Mismatch coefficient from the loaded model files (plain text): e.g. sw_mm_cmim,
# sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt.  Units as in the file (V*um, or 1*um for caps).
proc ::sizing::mm_coeff {name} {
    set f [file join [util::pdk_root] sky130A libs.tech combined continuous models_global.spice]
    foreach line [split [util::slurp $f] \n] {
        if {[regexp "^\\+\\s*$name\\s*=\\s*(\[-0-9.eE+\]+)" $line -> v]} { return $v }
    }
    util::fail "mismatch coefficient $name not found in $f"
}

# A numeric model parameter of the combined library's parameter files (e.g. sw_cap_mim_ca).
proc ::sizing::cap_param {name} {
    set f [file join [util::pdk_root] sky130A libs.tech combined continuous parameters_cap_nom.spice]
    foreach line [split [util::slurp $f] \n] {
        if {[regexp "^\\.param\\s+$name\\s*=\\s*\\x7b(-?\[0-9.\]+(\[eE\]\[-+\]?\[0-9\]+)?)" $line -> v]} { return $v }
    }
    util::fail "parameter $name not found in $f"
}

# Linear interpolation in a table {{x y} ...} sorted by x (binary search), clamped at the ends.
proc ::sizing::interp {tab x} {
    set n [llength $tab]
    if {$n == 0} { util::fail "empty table" }
    if {$x <= [lindex $tab 0 0]} { return [lindex $tab 0 1] }
    if {$x >= [lindex $tab end 0]} { return [lindex $tab end 1] }
    set lo 0; set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set m [expr {($lo + $hi) >> 1}]
        if {[lindex $tab $m 0] >= $x} { set hi $m } else { set lo $m }
    }
    lassign [lindex $tab $lo] x0 y0
    lassign [lindex $tab $hi] x1 y1
    return [expr {$y0 + ($y1-$y0)*($x-$x0)/double($x1-$x0)}]
}
# A table's log(|y|) (precompute once for repeated interp_log calls: exp([interp $lt $x])).
proc ::sizing::logtab {tab} {
    set lt {}
    foreach p $tab { lappend lt [list [lindex $p 0] [expr {log(max(abs([lindex $p 1]),1e-30))}]] }
    return $lt
}
# Log-linear interpolation (for currents spanning decades).
proc ::sizing::interp_log {tab x} {
    set lt {}
    foreach p $tab { lappend lt [list [lindex $p 0] [expr {log(max(abs([lindex $p 1]),1e-30))}]] }
    return [expr {exp([interp $lt $x])}]
}
# Solve tab(x) = y for x on a monotonic table (linear between points).
proc ::sizing::solve {tab y} {
    set n [llength $tab]
    for {set i 1} {$i < $n} {incr i} {
        lassign [lindex $tab [expr {$i-1}]] x0 y0
        lassign [lindex $tab $i] x1 y1
        if {($y0 - $y)*($y1 - $y) <= 0 && $y1 != $y0} {
            return [expr {$x0 + ($y - $y0)*($x1-$x0)/double($y1-$y0)}]
        }
    }
    return NA
}

# Read an ngspice wrdata file (wr_singlescale, wr_vecnames): returns dict col -> list.
proc ::sizing::read_wrdata {path} {
    set lines [split [string trim [util::slurp $path]] \n]
    set hdr [lindex $lines 0]
    set d [dict create]
    foreach h $hdr { dict set d $h {} }
    foreach l [lrange $lines 1 end] {
        foreach h $hdr v $l { dict lappend d $h $v }
    }
    return $d
}
proc ::sizing::table {wr xcol ycol} {
    set t {}
    foreach x [dict get $wr $xcol] y [dict get $wr $ycol] { lappend t [list $x $y] }
    return $t
}

# Characterize: run (cached) characterization decks.  specs is a list of dicts with keys
#   name, body (netlist + .control writing wrdata/echo lines), corner, temp; options (optional
#   .option line; default: the femtoamp settings of a DC characterization).
# Returns dict name -> {figures dict, dir}.
proc ::sizing::characterize {block specs {njobs 0}} {
    set jobs {}
    set out [dict create]
    foreach s $specs {
        set name [dict get $s name]
        set dir [util::build char $block $name]
        set key [dict get $s body][expr {[dict exists $s options] ? [dict get $s options] : ""}]
        set stamp [file join $dir stamp]
        if {[file exists $stamp] && [util::slurp $stamp] eq $key && [file exists [file join $dir done]]} {
            dict set out $name [list [spice::parse [util::slurp [file join $dir done]]] $dir]
            continue
        }
        file delete -force $dir
        file mkdir $dir
        set opt [expr {[dict exists $s options] ? [dict get $s options] : ".option gmin=1e-18 abstol=1e-18 reltol=1e-5"}]
        set deck [spice::deck $dir char [dict get $s corner] [dict get $s temp] [dict get $s body] options $opt]
        util::spit $stamp $key
        lappend jobs [dict create deck $deck block $block label "characterize $name" name $name]
    }
    if {[llength $jobs]} {
        foreach r [spice::run $jobs $njobs] {
            set name [dict get $r name]
            set dir [file dirname [dict get $r deck]]
            if {[dict get $r rc] != 0} {
                file delete -force $dir
                util::fail "characterization $name failed (see ngspice log): [lindex [split [dict get $r log] \n] end-1]"
            }
            util::spit [file join $dir done] [dict get $r log]
            dict set out $name [list [dict get $r figures] $dir]
        }
    }
    return $out
}

# A design rule from the kit's Magic tech file, by its rule name in the message, e.g.
# capm.1 -> 1.0 (um).  The tech file's distances are in nm.
proc ::sizing::rule {name} {
    set f [file join [util::pdk_root] sky130A libs.tech magic sky130A.tech]
    # a rule may continue on the next line (trailing backslash): join those first
    foreach line [split [string map [list "\\\n" " "] [util::slurp $f]] \n] {
        if {[regexp "^\\s*(width|spacing|surround)\\s.*?\\s(\\d+)\\s.*\\($name\[ )\]" $line -> kind v]} {
            return [expr {$v/1000.0}]
        }
    }
    util::fail "design rule $name not found in $f"
}

# Text report of a block's hand figures: dict with figs {{figure value unit equation} ...}.
proc ::sizing::report {block r} {
    set o "$block hand analysis\n"
    foreach f [dict get $r figs] {
        lassign $f name v u eq
        append o [format "  %-66s %12s %-4s (%s)\n" $name [util::fmt $v 4] $u $eq]
    }
    return $o
}

# A numeric parameter of the combined library's resistor parameter file (e.g.
# sw_sky130_fd_pr__res_xhigh_po_rs), as cap_param for capacitors.
proc ::sizing::res_param {name} {
    set f [file join [util::pdk_root] sky130A libs.tech combined continuous parameters_res_nom.spice]
    foreach line [split [util::slurp $f] \n] {
        if {[regexp "^\\.param\\s+$name\\s*=\\s*\\x7b(-?\[0-9.\]+(\[eE\]\[-+\]?\[0-9\]+)?)" $line -> v]} { return $v }
    }
    util::fail "parameter $name not found in $f"
}
