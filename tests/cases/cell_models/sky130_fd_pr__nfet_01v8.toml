# ---------------------------------------------------------------------------
#  sky130_fd_pr__nfet_01v8.toml         test model from the kit's formula
# ---------------------------------------------------------------------------
# A test input of the cell stage, derived from the kit's own mismatch
# formula. It is not a fit and not an output of the device stage.
#
# The kit draws delvto of nfet_01v8 as
#   sw_mm_vth0 / sqrt(W L) * (0.064/L + 0.992) (0.245/W + 0.965) (0.056/(W L) + 0.999)
# with sw_mm_vth0 = 3.356e-3 V um (models_global.spice). Taking the constant
# terms out of the brackets gives the model's form
#   sigma² = coefficient / (W L) * (1 + a/L)² (1 + b/W)² (1 + c/(W L))²
# with coefficient = (3.356e-3 * 0.992 * 0.965 * 0.999)², a = 0.064/0.992,
# b = 0.245/0.965 and c = 0.056/0.999. At W 0.42 um, L 0.15 um this gives
# 55.4 mV.

device = "sky130_fd_pr__nfet_01v8"
temp_c = 25

[inputs]
config = "0000000000000000000000000000000000000000000000000000000000000000"
kit    = "0000000000000000000000000000000000000000000000000000000000000000"

[[parameter]]
name        = "Vfb"
handle      = "delvto"
unit        = "V"
base        = "1/(WL)"
coefficient = 1.03003706e-05
a_um        = 0.0645161290
b_um        = 0.253886010
c_um2       = 0.0560560561
merged      = []
