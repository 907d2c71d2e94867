section "weight memory (gcarray): short form of every bench, sign-off, faults"
# The short form: the pattern test (write through the drivers, one refresh period with refresh,
# read back through the sense latches) on the 9 x 2 core at ss/-40 C and ff/85 C (schematic)
# and ff/85 C (extracted); the offset Monte Carlo with 10 seeds; decay and disturb on the 9 x 2
# core; full DRC and LVS of the 9 x 8 core; the planted faults.  The full form
# (`oddtap run gcarray`) runs every corner and temperature on the 9 x 8 core.
set steps {
    size      {size gcarray}
    schematic {schematic gcarray}
    sim       {sim gcarray --short}
    layout    {layout gcarray}
    drc       {drc gcarray}
    lvs       {lvs gcarray}
    pex       {pex gcarray --short}
    views     {views gcarray}
    faults    {faults gcarray --short}
    datasheet {datasheet gcarray --short}
}
set t0 [clock seconds]
foreach {name args} $steps {
    lassign [oddtap {*}$args {*}$jopt] rc out
    ok "oddtap $args" [expr {$rc == 0}] "exit $rc: [lindex [split [string trim $out] \n] end]"
}
puts "gcarray short form: [expr {[clock seconds] - $t0}] s"
# every figure the short form measured, against the table (the points it ran)
set res [spec::results gcarray]
foreach r [spec::rows_for gcarray] {
    set id [dict get $r id]
    # the timer's and sequencer's rows are measured and held by t_46 (blocks/gcarray/ctrl)
    if {[string match mem.refresh_* $id] || [string match mem.seq_* $id]} continue
    set n 0
    foreach x $res {
        if {[dict get $x id] ne $id} continue
        incr n
        set m [dict get $x measured]
        set j [spec::judge [dict get $r op] [dict get $r limit] $m]
        ok "$id [dict get $x corner] [dict get $x temp] [dict get $x source]: $m [dict get $r op] [dict get $r limit] [dict get $r unit]" [expr {$j eq "info" || $j == 1}]
    }
    ok "$id measured" [expr {$n > 0}]
}
# the read-back passes on both netlists
foreach src {schematic pex} {
    set m ""
    foreach x $res { if {[dict get $x id] eq "mem.readback" && [dict get $x corner] eq "ff" && [dict get $x temp] eq "85" && [dict get $x source] eq $src} { set m [dict get $x measured] } }
    ok "mem.readback ff 85 $src: $m" [expr {$m eq "pass"}]
}
# the planted faults, each caught by its catcher
set ff [util::build gcarray faults.tsv]
foreach line [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {
    lassign [split $line \t] name exp seen caught
    if {$caught eq "info"} continue
    ok "fault caught: $name by $exp" [expr {$caught eq "yes"}] $seen
}
