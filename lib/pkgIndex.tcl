# Package index of oddtap-sizer: one package per concern.
foreach {pkg file} {
    oddtap::util    util/util.tcl
    oddtap::spec    spec/spec.tcl
    oddtap::sizing  sizing/sizing.tcl
    oddtap::stats   stats/stats.tcl
    oddtap::xschem  xschem/xschem.tcl
    oddtap::spice   spice/spice.tcl
    oddtap::cace    cace/cace.tcl
    oddtap::magic   magic/flow.tcl
    oddtap::signoff signoff/signoff.tcl
    oddtap::cli     cli/cli.tcl
    oddtap::summary summary/summary.tcl
    oddtap::orfs    orfs/orfs.tcl
} {
    package ifneeded $pkg 0.1 [list source [file join $dir $file]]
}
package ifneeded oddtap::datasheet 0.1 [list source [file join $dir datasheet/datasheet.tcl]]
