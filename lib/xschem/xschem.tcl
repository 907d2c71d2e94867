# oddtap::xschem -- writes xschem schematics and symbols from a device list, and netlists them.
#
# A block's schematic is described as
#   ports:   list of {name dir}            dir = in | out | inout
#   devices: list of {sym name attrs pins} sym = e.g. sky130_fd_pr/nfet_01v8_lvt.sym (or a
#            project symbol path), attrs = "W=0.42 L=0.15 ...", pins = dict pin -> net.
# Every device terminal gets a lab_pin with its net, so the drawing is a netlist-like
# schematic that xschem netlists exactly.
package provide oddtap::xschem 0.1
package require oddtap::util

namespace eval ::xschem {
    # Terminal offsets of the kit symbols at rotation 0 (FLOW-NOTES).
    variable pinxy
    array set pinxy {
        nmos {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        pmos {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        cap  {c0 {0 -30} c1 {0 30}}
        res  {P {0 -30} M {0 30} B {-20 0}}
    }
    variable header "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

proc ::xschem::kind {sym} {
    if {[string match *nfet* $sym]} { return nmos }
    if {[string match *pfet* $sym]} { return pmos }
    if {[string match *cap_mim* $sym]} { return cap }
    if {[string match *sky130_fd_pr/res_* $sym]} { return res }
    return sub
}

# Write BLOCK.sch.  subsyms: dict sym -> ordered pin list, for project sub-block symbols.
proc ::xschem::sch {path ports devices {subsyms {}}} {
    variable pinxy
    variable header
    set out $header
    set x 0; set y 0
    # ports on the left column
    set py 0
    foreach p $ports {
        lassign $p name dir
        set s [dict get {in ipin.sym out opin.sym inout iopin.sym} $dir]
        append out "C {$s} -400 $py 0 0 {name=p_$name lab=$name}\n"
        append out "C {lab_pin.sym} -400 $py 0 0 {name=l_p_$name sig_type=std_logic lab=$name}\n"
        incr py 20
    }
    # rows of 8 devices; a project symbol with many pins (at -80, j*20) needs a taller row
    set ystep 200
    foreach pl [dict values $subsyms] { set ystep [expr {max($ystep, ([llength $pl] + 2) * 20)}] }
    set i 0
    foreach d $devices {
        lassign $d sym name attrs pins
        set k [kind $sym]
        set x [expr {($i % 8) * 200}]
        set y [expr {($i / 8) * $ystep}]
        append out "C {$sym} $x $y 0 0 {name=$name $attrs}\n"
        if {$k eq "sub"} {
            set order [dict get $subsyms $sym]
            set j 0
            foreach pn $order {
                # project symbols put pin j at (-80, j*20-...) : see sym below
                set px [expr {$x - 80}]
                set pyy [expr {$y + $j * 20}]
                append out "C {lab_pin.sym} $px $pyy 0 0 {name=l_${name}_$pn sig_type=std_logic lab=[dict get $pins $pn]}\n"
                incr j
            }
        } else {
            foreach {pn off} $pinxy($k) {
                if {![dict exists $pins $pn]} { util::fail "device $name: no net for pin $pn" }
                lassign $off dx dy
                append out "C {lab_pin.sym} [expr {$x+$dx}] [expr {$y+$dy}] 0 0 {name=l_${name}_$pn sig_type=std_logic lab=[dict get $pins $pn]}\n"
            }
        }
        incr i
    }
    util::spit $path $out
    return $path
}

# A box symbol for a block: pins along the left edge at (-80, j*20), in port order.
proc ::xschem::sym {path ports} {
    variable header
    set n [llength $ports]
    set h [expr {max(40, $n * 20)}]
    set out "v {xschem version=3.4.7 file_version=1.2}\nG {}\n"
    append out "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=X1\"\n}\nV {}\nS {}\nE {}\n"
    append out "B 4 -60 -10 60 [expr {$h - 10}] {}\n"
    set j 0
    foreach p $ports {
        lassign $p name dir
        set yy [expr {$j * 20}]
        append out "L 4 -80 $yy -60 $yy {}\n"
        append out "B 5 -82.5 [expr {$yy-2.5}] -77.5 [expr {$yy+2.5}] {name=$name dir=$dir}\n"
        append out "T {$name} -55 [expr {$yy-6}] 0 0 0.2 0.2 {}\n"
        incr j
    }
    append out "T {@symname} -50 [expr {$h - 5}] 0 0 0.2 0.2 {}\nT {@name} -50 -25 0 0 0.2 0.2 {}\n"
    util::spit $path $out
    return $path
}

# Netlist a schematic.  lvs=1 gives the LVS form (W L nf m only), lvs=0 the simulation
# form (with ad/as/pd/ps, so junction leakage and capacitance are simulated).
proc ::xschem::netlist {schpath outdir name {lvs 0}} {
    util::need_tool xschem
    set rc [file join [util::pdk_root] sky130A libs.tech xschem xschemrc]
    file mkdir $outdir
    set tcl "set lvs_netlist $lvs; set top_subckt 1; set top_is_subckt 1; set bespice_listen_port {}; set spiceprefix 1"
    set lib [file dirname [file normalize $schpath]]
    append tcl "; append XSCHEM_LIBRARY_PATH :$lib"
    # written into a folder of its own, then renamed into place: a deck that another process
    # (the CI's early start, tests/prefetch_filter.tcl) loads meanwhile reads the old or the new
    # netlist whole, never half of one
    set tmp [file join $outdir .xschem[pid]]
    file delete -force $tmp
    file mkdir $tmp
    set cmd [list xschem -n -s -q -x -r --rcfile $rc --tcl $tcl -o $tmp --netlist_filename $name.spice $schpath]
    lassign [util::run $cmd $lib] code out
    set f [file join $outdir $name.spice]
    set t [file join $tmp $name.spice]
    set made [file exists $t]
    if {$code == 0 && $made} { file rename -force $t $f }
    file delete -force $tmp
    if {[regexp -line {Symbol not found.*$} $out m]} { util::fail "xschem: $m" }
    if {$code != 0 || !$made} { util::fail "xschem netlisting of $schpath failed: [lindex [split $out \n] end]" }
    return $f
}
