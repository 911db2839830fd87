# a limits file whose spec rows are all stretch rows
kind = "analog"
kit  = "ihp-sg13g2"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.5
temp    = 27

[[spec]]
name      = "phase_sigma"
cell      = "cps_5g8_n67"
figure    = "sp.phase_fn_deg"
samples   = 40
statistic = "sigma"
max       = 2
unit      = "deg"
stretch   = true

[[spec]]
name    = "chain_nf"
cell    = "cps_5g8_n67"
figure  = "chain.nf_db"
max     = 4
unit    = "dB"
stretch = true
