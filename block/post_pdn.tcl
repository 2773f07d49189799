# Keep TBUF_X8 out from under the power stripes, as a user of the library does after pdngen.
source [file join [file dirname [file normalize [info script]]] .. lef ixsel_double_rows.tcl]
ixsel_double_rows
