# ============================================================================
# padding.tcl  Placement padding of the tie cell
# ============================================================================
# A tie cell abutting some cells breaks npc.2, so it keeps one site clear on
# each side. The padding lives in the session only and is set before every
# legalisation.

set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
