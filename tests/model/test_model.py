# ============================================================================
# test_model.py  -  Known answers of the model's measurement code
# ============================================================================

import json
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import spidra_model as model  # noqa: E402

VREF = 0.5
UNIT = 1.5e-13


def ideal_parameters():
    return json.loads((CASES / "parameters_ideal.json").read_text())


def one_unit_error(index, error):
    errors = np.zeros((1, model.UNITS))
    errors[0, index] = error
    return errors


def carry_levels(converter, errors):
    codes = [0, 31, 32, 511, 512, 1023]
    return dict(zip(codes, converter.levels(codes, errors)[0]))


# ---------------------------------------------------------------------------
# Ideal array
# ---------------------------------------------------------------------------
class IdealArray(unittest.TestCase):

    def setUp(self):
        self.converter = model.Converter(ideal_parameters())

    def test_edges_on_the_ideal_line(self):
        edges, widths = model.transitions(self.converter)
        expected = np.arange(1, 1024) * VREF / 1024
        np.testing.assert_allclose(edges[0], expected, rtol=0, atol=1e-12)
        self.assertTrue(np.all(widths[0, 1:-1] > 0))

    def test_zero_inl_and_dnl(self):
        edges, _ = model.transitions(self.converter)
        inl, dnl = model.endpoint_linearity(edges)
        self.assertLess(np.abs(inl).max(), 1e-9)
        self.assertLess(np.abs(dnl).max(), 1e-9)

    def test_five_bit_edges(self):
        edges, _ = model.transitions(self.converter, wide=False)
        np.testing.assert_allclose(edges[0], np.arange(1, 32) * VREF / 32, rtol=0, atol=1e-12)

    def test_ratios_zero(self):
        ratios = self.converter.ratios()
        for name in ("p", "q", "c", "wiring"):
            self.assertAlmostEqual(ratios[name], 0.0, places=12)

    def test_trial_times(self):
        times = model.trial_times()
        self.assertAlmostEqual(times[0], 1125e-9, places=15)
        self.assertAlmostEqual(times[-1], 10125e-9, places=15)
        self.assertAlmostEqual(model.trial_times(wide=False)[-1], 2625e-9, places=15)


# ---------------------------------------------------------------------------
# One unit off by a known amount
# ---------------------------------------------------------------------------
class SingleUnitError(unittest.TestCase):
    """Closed forms in units, with e the relative error of one unit.

    A 16C unit at 1 + e:  DNL(511-512) = 1023 (1 + 32e + e^2) / ((31 + e)(33 + e)) - 1
                          DNL(31-32)   = 1023 / ((31 + e)(33 + e)) - 1
    Ct at 1 + e:          DNL(511-512) = 1023 (1 - 30e) / (31 (33 + 2e)) - 1
    """

    def setUp(self):
        self.converter = model.Converter(ideal_parameters())

    def test_msb_unit_high(self):
        e = 0.01
        dnl = model.carry_dnl(carry_levels(self.converter, one_unit_error(20, e)))
        denominator = (31 + e) * (33 + e)
        self.assertAlmostEqual(dnl[511], 1023 * (1 + 32 * e + e * e) / denominator - 1, places=9)
        self.assertAlmostEqual(dnl[31], 1023 / denominator - 1, places=9)
        self.assertGreater(dnl[511], 0.3)

    def test_msb_unit_low(self):
        e = -0.01
        dnl = model.carry_dnl(carry_levels(self.converter, one_unit_error(15, e)))
        denominator = (31 + e) * (33 + e)
        self.assertAlmostEqual(dnl[511], 1023 * (1 + 32 * e + e * e) / denominator - 1, places=9)
        self.assertLess(dnl[511], -0.3)

    def test_terminating_unit_high(self):
        e = 0.01
        dnl = model.carry_dnl(carry_levels(self.converter, one_unit_error(31, e)))
        self.assertAlmostEqual(dnl[511], 1023 * (1 - 30 * e) / (31 * (33 + 2 * e)) - 1, places=9)

    def test_edges_follow_levels(self):
        errors = one_unit_error(20, 0.01)
        edges, _ = model.transitions(self.converter, errors)
        levels = self.converter.levels([511, 512], errors)[0]
        self.assertAlmostEqual(edges[0, 510], levels[0], places=12)
        self.assertAlmostEqual(edges[0, 511], levels[1], places=12)


# ---------------------------------------------------------------------------
# Three-step levels and the 12-bit search
# ---------------------------------------------------------------------------
class ThreeStep(unittest.TestCase):

    def setUp(self):
        self.converter = model.Converter(ideal_parameters())
        self.lsb = VREF / 4096

    def test_ideal_levels(self):
        codes = np.arange(4096)
        np.testing.assert_allclose(self.converter.levels_12bit(codes)[0], codes * self.lsb,
                                   rtol=0, atol=1e-15)
        upper = self.converter.levels_12bit(4 * np.arange(1024))[0]
        np.testing.assert_allclose(upper, self.converter.levels(np.arange(1024))[0], rtol=0, atol=1e-15)

    def test_known_level(self):
        # V = Vref M C/T2 + b2 + h2 (Vref L C/T1 + b1 + h1 (Vref 8F C/T0 + b0)), C = 1 unit
        parameters = ideal_parameters()
        totals = [4.8e-12, 4.9e-12, 5.0e-12]
        held = [1 / 30, 1 / 31]
        offsets = [1e-4, -2e-4, 3e-4]
        parameters.update(step_total_f=totals, step_held_ratio=held, step_offset_v=offsets)
        converter = model.Converter(parameters)
        for code in (127, 128, 2047, 2048, 2114, 4095):
            upper, middle, first = code >> 7, (code >> 2) & 31, code & 3
            step0 = VREF * 8 * first * UNIT / totals[0] + offsets[0]
            step1 = VREF * middle * UNIT / totals[1] + offsets[1] + held[0] * step0
            step2 = VREF * upper * UNIT / totals[2] + offsets[2] + held[1] * step1
            with self.subTest(code=code):
                self.assertAlmostEqual(converter.levels_12bit([code])[0, 0], step2, places=15)

    def test_trial_times(self):
        times = model.trial_times_12bit()
        self.assertEqual(len(times), 13)
        self.assertAlmostEqual(times[0], 1625e-9, places=15)
        self.assertAlmostEqual(times[-1], 19625e-9, places=15)

    def test_redundant_trial_recovers_drift(self):
        # The held input rises by 2 LSB from the first to the last strobe and reads
        # 2047.9 LSB at the first, so the MSB trial drops a weight that the input
        # holds by the end. The second weight-4 trial takes it back and the code is
        # 2049, the held input at the last strobe. A plain binary search stops at 2047.
        parameters = ideal_parameters()
        parameters["temperature_c"] = -273.15
        times = model.trial_times_12bit()
        drift = 2 * self.lsb / (times[-1] - times[0])
        parameters["droop_v_per_s"] = [drift] * 3
        converter = model.Converter(parameters)
        vin = np.array([2047.9 * self.lsb - drift * times[0]])
        rng = np.random.default_rng(1)
        self.assertEqual(model.convert_12bit(converter, vin, rng)[0], 2049)
        binary = tuple(1 << bit for bit in range(11, -1, -1))
        self.assertEqual(model.convert_12bit(converter, vin, rng, weights=binary,
                                             lifts=(0,) * 12)[0], 2047)

    def test_lifted_trials_recover_falling_drift(self):
        # The held input falls by 2 LSB from the first to the last strobe and reads
        # 2048.9 LSB at the first. The MSB trial compares 2050 and drops its weight,
        # and the code is 2046, the held input at the last strobe. Without the lift
        # the MSB is kept and the code stays 2048.
        parameters = ideal_parameters()
        parameters["temperature_c"] = -273.15
        times = model.trial_times_12bit()
        drift = -2 * self.lsb / (times[-1] - times[0])
        parameters["droop_v_per_s"] = [drift] * 3
        converter = model.Converter(parameters)
        vin = np.array([2048.9 * self.lsb - drift * times[0]])
        rng = np.random.default_rng(1)
        self.assertEqual(model.convert_12bit(converter, vin, rng)[0], 2046)
        self.assertEqual(model.convert_12bit(converter, vin, rng, lifts=(0,) * 13)[0], 2048)

    def test_clipped_code(self):
        parameters = ideal_parameters()
        parameters["temperature_c"] = -273.15
        converter = model.Converter(parameters)
        rng = np.random.default_rng(1)
        codes = model.convert_12bit(converter, np.array([0.0, 4094.5 * self.lsb, VREF]), rng)
        self.assertEqual(list(codes), [0, 4094, 4095])

    def test_ideal_edges(self):
        edges, widths = model.transitions_12bit(self.converter)
        np.testing.assert_allclose(edges[0], np.arange(1, 4096) * self.lsb, rtol=0, atol=1e-12)
        self.assertTrue(np.all(widths[0, 1:-1] > 0))
        self.assertTrue(np.isinf(widths[0, 0]) and np.isinf(widths[0, -1]))

    def test_edges_follow_levels(self):
        errors = one_unit_error(20, 0.01)
        edges, _ = model.transitions_12bit(self.converter, errors)
        levels = self.converter.levels_12bit([2047, 2048], errors)[0]
        self.assertAlmostEqual(edges[0, 2046], levels[0], places=12)
        self.assertAlmostEqual(edges[0, 2047], levels[1], places=12)

    def test_ideal_yield(self):
        # an ideal three-step array of 0.1 % units keeps about 88 % of its draws
        errors = self.converter.draw_errors(1000, 20261224)
        percent, _, _ = model.yield_12bit(self.converter, errors)
        self.assertGreater(percent, 85)
        self.assertLess(percent, 92)


# ---------------------------------------------------------------------------
# Worst cases in both orders
# ---------------------------------------------------------------------------
class WorstCases(unittest.TestCase):

    def test_worst_magnitude_both_orders(self):
        self.assertEqual(model.worst_magnitude([0.3, -0.5]), -0.5)
        self.assertEqual(model.worst_magnitude([-0.5, 0.3]), -0.5)
        self.assertEqual(model.worst_magnitude([0.5, -0.3]), 0.5)
        self.assertEqual(model.worst_magnitude([-0.3, 0.5]), 0.5)

    def test_empty_fails(self):
        with self.assertRaises(model.ModelError):
            model.worst_magnitude([])

    def test_yield_draws_both_orders(self):
        converter = model.Converter(ideal_parameters())
        good = np.zeros(model.UNITS)
        bad = np.zeros(model.UNITS)
        bad[20] = -0.05                      # 16C unit 5 % low: DNL about -1.6, a missing code
        for errors in (np.stack([good, bad]), np.stack([bad, good])):
            edges, widths = model.transitions(converter, errors)
            inl, _ = model.endpoint_linearity(edges)
            passing = (np.abs(inl).max(axis=1) <= 1) & (widths.min(axis=1) > 0)
            self.assertEqual(passing.sum(), 1)
            self.assertEqual(bool(passing[0]), not errors[0].any())

    def test_droop_shifts_late_trials(self):
        parameters = ideal_parameters()
        parameters["droop_v_per_s"] = [-100.0, -100.0, -100.0]
        converter = model.Converter(parameters)
        edges, _ = model.transitions(converter)
        times = model.trial_times()
        # code 512 is decided by the first trial, code 1 by the last
        self.assertAlmostEqual(edges[0, 511], 512 * VREF / 1024 + 100.0 * times[0], places=12)
        self.assertAlmostEqual(edges[0, 0], 1 * VREF / 1024 + 100.0 * times[-1], places=12)


# ---------------------------------------------------------------------------
# Spectrum and noise
# ---------------------------------------------------------------------------
class Spectrum(unittest.TestCase):

    def test_two_tones(self):
        points = 1024
        phase = 2 * np.pi * np.arange(points) / points
        record = np.sin(5 * phase) + 0.01 * np.sin(11 * phase)
        self.assertAlmostEqual(model.sndr_db(record, 5), 40.0, places=6)

    def test_ideal_quantiser(self):
        parameters = ideal_parameters()
        parameters["temperature_c"] = -273.15
        converter = model.Converter(parameters)
        codes = model.sine_record(converter, 4096, 127, seed=1)
        self.assertAlmostEqual(model.sndr_db(codes, 127), 6.02 * 10 + 1.76 - 0.5, delta=0.4)

    def test_one_lsb_of_hold_noise(self):
        parameters = ideal_parameters()
        parameters["temperature_c"] = 26.85
        parameters["hold_f"] = model.BOLTZMANN * 300.0 / (VREF / 1024) ** 2
        converter = model.Converter(parameters)
        codes = model.sine_record(converter, 4096, 127, seed=1)
        expected = 6.02 * 10 + 1.76 - 0.5 - 10 * math.log10(13)
        self.assertAlmostEqual(model.sndr_db(codes, 127), expected, delta=0.4)

    def test_one_lsb_of_comparator_noise(self):
        # Fresh noise at every decision acts as about 0.9 LSB on the input in
        # this record, because only the trials near the input can flip.
        parameters = ideal_parameters()
        parameters["temperature_c"] = -273.15
        parameters["comparator_noise_v"] = VREF / 1024
        converter = model.Converter(parameters)
        codes = model.sine_record(converter, 4096, 127, seed=1)
        self.assertGreater(model.sndr_db(codes, 127), 50.0)
        self.assertLess(model.sndr_db(codes, 127), 52.5)

    def test_signal_bin_outside_record(self):
        with self.assertRaises(model.ModelError):
            model.sndr_db(np.ones(64), 40)


# ---------------------------------------------------------------------------
# Netlists, parameter files and runs that must fail
# ---------------------------------------------------------------------------
class Inputs(unittest.TestCase):

    def test_array_read(self):
        array = model.read_array((CASES / "array.spice").read_text())
        self.assertEqual(array["unit_area_um2"], 100.0)
        np.testing.assert_allclose(array["group_wiring_f"], [2.5e-15, 0, 0, 16e-15, 33e-15])
        self.assertAlmostEqual(array["coupling_f"], 1.6e-15)
        width, length = model.read_hold_capacitor((CASES / "array.spice").read_text())
        self.assertAlmostEqual(width * length, (32e-6) ** 2)

    def test_ct_of_its_own_area(self):
        array = model.read_array((CASES / "array_long_ct.spice").read_text())
        self.assertEqual(array["unit_area_um2"], 100.0)
        self.assertAlmostEqual(array["ct_area_um2"], 100.65)

    def test_faulty_arrays(self):
        for name in ("array_missing_unit.spice", "array_garbled_value.spice",
                     "array_unequal_unit.spice", "array_unclosed.spice"):
            with self.subTest(name=name), self.assertRaises(model.ModelError):
                model.read_array((CASES / name).read_text())

    def test_no_hold_capacitor(self):
        with self.assertRaises(model.ModelError):
            model.read_hold_capacitor(".subckt th a b\n.ends th\n")

    def test_kit_mismatch_line(self):
        text = (".subckt cap_cmim PLUS MINUS\n"
                ".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'\n.ends cap_cmim\n")
        self.assertEqual(model.read_mismatch_coefficient(text), 0.01)
        with self.assertRaises(model.ModelError):
            model.read_mismatch_coefficient(text.replace("agauss", "gauss"))

    def test_parameter_file(self):
        path = CASES / "parameters_ideal.json"
        self.assertEqual(model.load_parameters(path)["total_f"], 4.8e-12)

    def test_faulty_parameter_files(self):
        good = (CASES / "parameters_ideal.json").read_text()
        variants = {
            "missing key":  json.dumps({k: v for k, v in json.loads(good).items() if k != "held_ratio"}),
            "garbled":      good.replace('"total_f": 4.8e-12,', '"total_f": 4.8e-12'),
            "not a number": good.replace('"comparator_noise_v": 0', '"comparator_noise_v": NaN'),
            "text value":   good.replace('"unit_f": 1.5e-13', '"unit_f": "150f"'),
            "short list":   good.replace('"pedestal_v": [0, 0, 0]', '"pedestal_v": [0, 0]'),
            "negative":     good.replace('"hold_f": 1.5e-12', '"hold_f": -1.5e-12'),
            "step total":   good.replace('"step_total_f": [4.8e-12,', '"step_total_f": [-4.8e-12,'),
            "step ratios":  good.replace('"step_held_ratio": [0.03125, 0.03125]',
                                         '"step_held_ratio": [0.03125, 0.03125, 0.03125]'),
            "empty":        "",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, text in variants.items():
                self.assertNotEqual(text, good)
                path = Path(folder) / "parameters.json"
                path.write_text(text)
                with self.subTest(name=name), self.assertRaises(model.ModelError):
                    model.load_parameters(path)
            with self.assertRaises(model.ModelError):
                model.load_parameters(Path(folder) / "absent.json")

    def test_run_figures(self):
        log = "first_0             =  -5.473812e-05\nsecond_0 = 1.3e-04 at= 2e-06\n"
        figures = bench.read_figures(log, ["first_0", "second_0"])
        self.assertEqual(figures, {"first_0": -5.473812e-05, "second_0": 1.3e-04})
        with self.assertRaises(bench.BenchError):
            bench.read_figures(log, ["first_0", "first_1"])
        with self.assertRaises(bench.BenchError):
            bench.read_figures("first_0 = nan\n", ["first_0"])

    def test_runner_inputs(self):
        with self.assertRaises(bench.BenchError):
            bench.Runner({})
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(bench.BenchError):
                bench.Runner({"SIGNOFF_DIR": folder,
                              "SIGNOFF_HEADER": os.path.join(folder, "header.spice"),
                              "SIGNOFF_NETLIST": os.path.join(folder, "cells.spice")})


if __name__ == "__main__":
    unittest.main()
