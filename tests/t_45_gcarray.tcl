section "memory array: transistor-level write / one refresh period / read-back (8x8)"
foreach src {schematic pex} {
    lassign [oddtap sim gcarray --short --source $src {*}$jopt] rc out
    ok "oddtap sim gcarray --short --source $src" [expr {$rc == 0}] [lindex [split [string trim $out] \n] end]
}
set r [spec::row mem.readback]
set res [spec::results gcarray]
foreach p [spec::points $r] {
    lassign $p c t s
    set m ""
    foreach x $res {
        if {[dict get $x id] eq "mem.readback" && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} { set m [dict get $x measured] }
    }
    ok "mem.readback $c $t $s: $m == pass" [expr {$m eq "pass"}]
}
# the read-back check fails when the data is really lost: 5 ms without refresh at ff, 85 C
source [file join $root blocks gcarray block.tcl]
set words [lindex $gcarray::blk::patterns 0]
set d [spice::deck [util::build gcarray sim_lost] readback ff 85 \
    [gcarray::blk::body [gaincell::blk::netlist schematic] $words 5e-3] options [gaincell::blk::sim_options]]
set j [lindex [spice::run [list [dict create deck $d block gcarray label "read-back after 5 ms (no refresh)"]] $::jobs] 0]
set got [gcarray::blk::readback [dict get $j log] [dict get [gaincell::blk::sizes] v_ref]]
ok "read-back check fails after 5 ms without refresh (ff, 85 C)" [expr {$got ne $words && $got ne "NA"}] "read $got"
skip "mem.fault_open_refresh" "the opened refresh path is planted in the gcarray layout, not built yet"
