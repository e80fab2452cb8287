# Port buffering must leave cfg_clk alone. A port buffer on the root's net makes the tree builder take
# the net as built, and it then leaves the cfg_clk registers on the bare root buffer.
set_dont_touch [get_cells u_cfg_clk_root]
