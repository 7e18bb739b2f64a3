# ----------------------------------------------------------------------------
# first_cut.toml    hand sizing of the comparator's first cut
# ----------------------------------------------------------------------------

# Written by hand for the first cut, signed off in the CI run of commit
# 3361a52, and kept as a fixed case for the tests of the equations and the
# footprint model. The sizing of the cell is now generated.
#
# w and l are in um and w is the total width of the device. fingers is the
# number of parallel units that the layout draws, each of width w/fingers;
# LVS merges them back into one device. dummies is the number of dummy
# gates at each end of a matched array.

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
w     = 15.0
l     = 12.0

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
