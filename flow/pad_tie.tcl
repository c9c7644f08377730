# ----------------------------------------------------------------------------
# pad_tie.tcl
# One site of padding beside every tie cell
# ----------------------------------------------------------------------------

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
