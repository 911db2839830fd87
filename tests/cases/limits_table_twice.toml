# a limits file that opens one plain table twice
kind = "analog"

[vars]
variant = "base"

[vars]
variant = "dense"
