# ============================================================================
# spidra_model.py  -  Two-step SAR converter model
# ============================================================================

import json
import math
import re

import numpy as np

BOLTZMANN = 1.380649e-23
BITS = 10
CODES = 1 << BITS
GROUP_UNITS = np.array([1, 2, 4, 8, 16])     # bp0 .. bp4
UNITS = 32                                   # 31 array units and Ct
CLOCK_S = 250e-9


class ModelError(Exception):
    pass


# ---------------------------------------------------------------------------
# SPICE values and netlists
# ---------------------------------------------------------------------------
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_value(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def subcircuit_lines(netlist_text, name):
    """Element lines of one .subckt, continuation lines joined."""
    joined = []
    for line in netlist_text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    body = None
    for line in joined:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and body is not None:
            break
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            body = []
        elif words[0].lower() == ".ends" and body is not None:
            return body
        elif body is not None:
            body.append(words)
    raise ModelError(f"subcircuit {name} not found or not closed")


def instance_size(words):
    sizes = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            sizes[key.lower()] = value
    if "w" not in sizes or "l" not in sizes:
        raise ModelError(f"instance {words[0]} has no w and l")
    return spice_value(sizes["w"]), spice_value(sizes["l"])


def read_array(netlist_text):
    """Units, Ct and wiring of dac_core, as drawn or as a schematic."""
    lines = subcircuit_lines(netlist_text, "dac_core")
    counts = np.zeros(5, dtype=int)
    wiring = np.zeros(5)
    coupling = 0.0
    areas = set()
    terminating = 0

    for words in lines:
        element = words[0].lower()
        nodes = [word.lower() for word in words[1:3]]
        if element.startswith("x") and len(words) > 3 and words[3].lower() == "cap_cmim":
            width, length = instance_size(words)
            if nodes == ["vss", "vss"]:
                continue
            areas.add(round(width * length * 1e12, 6))
            if nodes[0] == "vdac" and re.fullmatch(r"bp[0-4]", nodes[1]):
                counts[int(nodes[1][2])] += 1
            elif nodes == ["ct_top", "ct_bot"]:
                terminating += 1
            else:
                raise ModelError(f"capacitor {words[0]} on {nodes} is not a unit of the array")
        elif element.startswith("c") and len(words) > 3:
            pair = set(nodes)
            value = spice_value(words[3])
            for group in range(5):
                if pair == {"vdac", f"bp{group}"}:
                    wiring[group] += value
            if pair == {"vdac", "ct_top"}:
                coupling += value

    if list(counts) != list(GROUP_UNITS) or terminating != 1:
        raise ModelError(f"array groups {list(counts)} and {terminating} Ct, expected 1 2 4 8 16 and 1")
    if len(areas) != 1:
        raise ModelError(f"units of unequal area {sorted(areas)}")
    return {"unit_area_um2": areas.pop(), "group_wiring_f": wiring.tolist(),
            "coupling_f": coupling}


def read_hold_capacitor(netlist_text):
    for words in subcircuit_lines(netlist_text, "th"):
        if words[0].lower() == "xchold":
            width, length = instance_size(words)
            return width, length
    raise ModelError("th has no XChold")


def read_mismatch_coefficient(library_text):
    """sigma(dC/C) times sqrt(area in um2), from the kit's cap_cmim mismatch line."""
    lines = subcircuit_lines(library_text, "cap_cmim")
    for words in lines:
        line = " ".join(words)
        match = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*([0-9.eE+-]+)\s*,", line)
        if match:
            return float(match.group(1))
    raise ModelError("no agauss mismatch line in cap_cmim")


# ---------------------------------------------------------------------------
# Parameters
# ---------------------------------------------------------------------------
PARAMETERS = {
    "vref_v":                 "reference",
    "temperature_c":          "temperature",
    "unit_f":                 "unit capacitance, ac run",
    "unit_area_um2":          "unit area, netlist",
    "mismatch_coefficient":   "sigma(dC/C) sqrt(um2), kit",
    "group_wiring_f":         "bp to vdac wiring per group, netlist",
    "coupling_f":             "ct_top to vdac wiring, netlist",
    "total_f":                "capacitance on vdac in a share clock, dac run",
    "held_ratio":             "Ct charge carried into the next step, dac run",
    "first_offset_v":         "level of a cleared step at word 0, dac run",
    "second_offset_v":        "level of a shared step at words 0 and 0 less the held part, dac run",
    "hold_f":                 "hold capacitance, ac run",
    "pedestal_v":             "pedestal at the three sampled inputs, th runs",
    "droop_v_per_s":          "hold node drift at the three sampled inputs, th runs",
    "sample_inputs_v":        "the three sampled inputs",
    "comparator_noise_v":     "comparator input-referred noise, cmp_noise",
}


def load_parameters(path):
    try:
        with open(path) as handle:
            parameters = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"parameter file {path}: {error}") from None
    if not isinstance(parameters, dict):
        raise ModelError(f"parameter file {path} is not a table")

    for key in PARAMETERS:
        if key not in parameters:
            raise ModelError(f"parameter {key} missing from {path}")
        values = np.atleast_1d(np.asarray(parameters[key], dtype=object))
        for value in values:
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"parameter {key} = {parameters[key]!r} is not a number")
    for key, size in (("group_wiring_f", 5), ("pedestal_v", 3), ("droop_v_per_s", 3),
                      ("sample_inputs_v", 3)):
        if len(np.atleast_1d(parameters[key])) != size:
            raise ModelError(f"parameter {key} needs {size} values")
    for key in ("unit_f", "unit_area_um2", "total_f", "hold_f", "vref_v"):
        if parameters[key] <= 0:
            raise ModelError(f"parameter {key} must be positive")
    return parameters


# ---------------------------------------------------------------------------
# Array levels
# ---------------------------------------------------------------------------
def code_words(codes):
    codes = np.asarray(codes)
    low = (codes[..., None] >> np.arange(5)) & 1
    high = (codes[..., None] >> (np.arange(5) + 5)) & 1
    return high, low


class Converter:
    """V1 = Vref sum(L C)/Ct + b1,  V2 = Vref sum(M C)/Ct + h V1 + b2, h = held ratio."""

    def __init__(self, parameters):
        self.parameters = parameters
        self.vref = parameters["vref_v"]
        self.unit = parameters["unit_f"]
        self.wiring = np.asarray(parameters["group_wiring_f"], dtype=float)
        self.total = parameters["total_f"]
        self.held = parameters["held_ratio"]
        self.first_offset = parameters["first_offset_v"]
        self.second_offset = parameters["second_offset_v"]
        self.sigma = parameters["mismatch_coefficient"] / math.sqrt(parameters["unit_area_um2"])
        self.temperature_k = parameters["temperature_c"] + 273.15

        inputs = np.asarray(parameters["sample_inputs_v"], dtype=float)
        self.pedestal = np.polyfit(inputs, np.asarray(parameters["pedestal_v"], dtype=float), 2)
        self.droop = np.polyfit(inputs, np.asarray(parameters["droop_v_per_s"], dtype=float), 2)

    # parasitic ratios in units, as in V = Vref/(32+p) (MSB + LSB (1+q-c)/(32+p)), with the
    # bottom-plate wiring to vdac counted in the groups and not in p
    def ratios(self):
        wiring = self.wiring.sum() / self.unit
        p = self.total / self.unit - UNITS - wiring
        c = self.parameters["coupling_f"] / self.unit
        q = self.held * self.total / self.unit - 1 + c
        return {"p": p, "q": q, "c": c, "wiring": wiring}

    def draw_errors(self, draws, seed):
        """Relative error of every unit, 31 array units then Ct, one row a draw."""
        rng = np.random.default_rng(seed)
        return rng.normal(0.0, self.sigma, size=(draws, UNITS))

    def capacitances(self, errors=None):
        """Group capacitances, total and held ratio for each draw."""
        if errors is None:
            errors = np.zeros((1, UNITS))
        errors = np.atleast_2d(errors)
        bounds = np.concatenate(([0], np.cumsum(GROUP_UNITS)))
        groups = np.stack([self.unit * (GROUP_UNITS[g] + errors[:, bounds[g]:bounds[g + 1]].sum(axis=1))
                           + self.wiring[g] for g in range(5)], axis=1)
        total = self.total + self.unit * errors.sum(axis=1)
        held = (self.held * self.total + self.unit * errors[:, -1]) / total
        return groups, total, held

    def levels(self, codes, errors=None, wide=True):
        """DAC level of each code, one row a draw. A 5-bit code is one cleared step."""
        groups, total, held = self.capacitances(errors)
        high, low = code_words(codes)
        scale = self.vref / total[:, None]
        if not wide:
            return scale * (low @ groups.T).T + self.first_offset
        first = scale * (low @ groups.T).T + self.first_offset
        return scale * (high @ groups.T).T + held[:, None] * first + self.second_offset

    # input-referred: the held value at decision time is vin + pedestal + droop t
    def held_value(self, vin, time_s):
        return vin + np.polyval(self.pedestal, vin) + np.polyval(self.droop, vin) * time_s

    def input_for(self, level, time_s):
        """Input whose held value equals level at time_s, by two fixed-point passes."""
        vin = level
        for _ in range(3):
            vin = level - np.polyval(self.pedestal, vin) - np.polyval(self.droop, vin) * time_s
        return vin


def trial_times(wide=True):
    """Strobe time of each trial after the sample, most significant first."""
    bits = BITS if wide else 5
    step_of_trial = 2 * np.arange(bits) + 1 if wide else np.arange(bits)
    return (2.5 + 2 * step_of_trial) * CLOCK_S


# ---------------------------------------------------------------------------
# Transfer function
# ---------------------------------------------------------------------------
def transitions(converter, errors=None, wide=True):
    """Lower input edge of codes 1 .. N-1 and the width of every code, one row a draw.

    Each code is bounded by the trial levels on its search path: from below by
    the trials that it kept, from above by those that it dropped.
    """
    bits = BITS if wide else 5
    count = 1 << bits
    codes = np.arange(count)
    times = trial_times(wide)
    draws = 1 if errors is None else np.atleast_2d(errors).shape[0]
    lower = np.full((draws, count), -np.inf)
    upper = np.full((draws, count), np.inf)

    for index, bit in enumerate(range(bits - 1, -1, -1)):
        trial = ((codes >> (bit + 1)) << (bit + 1)) | (1 << bit)
        edge = converter.input_for(converter.levels(trial, errors, wide), times[index])
        kept = (codes >> bit) & 1 == 1
        lower = np.where(kept, np.maximum(lower, edge), lower)
        upper = np.where(~kept, np.minimum(upper, edge), upper)

    return lower[:, 1:], upper - lower


def endpoint_linearity(edges):
    """INL of every edge and DNL of every inner code against the line through the end edges."""
    edges = np.atleast_2d(edges)
    lsb = (edges[:, -1] - edges[:, 0]) / (edges.shape[1] - 1)
    steps = np.arange(edges.shape[1])
    inl = (edges - edges[:, :1]) / lsb[:, None] - steps
    dnl = np.diff(edges, axis=1) / lsb[:, None] - 1
    return inl, dnl


def carry_dnl(levels):
    """DNL at 31-32 and 511-512 from the levels of codes 0, 31, 32, 511, 512 and 1023."""
    lsb = (levels[1023] - levels[0]) / 1023
    return {31: (levels[32] - levels[31]) / lsb - 1,
            511: (levels[512] - levels[511]) / lsb - 1}


def worst_magnitude(values):
    values = list(values)
    if not values:
        raise ModelError("no values to pick from")
    return max(values, key=abs)


def yield_percent(converter, draws, seed, inl_limit=1.0):
    errors = converter.draw_errors(draws, seed)
    edges, widths = transitions(converter, errors)
    inl, _ = endpoint_linearity(edges)
    passing = (np.abs(inl).max(axis=1) <= inl_limit) & (widths.min(axis=1) > 0)
    return 100.0 * passing.mean(), inl, widths


# ---------------------------------------------------------------------------
# Noise and spectrum
# ---------------------------------------------------------------------------
def level_noise(converter, wide=True):
    """Frozen kT/C noise on vdac at a decision: the reset of each step and Ct's sample."""
    groups, total, held = converter.capacitances()
    kt = BOLTZMANN * converter.temperature_k
    reset = math.sqrt(kt / total[0])
    if not wide:
        return reset
    ct_sample = math.sqrt(kt * converter.unit) / total[0]
    return math.sqrt(reset ** 2 * (1 + held[0] ** 2) + ct_sample ** 2)


def convert(converter, vin, rng, wide=True, errors=None):
    """SAR conversions of the inputs with the hold, DAC and comparator noise."""
    bits = BITS if wide else 5
    kt = BOLTZMANN * converter.temperature_k
    vin = np.asarray(vin, dtype=float)
    sampled = vin + rng.normal(0.0, math.sqrt(kt / converter.parameters["hold_f"]), vin.shape)
    dac_noise = level_noise(converter, wide)
    comparator = converter.parameters["comparator_noise_v"]
    times = trial_times(wide)

    code = np.zeros(vin.shape, dtype=int)
    for index, bit in enumerate(range(bits - 1, -1, -1)):
        trial = code | (1 << bit)
        level = converter.levels(trial, errors, wide)[0]
        held = converter.held_value(sampled, times[index])
        noise = rng.normal(0.0, math.hypot(dac_noise, comparator), vin.shape)
        code = np.where(held + noise > level, trial, code)
    return code


def sndr_db(samples, cycles):
    """SNDR of a coherent record, signal in bin `cycles`, DC left out."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8 or not 0 < cycles < len(samples) // 2:
        raise ModelError("record too short or signal bin outside it")
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise ModelError("record has no noise or distortion to measure")
    return 10 * math.log10(signal / rest)


def sine_record(converter, points, cycles, seed, amplitude_dbfs=-0.5):
    rng = np.random.default_rng(seed)
    full = converter.vref / 2
    amplitude = full * 10 ** (amplitude_dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(points) / points
    vin = full + amplitude * np.sin(phase + 0.1)
    return convert(converter, vin, rng)
