# MDAC (one tap's 8-bit binary-weighted capacitor array on cap_mim_m3_1, plus a sign bit) --
# hand analysis.  Numbers from the loaded model files (libs.tech/combined: parameters_cap_nom
# sw_cap_mim_ca, sw_cap_mim_dw; models_global sw_mm_cmim) and Magic's tech file (capm rules).
#   (M1) C_u = ca * (W + dw) * (L + dw)                         unit capacitor, W = L = capm.1
#   (M2) sigma_u = A_c / sqrt((W + dw)(L + dw))                 unit mismatch, A_c = sw_mm_cmim
#   (M3) 3*sigma(weight 2^N-1) = 3*sigma_u*sqrt(2^N - 1) LSB <= e_mm
#        -> sigma_u,max = e_mm / (3*sqrt(2^N - 1)), e_mm = 0.5 LSB (half the weight budget)
#   (M4) W_min(matching) = A_c / sigma_u,max - dw ; the unit is max(capm.1, W_min)
#   (M5) kT/C: q_n = sqrt(k*T*C_tot), C_tot = (2^N - 1)*C_u; in LSB: q_n / (C_u * V_FS)
#   (M2b) for comparison, the libs.ref model (libs.ref/sky130_fd_pr/spice/...cap_mim_m3_1.model.spice)
#        states sigma = 0.01*2.8/sqrt(area): the unit side that would take, W = A_ref/sigma_u,max - dw
#   (M6) area = (2^N - 1 + dummies) * (W + capm.2a)^2, dummies: a ring around a square array
package require oddtap::util
package require oddtap::sizing
namespace eval ::mdac {}
proc ::mdac::size {{over {}}} {
    set p [dict merge [dict create bits 8 vfs 0.6 temp 85 e_mm 0.5] $over]
    set N [dict get $p bits]
    set ca [expr {[sizing::cap_param sw_cap_mim_ca]}]          ;# F/um2
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]      ;# um
    set Ac [sizing::mm_coeff sw_mm_cmim]
    set wmin [sizing::rule capm.1]
    set sp [sizing::rule capm.2a]
    set nu [expr {(1 << $N) - 1}]
    set smax [expr {[dict get $p e_mm]/(3.0*sqrt($nu))}]                       ;# (M3)
    set wmm [expr {$Ac/$smax - $dw}]                                            ;# (M4)
    set w [expr {max($wmin, ceil($wmm*200)/200.0)}]
    set cu [expr {$ca*($w+$dw)*($w+$dw)}]                                       ;# (M1)
    set su [expr {$Ac/sqrt(($w+$dw)*($w+$dw))}]                                 ;# (M2)
    set e3 [expr {3*$su*sqrt($nu)}]
    set kT [expr {$sizing::k*([dict get $p temp]+273.15)}]
    set qn [expr {sqrt($kT*$nu*$cu)}]
    set ktc [expr {$qn/($cu*[dict get $p vfs])}]                               ;# (M5)
    set fref [file join [util::pdk_root] sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__cap_mim_m3_1.model.spice]
    set aref NA; set wref NA
    if {[file exists $fref] && [regexp {AGAUSS\(0,1.0,1\)\*([0-9.]+)\*([0-9.]+)} [util::slurp $fref] -> f1 f2]} {
        set aref [expr {$f1*$f2}]
        set wref [expr {$aref/$smax - $dw}]
    }
    set side [expr {int(ceil(sqrt($nu + 1)))}]
    set cells [expr {($side+2)*($side+2)}]
    set area [expr {$cells*($w+$sp)*($w+$sp)}]                                  ;# (M6)
    return [dict create p $p cu $cu su $su e3 $e3 area $area figs [list \
        [list "unit capacitor side (capm.1 $wmin um; matching needs [format %.3f $wmm] um)" $w um M4] \
        [list "unit capacitance C_u" [expr {$cu*1e15}] fF M1] \
        [list "unit mismatch sigma_u (A_c = $Ac)" [expr {$su*100}] % M2] \
        [list "largest unit sigma for 3-sigma MSB error <= [dict get $p e_mm] LSB" [expr {$smax*100}] % M3] \
        [list "3-sigma error of the full-scale weight" $e3 LSB M3] \
        [list "unit side if the libs.ref coefficient ([util::fmt $aref 3]) held" $wref um M2b] \
        [list "kT/C noise of the sampled charge at [dict get $p temp] C" $ktc LSB M5] \
        [list "array ($nu units + dummy ring, ${side}x$side + ring)" $area um2 M6]]]
}
