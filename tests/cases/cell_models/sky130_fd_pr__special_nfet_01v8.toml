# ---------------------------------------------------------------------------
#  sky130_fd_pr__special_nfet_01v8.toml test model from the kit's formula
# ---------------------------------------------------------------------------
# A test input of the cell stage, derived from the kit's own mismatch
# formula. It is not a fit and not an output of the device stage.
#
# The kit draws vth0 and voff of special_nfet_01v8 in its model cards as
# slope / sqrt(W L), with vth0_slope 3.356e-3 V um and voff_slope 7e-3 V um
# (sky130_fd_pr__special_nfet_01v8__mismatch.corner.spice). Vfb steps vth0
# through the instance's delvto. At W 0.36 um, L 0.15 um this gives 14.4 mV
# for Vfb and 30.1 mV for voff.
#
# The kit's toxe draw is left out. Its threshold-equivalent share needs a
# simulation, which the device stage makes. The probe of Zevar architecture §10 put all
# toxe draws of dfxtp_1 at about 1 % of its clock-to-Q variance.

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
coefficient = 1.1262736e-05
a_um        = 0.0
b_um        = 0.0
c_um2       = 0.0
merged      = []

[[parameter]]
name        = "voff"
handle      = "voff"
unit        = "V"
base        = "1/(WL)"
coefficient = 4.9e-05
a_um        = 0.0
b_um        = 0.0
c_um2       = 0.0
merged      = []
