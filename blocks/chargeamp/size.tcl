# Charge amplifier (op-amp with feedback capacitor, correlated double sampling) -- hand analysis.
#   (A1) C_f = n_taps * (2^N - 1) * C_u               full-scale sum of all taps stays in the swing
#   (A2) beta = C_f / (C_f + C_in + C_p), C_in = n_taps*(2^N - 1)*C_u, C_p = 10 % of C_in
#   (A3) eps <= 2^-(N+1) -> N_tau = ln(1/eps); amplify phase t_a = 0.4/f_s of which 3/4 linear
#   (A4) tau <= 0.75*t_a / N_tau ; GBW >= 1/(2*pi*beta*tau)
#   (A5) C_L = C_f*(1 - beta) + C_next ; gm >= 2*pi*GBW*C_L ; I_d = gm/(gm/Id), gm/Id = 15 /V
#   (A6) slew: I_tail >= C_L * V_FS / (0.25*t_a)
#   (A7) I_total = max(2*I_d, I_tail) * 2 (bias branch and CMFB mirror) <= the supply-current limit
#   (A8) A0 >= 1/(beta*e_gain), e_gain = 1 % common gain error -> dB
package require oddtap::util
package require oddtap::sizing
package require oddtap::spec
source [file join [file dirname [info script]] .. mdac size.tcl]
namespace eval ::chargeamp {}
proc ::chargeamp::size {{over {}}} {
    set p [dict merge [dict create taps 8 bits 8 fs [expr {[spec::limit amp.rate]*1e6}] vfs 0.6 c_next 0.5e-12 gmid 15.0 e_gain 0.01] $over]
    set m [mdac::size]
    set cu [dict get $m cu]
    set nu [expr {(1 << [dict get $p bits]) - 1}]
    set cf [expr {[dict get $p taps]*$nu*$cu}]                                   ;# (A1)
    set cin $cf
    set beta [expr {$cf/($cf + $cin + 0.1*$cin)}]                                ;# (A2)
    set eps [expr {pow(2.0, -([dict get $p bits]+1))}]
    set ntau [expr {log(1.0/$eps)}]                                              ;# (A3)
    set ta [expr {0.4/[dict get $p fs]}]
    set tau [expr {0.75*$ta/$ntau}]
    set gbw [expr {1.0/(2*acos(-1)*$beta*$tau)}]                                 ;# (A4)
    set cl [expr {$cf*(1-$beta) + [dict get $p c_next]}]
    set gm [expr {2*acos(-1)*$gbw*$cl}]
    set id [expr {$gm/[dict get $p gmid]}]                                       ;# (A5)
    set itail [expr {$cl*[dict get $p vfs]/(0.25*$ta)}]                          ;# (A6)
    set itot [expr {2*max(2*$id, $itail)}]                                       ;# (A7)
    set a0 [expr {20*log10(1.0/($beta*[dict get $p e_gain]))}]                   ;# (A8)
    return [dict create p $p figs [list \
        [list "feedback capacitor C_f" [expr {$cf*1e12}] pF A1] \
        [list "feedback factor beta" $beta - A2] \
        [list "settling time constants for 2^-[expr {[dict get $p bits]+1}]" $ntau - A3] \
        [list "required GBW" [expr {$gbw/1e6}] MHz A4] \
        [list "load capacitance C_L" [expr {$cl*1e12}] pF A5] \
        [list "input-pair gm" [expr {$gm*1e6}] uS A5] \
        [list "input-device current at gm/Id [dict get $p gmid]" [expr {$id*1e6}] uA A5] \
        [list "tail current for slewing" [expr {$itail*1e6}] uA A6] \
        [list "supply current estimate (limit [spec::limit amp.supply_current] uA)" [expr {$itot*1e6}] uA A7] \
        [list "open-loop DC gain needed" $a0 dB A8]]]
}
