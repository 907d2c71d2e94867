# Clock/phase generator (issue 11): the tool's verbs for this block (size, schematic, sim,
# layout, drc, lvs, pex, views, faults, datasheet).  Everything goes under build/clkgen/; the
# figures are recorded in build/clkgen/results.tsv against spec/table.tsv (rows clk.*).
#
# Cells: clkdig (sky130_fd_sc_hd cells by reference, placed and routed by ORFS from the RTL of
# blocks/clkgen/rtl.tcl; the routed DEF is committed in blocks/clkgen/views/), clkls_slice (our
# level shifter with its slow-fall output), clkls (nine slices), clkgen (the top: clkdig, a
# routing channel, clkls).
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::xschem
package require oddtap::magic
package require oddtap::signoff
source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] rtl.tcl]
source [file join [file dirname [info script]] flow.tcl]

namespace eval ::clkgen::blk {}

proc ::clkgen::blk::dir {args} { return [util::build clkgen {*}$args] }

# ---------------------------------------------------------------- size
proc ::clkgen::blk::size {opts} {
    set r [clkgen::size {} [dict get $opts jobs]]
    # the level shifter's nfets: whole fingers of the leaf's 0.76 um (E4 rounded up)
    set s [dict get $r sizes]
    dict set s wn [expr {0.76*ceil([dict get $s wn]/0.76 - 1e-9)}]
    dict set r sizes $s
    foreach f [glob -nocomplain -directory [dir] *] {
        if {[file tail $f] ni {flow}} { file delete -force $f }
    }
    util::spit [dir sizes.tcl] "[list set sizes $s]\n[list set hand [dict get $r hand]]\n[list set p [dict get $r p]]\n[list set ph [dict get $r ph]]\n"
    set rep [sizing::report clkgen $r]
    append rep [timing_table [dict get $r ph]]
    util::spit [dir size.txt] $rep
    puts -nonewline $rep
    return $r
}

proc ::clkgen::blk::sizes {{what sizes}} {
    set f [dir sizes.tcl]
    if {![file exists $f]} { size [dict create jobs 0] }
    set sizes {}; set hand {}; set p {}; set ph {}
    source $f
    return [set $what]
}

# The timing table as text: every output, its window in ticks and ns, its level, its load.
proc ::clkgen::blk::timing_table {ph} {
    set tt [dict get $ph T_tick]
    set o "timing table (T = [format %.0f [expr {[dict get $ph T]*1e9}]] ns, N = [dict get $ph N] ticks of [format %.0f [expr {$tt*1e9}]] ns)\n"
    append o [format "  %-6s %-10s %-14s %-10s %s\n" output ticks ns level "for"]
    set what {
        s   {"0/V_boost" "delay line s<k>, slot k = period mod 8; slow fall (E6)"}
        sin {"0/V_boost" "delay line input switch"}
        p1  {"0/VDD" "MDAC p1 (plates on the taps)"}
        p2  {"0/VDD" "MDAC p2 (transfer)"}
        amp {"0/VDD" "charge amplifier amplify phase"}
        az  {"0/VDD" "charge amplifier reset phase (S1)"}
        rst {"0/VDD" "charge amplifier reset of C_f (S2)"}
        wld {"0/VDD" "weight reload window (row reads)"}
    }
    foreach k {s sin p1 p2 amp az rst wld} {
        lassign [dict get $ph win $k] a b
        set bb [expr {$b == 0 ? [dict get $ph N] : $b}]
        set ns "[format %.0f [expr {$a*$tt*1e9}]]..[format %.0f [expr {$bb*$tt*1e9}]]"
        lassign [dict get $what $k] lev use
        append o [format "  %-6s %-10s %-14s %-10s %s\n" $k "$a..$b" $ns $lev $use]
    }
    return $o
}

# ---------------------------------------------------------------- schematic
namespace eval ::clkgen::blk {
    variable slice_ports {{in in} {inb in} {out out} {vss inout} {vb inout}}
    variable outs {s0 s1 s2 s3 s4 s5 s6 s7 sin}
}
proc ::clkgen::blk::ports {} {
    set p {{clk in} {rst_n in} {p1 out} {p2 out} {amp out} {az out} {rst out} {wld out} {slot0 out} {slot1 out} {slot2 out}}
    foreach k $::clkgen::blk::outs { lappend p [list $k out] }
    lappend p {vdd inout} {vss inout} {vboost inout}
    return $p
}
proc ::clkgen::blk::col_ports {} {
    set p {}
    foreach k $::clkgen::blk::outs { lappend p [list ${k}_in in] [list ${k}_inb in] [list $k out] }
    lappend p {vssb inout} {vboost inout}
    return $p
}

proc ::clkgen::blk::slice_devices {s} {
    set n "nf=1 mult=1 spiceprefix=X"
    set D {apply {{s name m w l pins n} {
        list sky130_fd_pr/$m.sym $name "W=[dict get $s $w] L=[dict get $s $l] $n model=$m" $pins
    }}}
    return [list \
        [{*}$D $s MN1 nfet_01v8_lvt wn ln {D x G in S vss B vss} $n] \
        [{*}$D $s MN2 nfet_01v8_lvt wn ln {D y G inb S vss B vss} $n] \
        [{*}$D $s MP1 pfet_01v8 wp lp {D x G y S vb B vb} $n] \
        [{*}$D $s MP2 pfet_01v8 wp lp {D y G x S vb B vb} $n] \
        [{*}$D $s MPO pfet_01v8 wpo lpo {D out G x S vb B vb} $n] \
        [{*}$D $s MO nfet_01v8 wo lo {D out G x S vss B vss} $n] \
        [{*}$D $s MC nfet_01v8 wmc lmc {D vss G out S vss B vss} $n]]
}

# The gate netlist of clkdig as a SPICE subckt (pins: clk rst_n p1 .. then VDD VSS; DEF bit names
# as slot[0] -> slot0 for the simulation form, kept for LVS).  Kit cells by reference.
proc ::clkgen::blk::dig_pins {} {
    set p {clk rst_n p1 p2 amp az rst wld slot\[0\] slot\[1\] slot\[2\] sin sin_n}
    for {set k 0} {$k < 8} {incr k} { lappend p "s\[$k\]" "s_n\[$k\]" }
    return $p
}
proc ::clkgen::blk::dig_spice {out {lvs 0}} {
    set kp [::orfs::kit_pins]
    set insts [::orfs::parse_v [::clkgen::flow::views clkdig_cells.v]]
    set nm {apply {{n lvs} {
        set n [string trim $n]
        if {$n eq "1'b0" || $n eq "1'h0"} { return [expr {$lvs ? "VSS" : "vss"}] }
        if {$n eq "1'b1" || $n eq "1'h1"} { return [expr {$lvs ? "VDD" : "vdd"}] }
        if {$lvs} { return $n }
        return [string map {\[ _ \] "" . _} $n]
    }}}
    set pins [lmap x [dig_pins] {{*}$nm $x $lvs}]
    set o "* clkdig: ORFS gate netlist (sky130_fd_sc_hd cells by reference), from blocks/clkgen/views/clkdig_cells.v\n"
    set sub [::orfs::kit_subset [lmap i $insts {lindex $i 0}] [dir netlist clkdig_kit.spice]]
    append o ".include $sub\n"
    set pw [expr {$lvs ? "VDD" : "vdd"}]; set gn [expr {$lvs ? "VSS" : "vss"}]
    append o ".subckt clkdig [join $pins { }] $pw $gn\n"
    set k 0
    foreach i $insts {
        lassign $i cell name conns
        if {![dict exists $kp $cell]} { util::fail "clkgen: cell $cell not in the kit SPICE" }
        set nets {}
        foreach pin [dict get $kp $cell] {
            switch -- $pin {
                VPWR - VPB { lappend nets $pw }
                VGND - VNB { lappend nets $gn }
                default {
                    if {[dict exists $conns $pin]} { set n [{*}$nm [dict get $conns $pin] $lvs] } else { set n "nc_${k}_$pin" }
                    if {$n eq ""} { set n "nc_${k}_$pin" }
                    lappend nets $n
                }
            }
        }
        append o "X$k [join $nets { }] $cell\n"
        incr k
    }
    append o ".ends clkdig\n"
    util::spit $out $o
    return $out
}

# The top as SPICE: clkdig, the column (xschem), their connection.  lvs: the LVS form.
proc ::clkgen::blk::top_spice {out colfile lvs} {
    set dp [dig_spice [file join [file dirname $out] clkdig[expr {$lvs ? "_lvs" : ""}].spice] $lvs]
    set o "* clkgen: the clock generator (clkdig + clkls)\n.include $dp\n.include $colfile\n"
    append o ".subckt clkgen [join [lmap x [ports] {lindex $x 0}] { }]\n"
    set sl {apply {{k lvs} { expr {$lvs ? "slot\[$k\]" : "slot$k"} }}}
    set dn [list clk rst_n p1 p2 amp az rst wld slot0 slot1 slot2 dsin dsin_n]
    for {set k 0} {$k < 8} {incr k} { lappend dn ds$k ds_n$k }
    append o "Xdig [join $dn { }] vdd vss clkdig\n"
    set cn {}
    foreach k $::clkgen::blk::outs {
        if {$k eq "sin"} { lappend cn dsin dsin_n sin } else { set i [string range $k 1 end]; lappend cn ds$i ds_n$i $k }
    }
    lappend cn vss vboost
    append o "Xls [join $cn { }] clkls\n.ends clkgen\n"
    util::spit $out $o
    return $out
}

proc ::clkgen::blk::schematic {{s {}} {tag ""}} {
    variable slice_ports
    if {$s eq ""} { set s [sizes] }
    set d [dir xschem$tag]
    file mkdir $d
    xschem::sch [file join $d clkls_slice.sch] $slice_ports [slice_devices $s]
    xschem::sym [file join $d clkls_slice.sym] $slice_ports
    set devs {}
    foreach k $::clkgen::blk::outs {
        lappend devs [list clkls_slice.sym x$k "" [dict create in ${k}_in inb ${k}_inb out $k vss vssb vb vboost]]
    }
    xschem::sch [file join $d clkls.sch] [col_ports] $devs [dict create clkls_slice.sym [lmap x $slice_ports {lindex $x 0}]]
    xschem::sym [file join $d clkls.sym] [col_ports]
    util::progress clkgen "schematic$tag" "netlisting"
    set nd [dir netlist$tag]
    set sim [leaf_first [xschem::netlist [file join $d clkls.sch] $nd clkls 0]]
    set lvs [leaf_first [xschem::netlist [file join $d clkls.sch] $nd clkls_lvs 1]]
    lassign [::clkgen::flow_current] ok why
    if {!$ok} { util::fail "clkgen: $why" }
    set top [top_spice [file join $nd clkgen.spice] $sim 0]
    set toplvs [top_spice [file join $nd clkgen_lvs.spice] $lvs 1]
    return [dict create sim $top lvs $toplvs col $sim col_lvs $lvs]
}

proc ::clkgen::blk::leaf_first {f} {
    set txt [util::slurp $f]
    set i [string first ".subckt clkls_slice " $txt]
    set j [string first ".ends" $txt $i]
    if {$i < 0 || $j < 0} { util::fail "clkgen: no .subckt clkls_slice in $f" }
    set blk [string range $txt $i [expr {$j + 4}]]
    set rest [string replace $txt $i [expr {$j + 4}] ""]
    set k [string first ".subckt clkls " $rest]
    util::spit $f "[string range $rest 0 [expr {$k - 1}]]$blk\n\n[string range $rest $k end]"
    return $f
}

proc ::clkgen::blk::netlist {source} {
    switch $source {
        schematic {
            set f [dir netlist clkgen.spice]
            if {![file exists $f]} { schematic }
            return $f
        }
        pex {
            set f [dir pex clkgen_pex.spice]
            if {![file exists $f]} { pex {} }
            return $f
        }
        default { util::fail "clkgen: benches run on 'schematic' or 'pex' netlists, not '$source'" }
    }
}

# ---------------------------------------------------------------- benches
# Two benches (a transistor-level run of the whole top costs about 7 s of ngspice per clock
# cycle, 6 min per sample period: too slow for the table's 15 points):
#  A  the output paths at transistor level: the kit cells of clkdig's output paths (the flop and
#     the clock inverter of a 1.2 V phase; the flop and the inverter of a sampling output) as the
#     gate netlist instances them, driven by ideal D patterns on the 50 MHz clock, and the whole
#     level-shifter column (schematic, or extracted for --source pex) with slot 0 and sin toggling
#     and the other seven idle.  Each path's delays from its clock edge; the table's rows follow
#     from the tick of each edge (the phase table, proved tick by tick on the gate netlist by the
#     Icarus vectors of the views verb) plus these delays.
#  B  the whole top (schematic, or the extracted flat top) for the first clock cycles after reset:
#     the 1.2 V logic runs at the corner (the wrap 49 -> 0 and the slot increment, the longest
#     logic path, happen at the first edge; s0 and sin rise at tick 0, az and rst at tick 1) and
#     its vdd current.
proc ::clkgen::blk::sim_options {} { return ".option reltol=1e-3 method=gear klu" }

# the kit cell driving NET in clkdig's gate netlist: {cell pin_of_input_net}
proc ::clkgen::blk::driver {net} {
    foreach i [::orfs::parse_v [::clkgen::flow::views clkdig_cells.v]] {
        lassign $i cell name conns
        foreach {pin n} $conns {
            if {[string trim $n] eq $net && $pin in {Q X Y}} { return [list $cell $conns] }
        }
    }
    util::fail "clkgen: no driver of $net in the gate netlist"
}

# a kit cell instance line with named connections (others: vdd/vss)
proc ::clkgen::blk::kit_inst {name cell conns} {
    set nets {}
    foreach pin [dict get [::orfs::kit_pins] $cell] {
        switch -- $pin { VPWR - VPB { lappend nets vdd } VGND - VNB { lappend nets vss } default { lappend nets [dict get $conns $pin] } }
    }
    return "X$name [join $nets { }] $cell\n"
}

# Bench A.  Clock edges at t_k = t0 + k T_tick; D patterns change half a tick before the edge.
# Phase path: high from edge 2 to edge 15; s0 path: edges 2 .. 2 + len(s); sin: 2 .. 2 + len(sin).
# Bench A's schedule: t0 (s), the edges (ticks after t0) at which the phase path rises (kp) and
# falls (kpe), s0 rises (ks) and falls (kse), sin falls (kie); tend (s).
proc ::clkgen::blk::path_sched {} {
    set ph [sizes ph]
    set tt [dict get $ph T_tick]
    set t0 [expr {2*$tt}]
    lassign [dict get $ph win s] sa sb; lassign [dict get $ph win sin] ia ib
    set ks 2; set kse [expr {2 + $sb - $sa}]; set kie [expr {2 + $ib - $ia}]; set kp 2; set kpe 15
    return [dict create t0 $t0 ks $ks kse $kse kie $kie kp $kp kpe $kpe tend [expr {$t0 + ($kie + 6)*$tt}] tt $tt]
}

proc ::clkgen::blk::path_body {colfile vb} {
    set p [sizes p]; set ph [sizes ph]
    set tt [dict get $ph T_tick]; set vdd [dict get $p vdd]
    set sc [path_sched]
    dict with sc {}
    # the cells of the paths, as the gate netlist has them
    lassign [driver p1_q] cff; lassign [driver p1] cdrv
    lassign [driver s\[0\]] csf; lassign [driver s_n\[0\]] csi
    set b ".include [dir netlist clkdig_kit.spice]\n.include $colfile\n"
    append b "Vdd vdd 0 $vdd\nVb vboost 0 $vb\nVss vss 0 0\nVssb vssb 0 0\n"
    append b "Vclk clk0 0 pulse(0 $vdd [expr {$t0 - 50e-12}] 100p 100p [expr {$tt/2 - 100e-12}] $tt)\nRclk clk0 clk 100\n"
    set pw {apply {{name k1 k2 t0 tt v inv} {
        set a [expr {$t0 + ($k1 - 0.5)*$tt}]; set b [expr {$t0 + ($k2 - 0.5)*$tt}]
        set lo [expr {$inv ? $v : 0}]; set hi [expr {$inv ? 0 : $v}]
        return "V$name $name 0 pwl(0 $lo $a $lo [expr {$a + 100e-12}] $hi $b $hi [expr {$b + 100e-12}] $lo)\n"
    }}}
    # the phase flop holds the complement (the clock inverter restores it)
    append b [{*}$pw dph $kp $kpe $t0 $tt $vdd 1]
    append b [{*}$pw ds $ks $kse $t0 $tt $vdd 0]
    append b [{*}$pw dsi 2 $kie $t0 $tt $vdd 0]
    append b [kit_inst fph $cff [dict create CLK clk D dph Q phq]]
    append b [kit_inst bph $cdrv [dict create A phq Y ph]]
    append b "Cph ph 0 [dict get $p c_phase]\n"
    append b [kit_inst fs $csf [dict create CLK clk D ds Q sq]]
    append b [kit_inst is $csi [dict create A sq Y sqn]]
    append b [kit_inst fsi $csf [dict create CLK clk D dsi Q siq]]
    append b [kit_inst isi $csi [dict create A siq Y siqn]]
    # the column: slot 0 and sin driven, s1..s7 idle (in low)
    set cn {}
    foreach k $::clkgen::blk::outs {
        switch $k { s0 { lappend cn sq sqn s0 } sin { lappend cn siq siqn sin } default { lappend cn vss vdd $k } }
    }
    lappend cn vssb vboost
    set pins [signoff::spice_pins $colfile [expr {[string match *pex* $colfile] ? "clkls" : "clkls"}]]
    append b "Xls [join $cn { }] clkls\n"
    foreach k $::clkgen::blk::outs { append b "Cl_$k $k 0 [dict get $p c_ext]\n" }
    append b ".control\nsave ph s0 s1 sin vb#branch\ntran 100p $tend\n"
    # the waveforms the datasheet draws (its phase timing plot): wave_path.txt beside the deck
    append b "set wr_singlescale\nset wr_vecnames\nwrdata wave_path.txt v(ph) v(s0) v(s1) v(sin)\n"
    set v1 [expr {0.1*$vdd}]; set v9 [expr {0.9*$vdd}]; set v5 [expr {0.5*$vdd}]
    set b1 [expr {0.1*$vb}]; set b9 [expr {0.9*$vb}]
    set M {apply {{name expr} { return "meas tran $name $expr\necho \"@@ $name \$&$name\"\n" }}}
    set tdr [expr {$t0 + ($kp - 0.5)*$tt}]; set tdf [expr {$t0 + ($kpe - 0.5)*$tt}]
    foreach {n ex} [list r10 "when v(ph)=$v1 rise=1 td=$tdr" r50 "when v(ph)=$v5 rise=1 td=$tdr" r90 "when v(ph)=$v9 rise=1 td=$tdr" \
            f10 "when v(ph)=$v1 fall=1 td=$tdf" f50 "when v(ph)=$v5 fall=1 td=$tdf" f90 "when v(ph)=$v9 fall=1 td=$tdf" \
            sr90 "when v(s0)=$b9 rise=1 td=[expr {$t0 + ($ks - 1)*$tt}]" sf90 "when v(s0)=$b9 fall=1 td=[expr {$t0 + ($ks + 1)*$tt}]" \
            sf10 "when v(s0)=$b1 fall=1 td=[expr {$t0 + ($ks + 1)*$tt}]" sif90 "when v(sin)=$b9 fall=1 td=[expr {$t0 + ($ks + 1)*$tt}]" \
            shi "max v(s0) from=[expr {$t0 + ($ks + 3)*$tt}] to=[expr {$t0 + ($kse - 1)*$tt}]" \
            s1lo "max v(s1) from=[expr {$t0 + $tt}] to=$tend" \
            qb "integ i(vb) from=[expr {$t0 + ($ks - 1)*$tt}] to=$tend"] {
        append b [{*}$M $n $ex]
    }
    append b "echo \"@@ t0 $t0\"\n.endc\n"
    return [list $b [dict create t0 $t0 ks $ks kse $kse kie $kie kp $kp kpe $kpe]]
}

# Bench B: the whole top, reset for 3 clocks, then `ncyc` clock cycles.
proc ::clkgen::blk::run_body {cellfile dut vb ncyc} {
    set p [sizes p]; set ph [sizes ph]
    set tt [dict get $ph T_tick]; set vdd [dict get $p vdd]
    set t0 [expr {3.5*$tt}]
    set tend [expr {$t0 + $ncyc*$tt}]
    set b ".include $cellfile\n"
    append b "Vdd vdd 0 $vdd\nVb vboost 0 $vb\nVss vss 0 0\nVssb vssb 0 0\n"
    append b "Vclk clk0 0 pulse(0 $vdd [expr {$tt/2 - 50e-12}] 100p 100p [expr {$tt/2 - 100e-12}] $tt)\nRclk clk0 clk 100\n"
    append b "Vrn rn0 0 pwl(0 0 [expr {3*$tt}] 0 [expr {3*$tt + 100e-12}] $vdd)\nRrn rn0 rst_n 100\n"
    set pins [signoff::spice_pins $cellfile $dut]
    append b "Xdut [join $pins { }] $dut\n"
    foreach k $::clkgen::blk::outs { append b "Cl_$k $k 0 [dict get $p c_ext]\n" }
    foreach k {p1 p2 amp az rst} { append b "Cl_$k $k 0 [dict get $p c_phase]\n" }
    append b ".control\nsave s0 s1 sin az p1 slot0 vdd#branch\ntran 100p $tend\n"
    set M {apply {{name expr} { return "meas tran $name $expr\necho \"@@ $name \$&$name\"\n" }}}
    set te [expr {$tend - 0.2*$tt}]
    foreach {n ex} [list s0e "find v(s0) at=$te" s1e "find v(s1) at=$te" sine "find v(sin) at=$te" aze "find v(az) at=$te" \
            p1e "find v(p1) at=$te" slot0e "find v(slot0) at=$te" idd "avg i(vdd) from=[expr {$t0 + 1.5*$tt}] to=$tend"] {
        append b [{*}$M $n $ex]
    }
    append b ".endc\n"
    return $b
}

proc ::clkgen::blk::points {opts {row clk.nov}} {
    set r [spec::row $row]
    set cs [split [dict get $r corners] ,]
    set ts [split [dict get $r temps] ,]
    if {[dict exists $opts corner]} { set cs [list [dict get $opts corner]] }
    if {[dict exists $opts temp]}   { set ts [list [dict get $opts temp]] }
    set pts {}
    foreach c $cs { foreach t $ts { lappend pts [list $c $t] } }
    return $pts
}

# the short form holds the path rows at tt/27, the extremes ss/85 (slowest fall, least nov_s)
# and ff/-40 (fastest fall) and sf/-40 (least non-overlap, slowest phase edge in the full run);
# the full form every point
proc ::clkgen::blk::short_points {} { return {{tt 27} {ss 85} {ff -40} {sf -40}} }

# the rows bench A (path_figures) and bench B (run_figures) measure
variable ::clkgen::blk::path_ids {clk.nov clk.order clk.nov_s clk.s_fall clk.s_track clk.p1_width clk.amp_width clk.edge clk.vb_high clk.s_low clk.ib}
variable ::clkgen::blk::run_ids {clk.run clk.idd}

# the points of bench A: the table's points (narrowed by --corner/--temp), the short form's
# short_points on the schematic; on the extracted column the points of clk.idd's extracted netlist
proc ::clkgen::blk::path_points {opts source short} {
    if {$source eq "pex"} { return [run_points $opts pex 0] }
    set pts [points $opts]
    if {$short && ![dict exists $opts corner] && ![dict exists $opts temp]} { set pts [short_points] }
    return $pts
}

# The points the short form measures by design (lib/datasheet: a short-form table marks the
# others `full only`): the points its benches run at, from the same procs; "all" for the rows
# of the layout steps.
proc ::clkgen::blk::short_plan {id source} {
    if {$id in $::clkgen::blk::path_ids} { return [path_points {} $source 1] }
    if {$id in $::clkgen::blk::run_ids} { return [run_points {} $source 1] }
    return all
}

# the column netlist the path bench uses
proc ::clkgen::blk::colfile {source} {
    if {$source eq "pex"} {
        set f [dir pex clkls_pex.spice]
        if {![file exists $f]} { pex {} }
        return $f
    }
    set f [dir netlist clkls.spice]
    if {![file exists $f]} { schematic }
    return $f
}

# the points of bench B: the table's points of clk.idd (narrowed by --corner/--temp); the short
# form tt/27, ss/85, ff/-40
proc ::clkgen::blk::run_points {opts source short} {
    set pts [points $opts clk.idd]
    if {$short && ![dict exists $opts corner] && ![dict exists $opts temp]} {
        # the short form: tt/27 and the extremes on the schematic, tt/27 on the extracted top
        # (a run on the extracted top costs 80 s)
        set pts [expr {$source eq "pex" ? {{tt 27}} : {{tt 27} {ss 85} {ff -40}}}]
    }
    if {$source eq "pex"} {
        set r [spec::row clk.idd]
        set keep {}
        foreach s [split [dict get $r sources] ,] {
            lassign [spec::source_split $s] name only
            if {$name eq "pex"} { foreach pt $pts { if {![llength $only] || "[lindex $pt 0]/[lindex $pt 1]" in $only} { lappend keep $pt } } }
        }
        set pts $keep
    }
    return $pts
}

proc ::clkgen::blk::sim {opts} {
    set source [dict get $opts source]
    if {$source eq "layout"} { util::fail "clkgen: benches run on 'schematic' or 'pex' netlists" }
    set short [dict get $opts short]
    if {$source eq "schematic"} { schematic }
    set vb0 [dict get [sizes p] vb]
    set cf [colfile $source]
    set jobs {}
    foreach pt [path_points $opts $source $short] {
        lassign $pt c t
        lassign [path_body $cf $vb0] body sched
        set d [spice::deck [dir sim ${source}_path_${c}_$t] bench $c $t $body options [sim_options]]
        lappend jobs [dict create deck $d block clkgen label "paths $source $c ${t}C" corner $c temp $t kind path sched $sched vb $vb0]
    }
    # the vboost tolerance (E9): the paths at the pin's lowest and highest level, fs -40 C and ss 85 C
    if {$source eq "schematic" && ![dict exists $opts corner] && ![dict exists $opts temp]} {
        set h [sizes hand]; set p [sizes p]
        foreach {tag v c t} [list _vblo [dict get $h vbmin] ss 85 _vbhi [dict get $p vb_max] ff -40] {
            lassign [path_body $cf $v] body sched
            set d [spice::deck [dir sim ${source}_path$tag] bench $c $t $body options [sim_options]]
            lappend jobs [dict create deck $d block clkgen label "paths $source $c ${t}C vboost $v" corner $c temp $t kind path sched $sched vb $v vbtag $tag]
        }
    }
    set dut [expr {$source eq "pex" ? "clkgen_flat" : "clkgen"}]
    set ncyc [expr {$short ? 4 : 8}]
    foreach pt [run_points $opts $source $short] {
        lassign $pt c t
        set d [spice::deck [dir sim ${source}_run_${c}_$t] bench $c $t [run_body [netlist $source] $dut $vb0 $ncyc] options [sim_options]]
        lappend jobs [dict create deck $d block clkgen label "top $source $c ${t}C ($ncyc cycles)" corner $c temp $t kind run]
    }
    set all [spice::run $jobs [dict get $opts jobs]]
    foreach j $all {
        if {[dict get $j rc] != 0} { util::progress clkgen "sim FAILED" [dict get $j label] "see [file rootname [dict get $j deck]].log" }
        if {[dict get $j kind] eq "path"} {
            set x [path_figures $j]
            if {[dict exists $j vbtag]} {
                util::spit [dir vb[dict get $j vbtag].txt] "vboost [dict get $j vb] V ([dict get $j corner] [dict get $j temp] C): s0 high [dict get $x clk.vb_high] V, fall [dict get $x clk.s_fall] ns, nov_s [dict get $x clk.nov_s] ns\n"
                continue
            }
        } else {
            set x [run_figures $j]
        }
        dict for {id v} $x { spec::record clkgen $id [dict get $j corner] [dict get $j temp] $source $v }
    }
    if {$source eq "pex"} { pex_verdict }
}

# Rows from bench A: each edge at its tick (the phase table) plus its path's delay.
proc ::clkgen::blk::path_figures {j} {
    set f [expr {[dict get $j rc] == 0 ? [dict get $j figures] : {}}]
    set ids $::clkgen::blk::path_ids
    foreach k {r10 r50 r90 f10 f50 f90 sr90 sf90 sf10 sif90 shi s1lo qb t0} {
        if {![dict exists $f $k] || [dict get $f $k] eq "NA"} {
            set out {}; foreach id $ids { dict set out $id NA }; return $out
        }
        set $k [dict get $f $k]
    }
    set sc [dict get $j sched]; set ph [sizes ph]; set tt [dict get $ph T_tick]
    set T [dict get $ph T]; set N [dict get $ph N]
    set e {apply {{k t0 tt} { expr {$t0 + $k*$tt} }}}
    # delays of the 1.2 V phase path (rise at edge kp, fall at edge kpe), of s0 (fall at kse)
    foreach x {r10 r50 r90} { set d$x [expr {[set $x] - [{*}$e [dict get $sc kp] $t0 $tt]}] }
    foreach x {f10 f50 f90} { set d$x [expr {[set $x] - [{*}$e [dict get $sc kpe] $t0 $tt]}] }
    set dsr90 [expr {$sr90 - [{*}$e [dict get $sc ks] $t0 $tt]}]
    set dsf90 [expr {$sf90 - [{*}$e [dict get $sc kse] $t0 $tt]}]
    set dsf10 [expr {$sf10 - [{*}$e [dict get $sc kse] $t0 $tt]}]
    set dsif90 [expr {$sif90 - [{*}$e [dict get $sc kie] $t0 $tt]}]
    set w [dict get $ph win]
    # the edge times within a period (ticks of the table + delay)
    set at {apply {{k d tt N} { expr {(($k % $N) + 0.0)*$tt + $d} }}}
    lassign [dict get $w p1] p1a p1b; lassign [dict get $w p2] p2a p2b
    lassign [dict get $w amp] ama amb; lassign [dict get $w az] aza azb; lassign [dict get $w rst] rsa rsb
    lassign [dict get $w s] sa sb; lassign [dict get $w sin] ia ib
    set amb [expr {$amb == 0 ? $N : $amb}]
    # clk.nov: p2 rise - p1 fall; amp rise - az fall; az rise (next period) - amp fall; rst rise - amp fall
    set g1 [expr {($p2a*$tt + $dr10) - ($p1b*$tt + $df10)}]
    set g2 [expr {($ama*$tt + $dr10) - ($azb*$tt + $df10)}]
    set g3 [expr {(($aza + $N)*$tt + $dr10) - ($amb*$tt + $df10)}]
    set g4 [expr {(($rsa + $N)*$tt + $dr10) - ($amb*$tt + $df10)}]
    set nov [expr {min($g1,$g2,$g3,$g4)}]
    # clk.order: p1 fall - az fall; az fall - rst fall; amp fall - p2 fall (50 %; same path: ticks)
    set order [expr {min(($p1b - $azb)*$tt, ($azb - $rsb)*$tt, ($amb - $p2b)*$tt)}]
    # clk.nov_s: min(sin fall 90 %, p1 rise 10 %) - s0 fall 10 %
    set ts10 [expr {$sb*$tt + $dsf10}]
    set nov_s [expr {min($ib*$tt + $dsif90, $p1a*$tt + $dr10) - $ts10}]
    set ns {apply {{x} { format %.4g [expr {$x*1e9}] }}}
    return [dict create clk.nov [{*}$ns $nov] clk.order [{*}$ns $order] clk.nov_s [{*}$ns $nov_s] \
        clk.s_fall [{*}$ns [expr {$dsf10 - $dsf90}]] \
        clk.s_track [{*}$ns [expr {($sb - $sa)*$tt + $dsf90 - $dsr90}]] \
        clk.p1_width [{*}$ns [expr {($p1b - $p1a)*$tt + $df50 - $dr50}]] \
        clk.amp_width [{*}$ns [expr {($amb - $ama)*$tt + $df50 - $dr50}]] \
        clk.edge [{*}$ns [expr {max($dr90 - $dr10, $df10 - $df90)}]] \
        clk.vb_high [format %.4g $shi] clk.s_low [format %.4g [expr {$s1lo*1e3}]] \
        clk.ib [format %.4g [expr {-$qb/$T*1e9}]]]
}

# Rows from bench B: the logic reached the state of its last tick (s0, sin, az high; p1 low;
# slot0 low: slot 0) and the vdd current.
proc ::clkgen::blk::run_figures {j} {
    set f [expr {[dict get $j rc] == 0 ? [dict get $j figures] : {}}]
    foreach k {s0e s1e sine aze p1e slot0e idd} {
        if {![dict exists $f $k] || [dict get $f $k] eq "NA"} { return [dict create clk.run fail clk.idd NA] }
        set $k [dict get $f $k]
    }
    set vb [dict get [sizes p] vb]; set vdd [dict get [sizes p] vdd]
    set ok [expr {$s0e > 0.9*$vb && $sine > 0.9*$vb && $s1e < 0.1 && $aze > 0.9*$vdd && $p1e < 0.1*$vdd && $slot0e < 0.1*$vdd}]
    # the logic's current (ticks 2.. : no 1.2 V phase toggles there) plus the phase loads' C V f_s
    set p [sizes p]
    set iload [expr {5*[dict get $p c_phase]*$vdd/[dict get [sizes ph] T]}]
    return [dict create clk.run [expr {$ok ? "pass" : "fail"}] clk.idd [format %.4g [expr {(-$idd + $iload)*1e6}]]]
}

proc ::clkgen::blk::pex_verdict {} {
    set ok 1; set any 0
    foreach r [spec::results clkgen] {
        if {[dict get $r source] ne "pex"} continue
        incr any
        if {[dict get $r pass] ni {1 info}} { set ok 0 }
    }
    spec::record clkgen lay.pex - - pex [expr {$any && $ok ? "pass" : "fail"}]
}

# ---------------------------------------------------------------- layout
# The DEF's pins: dict name -> {layer x1 y1 x2 y2} in um (die coordinates), the die size, the x
# of the VSS met4 stripes (lib/orfs).
proc ::clkgen::blk::def_pins {def} { return [orfs::def_pins $def] }

proc ::clkgen::blk::techlef {} { return [orfs::techlef] }

# Magic body that draws every cell (slice, column, clkdig from the DEF, the top).  opts: the
# fault variants (faults verb).
proc ::clkgen::blk::magic_body {{top clkgen} {slice_opts {}}} {
    set s [sizes]
    set dp [def_pins [::clkgen::flow::views clkdig.def]]
    set b "lef read [techlef]\ndef read [::clkgen::flow::views clkdig.def]\n"
    append b "lassign \[clkg::slice [list $s]\] W H\nputs \"RESULT slice \$W \$H\"\n"
    append b "clkg::column clkls clkls_slice \$W \$H\n"
    if {[llength $slice_opts]} {
        append b "clkg::slice [list $s] clkls_slice_f [list $slice_opts]\nclkg::column clkls_f clkls_slice \$W \$H {4 clkls_slice_f}\n"
        append b "clkg::top $top clkls_f [list $dp] \$W \$H\n"
    } else {
        append b "set r \[clkg::top $top clkls [list $dp] \$W \$H\]\nputs \"RESULT top \$r\"\n"
    }
    return $b
}

proc ::clkgen::blk::layout {opts} {
    set d [dir layout]
    file delete -force $d
    lassign [::clkgen::flow_current] ok why
    if {!$ok} { util::fail "clkgen: $why" }
    util::progress clkgen "layout" "level shifter slice (placer/router), column, clkdig (ORFS DEF), top"
    set body [magic_body]
    append body "foreach c {clkls_slice clkls clkdig clkgen} { load \$c; save \$c; odt::write_gds \$c gds; odt::write_lef \$c lef }\n"
    append body "load clkgen\nflatten clkgen_flat\nload clkgen_flat\nsave clkgen_flat\n"
    set r [dict get [magicflow::run clkgen $d $body] results]
    lassign [dict get $r slice] sw sh
    lassign [dict get $r top] tw th dw dh cw
    set h [sizes hand]
    set area [expr {$tw*$th}]
    util::spit [dir layout area.txt] [format "clkgen %.2f x %.2f um = %.1f um2 (clkdig %.2f x %.2f um, channel %.2f um, clkls %.2f x %.2f um)\nslice %.2f x %.2f um = %.1f um2\n" \
        $tw $th $area $dw $dh $cw $sw [expr {9*$sh}] $sw $sh [expr {$sw*$sh}]]
    spec::record clkgen clk.area - - layout [format %.1f $area]
    util::progress clkgen "layout" "clkgen [format %.1f $area] um2"
    return $area
}
proc ::clkgen::blk::need_layout {} {
    if {![file exists [dir layout clkgen.mag]]} { layout {} }
}

# ---------------------------------------------------------------- DRC
# Full Magic DRC of the slice, the column and the flattened top (kit cells included), KLayout's
# deck on the GDS as a second opinion (lib/signoff).
proc ::clkgen::blk::drc {opts} {
    need_layout
    set res [signoff::drc clkgen [dir layout] {clkls_slice clkls clkgen}]
    spec::record clkgen lay.drc - - layout [dict get $res total]
    return $res
}

# ---------------------------------------------------------------- LVS
# The column (hierarchical, our slices) against the xschem netlist, and the flattened top (every
# transistor of every kit cell against the kit's cell SPICE, and the slices) against the top
# netlist: clkdig's gate netlist from the ORFS run with the kit SPICE, and the column.
proc ::clkgen::blk::lvs {opts} {
    need_layout
    set nl [schematic]
    set res [signoff::lvs clkgen [dir layout] [list [list clkls_slice [dict get $nl col_lvs] clkls_slice] \
        [list clkls [dict get $nl col_lvs] clkls] [list clkgen_flat [dict get $nl lvs] clkgen]]]
    spec::record clkgen lay.lvs - - layout [expr {[dict get $res clean] ? "clean" : "not-clean"}]
    return $res
}

# ---------------------------------------------------------------- PEX
# C-only extraction of the flattened top: the benches run on it (sim --source pex).
proc ::clkgen::blk::pex {opts} {
    need_layout
    set d [dir pex]
    file mkdir $d
    # the column (C and R+C, hierarchical: the path bench's extracted level shifters)
    signoff::pex clkgen [dir layout] clkls $d
    util::progress clkgen "pex" "extracting clkgen flattened (C)"
    set tmp [file join $d work]
    file delete -force $tmp
    file mkdir $tmp
    set b "cd [file normalize $tmp]\nload [file normalize [dir layout clkgen_flat]]\nselect top cell\nextract do local\nextract all\n"
    append b "ext2spice lvs\next2spice cthresh 0\next2spice rthresh 0\next2spice -o [file normalize $d]/clkgen_pex.spice\n"
    magicflow::run clkgen $tmp $b
    set f [file join $d clkgen_pex.spice]
    if {![file exists $f]} { util::fail "pex: clkgen_pex.spice was not written" }
    signoff::canon_parasitics $f
    return $f
}

# ---------------------------------------------------------------- faults
# Planted layout faults, each caught by its check; open, short and spacing in slice 4 of a copy of
# the column:
#   open      the out wire cut before its pin                           -> LVS
#   short     out tied to the vss rail                                   -> LVS
#   spacing   a met2 bar 0.10 um from the in pin                         -> DRC
#   mis-sized the fall device MO drawn at half its length (the fall twice as fast) in every slice
#             (the slice's grid stays that of the sized design: DRC clean, every net connected)
#             -> LVS property errors only (the catcher {LVS property only}: a net, pin or DRC
#             error fails it)
proc ::clkgen::blk::faults {opts} {
    set nl [schematic]
    set s [sizes]
    set body "lassign \[clkg::slice [list $s]\] W H\nclkg::column clkls clkls_slice \$W \$H\n"
    foreach k {open short spacing wide} {
        append body "clkg::slice [list $s] clkls_slice_$k $k\n"
        if {$k eq "wide"} {
            # every slice: the column's nine slices are symmetric (nothing but their pin names
            # tells them apart); with one odd slice netgen resolves that symmetry by property
            # value before pin names, pairs the short MO with another slice's and reports the two
            # slices' pins swapped; with all nine the pins pair the slices and only the size is left
            append body "clkg::column f_$k clkls_slice_$k \$W \$H\n"
        } else {
            append body "clkg::column f_$k clkls_slice \$W \$H {4 clkls_slice_$k}\n"
        }
    }
    set rows [signoff::layout_faults clkgen [dir faults] $body [list \
        [list clkls "good column (control)" none] \
        [list f_open "net opened in layout (slice 4: out cut from its pin)" LVS] \
        [list f_short "net shorted in layout (slice 4: out to vss)" LVS] \
        [list f_spacing "spacing cut (slice 4: met2 at 0.10 um from the in pin)" DRC] \
        [list f_wide "key device mis-sized in layout (every slice: fall device at half length)" {LVS property only}]] [dict get $nl col_lvs] clkls]
    set o "fault\texpected catcher\tseen\tcaught\n"
    foreach r $rows { append o [join $r \t]\n }
    util::spit [dir faults.tsv] $o
    return $rows
}

# ---------------------------------------------------------------- views
# LEF of the top from the layout; a behavioural Verilog model (the phase table as RTL, the level
# shifters as buffers: the model's outputs are the logic levels), checked with Icarus against
# the phase table (ten periods, every tick, the 1-of-8 sequence).
proc ::clkgen::blk::views {opts} {
    need_layout
    set ph [sizes ph]
    set v [dir views clkgen.v]
    file mkdir [dir views]
    set rtl [::clkgen::rtl::verilog $ph]
    # the model: clkdig's RTL without the kit buffers, under the top's port names
    regsub -all {  sky130_fd_sc_hd__clkinv_8 ub_(\w+) \(\.A\((\w+)\), \.Y\((\w+)\)\);\n} $rtl "  assign \\3 = ~\\2;\n" rtl
    set o "// clkgen: behavioural model of the clock/phase generator (oddtap-sizer, generated).\n"
    append o "// clkdig's RTL (blocks/clkgen/rtl.tcl, the phase table) under the top's ports; s0..s7 and sin are\n"
    append o "// the level shifters' outputs (0 / vboost in the circuit, logic levels here).\n"
    append o "`timescale 1ns/1ps\n$rtl"
    append o "module clkgen (input wire clk, input wire rst_n, output wire p1, output wire p2, output wire amp, output wire az,\n"
    append o "    output wire rst, output wire wld, output wire slot0, output wire slot1, output wire slot2,\n"
    append o "    output wire s0, output wire s1, output wire s2, output wire s3, output wire s4, output wire s5, output wire s6, output wire s7,\n"
    append o "    output wire sin, inout wire vdd, inout wire vss, inout wire vboost);\n"
    append o "  wire \[2:0\] slot; wire \[7:0\] s, s_n; wire sin_q, sin_n;\n"
    append o "  clkdig dig(.clk(clk), .rst_n(rst_n), .p1(p1), .p2(p2), .amp(amp), .az(az), .rst(rst), .wld(wld), .slot(slot), .sin(sin_q), .sin_n(sin_n), .s(s), .s_n(s_n));\n"
    append o "  assign {slot2, slot1, slot0} = slot;\n  assign {s7, s6, s5, s4, s3, s2, s1, s0} = s;\n  assign sin = sin_q;\nendmodule\n"
    util::spit $v $o
    set nl [schematic]
    set r [signoff::views clkgen [dir layout] clkgen [dict get $nl lvs] $v [dir views]]
    # vectors: the RTL testbench on the model's clkdig, and the gate netlist of the ORFS run with
    # the kit's cell models (the same table, every tick)
    set tb [dir views tb.v]
    util::spit $tb [::clkgen::rtl::testbench $ph]
    set kv [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd verilog]
    set res ""
    foreach {what files} [list model [list $v] gates [list [::clkgen::flow::views clkdig_cells.v] [file join $kv primitives.v] [file join $kv sky130_fd_sc_hd.v]]] {
        set vvp [dir views tb_$what.vvp]
        lassign [util::run [list iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $vvp $tb {*}$files]] c1 l1
        lassign [expr {$c1 == 0 ? [util::run [list vvp -n $vvp]] : [list 1 $l1]}] c2 l2
        set ok [expr {$c2 == 0 && [string match "*VECTORS OK*" $l2]}]
        dict append r report "verilog vectors ($what: ten periods against the phase table, every tick, 1-of-8): [expr {$ok ? "pass" : "FAIL: [lindex [split [string trim $l2] \n] end]"}]\n"
        if {!$ok} { dict set r ok 0 }
    }
    spec::record clkgen views.lef_verilog - - layout [expr {[dict get $r ok] ? "present" : "missing"}]
    return $r
}

# ---------------------------------------------------------------- hand figures (datasheet)
proc ::clkgen::blk::hand_figure {id c t} {
    set h [sizes hand]; set ph [sizes ph]
    set tt [dict get $ph T_tick]
    switch $id {
        clk.nov       { return ">=[util::fmt [expr {[dict get $h tnov]*1e9}] 3]" }
        clk.order     { return "[util::fmt [expr {$tt*1e9}] 3] - skew" }
        clk.nov_s     { return [util::fmt [expr {[dict get $h gap_end]*1e9}] 3] }
        clk.s_fall    { return "[util::fmt [expr {[dict get $h tfmin]*1e9}] 3]..[util::fmt [expr {[dict get $h tfmax]*1e9}] 3]" }
        clk.s_track   { return "[util::fmt [expr {[dict get $h ts_fall]*1e9}] 3] - t_LS" }
        clk.p1_width  { return [util::fmt [expr {13*$tt*1e9}] 3] }
        clk.amp_width { return [util::fmt [expr {20*$tt*1e9}] 3] }
        clk.ib        { return [util::fmt [expr {[dict get $h ib]*1e9}] 3] }
        clk.idd       { return [util::fmt [expr {[dict get $h idd]*1e6}] 3] }
        clk.area      { return [expr {[dict exists $h area] ? [util::fmt [dict get $h area] 4] : "-"}] }
    }
    return "-"
}
