# a limits file whose phase_flat row gives max twice
kind = "analog"

[[spec]]
name   = "phase_flat"
cell   = "cps_5g8_n67"
figure = "sp.phase_dev_deg"
max    = 4
max    = 40
unit   = "deg"
