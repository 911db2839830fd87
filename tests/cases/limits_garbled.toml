# a limits file with a line no parser may accept
kind = "analog"
[[spec]]
name   = "phase_fn"
cell   = "cps_5g8_n67"
figure = "sp.phase_fn_deg"
min    = -70 max = -64
