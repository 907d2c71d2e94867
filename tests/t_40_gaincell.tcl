section "gain cell: short form of every bench, sign-off, faults"
set steps {
    size      {size gaincell}
    schematic {schematic gaincell}
    sim       {sim gaincell --short}
    layout    {layout gaincell}
    drc       {drc gaincell}
    lvs       {lvs gaincell}
    pex       {pex gaincell --short}
    views     {views gaincell}
    faults    {faults gaincell --short}
    datasheet {datasheet gaincell --short}
}
set t0 [clock seconds]
foreach {name args} $steps {
    lassign [oddtap {*}$args {*}$jopt] rc out
    ok "oddtap $args" [expr {$rc == 0}] "exit $rc: [lindex [split [string trim $out] \n] end]"
}
# every measured figure of the table, one test per row and point
set res [spec::results gaincell]
foreach r [spec::rows_for gaincell] {
    foreach p [spec::points $r] {
        lassign $p c t s
        set m ""
        foreach x $res {
            if {[dict get $x id] eq [dict get $r id] && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} {
                set m [dict get $x measured]
            }
        }
        set j [expr {$m eq "" ? 0 : [spec::judge [dict get $r op] [dict get $r limit] $m]}]
        ok "[dict get $r id] $c $t $s: $m [dict get $r op] [dict get $r limit] [dict get $r unit] (brief [dict get $r brief])" [expr {$j eq "info" || $j == 1}]
    }
}
# the planted faults, each caught by its catcher
set ff [util::build gaincell faults.tsv]
foreach line [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {
    lassign [split $line \t] name exp seen caught
    if {$caught eq "info"} continue
    ok "fault caught: $name by $exp" [expr {$caught eq "yes"}] $seen
}
set ran [util::slurp [util::build gaincell cace ran.txt]]
ok "CACE datasheet ran end to end" [string match "CACE *status pass*" $ran] $ran
set cf [util::build gaincell cace_figures.tsv]
ok "CACE figures recorded" [expr {[file exists $cf] && [llength [split [string trim [util::slurp $cf]] \n]] >= 10}]
lassign [oddtap check gaincell] rc out
ok "oddtap check gaincell passes" [expr {$rc == 0}] [lindex [split [string trim $out] \n] end]
puts "   (gain-cell flow took [expr {[clock seconds] - $t0}] s)"
# the area sweep, short form: three refresh periods, each with its hand retention and the hold
# bench at its worst corner; the hand analysis must stay on the safe side of the simulation
set t1 [clock seconds]
lassign [oddtap size gaincell --sweep --short {*}$jopt] rc out
ok "oddtap size gaincell --sweep --short" [expr {$rc == 0}] [lindex [split [string trim $out] \n] end]
set rows {}
foreach line [split $out \n] {
    if {[regexp {^\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)\s+(-?[0-9.]+)\s+([0-9.]+)\s.*\s(\S+)\s+(\S+)$} $line -> T lw cf vw a hr sr]} {
        lappend rows [list $T $lw $cf $a $hr $sr]
    }
}
ok "sweep: three periods sized" [expr {[llength $rows] == 3}] $rows
foreach r $rows {
    lassign $r T lw cf a hr sr
    ok "sweep $T us: hand retention $hr us, simulated $sr us, hand 0.4 to 1.1 of simulated" \
        [expr {[string is double -strict $hr] && [string is double -strict $sr] && $hr >= 0.4*$sr && $hr <= 1.1*$sr}]
}
ok "sweep: 2 ms needs added capacitance, 5 us none" [expr {[llength $rows] == 3 && [lindex $rows 2 2] > 0 && [lindex $rows 0 2] == 0}] $rows
ok "sweep: plot written" [file exists [util::build gaincell_sweep sweep.png]]
puts "   (sweep took [expr {[clock seconds] - $t1}] s)"
# the committed small views are the ones the flow draws today (timestamps aside)
foreach {f gen} [list gaincell.sch xschem/gaincell.sch gaincell.sym xschem/gaincell.sym \
        gaincell.mag layout/gaincell.mag gc8x8.lef views/gc8x8.lef gc8x8.v views/gc8x8.v] {
    set a [file join $root blocks gaincell views $f]
    set b [util::build gaincell $gen]
    set strip {apply {{t} {join [lsearch -all -inline -not -regexp [split $t \n] {^(timestamp|#)}] \n}}}
    ok "committed view $f is current (make views)" [expr {[file exists $a] && [file exists $b] && \
        [{*}$strip [util::slurp $a]] eq [{*}$strip [util::slurp $b]]}]
}
