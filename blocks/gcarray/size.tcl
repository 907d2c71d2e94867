# Gain-cell array (the filter's weight memory, 9 rows x 8 columns) and its periphery --
# hand analysis and sizing.  Every periphery size below comes from one of these equations; the
# gain cell itself (MW, MR, V_wwl_lo) is the gaincell block's design (blocks/gaincell/size.tcl).
#
# Organisation (G1): row b = bit plane b (b = 0..7 magnitude, 8 sign), column t = tap t.
#   N_rows = N_bits + 1 (sign in the array), N_cols = N_taps.
# Periphery (blocks/gcarray/circuit.tcl for the devices, INTERFACE.md for the timing):
#   bit   : MW, MR (gain cell) + output pass gate MOp (pfet_01v8_hvt, gate WWL) / MOn (nfet_01v8,
#           gate WWLP = NOT WWL): the weight output w is written from WBL with the cell, at full
#           CMOS levels, and refreshed with it.
#   row   : RWL = NAND(row, rd); WWL = NOT(row AND a) in the vdd..vneg domain (pfets to vdd,
#           series isolated-p-well nfets to vneg); WWLP = NOT(WWL).
#   column: RBL precharge pfet; StrongARM sense latch (RBL against vref); output inverters;
#           write-back tristate inverter (sensed data) and din pass gate (external data) onto WBL.
#   global: level shifter wr -> a (0..vdd -> vneg..vdd); reference vref: precharged to VDD and
#           stepped down by a coupling capacitor when rd rises.
# Equations:
#   (R1) T_ref = T_ret,limit (the brief's retention figure is the refresh period the array promises)
#   (R2) row interval t_row = T_ref / N_rows (each row refreshed once per period)
#   (G2) C_rbl = N_rows*C_d,MR + C_d,pre + C_g,in + c_w*N_rows*P_y          read-bitline load
#   (G3) RWL = NAND(row, rd), two series nfets of W each: the selected cells of every column
#        reading a 1 sink the floor current I_fl (their neighbours feed it, DC while RWL is low);
#        it falls as RWL rises: I(V) = N_cols*I_fl*((V1 - V - Vt)/(V1 - Vt))^2; RWL stays below
#        dV_rwl (the weakest 1, read at 0.85 V, keeps 0.35 V of gate drive) when 2*R_n1/W * I(dV_rwl) <= dV_rwl;
#        the unselected rows' pull-ups source it: I(dV_rwl)/(N_rows-1)*R_p1/W_p <= dV_rwl,up
#   (G4) sense instant: t_s,min = C_rbl*(VDD - V_ref + V_os,3s + V_m)/I_rd,min   (a decayed 1)
#   (G5) sense offset: sigma_os = sigma_ref*sqrt(A_ref/(W_in L_in)) (a measured reference sizing,
#        every pair scaled with the input pair); |mean_ref| + 3*sigma_os <= k_in*V_os,lim
#        (mem.sa_offset: half the worst read swing)
#   (G6) reference: V_ref = VDD*(1 - C_c/C_ref), C_ref = C_c + C_s + N_cols*C_g,in + C_d,Pr
#   (G6b) kick balance: C_ref = k*N_cols*C_rbl and W_Pr = k*N_cols*W_pre, so the precharge
#         release moves vref and every RBL by the same voltage; k = max(1, C_c,min/C_c) with
#         C_c,min the 2.0 um MIM (the latches' kickback on vref is then 1/k of theirs on RBL:
#         a systematic offset the pattern test measures)
#   (G7) precharge: R_p1/W_pre * C_rbl * ln((VDD - V_fl)/eps) <= t_pre
#   (G8) write data: 2*R_1/W_drv * C_wbl * ln 10 <= t_drv, C_wbl = N_rows*(C_d,MW + C_d,MOp + C_d,MOn) + wire
#   (G9) WWL gate: fall 2*R_nn1/W_wgn*C_wwl*ln 10 <= t_wwl, rise R_p1/W_wgp*C_wwl*ln 10 <= t_wwl;
#        unselected row during a write: droop = I_cont(W_wgn)*R_p1/W_wgp <= dV_wwl,max
#   (G10) level shifter: I_p(W_ls,p) >= k_ls*I_cont(W_ls,n) (the weak series nfet at Vgs = -vneg)
#   (G11) output hold: droop = k_mm*I_off,out*T_ref/C_out <= dV_out,max  ->  C_out,min
#   (G12) area per bit: (P_x*P_y*N + A_col*N_cols + A_row*N_rows + A_glob)/N, P_x = 3*p_m3
#         (three output tracks per metal layer on m2/m3/m4), compared with a latch per bit;
#         P_y, A_col, A_row, A_glob are the drawn bit and leaf cells (layout.tcl: the bit's
#         height from its devices, slice 4.8 x 21.62, row driver 17.28 x 3.75, global cell
#         9.6 x 20.7 um), so G12 is the sum of the leaves; the core's bounding box adds the
#         floor plan (fan-out channel, edge columns, unused corners): mem.area_bit
#   (G13) energy of one row cycle: N_cols*(C_rbl*VDD*dV_rbl + C_wbl*VDD^2/2) + C_wwl*VDD*(VDD - V_neg)
#         + C_rwl*VDD^2 + C_ref*VDD*(VDD - V_ref) + I(dV_rwl)*VDD*t_rwl (the floor current, G3);
#         refresh current = N_rows*E/(VDD*T_ref)
package require oddtap::util
package require oddtap::spec
package require oddtap::sizing
if {[info commands ::gaincell::blk::sizes] eq ""} { source [file join [util::root] blocks gaincell block.tcl] }

namespace eval ::gcarray {
    variable nf sky130_fd_pr__nfet_01v8
    variable pf sky130_fd_pr__pfet_01v8
    variable nl sky130_fd_pr__nfet_01v8_lvt
    variable ph sky130_fd_pr__pfet_01v8_hvt
}

proc ::gcarray::defaults {} {
    return [dict create rows 9 cols 8 vdd 1.2 vneg -0.45 \
        refresh [expr {[spec::limit gc.retention]*1e-6}] \
        corners {tt ss ff fs sf} temps {-40 85} \
        swing_lim [expr {[spec::limit gc.read_swing]*1e-3}] \
        k_in 0.8 dv_rwl 0.5 dv_rwl_up 0.5 v_margin 0.05 eps 0.005 t_pre 5e-9 t_drv 1e-9 t_wwl 0.65e-9 \
        dv_wwl 0.05 k_ls 10.0 dv_out 0.2 c_wire 0.08e-15 px 2.16 py 1.875 \
        v_read1 0.85 t_read_max 20e-9 \
        a_col 103.8 a_row 64.8 a_glob 198.7 a_latch 15.0]
}

# ---------------------------------------------------------------- characterization deck
# One op deck per corner/temperature: linear-region resistances, read currents, off currents,
# gate and drain capacitances at the bias each node sees.
proc ::gcarray::char_body {p s} {
    variable nf; variable pf; variable nl; variable ph
    set vdd [dict get $p vdd]; set vn [dict get $p vneg]
    lassign [gaincell::adpd 1.0] a1 p1
    set ww [dict get $s ww]; set lw [dict get $s lw]; set wr [dict get $s wr]; set lr [dict get $s lr]
    lassign [gaincell::adpd $ww] aw pw
    lassign [gaincell::adpd $wr] ar pr
    lassign [gaincell::adpd 0.42] a4 p4
    set b "* gcarray periphery device characterization\n"
    append b "Vdd vdd 0 $vdd\nVz z 0 0\nVn vn 0 $vn\nVl l 0 0.05\nVpl pl 0 [expr {$vdd-0.05}]\nVnl nl 0 [expr {$vn+0.05}]\n"
    append b "Vr1 r1 0 [dict get $p v_read1]\nVhi1 hi1 0 1.5\nVm m 0 1.0\nVh h 0 0.6\n"
    # R_on of 1 um devices (|Vgs| = VDD, Vds = 50 mV); vneg-domain nfet at Vgs = VDD - vneg
    append b "XRN l vdd z z $nf W=1 L=0.15 ad=$a1 as=$a1 pd=$p1 ps=$p1\n"
    append b "XRP pl z vdd vdd $pf W=1 L=0.15 ad=$a1 as=$a1 pd=$p1 ps=$p1\n"
    append b "XRV nl vdd vn vn $nf W=1 L=0.15 ad=$a1 as=$a1 pd=$p1 ps=$p1\n"
    # saturation currents of 1 um devices (|Vgs| = |Vds| = VDD)
    append b "XSN vdd vdd z z $nf W=1 L=0.15 ad=$a1 as=$a1 pd=$p1 ps=$p1\n"
    append b "XSP z z vdd vdd $pf W=1 L=0.15 ad=$a1 as=$a1 pd=$p1 ps=$p1\n"
    # read currents: a fresh 1 (gate 1.5 V, RBL at VDD) and a decayed 1 read (gate v_read1, RBL 1.0 V)
    append b "XIM vdd hi1 z z $nl W=$wr L=$lr ad=$ar as=$ar pd=$pr ps=$pr\n"
    append b "XIL m r1 z z $nl W=$wr L=$lr ad=$ar as=$ar pd=$pr ps=$pr\n"
    # the floor of a read 1: the selected cell (fresh 1, RWL at 0) against the other rows-1 cells of
    # the column (fresh 1, RWL at VDD) feeding the bitline f: the DC current into RWL
    append b "XFL f hi1 z z $nl W=$wr L=$lr ad=$ar as=$ar pd=$pr ps=$pr\n"
    append b "XFN vdd hi1 f z $nl W=$wr L=$lr ad=$ar as=$ar pd=$pr ps=$pr m=[expr {[dict get $p rows] - 1}]\n"
    # contention: 1 um nfet, gate at 0, source at vneg, drain at VDD
    append b "XCT vdd z vn vn $nf W=1 L=0.15 ad=$a1 as=$a1 pd=$p1 ps=$p1\n"
    # output node leakage (out = drain): a 1 held with WBL = 0 (out at VDD)
    append b "XO1N vdd z z z $nf W=0.42 L=0.15 ad=$a4 as=$a4 pd=$p4 ps=$p4\n"
    append b "XO1P vdd vdd z vdd $ph W=$ww L=$lw ad=$aw as=$aw pd=$pw ps=$pw\n"
    # a 0 held with WBL = VDD (out at 0)
    append b "XO0N z z vdd z $nf W=0.42 L=0.15 ad=$a4 as=$a4 pd=$p4 ps=$p4\n"
    append b "XO0P z vdd vdd vdd $ph W=$ww L=$lw ad=$aw as=$aw pd=$pw ps=$pw\n"
    # gate capacitance on the wordlines: MW/MOp at the write level (channel on), MOn at VDD
    append b "XCW h vn h vdd $ph W=$ww L=$lw ad=$aw as=$aw pd=$pw ps=$pw\n"
    append b "XCH h vdd h vdd $ph W=$ww L=$lw ad=$aw as=$aw pd=$pw ps=$pw\n"
    append b "XCN h vdd h z $nf W=0.42 L=0.15 ad=$a4 as=$a4 pd=$p4 ps=$p4\n"
    # sense-amplifier input, 1 um x 1 um, at the bitline level (tail at 0.3 V)
    append b "Vt t 0 0.3\nXCI m m t z $nf W=1 L=1 ad=$a1 as=$a1 pd=$p1 ps=$p1\n"
    # drain capacitance of the read device in hold (RBL at VDD) and of the write devices on WBL
    append b "XDR vdd z vdd z $nl W=$wr L=$lr ad=$ar as=$ar pd=$pr ps=$pr\n"
    append b "XDW h vdd vdd vdd $ph W=$ww L=$lw ad=$aw as=$aw pd=$pw ps=$pw\n"
    append b "XDN h z vdd z $nf W=0.42 L=0.15 ad=$a4 as=$a4 pd=$p4 ps=$p4\n"
    append b "XDP vdd vdd z vdd $pf W=1 L=0.15 ad=$a1 as=$a1 pd=$p1 ps=$p1\n"
    set q {}
    foreach {k dev m} [list rn XRN $nf rp XRP $pf rv XRV $nf sn XSN $nf sp XSP $pf imax XIM $nl imin XIL $nl ifl XFL $nl \
            icont XCT $nf o1n XO1N $nf o1p XO1P $ph o0n XO0N $nf o0p XO0P $ph] {
        lappend q "echo \"@@ i_$k \$&@m.[string tolower $dev].m$m\[id\]\""
    }
    lappend q "echo \"@@ vt_fl \$&@m.xfl.m$nl\[vth\]\""
    foreach {k dev m} [list cw XCW $ph ch XCH $ph cn XCN $nf ci XCI $nf] {
        lappend q "echo \"@@ cg_$k \$&@m.[string tolower $dev].m$m\[cgg\]\""
    }
    foreach {k dev m} [list dr XDR $nl dw XDW $ph dn XDN $nf dp XDP $pf] {
        lappend q "echo \"@@ cbd_$k \$&@m.[string tolower $dev].m$m\[cbd\]\""
        lappend q "echo \"@@ cgd_$k \$&@m.[string tolower $dev].m$m\[cgd\]\""
    }
    append b ".control\nop\n[join $q \n]\n.endc\n"
    return $b
}

proc ::gcarray::characterize {p s {njobs 0}} {
    set body [char_body $p $s]
    set specs {}
    foreach c [dict get $p corners] {
        foreach t [dict get $p temps] { lappend specs [dict create name ga_${c}_$t corner $c temp $t body $body] }
    }
    set res [sizing::characterize gcarray $specs $njobs]
    set out [dict create]
    foreach c [dict get $p corners] {
        foreach t [dict get $p temps] {
            set f [lindex [dict get $res ga_${c}_$t] 0]
            set d [dict create]
            dict for {k v} $f {
                if {![string is double -strict $v]} { util::fail "gcarray characterization $c $t: $k has no value" }
                dict set d $k [expr {abs($v)}]
            }
            dict set out $c $t $d
        }
    }
    return $out
}

# worst (max or min) of a characterized figure over every corner and temperature: {value corner temp}
proc ::gcarray::worst {ch key kind} {
    set best ""
    dict for {c tt} $ch {
        dict for {t d} $tt {
            set v [dict get $d $key]
            if {$best eq "" || ($kind eq "max" ? $v > [lindex $best 0] : $v < [lindex $best 0])} { set best [list $v $c $t] }
        }
    }
    return $best
}

# round a width up to the 0.01 um grid, at least W_min
proc ::gcarray::wround {w {wmin 0.42}} { return [format %.2f [expr {max($wmin, ceil($w*100.0 - 1e-6)/100.0)}]] }

# ---------------------------------------------------------------- sizing
proc ::gcarray::size {{over {}} {njobs 0}} {
    set p [dict merge [defaults] $over]
    set g [gaincell::blk::sizes]
    set gh [gaincell::blk::sizes hand]
    set ch [characterize $p $g $njobs]
    set vdd [dict get $p vdd]; set vn [dict get $p vneg]
    set R [dict get $p rows]; set C [dict get $p cols]
    set T [dict get $p refresh]
    if {$vn != [dict get $g v_wwl_lo]} { util::fail "gcarray: vneg ($vn V) differs from the gain cell's write level [dict get $g v_wwl_lo] V" }
    # worst-case device figures over the corners
    lassign [worst $ch i_rn min] irn; set Rn1 [expr {0.05/$irn}]
    lassign [worst $ch i_rp min] irp; set Rp1 [expr {0.05/$irp}]
    lassign [worst $ch i_rv min] irv; set Rv1 [expr {0.05/$irv}]
    lassign [worst $ch i_imax max] Imax cImax tImax
    lassign [worst $ch i_imin min] Imin cImin tImin
    lassign [worst $ch i_icont max] Icont1 cCont tCont
    lassign [worst $ch i_sp min] Isp1
    set Cdr [expr {[lindex [worst $ch cbd_dr max] 0] + [lindex [worst $ch cgd_dr max] 0]}]
    set Cdw [expr {[lindex [worst $ch cbd_dw max] 0] + [lindex [worst $ch cgd_dw max] 0]}]
    set Cdn [expr {[lindex [worst $ch cbd_dn max] 0] + [lindex [worst $ch cgd_dn max] 0]}]
    set Cdp1 [expr {[lindex [worst $ch cbd_dp max] 0] + [lindex [worst $ch cgd_dp max] 0]}]
    set Cgw [lindex [worst $ch cg_cw max] 0]
    set Cgn [lindex [worst $ch cg_cn max] 0]
    set Cgi1 [lindex [worst $ch cg_ci max] 0]
    set s [dict create]
    # ---- (G5) sense latch.  Threshold mismatch alone (A_vt/sqrt(WL) of the input pair, latch and
    # reset pairs) predicted 26 mV for minimum devices where the Monte Carlo measured 44 mV; the
    # model's mismatch is more than the threshold term.  So the offset is scaled from a measured
    # reference sizing: sigma_os = sigma_ref*sqrt(A_ref/(W_in*L_in)), every pair scaled with the
    # input pair in the reference's proportions (latch nfets 0.51x, latch pfets 0.76x the input
    # pair's width at L = 0.3, reset pfets minimum).  Reference (Monte Carlo, 20 seeds, tt_mm 27 C):
    # input pair 0.82/0.3 um, sigma 24.4 mV, mean 3.1 mV.
    set Avt [sizing::mm_coeff sw_mm_vth0_sky130_fd_pr__nfet_01v8]
    set vos_max [expr {[dict get $p k_in]*[spec::limit mem.sa_offset]*1e-3}]
    set sref 24.4e-3; set Aref [expr {0.82*0.30}]; set mref 3.1e-3
    set Lin 0.30; set Llat 0.30; set Llp 0.30
    # |mean| + 3 sigma <= vos_max
    set sgt [expr {($vos_max - $mref)/3.0}]
    set Ain [expr {$Aref*pow($sref/$sgt, 2)}]
    set Win [wround [expr {$Ain/$Lin}]]
    set Wln [wround [expr {0.51*$Win}]]
    set Wlp [wround [expr {0.76*$Win}]]
    set sos [expr {$sref*sqrt($Aref/($Win*$Lin))}]
    set sos_vt [expr {sqrt(2.0)*$Avt/sqrt($Win*$Lin)}]
    dict set s w_in $Win; dict set s l_in $Lin
    dict set s w_lat_n $Wln; dict set s w_lat_p $Wlp; dict set s l_lat $Llat; dict set s l_lat_p $Llp
    dict set s w_rst_o 0.42; dict set s l_rst_o 0.15
    set Cgin [expr {$Cgi1*$Win*$Lin}]
    # ---- (G7) precharge (minimum device meets it with a wide margin: shown as the time it takes)
    set Wpre 0.42
    dict set s w_pre $Wpre
    # ---- (G2) read-bitline capacitance
    set vfl 0.5
    set Crbl [expr {$R*$Cdr + $Cdp1*$Wpre + $Cgin + [dict get $p c_wire]*$R*[dict get $p py]}]
    set tpre [expr {$Rp1/$Wpre*$Crbl*log(($vdd - $vfl)/[dict get $p eps])}]
    # ---- (G4) sense instant for the weakest read of a decayed 1
    set vref [dict get $g v_ref]
    set ts [expr {$Crbl*($vdd - $vref + 3*$sos + [dict get $p v_margin])/$Imin}]
    dict set s t_sense [expr {max(3e-9, ceil($ts*1e9 + 0.5)*1e-9)}]
    # ---- (G3) read-wordline driver pull-down: at the floor of a read 1 every column reading a 1
    # passes its neighbours' current through the selected cell into RWL (DC while RWL is low)
    lassign [worst $ch i_ifl max] Ifl cFl tFl
    set Vt [dict get $ch $cFl $tFl vt_fl]
    set V1 1.5
    set dv [dict get $p dv_rwl]
    # the floor current falls as RWL rises (the selected cells' gate drive V1 - V_rwl - Vt, square law)
    set Irwl [expr {$C*$Ifl*pow(($V1 - $dv - $Vt)/($V1 - $Vt), 2)}]
    # NAND(row, rd): two nfets in series, each twice the width of the equivalent single device
    set Wrwl [wround [expr {2.0*$Irwl*$Rn1/$dv}]]
    # the unselected rows' RWL pull-ups share the same current (the neighbours' source terminal)
    set Wrwlp [wround [expr {$Irwl/($R - 1)*$Rp1/[dict get $p dv_rwl_up]}]]
    dict set s w_rwl_n $Wrwl; dict set s w_rwl_p $Wrwlp
    set dvrwl $dv
    # ---- (G6, G6b) reference
    set ca [expr {[sizing::cap_param sw_cap_mim_ca]}]
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
    # the step capacitor is a MIM of side >= 2.0 um (the kit's minimum, capm.1): when the
    # balance asks for less, the whole reference scales by k (C_ref, C_c, C_s and the precharge
    # device: the pre_n kick per farad stays the columns')
    set Cc1 [expr {(1.0 - $vref/$vdd)*$C*$Crbl}]
    set Ccmin [expr {$ca*(2.0 + $dw)**2}]
    set kref [expr {max(1.0, $Ccmin/$Cc1)}]
    set Cref [expr {$kref*$C*$Crbl}]
    set Cc [expr {(1.0 - $vref/$vdd)*$Cref}]
    set Wpr [format %.2f [expr {$kref*$C*$Wpre}]]
    set Cs [expr {$Cref - $Cc - $C*$Cgin - $Cdp1*$Wpr}]
    # square MIM capacitors C = ca*(s+dw)^2 (+ perimeter, neglected); sides on the 0.01 um grid, >= 2.0
    set mside {apply {{c ca dw} { expr {max(2.0, round((sqrt($c/$ca) - $dw)*100.0)/100.0)} }}}
    set sc [{*}$mside $Cc $ca $dw]; set ss [{*}$mside $Cs $ca $dw]
    dict set s w_pr $Wpr; dict set s cc_side $sc; dict set s cs_side $ss
    # ---- (G8) write-data drivers onto WBL
    set Cwbl [expr {$R*($Cdw + $Cdw + $Cdn) + [dict get $p c_wire]*$R*[dict get $p py]}]
    set Wdrv [wround [expr {2.0*$Rn1*$Cwbl*log(10.0)/[dict get $p t_drv]}]]
    dict set s w_tri_n $Wdrv; dict set s w_tri_p [wround [expr {2.0*$Rp1*$Cwbl*log(10.0)/[dict get $p t_drv]}]]
    dict set s w_tg 0.42
    # ---- (G9) write-wordline gate
    set Cwwl [expr {$C*2.0*$Cgw + [dict get $p c_wire]*$C*[dict get $p px]}]
    set Wwgn [wround [expr {2.0*$Rv1*$Cwwl*log(10.0)/[dict get $p t_wwl]}]]
    set Wwgp [wround [expr {$Rp1*$Cwwl*log(10.0)/[dict get $p t_wwl]}]]
    # the unselected row's droop: the row-gated nfet at Vgs = -vneg against one pull-up pfet
    set droop [expr {$Icont1*$Wwgn*$Rp1/$Wwgp}]
    if {$droop > [dict get $p dv_wwl]} { set Wwgp [wround [expr {$Icont1*$Wwgn*$Rp1/[dict get $p dv_wwl]}]]; set droop [expr {$Icont1*$Wwgn*$Rp1/$Wwgp}] }
    dict set s w_wg_n $Wwgn; dict set s w_wg_p $Wwgp
    # WWLP inverter: drives the row's MOn gates
    set Cwwlp [expr {$C*$Cgn + [dict get $p c_wire]*$C*[dict get $p px]}]
    dict set s w_wp_n [wround [expr {$Rn1*$Cwwlp*log(10.0)/[dict get $p t_wwl]}]]
    dict set s w_wp_p [wround [expr {$Rp1*$Cwwlp*log(10.0)/[dict get $p t_wwl]}]]
    # ---- (G10) level shifter and its vneg-domain buffer (drives the a input of every row)
    set Wlsn 0.42
    set Wlsp [wround [expr {[dict get $p k_ls]*$Icont1*$Wlsn/$Isp1}]]
    dict set s w_ls_n $Wlsn; dict set s w_ls_p $Wlsp
    set Ca [expr {$R*($Cgi1*$Wwgn*0.15 + $Cgi1*$Wwgp*0.15)}]
    dict set s w_ab_n [wround [expr {$Rv1*$Ca*log(10.0)/[dict get $p t_wwl]}]]
    dict set s w_ab_p [wround [expr {$Rp1*$Ca*log(10.0)/[dict get $p t_wwl]}]]
    # ---- sense latch (minimum devices; the tail sized to discharge the input pair's drains in 0.1 ns)
    dict set s w_tail [wround [expr {2*$Win}]]
    dict set s w_rst 0.42; dict set s w_oi 0.42
    # ---- output pass gate (MOp = the write device's twin, MOn minimum nfet_01v8)
    dict set s w_op [dict get $g ww]; dict set s l_op [dict get $g lw]; dict set s w_on 0.42; dict set s l_on 0.15
    # ---- (G11) weight-output hold: the smallest output capacitance that holds a level within dv_out
    set nsig [dict get [gaincell::blk::sizes p] nsigma]
    set vT85 [sizing::vT 85]
    set kmm [expr {exp($nsig*$Avt/sqrt(0.42*0.15)/(1.3*$vT85))}]
    set Io1 [expr {[lindex [worst $ch i_o1n max] 0] + [lindex [worst $ch i_o1p max] 0]}]
    set Io0 [expr {[lindex [worst $ch i_o0n max] 0] + [lindex [worst $ch i_o0p max] 0]}]
    set Iout [expr {max($Io1, $Io0)}]
    set Coutmin [expr {$kmm*$Iout*$T/[dict get $p dv_out]}]
    set Cout_own [expr {$Cdw + $Cdn + [dict get $p c_wire]*$R*[dict get $p py]}]
    dict set s c_out_min $Coutmin
    # ---- (G13) energy of a row cycle
    set Crwl [expr {$C*$Cdr + [dict get $p c_wire]*$C*[dict get $p px]}]
    # the floor current flows from VDD through the neighbours and the selected cells while RWL is low
    set trd [expr {[dict get $s t_sense] + 1.5e-9}]
    set Efl [expr {$Irwl*$vdd*$trd}]
    set Erow [expr {$C*($Crbl*$vdd*($vdd - $vfl)/2.0 + $Cwbl*$vdd*$vdd/2.0) + $Cwwl*$vdd*($vdd - $vn) + $Cwwlp*$vdd*$vdd \
        + $Crwl*$vdd*$vdd + $Cref*$vdd*($vdd - $vref) + $Efl}]
    set Iref [expr {$R*$Erow/($vdd*$T)}]
    # ---- (G12) area per bit (hand: the pitch of the bit and the periphery estimates)
    set Abit [expr {[dict get $p px]*[dict get $p py]}]
    set Atot [expr {$Abit*$R*$C + [dict get $p a_col]*$C + [dict get $p a_row]*$R + [dict get $p a_glob]}]
    set hand [dict create crbl $Crbl cwbl $Cwbl cwwl $Cwwl cwwlp $Cwwlp cref $Cref cc $Cc cs $Cs tpre $tpre \
        ts $ts imin $Imin imax $Imax sos $sos vos_max $vos_max dvrwl $dvrwl droop $droop kmm $kmm iout $Iout \
        cout_own $Cout_own erow $Erow iref $Iref abit $Abit atot $Atot vref $vref vos [expr {$mref + 3*$sos}]]
    dict set s v_ref $vref
    dict set s vneg $vn
    # write pulse: the interface's t_wp (INTERFACE.md), twice the gain cell's 5 ns bench pulse
    # (its write time, gc.write_time, is held against 5 ns)
    dict set s t_wp 10e-9
    set figs [list \
        [list "refresh period T_ref (the brief's retention figure)" [expr {$T*1e6}] us R1] \
        [list "row refresh interval T_ref / rows" [expr {$T/$R*1e6}] us R2] \
        [list "organisation: rows (8 magnitude bits + sign) x columns (taps)" "$R x $C" - G1] \
        [list "read-bitline capacitance C_rbl ($R cells, precharge, latch input)" [expr {$Crbl*1e15}] fF G2] \
        [list "read current of a fresh 1 (max, $cImax ${tImax}C)" [expr {$Imax*1e6}] uA G3] \
        [list "floor current of a read 1 ([expr {$R-1}] fresh neighbours, max, $cFl ${tFl}C)" [expr {$Ifl*1e6}] uA G3] \
        [list "RWL NAND series nfets / pfets ($C columns at the floor, RWL within [format %.0f [expr {$dvrwl*1e3}]] / [format %.0f [expr {[dict get $p dv_rwl_up]*1e3}]] mV)" "$Wrwl/$Wrwlp" um G3] \
        [list "read current of a decayed 1 read at [dict get $p v_read1] V (min, $cImin ${tImin}C)" [expr {$Imin*1e6}] uA G4] \
        [list "sense instant after the RWL edge, t_s,min" [expr {$ts*1e9}] ns G4] \
        [list "sense instant used (interface t_s)" [expr {[dict get $s t_sense]*1e9}] ns G4] \
        [list "sense input pair W/L (A_vt $Avt V um)" "$Win/$Lin" um G5] \
        [list "sense latch nfet / pfet pairs W/L" "$Wln/$Llat, $Wlp/$Llp" um G5] \
        [list "input pair's threshold mismatch alone, sigma (A_vt $Avt V um)" [expr {$sos_vt*1e3}] mV G5] \
        [list "sense offset |mean| + 3 sigma (scaled from the reference), limit [format %.0f [expr {$vos_max*1e3}]] mV" [expr {($mref + 3*$sos)*1e3}] mV G5] \
        [list "reference V_ref (the gain cell's E6c)" $vref V G6] \
        [list "reference C_ref = k N_cols C_rbl (k = [format %.2f $kref]: the 2.0 um MIM minimum)" [expr {$Cref*1e15}] fF G6b] \
        [list "coupling / hold capacitors C_c, C_s (MIM sides [format %.2f $sc], [format %.2f $ss] um)" "[format %.1f [expr {$Cc*1e15}]] / [format %.1f [expr {$Cs*1e15}]]" fF G6] \
        [list "precharge pfet W=$Wpre: restore time from the floor" [expr {$tpre*1e9}] ns G7] \
        [list "write-bitline load C_wbl" [expr {$Cwbl*1e15}] fF G8] \
        [list "write-data driver nfet/pfet widths (tristate, 2 in series)" "[dict get $s w_tri_n]/[dict get $s w_tri_p]" um G8] \
        [list "write-wordline load C_wwl (MW + MOp gates at the write level)" [expr {$Cwwl*1e15}] fF G9] \
        [list "WWL gate: vneg nfets / pull-up pfets" "$Wwgn/$Wwgp" um G9] \
        [list "unselected-row WWL droop during a write ($cCont ${tCont}C)" [expr {$droop*1e3}] mV G9] \
        [list "level shifter pfet / weak series nfet" "$Wlsp/$Wlsn" um G10] \
        [list "weight-output leakage (worst, x k_mm [format %.2f $kmm])" [expr {$Iout*$kmm*1e12}] pA G11] \
        [list "weight-output capacitance for < [format %.0f [expr {[dict get $p dv_out]*1e3}]] mV droop in T_ref (own: [format %.2f [expr {$Cout_own*1e15}]] fF)" [expr {$Coutmin*1e15}] fF G11] \
        [list "floor current's energy in one read (RWL low [util::fmt [expr {$trd*1e9}] 3] ns)" [expr {$Efl*1e15}] fJ G13] \
        [list "energy of one row cycle (read, sense, write back)" [expr {$Erow*1e15}] fJ G13] \
        [list "refresh current ($R rows per [util::fmt [expr {$T*1e6}] 3] us)" [expr {$Iref*1e9}] nA G13] \
        [list "bit pitch (3 output tracks per layer) x height" "[dict get $p px] x [dict get $p py]" um G12] \
        [list "area per bit, hand (sum of the drawn leaves) / latch dlxtp_1" "[format %.2f [expr {$Atot/($R*$C)}]] / [dict get $p a_latch]" um2 G12]]
    return [dict create p $p sizes $s hand $hand figs $figs]
}

# Text report (the tool's output, pasted into docs/hand-analysis.md sec. 6)
proc ::gcarray::report {r} {
    set o "gcarray hand analysis\n"
    foreach f [dict get $r figs] {
        lassign $f name v u eq
        set vv [expr {[string is double -strict $v] ? [util::fmt $v 4] : $v}]
        append o [format "  %-78s %14s %-4s (%s)\n" $name $vv $u $eq]
    }
    return $o
}
