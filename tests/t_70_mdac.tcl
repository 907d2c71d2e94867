section "MDAC: short form of every bench, sign-off, faults"
set t0 [clock seconds]
# bad input first (nothing of the design point is touched by it)
lassign [oddtap_err size mdac --bits 1] rc err
ok "oddtap size mdac --bits 1: exit 2, one line" [expr {$rc == 2 && [string match "*--bits*" [lindex [split $err \n] end]]}] "rc=$rc '[lindex [split $err \n] end]'"
set steps {
    size      {size mdac --bits 8}
    schematic {schematic mdac}
    sim       {sim mdac --short}
    layout    {layout mdac}
    drc       {drc mdac}
    lvs       {lvs mdac}
    pex       {pex mdac --short}
    views     {views mdac}
    faults    {faults mdac --short}
    datasheet {datasheet mdac --short}
}
set out_size ""
foreach {name args} $steps {
    lassign [oddtap {*}$args {*}$jopt] rc out
    if {$name eq "size"} { set out_size $out }
    ok "oddtap $args" [expr {$rc == 0}] "exit $rc: [lindex [split [string trim $out] \n] end]"
}
# the sizing prints the unit with the simulated model's coefficient and the libs.ref one beside it
ok "size: unit from the combined model, libs.ref figures beside it" \
    [expr {[regexp {unit capacitor side \(capm.1 1.0 um; matching needs 0.300 um\)\s+1.000 um} $out_size] && \
           [regexp {3-sigma error of the full-scale weight with libs.ref\s+1.166 LSB} $out_size] && [string match "*R_on*W*" $out_size]}]
# every measured figure of the table, one test per row and point
set res [spec::results mdac]
foreach r [spec::rows_for mdac] {
    foreach p [spec::points $r] {
        lassign $p c t s
        set m ""
        foreach x $res {
            if {[dict get $x id] eq [dict get $r id] && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $s} {
                set m [dict get $x measured]
            }
        }
        set j [expr {$m eq "" ? 0 : [spec::judge [dict get $r op] [dict get $r limit] $m]}]
        ok "[dict get $r id] $c $t $s: $m [dict get $r op] [dict get $r limit] [dict get $r unit]" [expr {$j eq "info" || $j == 1}]
    }
}
# the planted faults, each caught by its catcher
set ff [util::build mdac faults.tsv]
set nf 0
foreach line [lrange [split [string trim [util::slurp $ff]] \n] 1 end] {
    lassign [split $line \t] name exp seen caught
    if {$caught eq "info"} continue
    incr nf
    ok "fault caught: $name by $exp" [expr {$caught eq "yes"}] $seen
}
ok "faults: the spec fault, four layout faults, the control and the placement swap" [expr {$nf == 7}] "$nf rows"
# hand against simulation: the hand figures are bounds the simulation must not exceed, within reason
source [file join $root blocks mdac block.tcl]
set s [mdac::blk::sizes]
set get {apply {{id c t src} {
    foreach x [spec::results mdac] {
        if {[dict get $x id] eq $id && [dict get $x corner] eq $c && [dict get $x temp] eq $t && [dict get $x source] eq $src} { return [dict get $x measured] }
    }
    return NA
}}}
set rp [expr {[dict get $s rmax]*(2.0/[dict get $s wsh] + 1.0/[lindex [dict get $s wb] end])/1e3}]
set rm [{*}$get mdac.ron_path fs -40 schematic]
ok "switch path R at fs -40 C: simulated $rm kohm within 0.5..1.0 of the hand bound [format %.3g $rp]" [expr {[string is double -strict $rm] && $rm <= $rp && $rm >= 0.5*$rp}]
set kn [{*}$get mdac.ktc_noise tt 85 schematic]
ok "kT/C: simulated $kn LSB within 0.5..1.0 of the hand bound [format %.3g [dict get $s ktc]]" [expr {[string is double -strict $kn] && $kn <= [dict get $s ktc] && $kn >= 0.5*[dict get $s ktc]}]
set su [{*}$get mdac.unit_sigma tt 27 schematic]
ok "Monte Carlo unit sigma $su % within 0.6..1.8 of hand [format %.3f [expr {[dict get $s su]*100}]] %" [expr {[string is double -strict $su] && $su >= 0.6*[dict get $s su]*100 && $su <= 1.8*[dict get $s su]*100}]
set cx [{*}$get mdac.c_unit tt 27 pex]
ok "extracted unit $cx fF within 10 % of hand C_u,eff [format %.4g [expr {[dict get $s cue]*1e15}]] fF" [expr {[string is double -strict $cx] && abs($cx/([dict get $s cue]*1e15) - 1) < 0.1}]
set ar [{*}$get mdac.area - - layout]
ok "drawn area $ar um2 against the frame equation M16 [format %.1f [dict get $s area_total]] um2 (1 %)" [expr {[string is double -strict $ar] && abs($ar/[dict get $s area_total] - 1) < 0.01}]
ok "common-centroid report: every bit at the array centroid" [regexp {bp7: 128 units.*offset 0.0000 um} [util::slurp [util::build mdac layout common_centroid.txt]]]
set ran [util::slurp [util::build mdac cace ran.txt]]
ok "CACE datasheet ran end to end" [string match "CACE *status pass*" $ran] $ran
lassign [oddtap check mdac] rc out
ok "oddtap check mdac passes and shows the unit capacitor" [expr {$rc == 0 && [string match "*-- unit capacitor: chosen W = L = 1.0 um*libs.ref*" $out]}] [lindex [split [string trim $out] \n] end]
puts "   (MDAC flow took [expr {[clock seconds] - $t0}] s)"
