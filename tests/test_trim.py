import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import trim  # noqa: E402


def table(offset, per_trim, bend=None):
    """Gains of a stage whose every code is offset dB off nominal at trim 0 and rises per_trim dB a trim step."""
    gains = {}
    for code in trim.CODES:
        for step in trim.TRIMS:
            gains[step, code] = 3.0 * code + offset + per_trim * step
    if bend:
        gains[bend] = gains[bend] - 2 * per_trim
    return gains


class PickTrim(unittest.TestCase):
    def test_centres_a_known_offset(self):
        # -0.56 dB at trim 0 and 0.07 dB a step: trim 8 leaves 0.0 dB
        self.assertEqual(trim.pick_trim(table(-0.56, 0.07)), 8)
        self.assertEqual(trim.pick_trim(table(-0.21, 0.07)), 3)

    def test_worst_code_decides_in_either_order(self):
        gains = table(-0.56, 0.07)
        gains[5, 2] += 0.3
        gains[11, 6] -= 0.3
        # trim 8 stays best: trims 5 and 11 are each made worse on one code
        self.assertEqual(trim.pick_trim(gains), 8)
        gains = table(-0.56, 0.07)
        for step in trim.TRIMS:
            gains[step, 7] += 0.2
            gains[step, 0] -= 0.1
        # code 7 high by 0.2 and code 0 low by 0.1: trim 7 leaves 0.17 dB worst, trim 8 0.2 dB
        self.assertEqual(trim.pick_trim(gains), 7)

    def test_only_trims_run_on_every_code_are_picked(self):
        gains = table(-0.56, 0.07)
        for code in (1, 2):
            del gains[8, code]
        self.assertIn(trim.pick_trim(gains), (7, 9))

    def test_prediction_from_the_probes(self):
        probes = [0, 7]

        def known(gains):
            return {key: value for key, value in gains.items() if key[0] == trim.UNTRIMMED or key[1] in probes}

        # 0.07 dB high untrimmed and 0.07 dB a step: one step down
        self.assertEqual(trim.predict_trim(known(table(-0.49, 0.07)), probes), 7)
        # 0.28 dB high: four steps down, or two where the trim is twice as steep below the untrimmed code
        self.assertEqual(trim.predict_trim(known(table(-0.28, 0.07)), probes), 4)
        steep = known(table(-0.28, 0.07))
        for code in probes:
            steep[0, code] -= 0.56
        self.assertEqual(trim.predict_trim(steep, probes), 6)
        # 0.14 dB low: two steps up
        self.assertEqual(trim.predict_trim(known(table(-0.70, 0.07)), probes), 10)

    def test_prediction_needs_the_probes(self):
        known = {key: value for key, value in table(-0.49, 0.07).items() if key[0] == trim.UNTRIMMED}
        with self.assertRaises(trim.BenchError):
            trim.predict_trim(known, [0, 7])

    def test_missing_gain_fails(self):
        gains = table(-0.56, 0.07)
        del gains[4, 3]
        with self.assertRaises(trim.BenchError):
            trim.errors_db(gains, 4)
        with self.assertRaises(trim.BenchError):
            trim.trim_steps(gains, trim.CODES)


class TrimSteps(unittest.TestCase):
    def test_even_steps(self):
        step, below, above, monotonic = trim.trim_steps(table(-0.56, 0.07), trim.CODES)
        self.assertAlmostEqual(step, 0.07)
        self.assertAlmostEqual(below, 8 * 0.07)
        self.assertAlmostEqual(above, 7 * 0.07)
        self.assertTrue(monotonic)

    def test_falling_trim_is_monotonic_too(self):
        step, below, above, monotonic = trim.trim_steps(table(0.56, -0.07), trim.CODES)
        self.assertAlmostEqual(step, 0.07)
        self.assertTrue(monotonic)

    def test_reversal_and_large_step_found(self):
        step, _, _, monotonic = trim.trim_steps(table(-0.56, 0.07, bend=(6, 3)), trim.CODES)
        self.assertFalse(monotonic)
        self.assertAlmostEqual(step, 0.21)

    def test_codes_moving_opposite_ways_are_not_monotonic(self):
        gains = table(-0.56, 0.07)
        for step in trim.TRIMS:
            gains[step, 5] = 15.0 - 0.07 * step
        self.assertFalse(trim.trim_steps(gains, trim.CODES)[3])
        self.assertTrue(trim.trim_steps(gains, [0, 7])[3])

    def test_least_reach_over_codes(self):
        gains = table(-0.56, 0.07)
        gains[0, 4] += 0.2
        gains[15, 1] -= 0.1
        _, below, above, _ = trim.trim_steps(gains, trim.CODES)
        self.assertAlmostEqual(below, 8 * 0.07 - 0.2)
        self.assertAlmostEqual(above, 7 * 0.07 - 0.1)


class Bits(unittest.TestCase):
    def test_trim_bits(self):
        self.assertEqual(trim.trim_bits(8), {"t0": 0, "t1": 0, "t2": 0, "t3": 1})
        self.assertEqual(trim.trim_bits(5), {"t0": 1, "t1": 0, "t2": 1, "t3": 0})

    def test_code_bits(self):
        self.assertEqual(trim.code_bits(7), {"k": 1, "d0": 1, "d1": 1, "d2": 1})
        self.assertEqual(trim.code_bits(2), {"k": 0, "d0": 1, "d1": 0, "d2": 0})


if __name__ == "__main__":
    unittest.main()
