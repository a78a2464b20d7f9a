"""Figures for the design report."""

import sys
from pathlib import Path

import numpy as np

from espmiller.measure import MeasurementError
from espmiller.post import TURN_ON
from espmiller.waveform import read_table

DIVIDE_RUN = Path("build/signoff/espmiller.sim.divide/spec/divide/tt_fin_56g_vin_pp_0.2")
STARTUP_RUN = Path("build/signoff/espmiller.sim.startup/spec/startup/tt_fin_56g_vin_pp_0.2")
DEVICE_TABLE = Path("build/device/ft.txt")


def device_figure(axes):
    rows = np.loadtxt(DEVICE_TABLE, skiprows=1)
    for emitters in (1, 2, 4):
        chosen = rows[rows[:, 0] == emitters]
        axes.plot(chosen[:, 2], chosen[:, 4], marker="o", markersize=3, label=f"Nx = {emitters}")
    axes.set_xscale("log")
    axes.set_xlabel("collector current (mA)")
    axes.set_ylabel("fT (GHz)")
    axes.set_title("npn13G2 at VCE = 1 V, tt, 27 C (make device)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)


def divide_figure(axes):
    table = read_table(DIVIDE_RUN / "wave.txt")
    time = table["time"] * 1e9
    window = time > time[-1] - 0.25
    axes.plot(time[window], 1e3 * (table["v(inp)"] - table["v(inn)"])[window], label="input pins")
    axes.plot(time[window], 1e3 * (table["v(outp)"] - table["v(outn)"])[window], label="output into load")
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential (mV)")
    axes.set_title("56 GHz, 200 mVpp, tt, extracted loop (make sim, divide)", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper right")


def startup_figure(axes):
    table = read_table(STARTUP_RUN / "wave.txt")
    time = table["time"] * 1e9
    output = 1e3 * (table["v(outp)"] - table["v(outn)"])
    axes.plot(time, output, linewidth=0.6, label="output into load")
    axes.axvline(TURN_ON * 1e9, color="0.4", linestyle=":", linewidth=1, label="input on")
    axes.set_xlim(0, 0.4)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential (mV)")
    axes.set_title("start-up from the 1 mV seed, 56 GHz, 200 mVpp, tt, extracted loop (make sim, startup)",
                   fontsize=8)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower right")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else "doc/figures")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        for name, draw in (("device_ft.png", device_figure), ("divide_56g_tt.png", divide_figure),
                           ("startup_56g_tt.png", startup_figure)):
            figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
            draw(axes)
            figure.tight_layout()
            folder.mkdir(parents=True, exist_ok=True)
            figure.savefig(folder / name)
            plt.close(figure)
    except (MeasurementError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
