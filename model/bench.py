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
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spidra_model as model  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("th", "dac_drv", "dac_core", "cmp", "nol")
CARRY_CODES = (0, 31, 32, 511, 512, 1023)
PARAMETER_CODE = 16
CARRY_CODES_12 = (0, 127, 128, 2047, 2048, 4095)
PARAMETER_CODES_12 = (2, 64, 2112)           # 16C in step 0, in step 1, in step 2 over step 1's
LEAD_IN_CODE = 0
SAMPLE_INPUTS = (0.05, 0.25, 0.45)
YIELD_DRAWS = 1000
YIELD_SEED = 20261224
SINE_POINTS = 4096
SINE_CYCLES = 127
SINE_SEED = 7
SINE_POINTS_12 = 8192
SINE_CYCLES_12 = 251
TARGET_YIELD_PCT = 99.0
AREA_STEPS = 12
NGSPICE_MINUTES = 20
DECKS_AT_ONCE = 4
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
def word_sources(events):
    """pwl sources of the five word bits, from (time in ns, word) events in time order.
    Each bit changes only where it differs from its last value, with a 1 ns edge."""
    lines = []
    for bit in range(5):
        points = ["0 0"]
        level = 0
        for time_ns, word in events:
            value = (int(word) >> bit) & 1
            if value != level:
                points.append(f"{time_ns}n {'{vdd}' if level else 0}")
                points.append(f"{time_ns + 1}n {'{vdd}' if value else 0}")
                level = value
        lines.append(f"Vw{bit} w{bit}_s 0 pwl({' '.join(points)})")
    return lines


def level_deck(runner, codes):
    """levels.sp with word sources and strobes for the codes, 1 us each."""
    lines = [(ROOT / "model" / "levels.sp").read_text(), "* words: LSB word at 1000k+378 ns, MSB word at 1000k+878 ns"]
    events = []
    for index, code in enumerate(codes):
        events += [(1000 * index + 378, code & 31), (1000 * index + 878, (code >> 5) & 31)]
    lines += word_sources(events)

    lines.append(f".tran 1n {1000 * len(codes) + 150}n 0 2n")
    for index, code in enumerate(codes):
        lines.append(f".meas tran first_{index} find v(vdac) at={1000 * index + 625}n")
        lines.append(f".meas tran second_{index} find v(vdac) at={1000 * index + 1125}n")
    names = [f"{kind}_{index}" for index in range(len(codes)) for kind in ("first", "second")]
    return runner.deck("\n".join(lines)), names


def three_step_deck(runner, codes):
    """levels.sp in its three-step sequence, 1.5 us a code: the words {F, 000}, L and
    M at 1500k+378, +878 and +1378 ns, each step's level read in its share clock."""
    bits = np.stack(model.step_words(np.asarray(codes)), axis=1)      # code, step, bit
    words = (bits << np.arange(5)).sum(axis=2)
    lines = [(ROOT / "model" / "levels.sp").read_text()]
    lines += word_sources([(1500 * index + 500 * step + 378, words[index, step])
                           for index in range(len(codes)) for step in range(3)])

    # With a 2 ns or 1 ns maximum step the run stopped at fast with a collapsed step
    # on vdd, 2.7 ns after a share edge of step 1 while the tail is off.
    lines.append(f".tran 0.5n {1500 * len(codes) + 150}n 0 0.5n")
    kinds = ("first", "second", "third")
    for index in range(len(codes)):
        for step, kind in enumerate(kinds):
            lines.append(f".meas tran {kind}_{index} find v(vdac) at={1500 * index + 500 * step + 625}n")
    names = [f"{kind}_{index}" for index in range(len(codes)) for kind in kinds]
    return runner.deck("\n".join(lines), {"steps": 3}), names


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

    # The decks are written first, the longest first, and run side by side with
    # one ngspice thread each.
    decks = {}

    # Three-step levels in two runs, the 12-bit carries and a 16C step in each step
    # over code 0. The first code after the operating point reads its cleared step
    # about 80 uV above every later code 0 at typ, since no trial precedes it, so
    # each run starts with a lead-in code that is left out.
    codes_carries = [LEAD_IN_CODE] + list(CARRY_CODES_12)
    codes_steps = [LEAD_IN_CODE, 0] + list(PARAMETER_CODES_12)
    decks["levels_12bit"] = three_step_deck(runner, codes_carries)
    decks["steps_12bit"] = three_step_deck(runner, codes_steps)

    # comparator noise, the cmp_noise bench itself
    decks["noise"] = (runner.deck((ROOT / "benches" / "cmp_noise.sp").read_text()),
                      ["input_noise_mv", "input_noise_boost_mv"])

    # levels: the carries, then the parameter code
    codes_10bit = list(CARRY_CODES) + [PARAMETER_CODE]
    decks["levels"] = level_deck(runner, codes_10bit)

    # unit and hold capacitance at the corner
    decks["capacitance"] = capacitance_deck(runner, (unit_side, unit_side), hold_size)

    # hold pedestal and drift at three inputs
    th_deck = (ROOT / "benches" / "th.sp").read_text()
    for index, vsample in enumerate(SAMPLE_INPUTS):
        decks[f"hold_{index}"] = (runner.deck(th_deck, {"vsample": vsample, "vafter": 0}),
                                  ["held", "later"])

    with ThreadPoolExecutor(max_workers=DECKS_AT_ONCE) as pool:
        futures = {name: pool.submit(runner.run, name, text, names)
                   for name, (text, names) in decks.items()}
        runs = {name: future.result() for name, future in futures.items()}

    capacitance = runs["capacitance"]
    levels = runs["levels"]
    first = {code: levels[f"first_{index}"] for index, code in enumerate(codes_10bit)}
    second = {code: levels[f"second_{index}"] for index, code in enumerate(codes_10bit)}

    vref = float(environment["SIGNOFF_VREF"])
    unit = capacitance["unit_f"]
    step = first[PARAMETER_CODE] - first[0]
    if step <= 0:
        raise BenchError(f"cleared step of word {PARAMETER_CODE} did not rise ({step:.3g} V)")
    msb_group = 16 * unit + array["group_wiring_f"][4]
    total = vref * msb_group / step
    held = (second[PARAMETER_CODE] - second[0]) / step

    def three_step_levels(run, codes):
        return {code: [run[f"{kind}_{index}"] for kind in ("first", "second", "third")]
                for index, code in enumerate(codes) if index > 0}

    carries = three_step_levels(runs["levels_12bit"], codes_carries)
    level = three_step_levels(runs["steps_12bit"], codes_steps)
    rises = [level[2][0] - level[0][0], level[64][1] - level[0][1], level[2112][2] - level[64][2]]
    if min(rises) <= 0:
        raise BenchError(f"a 16C step of the three-step run did not rise ({min(rises):.3g} V)")
    step_totals = [vref * msb_group / rise for rise in rises]
    step_held = [(level[2][1] - level[0][1]) / rises[0], (level[64][2] - level[0][2]) / rises[1]]
    step_offsets = [level[0][0], level[0][1] - step_held[0] * level[0][0],
                    level[0][2] - step_held[1] * level[0][1]]

    pedestal, droop = [], []
    for index, vsample in enumerate(SAMPLE_INPUTS):
        hold = runs[f"hold_{index}"]
        pedestal.append(hold["held"] - vsample)
        droop.append((hold["later"] - hold["held"]) / 10e-6)
    noise = runs["noise"]

    parameters = {
        "vref_v":                   vref,
        "temperature_c":            float(environment["SIGNOFF_TEMP"]),
        "unit_f":                   unit,
        "unit_area_um2":            array["unit_area_um2"],
        "ct_area_um2":              array["ct_area_um2"],
        "mismatch_coefficient":     coefficient,
        "group_wiring_f":           array["group_wiring_f"],
        "coupling_f":               array["coupling_f"],
        "total_f":                  total,
        "held_ratio":               held,
        "first_offset_v":           first[0],
        "second_offset_v":          second[0] - held * first[0],
        "hold_f":                   capacitance["hold_f"],
        "pedestal_v":               pedestal,
        "droop_v_per_s":            droop,
        "sample_inputs_v":          list(SAMPLE_INPUTS),
        "comparator_noise_v":       noise["input_noise_mv"] * 1e-3,
        "comparator_noise_boost_v": noise["input_noise_boost_mv"] * 1e-3,
        "step_total_f":             step_totals,
        "step_held_ratio":          step_held,
        "step_offset_v":            step_offsets,
    }
    transistor = {code: second[code] for code in CARRY_CODES}
    transistor_12bit = {code: carries[code][2] for code in CARRY_CODES_12}
    return parameters, transistor, transistor_12bit


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def area_for_yield(converter, errors, target):
    """Unit area at which the 12-bit yield reaches the target, by bisection on the
    logarithm of the area, or None when 256 times the area does not reach it. The
    draws stay fixed and scale as 1/sqrt(area), the kit's mismatch law, while the
    array's nominal ratios and every other parameter stay."""
    area = converter.parameters["unit_area_um2"]

    def passes(factor):
        return model.yield_12bit(converter, errors / math.sqrt(factor))[0] >= target

    if passes(1.0):
        return area
    low, high = 0.0, 2.0
    while not passes(2.0 ** high):
        low, high = high, high + 2.0
        if high > 8:
            return None
    for _ in range(AREA_STEPS):
        middle = (low + high) / 2
        low, high = (low, middle) if passes(2.0 ** middle) else (middle, high)
    return area * 2.0 ** high


def figures(parameters, transistor, transistor_12bit):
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

    # 12-bit mode: step ratios, as p and q - c of each step
    lsb_12 = parameters["vref_v"] / model.CODES_12
    wiring = result["wiring"]
    for step, total in enumerate(parameters["step_total_f"]):
        result[f"p_step{step}_12bit"] = total / parameters["unit_f"] - model.UNITS - wiring
    for step, (ratio, total) in enumerate(zip(parameters["step_held_ratio"],
                                              parameters["step_total_f"][1:]), start=1):
        result[f"q_minus_c_step{step}_12bit"] = ratio * total / parameters["unit_f"] - 1
    for step, offset in enumerate(parameters["step_offset_v"]):
        result[f"offset_step{step}_12bit_lsb"] = offset / lsb_12

    # 12-bit carries: model against the three-step levels of the same run
    predicted = converter.levels_12bit(list(CARRY_CODES_12))[0]
    model_carries = model.carry_dnl_12bit(dict(zip(CARRY_CODES_12, predicted)))
    transistor_carries = model.carry_dnl_12bit(transistor_12bit)
    for code in (127, 2047):
        result[f"transistor_dnl_{code}_12bit_lsb"] = transistor_carries[code]
        result[f"model_dnl_{code}_12bit_lsb"] = model_carries[code]
    result["carry_dnl_12bit_error_lsb"] = abs(model.worst_magnitude(
        model_carries[code] - transistor_carries[code] for code in (127, 2047)))

    # 12-bit nominal array, hold drift over the conversion and mismatch draws
    times = model.trial_times_12bit()
    drift = np.polyval(converter.droop, 0.25)
    result["hold_drift_12bit_lsb"] = drift * (times[-1] - times[0]) / lsb_12
    edges, widths = model.transitions_12bit(converter)
    inl, dnl = model.endpoint_linearity(edges)
    result["nominal_inl_12bit_lsb"] = model.worst_magnitude(inl[0])
    result["nominal_dnl_12bit_lsb"] = model.worst_magnitude(dnl[0])
    result["nominal_missing_codes_12bit"] = int((widths[0, 1:-1] <= 0).sum())
    errors = converter.draw_errors(YIELD_DRAWS, YIELD_SEED)
    percent, worst, missing = model.yield_12bit(converter, errors)
    result["yield_12bit_pct"] = percent
    result["draws_worst_inl_12bit_lsb"] = worst
    result["draws_missing_codes_12bit"] = missing
    area = area_for_yield(converter, errors, TARGET_YIELD_PCT)
    if area is not None:
        result["unit_area_for_99pct_12bit_um2"] = area

    # the same draws on an ideal array: mismatch alone
    ideal = model.Converter(model.ideal_array(parameters))
    result["ideal_array_yield_12bit_pct"] = model.yield_12bit(ideal, errors)[0]
    area = area_for_yield(ideal, errors, TARGET_YIELD_PCT)
    if area is not None:
        result["ideal_array_area_for_99pct_12bit_um2"] = area

    # coherent sine, 12-bit mode, boost high
    codes = model.sine_record_12bit(converter, SINE_POINTS_12, SINE_CYCLES_12, SINE_SEED)
    result["sndr_12bit_db"] = model.sndr_db(codes, SINE_CYCLES_12)
    result["enob_12bit_bits"] = (result["sndr_12bit_db"] - 1.76) / 6.02
    result["comparator_noise_boost_mv"] = parameters["comparator_noise_boost_v"] * 1e3
    result["dac_ktc_noise_12bit_uv"] = model.level_noise_12bit(converter) * 1e6
    return result


def main():
    environment = dict(os.environ)
    runner = Runner(environment)
    parameters, transistor, transistor_12bit = measure(runner, environment)
    (runner.folder / "parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    # the model reads its parameters back from the file, as the tests do
    parameters = model.load_parameters(runner.folder / "parameters.json")
    result = figures(parameters, transistor, transistor_12bit)

    print(f"Spidra model at corner {environment.get('SIGNOFF_CORNER', '?')}, "
          f"{environment['SIGNOFF_VDD']} V, {environment['SIGNOFF_TEMP']} C: every figure below "
          "comes from the model, except transistor_dnl_*, the extracted array's levels in this run")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    for name, array in (("unit_area_for_99pct_12bit_um2", "the modelled array"),
                        ("ideal_array_area_for_99pct_12bit_um2", "an ideal array")):
        if name not in result:
            print(f"no unit area up to 256 times {parameters['unit_area_um2']:g} um2 gives {array} "
                  f"a 12-bit yield of {TARGET_YIELD_PCT:g} %, so {name} is not printed")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model.ModelError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
