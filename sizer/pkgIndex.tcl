package ifneeded searchsizer::topology 0.1 [list source [file join $dir topology.tcl]]
package ifneeded searchsizer::sizes 0.1 [list source [file join $dir sizes.tcl]]
package ifneeded searchsizer::write 0.1 [list source [file join $dir write.tcl]]
