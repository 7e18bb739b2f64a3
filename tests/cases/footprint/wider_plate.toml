# ----------------------------------------------------------------------------
# wider_plate.toml    C_S drawn 25 um by 7 um
# ----------------------------------------------------------------------------

[cell]
name  = "comparator"
ports = ["pc", "inp", "vref", "outp", "outn", "vss"]

# decision latch
[device.P1]
model   = "sg13_lv_pmos"
w       = 0.35
l       = 10.0
fingers = 1

[device.P2]
model   = "sg13_lv_pmos"
w       = 0.35
l       = 10.0
fingers = 1

[device.N1]
model   = "sg13_hv_nmos"
w       = 9.0
l       = 2.5
fingers = 2

[device.N2]
model   = "sg13_hv_nmos"
w       = 9.0
l       = 2.5
fingers = 2

# reset of the latch nodes and C_S
[device.RN]
model   = "sg13_hv_nmos"
w       = 0.3
l       = 5.0
fingers = 1

[device.RP]
model   = "sg13_hv_nmos"
w       = 0.3
l       = 5.0
fingers = 1

[device.CS]
model = "cap_cmim"
w     = 25.0
l     = 7.0

# output stage
[device.P3]
model   = "sg13_hv_pmos"
w       = 1.0
l       = 0.5
fingers = 1

[device.P4]
model   = "sg13_hv_pmos"
w       = 1.0
l       = 0.5
fingers = 1

[device.N3]
model   = "sg13_hv_nmos"
w       = 0.3
l       = 0.45
fingers = 1

[device.N4]
model   = "sg13_hv_nmos"
w       = 0.3
l       = 0.45
fingers = 1

# matched arrays
[match.input]
devices = ["N1", "N2"]
dummies = 1

[match.latch]
devices = ["P1", "P2"]
dummies = 1
