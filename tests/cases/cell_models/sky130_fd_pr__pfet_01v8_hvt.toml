# ---------------------------------------------------------------------------
#  sky130_fd_pr__pfet_01v8_hvt.toml     test model from the kit's formula
# ---------------------------------------------------------------------------
# A test input of the cell stage, derived from the kit's own mismatch
# formula. It is not a fit and not an output of the device stage.
#
# The kit draws delvto of pfet_01v8_hvt as sw_mm_vth0 / sqrt(W L) with
# sw_mm_vth0 = 5.5e-3 V um (models_global.spice), so the coefficient is
# (5.5e-3)² and the law has no geometry terms. At W 0.42 um, L 0.15 um this
# gives 21.9 mV.

device = "sky130_fd_pr__pfet_01v8_hvt"
temp_c = 25

[inputs]
config = "0000000000000000000000000000000000000000000000000000000000000000"
kit    = "0000000000000000000000000000000000000000000000000000000000000000"

[[parameter]]
name        = "Vfb"
handle      = "delvto"
unit        = "V"
base        = "1/(WL)"
coefficient = 3.025e-05
a_um        = 0.0
b_um        = 0.0
c_um2       = 0.0
merged      = []
