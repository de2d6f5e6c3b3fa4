# One free site on each side of the tie cell, because conb_1 beside some cells
# breaks npc.2 and the stock DRC deck, which checks no FEOL, would not say so.
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
