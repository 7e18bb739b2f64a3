# Device tables and mismatch

## 1. Design

The sizing tool reads the four MOS devices of the kit from tables that it builds itself from the kit's models. `make tables` sweeps `sg13_lv_nmos`, `sg13_lv_pmos`, `sg13_hv_nmos` and `sg13_hv_pmos` in ngspice at every process corner of the kit's MOS corner libraries (tt, ss, ff, sf, fs) and at 0 C, 27 C and 85 C, which is 60 runs. `make pelgrom` draws mismatch samples from the kit's `mos_tt_mismatch` models and fits Pelgrom coefficients to them. Nothing in either is quoted from a document.

Each sweep is one ngspice run of one device at one corner and temperature, with one thread and its own folder under `build/runs/tables/`. All instances of the run share gate and drain, and each length meets each body bias once, so one DC sweep of the gate at each drain voltage fills the whole table. The runs are shared among the cores that the process may use, and the terminal shows each one as it ends.

Each point of a table holds the quantities listed below, read from the PSP instance inside the kit's subcircuit, at a reference width of 1 um. Every value is stored as a magnitude in float32, in one `.npz` file a device under `build/tables/`, which is never committed.

| Quantity | Unit | Source |
|---|---|---|
| id | A | drain current of the channel (`ids`) |
| gm, gds, gmb | S | small-signal conductances |
| vth | V | threshold at the bias point |
| cgg | F | total gate capacitance |
| ioff | A | drain terminal current at VGS = 0, so junction leakage and GIDL are included |
| cj | F | drain junction capacitance at VGS = 0 (`cjd`) |
| cov | F | gate-drain overlap capacitance at VGS = 0 (`cgdol`) |
| ioff_w | A/um | off-current for each um of width, with gate, source and body together, against L, W and VDS |

ioff, cj and cov have no VGS axis. The capacitances give the latch nodes and S their load to vss in the energy of a conversion (*Sizing equations*, section 2.6). ioff_w is swept over widths of 0.15, 0.2, 0.3, 0.5, 1, 2 and 4 um by units held off beside the others in the same run, because narrow devices leak more for each um than the reference width: at ff 85 C and 0.6 V, 1.34 times as much for an `sg13_lv_pmos` of 0.31 um by 8.35 um and 2.0 times for an `sg13_hv_nmos` of 0.31 um by 0.45 um, from an ngspice operating point run by hand. The equations read every off-current from ioff_w at the device's own width.

## 2. Grid

The grid is fixed in `fenland_sizer/tables.py` and is given in the following table. Voltages are magnitudes, so the same grid serves both polarities.

| Axis | Points |
|---|---|
| \|VGS\| | 0 V to 1.2 V in 50 mV steps |
| \|VDS\| | 0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6, 0.8, 1.0, 1.2 V |
| \|VSB\| | 0, 0.2, 0.4, 0.6, 0.9, 1.2 V |
| L, lv devices | 0.13, 0.15, 0.18, 0.22, 0.27, 0.35, 0.45, 0.6, 0.8, 1, 1.5, 2, 3, 5, 7, 10 um |
| L, sg13_hv_nmos | 0.45, 0.5, 0.55, 0.6, 0.7, 0.8, 0.9, 1, 1.165, 1.3, 1.5, 2, 2.5, 3.5, 5, 7, 10 um |
| L, sg13_hv_pmos | 0.4, 0.45, 0.5, 0.6, 0.7, 0.8, 1, 1.25, 1.5, 2, 2.5, 3.5, 5, 7, 10 um |
| W | 1 um; 0.15, 0.2, 0.3, 0.5, 1, 2, 4 um for ioff_w |

The hv NMOS model bends sharply in L at about 1.165 um, so that length is a grid point, and a spline across the bend would ring. The four tables take 42.8 MB, and `make tables` fails when they pass 50 MB.

## 3. Lookup

`fenland_sizer.lookup.Tables` reads the tables of a build folder on first use. The lookup is kept apart from the sweep in `fenland_sizer/tables.py`, so that a change to the lookup does not make the tables out of date. A lookup names the quantity, the device, the corner, the temperature, L in um and the bias magnitudes in V, and may give a width in um, to which every quantity but vth is scaled.

```
from fenland_sizer.lookup import Tables
tables = Tables()
gm = tables.lookup("gm", "sg13_hv_nmos", "ff", 85, l=2.5, vgs=0.55, vds=0.4, vsb=0.2, w=9.0)
```

Besides the stored quantities, `gm_id` and `id_w` (A/um) are given. `vgs_at` returns the gate drive at which a device carries a current density, and `extreme` returns the corner and temperature with the largest or least value of a quantity over a list of them. Corner and temperature must be those of the table, since neither is interpolated.

Between grid points the tables are read through a cubic spline on all four axes. Currents, conductances and cgg are interpolated on their logarithm, and L and VDS on theirs, since the current goes near 1/L and near VDS in the linear region. A query outside the grid, a negative bias, an unknown device, corner, temperature or quantity, and a missing, truncated or garbled table file each raise an error that names the cause.

## 4. Accuracy

A test holds each table against a fresh ngspice operating point of its own deck at tt and 27 C, at one point off the grid on every axis (L 1.2 um, VDS 0.5 V, VSB 0.3 V, and VGS 0.5125 V for the lv devices, 0.8125 V for the hv devices). Every stored quantity agrees within 1%, and so does the off-current at the same L, VDS and VSB.

`make tables` also compares each device at 200 scattered biases (seed 5) with fresh operating points at tt and 27 C, with L drawn log-uniform over the grid, \|VGS\| from 0.1 V to 1.2 V, \|VDS\| over the grid and \|VSB\| up to 0.8 V. The relative errors printed by the recorded run (section 7) are given in the following table.

| Device | id, 95% / largest | gm, 95% / largest | gds, 95% / largest | vth, largest | cgg, 95% / largest |
|---|---|---|---|---|---|
| sg13_lv_nmos | 0.25% / 0.82% | 0.34% / 0.84% | 1.43% / 7.49% | 0.09% | 0.28% / 0.52% |
| sg13_lv_pmos | 0.11% / 0.26% | 0.18% / 1.60% | 0.96% / 6.91% | 0.01% | 0.33% / 0.96% |
| sg13_hv_nmos | 0.68% / 1.38% | 0.74% / 1.38% | 1.93% / 6.05% | 0.03% | 0.33% / 0.86% |
| sg13_hv_pmos | 0.87% / 1.73% | 1.36% / 2.68% | 5.21% / 18.59% | 0.00% | 1.08% / 2.12% |

gds is the weakest quantity. Near the knee from the linear region to saturation, and in weak inversion at small VDS, it changes by decades between grid points, and the largest error (18.6% on the hv PMOS at L 8.5 um, VGS 0.37 V, VDS 0.13 V) lies there. Below 0.1 V of \|VGS\| at high \|VDS\|, GIDL turns the sign of gm, and the stored magnitude passes through zero, so gm there is not to be trusted. The scatter leaves that region out.

## 5. Key figures

The tables below give the figures that `make tables` prints at L = 1 um and VSB = 0, at every corner and temperature. VTH is read at \|VGS\| = \|VDS\| = 0.6 V, gm/ID at a current density of 10 nA/um and \|VDS\| = 0.6 V, and the off-current per um at VGS = 0 and \|VDS\| = 1.2 V.

Threshold voltage, VTH (V):

| Device | Corner | 0 C | 27 C | 85 C |
|---|---|---|---|---|
| sg13_lv_nmos | tt | 0.272 | 0.255 | 0.213 |
| sg13_lv_nmos | ss | 0.322 | 0.304 | 0.263 |
| sg13_lv_nmos | ff | 0.225 | 0.207 | 0.166 |
| sg13_lv_nmos | sf | 0.297 | 0.279 | 0.238 |
| sg13_lv_nmos | fs | 0.249 | 0.231 | 0.190 |
| sg13_lv_pmos | tt | 0.365 | 0.352 | 0.318 |
| sg13_lv_pmos | ss | 0.412 | 0.398 | 0.365 |
| sg13_lv_pmos | ff | 0.315 | 0.301 | 0.268 |
| sg13_lv_pmos | sf | 0.340 | 0.326 | 0.293 |
| sg13_lv_pmos | fs | 0.388 | 0.375 | 0.342 |
| sg13_hv_nmos | tt | 0.636 | 0.619 | 0.576 |
| sg13_hv_nmos | ss | 0.681 | 0.664 | 0.621 |
| sg13_hv_nmos | ff | 0.588 | 0.571 | 0.529 |
| sg13_hv_nmos | sf | 0.659 | 0.641 | 0.599 |
| sg13_hv_nmos | fs | 0.612 | 0.595 | 0.553 |
| sg13_hv_pmos | tt | 0.688 | 0.665 | 0.607 |
| sg13_hv_pmos | ss | 0.742 | 0.718 | 0.660 |
| sg13_hv_pmos | ff | 0.634 | 0.611 | 0.555 |
| sg13_hv_pmos | sf | 0.661 | 0.638 | 0.581 |
| sg13_hv_pmos | fs | 0.715 | 0.691 | 0.634 |

gm/ID at 10 nA/um (1/V):

| Device | Corner | 0 C | 27 C | 85 C |
|---|---|---|---|---|
| sg13_lv_nmos | tt | 34.3 | 31.3 | 26.2 |
| sg13_lv_nmos | ss | 34.7 | 31.6 | 26.5 |
| sg13_lv_nmos | ff | 34.2 | 31.2 | 26.1 |
| sg13_lv_nmos | sf | 34.5 | 31.5 | 26.3 |
| sg13_lv_nmos | fs | 34.3 | 31.3 | 26.2 |
| sg13_lv_pmos | tt | 33.8 | 30.7 | 25.5 |
| sg13_lv_pmos | ss | 34.0 | 30.8 | 25.6 |
| sg13_lv_pmos | ff | 33.7 | 30.6 | 25.4 |
| sg13_lv_pmos | sf | 33.7 | 30.7 | 25.5 |
| sg13_lv_pmos | fs | 33.9 | 30.8 | 25.6 |
| sg13_hv_nmos | tt | 31.8 | 28.7 | 23.5 |
| sg13_hv_nmos | ss | 31.7 | 28.5 | 23.4 |
| sg13_hv_nmos | ff | 32.0 | 28.8 | 23.6 |
| sg13_hv_nmos | sf | 31.7 | 28.6 | 23.4 |
| sg13_hv_nmos | fs | 31.9 | 28.8 | 23.5 |
| sg13_hv_pmos | tt | 26.0 | 23.6 | 19.6 |
| sg13_hv_pmos | ss | 25.7 | 23.4 | 19.4 |
| sg13_hv_pmos | ff | 26.3 | 23.9 | 19.8 |
| sg13_hv_pmos | sf | 26.2 | 23.8 | 19.7 |
| sg13_hv_pmos | fs | 25.9 | 23.5 | 19.5 |

Off-current per um of width at \|VDS\| = 1.2 V (A/um):

| Device | Corner | 0 C | 27 C | 85 C |
|---|---|---|---|---|
| sg13_lv_nmos | tt | 6.64e-11 | 2.76e-10 | 3.26e-09 |
| sg13_lv_nmos | ss | 1.06e-11 | 5.21e-11 | 8.14e-10 |
| sg13_lv_nmos | ff | 3.47e-10 | 1.25e-09 | 1.15e-08 |
| sg13_lv_nmos | sf | 2.67e-11 | 1.20e-10 | 1.64e-09 |
| sg13_lv_nmos | fs | 1.52e-10 | 5.88e-10 | 6.13e-09 |
| sg13_lv_pmos | tt | 1.18e-12 | 3.27e-12 | 5.19e-11 |
| sg13_lv_pmos | ss | 3.19e-13 | 8.18e-13 | 1.83e-11 |
| sg13_lv_pmos | ff | 5.12e-12 | 1.51e-11 | 1.88e-10 |
| sg13_lv_pmos | sf | 2.43e-12 | 6.99e-12 | 9.74e-11 |
| sg13_lv_pmos | fs | 6.05e-13 | 1.62e-12 | 2.99e-11 |
| sg13_hv_nmos | tt | 2.12e-15 | 1.05e-14 | 6.31e-13 |
| sg13_hv_nmos | ss | 1.59e-15 | 4.50e-15 | 2.48e-13 |
| sg13_hv_nmos | ff | 4.26e-15 | 3.21e-14 | 1.73e-12 |
| sg13_hv_nmos | sf | 1.77e-15 | 6.66e-15 | 3.95e-13 |
| sg13_hv_nmos | fs | 2.83e-15 | 1.81e-14 | 1.04e-12 |
| sg13_hv_pmos | tt | 2.34e-15 | 1.57e-14 | 1.16e-12 |
| sg13_hv_pmos | ss | 1.54e-15 | 6.16e-15 | 5.35e-13 |
| sg13_hv_pmos | ff | 5.40e-15 | 4.67e-14 | 2.80e-12 |
| sg13_hv_pmos | sf | 3.34e-15 | 2.67e-14 | 1.79e-12 |
| sg13_hv_pmos | fs | 1.82e-15 | 9.62e-15 | 7.78e-13 |

The off-current of the lv NMOS at ff and 85 C does not fall steadily with length. It rises from 1.76 nA/um at 0.13 um to 12.7 nA/um at 0.6 um and falls to 2.55 nA/um at 10 um, as finding R11 of the plan's design review found in its own probe, and a test holds the tables to that probe at four lengths within 10%. The hv NMOS leaks 10.9 pA/um at its minimum length and 0.46 pA/um at 10 um in the same corner, three to four decades below the lv NMOS, which is why every NMOS of the comparator that can stand the clock off `vss` is an hv device.

The curves of gm/ID against ID/W at L = 1 um and \|VDS\| = 0.6 V are shown in the following figure, for every corner at 0 C (dashed) and 85 C (solid). The corners lie within a few percent of each other at a given current density, while temperature moves the weak-inversion plateau from about 34 to about 26 on the lv devices.

![gm/ID against ID/W](devices/gmid.png)

## 6. Mismatch

The mismatch is sampled on the kit's `mos_tt_mismatch` models at 27 C, for square gates of 0.25, 0.49, 1, 4 and 16 um2 of each device, with 400 pairs of each and a fixed seed for each area. Every instance of a run draws its own mismatch, so one DC sweep of the gate at |VDS| = 50 mV gives all 800 devices of an area. The threshold of each device is extrapolated from the peak of gm in the linear region, and the current factor is that peak over VDS. The spread of the threshold difference, and of the relative current-factor difference, over the pairs is fitted against 1/sqrt(WL) through the origin, with each area weighted by its relative error.

The coefficients are given below as `make pelgrom` printed them in the recorded run, beside the figure calculated from the mismatch parameters of the kit's model files. Each device of a pair draws `delvto` with a sigma of `delvto_mm`/sqrt(WL), so A_VT of a pair is sqrt(2) times `delvto_mm`. The calculated A_beta is fitted over the same areas from `factuo_mm`, which scales with the gate area, and the width and length draws `dw_mm` and `dl_mm`, which do not.

| Device | A_VT (mV um) | From the model files | Fit residual, rms | A_beta (% um) | From the model files | Fit residual, rms |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | 5.58 | 5.52 | 2.0% | 0.931 | 0.949 | 2.0% |
| sg13_lv_pmos | 3.06 | 3.11 | 3.4% | 0.721 | 0.786 | 4.1% |
| sg13_hv_nmos | 9.98 | 9.90 | 2.7% | 0.908 | 0.927 | 4.1% |
| sg13_hv_pmos | 6.45 | 6.36 | 2.1% | 0.785 | 0.825 | 1.7% |

Tests hold each A_VT and A_beta within 20% of the calculated figure. The residuals are of the size that the estimate of a sigma from 400 pairs allows (about 3.5%). The fits are shown in the following figure.

![Pelgrom fits](devices/pelgrom.png)

## 7. Runs

Every figure of sections 4 to 6 was printed by `make tables` and `make pelgrom` in the CI run recorded in *CI run time*, section 9 (`.ci/run` on a clean clone of commit de76480). The two figures are written by `make plots DOCS=doc/devices` from the tables and coefficients built in that run, and are committed. The tables are not built with capacitor or resistor corners, since no MOS quantity depends on them.
