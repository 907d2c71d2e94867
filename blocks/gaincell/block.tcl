# Gain cell: the tool's verbs for this block (size, schematic, sim, layout, drc, lvs, pex,
# views, faults, datasheet).  Every step writes under build/gaincell/ and records the figures
# it measures in build/gaincell/results.tsv against spec/table.tsv.
package require oddtap::util
package require oddtap::spec
package require oddtap::spice
package require oddtap::xschem
package require oddtap::magic
package require oddtap::signoff
source [file join [file dirname [info script]] size.tcl]
source [file join [file dirname [info script]] bench.tcl]

namespace eval ::gaincell::blk {
    variable ports {{wwl in} {wbl inout} {rwl in} {rbl inout} {vdd inout} {vss inout}}
    # the array tile the cell area is counted in: the 8x8 weight memory of the filter
    variable tile_rows 8
    variable tile_cols 8
}

proc ::gaincell::blk::dir {args} { return [util::build gaincell {*}$args] }

# ---------------------------------------------------------------- size
proc ::gaincell::blk::size {opts} {
    set over {}
    if {[dict exists $opts refresh]} { dict set over refresh [dict get $opts refresh] }
    if {[dict exists $opts vdd]}     { dict set over vdd [dict get $opts vdd] }
    if {[dict exists $opts temps]}   { dict set over temps [dict get $opts temps] }
    set r [gaincell::size $over [dict get $opts jobs]]
    # everything derived from an earlier design point (netlists, layout, results) no longer applies
    # (the CACE project folder is rewritten by each datasheet run and is kept)
    foreach f [glob -nocomplain -directory [dir] *] {
        if {[file tail $f] ne "cace"} { file delete -force $f }
    }
    util::spit [dir sizes.tcl] [list set sizes [dict get $r sizes]]\n[list set hand [dict get $r hand]]\n[list set p [dict get $r p]]\n
    set rep [gaincell::report $r]
    util::spit [dir size.txt] $rep
    puts -nonewline $rep
    return $r
}

proc ::gaincell::blk::sizes {{what sizes}} {
    set f [dir sizes.tcl]
    if {![file exists $f]} { size [dict create jobs 0] }
    set sizes {}; set hand {}; set p {}
    source $f
    return [set $what]
}

# ---------------------------------------------------------------- schematic
# devices of one cell with sizes s (ww may be overridden for the fault bench)
proc ::gaincell::blk::devices {s {nfw 1}} {
    return [list \
        [list sky130_fd_pr/pfet_01v8_hvt.sym MW \
            "W=[dict get $s ww] L=[dict get $s lw] nf=$nfw mult=1 model=pfet_01v8_hvt spiceprefix=X" \
            {D sn G wwl S wbl B vdd}] \
        [list sky130_fd_pr/nfet_01v8_lvt.sym MR \
            "W=[dict get $s wr] L=[dict get $s lr] nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X" \
            {D rbl G sn S rwl B vss}]]
}

# Write the schematic + symbol and netlist it (simulation and LVS forms).
# Returns dict sim lvs (netlist paths).
proc ::gaincell::blk::schematic {{s {}} {tag ""} {nfw 1}} {
    variable ports
    if {$s eq ""} { set s [sizes] }
    set d [dir xschem$tag]
    file mkdir $d
    xschem::sch [file join $d gaincell.sch] $ports [devices $s $nfw]
    xschem::sym [file join $d gaincell.sym] $ports
    util::progress gaincell "schematic$tag" "netlisting"
    set sim [xschem::netlist [file join $d gaincell.sch] [dir netlist$tag] gaincell 0]
    set lvs [xschem::netlist [file join $d gaincell.sch] [dir netlist$tag] gaincell_lvs 1]
    return [dict create sim $sim lvs $lvs]
}

proc ::gaincell::blk::netlist {source} {
    switch $source {
        schematic {
            set f [dir netlist gaincell.spice]
            if {![file exists $f]} { schematic }
            return $f
        }
        pex {
            set f [dir pex gaincell_pex.spice]
            if {![file exists $f]} { pex {} }
            return $f
        }
        default { util::fail "unknown source '$source' (schematic, pex)" }
    }
}

# ---------------------------------------------------------------- benches
proc ::gaincell::blk::bench_params {short} {
    set T [expr {[spec::limit gc.retention]*1e-6}]
    # hold horizon: 10 refresh periods, so the worst corner's retention is a value and not a
    # bound (short form: 2.5, which only bounds it), reads every T/10
    set hold [expr {$short ? 2.5*$T : 10.0*$T}]
    return [dict create n_rbl 16 hold $hold read_every [expr {$T/10.0}] c_periph 5e-15 \
        t_edge 100e-12 t_wp 5e-9 swing_lim [expr {[spec::limit gc.read_swing]*1e-3}]]
}

proc ::gaincell::blk::sim_options {} {
    # femtoamp leakage needs gmin far below the default 1e-12 (FLOW-NOTES)
    return ".option gmin=1e-15 reltol=1e-4 method=gear"
}

# Hold/read jobs for a list of {corner temp} points on one netlist source.
proc ::gaincell::blk::hold_jobs {points source short {cellfile ""} {tag ""}} {
    set s [sizes]
    set b [bench_params $short]
    if {$cellfile eq ""} { set cellfile [netlist $source] }
    set jobs {}
    foreach pt $points {
        lassign $pt c t
        set body [gcbench::body $cellfile $s $b]
        set d [spice::deck [dir sim$tag ${source}_${c}_$t] hold $c $t $body options [sim_options]]
        lappend jobs [dict create deck $d block gaincell label "hold/read $source $c ${t}C$tag" corner $c temp $t source $source]
    }
    return $jobs
}

# Figures of one hold/read run.
proc ::gaincell::blk::hold_figures {job} {
    set s [sizes]
    set b [bench_params 0]
    set f [gcbench::figures [dict get $job log]]
    set T [expr {[spec::limit gc.retention]*1e-6}]
    lassign [gcbench::retention [dict get $f reads] [dict get $b swing_lim] [dict get $s v_ref]] kind tr
    switch $kind {
        value { set ret [format %.4g [expr {$tr*1e6}]] }
        bound { set ret ">=[format %.4g [expr {$tr*1e6}]]" }
        default { set ret NA }
    }
    set sw [gcbench::swing_at [dict get $f reads] $T]
    set rec [dict create \
        gc.retention $ret \
        gc.read_swing [expr {[string is double -strict $sw] ? [format %.4g [expr {$sw*1e3}]] : "NA"}] \
        gc.read_time [dict get $f tread_ns] \
        gc.write_time [dict get $f twrite_ns] \
        gc.sn0_level [dict get $f sn0] \
        gc.oxide_stress [dict get $f oxide]]
    return $rec
}

# Points of the table for the gain cell, optionally narrowed by --corner/--temp.
proc ::gaincell::blk::points {opts} {
    set r [spec::row gc.retention]
    set cs [split [dict get $r corners] ,]
    set ts [split [dict get $r temps] ,]
    if {[dict exists $opts corner]} { set cs [list [dict get $opts corner]] }
    if {[dict exists $opts temp]}   { set ts [list [dict get $opts temp]] }
    set pts {}
    foreach c $cs { foreach t $ts { lappend pts [list $c $t] } }
    return $pts
}

proc ::gaincell::blk::sim {opts} {
    set source [dict get $opts source]
    if {$source eq "layout"} { util::fail "gaincell: benches run on 'schematic' or 'pex' netlists" }
    set short [dict get $opts short]
    set jobs [hold_jobs [points $opts] $source $short]
    set mcjobs {}
    if {$source eq "schematic" && ![dict exists $opts corner] && ![dict exists $opts temp]} {
        set mcjobs [mc_jobs $short]
    }
    set all [spice::run [concat $jobs $mcjobs] [dict get $opts jobs]]
    set mcres {}
    foreach j $all {
        if {[dict exists $j seed]} { lappend mcres $j; continue }
        if {[dict get $j rc] != 0} {
            util::progress gaincell "sim FAILED" [dict get $j label] "see [file rootname [dict get $j deck]].log"
            set rec [dict create gc.retention NA gc.read_swing NA gc.read_time NA gc.write_time NA gc.sn0_level NA gc.oxide_stress NA]
        } else {
            set rec [hold_figures $j]
        }
        dict for {id v} $rec {
            if {[lsearch [split [dict get [spec::row $id] sources] ,] $source] < 0} continue
            spec::record gaincell $id [dict get $j corner] [dict get $j temp] $source $v
        }
    }
    if {[llength $mcres]} { mc_record $mcres }
    if {$source eq "pex"} { pex_verdict }
}

# ---------------------------------------------------------------- Monte Carlo
proc ::gaincell::blk::mc_jobs {short {cellfile ""} {tag ""}} {
    set r [spec::row gc.mc_fail]
    set c [dict get $r corners]; set t [dict get $r temps]
    set n [expr {$short ? 10 : 30}]
    set s [sizes]
    set b [bench_params $short]
    # one refresh period of hold, then the read that must still have its margin
    set T [expr {[spec::limit gc.retention]*1e-6}]
    dict set b hold $T
    dict set b read_every $T
    if {$cellfile eq ""} { set cellfile [netlist schematic] }
    set jobs {}
    for {set seed 1} {$seed <= $n} {incr seed} {
        set body [gcbench::body $cellfile $s $b]
        set d [spice::deck [dir mc$tag seed$seed] hold $c $t $body mc 1 seed $seed options [sim_options]]
        lappend jobs [dict create deck $d block gaincell label "monte carlo $c ${t}C seed $seed$tag" seed $seed corner $c temp $t]
    }
    return $jobs
}

# Count failing cells: read margin after one refresh period below the swing limit.
proc ::gaincell::blk::mc_count {jobs} {
    set s [sizes]
    set lim [expr {[spec::limit gc.read_swing]*1e-3}]
    set fails 0; set worst ""
    set rows {}
    foreach j [lsort -command {apply {{a b} {expr {[dict get $a seed] - [dict get $b seed]}}}} $jobs] {
        set f [gcbench::figures [dict get $j log]]
        set last [lindex [dict get $f reads] end]
        set m [expr {[dict get $j rc] == 0 ? [gcbench::margin $last [dict get $s v_ref]] : "NA"}]
        if {$m eq "NA" || $m < $lim} { incr fails }
        if {$m ne "NA" && ($worst eq "" || $m < $worst)} { set worst $m }
        lappend rows [list [dict get $j seed] $m [lindex $last 2] [lindex $last 3]]
    }
    return [list $fails $worst $rows]
}

proc ::gaincell::blk::mc_record {jobs} {
    lassign [mc_count $jobs] fails worst rows
    set j0 [lindex $jobs 0]
    spec::record gaincell gc.mc_fail [dict get $j0 corner] [dict get $j0 temp] schematic $fails
    set o "seed\tmargin_V\tsn0_V\tsn1_V\n"
    foreach r $rows { append o [join $r \t]\n }
    util::spit [dir mc.tsv] $o
    util::progress gaincell "monte carlo" "[llength $jobs] runs, $fails failing, worst margin [util::fmt $worst 3] V"
}

# ---------------------------------------------------------------- layout
proc ::gaincell::blk::geom_params {} {
    set s [sizes]
    return [dict create ww [dict get $s ww] lw [dict get $s lw] wr [dict get $s wr] lr [dict get $s lr]]
}

proc ::gaincell::blk::layout {opts} {
    variable tile_rows; variable tile_cols
    set d [dir layout]
    file delete -force $d
    set p [geom_params]
    set n "gc${tile_rows}x$tile_cols"
    util::progress gaincell "layout" "drawing cell and $n tile"
    set body "set g \[gaincell::draw [list $p]\]\n"
    append body "puts \"RESULT geom \[dict get \$g px\] \[dict get \$g py\] \[dict get \$g sn_area\] \[dict get \$g sn_perim\]\"\n"
    append body "gaincell::array $n $tile_rows $tile_cols\n"
    append body "lassign \[odt::bbox $n\] w h\nputs \"RESULT tile \$w \$h\"\n"
    append body "gaincell::array gc16x16 16 16\n"
    append body "foreach c {gaincell $n gc16x16} { save \$c; odt::write_gds \$c gds; odt::write_lef \$c lef }\n"
    set r [magicflow::run gaincell $d $body]
    lassign [dict get $r results tile] w h
    lassign [dict get $r results geom] px py sna snp
    set area [expr {$w*$h/($tile_rows*$tile_cols)}]
    util::spit [dir layout area.txt] [format "tile %s %.3f x %.3f um, cell pitch %.4f x %.4f um, area per bit %.4f um2; bit %.3f x %.3f um; sn diffusion %.4f um2, perimeter %.3f um\n" \
        $n $w $h [expr {$w/$tile_cols}] [expr {$h/$tile_rows}] $area $px $py $sna $snp]
    spec::record gaincell gc.area - - layout [format %.4f $area]
    util::progress gaincell "layout" "cell area [format %.3f $area] um2 (pitch in the $n tile)"
    return $area
}

proc ::gaincell::blk::need_layout {} {
    if {![file exists [dir layout gaincell.mag]]} { layout {} }
}

# ---------------------------------------------------------------- DRC
proc ::gaincell::blk::drc {opts} {
    variable tile_rows; variable tile_cols
    need_layout
    set n "gc${tile_rows}x$tile_cols"
    set res [signoff::drc gaincell [dir layout] [list $n gc16x16]]
    spec::record gaincell lay.drc - - layout [dict get $res total]
    return $res
}

# ---------------------------------------------------------------- LVS
# Tile netlist (schematic side): rows x cols instances of the xschem cell.
proc ::gaincell::blk::tile_netlist {name rows cols cellnet path} {
    set pins {}
    for {set r 0} {$r < $rows} {incr r} { lappend pins "wwl<$r>" "rwl<$r>" }
    for {set c 0} {$c < $cols} {incr c} { lappend pins "wbl<$c>" "rbl<$c>" }
    lappend pins vdd vss
    set o "* $name: $rows x $cols gain-cell tile (schematic side for LVS)\n.include $cellnet\n"
    append o ".subckt $name [join $pins { }]\n"
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            append o "Xr${r}c$c wwl<$r> wbl<$c> rwl<$r> rbl<$c> vdd vss gaincell\n"
        }
    }
    append o ".ends\n"
    util::spit $path $o
    return $path
}

proc ::gaincell::blk::lvs {opts} {
    variable tile_rows; variable tile_cols
    need_layout
    set nl [schematic]
    set n "gc${tile_rows}x$tile_cols"
    set tn [tile_netlist $n $tile_rows $tile_cols [dict get $nl lvs] [dir netlist ${n}_sch.spice]]
    set res [signoff::lvs gaincell [dir layout] [list [list gaincell [dict get $nl lvs] gaincell] [list $n $tn $n]]]
    spec::record gaincell lay.lvs - - layout [expr {[dict get $res clean] ? "clean" : "not-clean"}]
    return $res
}

# ---------------------------------------------------------------- PEX
proc ::gaincell::blk::pex {opts} {
    need_layout
    set files [signoff::pex gaincell [dir layout] gaincell [dir pex]]
    return $files
}

# lay.pex: every pex-source row of the block measured and passing.
proc ::gaincell::blk::pex_verdict {} {
    set ok 1; set any 0
    foreach r [spec::results gaincell] {
        if {[dict get $r source] ne "pex"} continue
        incr any
        if {[dict get $r pass] ne "1"} { set ok 0 }
    }
    spec::record gaincell lay.pex - - pex [expr {$any && $ok ? "pass" : "fail"}]
}

# ---------------------------------------------------------------- views
# Views of the placeable unit, the 8x8 tile: LEF from the layout (the bit cell alone has its
# write wordline on poly, which LEF cannot carry), and a behavioural Verilog model of the tile
# built from a model of the bit.
proc ::gaincell::blk::views {opts} {
    variable tile_rows; variable tile_cols
    need_layout
    set n "gc${tile_rows}x$tile_cols"
    set R $tile_rows; set C $tile_cols
    set v [dir views $n.v]
    set ret [spec::limit gc.retention]
    set o "// $n: behavioural model of the ${R}x$C gain-cell tile (oddtap-sizer, generated).\n"
    append o "// A bit written with wwl low stores wbl; without a rewrite it becomes unknown after the\n"
    append o "// retention time; a read (rwl low) discharges the precharged rbl when the bit is 1.\n"
    append o "`timescale 1ns/1ps\n"
    append o "module gaincell #(parameter real RETENTION_NS = ${ret}000.0) (\n"
    append o "    input wire wwl, input wire wbl, input wire rwl, output wire rbl, inout wire vdd, inout wire vss);\n"
    append o "    reg bit_q = 1'bx;\n    realtime t_wr = 0;\n"
    append o "    always @(wwl or wbl) if (wwl === 1'b0) begin bit_q = wbl; t_wr = \$realtime; end\n"
    append o "    always @(negedge rwl) if (\$realtime - t_wr > RETENTION_NS) bit_q = 1'bx;\n"
    append o "    assign rbl = (rwl === 1'b0) ? ((bit_q === 1'b1) ? 1'b0 : (bit_q === 1'b0 ? 1'bz : 1'bx)) : 1'bz;\n"
    append o "endmodule\n\n"
    append o "module $n (\n    input wire \[[expr {$R-1}]:0\] wwl,\n    input wire \[[expr {$R-1}]:0\] rwl,\n"
    append o "    input wire \[[expr {$C-1}]:0\] wbl,\n    inout wire \[[expr {$C-1}]:0\] rbl,\n    inout wire vdd,\n    inout wire vss);\n"
    append o "    genvar r, c;\n    generate for (r = 0; r < $R; r = r + 1) begin : row\n"
    append o "        for (c = 0; c < $C; c = c + 1) begin : col\n"
    append o "            gaincell bit_i (.wwl(wwl\[r\]), .wbl(wbl\[c\]), .rwl(rwl\[r\]), .rbl(rbl\[c\]), .vdd(vdd), .vss(vss));\n"
    append o "        end\n    end endgenerate\n    pullup (weak1) pu\[[expr {$C-1}]:0\] (rbl);\nendmodule\n"
    util::spit $v $o
    set nl [schematic]
    set tn [tile_netlist $n $R $C [dict get $nl lvs] [dir netlist ${n}_sch.spice]]
    set res [signoff::views gaincell [dir layout] $n $tn $v [dir views]]
    # vectors from the datasheet: write a checkerboard and its inverse, read each row back
    # within the retention time, then read after it (the model must give x)
    set tb [dir views tb_$n.v]
    set t "`timescale 1ns/1ps\nmodule tb;\n  reg \[[expr {$R-1}]:0\] wwl = {$R{1'b1}}, rwl = {$R{1'b1}};\n"
    append t "  reg \[[expr {$C-1}]:0\] wbl = 0;\n  wire \[[expr {$C-1}]:0\] rbl;\n  wire vdd, vss;\n  integer r, p, errs = 0;\n"
    append t "  reg \[[expr {$C-1}]:0\] pat \[0:[expr {$R-1}]\];\n"
    append t "  $n dut(.wwl(wwl), .rwl(rwl), .wbl(wbl), .rbl(rbl), .vdd(vdd), .vss(vss));\n"
    append t "  initial begin\n    for (p = 0; p < 2; p = p + 1) begin\n"
    append t "      for (r = 0; r < $R; r = r + 1) begin pat\[r\] = (r % 2 == p) ? {[expr {$C/2}]{2'b10}} : {[expr {$C/2}]{2'b01}}; wbl = pat\[r\]; #1 wwl\[r\] = 0; #5 wwl\[r\] = 1; #1; end\n"
    append t "      for (r = 0; r < $R; r = r + 1) begin rwl\[r\] = 0; #2; if (~rbl !== pat\[r\]) begin errs = errs + 1; \$display(\"row %0d read %b want %b\", r, ~rbl, pat\[r\]); end rwl\[r\] = 1; #1; end\n"
    append t "    end\n    #([spec::limit gc.retention]000 + 100); rwl\[0\] = 0; #2;\n"
    append t "    if (rbl !== {$C{1'bx}} && ^rbl !== 1'bx) begin errs = errs + 1; \$display(\"read after retention gave %b, want x\", rbl); end\n"
    append t "    if (errs == 0) \$display(\"VECTORS OK\"); else \$display(\"VECTORS FAILED %0d\", errs);\n    \$finish;\n  end\nendmodule\n"
    util::spit $tb $t
    set vvp [dir views tb_$n.vvp]
    lassign [util::run [list iverilog -g2012 -o $vvp $v $tb]] c1 l1
    lassign [expr {$c1 == 0 ? [util::run [list vvp -n $vvp]] : [list 1 $l1]}] c2 l2
    set vok [expr {$c2 == 0 && [string match "*VECTORS OK*" $l2]}]
    dict append res report "verilog vectors (write/read checkerboard, read after retention): [expr {$vok ? "pass" : "FAIL: [string trim $l2]"}]\n"
    if {!$vok} { dict set res ok 0 }
    spec::record gaincell views.lef_verilog - - layout [expr {[dict get $res ok] ? "present" : "missing"}]
    return $res
}

# ---------------------------------------------------------------- faults
# Spec fault: write device 4x wide.  Its retention is simulated and reported (drawn as 4 fingers
# of the design width, and as one wide finger); it does not fail retention at this design point
# and cannot at any point that passes Monte Carlo (docs/hand-analysis.md sec. 2.7), so the
# table holds it to the LVS device-size check on a layout copy, which must catch it.
proc ::gaincell::blk::faults {opts} {
    set short [dict get $opts short]
    set s [sizes]
    set rows {}
    set T [spec::limit gc.retention]
    set pts [expr {$short ? {{ff 85} {ss -40}} : [points {}]}]
    set ww4 [expr {4*[dict get $s ww]}]
    set jobs {}
    foreach {tag nfw} {_wide4f 4 _wide1f 1} {
        set nl [schematic [dict replace $s ww $ww4] $tag $nfw]
        lappend jobs {*}[hold_jobs $pts schematic $short [dict get $nl sim] $tag]
    }
    set worst [dict create]
    foreach j [spice::run $jobs [dict get $opts jobs]] {
        set ret [dict get [hold_figures $j] gc.retention]
        set lab [expr {[string match *wide4f* [dict get $j deck]] ? "4 fingers" : "one finger"}]
        dict lappend worst $lab "[dict get $j corner]/[dict get $j temp]C:$ret"
    }
    dict for {lab l} $worst {
        lappend rows [list "write device 4x wide ($lab): retention, reported" "retention < $T us (brief)" [join [lsort $l] { }] info]
    }
    # why: the write device's off-current at ff, 85 C (sn = 0.5 V, WBL = VDD) as drawn, and 4x wide
    # as four fingers and as one finger (docs/hand-analysis.md sec. 2.7)
    set pf sky130_fd_pr__pfet_01v8_hvt
    set b "Vdd vdd 0 1.2\nVsn sn 0 0.5\n"
    set k 0
    foreach {w nf} [list [dict get $s ww] 1 $ww4 4 $ww4 1] {
        append b "X$k sn vdd vdd vdd $pf W=$w L=[dict get $s lw] nf=$nf ad=[expr {$w*0.29}] as=[expr {$w*0.29}] pd=[expr {2*($w+0.29)}] ps=[expr {2*($w+0.29)}]\n"
        incr k
    }
    append b ".control\nop\n"
    for {set i 0} {$i < $k} {incr i} { append b "echo \"@@ i$i \$&@m.x$i.m$pf\[id\]\"\n" }
    append b ".endc\n"
    set d [spice::deck [dir faults_leak] leak ff 85 $b options ".option gmin=1e-18 abstol=1e-18"]
    set f [dict get [lindex [spice::run [list [dict create deck $d block gaincell label "write-device leakage, ff 85C"]] 1] 0] figures]
    set i0 [expr {abs([dict get $f i0])}]
    set leak [format "I_off(W=%s) %.2f pA; 4x as 4 fingers %.2f pA (%.2fx); 4x as one finger %.2f pA (%.2fx)" [dict get $s ww] \
        [expr {$i0*1e12}] [expr {abs([dict get $f i1])*1e12}] [expr {abs([dict get $f i1])/$i0}] \
        [expr {abs([dict get $f i2])*1e12}] [expr {abs([dict get $f i2])/$i0}]]
    lappend rows [list "write device 4x wide: off-current at ff 85 C, reported" "-" $leak info]
    # layout faults: open, short, spacing cut, mis-sized write device
    need_layout
    set nl [schematic]
    set tile gc4x4
    set sch [tile_netlist $tile 4 4 [dict get $nl lvs] [dir netlist ${tile}_sch.spice]]
    set body "gaincell::draw [list [geom_params]]\ngaincell::array $tile 4 4\n"
    foreach k {open short spacing wide_write} { append body "gaincell::fault $k f_$k\n" }
    set lrows [signoff::layout_faults gaincell [dir faults] $body [list \
        [list $tile "good tile (control)" none] \
        [list f_open "net opened in layout (wbl cut)" LVS] \
        [list f_short "net shorted in layout (rbl to rwl)" LVS] \
        [list f_spacing "spacing cut (met1 at 0.10 um)" DRC] \
        [list f_wide_write "key device mis-sized in layout (write device 4x wide)" {LVS property}]] $sch $tile]
    lappend rows {*}$lrows
    foreach r $lrows {
        if {[string match *mis-sized* [lindex $r 0]]} {
            spec::record gaincell gc.fault_wide_write - - layout [expr {[lindex $r 3] eq "yes" ? "caught" : "missed"}]
        }
    }
    set o "fault\texpected catcher\tseen\tcaught\n"
    foreach r $rows { append o [join $r \t]\n }
    util::spit [dir faults.tsv] $o
    return $rows
}

# ---------------------------------------------------------------- datasheet
# Hand figure, simulated figure (schematic and extracted), limit and brief figure side by side.
proc ::gaincell::blk::hand_figure {id c t} {
    set hand [sizes hand]; set s [sizes]
    if {![dict exists $hand $c $t]} { return "-" }
    set h [dict get $hand $c $t]
    switch $id {
        gc.retention   { return "[util::fmt [expr {[dict get $h tret_nom]*1e6}] 3] ([util::fmt [expr {[dict get $h tret]*1e6}] 3] at 2 sigma)" }
        gc.read_swing  { return [util::fmt [expr {[dict get $h swing]*1e3}] 3] }
        gc.read_time   { return [util::fmt [expr {[dict get $h tread]*1e9}] 3] }
        gc.write_time  { return [util::fmt [expr {[dict get $h twrite]*1e9}] 3] }
        gc.sn0_level   { return [util::fmt [dict get $h vsn0] 3] }
        gc.oxide_stress { return [util::fmt [expr {[dict get $s v_wwl_hold] - [dict get $s v_wwl_lo]}] 3] }
    }
    return "-"
}

# The CACE datasheet (read swing, read time, write time over corners and temperatures, a short
# hold); where CACE cannot run, the ngspice decks' figures stand and the datasheet says so.
proc ::gaincell::blk::cace_run {opts} {
    if {[info commands ::gaincell::cace::run] eq ""} { source [file join [util::root] blocks gaincell cace.tcl] }
    set o [dict create jobs [dict get $opts jobs]]
    if {[dict get $opts short]} { dict set o temps {85} }
    set r [::gaincell::cace::run $o]
    if {[dict get $r ran] eq "cace"} {
        set txt "CACE [lindex [cace::available] 1] (parameter gc_rw: read swing, read time, write time; status [dict get $r status]) for the datasheet figures below marked CACE, and the ngspice decks of blocks/gaincell/bench.tcl for the long-hold, Monte Carlo and extracted figures"
        set o2 "result\tcondition\tvalue\n"
        dict for {res vals} [dict get $r figures] { foreach {k v} $vals { append o2 "$res\t$k\t$v\n" } }
        util::spit [dir cace_figures.tsv] $o2
    } else {
        set txt "ngspice decks (blocks/gaincell/bench.tcl); CACE not used: [dict get $r reason]"
        file delete -force [dir cace_figures.tsv]
    }
    util::spit [dir cace ran.txt] $txt
    return $r
}

proc ::gaincell::blk::datasheet {{opts {}}} {
    if {$opts ne ""} { cace_run $opts }
    set s [sizes]
    set res [spec::results gaincell]
    set o "# gaincell datasheet (oddtap-sizer, generated)\n\n"
    append o "Design: write device pfet_01v8_hvt W=[dict get $s ww] L=[dict get $s lw]; read device nfet_01v8_lvt W=[dict get $s wr] L=[dict get $s lr].\n"
    append o "Levels: WWL [dict get $s v_wwl_lo] V (write) / [dict get $s v_wwl_hold] V (hold); RWL 0 V (read) / [dict get $s v_rwl_hold] V (hold); RBL precharged to [dict get $s v_rbl_pre] V; sensed [expr {[dict get $s t_sense]*1e9}] ns after the RWL edge against [dict get $s v_ref] V.\n\n"
    append o "Retention is defined from the read margin: the hold time (write bitline at the opposite data, 16 cells on the read bitline with the worst neighbours) after which 2*min(V_rbl(0) - V_ref, V_ref - V_rbl(1)) at the sense instant falls below the read-swing limit. '>=X' means the bench's hold horizon X ended first.\n\n"
    set ran "ngspice decks (blocks/gaincell/bench.tcl)"
    set cf [dir cace ran.txt]
    if {[file exists $cf]} { set ran [string trim [util::slurp $cf]] }
    append o "Benches ran: $ran.\n\n"
    append o "| id | corner | T (C) | hand | schematic | extracted | op | limit | brief | unit | verdict |\n|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach r [spec::rows_for gaincell] {
        set id [dict get $r id]
        set seen {}
        foreach p [spec::points $r] {
            lassign $p c t src
            if {[lsearch $seen [list $c $t]] >= 0} continue
            lappend seen [list $c $t]
            set m(schematic) "-"; set m(pex) "-"; set m(layout) "-"; set pass {}
            foreach x $res {
                if {[dict get $x id] eq $id && [dict get $x corner] eq $c && [dict get $x temp] eq $t} {
                    set m([dict get $x source]) [util::fmt [dict get $x measured] 4]
                    lappend pass [dict get $x pass]
                }
            }
            set sch [expr {$m(schematic) ne "-" ? $m(schematic) : $m(layout)}]
            set v [expr {[llength $pass] == 0 ? "NO DATA" : ([lsearch -exact $pass 0] >= 0 ? "FAIL" : "PASS")}]
            append o "| $id | $c | $t | [hand_figure $id $c $t] | $sch | $m(pex) | [dict get $r op] | [dict get $r limit] | [dict get $r brief] | [dict get $r unit] | $v |\n"
        }
    }
    foreach {f title} [list [dir cace_figures.tsv] "CACE datasheet figures (schematic, short hold)" [dir layout area.txt] "Layout" [dir mc.tsv] "Monte Carlo (ff_mm, 85 C, fixed seeds)" [dir faults.tsv] "Planted faults" [dir layout drc report.txt] "DRC" [dir layout lvs report.txt] "LVS"] {
        if {[file exists $f]} { append o "\n## $title\n\n```\n[string trim [util::slurp $f]]\n```\n" }
    }
    return $o
}
