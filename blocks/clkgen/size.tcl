# Clock/phase generator (issue 11) -- the timing table and the hand analysis.
#
# One clock input clk drives the digital part clkdig (sky130_fd_sc_hd cells placed by ORFS from
# blocks/clkgen/rtl.tcl): a tick counter modulo N, a slot counter, registered phases.  The nine
# sampling phases of the delay line (s0..s7, sin) go through our own level shifters clkls (one
# slice each: cross-coupled latch on vboost, an output inverter whose pull-down is a long nfet
# into a MOS capacitor: the 20 ns falling edge of the delay line's port table).
#
#   (E1)  T_tick = the largest time that divides every edge of the timing table (sec. 10);
#         f_clk = 1/T_tick, N = T/T_tick ticks per sample period
#   (E2)  counter width ceil(log2 N), slot counter 3 bits; flops = counter + slot + outputs
#   (E3)  non-overlap at the pins of two phases one tick apart:
#         t_nov = T_tick - (t_d,A - t_d,B) >= T_tick - t_d,max, t_d of a path = clk->Q + the
#         output buffer (or the level shifter, E4, and the fall, E6): each path's delay from the
#         characterized inverter delay (t_inv, fan-out 4) of the kit's sky130_fd_sc_hd__inv_1 at
#         the corner: clk->Q ~ 4 t_inv, buffer ~ 2 t_inv
#   (E4)  level shifter: MN (nfet_01v8_lvt, gate at VDD) must overpower MP (pfet_01v8, V_SG =
#         V_boost) at V_DS = V_boost/2 at every corner by k_c: W_N >= k_c W_P I'_P / I'_N;
#         its delay t_LS = C_x V_b / (2 (I_N - I_P)) + C_y V_b / (2 I_P) (x falls half-way against
#         MP1, then MP2 lifts y half-way)
#   (E5)  load of a sampling output: C_L = C_ext (the delay line's switch gate and 100 um of
#         wire) + C_MC (our MOS capacitor, C'_ox W L characterized) + C_self (drains, 10 %)
#   (E6)  fall time 90 % -> 10 % through the long nfet MO (gate at V_boost):
#         t_f = C_L integral_{0.1 V_b}^{0.9 V_b} dV / I_MO(V) (characterized I(V) per length);
#         L_MO: the shortest of the candidate lengths whose fastest corner keeps t_f >= t_f,min
#         (the delay line's 20 ns: its injection analysis D9 and Monte Carlo assumed it) with
#         a margin k_f = 1.35: with 1.1 the extracted fall at ff/-40 C was 0.88 of the schematic's,
#         with 1.25 the schematic's fall at ff/-40 C was 20.3 ns, 0.80 of this equation's (the
#         equation takes C'_ox at tt/27 C on a 2 x 3 um device) and 19.7 ns at vboost 1.80 V; the MOS capacitor as long as MO (W_MC from C'_ox), the pair of least area
#   (E7)  the end of the fall (10 %) before sin falls: t_s,fall + t_d + t_LS + 1.1 t_f,max (the
#         first 10 % of the swing takes ~ a tenth of t_f)
#         <= t_sin,fall - 3 ns (the delay line's port table)
#   (E8)  vboost pin current: per sample period one s<k> and sin rise and fall once:
#         I_b = f_s 2 (C_L + C_int) V_b + crowbar (I_N t_LS per edge, the contention current at
#         its peak for the whole delay: an upper bound)
#   (E9)  vboost tolerance: upper 1.80 V (the 1.8 V oxide rating of the 01v8 devices);
#         lower: the slot switch's conductance at vin 0.95 V (worst fs/-40 C) may fall by the
#         tracking margin of D5 (145 ns needed of the t_track the table leaves):
#         g(V_b,min) = g(1.75 V) t_D5 / t_track
#   (E10) vdd current: n_ff C_ff VDD f_clk (C_ff: the clock pin's internal energy per cycle in the
#         kit's tt 1.8 V Liberty over 1.8^2, plus its pin capacitance) + the phase loads at f_s
#   (E11) area: cells (kit LEF sizes) / utilization + the level shifter column (slice pitch of
#         the layout generator x 9) + the channel between them
package require oddtap::util
package require oddtap::sizing
package require oddtap::spec
namespace eval ::clkgen {}

# The timing table (docs/hand-analysis.md sec. 10): windows in ticks [a, b) of T_tick,
# wrapping modulo N.  The edges are those of the blocks' port tables:
#   s<k>   slot k tracks from 0, its falling edge starts at 240 ns (tick 12) and ends (10 %)
#          >= 3 ns before sin falls at every corner (E7); the delay line (sec. 7) asks a falling
#          edge of >= 20 ns and needs 145 ns of tracking (D5), which the 240 ns leave 1.66x
#   sin    0 .. 320 ns: falls after the slot's clock has fallen (>= 3 ns, delay line)
#   p1     320 .. 580 ns: the MDAC plates on the taps (phase m of the delay line: 260 ns for the
#          follower's settling D7), bits stable from 20 ns before (MDAC sec. 3.1)
#   p2     600 .. 980 ns: the transfer; the charge amplifier's amplify phase amp 600 .. 1000 ns
#          holds through p2's fall (sample instant) and 20 ns after
#   az     20 .. 560 ns, rst 20 .. 540 ns: the amplifier's reset phase, released before p1
#          falls (the MDAC's reference instant), rst 20 ns before az (sec. 4: >= 5 ns), az and
#          amp >= 10 ns apart (sec. 4)
#   wld    980 .. 280 ns: the weight reload window (rows read for the rotating weights,
#          blocks/gcarray/INTERFACE.md); the bits stay stable from 280 ns through p2's fall
proc ::clkgen::defaults {} {
    return [dict create T 1e-6 vdd 1.2 vb 1.75 vb_max 1.80 \
        edges {0 240e-9 320e-9 580e-9 600e-9 980e-9 20e-9 560e-9 540e-9 280e-9 1000e-9} \
        t_f_min 20e-9 t_gap_min 3e-9 t_d5 145.4e-9 vin_max 0.95 \
        c_ext 11e-15 wmc 2.0 lmc 3.0 wp 0.42 lp 0.15 wpo 0.84 lpo 0.15 k_c 3.0 wo 0.42 \
        k_f 1.35 lcands {4 6 8 10 12 14 16} wire_c 10e-15 c_phase 0.25e-12]
}

proc ::clkgen::phases {{T_tick 20e-9} {T 1e-6}} {
    set N [expr {int(round($T/$T_tick))}]
    set t {apply {{x tt} {expr {int(round($x/$tt))}}}}
    set w [dict create \
        s   [list 0 [{*}$t 240e-9 $T_tick]] \
        sin [list 0 [{*}$t 320e-9 $T_tick]] \
        p1  [list [{*}$t 320e-9 $T_tick] [{*}$t 580e-9 $T_tick]] \
        p2  [list [{*}$t 600e-9 $T_tick] [{*}$t 980e-9 $T_tick]] \
        amp [list [{*}$t 600e-9 $T_tick] 0] \
        az  [list [{*}$t 20e-9 $T_tick] [{*}$t 560e-9 $T_tick]] \
        rst [list [{*}$t 20e-9 $T_tick] [{*}$t 540e-9 $T_tick]] \
        wld [list [{*}$t 980e-9 $T_tick] [{*}$t 280e-9 $T_tick]]]
    return [dict create N $N T_tick $T_tick T $T win $w]
}

# (E1) the largest tick (a multiple of 1 ns) dividing every edge
proc ::clkgen::tick {edges} {
    set g 0
    foreach e $edges {
        set n [expr {int(round($e*1e9))}]
        set a $g; set b $n
        while {$b} { set r [expr {$a % $b}]; set a $b; set b $r }
        set g $a
    }
    return [expr {$g*1e-9}]
}

# Characterization deck at one corner/temperature: inverter delay (kit inv_1, fan-out 4), the
# level shifter's currents, the long nfet's I(V) per candidate length, the MOS capacitor, the
# slot switch's conductance against its gate level.
proc ::clkgen::char_body {p} {
    set vb [dict get $p vb]; set vdd [dict get $p vdd]
    set kit [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
    set b ".include $kit\nVdd vdd 0 $vdd\nVb vb 0 $vb\n"
    # inverter chain, each stage loaded by 4 inverters (3 dummies)
    append b "Vin i0 0 pulse(0 $vdd 1n 50p 50p 5n 10n)\n"
    for {set k 0} {$k < 4} {incr k} {
        set n [expr {$k + 1}]
        append b "Xi$k i$k 0 0 vdd vdd i$n sky130_fd_sc_hd__inv_1\n"
        for {set d 0} {$d < 3} {incr d} { append b "Xd${k}_$d i$n 0 0 vdd vdd nc${k}_$d sky130_fd_sc_hd__inv_1\n" }
    }
    # level shifter pair at V_DS = V_b/2
    append b "Vhn hn 0 [expr {$vb/2}]\nXN hn vdd 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1\n"
    append b "Vhp hp 0 [expr {$vb/2}]\nXP hp 0 vb vb sky130_fd_pr__pfet_01v8 W=1 L=[dict get $p lp] nf=1\n"
    # long nfets, drains on one node swept
    append b "Vo od 0 0\n"
    foreach L [dict get $p lcands] { append b "Vm$L od d$L 0\nXO$L d$L vb 0 0 sky130_fd_pr__nfet_01v8 W=[dict get $p wo] L=$L nf=1\n" }
    # MOS capacitor (ac)
    append b "Vc cg 0 dc 1.2 ac 1\nXC 0 cg 0 0 sky130_fd_pr__nfet_01v8 W=[dict get $p wmc] L=[dict get $p lmc] nf=1\n"
    # slot switch (delay line MS, lvt 0.42/0.15) at vin_max, gate swept
    append b "Vsg sg 0 $vb\nVss ss 0 [dict get $p vin_max]\nVsd sd 0 [expr {[dict get $p vin_max] + 0.01}]\n"
    append b "XS sd sg ss 0 sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 nf=1\n"
    append b ".control\nop\n"
    append b "let inn = -i(vhn)\nlet ipp = i(vhp)\necho \"@@ in \$&inn\"\necho \"@@ ip \$&ipp\"\n"
    append b "let gs = -i(vsd)/0.01\necho \"@@ gsw \$&gs\"\n"
    append b "tran 2p 12n\n"
    append b "meas tran tr trig v(i1) val=[expr {$vdd/2}] fall=1 targ v(i3) val=[expr {$vdd/2}] fall=1\n"
    append b "let tinv = tr/2\necho \"@@ tinv \$&tinv\"\n"
    # I(V) of the long nfets: t_f per farad = integral of dV/I over 0.1 .. 0.9 V_b
    append b "dc vo [expr {0.1*$vb}] [expr {0.9*$vb}] 0.005\n"
    foreach L [dict get $p lcands] {
        append b "let ii = i(vm$L)\n"
        append b "let ri = 1/(abs(ii) + 1e-15)\nlet ti = integ(ri)\nlet tf = ti\[length(ti)-1\]\n"
        append b "echo \"@@ tpf_$L \$&tf\"\n"
        append b "let i0 = abs(ii\[length(ii)-1\])\necho \"@@ isat_$L \$&i0\"\n"
    }
    append b "dc vsg 1.40 1.85 0.005\nlet gg = -i(vsd)/0.01\n"
    append b "meas dc g175 find gg at=$vb\necho \"@@ g175 \$&g175\"\n"
    append b "wrdata gsw.txt gg\n"
    append b "ac lin 1 1meg 1meg\nlet cc = abs(imag(i(vc)))/(2*3.14159265*1e6)\necho \"@@ cmc \$&cc\"\n"
    append b ".endc\n"
    return $b
}

# Run the characterization at every corner and temperature (cached).  Returns dict "c/t" -> figures.
proc ::clkgen::characterize {p {njobs 0}} {
    set specs {}
    foreach c {tt ss ff fs sf} {
        foreach t {-40 27 85} {
            lappend specs [dict create name char_${c}_$t body [char_body $p] corner $c temp $t options ".option gmin=1e-15 reltol=1e-4"]
        }
    }
    set r [sizing::characterize clkgen $specs $njobs]
    set out [dict create]
    dict for {name v} $r {
        lassign $v figs dir
        regexp {char_(\w+)_(-?\d+)} $name -> c t
        # the switch conductance against the gate level
        set g {}
        foreach line [split [util::slurp [file join $dir gsw.txt]] \n] {
            if {[llength $line] >= 2 && [string is double -strict [lindex $line 0]]} { lappend g [list [lindex $line 0] [lindex $line 1]] }
        }
        dict set figs gtab $g
        dict set out $c/$t $figs
    }
    return $out
}

proc ::clkgen::size {{over {}} {njobs 0}} {
    set p [dict merge [defaults] $over]
    set vb [dict get $p vb]; set vdd [dict get $p vdd]
    # (E1)
    set tt [tick [dict get $p edges]]
    set ph [phases $tt [dict get $p T]]
    set N [dict get $ph N]
    set fclk [expr {1.0/$tt}]; set fs [expr {1.0/[dict get $p T]}]
    # (E2)
    set nb [expr {int(ceil(log($N)/log(2)))}]
    set nff [expr {$nb + 3 + 7 + 8}]
    set ch [characterize $p $njobs]
    # (E4) level shifter: the worst ratio of the pfet's to the nfet's current density
    set rat 0; set worst ""
    dict for {k f} $ch {
        set r [expr {[dict get $f ip]/[dict get $f in]}]
        if {$r > $rat} { set rat $r; set worst $k }
    }
    set wn [expr {ceil([dict get $p k_c]*[dict get $p wp]*$rat/0.01 - 1e-9)*0.01}]
    set wn [expr {max($wn, 0.42)}]
    # (E5, E6) load and fall device: for each candidate length L_MO the load that keeps the
    # fastest corner at 1.1 t_f,min, the MOS capacitor that makes it up (C'_ox from the tt deck,
    # L_MC fixed), and the area of the two (the MOS capacitor's gate area x 1.6 for its contacts,
    # the fall device's tile 1.5 um2 per um of length): the least area wins (E11)
    set cox [expr {[dict get $ch tt/27 cmc]/([dict get $p wmc]*[dict get $p lmc])}]
    set best ""
    foreach L [dict get $p lcands] {
        # the MOS capacitor is drawn as long as the fall device (rows A and C of equal length)
        set lmc $L
        set tpmin 1e30; set tpmax 0
        dict for {k f} $ch { set tpmin [expr {min($tpmin,[dict get $f tpf_$L])}]; set tpmax [expr {max($tpmax,[dict get $f tpf_$L])}] }
        set clreq [expr {[dict get $p k_f]*[dict get $p t_f_min]/$tpmin}]
        set cmcreq [expr {$clreq/1.1 - [dict get $p c_ext]}]
        set wmc [expr {max(0.42, ceil($cmcreq/($cox*$lmc)/0.01)*0.01)}]
        set area [expr {1.6*$wmc*$lmc + 1.5*($L + 0.5)}]
        if {$best eq "" || $area < [lindex $best 1]} { set best [list $L $area $wmc $tpmin $tpmax] }
    }
    lassign $best lo area_fall wmc
    dict set p wmc $wmc; dict set p lmc $lo
    set lmc $lo
    set cmc [expr {$cox*$wmc*$lmc}]
    set cself [expr {0.1*([dict get $p c_ext] + $cmc)}]
    set cl [expr {[dict get $p c_ext] + $cmc + $cself}]
    set tfmin 1e9; set tfmax 0
    dict for {k f} $ch {
        set tf [expr {$cl*[dict get $f tpf_$lo]}]
        set tfmin [expr {min($tfmin,$tf)}]; set tfmax [expr {max($tfmax,$tf)}]
    }
    if {$tfmin < [dict get $p t_f_min]} { util::fail "clkgen: the fall device cannot keep t_f >= [dict get $p t_f_min] s" }
    set tftt [expr {$cl*[dict get $ch tt/27 tpf_$lo]}]
    # worst and best corner of the fall
    set slowk ""; set fastk ""
    dict for {k f} $ch {
        set tf [expr {$cl*[dict get $f tpf_$lo]}]
        if {abs($tf - $tfmax) < 1e-15} { set slowk $k }
        if {abs($tf - $tfmin) < 1e-15} { set fastk $k }
    }
    # (E3) path delays from the inverter delay
    set tinvmax 0; set tinvmin 1
    dict for {k f} $ch { set tinvmax [expr {max($tinvmax,[dict get $f tinv])}]; set tinvmin [expr {min($tinvmin,[dict get $f tinv])}] }
    set td_buf_max [expr {6*$tinvmax}]
    set td_buf_min [expr {6*$tinvmin}]
    set tnov_hand [expr {$tt - ($td_buf_max - $td_buf_min)}]
    # (E4) LS delay: x falls to V_b/2 against MP1 (C_x: drains of MN1, MP1, gates of MP2, MPO
    # and MO), then MP2 lifts y by V_b/2 (C_y: drains of MN2, MP2, gate of MP1)
    set cx [expr {4e-15 + $cox*[dict get $p wo]*12}]
    set cy 3e-15
    set tls 0; set tls_tt 0
    dict for {k f} $ch {
        set in [expr {[dict get $f in]*$wn}]; set ip [expr {[dict get $f ip]*[dict get $p wp]}]
        set t1 [expr {$cx*$vb/(2*($in - $ip)) + $cy*$vb/(2*$ip)}]
        set tls [expr {max($tls, $t1)}]
        if {$k eq "tt/27"} { set tls_tt $t1 }
    }
    # (E7) end of the fall: the fall starts with the s window's end
    set ts_fall [expr {[lindex [dict get $ph win s] 1]*$tt}]
    set tsin_fall [expr {[lindex [dict get $ph win sin] 1]*$tt}]
    set t_end [expr {$ts_fall + 4*$tinvmax + $tls + 1.1*$tfmax}]
    set gap_end [expr {$tsin_fall - $t_end}]
    # (E8) vboost current
    set cint 6e-15
    set ib_dyn [expr {$fs*2*($cl + $cint)*$vb}]
    set ncb [expr {[dict get $ch tt/27 in]*$wn}]
    set ib_cb [expr {$fs*2*2*$ncb*$tls_tt}]
    set ib [expr {$ib_dyn + $ib_cb}]
    # (E9) vboost lower tolerance
    set ttrack [expr {$ts_fall}]
    set gt [dict get $ch fs/-40 gtab]
    set g175 [dict get $ch fs/-40 g175]
    set gneed [expr {$g175*[dict get $p t_d5]/$ttrack}]
    set vbmin ""
    foreach pt $gt { lassign $pt v g; if {$g >= $gneed} { set vbmin $v; break } }
    set tol [expr {min([dict get $p vb_max] - $vb, $vb - $vbmin)}]
    # (E10) vdd current: C_ff of dfxtp_1 from the kit's tt 1.8 V Liberty (the clock pin's internal
    # energy per cycle, rise + fall, over 1.8^2, plus its pin capacitance)
    set lib [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set lt [util::slurp $lib]
    set i0 [string first {cell ("sky130_fd_sc_hd__dfxtp_1")} $lt]
    set i1 [string first {pin ("CLK")} $lt $i0]
    set i2 [string first {timing ()} $lt $i1]
    set blk [string range $lt $i1 $i2]
    regexp {capacitance : ([0-9.]+)} $blk -> cpin
    set e 0.0
    foreach {- v} [regexp -all -inline {values\("([0-9.]+),} $blk] { set e [expr {$e + $v}] }
    dict set p c_ff [expr {$e*1e-12/(1.8*1.8) + $cpin*1e-12}]
    set idd [expr {$nff*[dict get $p c_ff]*$vdd*$fclk + 2*5*[dict get $p c_phase]*$vdd*$fs}]
    # (E11) area: the cells of the committed gate netlist (kit LEF sizes) at the flow's 65 %
    # utilization and 1.5 um core margin; the channel (one 0.6 um track per level-shifter input,
    # 0.8 um each side); the column: nine slices of the leaf's grid (0.46 um pitch: 17 columns
    # plus the long devices' contact pitch, 13 rows)
    set area ""
    set cv [file join [util::root] blocks clkgen views clkdig_cells.v]
    if {[file exists $cv]} {
        set sz [dict create]; set cur ""
        foreach line [split [util::slurp [file join [util::pdk_root] sky130A libs.ref sky130_fd_sc_hd lef sky130_fd_sc_hd.lef]] \n] {
            if {[regexp {^MACRO (\S+)} $line -> cur]} continue
            if {$cur ne "" && [regexp {^\s*SIZE ([0-9.]+) BY ([0-9.]+)} $line -> w h]} { dict set sz $cur [expr {$w*$h}]; set cur "" }
        }
        set ca 0.0
        foreach c [regexp -all -inline {sky130_fd_sc_hd__\w+} [util::slurp $cv]] {
            if {[dict exists $sz $c]} { set ca [expr {$ca + [dict get $sz $c]}] }
        }
        set side [expr {sqrt($ca/0.65) + 3.0}]
        set ncol [expr {17 + int(ceil(($lo + 0.28)/0.46 - 1e-9))}]
        # the leaf's rows (blocks/clkgen/layout.tcl): fingers of at most wmax, gate rows
        set wmax [expr {max(0.76, $wmc, [dict get $p wo])}]
        set fw {apply {{w wmax} { set nf [expr {int(ceil($w/$wmax - 1e-9))}]; expr {round($w/$nf/0.005)*0.005} }}}
        set gr {apply {{wf} { expr {int(ceil((-0.125 + $wf + 0.295)/0.46 - 1e-9))} }}}
        set wn_l [expr {0.76*ceil($wn/0.76 - 1e-9)}]
        set fn [expr {max([{*}$fw $wn_l $wmax], [{*}$fw [dict get $p wo] $wmax])}]
        set fp [expr {max([{*}$fw [dict get $p wp] $wmax], [{*}$fw [dict get $p wpo] $wmax])}]
        set jn [expr {1 + [{*}$gr $fn]}]; set jp [expr {$jn + 2 + [{*}$gr $fp]}]
        set ny [expr {$jp + 2 + [{*}$gr $wmc] + 2}]
        set sw [expr {0.46*$ncol}]; set sh [expr {0.46*($ny - 1)}]
        set chw [expr {18*0.6 + 1.0}]
        set area [expr {($side + $chw + $sw)*max($side, 9*$sh)}]
    }
    set sizes [dict create wn $wn ln 0.15 wp [dict get $p wp] lp [dict get $p lp] wpo [dict get $p wpo] lpo [dict get $p lpo] \
        wo [dict get $p wo] lo $lo wmc [dict get $p wmc] lmc [dict get $p lmc] T_tick $tt N $N]
    set hand [dict create fclk $fclk N $N nff $nff tnov $tnov_hand tdmax $td_buf_max tdmin $td_buf_min tls $tls cl $cl cmc $cmc \
        tftt $tftt tfmin $tfmin tfmax $tfmax slowk $slowk fastk $fastk t_end $t_end gap_end $gap_end ib $ib ib_dyn $ib_dyn ib_cb $ib_cb \
        vbmin $vbmin tol $tol idd $idd area $area rat $rat worst $worst tinvmax $tinvmax tinvmin $tinvmin ts_fall $ts_fall tsin_fall $tsin_fall]
    set figs [list \
        [list "tick T_tick (largest divisor of the table's edges)" [expr {$tt*1e9}] ns E1] \
        [list "clock input f_clk, ticks per period N" "[format %.1f [expr {$fclk*1e-6}]] MHz/$N" - E1] \
        [list "counter bits / flops (counter, slot, outputs)" "$nb/$nff" - E2] \
        [list "inverter delay (kit inv_1, FO4) min..max over corners" "[format %.0f [expr {$tinvmin*1e12}]]..[format %.0f [expr {$tinvmax*1e12}]]" ps E3] \
        [list "output path delay clk->Q + buffer, max (6 t_inv)" [expr {$td_buf_max*1e9}] ns E3] \
        [list "non-overlap of phases one tick apart, worst (T_tick - skew)" [expr {$tnov_hand*1e9}] ns E3] \
        [list "level shifter I'_P/I'_N worst ($worst)" $rat - E4] \
        [list "level shifter nfet W (k_c [dict get $p k_c], pfet [dict get $p wp]/[dict get $p lp])" $wn um E4] \
        [list "level shifter delay, worst" [expr {$tls*1e9}] ns E4] \
        [list "fall device and MOS capacitor by least area ([format %.1f $area_fall] um2 each slice)" "L_MO $lo, W_MC [format %.2f $wmc]" um "E6,E11"] \
        [list "MOS capacitor C_MC ([format %.2f [dict get $p wmc]] x [dict get $p lmc] um, C'_ox [format %.2f [expr {$cox*1e15}]] fF/um2)" [expr {$cmc*1e15}] fF E5] \
        [list "load of a sampling output C_L (C_ext [expr {[dict get $p c_ext]*1e15}] fF)" [expr {$cl*1e15}] fF E5] \
        [list "fall device nfet_01v8 W/L" "[dict get $p wo]/$lo" um E6] \
        [list "fall time 90-10 % (k_f [dict get $p k_f]): tt 27 C / fastest ($fastk) / slowest ($slowk)" "[format %.1f [expr {$tftt*1e9}]]/[format %.1f [expr {$tfmin*1e9}]]/[format %.1f [expr {$tfmax*1e9}]]" ns E6] \
        [list "end of the fall before sin falls (limit [expr {[dict get $p t_gap_min]*1e9}] ns)" [expr {$gap_end*1e9}] ns E7] \
        [list "vboost current (charge [format %.1f [expr {$ib_dyn*1e9}]] nA, crowbar [format %.1f [expr {$ib_cb*1e9}]] nA)" [expr {$ib*1e9}] nA E8] \
        [list "vboost lowest level (switch conductance at vin [dict get $p vin_max] V, fs -40 C)" $vbmin V E9] \
        [list "vboost tolerance (+: 1.8 V oxide rating)" [expr {$tol*1e3}] mV E9] \
        [list "vdd current estimate (C_ff [format %.1f [expr {[dict get $p c_ff]*1e15}]] fF per flop)" [expr {$idd*1e6}] uA E10]]
    if {$area ne ""} {
        lappend figs [list "area: clkdig [format %.1f $side] um square (cells [format %.0f $ca] um2), channel [format %.1f $chw] um, slice [format %.2f $sw] x [format %.2f $sh] um" $area um2 E11]
    }
    return [dict create p $p ph $ph sizes $sizes hand $hand figs $figs]
}
