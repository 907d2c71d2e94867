# t_60_rules: the layout rule checks (lib/signoff/rules.tcl) pass on good layouts and fail
# on broken copies drawn by tests/cases/rules_cases.tcl.
section "layout rule checks: common centroid, guard rings"
package require oddtap::magic
source [file join $root lib signoff rules.tcl]
if {[auto_execok magic] eq ""} {
    skip "layout rule checks" "magic not on PATH"
} else {
    set rcdir [file join $root build rules_cases]
    file delete -force $rcdir
    set r [magicflow::run rules [file join $rcdir draw] \
        "source [list [file join $root tests cases rules_cases.tcl]]\nrc::draw_all [list $rcdir]\n"]
    set drc [dict get $r results]
    foreach c {cc_good gr_good} {
        ok "rule case $c is DRC clean" [expr {[dict get $drc drc_$c] == 0}] "[dict get $drc drc_$c] errors"
    }
    set g [signoff::rules::common_centroid $rcdir cc_good]
    ok "common centroid: good 4x4 array with dummy ring passes" [dict get $g pass] [dict get $g reasons]
    ok "common centroid: good array finds 4 weights and 20 dummies" \
        [expr {[dict size [dict get $g groups]] == 4 && [dict get $g dummies count] == 20 && [dict get $g dummies ring_complete]}] $g
    set b [signoff::rules::common_centroid $rcdir cc_swap]
    ok "common centroid: swapped units fail" [expr {![dict get $b pass] && [string match "*centroid*" [dict get $b reasons]]}] $b
    set b [signoff::rules::common_centroid $rcdir cc_nodummy]
    ok "common centroid: incomplete dummy ring fails" \
        [expr {![dict get $b pass] && ![dict get $b dummies ring_complete] && [llength [dict get $b dummies missing]] == 3}] $b
    set g [signoff::rules::guard_ring $rcdir gr_good vss vdd]
    ok "guard ring: closed rings on vss/vdd pass" [expr {[dict get $g pass] && [dict get $g nfets] == 1 && [dict get $g pfets] == 1}] $g
    set b [signoff::rules::guard_ring $rcdir gr_gap vss vdd]
    ok "guard ring: gap in the p-tap ring fails" [expr {![dict get $b pass] && [string match "*nfet*not enclosed*" [dict get $b reasons]]}] $b
    set b [signoff::rules::guard_ring $rcdir gr_ngap vss vdd]
    ok "guard ring: gap in the n-tap ring fails" [expr {![dict get $b pass] && [string match "*pfet*not enclosed*" [dict get $b reasons]]}] $b
    set b [signoff::rules::guard_ring $rcdir gr_wrongnet vss vdd]
    ok "guard ring: p-tap ring on the wrong net fails" [expr {![dict get $b pass] && [string match "*vbias*" [dict get $b reasons]]}] $b
    set b [signoff::rules::guard_ring $rcdir gr_good vdd vss]
    ok "guard ring: good layout checked against swapped nets fails" [expr {![dict get $b pass]}] $b
}
