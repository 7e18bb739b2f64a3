# ----------------------------------------------------------------------------
# grid.toml    coarse grid of the test tables
# ----------------------------------------------------------------------------

# The two tables beside this file are generated from it by
# fenland-sizer tables --grid tests/cases/tables/grid.toml --out tests/cases/tables
# and test_sweep_rebuilds_the_test_tables holds them to a fresh sweep.

devices  = ["sg13_lv_nmos", "sg13_lv_pmos"]
corners  = ["tt", "ff"]
temps    = [27]
w_ref    = 1.0
vgs_step = 0.1
vgs_max  = 1.2
vds      = [0.05, 0.3, 0.6, 1.2]
vsb      = [0.0, 0.3, 0.6, 1.2]

[lengths]
sg13_lv_nmos = [0.13, 0.5, 1.0, 2.0]
sg13_lv_pmos = [0.13, 0.5, 1.0, 2.0]
