import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
from measure import (MeasureError, extremes, pooled_sigma, read_table, read_values,  # noqa: E402
                     settling_time_constant, window_mean, worst_error_db)


def exponential(taus, start=0.0, initial=0.0, final=1.0, end=1e-6, step=1e-9):
    """Step response of cascaded poles, sampled from 0 to end."""
    time = [index * step for index in range(int(round(end / step)) + 1)]
    values = []
    for t in time:
        if t < start:
            values.append(initial)
            continue
        # cascade of two first-order poles, or one
        elapsed = t - start
        if len(taus) == 1:
            share = math.exp(-elapsed / taus[0])
        else:
            first, second = taus
            share = (first * math.exp(-elapsed / first) - second * math.exp(-elapsed / second)) / (first - second)
        values.append(final + (initial - final) * share)
    return time, values


class ReadValues(unittest.TestCase):
    def test_figures_and_other_lines(self):
        text = "Circuit: x\ngain_db = 3.01\n  tau_ns   =  -1.5e-3\nmeas at= 2\n"
        self.assertEqual(read_values(text, ["gain_db", "tau_ns"]), {"gain_db": 3.01, "tau_ns": -0.0015})

    def test_missing_figure_fails(self):
        with self.assertRaises(MeasureError):
            read_values("gain_db = 3\n", ["gain_db", "tau_ns"])

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            read_values("gain_db = 3.0.1\n")
        with self.assertRaises(MeasureError):
            read_values("gain_db = nan\n")

    def test_table(self):
        self.assertEqual(read_table("0 1 0 2\n1e-9 1.5 1e-9 2.5\n", 4), [[0, 1, 0, 2], [1e-9, 1.5, 1e-9, 2.5]])
        with self.assertRaises(MeasureError):
            read_table("0 1 0\n", 4)
        with self.assertRaises(MeasureError):
            read_table("", 4)
        with self.assertRaises(MeasureError):
            read_table("0 1 x 2\n", 4)


class TimeConstant(unittest.TestCase):
    def test_one_pole(self):
        time, values = exponential([50e-9], start=100e-9, end=1.5e-6)
        tau = settling_time_constant(time, values, 100e-9, 1.5e-6, 0.0, 1.0)
        self.assertAlmostEqual(tau / 50e-9, 1.0, delta=0.01)

    def test_two_poles_add(self):
        time, values = exponential([40e-9, 20e-9], end=1.5e-6)
        tau = settling_time_constant(time, values, 0.0, 1.5e-6, 0.0, 1.0)
        self.assertAlmostEqual(tau / 60e-9, 1.0, delta=0.01)

    def test_falling_step(self):
        time, values = exponential([80e-9], initial=0.85, final=0.07, end=2e-6)
        tau = settling_time_constant(time, values, 0.0, 2e-6, 0.85, 0.07)
        self.assertAlmostEqual(tau / 80e-9, 1.0, delta=0.01)

    def test_ripple_averages_out(self):
        time, values = exponential([50e-9], end=1.4e-6)
        values = [value + 0.01 * math.sin(2 * math.pi * 142e6 * t) for t, value in zip(time, values)]
        tau = settling_time_constant(time, values, 0.0, 1.4e-6, 0.0, 1.0)
        self.assertAlmostEqual(tau / 50e-9, 1.0, delta=0.02)

    def test_no_step_or_no_approach_fails(self):
        time, values = exponential([50e-9])
        with self.assertRaises(MeasureError):
            settling_time_constant(time, values, 0.0, 1e-6, 0.5, 0.5)
        with self.assertRaises(MeasureError):
            settling_time_constant(time, values, 0.0, 1e-6, 1.0, 0.0)
        with self.assertRaises(MeasureError):
            settling_time_constant(time, values, 0.0, 2e-6, 0.0, 1.0)

    def test_window_mean(self):
        time = [0.0, 1.0, 2.0, 3.0]
        self.assertAlmostEqual(window_mean(time, [0.0, 2.0, 2.0, 0.0], 0.5, 2.5), 1.75)
        with self.assertRaises(MeasureError):
            window_mean(time, [0.0, 2.0, 2.0, 0.0], 0.5, 4.0)


class Worst(unittest.TestCase):
    def test_extremes_in_both_orders(self):
        points = [(0.036, 7, 0.41), (0.045, 7, 0.52), (0.046, 6, 0.37)]
        for order in (points, points[::-1]):
            low, high = extremes(order)
            self.assertEqual(low, (0.046, 6, 0.37))
            self.assertEqual(high, (0.045, 7, 0.52))
        with self.assertRaises(MeasureError):
            extremes([])

    def test_worst_error_in_both_orders(self):
        pairs = [(0.40, 0.40), (0.40, 0.42), (0.30, 0.40)]
        for order in (pairs, pairs[::-1]):
            self.assertAlmostEqual(worst_error_db(order), 20 * math.log10(0.40 / 0.30))
        self.assertAlmostEqual(worst_error_db([(0.2, 0.4)]), worst_error_db([(0.4, 0.2)]))
        with self.assertRaises(MeasureError):
            worst_error_db([(0.4, 0.0)])

    def test_pooled_sigma(self):
        # deviations of +-1 mV about two different means
        self.assertAlmostEqual(pooled_sigma([[1.0, 3.0], [10.0, 12.0]]), math.sqrt(2.0))
        self.assertAlmostEqual(pooled_sigma([[12.0, 10.0], [3.0, 1.0]]), math.sqrt(2.0))
        with self.assertRaises(MeasureError):
            pooled_sigma([[1.0], [2.0]])


class Codes(unittest.TestCase):
    def test_gain_pins_to_code(self):
        table = {0b0000: 0, 0b1000: 1, 0b0001: 2, 0b1001: 3, 0b0011: 4, 0b1011: 5, 0b0111: 6, 0b1111: 7}
        for bits, code in table.items():
            self.assertEqual(bench.gain_code(bits), code)

    def test_model_lines(self):
        points, trips = bench.read_points("point up 0.036 7 0.41\ntrip up 0.0457 0.0458 7 0.52\ndone\n")
        self.assertEqual(points, [("up", 0.036, 7, 0.41)])
        self.assertEqual(trips, [("up", 0.0457, 0.0458, 7, 0.52)])
        with self.assertRaises(MeasureError):
            bench.read_points("point up 0.036 seven 0.41\ntrip up 1 2 7 0.5\n")
        with self.assertRaises(MeasureError):
            bench.read_points("done\n")
        self.assertEqual(bench.read_levels("level 0 0.036 7 0.41\n", 1), [(0.036, 7, 0.41)])
        with self.assertRaises(MeasureError):
            bench.read_levels("level 0 0.036 7 0.41\n", 2)


class DetectorFit(unittest.TestCase):
    def test_known_poles(self):
        # hold pole 30 ns, then a filter pole of 50 ns, on the bench's staircase
        hold_tau, filter_tau = 30e-9, 50e-9
        attack = bench.DETECTOR_LEVELS[0][1]
        decay = attack + bench.DETECTOR_LEVELS[1][1]
        end = decay + bench.DETECTOR_LEVELS[2][1]
        step = 0.5e-9
        time = [index * step for index in range(int(round(end / step)) + 1)]
        levels = [(0.0, 0.08), (attack, 0.85), (decay, 0.06)]
        hold, vhold = [], []
        hold_now = vhold_now = 0.08
        for t in time:
            target = [level for start, level in levels if t >= start][-1]
            hold_now += (target - hold_now) * (1 - math.exp(-step / hold_tau))
            vhold_now += (hold_now - vhold_now) * (1 - math.exp(-step / filter_tau))
            hold.append(hold_now)
            vhold.append(vhold_now)
        values = {f"hold{index}_v": level for index, (_, level) in enumerate(levels)}
        values.update({f"input{index}_vpp": 0.03 + 0.01 * index for index in range(len(bench.DETECTOR_LEVELS))})
        values.update({f"hold{index}_v": 0.1 * index for index in range(3, len(bench.DETECTOR_LEVELS))})
        result = bench.detector_figures(values, time, hold, vhold)
        self.assertAlmostEqual(result["tau_attack_ns"], 30.0, delta=0.5)
        self.assertAlmostEqual(result["tau_decay_ns"], 30.0, delta=0.5)
        self.assertAlmostEqual(result["tau_filter_ns"], 50.0, delta=0.8)


class Bisection(unittest.TestCase):
    """The sweep on a stand-in with one trip at 100 mVpp up and 95 mVpp down."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        binary = Path(cls.folder.name) / "sweep"
        subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "model" / "model_tb.sv"),
                        str(ROOT / "tests" / "cases" / "trip_model.sv")], check=True)
        result = subprocess.run(["vvp", "-n", str(binary), "+sweep"], capture_output=True, text=True, check=True)
        cls.points, cls.trips = bench.read_points(result.stdout)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_trips_within_resolution(self):
        self.assertEqual(len(self.trips), 2)
        up, down = self.trips
        self.assertEqual(up[0], "up")
        self.assertTrue(up[1] <= 0.1 < up[2])
        self.assertLessEqual(20 * math.log10(up[2] / up[1]), 0.01)
        self.assertEqual(down[0], "down")
        self.assertTrue(down[2] < 0.095 <= down[1])
        self.assertLessEqual(20 * math.log10(down[1] / down[2]), 0.01)

    def test_worst_output_is_just_before_each_trip(self):
        low, high = extremes([(level, code, output) for _, level, code, output in self.points])
        # up: highest output on the high-gain code just below 100 mVpp
        self.assertAlmostEqual(high[2], 8.0 * 0.1, delta=8.0 * 0.1 * 0.0012)
        self.assertEqual(high[1], 7)
        # down: least output on the low-gain code just above 95 mVpp, or at 36 mVpp
        self.assertAlmostEqual(low[2], 1.5 * 0.095, delta=1.5 * 0.095 * 0.0012)
        self.assertEqual(low[1], 0)


if __name__ == "__main__":
    unittest.main()
