# ----------------------------------------------------------------------------
# garbled.toml    sizing with a broken table header
# ----------------------------------------------------------------------------

[device.N1
model = "sg13_hv_nmos"
