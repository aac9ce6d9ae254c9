# hand-made test input for the Liberty digest tests, not a fitted model

device = "sky130_fd_pr__special_nfet_01v8"
temp_c = 25

[inputs]
config = "0000000000000000000000000000000000000000000000000000000000000000"
kit    = "0000000000000000000000000000000000000000000000000000000000000000"

[[parameter]]
name        = "Vfb"
handle      = "delvto"
unit        = "V"
base        = "1/(WL)"
coefficient = 0.0001
a_um        = 0
b_um        = 0
c_um2       = 0
merged      = []
