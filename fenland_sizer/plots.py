# ----------------------------------------------------------------------------
# plots.py    gm/ID curves and Pelgrom fits as PNG files
# ----------------------------------------------------------------------------

from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from fenland_sizer import tables as tablemod  # noqa: E402

CORNER_COLOURS = {"tt": "black", "ss": "tab:blue", "ff": "tab:red", "sf": "tab:green", "fs": "tab:orange"}
TEMP_STYLES = {0: "--", 27: ":", 85: "-"}
PLOT_TEMPS = (0, 85)


def _gmid_axes(axes, table, temps=PLOT_TEMPS):
    vgs = table.axes[3][1:]
    for corner in table.corners:
        for temp in temps:
            id_w = table.value("id_w", corner, temp, tablemod.SUMMARY_L, vgs, tablemod.SUMMARY_VDS)
            gm_id = table.value("gm_id", corner, temp, tablemod.SUMMARY_L, vgs, tablemod.SUMMARY_VDS)
            axes.semilogx(id_w, gm_id, TEMP_STYLES.get(temp, "-"), color=CORNER_COLOURS.get(corner, "grey"),
                          linewidth=1, label=f"{corner} {temp} C")
    axes.set_title(f"{table.device.name}, L {tablemod.SUMMARY_L:g} um, |VDS| {tablemod.SUMMARY_VDS:g} V",
                   fontsize=9)
    axes.set_xlabel("ID/W (A/um)", fontsize=8)
    axes.set_ylabel("gm/ID (1/V)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, which="both", linewidth=0.3)


def _pelgrom_axes(axes, name, entry, key, slope_key, unit):
    areas = np.array([row["w"] * row["l"] for row in entry["areas"]])
    sigmas = np.array([row[key] for row in entry["areas"]])
    x = 1 / np.sqrt(areas)
    line = np.linspace(0, x.max() * 1.05, 20)
    axes.plot(x, sigmas, "o", markersize=4, label=name)
    axes.plot(line, entry[slope_key] * line, "-", linewidth=0.8, color=axes.lines[-1].get_color())
    axes.set_xlabel("1/sqrt(WL) (1/um)", fontsize=8)
    axes.set_ylabel(unit, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)


def gmid(tables, devices, folder):
    """One file for each device, with every corner at 0 C and 85 C."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in devices:
        figure, axes = plt.subplots(figsize=(6, 4.5))
        _gmid_axes(axes, tables[name])
        axes.legend(fontsize=6, ncol=2)
        figure.tight_layout()
        path = folder / f"gmid_{name}.png"
        figure.savefig(path, dpi=90)
        plt.close(figure)
        written.append(path)
    return written


def pelgrom(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.5))
    for name, entry in result["devices"].items():
        _pelgrom_axes(left, name, entry, "sigma_dvt_mv", "a_vt_mv_um", "sigma(dVT) (mV)")
        _pelgrom_axes(right, name, entry, "sigma_dbeta_pct", "a_beta_pct_um", "sigma(dbeta/beta) (%)")
    left.legend(fontsize=7)
    left.set_title("threshold mismatch of a pair, tt 27 C", fontsize=9)
    right.set_title("current-factor mismatch of a pair, tt 27 C", fontsize=9)
    figure.tight_layout()
    path = folder / "pelgrom.png"
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path


def gmid_overview(tables, devices, folder):
    """The four devices side by side, small enough for the documents."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figure, grid = plt.subplots(2, 2, figsize=(8, 6))
    for axes, name in zip(grid.flat, devices):
        _gmid_axes(axes, tables[name])
    grid.flat[0].legend(fontsize=5, ncol=2)
    figure.tight_layout()
    path = folder / "gmid.png"
    figure.savefig(path, dpi=80)
    plt.close(figure)
    return path
