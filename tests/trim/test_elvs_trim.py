# ------------------------------------------------------------------------
# test_elvs_trim.py   tests of the bridge trim procedure
# ------------------------------------------------------------------------
import math
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

SCRIPT = Path(__file__).resolve().parents[2] / "trim" / "elvs_trim.py"
sys.path.insert(0, str(SCRIPT.parent))

import elvs_trim  # noqa: E402

SEED           = 7
NOISE          = 0.7
SLOPE          = 0.53

# The model of the drawn array moves the code difference by about 0.26 a
# trim code and reads 0.76 LSB rms of noise a frame.
MODEL_NOISE      = 0.76
STEP_SLOPE       = 0.5
DIFFERENCE_SLOPE = 0.26
SCALE_SLOPE      = (STEP_SLOPE - DIFFERENCE_SLOPE) / (2 * elvs_trim.SPAN - 1)


# ------------------------------------------------------------------------
# Synthetic converter
# ------------------------------------------------------------------------
class SyntheticTester:
    """Column with an ideal SAR apart from the boundary at s = 240, whose
    step is 1 + SLOPE * (centre - trim) LSB. shift moves the transfer by
    that many LSB where the offset frame does not see it."""

    def __init__(self, offset, centre, seed=SEED, shift=0.0):
        self.offset = offset
        self.centre = centre
        self.shift = shift
        self.random = random.Random(seed)
        self.trim_code = 3
        self.offset_code = self.reset()

    def noise(self):
        return self.random.gauss(0.0, NOISE)

    # The extra half LSB centres the truncated offset frame on 448 + offset.
    def reset(self):
        return math.floor(448 + self.offset + 0.5 + self.noise())

    def offset_frame(self):
        self.offset_code = self.reset()
        return self.offset_code, 0

    def set_trim(self, code):
        self.trim_code = code
        self.offset_code = self.reset()

    def convert(self, volts):
        error = SLOPE * (self.centre - self.trim_code)
        level = ((volts - 0.2) / elvs_trim.LSB + self.offset + 0.5
                 + self.shift + self.noise())
        boundary = elvs_trim.BOUNDARY_RAW
        if level < boundary:
            raw = math.floor(level)
        elif level < boundary + error:
            raw = boundary - 1
        else:
            raw = math.floor(level - error)
        code = raw - (self.offset_code - 448)
        return min(max(code, 0), 2047), 1


class ScaledTester(SyntheticTester):
    """Column like the model of the drawn array: a trim step moves the
    boundary step by STEP_SLOPE LSB, but also scales the LSB codes on both
    sides, by SCALE_SLOPE a code, so that the code difference over the
    inputs moves by only DIFFERENCE_SLOPE. The noise is the model's."""

    def noise(self):
        return self.random.gauss(0.0, MODEL_NOISE)

    def convert(self, volts):
        error = STEP_SLOPE * (self.centre - self.trim_code)
        width = 1 + SCALE_SLOPE * (self.trim_code - self.centre)
        level = ((volts - 0.2) / elvs_trim.LSB + self.offset + 0.5
                 + self.shift + self.noise())

        # from the lower edge of the code below the boundary
        position = level - (elvs_trim.BOUNDARY_RAW - 1)
        if position < 0:
            raw = elvs_trim.BOUNDARY_RAW - 1 + math.floor(position / width)
        elif position < 1 + error:
            raw = elvs_trim.BOUNDARY_RAW - 1
        else:
            raw = elvs_trim.BOUNDARY_RAW + math.floor(
                (position - 1 - error) / width)
        code = raw - (self.offset_code - 448)
        return min(max(code, 0), 2047), 1


class LoggingTester:
    """Passes readings through and keeps them as lines of a readings file."""

    def __init__(self, tester):
        self.tester = tester
        self.lines = ["# readings of the synthetic column", ""]

    def offset_frame(self):
        code, valid = self.tester.offset_frame()
        self.lines.append(f"offset  {code} {valid}")
        return code, valid

    def set_trim(self, code):
        self.trim_code = code
        self.tester.set_trim(code)

    def convert(self, volts):
        code, valid = self.tester.convert(volts)
        self.lines.append(f"convert {self.trim_code} {volts:.9f} {code} "
                          f"{valid}")
        return code, valid


def slope(differences):
    middle = (len(differences) - 1) / 2
    mean = sum(differences) / len(differences)
    covariance = sum((code - middle) * (difference - mean)
                     for code, difference in enumerate(differences))
    return covariance / sum((code - middle) ** 2
                            for code in range(len(differences)))


def recorded(resets, frames):
    logger = LoggingTester(SyntheticTester(offset=5, centre=3.1))
    result = elvs_trim.trim(logger, resets, frames)
    return result, logger.lines


# ------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------
class ProcedureTest(unittest.TestCase):

    # The placed inputs straddle the transition into the boundary code,
    # 0.5 LSB and the shift below the ideal transfer's, by 4 LSB each way.
    # The offset frame of the reset that sets the start code moves every
    # code by 0.7 LSB rms, hence 2 LSB of room. 128 frames an input, as on
    # the tester, leave 0.1 LSB rms on a difference.
    def check_known_answer(self, offset, centre, best, shift=0.0):
        lsb = elvs_trim.LSB
        result = elvs_trim.trim(SyntheticTester(offset, centre, shift=shift),
                                resets=16, frames=128)
        self.assertEqual(result.offset_code, 448 + offset)
        boundary = elvs_trim.BOUNDARY_RAW - offset
        transition = 0.2 + (boundary - 0.5 - shift) * lsb
        middle = (result.input_low + result.input_high) / 2
        self.assertLess(abs(middle - transition), 2 * lsb)
        self.assertAlmostEqual(result.input_high - result.input_low, 8 * lsb,
                               6)
        self.assertEqual(result.code, best)
        self.assertGreater(slope(result.differences), 0.35)
        self.assertLess(slope(result.differences), 0.75)

    # The procedure's own resets and frames, as the trim bench runs it. The
    # code difference moves 0.26 a trim code, and 1024 frames an input leave
    # 0.05 LSB rms on it, so each centre is kept 0.25 code or more from the
    # midpoint between two codes.
    def check_scaled(self, offset, centre, best, shift=0.0):
        lsb = elvs_trim.LSB
        result = elvs_trim.trim(ScaledTester(offset, centre, shift=shift))
        self.assertEqual(result.offset_code, 448 + offset)
        boundary = elvs_trim.BOUNDARY_RAW - offset
        transition = 0.2 + (boundary - 0.5 - shift) * lsb
        middle = (result.input_low + result.input_high) / 2
        self.assertLess(abs(middle - transition), 2 * lsb)
        self.assertEqual(result.code, best)
        self.assertGreater(slope(result.differences), 0.2)
        self.assertLess(slope(result.differences), 0.32)

    def test_scaled_sensitivity(self):
        self.check_scaled(offset=5, centre=3.1, best=3)
        self.check_scaled(offset=-7, centre=5.8, best=6)
        self.check_scaled(offset=3, centre=1.75, best=2, shift=3.0)
        self.check_scaled(offset=-2, centre=4.25, best=4, shift=-3.0)

    def test_best_code_low(self):
        self.check_known_answer(offset=5, centre=3.1, best=3)

    def test_best_code_high(self):
        self.check_known_answer(offset=-7, centre=5.9, best=6)

    def test_best_code_shifted_transfer(self):
        self.check_known_answer(offset=5, centre=3.1, best=3, shift=3.0)
        self.check_known_answer(offset=-7, centre=5.9, best=6, shift=-3.0)

    def test_placement_refusals(self):
        low, high = 0.56, 0.56 + 8 * elvs_trim.LSB
        with self.assertRaisesRegex(elvs_trim.TrimError, "less than 4 apart"):
            elvs_trim.place_inputs(944, low, high, 947.0, 945.0)
        with self.assertRaisesRegex(elvs_trim.TrimError, "more than 12"):
            elvs_trim.place_inputs(944, low, high, 920.0, 928.0)

    def test_broken_variants_pick_wrong(self):
        plan, pick = elvs_trim.plan_inputs, elvs_trim.pick
        variants = {
            "inputs swapped":   ("plan_inputs", lambda c: plan(c)[::-1]),
            "inputs unshifted": ("plan_inputs",
                                 lambda c: plan([448] * len(c))),
            "step reversed":    ("pick", lambda d: pick([-x for x in d])),
        }
        # A broken variant is caught by a wrong code or by a refusal. The
        # offset of 20 codes is more than placement may move the inputs.
        self.check_known_answer(offset=20, centre=3.1, best=3)
        for name, (target, broken) in variants.items():
            with self.subTest(name), mock.patch.object(elvs_trim, target,
                                                       broken):
                try:
                    result = elvs_trim.trim(SyntheticTester(offset=20,
                                                            centre=3.1))
                except elvs_trim.TrimError:
                    continue
                self.assertNotEqual(result.code, 3)

    def test_plan_inputs(self):
        lsb = elvs_trim.LSB
        for codes, offset_code in (([452, 453, 453, 453], 453),
                                   ([452, 453], 453),
                                   ([441, 441, 442], 441)):
            with self.subTest(codes):
                boundary = 944 - offset_code + 448
                low, high = elvs_trim.plan_inputs(codes)
                self.assertAlmostEqual(low, 0.2 + (boundary - 4) * lsb, 12)
                self.assertAlmostEqual(high, 0.2 + (boundary + 4) * lsb, 12)
        with self.assertRaisesRegex(elvs_trim.TrimError, "input range"):
            elvs_trim.plan_inputs([2000])

    def test_pick_by_distance(self):
        differences = [7.9, 9.1, 9.6, 10.2, 10.8, 11.5, 12.0, 12.6]
        self.assertEqual(elvs_trim.pick(differences), 0)
        self.assertEqual(elvs_trim.pick(differences[::-1]), 7)
        self.assertEqual(elvs_trim.pick([5.0, 6.1, 7.2, 8.6, 8.3, 9.5, 10.0,
                                         11.0]), 4)
        self.assertEqual(elvs_trim.pick([6.0, 6.5, 7.0, 7.5, 8.5, 9.0, 9.5,
                                         10.0]), 3)


# ------------------------------------------------------------------------
# Readings file
# ------------------------------------------------------------------------
class ReadingsTest(unittest.TestCase):

    def replay(self, lines):
        return elvs_trim.trim(elvs_trim.ReplayTester(lines), 8, 16)

    def test_replay_matches_live(self):
        result, lines = recorded(8, 16)
        self.assertEqual(self.replay(lines), result)

    def test_missing_readings(self):
        _, lines = recorded(8, 16)
        first = next(n for n, line in enumerate(lines)
                     if line.startswith("offset"))
        last = max(n for n, line in enumerate(lines)
                   if line.startswith("convert 2 "))
        cases = {
            "no convert readings for trim code 5":
                [line for line in lines if not line.startswith("convert 5 ")],
            "too few convert readings":
                lines[:last] + lines[last + 1:],
            "too few offset readings":
                lines[:first] + lines[first + 1:],
        }
        for message, shortened in cases.items():
            with self.subTest(message):
                with self.assertRaisesRegex(elvs_trim.TrimError, message):
                    self.replay(shortened)

    def test_garbled_readings(self):
        _, lines = recorded(8, 16)
        first = lines.index(next(line for line in lines
                                 if line.startswith("convert 0 ")))
        volts = lines[first].split()[2]
        cases = {
            f"line {first + 1}: cannot parse": "convert 0 0.56 451",
            f"line {first + 1}: code 2100":    f"convert 0 {volts} 2100 1",
            f"line {first + 1}: valid is low": f"convert 0 {volts} 940 0",
            f"line {first + 1}: trim code 9":  f"convert 9 {volts} 940 1",
            "too few convert readings":
                f"convert 0 {float(volts) + 5e-6:.9f} 940 1",
        }
        for message, line in cases.items():
            with self.subTest(message):
                garbled = lines[:first] + [line] + lines[first + 1:]
                with self.assertRaisesRegex(elvs_trim.TrimError, message):
                    self.replay(garbled)


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
class CommandLineTest(unittest.TestCase):

    def run_script(self, folder, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                              cwd=folder, capture_output=True, text=True)

    def test_inputs_and_pick(self):
        result, lines = recorded(4, 4)
        with tempfile.TemporaryDirectory() as folder:
            readings = Path(folder) / "readings.txt"
            readings.write_text("\n".join(lines) + "\n")
            offsets = Path(folder) / "offsets.txt"
            offsets.write_text("\n".join(line for line in lines
                                         if not line.startswith("convert")))

            offset_codes = [int(line.split()[1]) for line in lines
                            if line.startswith("offset")][:4]
            low, high = elvs_trim.plan_inputs(offset_codes)
            run = self.run_script(folder, "inputs", str(offsets),
                                  "--resets", "4")
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertIn(f"input_low_v = {low:.9f}\n"
                          f"input_high_v = {high:.9f}\n", run.stdout)

            run = self.run_script(folder, "place", str(readings),
                                  "--resets", "4", "--frames", "4")
            self.assertEqual(run.returncode, 0, run.stderr)
            self.assertEqual(run.stdout,
                             f"input_low_v = {result.input_low:.9f}\n"
                             f"input_high_v = {result.input_high:.9f}\n")

            run = self.run_script(folder, "pick", str(readings),
                                  "--resets", "4", "--frames", "4")
            self.assertEqual(run.returncode, 0, run.stderr)
            expected = [f"trim_code = {result.code}"] + [
                f"difference_code{code} = {difference:.4f}"
                for code, difference in enumerate(result.differences)]
            self.assertEqual(run.stdout.splitlines(), expected)

    def test_refusal(self):
        _, lines = recorded(4, 4)
        with tempfile.TemporaryDirectory() as folder:
            readings = Path(folder) / "readings.txt"
            readings.write_text("\n".join(lines[:5] + ["offset 453"]
                                          + lines[5:]) + "\n")
            run = self.run_script(folder, "pick", str(readings),
                                  "--resets", "4", "--frames", "4")
            self.assertEqual(run.returncode, 1)
            self.assertIn("line 6: cannot parse 'offset 453'", run.stderr)
            self.assertEqual(run.stdout, "")

    def test_part_refused(self):
        # an offset frame far off ideal puts the inputs out of range
        with tempfile.TemporaryDirectory() as folder:
            offsets = Path(folder) / "offsets.txt"
            offsets.write_text("offset 1900 0\n" * 4)
            run = self.run_script(folder, "inputs", str(offsets),
                                  "--resets", "4")
            self.assertEqual(run.returncode, 3)
            self.assertIn("elvs_trim: part refused: offset frame code",
                          run.stderr)
            self.assertEqual(run.stdout, "")


if __name__ == "__main__":
    unittest.main()
