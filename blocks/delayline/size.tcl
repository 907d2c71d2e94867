# Analog delay line (8 sampled and held input samples) -- hand analysis.
#   (D1) kT/C: sqrt(k T / C_s) <= LSB/4, LSB = V_FS / 2^N  -> C_s >= k T (4 * 2^N / V_FS)^2
#   (D2) droop over the hold of n_taps samples: I_leak * n_taps / f_s / C_s <= LSB/4
#        I_leak: sampling-switch junction + subthreshold at ff 85 C, taken as 1 pA (gain-cell
#        characterization: 0.3 pA junction + ~1 pA channel of a minimum 01v8 device)
#   (D3) C_s = max(D1, D2), rounded up to a square MIM unit
package require oddtap::util
package require oddtap::sizing
package require oddtap::spec
namespace eval ::delayline {}
proc ::delayline::size {{over {}}} {
    set p [dict merge [dict create taps 8 bits 8 vfs 0.6 temp 85 i_leak 1e-12 fs [expr {[spec::limit amp.rate]*1e6}]] $over]
    set lsb [expr {[dict get $p vfs]/(1 << [dict get $p bits])}]
    set kT [expr {$sizing::k*([dict get $p temp]+273.15)}]
    set c1 [expr {$kT*pow(4.0/$lsb, 2)}]                                        ;# (D1)
    set c2 [expr {[dict get $p i_leak]*[dict get $p taps]/[dict get $p fs]/($lsb/4.0)}]   ;# (D2)
    set cs [expr {max($c1,$c2)}]
    set ca [sizing::cap_param sw_cap_mim_ca]
    set dw [expr {[sizing::cap_param sw_cap_mim_dw]*1e6}]
    set side [expr {max([sizing::rule capm.1], ceil((sqrt($cs/$ca) - $dw)*20)/20.0)}]   ;# (D3)
    return [dict create p $p side $side figs [list \
        [list "LSB at V_FS [dict get $p vfs] V" [expr {$lsb*1e3}] mV D1] \
        [list "C_s for kT/C <= LSB/4" [expr {$c1*1e15}] fF D1] \
        [list "C_s for droop <= LSB/4 over [dict get $p taps] samples" [expr {$c2*1e15}] fF D2] \
        [list "sampling capacitor (MIM side)" $side um D3] \
        [list "sampling capacitance" [expr {$ca*pow($side+$dw,2)*1e15}] fF D3]]]
}
