# Broken copies of spec/table.tsv that the table check must reject: {name edit-script}.
# Each edit is applied to the list of row dicts `rows` (see tests/t_10_spec.tcl).
set spec_breaks {
    "brief row missing"            {set rows [lrange $rows 1 end]}
    "brief figure changed"         {lset rows 0 [dict replace [lindex $rows 0] brief 5]}
    "limit changed without reason" {lset rows 2 [dict replace [lindex $rows 2] limit 20 reason ""]}
    "comparison changed"           {lset rows 1 [dict replace [lindex $rows 1] op <=]}
    "unknown corner"               {lset rows 1 [dict replace [lindex $rows 1] corners tt,zz]}
}
