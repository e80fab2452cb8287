# divider phases side by side, in bit order
set_io_pin_constraint -group -order -pin_names {fb_phase[0] fb_phase[1] fb_phase[2] fb_phase[3]}
# the corrector's mode on the top edge, where the other controls of the analog part land
set_io_pin_constraint -region top:* -pin_names {dcc_on}
