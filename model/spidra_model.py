# ============================================================================
# spidra_model.py  -  Two- and three-step SAR converter model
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

# 12-bit mode: 13 trials of three steps, the weight-4 trial taken twice
BITS_12 = 12
CODES_12 = 1 << BITS_12
WEIGHTS_12 = (2048, 1024, 512, 256, 128, 64, 32, 16, 8, 4, 4, 2, 1)
# trials 0 to 9 compare 2 LSB above their level, so that the last three
# correct a held value that rises or falls by up to 2 LSB before them
LIFTS_12 = (2,) * 10 + (0,) * 3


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
    ct_area = None

    for words in lines:
        element = words[0].lower()
        nodes = [word.lower() for word in words[1:3]]
        if element.startswith("x") and len(words) > 3 and words[3].lower() == "cap_cmim":
            width, length = instance_size(words)
            if nodes == ["vss", "vss"]:
                continue
            area = round(width * length * 1e12, 6)
            if nodes[0] == "vdac" and re.fullmatch(r"bp[0-4]", nodes[1]):
                counts[int(nodes[1][2])] += 1
                areas.add(area)
            elif nodes == ["ct_top", "ct_bot"]:
                terminating += 1
                ct_area = area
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
    return {"unit_area_um2": areas.pop(), "ct_area_um2": ct_area,
            "group_wiring_f": wiring.tolist(), "coupling_f": coupling}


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
    "vref_v":                   "reference",
    "temperature_c":            "temperature",
    "unit_f":                   "unit capacitance, ac run",
    "unit_area_um2":            "unit area, netlist",
    "ct_area_um2":              "Ct area, netlist",
    "mismatch_coefficient":     "sigma(dC/C) sqrt(um2), kit",
    "group_wiring_f":           "bp to vdac wiring per group, netlist",
    "coupling_f":               "ct_top to vdac wiring, netlist",
    "total_f":                  "capacitance on vdac in a share clock, dac run",
    "held_ratio":               "Ct charge carried into the next step, dac run",
    "first_offset_v":           "level of a cleared step at word 0, dac run",
    "second_offset_v":          "level of a shared step at words 0 and 0 less the held part, dac run",
    "hold_f":                   "hold capacitance, ac run",
    "pedestal_v":               "pedestal at the three sampled inputs, th runs",
    "droop_v_per_s":            "hold node drift at the three sampled inputs, th runs",
    "sample_inputs_v":          "the three sampled inputs",
    "comparator_noise_v":       "comparator input-referred noise, cmp_noise",
    "comparator_noise_boost_v": "the same with boost high, 12-bit mode, cmp_noise",
    "step_total_f":             "capacitance on vdac in the share clock of each 12-bit step, three-step run",
    "step_held_ratio":          "Ct charge carried into 12-bit steps 1 and 2, three-step run",
    "step_offset_v":            "level of each 12-bit step at zero words less the held part, three-step run",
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
                      ("sample_inputs_v", 3), ("step_total_f", 3), ("step_held_ratio", 2),
                      ("step_offset_v", 3)):
        if len(np.atleast_1d(parameters[key])) != size:
            raise ModelError(f"parameter {key} needs {size} values")
    for key in ("unit_f", "unit_area_um2", "ct_area_um2", "total_f", "hold_f", "vref_v", "step_total_f"):
        if np.any(np.asarray(parameters[key]) <= 0):
            raise ModelError(f"parameter {key} must be positive")
    return parameters


def ideal_array(parameters):
    """The same units, reference and mismatch with every parasitic, offset and drift removed."""
    unit = parameters["unit_f"]
    ideal = dict(parameters)
    ideal.update(group_wiring_f=[0.0] * 5, coupling_f=0.0, total_f=UNITS * unit,
                 held_ratio=1 / UNITS, first_offset_v=0.0, second_offset_v=0.0,
                 pedestal_v=[0.0] * 3, droop_v_per_s=[0.0] * 3, step_total_f=[UNITS * unit] * 3,
                 step_held_ratio=[1 / UNITS] * 2, step_offset_v=[0.0] * 3,
                 ct_area_um2=parameters["unit_area_um2"])
    return ideal


# ---------------------------------------------------------------------------
# Array levels
# ---------------------------------------------------------------------------
def code_words(codes):
    codes = np.asarray(codes)
    low = (codes[..., None] >> np.arange(5)) & 1
    high = (codes[..., None] >> (np.arange(5) + 5)) & 1
    return high, low


def step_words(codes):
    """Words of the three 12-bit steps: {F, 000}, L and M."""
    codes = np.asarray(codes)
    bits = np.arange(5)
    first = (((codes[..., None] & 3) << 3) >> bits) & 1
    middle = (codes[..., None] >> (bits + 2)) & 1
    upper = (codes[..., None] >> (bits + 7)) & 1
    return first, middle, upper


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
        self.ct_scale = parameters["ct_area_um2"] / parameters["unit_area_um2"]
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
        errors = rng.normal(0.0, self.sigma, size=(draws, UNITS))
        errors[:, -1] /= math.sqrt(self.ct_scale)
        return errors

    def absolute_errors(self, errors):
        """Capacitance error of every unit, Ct scaled by its own area."""
        absolute = self.unit * np.atleast_2d(errors).astype(float)
        absolute[:, -1] *= self.ct_scale
        return absolute

    def capacitances(self, errors=None):
        """Group capacitances, total and held ratio for each draw."""
        if errors is None:
            errors = np.zeros((1, UNITS))
        errors = np.atleast_2d(errors)
        bounds = np.concatenate(([0], np.cumsum(GROUP_UNITS)))
        groups = np.stack([self.unit * (GROUP_UNITS[g] + errors[:, bounds[g]:bounds[g + 1]].sum(axis=1))
                           + self.wiring[g] for g in range(5)], axis=1)
        absolute = self.absolute_errors(errors)
        total = self.total + absolute.sum(axis=1)
        held = (self.held * self.total + absolute[:, -1]) / total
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

    def step_capacitances(self, errors=None):
        """Group capacitances, and the total and held ratio of each 12-bit step, per draw."""
        groups, _, _ = self.capacitances(errors)
        if errors is None:
            errors = np.zeros((1, UNITS))
        errors = np.atleast_2d(errors)
        absolute = self.absolute_errors(errors)
        spread = absolute.sum(axis=1)
        totals = [total + spread for total in self.parameters["step_total_f"]]
        held = [(ratio * total + absolute[:, -1]) / totals[step + 1]
                for step, (ratio, total) in enumerate(zip(self.parameters["step_held_ratio"],
                                                          self.parameters["step_total_f"][1:]))]
        return groups, totals, held

    def levels_12bit(self, codes, errors=None):
        """Three-step DAC level of each 12-bit code, one row a draw.

        V0 = Vref sum(F C)/T0 + b0, Vk = Vref sum(W C)/Tk + hk V(k-1) + bk for k = 1, 2
        """
        groups, totals, held = self.step_capacitances(errors)
        offsets = self.parameters["step_offset_v"]
        level = 0.0
        for step, words in enumerate(step_words(codes)):
            applied = self.vref * (words @ groups.T).T / totals[step][:, None] + offsets[step]
            level = applied if step == 0 else applied + held[step - 1][:, None] * level
        return level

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


def trial_times_12bit(trials=len(WEIGHTS_12)):
    """Strobe time of each 12-bit trial after the sample at the rising edge of clock 17.

    Trial j is strobed in the second half of clock 23 + 6j.
    """
    return (6.5 + 6 * np.arange(trials)) * CLOCK_S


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


def transitions_12bit(converter, errors=None):
    """Lower input edge of codes 1 .. 4095 and the width of every code, one row a draw.

    The 13 trials form a decision tree of 8192 leaves. Each node splits its input
    interval at its trial's edge, the dropped half below, so the leaves lie in input
    order. A code's width is the summed length of its leaves, as a ramp histogram
    would measure it, and the edges follow from the widths. Codes 0 and 4095 are
    open-ended.
    """
    levels = converter.levels_12bit(np.arange(CODES_12), errors)
    times = trial_times_12bit()
    draws = levels.shape[0]
    lower = np.full((draws, 1), -np.inf)
    upper = np.full((draws, 1), np.inf)
    partial = np.zeros(1, dtype=int)

    for index, (weight, lift) in enumerate(zip(WEIGHTS_12, LIFTS_12)):
        edge = converter.input_for(levels[:, np.minimum(partial + weight + lift, CODES_12 - 1)], times[index])
        lower = np.stack([lower, np.maximum(lower, edge)], axis=2).reshape(draws, -1)
        upper = np.stack([np.minimum(upper, edge), upper], axis=2).reshape(draws, -1)
        partial = np.stack([partial, partial + weight], axis=1).reshape(-1)

    codes = np.minimum(partial, CODES_12 - 1)
    order = np.argsort(codes, kind="stable")
    starts = np.searchsorted(codes[order], np.arange(CODES_12))
    with np.errstate(invalid="ignore"):
        lengths = np.maximum(upper - lower, 0.0)
    widths = np.add.reduceat(lengths[:, order], starts, axis=1)

    # the lowest leaf is the all-dropped path, code 0
    first = upper[:, :1]
    edges = first + np.concatenate([np.zeros((draws, 1)), np.cumsum(widths[:, 1:-1], axis=1)], axis=1)
    return edges, widths


def carry_dnl_12bit(levels):
    """DNL at 127-128 and 2047-2048 from the levels of codes 0, 127, 128, 2047, 2048 and 4095."""
    lsb = (levels[4095] - levels[0]) / 4095
    return {127: (levels[128] - levels[127]) / lsb - 1,
            2047: (levels[2048] - levels[2047]) / lsb - 1}


def linearity_pass(edges, widths, inl_limit=1.0):
    """INL within the limit and no missing code, one flag a draw."""
    inl, _ = endpoint_linearity(edges)
    return (np.abs(inl).max(axis=1) <= inl_limit) & (widths[:, 1:-1].min(axis=1) > 0)


def yield_12bit(converter, errors, inl_limit=1.0, chunk=100):
    """Share of draws with INL within the limit and no missing code, worst INL and
    the count of missing codes over all draws. Draws are taken in chunks to bound
    the memory of the decision tree."""
    passing, worst, missing = [], 0.0, 0
    for start in range(0, len(errors), chunk):
        edges, widths = transitions_12bit(converter, errors[start:start + chunk])
        inl, _ = endpoint_linearity(edges)
        passing.append(linearity_pass(edges, widths, inl_limit))
        worst = max(worst, np.abs(inl).max())
        missing += int((widths[:, 1:-1] <= 0).sum())
    return 100.0 * np.concatenate(passing).mean(), worst, missing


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


def level_noise_12bit(converter):
    """Frozen kT/C noise on vdac at a 12-bit decision.

    The reset of step 0 reaches the decision through both held ratios, that of
    step 1 through the last, and Ct samples at the end of steps 0 and 1.
    """
    _, totals, held = converter.step_capacitances()
    kt = BOLTZMANN * converter.temperature_k
    resets = [kt / total[0] for total in totals]
    samples = [kt * converter.unit / total[0] ** 2 for total in totals[1:]]
    last, before = held[1][0], held[0][0]
    variance = (resets[2] + last ** 2 * (resets[1] + before ** 2 * resets[0])
                + samples[1] + last ** 2 * samples[0])
    return math.sqrt(variance)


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


def convert_12bit(converter, vin, rng, errors=None, weights=WEIGHTS_12, lifts=LIFTS_12):
    """12-bit conversions: each trial keeps its weight when the held input is at or
    above min(partial + weight + lift, 4095), and the code is the clipped sum of the
    kept weights. The sum is never negative, so the clip at 0 holds by construction."""
    kt = BOLTZMANN * converter.temperature_k
    vin = np.asarray(vin, dtype=float)
    sampled = vin + rng.normal(0.0, math.sqrt(kt / converter.parameters["hold_f"]), vin.shape)
    decision_noise = math.hypot(level_noise_12bit(converter),
                                converter.parameters["comparator_noise_boost_v"])
    times = trial_times_12bit(len(weights))

    partial = np.zeros(vin.shape, dtype=int)
    for index, (weight, lift) in enumerate(zip(weights, lifts)):
        trial = np.minimum(partial + weight + lift, CODES_12 - 1)
        level = converter.levels_12bit(trial, errors)[0]
        held = converter.held_value(sampled, times[index])
        noise = rng.normal(0.0, decision_noise, vin.shape)
        partial = np.where(held + noise >= level, partial + weight, partial)
    return np.minimum(partial, CODES_12 - 1)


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


def sine_record(converter, points, cycles, seed, amplitude_dbfs=-0.5, conversion=None):
    """Codes of a coherent sine, 10-bit unless another conversion is given."""
    rng = np.random.default_rng(seed)
    full = converter.vref / 2
    amplitude = full * 10 ** (amplitude_dbfs / 20)
    phase = 2 * np.pi * cycles * np.arange(points) / points
    vin = full + amplitude * np.sin(phase + 0.1)
    return (conversion or convert)(converter, vin, rng)


def sine_record_12bit(converter, points, cycles, seed, amplitude_dbfs=-0.5):
    return sine_record(converter, points, cycles, seed, amplitude_dbfs, convert_12bit)
