# ------------------------------------------------------------------------------
# tie_padding.tcl    Placement padding around tie cells
# ------------------------------------------------------------------------------
# conb_1 beside some cells breaks the npc.2 rule. Padding set by master takes
# precedence over the global padding that the flow sets later.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
