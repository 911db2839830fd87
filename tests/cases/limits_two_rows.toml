# two rows that each give max once, so no key repeats in a table
kind = "analog"

[[spec]]
name   = "phase_flat"
cell   = "cps_5g8_n67"
figure = "sp.phase_dev_deg"
max    = 4

[[spec]]
name   = "phase_sigma"
cell   = "cps_5g8_n67"
figure = "sp.phase_fn_deg"
max    = 2
stretch = true
