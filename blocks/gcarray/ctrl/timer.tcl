# blocks/gcarray/ctrl/timer.tcl -- the refresh timer: hand analysis, schematic, benches.
#
# Circuit (gctimer, pins vdd vss tclr tick):
#   MS1..MSN  pfet_01v8 W_s x L_s in series, gates at vss: a current source I_s from vdd into x
#             (long channel: I_s ~ 1/(N L_s); the least current per area the kit offers, E-T6)
#   CT        cap_mim_m3_1 between x and vss, drawn over the current source (no area of its own)
#   P1/N1     detector inverter x -> y, pfet_01v8_hvt / nfet_01v8: V_tn + |V_tp,hvt| ~ VDD, so
#             at its threshold both devices are in weak inversion and the crossing costs nA, not uA
#   P2/N2     second inverter y -> z; NF (nfet, gate z) pulls y down once z rises: the detector
#             snaps instead of dwelling at the threshold
#   P3/N3     output inverter z -> tick (drives the sequencer's synchronizer)
#   MR        nfet_01v8: clears x while the sequencer's tclr is high (states 2..3 of a refresh
#             cycle); the ramp then restarts from 0 V
# The tick interval T_tick is one row's share of the refresh period; the sequencer refreshes one
# row per tick, so the refresh period of a row is T_ref = rows * T_tick.
#
# Equations (docs/hand-analysis.md sec. 6.1):
#   (T1) I_s(V_x; c, T): the stack's current against the ramp voltage (DC table per corner)
#   (T2) V_m(c, T): the detector's threshold, INV1 output at VDD/2 (DC transfer per corner)
#   (T2b) the detector's lag: the trip x_t is where integral (I_N1 - I_P1) dt = C_y (VDD - V_m2)
#        (y falls to INV2's threshold; C_y = cgg of INV2 + drain junctions), not V_m
#   (T3) T_tick = C_x * integral_0^{x_t} dV / I_s(V) + t_lat,  C_x = C_T + cgg(P1, N1) at mid
#        ramp; t_lat = n_lat * T_c: the sequencer's clocks from tick until tclr falls and the ramp
#        restarts (gating, s1, s2, grant, state 2, tclr's 2 states: 6.5 on average)
#   (T4) C_T by bisection: the slowest corner's T3 meets T_ref,max / rows / g
#   (T4b) one correction by simulation (the co-simulation at the slowest hand corner scales C_x)
#   (T4c) the same on the extracted layout: the wiring on x adds capacitance the schematic lacks
#   (T0) g = (1 + dC_hi) * (1 + 3 sqrt((sigma_Vm/V_m)^2 + (sigma_I/I)^2 + (sigma_C/C)^2)): the
#        MIM's high-capacitance corner (the fet corners keep the MIM nominal) times 3 sigma of
#        mismatch: Pelgrom on INV1 (A_vt/sqrt(WL), both devices), on the stack (sigma_I/I =
#        2 A_vt/sqrt(N W L)/V_ov), and the MIM's sw_mm_cmim/sqrt(A)
#   (T5) MIM: C = ca (W + dw)(L + dw)  (libs.tech/combined models_capacitors.spice); the kit's
#        generator draws W, L >= 2 um
#   (T6) current source: device (pfet_01v8 or _lvt), N devices of L_s in series: the least cell
#        area (timer_geom.tcl, the drawn floor plan) among the candidates that meet T10
#   (T7) charge per tick Q = C_x x_t; timer energy per refresh period E_T = rows Q VDD
#   (T8) clear: t_clr = Q / I_R(ss, -40 C) <= T_c / 2 with the minimum nfet
#   (T9) detector length L_d: the shortest of 0.5, 1, 2 um whose peak crossing current stays
#        below I_s / 2 at every corner
#   (T10) the refresh current at the candidate's fastest corner (sec. 6.3, Q5) <= the table's
#        limit / 1.15 (the hand's allowance against the transistor-level run)
package require oddtap::util
package require oddtap::spec
package require oddtap::sizing
source [file join [file dirname [info script]] timer_geom.tcl]

namespace eval ::gcarray::ctrl::timer {
    variable pf sky130_fd_pr__pfet_01v8
    variable ph sky130_fd_pr__pfet_01v8_hvt
    variable nf sky130_fd_pr__nfet_01v8
    variable corners {tt ss ff fs sf}
    variable temps {-40 27 85}
}

proc ::gcarray::ctrl::timer::params {{over {}}} {
    set sp [::gcarray::ctrl::seq::params]
    set p [dict create rows [dict get $sp rows] vdd [dict get $sp vdd] t_c [dict get $sp t_c] n_lat 6.5 \
        t_ref_lim [expr {[spec::limit mem.refresh_period]*1e-6}] \
        ws 0.42 cands {{s 1 20} {s 2 20} {s 3 20} {s 4 20} {s 2 10} {s 4 10} {s 6 10} {s 8 10} {s 4 5} {s 6 5} {s 8 5}
                       {l 6 20} {l 8 20} {l 10 20} {l 12 20} {l 14 20} {l 12 10} {l 16 10}} \
        ld_cand {0.5 1.0 2.0} wd 0.42 l2 0.15 wr 0.42 lr 0.15]
    return [dict merge $p $over]
}

# ---------------------------------------------------------------- characterization (T1, T2, T8, T9)
proc ::gcarray::ctrl::timer::char_body {p} {
    variable pf; variable ph; variable nf
    set vdd [dict get $p vdd]
    set ws [dict get $p ws]
    set b "* refresh timer characterization\nVdd vdd 0 $vdd\nVx x 0 0\nVy y 0 0\nVc c 0 $vdd\n"
    set sv {}
    # (T1) stacks of N devices of length L_s, gates at 0, from vdd into x (each with its ammeter)
    set j 0
    foreach cd [dict get $p cands] {
        lassign $cd dv n ls
        set dm [expr {$dv eq "l" ? "${pf}_lvt" : $pf}]
        append b "Vam$j vdd a${j}_0 0\n"
        for {set k 0} {$k < $n} {incr k} {
            set d [expr {$k == $n-1 ? "x" : "a${j}_[expr {$k+1}]"}]
            append b "XS${j}_$k $d 0 a${j}_$k vdd $dm W=$ws L=$ls nf=1\n"
        }
        lappend sv "i(vam$j)"
        incr j
    }
    # (T2, T9) detector inverters (x -> yL) for each candidate length; their supply current
    set k 0
    foreach ld [dict get $p ld_cand] {
        append b "Vad$k vdd d$k 0\nXP1_$k y$k x d$k vdd $ph W=[dict get $p wd] L=$ld nf=1\nXN1_$k y$k x 0 0 $nf W=[dict get $p wd] L=$ld nf=1\n"
        lappend sv "v(y$k)" "i(vad$k)"
        incr k
    }
    # (T2b) the detector's pull-down and pull-up alone, drains at VDD/2 (both saturated while y
    # travels from VDD to INV2's threshold): the net current that discharges y
    append b "Vh h 0 [expr {$vdd/2}]\n"
    set k 0
    foreach ld [dict get $p ld_cand] {
        append b "Van$k h n$k 0\nXNA_$k n$k x 0 0 $nf W=[dict get $p wd] L=$ld nf=1\n"
        append b "Vap$k h q$k 0\nXPA_$k q$k x vdd vdd $ph W=[dict get $p wd] L=$ld nf=1\n"
        lappend sv "i(van$k)" "i(vap$k)"
        incr k
    }
    # (T2b) second inverter y2 = INV2(x) (its threshold V_m2), and the gate capacitance of y
    set l2 [dict get $p l2]
    append b "XP2 yb x vdd vdd $ph W=[dict get $p wd] L=$l2 nf=1\nXN2 yb x 0 0 $nf W=[dict get $p wd] L=$l2 nf=1\n"
    lappend sv "v(yb)"
    append b "Vg g 0 $vdd\nXCP2 0 g vdd vdd $ph W=[dict get $p wd] L=$l2 nf=1\nXCN2 0 g 0 0 $nf W=[dict get $p wd] L=$l2 nf=1\n"
    # (T8) the clear device at its gate level, draining x
    append b "XR y c 0 0 $nf W=[dict get $p wr] L=[dict get $p lr] nf=1\n"
    append b ".control\nset wr_singlescale\nset wr_vecnames\n"
    append b "dc vx 0 $vdd 0.01\nwrdata dc.txt [join $sv { }]\n"
    append b "dc vy 0 $vdd 0.05\nwrdata clr.txt i(vy)\n"
    # gate capacitances at mid-ramp (x = 0.25 V): the detector's load on x, INV2's load on y
    append b "alter vx dc = 0.25\nop\n"
    set k 0
    foreach ld [dict get $p ld_cand] {
        append b "echo \"@@ cgp$k \$&@m.xp1_$k.m$ph\[cgg\]\"\necho \"@@ cgn$k \$&@m.xn1_$k.m$nf\[cgg\]\"\n"
        incr k
    }
    append b "echo \"@@ cgy \$&@m.xcp2.m$ph\[cgg\]\"\necho \"@@ cgy2 \$&@m.xcn2.m$nf\[cgg\]\"\n"
    append b ".endc\n"
    return $b
}

# Returns dict {c T} -> dict: tab{N} (I_s(V) table), vm{k}, icb{k} (peak crossing current), ir (clear
# current table against V_x)
proc ::gcarray::ctrl::timer::characterize {p {njobs 0}} {
    variable corners; variable temps
    set specs {}
    foreach c $corners { foreach t $temps { lappend specs [dict create name tm_${c}_$t body [char_body $p] corner $c temp $t] } }
    set res [sizing::characterize gcarray_timer $specs $njobs]
    set vdd [dict get $p vdd]
    set out [dict create]
    foreach c $corners {
        foreach t $temps {
            set dir [lindex [dict get $res tm_${c}_$t] 1]
            set dc [sizing::read_wrdata [file join $dir dc.txt]]
            set vx [dict get $dc v-sweep]
            set h [dict create]
            set j 0
            foreach cd [dict get $p cands] {
                set tab {}
                foreach v $vx i [dict get $dc i(vam$j)] { lappend tab [list $v [expr {abs($i)}]] }
                dict set h tab[join $cd _] $tab
                incr j
            }
            set k 0
            foreach ld [dict get $p ld_cand] {
                set vtc {}; set imax 0
                foreach v $vx y [dict get $dc v(y$k)] i [dict get $dc i(vad$k)] {
                    lappend vtc [list $v $y]
                    set imax [expr {max($imax, abs($i))}]
                }
                dict set h vm$k [sizing::solve $vtc [expr {$vdd/2}]]
                dict set h icb$k $imax
                incr k
            }
            set k 0
            foreach ld [dict get $p ld_cand] {
                set tab {}
                foreach v $vx i [dict get $dc i(van$k)] ip [dict get $dc i(vap$k)] { lappend tab [list $v [expr {abs($i) - abs($ip)}]] }
                dict set h in$k $tab
                set f [lindex [dict get $res tm_${c}_$t] 0]
                dict set h cgx$k [expr {abs([dict get $f cgp$k]) + abs([dict get $f cgn$k])}]
                incr k
            }
            set vtc2 {}
            foreach v $vx y [dict get $dc v(yb)] { lappend vtc2 [list $v $y] }
            dict set h vm2 [sizing::solve $vtc2 [expr {$vdd/2}]]
            set f [lindex [dict get $res tm_${c}_$t] 0]
            dict set h cgy [expr {abs([dict get $f cgy]) + abs([dict get $f cgy2])}]
            set cl [sizing::read_wrdata [file join $dir clr.txt]]
            set ir {}
            foreach v [dict get $cl v-sweep] i [dict get $cl i(vy)] { lappend ir [list $v [expr {abs($i)}]] }
            dict set h ir $ir
            dict set out [list $c $t] $h
        }
    }
    return $out
}

# integral_0^{Vm} dV / I(V) (trapezoid on the table's points)
proc ::gcarray::ctrl::timer::ramp_integral {tab vm} {
    set s 0.0
    set prev ""
    foreach pt $tab {
        lassign $pt v i
        if {$v > $vm} {
            if {$prev ne ""} {
                lassign $prev v0 i0
                set im [expr {$i0 + ($i - $i0)*($vm - $v0)/($v - $v0)}]
                set s [expr {$s + ($vm - $v0)*0.5*(1.0/$i0 + 1.0/$im)}]
            }
            break
        }
        if {$prev ne ""} {
            lassign $prev v0 i0
            set s [expr {$s + ($v - $v0)*0.5*(1.0/$i0 + 1.0/$i)}]
        }
        set prev $pt
    }
    return $s
}

# (T2b, T3) the ramp with the detector's lag: x rises at I_s(x)/C_x; y (capacitance C_y) is
# discharged by the detector's pull-down I_N1(x) and z rises once y has fallen to INV2's threshold,
# i.e. when integral I_N1 dt = C_y (VDD - V_m2).  Returns {x_trip  integral_0^x_trip dV/I_s}.
proc ::gcarray::ctrl::timer::trip {h n kd cx vdd cy} {
    set tab [dict get $h tab$n]   ;# n: the candidate key N_Ls
    set tn [dict get $h in$kd]
    set qlim [expr {$cy*($vdd - [dict get $h vm2])}]
    set s 0.0; set q 0.0
    set prev [lindex $tab 0]
    foreach pt [lrange $tab 1 end] {
        lassign $prev v0 i0; lassign $pt v1 i1
        set ds [expr {($v1 - $v0)*0.5*(1.0/$i0 + 1.0/$i1)}]
        set in0 [expr {max(0.0, [sizing::interp $tn $v0])}]; set in1 [expr {max(0.0, [sizing::interp $tn $v1])}]
        set dq [expr {$cx*($v1 - $v0)*0.5*($in0/$i0 + $in1/$i1)}]
        if {$q + $dq >= $qlim} {
            set f [expr {($qlim - $q)/$dq}]
            return [list [expr {$v0 + $f*($v1 - $v0)}] [expr {$s + $f*$ds}]]
        }
        set s [expr {$s + $ds}]; set q [expr {$q + $dq}]
        set prev $pt
        if {$i1 <= 0} break
    }
    return [list [lindex $prev 0] $s]
}

# ---------------------------------------------------------------- MIM (T5)
# A MIM of capacitance C (F) in the room {W_max L_max} over the cell: as long as fits (at least
# the generator's 2 um), then as wide as needed; W and L on a 0.01 um grid, rounded down so the
# period stays under its target.
proc ::gcarray::ctrl::timer::mim_geom {C room} {
    lassign $room wmax lmax
    set ca [sizing::cap_param sw_cap_mim_ca]
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
    set L [expr {max(2.0, $lmax)}]
    set W [expr {$C/($ca*($L + $dw)) - $dw}]
    if {$W < 2.0} {
        set W 2.0
        set L [expr {$C/($ca*($W + $dw)) - $dw}]
    }
    set L [expr {max(2.0, floor($L*100)/100.0)}]
    set W [expr {max(2.0, floor($W*100)/100.0)}]
    return [dict create W $W L $L C [expr {$ca*($W+$dw)*($L+$dw)}]]
}

# sizes dict of a candidate for the geometry (::gctg::cell)
proc ::gcarray::ctrl::timer::geo_sizes {p n ls ld mw ml} {
    return [dict create n $n ws [dict get $p ws] ls $ls ld $ld l2 [dict get $p l2] lr [dict get $p lr] mim_w $mw mim_l $ml]
}
# the room for the MIM over a candidate's devices
proc ::gcarray::ctrl::timer::mim_room {p n ls ld} {
    return [::gctg::mim_room [geo_sizes $p $n $ls $ld 2 2]]
}

# ---------------------------------------------------------------- sizing
proc ::gcarray::ctrl::timer::size {{over {}} {njobs 0}} {
    variable corners; variable temps
    set p [params $over]
    set ch [characterize $p $njobs]
    set vdd [dict get $p vdd]
    set rows [dict get $p rows]
    set tlat [expr {[dict get $p n_lat]*[dict get $p t_c]}]
    # (T9) detector length for a stack of n: index into ld_cand
    set pickld {apply {{p ch n} {
        set k 0
        foreach ld [dict get $p ld_cand] {
            set ok 1
            foreach key [dict keys $ch] {
                set h [dict get $ch $key]
                set is [sizing::interp [dict get $h tab$n] [dict get $h vm$k]]
                if {[dict get $h icb$k] > 0.5*$is} { set ok 0 }
            }
            if {$ok} { return $k }
            incr k
        }
        return [expr {$k - 1}]
    }}}
    # (T0) guard
    set avn [expr {[sizing::mm_coeff sw_mm_vth0_sky130_fd_pr__nfet_01v8]}]
    set avp [expr {[sizing::mm_coeff sw_mm_vth0_sky130_fd_pr__pfet_01v8_hvt]}]
    set avs [expr {[sizing::mm_coeff sw_mm_vth0_sky130_fd_pr__pfet_01v8]}]
    # units: the coefficients are V*um in models_global.spice (mV*um / 1000)
    foreach v {avn avp avs} { if {[set $v] > 0.1} { set $v [expr {[set $v]/1000.0}] } }
    set wd [dict get $p wd]
    # drain junctions on y (P1, N1, NF): 3 x (0.42 um x 0.29 um diffusion at ~1 fF/um2 + perimeter)
    set cy0 0.75e-15
    set cmm [sizing::mm_coeff sw_mm_cmim]
    set cah [expr {[ca_corner high]/[sizing::cap_param sw_cap_mim_ca]}]
    set dchi [expr {$cah - 1.0}]
    # T4 per N, then T6 area
    set cands {}
    # (T10) the refresh current each candidate gives at its fastest corner (sec. 6.3: Q1-Q5 on
    # the sequencer's committed gate netlist): a candidate must keep it under the table's limit
    # with the hand analysis' allowance g_I = 1.15 (Q1-Q2 against the transistor-level run)
    set eh [::gcarray::ctrl::en::hand]
    set ilim [expr {[spec::limit mem.refresh_current]*1e-6/1.15}]
    foreach cd [dict get $p cands] {
        lassign $cd dv nst ls
        set n [join $cd _]
        set kd [{*}$pickld $p $ch $n]
        set ld [lindex [dict get $p ld_cand] $kd]
        set s_vm [expr {0.5*sqrt(pow($avn,2) + pow($avp,2))/sqrt($wd*$ld)}]
        # (T4) C_T by bisection: the slowest corner's T_tick (with the lag of T2b) meets the target
        set tgt [expr {[dict get $p t_ref_lim]/$rows/(1.0 + $dchi)}]
        set tslow {apply {{ch n kd ct vdd cy0 tlat} {
            set w 0; set wc ""
            foreach key [dict keys $ch] {
                set h [dict get $ch $key]
                set cx [expr {$ct + [dict get $h cgx$kd]}]
                lassign [::gcarray::ctrl::timer::trip $h $n $kd $cx $vdd [expr {[dict get $h cgy] + $cy0}]] xt in
                set tt [expr {$cx*$in + $tlat}]
                if {$tt > $w} { set w $tt; set wc $key }
            }
            return [list $w $wc]
        }}}
        # stack current mismatch: weak-to-moderate inversion gm/I ~ 1/(1.5 * 0.1 V) at |Vgs| - |Vt| ~ 0.6 V: use 2*sigma_Vt/V_ov
        set vov 0.6
        set s_i [expr {2.0*$avs/sqrt($nst*[dict get $p ws]*$ls)/$vov}]
        set g0 [expr {(1.0 + $dchi)}]
        for {set it 0} {$it < 3} {incr it} {
            set T [expr {[dict get $p t_ref_lim]/$rows/$g0}]
            set lo 1e-15; set hi 2e-12
            for {set b 0} {$b < 18} {incr b} {
                set mid [expr {sqrt($lo*$hi)}]
                if {[lindex [{*}$tslow $ch $n $kd $mid $vdd $cy0 $tlat] 0] > $T} { set hi $mid } else { set lo $mid }
            }
            set C $lo
            set wc [lindex [{*}$tslow $ch $n $kd $C $vdd $cy0 $tlat] 1]
            set vmw [dict get $ch $wc vm$kd]
            set imax [lindex [trip [dict get $ch $wc] $n $kd [expr {$C + [dict get $ch $wc cgx$kd]}] $vdd [expr {[dict get $ch $wc cgy] + $cy0}]] 1]
            set mg [mim_geom $C [mim_room $p $nst $ls $ld]]
            set s_c [expr {$cmm/sqrt([dict get $mg W]*[dict get $mg L])}]
            set g [expr {(1.0 + $dchi)*(1.0 + 3.0*sqrt(pow($s_vm/$vmw,2) + pow($s_i,2) + pow($s_c,2)))}]
            set g0 $g
        }
        set gs [geo_sizes $p $nst $ls $ld [dict get $mg W] [dict get $mg L]]
        set a [::gctg::area $gs]
        set cg [::gctg::cell $gs]
        # (T10) shortest period over the corners and the current it draws
        set tmin 1.0
        foreach key [dict keys $ch] {
            set h [dict get $ch $key]
            set cx [expr {[dict get $mg C] + [dict get $h cgx$kd]}]
            lassign [trip $h $n $kd $cx $vdd [expr {[dict get $h cgy] + $cy0}]] xt in
            set tmin [expr {min($tmin, $rows*($cx*$in + $tlat))}]
            set qt [expr {$cx*$xt}]
        }
        lassign [::gcarray::ctrl::en::period $eh $tmin [expr {$rows*$qt*$vdd}] $rows] ef ifast
        lappend cands [dict create key $n dev $dv n $nst ls $ls kd $kd ld $ld C $C mim $mg area $a w [dict get $cg w] h [dict get $cg h] \
            g $g worst $wc imax $imax s_vm $s_vm s_i $s_i s_c $s_c t_min $tmin i_fast $ifast ok [expr {$ifast <= $ilim}]]
    }
    # (T6) the least area among the candidates that meet T10 (if none does, the least current);
    # on a tie (within 2 %) the longer stack (less current)
    set pool [lmap c $cands {expr {[dict get $c ok] ? $c : [continue]}}]
    if {![llength $pool]} { set pool [lsort -real -command {apply {{a b} {expr {[dict get $a i_fast] < [dict get $b i_fast] ? -1 : 1}}}} $cands]; set pool [lrange $pool 0 0] }
    set best [lindex [lsort -real -command {apply {{a b} {
        set aa [dict get $a area]; set ab [dict get $b area]
        if {abs($aa - $ab) <= 0.02*min($aa, $ab)} { return [expr {[dict get $a n]*[dict get $a ls] > [dict get $b n]*[dict get $b ls] ? -1 : 1}] }
        expr {$aa < $ab ? -1 : 1}}}} $pool] 0]
    set n [dict get $best key]
    set kd [dict get $best kd]; set ld [dict get $best ld]
    set C [dict get $best mim C]
    # hand figures per corner (T3, T7)
    set hand [dict create]
    foreach key [dict keys $ch] {
        set h [dict get $ch $key]
        set cx [expr {$C + [dict get $h cgx$kd]}]
        lassign [trip $h $n $kd $cx $vdd [expr {[dict get $h cgy] + $cy0}]] vm in
        set tt [expr {$cx*$in + $tlat}]
        set q [expr {$cx*$vm}]
        dict set hand $key [dict create vm $vm vm_dc [dict get $h vm$kd] i_mid [sizing::interp [dict get $h tab$n] [expr {$vm/2}]] \
            t_tick $tt t_ref [expr {$rows*$tt}] q $q e_ref [expr {$rows*$q*$vdd}] i_avg [expr {$q/$tt}] \
            t_clr [expr {$q/[sizing::interp [dict get $h ir] $vm]}] icb [dict get $h icb$kd]]
    }
    set tr [lmap k [dict keys $hand] {dict get $hand $k t_ref}]
    set sizes [dict create dev [expr {[dict get $best dev] eq "l" ? "pfet_01v8_lvt" : "pfet_01v8"}] n [dict get $best n] ws [dict get $p ws] ls [dict get $best ls] ld $ld wd $wd \
        mim_w [dict get $best mim W] mim_l [dict get $best mim L] C $C \
        wr [dict get $p wr] lr [dict get $p lr] l2 [dict get $p l2] \
        area [dict get $best area] w [dict get $best w] h [dict get $best h] \
        cgx [dict get $ch [dict get $best worst] cgx$kd] c_hand $C]
    dict set p g [dict get $best g]
    return [dict create p $p sizes $sizes hand $hand cands $cands best $best \
        spread [expr {[tcl::mathfunc::max {*}$tr]/[tcl::mathfunc::min {*}$tr]}] dchi $dchi ch $ch]
}

# MIM area capacitance at the kit's low/high capacitance corner (parameters_cap_low/high.spice)
proc ::gcarray::ctrl::timer::ca_corner {which} {
    set f [file join [util::pdk_root] sky130A libs.tech combined continuous parameters_cap_$which.spice]
    foreach line [split [util::slurp $f] \n] {
        if {[regexp {^\.param\s+sw_cap_mim_ca\s*=\s*\{([-0-9.eE+]+)\+corner_factor\*([-0-9.eE+]+)\}} $line -> a b]} { return [expr {$a + $b}] }
    }
    util::fail "sw_cap_mim_ca not found in $f"
}

proc ::gcarray::ctrl::timer::report {r} {
    set s [dict get $r sizes]; set p [dict get $r p]
    set o "refresh timer hand analysis (T0..T10, docs/hand-analysis.md sec. 6.1)\n"
    append o [format "  current source: %d x %s W=%s L=%s in series (gates at vss); detector L_d = %s um\n" \
        [dict get $s n] [dict get $s dev] [dict get $s ws] [dict get $s ls] [dict get $s ld]]
    append o [format "  ramp capacitor: cap_mim_m3_1 W=%.2f L=%.2f -> %.1f fF over the stack; guard g = %.3f (MIM high corner +%.1f %%, 3 sigma mismatch)\n" \
        [dict get $s mim_w] [dict get $s mim_l] [expr {[dict get $s C]*1e15}] [dict get $r best g] [expr {[dict get $r dchi]*100}]]
    append o "  candidates (T6, T10): device N  L_s  L_d  C/fF  MIM WxL/um  cell/um  area/um2  Tref,min/us  I_ref/uA\n"
    foreach c [dict get $r cands] {
        append o [format "                   %-3s %2d %4s %4s %6.1f %5.2fx%-5.2f %5.2fx%-5.2f %8.1f %8.2f %9.2f%s\n" \
            [expr {[dict get $c dev] eq "l" ? "lvt" : "std"}] [dict get $c n] [dict get $c ls] [dict get $c ld] [expr {[dict get $c C]*1e15}] \
            [dict get $c mim W] [dict get $c mim L] [dict get $c w] [dict get $c h] [dict get $c area] [expr {[dict get $c t_min]*1e6}] \
            [expr {[dict get $c i_fast]*1e6}] [expr {[dict get $c ok] ? "" : "  > limit/1.15"}]]
    }
    append o [format "  timer area (T6) %.1f um2; period spread (max/min over corners) %.2f\n" [dict get $s area] [dict get $r spread]]
    append o [format "  %-3s %4s %6s %8s %9s %9s %8s %8s %7s %8s\n" corner T xtrip/V Is/nA Ttick/us Tref/us Q/fC E/pJ Iavg/nA tclr/ns]
    foreach key [lsort [dict keys [dict get $r hand]]] {
        set h [dict get $r hand $key]
        append o [format "  %-3s %4s %6.3f %8.2f %9.3f %9.2f %8.1f %8.3f %7.1f %8.2f\n" [lindex $key 0] [lindex $key 1] \
            [dict get $h vm] [expr {[dict get $h i_mid]*1e9}] [expr {[dict get $h t_tick]*1e6}] [expr {[dict get $h t_ref]*1e6}] \
            [expr {[dict get $h q]*1e15}] [expr {[dict get $h e_ref]*1e12}] [expr {[dict get $h i_avg]*1e9}] [expr {[dict get $h t_clr]*1e9}]]
    }
    return $o
}

# ---------------------------------------------------------------- schematic
variable ::gcarray::ctrl::timer::ports {{vdd inout} {vss inout} {tclr in} {tick out}}

# Device list of gctimer for the xschem writer.  over: fault injection (e.g. n, ls, mim_w changed).
proc ::gcarray::ctrl::timer::devices {s} {
    set ws [dict get $s ws]; set ls [dict get $s ls]; set n [dict get $s n]
    set ld [dict get $s ld]
    set D {}
    for {set k 0} {$k < $n} {incr k} {
        set src [expr {$k == 0 ? "vdd" : "s$k"}]
        set drn [expr {$k == $n-1 ? "x" : "s[expr {$k+1}]"}]
        set dv [expr {[dict exists $s dev] ? [dict get $s dev] : "pfet_01v8"}]
        lappend D [list sky130_fd_pr/$dv.sym MS$k "W=$ws L=$ls nf=1 mult=1 model=$dv spiceprefix=X" [list D $drn G vss S $src B vdd]]
    }
    lappend D [list sky130_fd_pr/cap_mim_m3_1.sym CT "W=[dict get $s mim_w] L=[dict get $s mim_l] MF=1 model=cap_mim_m3_1 spiceprefix=X" {c0 x c1 vss}]
    set wd [dict get $s wd]
    lappend D [list sky130_fd_pr/pfet_01v8_hvt.sym P1 "W=$wd L=$ld nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X" {D y G x S vdd B vdd}]
    lappend D [list sky130_fd_pr/nfet_01v8.sym N1 "W=$wd L=$ld nf=1 mult=1 model=nfet_01v8 spiceprefix=X" {D y G x S vss B vss}]
    lappend D [list sky130_fd_pr/nfet_01v8.sym NX "W=$wd L=[dict get $s l2] nf=1 mult=1 model=nfet_01v8 spiceprefix=X" {D f G x S vss B vss}]
    lappend D [list sky130_fd_pr/nfet_01v8.sym NF "W=$wd L=[dict get $s l2] nf=1 mult=1 model=nfet_01v8 spiceprefix=X" {D y G tick S f B vss}]
    lappend D [list sky130_fd_pr/pfet_01v8_hvt.sym P2 "W=$wd L=[dict get $s l2] nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X" {D tick G y S vdd B vdd}]
    lappend D [list sky130_fd_pr/nfet_01v8.sym N2 "W=$wd L=[dict get $s l2] nf=1 mult=1 model=nfet_01v8 spiceprefix=X" {D tick G y S vss B vss}]
    lappend D [list sky130_fd_pr/nfet_01v8.sym MR "W=[dict get $s wr] L=[dict get $s lr] nf=1 mult=1 model=nfet_01v8 spiceprefix=X" {D x G tclr S vss B vss}]
    return $D
}

# Write gctimer.sch/.sym and netlist them; returns dict sim lvs (paths).
proc ::gcarray::ctrl::timer::schematic {s {tag ""}} {
    variable ports
    package require oddtap::xschem
    set d [::gcarray::ctrl::dir timer xschem$tag]
    file mkdir $d
    xschem::sch [file join $d gctimer.sch] $ports [devices $s]
    xschem::sym [file join $d gctimer.sym] $ports
    set nd [::gcarray::ctrl::dir timer netlist$tag]
    set sim [xschem::netlist [file join $d gctimer.sch] $nd gctimer 0]
    set lvs [xschem::netlist [file join $d gctimer.sch] $nd gctimer_lvs 1]
    return [dict create sim $sim lvs $lvs]
}

# ---------------------------------------------------------------- the co-simulation bench
# The timer (transistors; its own supply vddt, so its charge is measured alone) and the
# sequencer (XSPICE, the generated subckt), ext_clk running, no external requests.  Measures the
# instants tclr rises (one per refresh of a row) and the timer's supply charge between them.  The
# first intervals after power-up are short (the long stack's channels start charged to VDD and
# settle over ~4 ticks: 507, 604, 624, 643, 643 ns at ff/85 C extracted): four are skipped and
# the figures require the last two measured intervals to agree within 1 %.
#   nint: intervals measured (9 = one refresh period of every row)
proc ::gcarray::ctrl::timer::bench {timernet seqcir p nint} {
    set sp [::gcarray::ctrl::seq::params]
    set vdd [dict get $sp vdd]; set tc [dict get $sp t_c]
    set nb [dict get [::gcarray::ctrl::seq::table $sp] nb]
    set rows [dict get $sp rows]
    set o "* refresh timer + sequencer (XSPICE): tick intervals and the timer's charge\n"
    append o ".include $timernet\n.include $seqcir\n"
    append o "Vdd vdd 0 $vdd\nVddt vddt 0 $vdd\nVss vss 0 0\n"
    append o "Vclk ext_clk 0 PULSE(0 $vdd [expr {$tc/2}] 0.1n 0.1n [expr {$tc/2 - 0.1e-9}] $tc)\n"
    append o "Vrst ext_rst_n 0 PWL(0 0 [expr {3*$tc}] 0 [expr {3*$tc + 0.1e-9}] $vdd)\n"
    append o "Vreq ext_req 0 0\nVwe ext_we 0 0\n"
    set pins {ext_clk ext_rst_n tick ext_req ext_we}
    for {set k 0} {$k < $nb} {incr k} { append o "Va$k ea$k 0 0\n"; lappend pins ea$k }
    for {set b 0} {$b < $rows} {incr b} { lappend pins row$b }
    lappend pins pre_n rd sae wr wbsel ext_ack tclr_d busy vdd vss
    append o "Xt vddt vss tclr tick gctimer\n"
    append o "Xs [join $pins { }] gcseq\n"
    # a dac_bridge driving a gate: 100 ohm in series (FLOW-NOTES)
    append o "Rtclr tclr_d tclr 100\nCtick tick 0 3f\n"
    # horizon: the slowest hand period (every corner) plus margin
    set warm 5
    set tmax [expr {1.6*[dict get $p t_tick_max]*($nint + $warm + 1.5)}]
    append o ".control\nsave v(tclr) v(tick) i(vddt)\n"
    append o "tran [expr {$tc/4}] $tmax\n"
    for {set k 1} {$k <= $nint + 1} {incr k} {
        append o "meas tran tc$k when v(tclr)=[expr {$vdd/2}] rise=[expr {$k + $warm}]\n"
    }
    append o "let it = -i(vddt)\n"
    append o "meas tran qt integ it from=tc1 to=tc[expr {$nint + 1}]\n"
    append o "meas tran vmax max v(tick)\n"
    for {set k 1} {$k <= $nint + 1} {incr k} { append o "echo \"@@ tc$k \$&tc$k\"\n" }
    append o "echo \"@@ qt \$&qt\"\n.endc\n"
    return $o
}

# Figures of one bench run: tick intervals, refresh period (rows intervals; scaled when fewer were
# simulated), timer charge and energy per refresh period, average current.
proc ::gcarray::ctrl::timer::figures {job nint rows vdd} {
    set f [dict get $job figures]
    set ts {}
    for {set k 1} {$k <= $nint + 1} {incr k} {
        if {![dict exists $f tc$k] || [dict get $f tc$k] eq "NA"} { return [dict create ok 0] }
        lappend ts [dict get $f tc$k]
    }
    set iv {}
    for {set k 1} {$k <= $nint} {incr k} { lappend iv [expr {[lindex $ts $k] - [lindex $ts $k-1]}] }
    # settled: the last two intervals within 1 % (one clock of quantization allowed)
    if {[llength $iv] >= 2} {
        set a [lindex $iv end-1]; set b [lindex $iv end]
        if {abs($b - $a) > max(0.01*$b, 25e-9)} { return [dict create ok 0 why "not settled: $iv"] }
    }
    set span [expr {[lindex $ts end] - [lindex $ts 0]}]
    set tref [expr {$span*$rows/double($nint)}]
    set q [dict get $f qt]
    if {$q eq "NA"} { return [dict create ok 0] }
    set e [expr {$q*$vdd*$rows/double($nint)}]
    return [dict create ok 1 intervals $iv t_ref $tref t_tick [expr {$span/double($nint)}] \
        e_ref $e i_avg [expr {$q/$span}] min_iv [tcl::mathfunc::min {*}$iv] max_iv [tcl::mathfunc::max {*}$iv]]
}
