# =====================================================================
# figures.py             Datasheet plots from a sign-off run
# =====================================================================

import argparse
import shutil
import sys
from pathlib import Path

import numpy as np

from dhavo import MeasureError
from dhavo.post import read_wrdata

CORNERS = ["typ", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]


def run_file(run, bench, corner, name):
    path = Path(run) / "spec" / bench / corner / name
    if not path.is_file():
        raise MeasureError(f"{path} is missing; run the sign-off first")
    return path


def new_axes(rows=1, height=3.6):
    from matplotlib.backends.backend_agg import FigureCanvasAgg
    from matplotlib.figure import Figure

    figure = Figure(figsize=(6, height))
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, 1, sharex=True, squeeze=False)[:, 0]
    return figure, axes


# ---------------------------------------------------------------------
# Transimpedance at every corner
# ---------------------------------------------------------------------

def transimpedance(run, path):
    figure, (axes,) = new_axes()
    for corner in CORNERS:
        table = read_wrdata(run_file(run, "core_ac", corner, "core_ac.dat"))
        zt = np.abs(table.complex("zt"))
        axes.semilogx(table.scale, 20 * np.log10(zt), label=corner, linewidth=1)
    axes.axhline(46, color="gray", linewidth=0.6, linestyle="--")
    axes.set_xlim(1e7, 3e10)
    axes.set_ylim(20, 60)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("e less er per input current (dBohm)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


# ---------------------------------------------------------------------
# Wake-up
# ---------------------------------------------------------------------

def wake(run, corner, path):
    table = read_wrdata(run_file(run, "rx_wake", corner, "rx_wake.dat"))
    time = table.scale * 1e9
    figure, axes = new_axes(rows=3, height=5.0)
    axes[0].plot(time, table.real("en"), label="en", linewidth=1)
    axes[0].plot(time, table.real("pd"), label="pd", linewidth=1)
    axes[0].plot(time, table.real("rx_valid"), label="rx_valid", linewidth=1)
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8, loc="center right")
    excess = (table.real("xrx.e") - table.real("xrx.er")) * 1e3
    axes[1].plot(time, excess, linewidth=0.8)
    axes[1].set_ylabel("e less er (mV)")
    axes[2].plot(time, table.real("dout"), linewidth=0.8)
    axes[2].set_ylabel("dout (V)")
    axes[2].set_xlabel("time (ns)")
    axes[2].set_xlim(10, 80)
    for item in axes:
        item.grid(True, linewidth=0.3)
    axes[0].set_title(f"wake-up at {corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


# ---------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="sign-off run folder, such as build/signoff/dhavo")
    parser.add_argument("out", help="folder for the plots")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        for corner in ("typ", "slow_hot"):
            shutil.copyfile(run_file(args.run, "rx_eye", corner, "eye.png"), out / f"eye_{corner}.png")
        transimpedance(args.run, out / "zt_corners.png")
        wake(args.run, "slow_cold", out / "wake_slow_cold.png")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
