# ==============================================================================
# tie_padding.tcl  one free site each side of tie cells
# ==============================================================================

set ties [get_cells -quiet -filter "ref_name == sky130_fd_sc_hd__conb_1" *]
if { [llength $ties] > 0 } {
  set_placement_padding -instances $ties -left 1 -right 1
}
