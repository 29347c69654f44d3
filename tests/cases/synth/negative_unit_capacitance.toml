name = "bw3_lpf"
limits = "signoff/bw3_lpf.limits.toml"

[prototype]
family = "butterworth"
source = 1.0
load = 1.0
arms = [
    { arm = "shunt_c", value = 1.0 },
    { arm = "series_l", value = 2.0 },
    { arm = "shunt_c", value = 1.0 },
]

[filter]
fc_hz = 1.0e6
normalisation = "equal_resistors"
r0_ohm = 50.0e3
r0_window = 0.05
unity_dc_gain = true
swing_vpp_diff = 1.0
max_peaking_db = 0.15

[units]
resistor = { device = "sky130_fd_pr__res_xhigh_po", w_um = 5.73, l_um = 5.0, ohm = 1784.98, c_farad = -4.279e-15 }
capacitor = { device = "sky130_fd_pr__cap_mim_m3_1", w_um = 10.0, l_um = 10.0, farad = 206.045e-15 }

[trim]
bits = 4
fixed_lsb = 10
lsb_units = 1
nominal_hz = 0.93e6
span = [0.650, 1.557]
switch_ohm = 12.1e3
switch_ohm_typical = 3.79e3
