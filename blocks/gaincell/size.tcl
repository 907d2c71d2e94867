# Gain cell (2T eDRAM bit) -- hand analysis and sizing.
#
#   write device MW  pfet_01v8_hvt  d=sn g=wwl s=wbl b=vdd   (low-leakage access)
#   read device  MR  nfet_01v8_lvt  d=rbl g=sn s=rwl b=vss   (gain: sn gates the bitline current)
#   storage cap  MC  nfet_01v8      g=sn d=s=b=vss           (only when the sizing adds capacitance)
#
# Operation (levels are outputs of the sizing):
#   hold:  WWL = VDD, RWL = VDD, RBL precharged to VDD, WBL carries other rows' data.
#   write: WWL -> V_wwl_lo (below ground, so a PMOS can pass a 0), WBL = data.
#   read:  RBL precharged to VDD and released, RWL -> 0; a stored 1 discharges RBL towards its
#          floor, a stored 0 barely does; RBL is compared with the fixed reference V_ref at the
#          sense instant t_s.
#
# Equations (numbers in docs/hand-analysis.md sec. 2, printed by `oddtap size gaincell`):
#   (E1) C_sn(V) = Cgg_MR(V) + Cj_MW(V) + Cov_MW + C_add(V)               storage-node capacitance
#   (E2) Cj = cjs*AD/(1+Vr/pbs)^mjs + cjsws*(PD-W)/(1+Vr/pbsws)^mjsws + cjswgs*W/(1+Vr/pbswgs)^mjswgs
#   (E3) written 0: V_w solves t_wp = integral_{V_w}^{VDD} C_sn dV / |I_MW(Vg=V_wwl_lo, Vs=V, Vd=0)|,
#        then the wordline kick: V_sn0 = V_w + Cov_MW*(VDD - V_wwl_lo)/C_sn
#   (E3b) written 1: V_sn1 = VDD + dV_1, the kick above VDD as the write device turns off
#        (characterized on the cell's own node, which holds the injected and returned charge)
#   (E4) leakage of a 0 (WBL = VDD): I_in(V) = k_mm*|I_sub,MW(Vgs=0, Vsd=VDD-V)| + |I_j(V)|
#        leakage of a 1 (WBL = 0):  I_out(V) = k_mm*|I_sub,MW(Vsg=V-VDD, Vsd=V)| - I_j,in(V)
#        (the sn diffusion's junction to the n-well charges a 1 below VDD and drains it above)
#   (E5) k_mm = exp(N_sigma*sigma_Vt/(n*vT)), sigma_Vt = A_vt/sqrt(W*L)   mismatch on subthreshold
#   (E9) hold trajectories: t_0(V) = integral_{V_sn0}^{V} C_sn dV / I_in,  t_1(V) = integral_V^{V_sn1} C_sn dV / I_out
#   (E6) C_rbl = N_rbl*(Cj_MR,d + Cov_MR) + c_wire*N_rbl*pitch_y + C_periph   read bitline load
#   (E8) read coupling: the falling RWL pulls sn down through the read device's source overlap:
#        V_x = V - k_c*(VDD - V_rwl,read), k_c = Cov,s_MR / C_sn(V)
#   (E11) bitline during a read (from t_edge/2): C_rbl dV_rbl/dt = -I_MR(Vg=V_x, Vds=V_rbl)
#        + (N_rbl-1)*I_nb(V_rbl) for a 1 (neighbours storing a freshly written 1, gate at V_sn1,
#        RWL at VDD, source the bitline: they set the floor V_fl), no neighbour term for a 0
#   (E12) read margin at hold time t: m(t) = 2*min(V_rbl0(t_s) - V_ref, V_ref - V_rbl1(t_s))
#   (E7) sense instant: the t_s of the candidates (0.5 ... 4 ns) that maximizes the worst window
#        min_{corner,T} V_rbl0 - max_{corner,T} V_rbl1 after one refresh period (k_mm applied)
#   (E6c) V_ref = (min V_rbl0 + max V_rbl1)/2 at t_s over the same corners: the middle of the window
#   (E13) retention t_ret: the hold time where m(t) falls to the read-swing limit dV_lim
#   (E10) sizing: the least-area cell of (L_MW, V_wwl_lo >= VDD - 1.8 V, C_add) with
#         t_ret(N_sigma, every corner, 85 C) >= guard * T_refresh; without C_add while a
#         candidate length meets it (shortest L_MW, then least negative V_wwl_lo)
#   (E14) cell area A = (px + (w_edge + w_tap)/cols) * (py0 + L_MW + y_cap), py0 = 1.235 um + W_MR
#         (the layout's pitch equations, blocks/gaincell/layout.tcl geom); MOS cap: C_add = w_c*l_c*C''(V),
#         y_cap = l_c + y_ov; MIM cap over the cell: C_add = ca*(s+dw)^2, the pitch grows to s + capm.2a
#   (E15) write time: t_edge/2 + time of the (E3) discharge to within 10 % of the level the pulse leaves
#   (E16) read time: from t_edge/2 until both halves of m reach dV_lim/2 (E11 integrated)
#   (Y1) yield: p_bit = 1 - Y^(1/N_bits);  N_sigma = -Phi^-1(p_bit)
#   (P1) refresh power: P = rows*E_row/T_ref, E_row = cols*(C_rbl*VDD*dV_rbl + a_w*C_wbl*VDD^2)
#        + C_wwl*VDD*(VDD - V_wwl_lo) + C_rwl*VDD^2
package require oddtap::util
package require oddtap::sizing
package require oddtap::spec
package require oddtap::stats

namespace eval ::gaincell {
    # Candidate write-device lengths (um), smallest first.
    variable lw_cand {0.15 0.16 0.17 0.18 0.20 0.22 0.25 0.30 0.35 0.40 0.50 0.60 0.80 1.00}
    variable wwl_cand {-0.20 -0.25 -0.30 -0.35 -0.40 -0.45 -0.50 -0.55 -0.60}
    # sense-instant candidates (s), measured from the RWL edge
    variable ts_cand {0.5e-9 0.75e-9 1.0e-9 1.25e-9 1.5e-9 2.0e-9 2.5e-9 3.0e-9 4.0e-9}
    # gate levels of the read device's drain-current table (V)
    variable gates {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5}
    variable pf sky130_fd_pr__pfet_01v8_hvt
    variable nf sky130_fd_pr__nfet_01v8_lvt
    variable nc sky130_fd_pr__nfet_01v8
}

proc ::gaincell::defaults {} {
    return [dict create \
        refresh   [expr {[spec::limit gc.retention] * 1e-6}] \
        vdd       1.2 \
        temps     {-40 27 85} \
        temp_info 125 \
        corners   {tt ss ff fs sf} \
        n_rbl     16 \
        guard     1.25 \
        yield     0.999 \
        bits      72 \
        bits_next 576 \
        swing_lim [expr {[spec::limit gc.read_swing] * 1e-3}] \
        t_edge    100e-12 \
        ww 0.42 wr 0.42 lr 0.15 \
        t_wp      5e-9 \
        c_periph  5e-15 \
        c_wire    0.08e-15 \
        t_read_max [expr {[spec::limit gc.read_time] * 1e-9}] \
        ox_max    [spec::limit gc.oxide_stress] \
        px 0.69 py0 1.235 w_edge 0.89 w_tap 0.80 cols 8 rows 8 \
        cap_w 0.42 cap_yov 0.48 \
        area_max  15.0]
}

# xschem's kit-symbol estimate of source/drain geometry (nf=1): AD = W*0.29, PD = 2*(W+0.29).
proc ::gaincell::adpd {w} { return [list [expr {$w*0.29}] [expr {2*($w+0.29)}]] }

# ---------------------------------------------------------------- characterization deck
proc ::gaincell::char_body {p} {
    variable lw_cand; variable gates; variable pf; variable nf; variable nc
    set vdd [dict get $p vdd]
    set ww [dict get $p ww]; set wr [dict get $p wr]; set lr [dict get $p lr]
    lassign [adpd $ww] adw pdw
    lassign [adpd $wr] adr pdr
    set b "* gain-cell device characterization\n"
    append b "Vdd vdd 0 $vdd\nVhi hi 0 $vdd\nVhi2 hi2 0 [expr {$vdd+0.05}]\nVhf hf 0 [expr {$vdd+0.25}]\nVlo lo 0 -0.6\nVz z 0 0\n"
    append b "Vsn sn 0 0.3\nVvg vg 0 0\nVd6 d6 0 [expr {$vdd/2}]\n"
    set lk {}; set rd {}
    set i 0
    foreach lw $lw_cand {
        # a 0 held, WBL = VDD: subthreshold + junction into sn
        append b "XH$i sn hi hi vdd $pf W=$ww L=$lw nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
        # same, gate 50 mV further off: subthreshold slope factor n
        append b "XN$i sn hi2 hi vdd $pf W=$ww L=$lw nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
        # writing a 0: source = sn, drain = WBL = 0, gate at the write level; Vth(Vsb)
        append b "XV$i z lo sn vdd $pf W=$ww L=$lw nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
        # a 1 held, WBL = 0: channel current out of sn (source), junction of the sn diffusion
        append b "XO$i z hi sn vdd $pf W=$ww L=$lw nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
        foreach d [list XH$i XN$i] {
            lappend lk "@m.[string tolower $d].m$pf\[id\]" "@m.[string tolower $d].m$pf\[ibd\]"
        }
        lappend lk "@m.xv$i.m$pf\[vth\]" "@m.xv$i.m$pf\[id\]" "@m.xo$i.m$pf\[id\]" "@m.xo$i.m$pf\[ibs\]"
        incr i
    }
    # write on-current: |Vgs| = VDD - V_wwl_lo at the deepest level, Vds = VDD/2 (linear write of a 1)
    append b "XON d6 lo hi vdd $pf W=$ww L=[lindex $lw_cand 0] nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
    # the floor of a read 1: the selected device pulls RBL (= V) down, each neighbour storing 1
    # (gate at VDD aged, VDD + 0.25 V freshly written; RWL at VDD) pulls it up
    append b "XS sn hi z z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
    append b "XP hi hi sn z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
    append b "XF hi hf sn z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
    lappend lk "@m.xs.m$nf\[id\]" "@m.xp.m$nf\[id\]" "@m.xf.m$nf\[id\]"
    # read device drain-current table: drain = the swept node (the bitline), gate at fixed levels
    set k 0
    foreach g $gates {
        append b "Vg$k g$k 0 $g\nXG$k sn g$k z z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
        lappend lk "@m.xg$k.m$nf\[id\]"
        incr k
    }
    # read device: drain at VDD/2, gate swept; and as the storage capacitor in hold (S=D=VDD);
    # the MOS storage capacitor (gate swept, S/D/B at 0), 1 um x 1 um
    append b "XR d6 vg z z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
    append b "XC hi vg hi z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
    append b "XM z vg z z $nc W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
    lappend rd "@m.xr.m$nf\[id\]" "@m.xc.m$nf\[cgg\]" "@m.xr.m$nf\[vth\]" "@m.xm.m$nc\[cgg\]"
    append b ".control\nset wr_singlescale\nset wr_vecnames\n"
    append b "save [join $lk { }]\ndc vsn 0 [expr {$vdd+0.3}] 0.025\nwrdata leak.txt [join $lk { }]\n"
    append b "save [join $rd { }]\ndc vvg 0 [expr {$vdd+0.3}] 0.025\nwrdata read.txt [join $rd { }]\n"
    append b "save all @m.xon.m$pf\[id\]\nop\n"
    append b "echo \"@@ ion_w \$&@m.xon.m$pf\[id\]\"\n"
    append b "echo \"@@SECTION MW\"\nshowmod m.xh0.m$pf : cgdo cgso cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs toxe\n"
    append b "echo \"@@SECTION MR\"\nshowmod m.xr.m$nf : cgdo cgso cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs toxe\n"
    append b ".endc\n"
    return $b
}

# The level a written 1 is left at (E3b): the write device turns off with WBL = VDD while the
# wordline rises from V_wwl_lo (-0.6 and -0.2 V) to VDD in t_edge; the node is the cell's own
# storage node (write-device drain and read-device gate in hold bias), so the charge the channel
# injects and the part that flows back before the device turns off are both in the figure.
proc ::gaincell::inj_body {p} {
    variable lw_cand; variable pf; variable nf
    set vdd [dict get $p vdd]
    set ww [dict get $p ww]; set wr [dict get $p wr]; set lr [dict get $p lr]
    lassign [adpd $ww] adw pdw
    lassign [adpd $wr] adr pdr
    set te [dict get $p t_edge]
    set b "* gain-cell storage node after writing a 1\nVhi hi 0 $vdd\nVdd vdd 0 $vdd\nVz z 0 0\n"
    set qs {}
    set i 0
    foreach lw $lw_cand {
        foreach lo {-0.6 -0.2} tag {a b} {
            append b "Vq$tag$i q$tag$i 0 PWL(0 $lo 1n $lo [expr {1e-9 + $te}] $vdd)\n"
            append b "XQ$tag$i s$tag$i q$tag$i hi vdd $pf W=$ww L=$lw nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
            append b "XR$tag$i hi s$tag$i hi z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
            lappend qs "v(s$tag$i)"
        }
        incr i
    }
    # (E8) the read coupling: a cell holding V (initial condition), the write device off (gate at
    # VDD, WBL = VDD), RBL held at VDD, RWL falling from VDD to 0 in t_edge at 1 ns: sn 0.2 ns later
    set levels {0.3 0.5 0.7 0.9 1.1 1.3 1.5}
    set ics {}
    append b "Vrw rw 0 PWL(0 $vdd 1n $vdd [expr {1e-9 + $te}] 0)\n"
    set i 0
    foreach lw $lw_cand {
        set k 0
        foreach v $levels {
            append b "XK$i.$k c$i.$k hi hi vdd $pf W=$ww L=$lw nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
            append b "XL$i.$k hi c$i.$k rw z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
            lappend ics "v(c$i.$k)=$v"
            lappend qs "v(c$i.$k)"
            incr k
        }
        incr i
    }
    append b ".ic [join $ics { }]\n"
    append b ".control\nset wr_singlescale\nset wr_vecnames\nsave [join $qs { }]\ntran 1p 1.3n\nwrdata inj.txt [join $qs { }]\n.endc\n"
    return $b
}

# Parse showmod sections "@@SECTION NAME" followed by "param value" lines.
proc ::gaincell::parse_showmod {log} {
    set d [dict create]; set sec ""
    foreach line [split $log \n] {
        if {[regexp {^@@SECTION (\S+)} $line -> sec]} continue
        if {$sec ne "" && [regexp {^\s+([a-z]+)\s+([-0-9.eE+]+)\s*$} $line -> k v]} {
            dict set d $sec $k $v
        }
    }
    return $d
}

# Junction capacitance (E2), reverse bias vr.
proc ::gaincell::cj {m w ad pd vr} {
    set vr [expr {max($vr, 0.0)}]
    dict with m {
        return [expr {$cjs*$ad*1e-12/pow(1+$vr/$pbs,$mjs) \
            + $cjsws*($pd-$w)*1e-6/pow(1+$vr/$pbsws,$mjsws) \
            + $cjswgs*$w*1e-6/pow(1+$vr/$pbswgs,$mjswgs)}]
    }
}

# Characterization points: every corner at every temperature (sizing and information).
proc ::gaincell::char_points {p} {
    set pts {}
    foreach c [dict get $p corners] {
        foreach t [lsort -real -unique [concat [dict get $p temps] [dict get $p temp_info]]] { lappend pts [list $c $t] }
    }
    return $pts
}

proc ::gaincell::characterize {p {njobs 0}} {
    set specs {}
    set body [char_body $p]
    set ibody [inj_body $p]
    foreach pt [char_points $p] {
        lassign $pt c t
        lappend specs [dict create name gc_${c}_$t corner $c temp $t body $body]
        lappend specs [dict create name gi_${c}_$t corner $c temp $t body $ibody options ".option reltol=1e-4 method=gear"]
    }
    set res [sizing::characterize gaincell $specs $njobs]
    set out [dict create]
    foreach pt [char_points $p] {
        lassign $pt c t
        lassign [dict get $res gc_${c}_$t] figs dir
        set leak [sizing::read_wrdata [file join $dir leak.txt]]
        set read [sizing::read_wrdata [file join $dir read.txt]]
        set inj [sizing::read_wrdata [file join [lindex [dict get $res gi_${c}_$t] 1] inj.txt]]
        set sm [parse_showmod [util::slurp [file join $dir done]]]
        dict set out $c $t [dict create figs $figs leak $leak read $read inj $inj model $sm]
    }
    return $out
}

# ---------------------------------------------------------------- one corner's device view
# Tables of one corner/temperature for write-device length index li, cached in ::gaincell::dv.
proc ::gaincell::devview {p ch li c t} {
    variable dv; variable pf; variable nf; variable nc; variable gates
    set key [list $li $c $t [dict get $p ww] [dict get $p wr]]
    if {[info exists dv($key)]} { return $dv($key) }
    set d [dict get $ch $c $t]
    set lk [dict get $d leak]; set rd [dict get $d read]
    set sw v-sweep
    set h "@m.xh$li.m$pf"; set n "@m.xn$li.m$pf"; set v "@m.xv$li.m$pf"; set o "@m.xo$li.m$pf"
    set gt {}
    for {set k 0} {$k < [llength $gates]} {incr k} {
        lappend gt [lindex $gates $k] [sizing::table $lk $sw "@m.xg$k.m$nf\[id\]"]
    }
    # (E3b) the written 1's kick above VDD at the two wordline levels (on the cell's own node)
    set inj [dict get $d inj]
    set qa [expr {[lindex [dict get $inj v(sa$li)] end] - [dict get $p vdd]}]
    set qb [expr {[lindex [dict get $inj v(sb$li)] end] - [dict get $p vdd]}]
    # (E8) read coupling: sn drop when RWL falls, at each held level, {V dV}
    set kc {}
    set tcol [dict get $inj time]
    set i0 0
    while {[lindex $tcol $i0] < 1e-9} { incr i0 }
    set k 0
    foreach lev {0.3 0.5 0.7 0.9 1.1 1.3 1.5} {
        set col [dict get $inj v(c$li.$k)]
        lappend kc [list [lindex $col $i0] [expr {[lindex $col $i0] - [lindex $col end]}]]
        incr k
    }
    set r [dict create \
        qinj [list -0.6 $qa -0.2 $qb] kcpl $kc \
        Ih  [sizing::table $lk $sw "$h\[id\]"] \
        Ij  [sizing::table $lk $sw "$h\[ibd\]"] \
        In  [sizing::table $lk $sw "$n\[id\]"] \
        Vth [sizing::table $lk $sw "$v\[vth\]"] \
        Iv  [sizing::table $lk $sw "$v\[id\]"] \
        Io  [sizing::table $lk $sw "$o\[id\]"] \
        Ijo [sizing::table $lk $sw "$o\[ibs\]"] \
        Is  [sizing::table $lk $sw "@m.xs.m$nf\[id\]"] \
        Ip  [sizing::table $lk $sw "@m.xp.m$nf\[id\]"] \
        If  [sizing::table $lk $sw "@m.xf.m$nf\[id\]"] \
        IG  $gt \
        IR  [sizing::table $rd $sw "@m.xr.m$nf\[id\]"] \
        Cg  [sizing::table $rd $sw "@m.xc.m$nf\[cgg\]"] \
        VthR [sizing::table $rd $sw "@m.xr.m$nf\[vth\]"] \
        Cm  [sizing::table $rd $sw "@m.xm.m$nc\[cgg\]"] \
        mW  [dict get $d model MW] mR [dict get $d model MR] \
        ion_w [dict get $d figs ion_w]]
    foreach k {Ih Ij Iv Io Ip If} { dict set r L$k [sizing::logtab [dict get $r $k]] }
    set lg {}
    foreach {g tab} $gt { lappend lg $g [sizing::logtab $tab] }
    dict set r LIG $lg
    set dv($key) $r
    return $r
}

# Storage-node capacitance at V (E1, E2); cadd: {kind size} of the added capacitor.
proc ::gaincell::csn {p d V cadd} {
    set vdd [dict get $p vdd]
    set ww [dict get $p ww]
    lassign [adpd $ww] adw pdw
    set c [expr {[sizing::interp [dict get $d Cg] $V] + [cj [dict get $d mW] $ww $adw $pdw [expr {$vdd-$V}]] \
        + [dict get $d mW cgdo]*$ww*1e-6}]
    lassign $cadd kind sz
    switch -- $kind {
        mos { set c [expr {$c + $sz*[dict get $p cap_w]*[sizing::interp [dict get $d Cm] $V]}] }
        mim { set c [expr {$c + [mim_cap $sz]}] }
    }
    return $c
}

proc ::gaincell::mim_cap {side} {
    set ca [sizing::cap_param sw_cap_mim_ca]
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
    return [expr {$ca*pow($side + $dw, 2)}]
}

# Read-device current at gate vg, drain (bitline) vd, source 0 (E11): log-linear between the
# gate rows of the table.
proc ::gaincell::ird {d vg vd} {
    set gt [dict get $d LIG]
    set n [expr {[llength $gt]/2}]
    set g0 [lindex $gt 0]; set gstep [expr {[lindex $gt 2] - $g0}]
    set k [expr {int(floor(($vg - $g0)/$gstep))}]
    set k [expr {max(0, min($n - 2, $k))}]
    set ga [lindex $gt [expr {2*$k}]]
    set la [sizing::interp [lindex $gt [expr {2*$k+1}]] $vd]
    set lb [sizing::interp [lindex $gt [expr {2*$k+3}]] $vd]
    return [expr {exp($la + ($vg - $ga)/$gstep*($lb - $la))}]
}

# ---------------------------------------------------------------- the design point of one corner
# Static figures of a candidate (lw index li, V_wwl_lo vwl, added capacitor cadd) at one
# corner/temperature: written levels, hold trajectories, read coupling, bitline load.
proc ::gaincell::point {p ch li vwl cadd c t kmm {dvr 0.0}} {
    variable lw_cand
    set vdd [dict get $p vdd]
    set ww [dict get $p ww]; set wr [dict get $p wr]
    set lw [lindex $lw_cand $li]
    set d [devview $p $ch $li $c $t]
    set cov_w [expr {[dict get $d mW cgdo] * $ww * 1e-6}]
    set cov_rs [expr {[dict get $d mR cgso] * $wr * 1e-6}]
    set cov_rd [expr {[dict get $d mR cgdo] * $wr * 1e-6}]
    set cox [expr {3.9*8.8541878128e-12/[dict get $d mR toxe]}]
    set cch [expr {2.0/3.0*$cox*$wr*[dict get $p lr]*1e-12}]
    # C_sn on a 10 mV grid (E1), looked up by interpolation below
    set cg {}
    for {set v -0.1} {$v <= $vdd + 0.41} {set v [expr {$v + 0.01}]} { lappend cg [list $v [csn $p $d $v $cadd]] }
    # (E3) written 0: the discharge through the write device's DC current; the table was taken
    # with the gate at -0.6 V, another wordline level shifts it along V (same Vgs)
    set shift [expr {$vwl + 0.6}]
    set tw 0.0; set dV 0.005; set vw $vdd
    set traj {}
    while {$vw > $vwl && $tw < [dict get $p t_wp]} {
        set i [expr {exp([sizing::interp [dict get $d LIv] [expr {$vw - $shift}]])}]
        set tw [expr {$tw + [sizing::interp $cg $vw]*$dV/max($i,1e-30)}]
        set vw [expr {$vw - $dV}]
        lappend traj [list $vw $tw]
    }
    set v10 [expr {$vw + 0.1*($vdd - $vw)}]
    set tw10 [dict get $p t_wp]
    foreach q $traj { if {[lindex $q 0] <= $v10} { set tw10 [lindex $q 1]; break } }
    set vsn0 [expr {$vw + $cov_w*($vdd - $vwl)/[csn $p $d $vw $cadd]}]
    # (E3b) written 1: the kick characterized on the cell's node at V_wwl_lo = -0.6 and -0.2 V
    # (linear between); an added capacitor shares its charge: dV * C_sn / (C_sn + C_add)
    lassign [dict get $d qinj] la qa lb qb
    set dv1 [expr {max(0.0, $qa + ($vwl - $la)*($qb - $qa)/($lb - $la))}]
    set vsn1 [expr {$vdd + $dv1*[csn $p $d $vdd {none 0}]/[csn $p $d $vdd $cadd]}]
    # (E4) (E9) hold trajectories {V t}: the 0 rising from V_sn0, the 1 falling from V_sn1
    set t0 {}; set tt 0.0; set V $vsn0; set dv 0.01
    lappend t0 [list $V 0.0]
    while {$V < $vdd} {
        set vm [expr {$V + $dv/2}]
        set i [expr {$kmm*exp([sizing::interp [dict get $d LIh] $vm]) + exp([sizing::interp [dict get $d LIj] $vm])}]
        set tt [expr {$tt + [sizing::interp $cg $vm]*$dv/max($i,1e-30)}]
        set V [expr {$V + $dv}]
        lappend t0 [list $V $tt]
        if {$tt > 1.0} break
    }
    set t1 {}; set tt 0.0; set V $vsn1
    lappend t1 [list $V 0.0]
    while {$V > 0.3} {
        set vm [expr {$V - $dv/2}]
        # channel current out of sn; the junction current of the sn diffusion (ibs > 0: out of sn)
        set iout [expr {$kmm*exp([sizing::interp [dict get $d LIo] $vm]) + [sizing::interp [dict get $d Ijo] $vm]}]
        if {$iout <= 0} break
        set tt [expr {$tt + [sizing::interp $cg $vm]*$dv/$iout}]
        set V [expr {$V - $dv}]
        lappend t1 [list $V $tt]
        if {$tt > 1.0} break
    }
    # (E6) read bitline
    set nrbl [dict get $p n_rbl]
    lassign [adpd $wr] adr pdr
    set crbl [expr {$nrbl*([cj [dict get $d mR] $wr $adr $pdr $vdd] + [dict get $d mR cgdo]*$wr*1e-6) \
        + [dict get $p c_wire]*$nrbl*([dict get $p py0] + $lw) + [dict get $p c_periph]}]
    # (E6b) the floor of a read 1 against neighbours storing a fresh 1 (reported)
    # (the selected cell's gate at VDD, the neighbours' at their level 20 ns after a write, as E11)
    set vnb [level $t1 20e-9]
    set f [expr {max(0.0, ($vnb - $vdd)/0.25)}]
    set bal {}
    foreach a [dict get $d Is] b [dict get $d Ip] c [dict get $d If] {
        set ip [expr {abs([lindex $b 1])}]; set if [expr {abs([lindex $c 1])}]
        set inb [expr {$ip > 0 && $if > 0 ? exp(log($ip) + $f*(log($if) - log($ip))) : $ip}]
        lappend bal [list [lindex $a 0] [expr {abs([lindex $a 1]) - ($nrbl-1)*$inb}]]
    }
    set vfl [sizing::solve $bal 0.0]
    # subthreshold slope factor and mismatch figures at mid-range (reported)
    set vt [sizing::vT $t]
    set vmid 0.8
    set isub [expr {abs([sizing::interp_log [dict get $d Ih] $vmid])}]
    set i2 [expr {abs([sizing::interp_log [dict get $d In] $vmid])}]
    set ijn [expr {abs([sizing::interp_log [dict get $d Ij] $vmid])}]
    set nfac [expr {0.05/($vt*log($isub/$i2))}]
    return [dict create c $c t $t lw $lw vwl $vwl cadd $cadd d $d vsn0 $vsn0 vsn1 $vsn1 tw10 $tw10 \
        t0 $t0 t1 $t1 cg $cg vnb $vnb crbl $crbl cov_rs $cov_rs cov_rd $cov_rd cch $cch dvr $dvr vfl $vfl isub $isub ij $ijn nfac $nfac kmm $kmm \
        csn0 [csn $p $d $vsn0 $cadd] csn1 [csn $p $d $vdd $cadd]]
}

# Level of a hold trajectory after time th (linear in the {V t} list).
proc ::gaincell::level {traj th} {
    set prev [lindex $traj 0]
    foreach q [lrange $traj 1 end] {
        if {[lindex $q 1] >= $th} {
            lassign $prev v0 a; lassign $q v1 b
            if {$b == $a} { return $v1 }
            return [expr {$v0 + ($v1 - $v0)*($th - $a)/($b - $a)}]
        }
        set prev $q
    }
    return [lindex $traj end 0]
}

# (E8) (E11) bitline voltages of a read of a 0 and of a 1 after hold time th, sampled at the
# times tss (s from the RWL edge).  Returns {{V0 V1} ...} per sample time.
proc ::gaincell::bitlines {p pt th tss} {
    set vdd [dict get $p vdd]
    set d [dict get $pt d]
    set n [dict get $p n_rbl]
    set C [dict get $pt crbl]
    set out {}
    foreach which {0 1} {
        set V [level [dict get $pt t$which] $th]
        set cs [sizing::interp [dict get $pt cg] $V]
        # (E8) the falling RWL pulls sn down through the source overlap; the falling bitline
        # through the drain overlap (k_d, in _dvdt: the read device is on, its channel adds
        # 2/3 Cox W L to the gate); (E5b) a read-device threshold shift makes a 1 weaker and a 0 stronger
        set kd [expr {[dict get $pt cov_rd]/($cs + [dict get $pt cch])}]
        # the RWL coupling characterized on the cell's node (E8), shared with an added capacitor
        set cs0 [expr {[lindex [dict get $pt cadd] 0] eq "none" ? $cs : [csn $p $d $V {none 0}]}]
        set dvc [expr {[sizing::interp [dict get $d kcpl] $V]*$cs0/$cs}]
        set vx [expr {$V - $dvc + ($which ? -1 : 1)*[dict get $pt dvr]}]
        # neighbours storing a freshly written 1 (E11): gate at the 1's level 20 ns after its
        # write (the bench rewrites them 25 ns before the read), between the VDD and VDD + 0.25 V tables
        set f [expr {max(0.0, ([dict get $pt vnb] - $vdd)/0.25)}]
        set vb $vdd; set tnow [expr {[dict get $p t_edge]/2}]
        set dt 20e-12
        set res {}
        foreach ts $tss {
            while {$tnow < $ts - 1e-15} {
                set k1 [_dvdt $d [expr {$vx - $kd*($vdd - $vb)}] $vb $which $n $f $C]
                # Heun's method; the step keeps each change below 10 mV
                set h [expr {min($dt, $ts - $tnow, 0.01/max(abs($k1), 1.0))}]
                set vb2 [expr {$vb + $h*$k1}]
                set k2 [_dvdt $d [expr {$vx - $kd*($vdd - $vb2)}] $vb2 $which $n $f $C]
                set vb [expr {min($vdd, max(0.0, $vb + $h*($k1 + $k2)/2.0))}]
                set tnow [expr {$tnow + $h}]
            }
            lappend res $vb
        }
        set r$which $res
    }
    set out {}
    foreach a $r0 b $r1 { lappend out [list $a $b] }
    return $out
}
proc ::gaincell::_dvdt {d vx vb which n f C} {
    set i [ird $d $vx $vb]
    if {$which} {
        set lp [sizing::interp [dict get $d LIp] $vb]
        set lf [sizing::interp [dict get $d LIf] $vb]
        set i [expr {$i - ($n - 1)*exp($lp + $f*($lf - $lp))}]
    }
    return [expr {-$i/$C}]
}

# (E5c) the three views of one corner: nominal, the write device's threshold at N_sigma (leakage
# x k_mm), the read device's threshold at N_sigma (dV_R = N_sigma*A_vt/sqrt(W L)).  The two
# mismatches are independent: a read level degrades by the root sum of squares of the two shifts.
proc ::gaincell::trio {p ch li vwl cadd c t kmm} {
    set pn [point $p $ch $li $vwl $cadd $c $t 1.0]
    set pw [point $p $ch $li $vwl $cadd $c $t $kmm]
    set dvr [expr {[dict get $p nsigma]*[sizing::mm_coeff sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt]/sqrt([dict get $p wr]*[dict get $p lr])}]
    return [list $pn [dict replace $pw vnb [dict get $pn vnb]] [dict replace $pn dvr $dvr]]
}
proc ::gaincell::levels {p tr th tss} {
    if {[llength $tr] == 1} { return [bitlines $p [lindex $tr 0] $th $tss] }
    lassign $tr pn pw pr
    set out {}
    foreach a [bitlines $p $pn $th $tss] b [bitlines $p $pw $th $tss] c [bitlines $p $pr $th $tss] {
        lassign $a n0 n1; lassign $b w0 w1; lassign $c r0 r1
        lappend out [list [expr {$n0 - hypot(max($n0 - $w0, 0), max($n0 - $r0, 0))}] \
                          [expr {$n1 + hypot(max($w1 - $n1, 0), max($r1 - $n1, 0))}]]
    }
    return $out
}

# (E12) read margin after hold th at sense instant ts against vref (mismatch as E5c).
proc ::gaincell::margin {p tr th ts vref} {
    lassign [lindex [levels $p $tr $th [list $ts]] 0] v0 v1
    return [expr {2.0*min($v0 - $vref, $vref - $v1)}]
}

# (E13) retention: the hold time where the margin falls to the swing limit (bisection in log t).
# tr: a trio (E5c), or {pt} for one view.  Returns {value t} or {bound tmax}.
proc ::gaincell::retention {p tr ts vref} {
    set lim [dict get $p swing_lim]
    set T [dict get $p refresh]
    # bracket [T/100, 1000 T], then bisection in log t to 2 %
    set lo [expr {$T/100.0}]
    if {[margin $p $tr $lo $ts $vref] < $lim} {
        set lo 1e-9
        if {[margin $p $tr $lo $ts $vref] < $lim} { return [list value 0.0] }
        set hi [expr {$T/100.0}]
    } else {
        set hi [expr {1000.0*$T}]
        if {[margin $p $tr $hi $ts $vref] >= $lim} { return [list bound $hi] }
    }
    for {set k 0} {$k < 40} {incr k} {
        set m [expr {sqrt($lo*$hi)}]
        if {[margin $p $tr $m $ts $vref] >= $lim} { set lo $m } else { set hi $m }
        if {$hi/$lo < 1.02} break
    }
    return [list value $lo]
}

# (E7) (E6c) sense instant and reference of a candidate, from the worst window after one
# refresh period (mismatch as E5c) over every corner and the sizing temperatures.
proc ::gaincell::sense_point {p trios} {
    variable ts_cand
    set T [dict get $p refresh]
    set tss [lmap x $ts_cand {expr {$x <= [dict get $p t_read_max] ? $x : [continue]}}]
    set lo0 {}; set hi1 {}
    foreach x $tss { lappend lo0 1e9; lappend hi1 -1e9 }
    foreach tr $trios {
        set k 0
        foreach pair [levels $p $tr $T $tss] {
            lassign $pair v0 v1
            lset lo0 $k [expr {min([lindex $lo0 $k], $v0)}]
            lset hi1 $k [expr {max([lindex $hi1 $k], $v1)}]
            incr k
        }
    }
    set best -1e9; set pick 0
    for {set k 0} {$k < [llength $tss]} {incr k} {
        set w [expr {[lindex $lo0 $k] - [lindex $hi1 $k]}]
        if {$w > $best + 1e-3} { set best $w; set pick $k }
    }
    set ts [lindex $tss $pick]
    set vref [expr {round(50.0*([lindex $lo0 $pick] + [lindex $hi1 $pick]))/100.0}]
    return [dict create ts $ts vref $vref window $best lo0 [lindex $lo0 $pick] hi1 [lindex $hi1 $pick]]
}

# (E5) mismatch factor on the write device's subthreshold current at one corner.
proc ::gaincell::kmm {p ch li c t nsig} {
    variable lw_cand
    set pt [point $p $ch $li -0.3 {none 0} $c $t 1.0]
    set avt [sizing::mm_coeff sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt]
    set svt [expr {$avt/sqrt([dict get $p ww]*[lindex $lw_cand $li])}]
    set vt [sizing::vT $t]
    return [list [expr {exp($nsig*$svt/([dict get $pt nfac]*$vt))}] $svt [dict get $pt nfac]]
}

# (E14) cell area.
proc ::gaincell::area {p lw cadd} {
    set px [dict get $p px]
    set py [expr {[dict get $p py0] + [dict get $p wr] + $lw}]
    set ov [expr {([dict get $p w_edge] + [dict get $p w_tap])/double([dict get $p cols])}]
    lassign $cadd kind sz
    switch -- $kind {
        mos { set py [expr {$py + $sz + [dict get $p cap_yov]}] }
        mim {
            set s [expr {$sz + [sizing::rule capm.2a]}]
            set px [expr {max($px, $s)}]; set py [expr {max($py, $s)}]
        }
    }
    return [expr {($px + $ov)*$py}]
}

# Does a candidate meet retention at every corner at the hottest sizing temperature?
# Returns {ok sense pts} (pts at every sizing corner/temperature with k_mm applied).
proc ::gaincell::evaluate {p ch li vwl cadd kmms} {
    set tmax [lindex [lsort -real [dict get $p temps]] end]
    set tmin [lindex [lsort -real [dict get $p temps]] 0]
    set trios {}
    foreach c [dict get $p corners] {
        foreach t [list $tmin $tmax] {
            lappend trios [trio $p $ch $li $vwl $cadd $c $t [dict get $kmms $c $t]]
        }
    }
    set sp [sense_point $p $trios]
    set need [expr {[dict get $p guard]*[dict get $p refresh]}]
    set ok [expr {[dict get $sp window] > [dict get $p swing_lim]}]
    if {$ok} {
        foreach tr $trios {
            if {[dict get [lindex $tr 0] t] != $tmax} continue
            if {[margin $p $tr $need [dict get $sp ts] [dict get $sp vref]] < [dict get $p swing_lim]} { set ok 0; break }
        }
    }
    return [list $ok $sp]
}

# (E10) the sizing loop.  Returns dict: p (inputs), sizes, hand (corner temp -> figures).
proc ::gaincell::size {{over {}} {njobs 0}} {
    variable lw_cand
    variable wwl_cand
    set p [dict merge [defaults] $over]
    set T [dict get $p refresh]
    set rows [dict get $p rows]
    # a refresh period must at least hold one read and one write of every row
    set tmin_ref [expr {$rows*([dict get $p t_read_max] + 2*[dict get $p t_wp])}]
    if {$T < $tmin_ref} {
        util::fail "gaincell: refresh period [util::fmt [expr {$T*1e6}] 3] us is shorter than one read and write of each of $rows rows ([util::fmt [expr {$tmin_ref*1e9}] 3] ns)"
    }
    util::progress gaincell "size" "characterizing devices at [dict get $p corners] x [lsort -real -unique [concat [dict get $p temps] [dict get $p temp_info]]] C"
    set ch [characterize $p $njobs]
    # (Y1) the mismatch the hand analysis covers: the array's yield target
    lassign [stats::bit_target [dict get $p yield] [dict get $p bits]] pbit nsig
    dict set p nsigma $nsig
    dict set p pbit $pbit
    set vlo_min [expr {[dict get $p vdd] - [dict get $p ox_max]}]
    set wwls [lmap v $wwl_cand {expr {$v >= $vlo_min - 1e-9 ? $v : [continue]}}]
    set temps [dict get $p temps]
    set tmax [lindex [lsort -real $temps] end]
    set tmin [lindex [lsort -real $temps] 0]
    set pick ""
    set kcache [dict create]
    set km {apply {{p ch li nsig kc} {
        foreach c [dict get $p corners] {
            foreach t [list [lindex [lsort -real [dict get $p temps]] 0] [lindex [lsort -real [dict get $p temps]] end]] {
                dict set kc $c $t [lindex [::gaincell::kmm $p $ch $li $c $t $nsig] 0]
            }
        }
        return $kc
    }}}
    # without added capacitance: the shortest L_MW, then the least negative V_wwl_lo
    for {set li 0} {$li < [llength $lw_cand] && $pick eq ""} {incr li} {
        set kmms [{*}$km $p $ch $li $nsig {}]
        # the deepest level first: if it fails, no level of this length passes
        if {![lindex [evaluate $p $ch $li [lindex $wwls end] {none 0} $kmms] 0]} continue
        foreach vwl $wwls {
            lassign [evaluate $p $ch $li $vwl {none 0} $kmms] ok sp
            if {$ok} { set pick [list $li $vwl {none 0} $sp]; break }
        }
    }
    set why "shortest write device that meets retention"
    if {$pick eq ""} {
        # (E14) add capacitance at the deepest wordline level: for two lengths, the shortest MOS
        # capacitor (l_c) that meets retention, found by doubling and bisection (to 0.08 um);
        # the least cell area wins.  A MIM capacitor over the cell of the same (mid-level)
        # capacitance is compared by area (E14): it needs a pitch of s + capm.2a both ways.
        set vwl [lindex $wwls end]
        set best ""
        set mim ""
        foreach lwc {0.30 0.60} {
            set li [lsearch -real $lw_cand $lwc]
            set kmms [{*}$km $p $ch $li $nsig {}]
            # (each step re-derives the sense instant and reference: a larger node couples less
            # of the falling RWL into a 0, which then conducts more at the same level)
            set meets {apply {{p ch li vwl cadd kmms} { lindex [::gaincell::evaluate $p $ch $li $vwl $cadd $kmms] 0 }}}
            set lo 0.0; set hi 0.5
            while {1} {
                if {[area $p $lwc [list mos $hi]] > [dict get $p area_max]} { set hi ""; break }
                if {[{*}$meets $p $ch $li $vwl [list mos $hi] $kmms]} break
                set lo $hi; set hi [expr {2*$hi}]
            }
            if {$hi eq ""} continue
            while {$hi - $lo > 0.08} {
                set m [expr {($lo + $hi)/2.0}]
                if {[{*}$meets $p $ch $li $vwl [list mos $m] $kmms]} { set hi $m } else { set lo $m }
            }
            set sz [expr {ceil($hi*20)/20.0}]
            set a [area $p $lwc [list mos $sz]]
            # the same capacitance (at 0.8 V) as MIM over the cell
            set d [devview $p $ch $li tt 27]
            set cmos [expr {$sz*[dict get $p cap_w]*[sizing::interp [dict get $d Cm] 0.8]}]
            set ca [sizing::cap_param sw_cap_mim_ca]; set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
            set side [expr {max([sizing::rule capm.1], sqrt($cmos/$ca) - $dw)}]
            set amim [area $p $lwc [list mim $side]]
            lappend mim [list $lwc $sz $cmos $a $side $amim]
            if {$best eq "" || $a < [lindex $best 0]} { set best [list $a $li [list mos $sz]] }
            if {$amim < [lindex $best 0]} { set best [list $amim $li [list mim [expr {ceil($side*20)/20.0}]]] }
        }
        if {$best eq ""} {
            util::fail "gaincell: no cell up to [dict get $p area_max] um2 (a latch per bit, sky130_fd_sc_hd__dlxtp_1, is 15 um2) holds the read margin for [util::fmt [expr {$T*1e6}] 3] us x guard [dict get $p guard] at $tmax C with [util::fmt $nsig 3] sigma of mismatch (tried: write devices of 0.30 and 0.60 um at V_wwl_lo [lindex $wwls end] V with MOS capacitors up to that area, and MIM capacitors of the same capacitance)"
        }
        lassign $best a li cadd
        set kmms [{*}$km $p $ch $li $nsig {}]
        lassign [evaluate $p $ch $li $vwl $cadd $kmms] ok sp
        if {!$ok} { util::fail "gaincell: the least-area capacitor found ([join $cadd { }] um) does not pass the full check at [util::fmt [expr {$T*1e6}] 3] us" }
        set pick [list $li $vwl $cadd $sp]
        set why "no write-device length alone meets retention: least-area added capacitor"
    }
    lassign $pick li vwl cadd sp
    set ts [dict get $sp ts]; set vref [dict get $sp vref]
    # hand figures at every corner and temperature (and the information temperature); with
    # over table=0 (the sweep) only at the hottest sizing temperature and tt 27 C
    set hand [dict create]
    set pts [char_points $p]
    if {[dict exists $over table] && ![dict get $over table]} {
        set pts [list [list tt 27]]
        foreach c [dict get $p corners] { lappend pts [list $c $tmax] }
    }
    foreach pt $pts {
        lassign $pt c t
        lassign [kmm $p $ch $li $c $t $nsig] k svt nfac
        set tri [trio $p $ch $li $vwl $cadd $c $t $k]
        set pn [lindex $tri 0]
        lassign [retention $p $tri $ts $vref] kind tr
        lassign [retention $p [list $pn] $ts $vref] kindn trn
        lassign [lindex [bitlines $p $pn $T [list $ts]] 0] v0 v1
        set h [dict create csn [dict get $pn csn0] vsn0 [dict get $pn vsn0] vsn1 [dict get $pn vsn1] \
            v0T [level [dict get $pn t0] $T] v1T [level [dict get $pn t1] $T] vfl [dict get $pn vfl] \
            isub [dict get $pn isub] ij [dict get $pn ij] kmm $k svt $svt n $nfac \
            tret $tr tret_kind $kind tret_nom $trn tret_nom_kind $kindn crbl [dict get $pn crbl] \
            rbl0 $v0 rbl1 $v1 swing [expr {$v0 - $v1}] margin [expr {2*min($v0 - $vref, $vref - $v1)}] \
            twrite [expr {[dict get $p t_edge]/2.0 + [dict get $pn tw10]}] \
            tread [tread $p $pn $T $vref]]
        dict set hand $c $t $h
    }
    set lw [lindex $lw_cand $li]
    # the added capacitance at a mid level (0.8 V), for the reports
    set dtt [devview $p $ch $li tt 27]
    set cadd_ff [expr {([csn $p $dtt 0.8 $cadd] - [csn $p $dtt 0.8 {none 0}])*1e15}]
    set sizes [dict create ww [dict get $p ww] lw $lw wr [dict get $p wr] lr [dict get $p lr] \
        cadd_kind [lindex $cadd 0] cadd_size [lindex $cadd 1] cadd_fF $cadd_ff cap_w [dict get $p cap_w] \
        v_wwl_lo $vwl v_wwl_hold [dict get $p vdd] v_rwl_read 0 v_rwl_hold [dict get $p vdd] \
        v_rbl_pre [dict get $p vdd] t_sense $ts v_ref $vref area [area $p $lw $cadd]]
    return [dict create p $p sizes $sizes hand $hand sense $sp why $why power [power $p $sizes $hand] \
        mim [expr {[info exists mim] ? $mim : {}}]]
}

# (E16) read time after hold th: both halves of the margin reach dV_lim/2.
proc ::gaincell::tread {p pt th vref} {
    set h [expr {[dict get $p swing_lim]/2.0}]
    set tss {}
    for {set t 0.1e-9} {$t <= [dict get $p t_read_max] + 1e-15} {set t [expr {$t + 0.05e-9}]} { lappend tss $t }
    foreach t $tss pair [bitlines $p $pt $th $tss] {
        lassign $pair v0 v1
        if {$v0 - $vref >= $h && $vref - $v1 >= $h} { return [expr {$t - [dict get $p t_edge]/2.0}] }
    }
    return NA
}

# (P1) refresh power of the array at the refresh period (typical corner, 27 C).
proc ::gaincell::power {p s hand} {
    set vdd [dict get $p vdd]
    set h [dict get $hand tt 27]
    set rows [dict get $p rows]; set cols [expr {[dict get $p cols] + 1}]
    set py [expr {[dict get $p py0] + [dict get $p wr] + [dict get $s lw]}]
    set px [dict get $p px]
    set cw [dict get $p c_wire]
    # per column: the read bitline swings by about half of the 0/1 difference on average;
    # the write bitline toggles for half the bits; per row: the write and read wordlines
    set crbl [dict get $h crbl]
    set cwbl [expr {$rows*(0.05e-15 + $cw*$py)}]
    set cwwl [expr {$cols*(8.4e-15*[dict get $s ww]*[dict get $s lw] + $cw*$px)}]
    set crwl [expr {$cols*(1.0e-15 + $cw*$px)}]
    set erow [expr {$cols*($crbl*$vdd*0.5*[dict get $h swing] + 0.5*$cwbl*$vdd*$vdd) \
        + $cwwl*$vdd*($vdd - [dict get $s v_wwl_lo]) + $crwl*$vdd*$vdd}]
    set T [dict get $p refresh]
    return [dict create e_row $erow e_period [expr {$rows*$erow}] p_avg [expr {$rows*$erow/$T}] i_avg [expr {$rows*$erow/$T/$vdd}]]
}

proc ::gaincell::report {r} {
    set p [dict get $r p]; set s [dict get $r sizes]; set sp [dict get $r sense]
    set o "gaincell sizing (refresh [util::fmt [expr {[dict get $p refresh]*1e6}] 4] us, VDD [dict get $p vdd] V, guard [dict get $p guard], mismatch [format %.2f [dict get $p nsigma]] sigma = [dict get $p yield] yield of [dict get $p bits] bits, p_bit [format %.2e [dict get $p pbit]])\n"
    append o [format "  MW pfet_01v8_hvt W=%s L=%s   MR nfet_01v8_lvt W=%s L=%s   added storage capacitance: %s (%s)\n" \
        [dict get $s ww] [dict get $s lw] [dict get $s wr] [dict get $s lr] \
        [expr {[dict get $s cadd_kind] eq "none" ? "none" : "[dict get $s cadd_kind] [dict get $s cadd_size] um, [format %.2f [dict get $s cadd_fF]] fF at 0.8 V"}] [dict get $r why]]
    append o [format "  WWL write %.2f V hold %.2f V; RWL read %.2f V hold %.2f V; RBL precharge %.2f V; sense at %.2f ns against %.2f V (window %.0f mV)\n" \
        [dict get $s v_wwl_lo] [dict get $s v_wwl_hold] [dict get $s v_rwl_read] [dict get $s v_rwl_hold] \
        [dict get $s v_rbl_pre] [expr {[dict get $s t_sense]*1e9}] [dict get $s v_ref] [expr {[dict get $sp window]*1e3}]]
    append o [format "  cell area %.3f um2 (E14); refresh: %.2f fJ per row, %.1f pJ per period, %.3f uA average at %s us\n" \
        [dict get $s area] [expr {[dict get $r power e_row]*1e15}] [expr {[dict get $r power e_period]*1e12}] \
        [expr {[dict get $r power i_avg]*1e6}] [util::fmt [expr {[dict get $p refresh]*1e6}] 4]]
    append o [format "  %-3s %4s %6s %6s %6s %6s %6s %6s %7s %7s %5s %9s %9s %6s %6s %6s %6s %6s\n" \
        corner T Csn/fF Vsn0 Vsn1 V0(T) V1(T) Vfl Isub/fA Ij/fA k_mm tret/us tnom/us rbl0 rbl1 mrg/mV trd/ns twr/ns]
    set fmtt {apply {{v k} { expr {$k eq "bound" ? ">[util::fmt [expr {$v*1e6}] 3]" : [util::fmt [expr {$v*1e6}] 3]} }}}
    dict for {c tt} [dict get $r hand] {
        dict for {t h} $tt {
            append o [format "  %-3s %4s %6.3f %6.3f %6.3f %6.3f %6.3f %6.3f %7.2f %7.2f %5.2f %9s %9s %6.3f %6.3f %6.0f %6s %6.3f\n" $c $t \
                [expr {[dict get $h csn]*1e15}] [dict get $h vsn0] [dict get $h vsn1] [dict get $h v0T] [dict get $h v1T] \
                [dict get $h vfl] [expr {[dict get $h isub]*1e15}] [expr {[dict get $h ij]*1e15}] [dict get $h kmm] \
                [{*}$fmtt [dict get $h tret] [dict get $h tret_kind]] [{*}$fmtt [dict get $h tret_nom] [dict get $h tret_nom_kind]] \
                [dict get $h rbl0] [dict get $h rbl1] [expr {[dict get $h margin]*1e3}] \
                [expr {[string is double -strict [dict get $h tread]] ? [format %.3f [expr {[dict get $h tread]*1e9}]] : "NA"}] \
                [expr {[dict get $h twrite]*1e9}]]
        }
    }
    return $o
}

# The area sweep (brought forward from the next release): the sizing at each refresh period of
# Ts (s), hand figures at the hottest temperature.  Returns a list of size results.
proc ::gaincell::sweep {Ts {njobs 0} {over {}}} {
    set out {}
    foreach T $Ts {
        util::progress gaincell "sweep" "sizing for a refresh period of [util::fmt [expr {$T*1e6}] 3] us"
        if {[catch {size [dict merge $over [dict create refresh $T table 0]] $njobs} r opts]} {
            if {[lindex [dict get $opts -errorcode] 0] ne "ODT"} { return -options $opts $r }
            # a period no cell meets is a row of the sweep, with the sizer's reason
            lappend out [dict create refused $r p [dict create refresh $T]]
            continue
        }
        lappend out $r
    }
    return $out
}

# Worst corner at the hottest sizing temperature (lowest hand retention with mismatch).
proc ::gaincell::worst_corner {r} {
    set p [dict get $r p]
    set tmax [lindex [lsort -real [dict get $p temps]] end]
    set w ""; set wt ""
    foreach c [dict get $p corners] {
        set h [dict get $r hand $c $tmax]
        set v [expr {[dict get $h tret_kind] eq "bound" ? 1e9 : [dict get $h tret]}]
        if {$wt eq "" || $v < $wt} { set w $c; set wt $v }
    }
    return $w
}
