# oddtap::stats -- the statistics a designer states yield with: the normal distribution, a
# censored log-normal fit of Monte Carlo lifetimes, and yield <-> sigma conversions.
#
#   stats::normcdf x          standard normal CDF (erfc by the Numerical Recipes Chebyshev fit,
#                             relative error < 1.2e-7)
#   stats::norminv p          inverse normal CDF (Acklam's rational approximation, |err| < 1.2e-9)
#   stats::bit_target Y N     {p_bit nsigma}: per-bit failure probability that gives yield Y for N
#                             independent bits, p = 1 - Y^(1/N), and its one-sided sigma
#   stats::fit_lognormal obs cens
#                             maximum-likelihood (mu, sigma) of ln(x) from observed values obs and
#                             right-censored values cens (the run ended, x > c): Nelder-Mead on
#                             -log L = sum_obs [ln sigma + z^2/2] - sum_cens ln(1 - Phi(z))
package provide oddtap::stats 0.1

namespace eval ::stats {}

proc ::stats::normcdf {x} {
    set z [expr {abs($x)/sqrt(2.0)}]
    set t [expr {1.0/(1.0 + 0.5*$z)}]
    set r [expr {$t*exp(-$z*$z - 1.26551223 + $t*(1.00002368 + $t*(0.37409196 + $t*(0.09678418 + \
        $t*(-0.18628806 + $t*(0.27886807 + $t*(-1.13520398 + $t*(1.48851587 + $t*(-0.82215223 + $t*0.17087277)))))))))}]
    return [expr {$x >= 0 ? 1.0 - 0.5*$r : 0.5*$r}]
}

# log(1 - Phi(z)) without cancellation for large z
proc ::stats::logsf {z} {
    set x [expr {$z/sqrt(2.0)}]
    if {$z < 0} { return [expr {log(1.0 - [normcdf $z])}] }
    set t [expr {1.0/(1.0 + 0.5*$x)}]
    return [expr {log(0.5*$t) - $x*$x - 1.26551223 + $t*(1.00002368 + $t*(0.37409196 + $t*(0.09678418 + \
        $t*(-0.18628806 + $t*(0.27886807 + $t*(-1.13520398 + $t*(1.48851587 + $t*(-0.82215223 + $t*0.17087277))))))))}]
}

proc ::stats::norminv {p} {
    if {$p <= 0 || $p >= 1} { error "norminv: p=$p outside (0,1)" }
    lassign {-3.969683028665376e+01 2.209460984245205e+02 -2.759285104469687e+02 1.383577518672690e+02 -3.066479806614716e+01 2.506628277459239e+00} a1 a2 a3 a4 a5 a6
    lassign {-5.447609879822406e+01 1.615858368580409e+02 -1.556989798598866e+02 6.680131188771972e+01 -1.328068155288572e+01} b1 b2 b3 b4 b5
    lassign {-7.784894002430293e-03 -3.223964580411365e-01 -2.400758277161838e+00 -2.549732539343734e+00 4.374664141464968e+00 2.938163982698783e+00} c1 c2 c3 c4 c5 c6
    lassign {7.784695709041462e-03 3.224671290700398e-01 2.445134137142996e+00 3.754408661907416e+00} d1 d2 d3 d4
    if {$p < 0.02425} {
        set q [expr {sqrt(-2*log($p))}]
        return [expr {((((($c1*$q+$c2)*$q+$c3)*$q+$c4)*$q+$c5)*$q+$c6)/(((($d1*$q+$d2)*$q+$d3)*$q+$d4)*$q+1)}]
    } elseif {$p > 1 - 0.02425} {
        return [expr {-[norminv [expr {1.0 - $p}]]}]
    }
    set q [expr {$p - 0.5}]; set r [expr {$q*$q}]
    return [expr {((((($a1*$r+$a2)*$r+$a3)*$r+$a4)*$r+$a5)*$r+$a6)*$q/((((($b1*$r+$b2)*$r+$b3)*$r+$b4)*$r+$b5)*$r+1)}]
}

proc ::stats::bit_target {y n} {
    set p [expr {1.0 - pow($y, 1.0/$n)}]
    return [list $p [expr {-[norminv $p]}]]
}

proc ::stats::_nll {obs cens mu s} {
    if {$s <= 0} { return 1e300 }
    set l 0.0
    foreach x $obs { set z [expr {(log($x) - $mu)/$s}]; set l [expr {$l + log($s) + 0.5*$z*$z}] }
    foreach c $cens { set l [expr {$l - [logsf [expr {(log($c) - $mu)/$s}]]}] }
    return $l
}

# Returns dict mu sigma n_obs n_cens (sigma NA when there is nothing to fit).
proc ::stats::fit_lognormal {obs cens} {
    set no [llength $obs]; set nc [llength $cens]
    if {$no < 2} { return [dict create mu NA sigma NA n_obs $no n_cens $nc] }
    # start: moments of the observed logs
    set m 0.0; foreach x $obs { set m [expr {$m + log($x)}] }; set m [expr {$m/$no}]
    set v 0.0; foreach x $obs { set v [expr {$v + (log($x) - $m)**2}] }
    set s [expr {max(sqrt($v/($no - 1)), 0.05)}]
    # Nelder-Mead on (mu, ln sigma)
    set pts [list [list $m [expr {log($s)}]] [list [expr {$m + 0.5*$s}] [expr {log($s)}]] [list $m [expr {log($s) + 0.3}]]]
    set f {apply {{obs cens p} { ::stats::_nll $obs $cens [lindex $p 0] [expr {exp([lindex $p 1])}] }}}
    set vals [lmap p $pts {{*}$f $obs $cens $p}]
    for {set it 0} {$it < 400} {incr it} {
        set ord [lsort -real -indices $vals]
        set pts [lmap i $ord {lindex $pts $i}]; set vals [lmap i $ord {lindex $vals $i}]
        if {abs([lindex $vals 2] - [lindex $vals 0]) < 1e-9} break
        lassign [lindex $pts 0] x0 y0; lassign [lindex $pts 1] x1 y1; lassign [lindex $pts 2] x2 y2
        set cx [expr {($x0 + $x1)/2}]; set cy [expr {($y0 + $y1)/2}]
        set r [list [expr {2*$cx - $x2}] [expr {2*$cy - $y2}]]; set fr [{*}$f $obs $cens $r]
        if {$fr < [lindex $vals 0]} {
            set e [list [expr {3*$cx - 2*$x2}] [expr {3*$cy - 2*$y2}]]; set fe [{*}$f $obs $cens $e]
            if {$fe < $fr} { lset pts 2 $e; lset vals 2 $fe } else { lset pts 2 $r; lset vals 2 $fr }
        } elseif {$fr < [lindex $vals 1]} {
            lset pts 2 $r; lset vals 2 $fr
        } else {
            set k [list [expr {($cx + $x2)/2}] [expr {($cy + $y2)/2}]]; set fk [{*}$f $obs $cens $k]
            if {$fk < [lindex $vals 2]} {
                lset pts 2 $k; lset vals 2 $fk
            } else {
                foreach i {1 2} {
                    lassign [lindex $pts $i] xi yi
                    lset pts $i [list [expr {($x0 + $xi)/2}] [expr {($y0 + $yi)/2}]]
                    lset vals $i [{*}$f $obs $cens [lindex $pts $i]]
                }
            }
        }
    }
    lassign [lindex $pts 0] mu ls
    return [dict create mu $mu sigma [expr {exp($ls)}] n_obs $no n_cens $nc]
}
