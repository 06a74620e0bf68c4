#!/usr/bin/env python3
# ============================================================================
# bench.py  -  Model parameters from block runs, model figures
# ============================================================================

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spidra_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("th", "dac_drv", "dac_core", "cmp", "nol")
CARRY_CODES = (0, 31, 32, 511, 512, 1023)
PARAMETER_CODE = 16
SAMPLE_INPUTS = (0.05, 0.25, 0.45)
YIELD_DRAWS = 1000
YIELD_SEED = 20261224
SINE_POINTS = 4096
SINE_CYCLES = 127
SINE_SEED = 7
NGSPICE_MINUTES = 20
MISMATCH_LIBRARY = "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------------------
def read_figures(text, names):
    """The named figures of an ngspice log, first value of each line."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"figures missing from the run: {' '.join(missing)}")
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"figure {name} is {value}")
    return found


class Runner:
    def __init__(self, environment):
        try:
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
        except KeyError as error:
            raise BenchError(f"{error.args[0]} is not set") from None
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")

        # The corner's own .param lines come last, as the deck's defaults precede them.
        self.corner_parameters = [line for line in self.header.read_text().splitlines()
                                  if line.lower().startswith(".param")]

    def deck(self, text, overrides=None):
        """A deck of the project on this corner's models and netlist."""
        title, _, body = text.partition("\n")
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        for line in body.splitlines():
            words = line.split()
            if words and words[0].lower() == ".include" and "$ROOT/spice/" in line:
                if Path(words[1]).stem in CELLS:
                    continue
                line = line.replace("$ROOT", str(ROOT))
            if words and words[0].lower() == ".end":
                break
            lines.append(line)
        lines += self.corner_parameters
        for name, value in (overrides or {}).items():
            lines.append(f".param {name}={value}")
        lines.append(".end")
        return "\n".join(lines) + "\n"

    def run(self, name, text, names):
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                    text=True, timeout=NGSPICE_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice did not finish in {NGSPICE_MINUTES} minutes") from None
        log.write_text(result.stdout)
        if result.returncode != 0:
            raise BenchError(f"{name}: ngspice exited with {result.returncode}, see {log}")
        errors = [line for line in result.stdout.splitlines()
                  if re.match(r"\s*(error|fatal)", line, re.IGNORECASE)]
        if errors:
            raise BenchError(f"{name}: {errors[0].strip()}")
        return read_figures(result.stdout, names)


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------
def level_deck(runner, codes):
    """levels.sp with word sources and strobes for the codes, 1 us each."""
    lines = [(ROOT / "model" / "levels.sp").read_text(), "* words: LSB word at 1000k+378 ns, MSB word at 1000k+878 ns"]
    for bit in range(5):
        points = ["0 0"]
        level = 0
        for index, code in enumerate(codes):
            for time_ns, value in ((1000 * index + 378, (code >> bit) & 1),
                                   (1000 * index + 878, (code >> (bit + 5)) & 1)):
                if value != level:
                    points.append(f"{time_ns}n {'{vdd}' if level else 0}")
                    points.append(f"{time_ns + 1}n {'{vdd}' if value else 0}")
                    level = value
        lines.append(f"Vw{bit} w{bit}_s 0 pwl({' '.join(points)})")

    lines.append(f".tran 1n {1000 * len(codes) + 150}n 0 2n")
    for index, code in enumerate(codes):
        lines.append(f".meas tran first_{index} find v(vdac) at={1000 * index + 625}n")
        lines.append(f".meas tran second_{index} find v(vdac) at={1000 * index + 1125}n")
    names = [f"{kind}_{index}" for index in range(len(codes)) for kind in ("first", "second")]
    return runner.deck("\n".join(lines)), names


def capacitance_deck(runner, unit, hold):
    body = f"""Spidra model: unit and hold capacitance
Vunit unit 0 dc 0 ac 1
Xunit unit 0 cap_cmim w={unit[0]:.4g} l={unit[1]:.4g}
Vhold hold 0 dc 0 ac 1
Xhold hold 0 cap_cmim w={hold[0]:.4g} l={hold[1]:.4g}
.control
ac lin 1 1meg 1meg
let unit_f = abs(imag(i(vunit)))/(2*pi*1e6)
let hold_f = abs(imag(i(vhold)))/(2*pi*1e6)
print unit_f hold_f
.endc
"""
    return runner.deck(body), ["unit_f", "hold_f"]


# ---------------------------------------------------------------------------
# Parameters from the runs
# ---------------------------------------------------------------------------
def measure(runner, environment):
    netlist = runner.netlist.read_text()
    array = model.read_array(netlist)
    hold_size = model.read_hold_capacitor(netlist)
    unit_side = math.sqrt(array["unit_area_um2"]) * 1e-6

    pdk = environment.get("PDK_ROOT")
    if not pdk:
        raise BenchError("PDK_ROOT is not set")
    try:
        library = (Path(pdk) / MISMATCH_LIBRARY).read_text()
    except OSError as error:
        raise BenchError(f"kit mismatch library: {error}") from None
    coefficient = model.read_mismatch_coefficient(library)

    # unit and hold capacitance at the corner
    deck, names = capacitance_deck(runner, (unit_side, unit_side), hold_size)
    capacitance = runner.run("capacitance", deck, names)

    # levels: the carries, then the parameter code
    codes = list(CARRY_CODES) + [PARAMETER_CODE]
    deck, names = level_deck(runner, codes)
    levels = runner.run("levels", deck, names)
    first = {code: levels[f"first_{index}"] for index, code in enumerate(codes)}
    second = {code: levels[f"second_{index}"] for index, code in enumerate(codes)}

    vref = float(environment["SIGNOFF_VREF"])
    unit = capacitance["unit_f"]
    step = first[PARAMETER_CODE] - first[0]
    if step <= 0:
        raise BenchError(f"cleared step of word {PARAMETER_CODE} did not rise ({step:.3g} V)")
    total = vref * (16 * unit + array["group_wiring_f"][4]) / step
    held = (second[PARAMETER_CODE] - second[0]) / step

    # hold pedestal and drift at three inputs
    th_deck = (ROOT / "benches" / "th.sp").read_text()
    pedestal, droop = [], []
    for index, vsample in enumerate(SAMPLE_INPUTS):
        deck = runner.deck(th_deck, {"vsample": vsample, "vafter": 0})
        hold = runner.run(f"hold_{index}", deck, ["held", "later"])
        pedestal.append(hold["held"] - vsample)
        droop.append((hold["later"] - hold["held"]) / 10e-6)

    # comparator noise, the cmp_noise bench itself
    noise_deck = runner.deck((ROOT / "benches" / "cmp_noise.sp").read_text())
    noise = runner.run("noise", noise_deck, ["input_noise_mv"])

    parameters = {
        "vref_v":               vref,
        "temperature_c":        float(environment["SIGNOFF_TEMP"]),
        "unit_f":               unit,
        "unit_area_um2":        array["unit_area_um2"],
        "mismatch_coefficient": coefficient,
        "group_wiring_f":       array["group_wiring_f"],
        "coupling_f":           array["coupling_f"],
        "total_f":              total,
        "held_ratio":           held,
        "first_offset_v":       first[0],
        "second_offset_v":      second[0] - held * first[0],
        "hold_f":               capacitance["hold_f"],
        "pedestal_v":           pedestal,
        "droop_v_per_s":        droop,
        "sample_inputs_v":      list(SAMPLE_INPUTS),
        "comparator_noise_v":   noise["input_noise_mv"] * 1e-3,
    }
    transistor = {code: second[code] for code in CARRY_CODES}
    return parameters, transistor


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def figures(parameters, transistor):
    converter = model.Converter(parameters)
    lsb = parameters["vref_v"] / model.CODES
    result = dict(converter.ratios())
    result["reset_injection_lsb"] = parameters["first_offset_v"] / lsb
    result["share_injection_lsb"] = parameters["second_offset_v"] / lsb

    # carries: model against transistors, same endpoint line
    predicted = converter.levels(list(CARRY_CODES))[0]
    model_carries = model.carry_dnl(dict(zip(CARRY_CODES, predicted)))
    transistor_carries = model.carry_dnl(transistor)
    for code in (31, 511):
        result[f"transistor_dnl_{code}_lsb"] = transistor_carries[code]
        result[f"model_dnl_{code}_lsb"] = model_carries[code]
    result["carry_dnl_error_lsb"] = abs(model.worst_magnitude(
        model_carries[code] - transistor_carries[code] for code in (31, 511)))
    result["gain_error_lsb"] = (predicted[4] - parameters["vref_v"] / 2) / lsb

    # nominal array and mismatch draws
    edges, widths = model.transitions(converter)
    inl, dnl = model.endpoint_linearity(edges)
    result["nominal_inl_lsb"] = model.worst_magnitude(inl[0])
    result["nominal_dnl_lsb"] = model.worst_magnitude(dnl[0])
    percent, inl, widths = model.yield_percent(converter, YIELD_DRAWS, YIELD_SEED)
    result["yield_pct"] = percent
    result["draws_worst_inl_lsb"] = np.abs(inl).max()
    result["draws_missing_codes"] = int((widths <= 0).sum())

    # coherent sine, 10-bit mode
    codes = model.sine_record(converter, SINE_POINTS, SINE_CYCLES, SINE_SEED)
    result["sndr_db"] = model.sndr_db(codes, SINE_CYCLES)
    result["enob_bits"] = (result["sndr_db"] - 1.76) / 6.02
    result["comparator_noise_mv"] = parameters["comparator_noise_v"] * 1e3
    result["dac_ktc_noise_uv"] = model.level_noise(converter) * 1e6
    return result


def main():
    environment = dict(os.environ)
    runner = Runner(environment)
    parameters, transistor = measure(runner, environment)
    (runner.folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    # the model reads its parameters back from the file, as the tests do
    parameters = model.load_parameters(runner.folder / "parameters.json")
    result = figures(parameters, transistor)

    print(f"Spidra model at corner {environment.get('SIGNOFF_CORNER', '?')}, "
          f"{environment['SIGNOFF_VDD']} V, {environment['SIGNOFF_TEMP']} C: every figure below "
          "comes from the model, except transistor_dnl_*, the extracted array's levels in this run")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
