# dont_touch cells are left out of global_connect
unset_dont_touch [get_cells u_cfg_clk_root]
