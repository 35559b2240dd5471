# A corner below the models' -40 C: accepted, flagged "extrapolated".
default = ["ss_0p81V_m55C"]

[corner.ss_0p81V_m55C]
process = "mos_ss"
vdd = 0.81
temperature = -55
role = "slow"
rc = "none"
