# Gain cell (2T eDRAM bit) -- hand analysis and sizing.
#
#   write device MW  pfet_01v8_hvt  d=sn g=wwl s=wbl b=vdd   (low-leakage access)
#   read device  MR  nfet_01v8_lvt  d=rbl g=sn s=rwl b=vss   (gain: sn gates the bitline current)
#
# Operation (levels are outputs of the sizing):
#   hold:  WWL = VDD, RWL = VDD, RBL precharged to VDD, WBL carries other rows' data.
#   write: WWL -> V_wwl_lo (below ground, so a PMOS can pass a 0), WBL = data.
#   read:  RBL precharged to VDD and released, RWL -> 0; a stored 1 discharges RBL, a stored
#          0 barely does; the swing V(RBL|0) - V(RBL|1) is taken at the sense instant t_s.
#
# Equations (numbers in docs/hand-analysis.md sec. 2, each printed by `oddtap size gaincell`):
#   (E1) C_sn  = Cgg_MR(V_sn0) + Cj_MW(V_sn0) + Cov_MW                 storage-node capacitance
#   (E2) Cj    = cjs*AD/(1+Vr/pbs)^mjs + cjsws*(PD-W)/(1+Vr/pbsws)^mjsws + cjswgs*W/(1+Vr/pbswgs)^mjswgs
#   (E3) V_sn0 = V_w + Cov_MW*(VDD - V_wwl_lo)/C_sn,  where V_w solves
#              t_wp = integral from V_w to VDD of C_sn dV / |I_MW(Vg = V_wwl_lo, Vs = V, Vd = 0)|
#                                                                       written 0: quasi-static discharge of
#                                                                       the node through the write device
#                                                                       for the write pulse t_wp, then the
#                                                                       wordline kick through the overlap
#   (E4) I_leak = |Id_MW(Vgs=0, Vds=VDD-V)| + |Ibd_MW(V)|               subthreshold + junction, at
#                                                                       V = mid-way 0 level, WBL=VDD
#   (E5) k_mm  = exp(N_sigma * sigma_Vt / (n*vT)), sigma_Vt = A_vt/sqrt(W*L)   mismatch on leakage
#   (E6) C_rbl = N_rbl*(Cj_MR,d + Cov_MR) + c_wire*N_rbl*pitch_y + C_periph   read bitline load
#   (E6b) V_fl: I_MR(Vg=VDD, Vd=V_fl, Vs=0) = (N_rbl-1) * I_MR(Vg=VDD, Vd=VDD, Vs=V_fl)
#                floor of a read 1: the selected cell against n-1 neighbours storing 1 (RWL at VDD)
#   (E6c) V_ref = (VDD + V_fl)/2           sense reference mid-way between a fresh 0 and the 1 floor
#   (E7) t_s   = t_edge + k_s * C_rbl*(VDD - V_ref + dV_lim/2) / I_MR(Vgs=VDD)   sense instant: a 1
#                has pulled RBL past the reference by dV_lim/2, with k_s = 4 for the drive lost to
#                the neighbours' fight, the falling Vds and the RWL edge coupling onto sn
#   (E8) I_MR(Vgs=V_x) * (t_s - t_edge) = C_rbl*(VDD - V_ref - dV_lim/2): the highest level of a
#                0 during the read that leaves RBL dV_lim/2 above the reference at t_s;
#        V_crit = V_x*(1 - k_c) + k_c*(VDD + Vth_MR), k_c = Cgs,ov_MR / C_sn: the falling RWL
#                pulls sn down through the read device's source overlap until the device turns
#                on (RWL = sn - Vth), so a 0 held at V_crit before the read sits at V_x during it
#   Read margin (what retention is defined by): 2*min(V_rbl0 - V_ref, V_ref - V_rbl1) >= dV_lim
#   (E9) t_ret = integral from V_sn0 to V_crit of C_sn(V) dV / (k_mm*I_sub(V) + I_j(V))
#                retention: the charge budget spent by the leakage at each level (quasi-static)
#   (E10) sizing: smallest L_MW, then the least negative V_wwl_lo (>= VDD - 1.8 V oxide rating)
#         with t_ret(worst corner, 85 C) >= guard * T_refresh.
#   (E11) swing = min(VDD/2, I_MR(VDD)*(t_s-t_edge)/C_rbl) - I_MR(V_sn0)*(t_s-t_edge)/C_rbl
#   (E12) t_read = t_edge/2 + C_rbl*dV_lim / (I_MR(VDD) - I_MR(V_sn0))
#   (E13) t_write = t_edge/2 + time of the (E3) discharge to within 10 % of the level the write
#                pulse leaves (writing a 0 is the slow case: the PMOS ends in subthreshold)
package require oddtap::util
package require oddtap::sizing
package require oddtap::spec

namespace eval ::gaincell {
    # Candidate write-device lengths (um), smallest first: the sizing takes the first that works.
    variable lw_cand {0.15 0.16 0.17 0.18 0.20 0.22 0.25 0.30}
    variable wwl_cand {-0.20 -0.25 -0.30 -0.35 -0.40 -0.45 -0.50 -0.55 -0.60}
}

proc ::gaincell::defaults {} {
    return [dict create \
        refresh   [expr {[spec::limit gc.retention] * 1e-6}] \
        vdd       1.2 \
        temps     {-40 27 85} \
        corners   {tt ss ff} \
        n_rbl     16 \
        guard     1.25 \
        nsigma    2.0 \
        swing_lim [expr {[spec::limit gc.read_swing] * 1e-3}] \
        t_edge    100e-12 \
        ww 0.42 wr 0.42 lr 0.15 \
        t_wp      5e-9 \
        c_periph  5e-15 \
        k_s       4.0 \
        pitch_y   1.2 \
        c_wire    0.08e-15 \
        ox_max    [spec::limit gc.oxide_stress]]
}

# xschem's kit-symbol estimate of source/drain geometry (nf=1): AD = W*0.29, PD = 2*(W+0.29).
proc ::gaincell::adpd {w} { return [list [expr {$w*0.29}] [expr {2*($w+0.29)}]] }

proc ::gaincell::char_body {p} {
    variable lw_cand
    set vdd [dict get $p vdd]
    set ww [dict get $p ww]; set wr [dict get $p wr]; set lr [dict get $p lr]
    lassign [adpd $ww] adw pdw
    lassign [adpd $wr] adr pdr
    set pf sky130_fd_pr__pfet_01v8_hvt
    set nf sky130_fd_pr__nfet_01v8_lvt
    set b "* gain-cell device characterization\n"
    append b "Vdd vdd 0 $vdd\nVhi hi 0 $vdd\nVhi2 hi2 0 [expr {$vdd+0.05}]\nVlo lo 0 -0.6\nVz z 0 0\n"
    append b "Vsn sn 0 0.3\nVvg vg 0 0\nVd6 d6 0 [expr {$vdd/2}]\n"
    set saves {}; set lk {}; set rd {}
    set i 0
    foreach lw $lw_cand {
        # hold bias, WBL = VDD (opposite data on a stored 0): subthreshold + junction into sn
        append b "XH$i sn hi hi vdd $pf W=$ww L=$lw nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
        # same, gate 50 mV further off: subthreshold slope factor n
        append b "XN$i sn hi2 hi vdd $pf W=$ww L=$lw nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
        # writing a 0: source = sn, drain = WBL = 0, gate at the write level; Vth(Vsb)
        append b "XV$i z lo sn vdd $pf W=$ww L=$lw nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
        foreach d [list XH$i XN$i] {
            lappend lk "@m.[string tolower $d].m$pf\[id\]" "@m.[string tolower $d].m$pf\[ibd\]"
        }
        lappend lk "@m.xv$i.m$pf\[vth\]" "@m.xv$i.m$pf\[id\]"
        incr i
    }
    # write on-current: |Vgs| = VDD - V_wwl_lo at the deepest level, Vds = VDD/2 (linear write of a 1)
    append b "XON d6 lo hi vdd $pf W=$ww L=[lindex $lw_cand 0] nf=1 ad=$adw as=$adw pd=$pdw ps=$pdw\n"
    # read of a 1 against neighbours storing 1: the selected device pulls RBL (=V) down,
    # each neighbour (gate at VDD, RWL at VDD) pulls it up
    append b "XS sn hi z z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
    append b "XP hi hi sn z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
    lappend lk "@m.xs.m$nf\[id\]" "@m.xp.m$nf\[id\]"
    # read device: drain at VDD/2, gate swept; and as the storage capacitor in hold (S=D=VDD)
    append b "XR d6 vg z z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
    append b "XC hi vg hi z $nf W=$wr L=$lr nf=1 ad=$adr as=$adr pd=$pdr ps=$pdr\n"
    lappend rd "@m.xr.m$nf\[id\]" "@m.xc.m$nf\[cgg\]" "@m.xr.m$nf\[vth\]"
    append b ".control\nset wr_singlescale\nset wr_vecnames\n"
    append b "save [join $lk { }]\ndc vsn 0 $vdd 0.05\nwrdata leak.txt [join $lk { }]\n"
    append b "save [join $rd { }]\ndc vvg 0 $vdd 0.05\nwrdata read.txt [join $rd { }]\n"
    append b "save all @m.xon.m$pf\[id\]\nop\n"
    append b "echo \"@@ ion_w \$&@m.xon.m$pf\[id\]\"\n"
    append b "echo \"@@SECTION MW\"\nshowmod m.xh0.m$pf : cgdo cgso cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs toxe\n"
    append b "echo \"@@SECTION MR\"\nshowmod m.xr.m$nf : cgdo cgso cjs cjsws cjswgs mjs mjsws mjswgs pbs pbsws pbswgs toxe\n"
    append b ".endc\n"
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

proc ::gaincell::characterize {p {njobs 0}} {
    set specs {}
    set body [char_body $p]
    foreach c [dict get $p corners] {
        foreach t [dict get $p temps] {
            lappend specs [dict create name gc_${c}_$t corner $c temp $t body $body]
        }
    }
    set res [sizing::characterize gaincell $specs $njobs]
    set out [dict create]
    foreach c [dict get $p corners] {
        foreach t [dict get $p temps] {
            lassign [dict get $res gc_${c}_$t] figs dir
            set leak [sizing::read_wrdata [file join $dir leak.txt]]
            set read [sizing::read_wrdata [file join $dir read.txt]]
            set sm [parse_showmod [util::slurp [file join $dir done]]]
            dict set out $c $t [dict create figs $figs leak $leak read $read model $sm]
        }
    }
    return $out
}

# Hand figures of one corner/temperature for a candidate (lw index, V_wwl_lo).
proc ::gaincell::hand {p ch li vwl c t} {
    variable lw_cand
    set vdd [dict get $p vdd]
    set ww [dict get $p ww]; set wr [dict get $p wr]; set lr [dict get $p lr]
    set lw [lindex $lw_cand $li]
    set d [dict get $ch $c $t]
    set pf sky130_fd_pr__pfet_01v8_hvt
    set nf sky130_fd_pr__nfet_01v8_lvt
    set lk [dict get $d leak]; set rd [dict get $d read]
    set mW [dict get $d model MW]; set mR [dict get $d model MR]
    set h "@m.xh$li.m$pf"; set n "@m.xn$li.m$pf"; set v "@m.xv$li.m$pf"
    set sw v-sweep
    set Ih  [sizing::table $lk $sw "$h\[id\]"]
    set Ij  [sizing::table $lk $sw "$h\[ibd\]"]
    set In  [sizing::table $lk $sw "$n\[id\]"]
    set Vth [sizing::table $lk $sw "$v\[vth\]"]
    set IR  [sizing::table $rd $sw "@m.xr.m$nf\[id\]"]
    set Cg  [sizing::table $rd $sw "@m.xc.m$nf\[cgg\]"]
    lassign [adpd $ww] adw pdw
    lassign [adpd $wr] adr pdr
    set vt [sizing::vT $t]
    # overlap capacitances (per-width overlap parameters of the bin)
    set cov_w [expr {[dict get $mW cgdo] * $ww * 1e-6}]
    set cov_r [expr {[dict get $mR cgdo] * $wr * 1e-6}]
    # (E3) written 0: integrate the discharge through the write device's DC current.  The table
    # was taken with the gate at -0.6 V; another wordline level shifts it along V (same Vgs).
    set Iv [sizing::table $lk $sw "$v\[id\]"]
    set shift [expr {$vwl + 0.6}]
    set tw 0.0
    set dV 0.005
    set vw $vdd
    set traj {}
    while {$vw > $vwl && $tw < [dict get $p t_wp]} {
        set c [expr {[sizing::interp $Cg $vw] + [cj $mW $ww $adw $pdw [expr {$vdd-$vw}]] + $cov_w}]
        set i [expr {abs([sizing::interp_log $Iv [expr {$vw - $shift}]])}]
        set tw [expr {$tw + $c*$dV/max($i,1e-30)}]
        set vw [expr {$vw - $dV}]
        lappend traj [list $vw $tw]
    }
    # (E13) write time of a 0: when the node is within 10 % of where the pulse leaves it
    set v10 [expr {$vw + 0.1*($vdd - $vw)}]
    set tw10 [dict get $p t_wp]
    foreach q $traj { if {[lindex $q 0] <= $v10} { set tw10 [lindex $q 1]; break } }
    set csn [expr {[sizing::interp $Cg $vw] + [cj $mW $ww $adw $pdw [expr {$vdd-$vw}]] + $cov_w}]
    set vthp [expr {abs([sizing::interp $Vth $vw])}]
    set vsn0 [expr {$vw + $cov_w*($vdd - $vwl)/$csn}]
    # (E6) read bitline
    set nrbl [dict get $p n_rbl]
    set crbl [expr {$nrbl*([cj $mR $wr $adr $pdr $vdd] + $cov_r) + [dict get $p c_wire]*$nrbl*[dict get $p pitch_y] + [dict get $p c_periph]}]
    set ion [sizing::interp $IR $vdd]
    set te [dict get $p t_edge]
    # (E7) sense instant
    set lim [dict get $p swing_lim]
    # (E6b) floor of a read 1, (E6c) reference
    set Is [sizing::table $lk $sw "@m.xs.m$nf\[id\]"]
    set Ip [sizing::table $lk $sw "@m.xp.m$nf\[id\]"]
    set bal {}
    foreach a $Is b $Ip { lappend bal [list [lindex $a 0] [expr {abs([lindex $a 1]) - ($nrbl-1)*abs([lindex $b 1])}]] }
    set vfl [sizing::solve $bal 0.0]
    set vref [expr {($vdd + $vfl)/2.0}]
    set ts [expr {$te + [dict get $p k_s]*$crbl*($vdd - $vref + $lim/2.0)/$ion}]
    # (E8) highest 0 still read
    set ineed [expr {$crbl*($vdd - $vref - $lim/2.0)/($ts-$te)}]
    set lt {}
    foreach q $IR { lappend lt [list [lindex $q 0] [expr {log(max([lindex $q 1],1e-30))}]] }
    set vx [sizing::solve $lt [expr {log($ineed)}]]
    set cov_rs [expr {[dict get $mR cgso] * $wr * 1e-6}]
    set csn_c [expr {[sizing::interp $Cg $vsn0] + [cj $mW $ww $adw $pdw [expr {$vdd-$vsn0}]] + $cov_w}]
    set kc [expr {$cov_rs/$csn_c}]
    set vthr [sizing::interp [sizing::table $rd $sw "@m.xr.m$nf\[vth\]"] 0.6]
    set vcrit [expr {$vx eq "NA" ? "NA" : min($vx*(1.0 - $kc) + $kc*($vdd + $vthr), $vdd)}]
    # (E4) leakage at the mid-way 0 level (reported), (E5) mismatch factor on the subthreshold part
    set vmid [expr {$vcrit eq "NA" ? $vsn0 : 0.5*($vsn0 + $vcrit)}]
    set isub [expr {abs([sizing::interp_log $Ih $vmid])}]
    set ijn  [expr {abs([sizing::interp_log $Ij $vmid])}]
    set ileak [expr {$isub + $ijn}]
    set i2 [expr {abs([sizing::interp_log $In $vmid])}]
    set nfac [expr {0.05/($vt*log($isub/$i2))}]
    set avt [sizing::mm_coeff sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt]
    set svt [expr {$avt/sqrt($ww*$lw)}]
    set kmm [expr {exp([dict get $p nsigma]*$svt/($nfac*$vt))}]
    set csn [expr {[sizing::interp $Cg $vmid] + [cj $mW $ww $adw $pdw [expr {$vdd-$vmid}]] + $cov_w}]
    # (E9) retention: integrate the charge budget from the written 0 up to the critical level
    set tret 0.0; set tret_nom 0.0
    if {$vcrit ne "NA" && $vcrit > $vsn0} {
        set n 50
        set dv [expr {($vcrit - $vsn0)/$n}]
        for {set k 0} {$k < $n} {incr k} {
            set v [expr {$vsn0 + ($k + 0.5)*$dv}]
            set c [expr {[sizing::interp $Cg $v] + [cj $mW $ww $adw $pdw [expr {$vdd-$v}]] + $cov_w}]
            set is [expr {abs([sizing::interp_log $Ih $v])}]
            set ij [expr {abs([sizing::interp_log $Ij $v])}]
            set tret [expr {$tret + $c*$dv/($kmm*$is + $ij)}]
            set tret_nom [expr {$tret_nom + $c*$dv/($is + $ij)}]
        }
    }
    # (E11) (E12) read swing and time, (E13) write time
    set dt [expr {$ts - $te}]
    set i0 [sizing::interp_log $IR $vsn0]
    set swing [expr {min($vdd - $vfl, $ion*$dt/$crbl) - $i0*$dt/$crbl}]
    set tread [expr {$te/2.0 + $crbl*[dict get $p swing_lim]/($ion - $i0)}]
    set twrite [expr {[dict get $p t_edge]/2.0 + $tw10}]
    return [dict create lw $lw vwl $vwl csn $csn vsn0 $vsn0 vthp $vthp crbl $crbl ts $ts vcrit $vcrit \
        isub $isub ij $ijn ileak $ileak n $nfac svt $svt kmm $kmm tret $tret tret_nom $tret_nom \
        swing $swing tread $tread twrite $twrite cov_w $cov_w ion $ion vfl $vfl vref $vref]
}

# (E10) the sizing loop.  Returns dict: p (inputs), sizes, hand (corner temp -> figures).
proc ::gaincell::size {{over {}} {njobs 0}} {
    variable lw_cand
    variable wwl_cand
    set p [dict merge [defaults] $over]
    util::progress gaincell "size" "characterizing devices at [dict get $p corners] x [dict get $p temps] C"
    set ch [characterize $p $njobs]
    set T [dict get $p refresh]
    set vlo_min [expr {[dict get $p vdd] - [dict get $p ox_max]}]
    set tmax [lindex [lsort -real [dict get $p temps]] end]
    set pick ""
    for {set li 0} {$li < [llength $lw_cand] && $pick eq ""} {incr li} {
        foreach vwl $wwl_cand {
            if {$vwl < $vlo_min - 1e-9} break
            set ok 1
            foreach c [dict get $p corners] {
                set h [hand $p $ch $li $vwl $c $tmax]
                if {[dict get $h tret] < [dict get $p guard]*$T} { set ok 0; break }
            }
            if {$ok} { set pick [list $li $vwl]; break }
        }
    }
    if {$pick eq ""} {
        util::fail "gaincell: no write-device length up to [lindex $lw_cand end] um meets retention [expr {$T*1e6}] us x guard [dict get $p guard] at $tmax C"
    }
    lassign $pick li vwl
    set hand [dict create]
    foreach c [dict get $p corners] {
        foreach t [dict get $p temps] { dict set hand $c $t [hand $p $ch $li $vwl $c $t] }
    }
    # sense instant: the slowest corner's t_s sets the read timing for all
    set ts 0; set vref 0
    dict for {c tt} $hand { dict for {t h} $tt {
        set ts [expr {max($ts, [dict get $h ts])}]
        set vref [expr {max($vref, [dict get $h vref])}]
    } }
    set sizes [dict create ww [dict get $p ww] lw [lindex $lw_cand $li] wr [dict get $p wr] lr [dict get $p lr] \
        v_wwl_lo $vwl v_wwl_hold [dict get $p vdd] v_rwl_read 0 v_rwl_hold [dict get $p vdd] \
        v_rbl_pre [dict get $p vdd] t_sense [expr {ceil($ts*1e10)/1e10}] v_ref [expr {round($vref*100)/100.0}]]
    # the read bitline of 8 cells (the 8x8 array) beside the 16 the benches load
    set hand8 [dict create]
    foreach c [dict get $p corners] {
        dict set hand8 $c [hand [dict replace $p n_rbl 8] $ch $li $vwl $c $tmax]
    }
    return [dict create p $p sizes $sizes hand $hand hand8 $hand8]
}

proc ::gaincell::report {r} {
    set p [dict get $r p]; set s [dict get $r sizes]
    set o "gaincell sizing (refresh [expr {[dict get $p refresh]*1e6}] us, VDD [dict get $p vdd] V, guard [dict get $p guard], mismatch [dict get $p nsigma] sigma)\n"
    append o [format "  MW pfet_01v8_hvt W=%s L=%s   MR nfet_01v8_lvt W=%s L=%s\n" \
        [dict get $s ww] [dict get $s lw] [dict get $s wr] [dict get $s lr]]
    append o [format "  WWL write %.2f V hold %.2f V; RWL read %.2f V hold %.2f V; RBL precharge %.2f V; sense at %.2f ns against %.2f V\n" \
        [dict get $s v_wwl_lo] [dict get $s v_wwl_hold] [dict get $s v_rwl_read] [dict get $s v_rwl_hold] \
        [dict get $s v_rbl_pre] [expr {[dict get $s t_sense]*1e9}] [dict get $s v_ref]]
    append o [format "  %-3s %4s %7s %7s %7s %7s %8s %8s %6s %9s %9s %8s %7s %7s\n" \
        corner T C_sn/fF Vsn0/V Vcrit/V Vfl/V Isub/fA Ij/fA k_mm tret/us tnom/us swing/mV tread/ns twr/ns]
    dict for {c tt} [dict get $r hand] {
        dict for {t h} $tt {
            append o [format "  %-3s %4s %7.3f %7.3f %7.3f %7.3f %8.2f %8.2f %6.2f %9s %9s %8.0f %7.3f %7.3f\n" $c $t \
                [expr {[dict get $h csn]*1e15}] [dict get $h vsn0] [dict get $h vcrit] [dict get $h vfl] \
                [expr {[dict get $h isub]*1e15}] [expr {[dict get $h ij]*1e15}] [dict get $h kmm] \
                [util::fmt [expr {[dict get $h tret]*1e6}] 3] [util::fmt [expr {[dict get $h tret_nom]*1e6}] 3] \
                [expr {[dict get $h swing]*1e3}] [expr {[dict get $h tread]*1e9}] [expr {[dict get $h twrite]*1e9}]]
        }
    }
    set tmax [lindex [lsort -real [dict get $p temps]] end]
    append o "  read bitline of [dict get $p n_rbl] cells ($tmax C):"
    foreach c [dict get $p corners] {
        append o [format " %s C_rbl %.2f fF;" $c [expr {[dict get $r hand $c $tmax crbl]*1e15}]]
    }
    append o "\n  read bitline of 8 cells instead of [dict get $p n_rbl] ($tmax C):"
    dict for {c h} [dict get $r hand8] {
        append o [format " %s C_rbl %.2f fF floor %.3f V swing %.0f mV t_read %.3f ns;" $c \
            [expr {[dict get $h crbl]*1e15}] [dict get $h vfl] [expr {[dict get $h swing]*1e3}] [expr {[dict get $h tread]*1e9}]]
    }
    append o "\n"
    return $o
}
