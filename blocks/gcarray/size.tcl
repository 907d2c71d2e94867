# Gain-cell array (8 x 8 weight bits) and its refresh timer -- hand analysis.
#   (R1) T_ref = T_ret,limit (the brief's retention figure is the refresh period the array
#        promises; the cell's sizing carries the guard band, blocks/gaincell/size.tcl E10)
#   (R2) row interval t_row = T_ref / rows; refresh clock f_ref = rows / T_ref
#   (R3) refresh occupancy = rows * (t_read + t_write) / T_ref
#   (R4) read bitline: rows cells, read swing from the cell sizing with N_rbl = rows
package require oddtap::util
package require oddtap::spec
namespace eval ::gcarray {}
proc ::gcarray::size {{over {}}} {
    set p [dict merge [dict create rows 8 cols 8 t_read 10e-9 t_write 10e-9] $over]
    set T [expr {[spec::limit gc.retention]*1e-6}]                              ;# (R1)
    set rows [dict get $p rows]
    set trow [expr {$T/$rows}]                                                   ;# (R2)
    set occ [expr {$rows*([dict get $p t_read]+[dict get $p t_write])/$T}]       ;# (R3)
    return [dict create p $p figs [list \
        [list "bits" [expr {$rows*[dict get $p cols]}] - R1] \
        [list "refresh period T_ref" [expr {$T*1e6}] us R1] \
        [list "row refresh interval" [expr {$trow*1e6}] us R2] \
        [list "refresh clock" [expr {$rows/$T/1e3}] kHz R2] \
        [list "refresh occupancy of the array" [expr {$occ*100}] % R3]]]
}
