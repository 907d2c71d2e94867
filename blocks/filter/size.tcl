# Transversal filter (8 taps, charge summed by the charge amplifier) -- hand analysis.
#   (F1) H(f) = sum_k w_k exp(-j 2 pi f k / f_s); equal taps: zeros at f = m*f_s/8, m = 1..7
#   (F2) residue at a null with independent weight errors: |H|/H(0) = sigma_w * sqrt(n) / n
#        sigma_w = sigma_u / sqrt(w) for a weight of w units (mid-scale w = 2^(N-1))
#   (F3) null depth = -20 log10(sigma_w / sqrt(n))
#   (F4) weight error budget (LSB): mismatch 3 sigma (M3) + settling 2^-(N+1) * 2^N + charge
#        injection left for the rest of 1 LSB
#   (F5) rotating bank (sec. 7 D0): MDAC k and slot k meet every weight in turn, so a gain error
#        c_k of the pair (slot gain x realized weight) is periodic in n, not a tap error: with all
#        codes equal, y(n) = sum_i c_i x(n - ((n - i) mod 8)) and a tone at m f_s/8 gives
#        y(n) = sum_i c_i cos(2 pi m i/8 + phi), the same in every period: a DC term of
#        |C_m|/8 (C_m the m-th DFT coefficient of c, sigma_w sqrt(8) for independent errors),
#        nothing at the tone.  The null at the tone's own frequency is left to errors that
#        depend on a sample's age (droop), not on its slot; F3's figure becomes the DC term.
package require oddtap::util
package require oddtap::sizing
source [file join [file dirname [info script]] .. mdac size.tcl]
namespace eval ::filter {}
proc ::filter::size {{over {}}} {
    set p [dict merge [dict create taps 8 bits 8] $over]
    set m [mdac::size]
    set su [dict get $m su]
    set e3 [dict get $m e3]
    set n [dict get $p taps]; set N [dict get $p bits]
    set w [expr {1 << ($N-1)}]
    set sw [expr {$su/sqrt($w)}]                                                 ;# (F2)
    set depth [expr {-20*log10($sw/sqrt($n))}]                                   ;# (F3)
    set settle [expr {pow(2.0,-($N+1))*(1<<$N)}]
    set rest [expr {1.0 - $e3 - $settle}]                                        ;# (F4)
    set nulls {}
    for {set k 1} {$k < $n} {incr k} { lappend nulls "[format %.3f [expr {double($k)/$n}]]" }
    return [dict create p $p depth $depth depth_rot $depth budget [expr {$e3 + $settle}] figs [list \
        [list "null frequencies (x f_s)" [join $nulls ,] - F1] \
        [list "weight sigma at mid-scale ($w units)" [expr {$sw*100}] % F2] \
        [list "mismatch-limited null depth" $depth dB F3] \
        [list "rotating bank: DC term from a null tone (mismatch), below H(0)" $depth dB F5] \
        [list "weight error: mismatch 3 sigma" $e3 LSB F4] \
        [list "weight error: settling" $settle LSB F4] \
        [list "weight error left for charge injection and the rest" $rest LSB F4]]]
}
