#!/usr/bin/env python3
# ============================================================================
# plot_datasheet.py  -  Curves of the datasheet from a sign-off run
# ============================================================================
# Usage: plot_datasheet.py SPEC_FOLDER POWER_FOLDER OUTPUT_FOLDER
# SPEC_FOLDER is the spec/ folder of a `signoff run signoff/spidra.toml`, and
# POWER_FOLDER the spec/ folder of `make power`. Every value is read from the
# runs' logs and the model's parameter files, and a missing one stops the script.

import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import spidra_model as model  # noqa: E402

CORNERS = ("typ", "slow", "fast")
SIZE = (5.0, 3.2)


def figures(path, names):
    try:
        return bench.read_figures(Path(path).read_text(), names)
    except (OSError, bench.BenchError) as error:
        sys.exit(f"plot_datasheet: {path}: {error}")


def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(Path(folder) / name, dpi=110)
    plt.close(figure)


# ---------------------------------------------------------------------------
# DNL and INL of the model at typical, transistor carries marked
# ---------------------------------------------------------------------------
def linearity(spec, output):
    run = Path(spec) / "model" / "typ"
    converter = model.Converter(model.load_parameters(run / "parameters.json"))
    carries = figures(run / "command.log", ["transistor_dnl_31_lsb", "transistor_dnl_511_lsb"])
    edges, _ = model.transitions(converter)
    inl, dnl = model.endpoint_linearity(edges)

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.2))
    top.plot(np.arange(1, 1023), dnl[0], lw=0.6, label="model")
    top.plot([31, 511], [carries["transistor_dnl_31_lsb"], carries["transistor_dnl_511_lsb"]],
             "o", mfc="none", color="C3", label="transistors, extracted core")
    top.set_ylabel("DNL (LSB)")
    top.legend(fontsize=7, loc="lower right")
    bottom.plot(np.arange(1, 1024), inl[0], lw=0.6)
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title("10-bit mode, typ, nominal array", fontsize=9)
    save(figure, output, "linearity.png")


# ---------------------------------------------------------------------------
# Comparator noise density at three inputs
# ---------------------------------------------------------------------------
def noise(spec, output):
    figure, axes = plt.subplots(figsize=SIZE)
    for unit, label in enumerate(("0 V", "0.25 V", "0.5 V")):
        path = Path(spec) / "cmp_noise" / "typ" / f"preamp_density_{unit}.txt"
        try:
            data = np.loadtxt(path)
        except (OSError, ValueError) as error:
            sys.exit(f"plot_datasheet: {path}: {error}")
        if data.ndim != 2 or data.shape[1] < 2 or not np.all(data[:, 1] > 0):
            sys.exit(f"plot_datasheet: {path} holds no density")
        axes.loglog(data[:, 0], data[:, 1] * 1e9, lw=0.8, label=f"input at {label}")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output density / gain (nV/rtHz)")
    axes.set_title("preamplifier, .noise at typ", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(True, which="major", lw=0.3)
    save(figure, output, "noise_density.png")


# ---------------------------------------------------------------------------
# Analog power by block at typical, 10-bit mode
# ---------------------------------------------------------------------------
def power(power_spec, output):
    names = ["th_power_uw", "nol_power_uw", "drv_power_uw", "cmp_power_uw", "analog_power_uw"]
    values = figures(Path(power_spec) / "adc_power" / "typ" / "run.log", names)
    labels = ["th", "nol", "dac_drv\n(vdd and vref)", "cmp"]
    parts = [values[name] for name in names[:4]]

    figure, axes = plt.subplots(figsize=SIZE)
    bars = axes.bar(labels, parts, color="C0")
    axes.bar_label(bars, fmt="%.2f", fontsize=7)
    axes.set_ylabel("power (uW)")
    axes.set_title(f"analog power by block, typ, 10-bit mode: {values['analog_power_uw']:.2f} uW",
                   fontsize=9)
    save(figure, output, "power_blocks.png")


# ---------------------------------------------------------------------------
# Code tests in both modes at the three corners
# ---------------------------------------------------------------------------
def expected_5bit(deck):
    """The 5-bit code expected of each conversion, from the deck's wrong_codes line."""
    pairs = re.findall(r"abs\(code(\d+)-(\d+)\)", Path(deck).read_text())
    if len(pairs) != 16:
        sys.exit(f"plot_datasheet: {deck}: {len(pairs)} expected codes, not 16")
    return [int(code) // 32 for _, code in sorted(pairs, key=lambda pair: int(pair[0]))]


def codes(spec, output):
    targets_10bit = [31, 32, 511, 512]
    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]))
    highest = 1

    for offset, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        expected = expected_5bit(Path(spec) / "adc5" / corner / "run.sp")
        names = [f"code{index}" for index in range(1, 17)]
        found = figures(Path(spec) / "adc5" / corner / "run.log", names)
        error = [found[name] / 32 - code for name, code in zip(names, expected)]
        left.plot(np.array(expected) + offset, error, "o", ms=3, label=corner)

        found = figures(Path(spec) / "adc10" / corner / "run.log", [f"code_{code}" for code in targets_10bit])
        line = [found[f"code_{code}"] - code for code in targets_10bit]
        found = figures(Path(spec) / "adc10_raw" / corner / "run.log", [f"raw_{code}" for code in targets_10bit])
        raw = [found[f"raw_{code}"] - code for code in targets_10bit]
        positions = np.arange(4) + offset
        right.plot(positions, line, "o", ms=3, color=f"C{CORNERS.index(corner)}", label=corner)
        right.plot(positions, raw, "x", ms=4, color=f"C{CORNERS.index(corner)}")
        highest = max(highest, *raw)

    left.set_xlabel("5-bit code centre")
    left.set_ylabel("returned - expected (codes)")
    left.set_ylim(-1.5, 1.5)
    left.set_title("5-bit mode, 250 kS/s", fontsize=9)
    left.legend(fontsize=7)
    right.set_xticks(range(4), [str(code) for code in targets_10bit])
    right.set_xlabel("10-bit code centre")
    right.set_ylim(-1.5, highest + 0.5)
    right.set_title("10-bit: o endpoint line, x ideal centre", fontsize=9)
    for axes in (left, right):
        axes.axhline(0, color="0.6", lw=0.5)
    save(figure, output, "code_tests.png")


# ---------------------------------------------------------------------------
# 12-bit mode: the model's INL at typical and the adc12 codes
# ---------------------------------------------------------------------------
def linearity_12bit(spec, output):
    run = Path(spec) / "model" / "typ"
    converter = model.Converter(model.load_parameters(run / "parameters.json"))
    carries = figures(run / "command.log",
                      ["transistor_dnl_127_12bit_lsb", "transistor_dnl_2047_12bit_lsb"])
    edges, _ = model.transitions_12bit(converter)
    inl, dnl = model.endpoint_linearity(edges)
    targets = [127, 128, 2047, 2048]

    figure, (left, right) = plt.subplots(1, 2, figsize=(SIZE[0] * 1.3, SIZE[1]),
                                         gridspec_kw={"width_ratios": [2, 1]})
    left.plot(np.arange(1, 4096), inl[0], lw=0.5, label="model INL")
    left.plot([127, 2047], [carries["transistor_dnl_127_12bit_lsb"],
                            carries["transistor_dnl_2047_12bit_lsb"]],
              "o", mfc="none", color="C3", label="carry DNL, transistors")
    left.set_xlabel("code")
    left.set_ylabel("LSB (12-bit)")
    left.set_title("12-bit mode, typ, nominal array", fontsize=9)
    left.legend(fontsize=7)

    for offset, corner in zip((-0.2, 0.0, 0.2), CORNERS):
        found = figures(Path(spec) / "adc12" / corner / "run.log",
                        [f"code_{code}" for code in targets])
        error = [found[f"code_{code}"] - code for code in targets]
        right.plot(np.arange(4) + offset, error, "o", ms=3, label=corner)
    right.set_xticks(range(4), [str(code) for code in targets])
    right.set_xlabel("code centre on the line")
    right.set_ylabel("returned - expected (codes)")
    right.set_title("adc12, whole converter", fontsize=9)
    right.axhline(0, color="0.6", lw=0.5)
    right.legend(fontsize=7)
    save(figure, output, "linearity_12bit.png")


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_datasheet.py SPEC_FOLDER POWER_FOLDER OUTPUT_FOLDER")
    spec, power_spec, output = sys.argv[1:]
    linearity(spec, output)
    noise(spec, output)
    power(power_spec, output)
    codes(spec, output)
    linearity_12bit(spec, output)


if __name__ == "__main__":
    main()
