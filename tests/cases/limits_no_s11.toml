# a limits file whose binding sp rows hold no S11 row
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.5
temp    = 27

[[spec]]
name   = "phase_fn"
cell   = "cps_5g8_n67"
figure = "sp.phase_fn_deg"
min    = -70
max    = -64
unit   = "deg"

[[spec]]
name   = "s22_band"
cell   = "cps_5g8_n67"
figure = "sp.s22_max_db"
max    = -10
unit   = "dB"
