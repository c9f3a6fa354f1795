#!/usr/bin/env python3
"""Draws the datasheet's plots from the run folders of a sign-off run."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.codes import read_codes  # noqa: E402
from measure.spectrum import sndr_db  # noqa: E402

VREFN = 0.4
LSB = 1 / 1020
WAKEUP_EDGES_US = [3.0625, 10.0625, 12.0625, 19.0625, 21.0625]  # cycle 0 of each conversion in the wakeup deck
SINE_CYCLES = 983


def figure(title, run):
    fig, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.set_title(f"{title}\n{run}", fontsize=9)
    axis.grid(True, linewidth=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def transfer(spec, out, run):
    vin, codes = read_codes(spec / "transfer" / "tt" / "codes.txt")
    error = codes - ((vin - VREFN) / LSB - 0.5)
    low, high = vin.argmin(), vin.argmax()
    error -= error[low] + (error[high] - error[low]) * (vin - vin[low]) / (vin[high] - vin[low])
    fig, axis = figure("Transfer error after an end-point fit, transistors, tt", run)
    axis.plot(vin, error, "o-", markersize=3)
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("error (LSB)")
    save(fig, out / "transfer_error.png")


def dnl(spec, out, run):
    worst = None
    for path in sorted((spec / "dnl").glob("*/dnl.txt")):
        table = np.loadtxt(path)
        peak = np.abs(table[:, 1]).max()
        if worst is None or peak > worst[0]:
            worst = (peak, path.parent.name, table)
    if worst is None:
        sys.exit(f"error: no dnl.txt under {spec / 'dnl'}")
    peak, instance, table = worst
    fig, axis = figure(f"DNL of the worst mismatch instance ({instance}, {peak:.3f} LSB), model", run)
    axis.plot(table[:, 0], table[:, 1], linewidth=0.5)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    save(fig, out / "dnl_worst.png")


def spectrum(spec, out, run):
    _, codes = read_codes(spec / "sine" / "tt" / "codes.txt")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) * 500 / codes.size
    fig, axis = figure(f"Spectrum of a 30 kHz full-scale sine, {codes.size} conversions, "
                       f"SNDR {sndr_db(codes, SINE_CYCLES):.1f} dB, model, tt", run)
    axis.plot(frequency, power_db, linewidth=0.4)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dB to the signal)")
    axis.set_ylim(-140, 5)
    save(fig, out / "sine_spectrum.png")


def wakeup(spec, out, run):
    folder = spec / "wakeup" / "tt"
    data = np.loadtxt(folder / "supply.txt")
    time, current, pd = data[:, 0], data[:, 1], data[:, 3]

    # The package rings after every clock edge, so the current is averaged over each clock period.
    edges = np.arange(0, time[-1], 125e-9)
    charge = np.concatenate(([0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    mean_ua = np.diff(np.interp(edges, time, charge)) / 125e-9 * 1e6
    middle_us = (edges[1:] + edges[:-1]) / 2 * 1e6

    _, codes = read_codes(folder / "codes.txt")
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=100, sharex=True)
    upper.set_title(f"Supply current and codes across power-down, transistors, tt\n{run}", fontsize=9)
    upper.step(middle_us, np.abs(mean_ua), where="mid", linewidth=0.6, label="supply current, mean over a clock period")
    upper.set_ylabel("current (uA)")
    upper.set_yscale("log")
    shade = pd > pd.max() / 2
    upper.fill_between(time * 1e6, 0, 1, where=shade, transform=upper.get_xaxis_transform(), alpha=0.15,
                       color="grey", label="pd high")
    upper.legend(fontsize=7, loc="center")
    upper.grid(True, linewidth=0.3)
    done_us = [edge + 15 * 0.125 for edge in WAKEUP_EDGES_US]
    lower.plot(done_us, codes, "o", markersize=4)
    for edge, code in zip(done_us, codes):
        lower.annotate(str(code), (edge, code), textcoords="offset points", xytext=(4, 4), fontsize=7)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("code at done")
    lower.set_ylim(-50, 1100)
    lower.grid(True, linewidth=0.3)
    save(fig, out / "wakeup.png")


def gate_resistance(spec, out, run):
    fig, axis = figure("Gate resistance of the sampling switches in track, transistors", run)
    for corner, style in (("tt", "-"), ("ss_cold", "--"), ("ff_hot", ":")):
        table = np.genfromtxt(spec / "switches" / corner / "gate_resistance.txt", names=True)
        for bit, color in (("r7", "C0"), ("r4", "C1"), ("r0", "C2")):
            axis.plot(table["level"], table[bit], style, color=color, linewidth=0.8,
                      label=f"b{bit[1]}, {corner}")
    axis.set_yscale("log")
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("resistance (Ohm)")
    axis.legend(fontsize=6, ncol=3)
    save(fig, out / "gate_resistance.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_folder", help="the configuration's folder of a sign-off run, e.g. build/signoff/luzdriftsar")
    parser.add_argument("--run", required=True, help="the run's name for the captions, e.g. 'CI abc1234'")
    parser.add_argument("--out", default=str(Path(__file__).resolve().parent))
    arguments = parser.parse_args()
    spec, out = Path(arguments.run_folder) / "spec", Path(arguments.out)
    for draw in (transfer, dnl, spectrum, wakeup, gate_resistance):
        draw(spec, out, arguments.run)


if __name__ == "__main__":
    main()
