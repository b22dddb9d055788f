import functools
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from fractions import Fraction

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "xcheck", "metrics.py")
TCL_SCRIPT = os.path.join(ROOT, "calib", "metrics.tcl")
sys.path.insert(0, os.path.join(ROOT, "xcheck"))
sys.dont_write_bytecode = True

import metrics  # noqa: E402

SEED = 1
ROWS = 65536
SAMPLES = 4096
CYCLES = 401
PERIOD = 1e-9
CENTRE = 127.5
FULL_SCALE = 127.5
HALF_DBFS = FULL_SCALE * 10 ** (-0.5 / 20)
# x_j = j / 257 runs from 0 to 255 in 65536 points and never lands on a half code
STEPS_PER_LSB = 257
RAMP_HEADER = " v-sweep v(ramp_in) v(ramp_code)"
SINE_HEADER = " time v(sine_in) v(sine_code)"
FIGURES = ("inl_max_lsb", "inl_min_lsb", "missing_codes", "enob_bits")


def quantize(x):
    return np.clip(np.round(x), 0, 255)


def table_lines(header, *columns):
    form = " ".join(["% .12e"] * len(columns))
    return [header] + [form % tuple(row) for row in np.column_stack(columns).tolist()]


def write_lines(folder, name, lines):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def ramp_inputs():
    return np.arange(ROWS) / STEPS_PER_LSB


def ramp_lines(inputs, codes, header=RAMP_HEADER):
    return table_lines(header, np.arange(len(inputs)), inputs, codes)


@functools.lru_cache(maxsize=None)
def ideal_ramp_lines():
    inputs = ramp_inputs()
    return tuple(ramp_lines(inputs, quantize(inputs)))


def sine_input(time, amplitude):
    return CENTRE + amplitude * np.sin(2 * np.pi * CYCLES * time / (SAMPLES * PERIOD))


def sine_lines(amplitude=HALF_DBFS, sigma=0.0, header=SINE_HEADER):
    """A transient with a time point halfway between every two samples; the noise
    is drawn once for each sample."""
    k = np.arange(SAMPLES)
    time = np.empty(2 * SAMPLES)
    time[0::2] = (k + metrics.FIRST) * PERIOD
    time[1::2] = (k + metrics.FIRST + 0.5) * PERIOD
    x = sine_input(time, amplitude)
    x[0::2] += sigma * np.random.default_rng(SEED).standard_normal(SAMPLES)
    return table_lines(header, time, x, quantize(x))


@functools.lru_cache(maxsize=None)
def ideal_sine_lines():
    return tuple(sine_lines())


def hand_enob(amplitude, sigma=0.0):
    """Sine power over the quantization noise q^2 / 12 plus the input noise."""
    sinad = 10 * math.log10((amplitude ** 2 / 2) / (1 / 12 + sigma ** 2))
    return (sinad - 1.76) / 6.02


def sigma_for(bits, amplitude):
    sinad = 6.02 * bits + 1.76
    return math.sqrt(amplitude ** 2 / 2 / 10 ** (sinad / 10) - 1 / 12)


def staircase(span=None, bump=0):
    """256 input levels 0 to 255 of 256 rows each, code equal to the input, and
    the codes of one level raised by bump."""
    inputs = np.repeat(np.arange(256.0), ROWS // 256)
    codes = inputs.copy()
    if span is not None:
        codes[inputs == span] += bump
    return inputs, codes


def hand_staircase_inl(span, bump):
    """Deviation of the bumped staircase from its least-squares line: the bump
    less its projection on 1 and x, over inputs of mean 127.5 and variance
    (256^2 - 1) / 12, with 1/256 of the rows bumped."""
    share = Fraction(1, 256)
    variance = Fraction(256 ** 2 - 1, 12)
    mean = Fraction(255, 2)
    deviations = []
    for x in range(256):
        fit = bump * share * (1 + (span - mean) * (x - mean) / variance)
        deviations.append((bump if x == span else 0) - fit)
    return float(max(deviations)), float(min(deviations))


def exact_ramp_inl(codes):
    """INL extremes of a ramp at x_j = j / 257 from the normal equations in
    whole numbers; between code steps the deviation is linear in j, so the
    extremes lie at the ends of the runs of equal codes."""
    codes = [int(code) for code in codes]
    n = len(codes)
    sum_j = n * (n - 1) // 2
    sum_jj = (n - 1) * n * (2 * n - 1) // 6
    sum_y = sum(codes)
    sum_jy = sum(j * code for j, code in enumerate(codes))
    gain = Fraction(n * sum_jy - sum_j * sum_y, n * sum_jj - sum_j * sum_j)
    offset = (sum_y - gain * sum_j) / n
    ends = [j for j in range(n)
            if j in (0, n - 1) or codes[j] != codes[j - 1] or codes[j] != codes[j + 1]]
    deviations = [codes[j] - gain * j - offset for j in ends]
    return float(max(deviations)), float(min(deviations))


def moved_step(lsb):
    """Ideal ramp codes with the step from 127 to 128 moved by lsb, early when
    positive."""
    inputs = ramp_inputs()
    codes = quantize(inputs)
    # first row past 127.5 LSB
    ideal = 32768
    moved = ideal - round(lsb * STEPS_PER_LSB)
    if moved < ideal:
        codes[moved:ideal] = 128
    else:
        codes[ideal:moved] = 127
    return inputs, codes


def edit(lines, line, column, text):
    """A copy of the file's lines with one value of line (from 1) replaced."""
    lines = list(lines)
    fields = lines[line - 1].split()
    fields[column] = text
    lines[line - 1] = " ".join(fields)
    return lines


def run(*args):
    done = subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def figures(output, source):
    found = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise AssertionError(f"{source} printed no {', '.join(missing)}: {output}")
    return {name: (int(found[name]) if name == "missing_codes" else float(found[name]))
            for name in FIGURES}


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def write(self, name, lines):
        return write_lines(self.folder.name, name, lines)

    def ramp_figures(self, inputs, codes):
        path = self.write("ramp.txt", ramp_lines(inputs, codes))
        inputs, codes = metrics.read_ramp(path)
        return metrics.inl(inputs, codes), metrics.missing_codes(codes)

    def sine_enob(self, amplitude, sigma=0.0):
        path = self.write("sine.txt", sine_lines(amplitude, sigma))
        return metrics.enob(metrics.read_sine(path)[1])


class Enob(Folder):
    def test_ideal_quantizer_at_full_scale(self):
        hand = hand_enob(FULL_SCALE)
        self.assertAlmostEqual(hand, 7.99, delta=0.01)
        self.assertAlmostEqual(self.sine_enob(FULL_SCALE), hand, delta=0.02)

    def test_ideal_quantizer_at_half_dbfs(self):
        hand = hand_enob(FULL_SCALE) - 0.5 / 6.02
        self.assertAlmostEqual(self.sine_enob(HALF_DBFS), hand, delta=0.02)

    def test_samples_in_time_order(self):
        path = self.write("sine.txt", ideal_sine_lines())
        inputs, codes = metrics.read_sine(path)
        expected = sine_input((np.arange(SAMPLES) + metrics.FIRST) * PERIOD, HALF_DBFS)
        self.assertLess(np.max(np.abs(inputs - expected)), 1e-9)
        self.assertTrue(np.array_equal(codes, quantize(expected)))

    def test_noise_just_below_the_limit(self):
        sigma = sigma_for(7.25, HALF_DBFS)
        bits = self.sine_enob(HALF_DBFS, sigma)
        self.assertAlmostEqual(bits, hand_enob(HALF_DBFS, sigma), delta=0.05)
        self.assertLess(bits, 7.3)

    def test_noise_just_above_the_limit(self):
        sigma = sigma_for(7.35, HALF_DBFS)
        bits = self.sine_enob(HALF_DBFS, sigma)
        self.assertAlmostEqual(bits, hand_enob(HALF_DBFS, sigma), delta=0.05)
        self.assertGreater(bits, 7.3)

    def test_cycles_sharing_a_factor_fail(self):
        with self.assertRaisesRegex(metrics.CheckError, "not coherent"):
            metrics.enob(np.zeros(SAMPLES), 400)

    def test_cycles_past_half_fail(self):
        with self.assertRaisesRegex(metrics.CheckError, "not coherent"):
            metrics.enob(np.zeros(SAMPLES), 2049)

    def test_no_noise_fails(self):
        with self.assertRaisesRegex(metrics.CheckError, "no noise"):
            metrics.enob(np.full(SAMPLES, 128))

    def test_no_signal_fails(self):
        with self.assertRaisesRegex(metrics.CheckError, "no signal"):
            metrics.enob(128 + 50 * (-1) ** np.arange(SAMPLES))


class MissingCodes(Folder):
    def test_ideal_ramp_has_none(self):
        inputs = ramp_inputs()
        self.assertEqual(self.ramp_figures(inputs, quantize(inputs))[1], 0)

    def test_one_stuck_code(self):
        inputs = ramp_inputs()
        codes = quantize(inputs)
        codes[codes == 100] = 101
        self.assertEqual(self.ramp_figures(inputs, codes)[1], 1)

    def test_two_stuck_codes(self):
        inputs = ramp_inputs()
        codes = quantize(inputs)
        codes[codes == 100] = 101
        codes[codes == 200] = 199
        self.assertEqual(self.ramp_figures(inputs, codes)[1], 2)

    def test_top_never_reached(self):
        inputs = ramp_inputs() * 254.4 / 255
        codes = quantize(inputs)
        self.assertEqual(codes.max(), 254)
        self.assertEqual(self.ramp_figures(inputs, codes)[1], 1)

    def test_bottom_never_reached(self):
        inputs = 0.6 + ramp_inputs() * 254.4 / 255
        codes = quantize(inputs)
        self.assertEqual(codes.min(), 1)
        self.assertEqual(self.ramp_figures(inputs, codes)[1], 1)

    def test_top_only_at_the_last_point(self):
        inputs = ramp_inputs() * 254.4 / 255
        codes = quantize(inputs)
        codes[-1] = 255
        self.assertEqual(self.ramp_figures(inputs, codes)[1], 0)


class Inl(Folder):
    def test_ideal_quantizer_within_half_lsb(self):
        inputs = ramp_inputs()
        (highest, lowest), _ = self.ramp_figures(inputs, quantize(inputs))
        self.assertTrue(0.49 < highest < 0.51, highest)
        self.assertTrue(-0.51 < lowest < -0.49, lowest)

    def test_ideal_quantizer_against_whole_numbers(self):
        inputs = ramp_inputs()
        codes = quantize(inputs)
        found = metrics.inl(inputs, codes)
        for value, exact in zip(found, exact_ramp_inl(codes)):
            self.assertAlmostEqual(value, exact, delta=1e-9)

    def test_straight_line_has_none(self):
        (highest, lowest), _ = self.ramp_figures(*staircase())
        self.assertLess(max(highest, -lowest), 1e-9)

    def test_bumped_span_against_hand_figure(self):
        (highest, lowest), _ = self.ramp_figures(*staircase(64, 1))
        hand = hand_staircase_inl(64, 1)
        self.assertAlmostEqual(hand[0], 0.993210, places=6)
        self.assertAlmostEqual(highest, hand[0], delta=1e-9)
        self.assertAlmostEqual(lowest, hand[1], delta=1e-9)

    def test_gain_and_offset_do_not_count(self):
        inputs, codes = staircase(64, 1)
        scaled = metrics.inl(0.5 * inputs - 3.0, codes)
        for value, hand in zip(scaled, hand_staircase_inl(64, 1)):
            self.assertAlmostEqual(value, hand, delta=1e-9)

    def test_constant_input_fails(self):
        with self.assertRaisesRegex(metrics.CheckError, "does not vary"):
            metrics.inl(np.full(ROWS, 3.0), quantize(ramp_inputs()))


class Worst(Folder):
    def test_largest_at_the_start(self):
        (highest, lowest), _ = self.ramp_figures(*staircase(1, 1))
        hand = hand_staircase_inl(1, 1)
        self.assertAlmostEqual(highest, hand[0], delta=1e-9)
        self.assertAlmostEqual(lowest, hand[1], delta=1e-9)

    def test_largest_at_the_end(self):
        (highest, lowest), _ = self.ramp_figures(*staircase(254, 1))
        hand = hand_staircase_inl(254, 1)
        self.assertAlmostEqual(hand[0], hand_staircase_inl(1, 1)[0], places=12)
        self.assertAlmostEqual(highest, hand[0], delta=1e-9)
        self.assertAlmostEqual(lowest, hand[1], delta=1e-9)

    def test_falling_ramp_gives_the_same(self):
        inputs, codes = staircase(1, 1)
        (highest, lowest), _ = self.ramp_figures(inputs[::-1], codes[::-1])
        hand = hand_staircase_inl(1, 1)
        self.assertAlmostEqual(highest, hand[0], delta=1e-9)
        self.assertAlmostEqual(lowest, hand[1], delta=1e-9)

    def test_low_side_larger(self):
        (highest, lowest), _ = self.ramp_figures(*staircase(128, -1))
        hand = hand_staircase_inl(128, -1)
        self.assertGreater(-hand[1], hand[0])
        self.assertAlmostEqual(highest, hand[0], delta=1e-9)
        self.assertAlmostEqual(lowest, hand[1], delta=1e-9)

    def test_high_side_larger(self):
        (highest, lowest), _ = self.ramp_figures(*staircase(128, 1))
        hand = hand_staircase_inl(128, 1)
        self.assertGreater(hand[0], -hand[1])
        self.assertAlmostEqual(highest, hand[0], delta=1e-9)
        self.assertAlmostEqual(lowest, hand[1], delta=1e-9)


class InlLimit(Folder):
    """Limits of 1.0 and -1.0 LSB; the step to code 128 moved by a little more
    or less than half a code."""

    def check(self, lsb, index, low, high):
        inputs, codes = moved_step(lsb)
        exact = exact_ramp_inl(codes)[index]
        self.assertTrue(low < exact < high, f"the case gives {exact}")
        path = self.write("ramp.txt", ramp_lines(inputs, codes))
        sine = self.write("sine.txt", ideal_sine_lines())
        code, output, errors = run(path, sine)
        self.assertEqual(code, 0, errors)
        found = figures(output, "metrics.py")[("inl_max_lsb", "inl_min_lsb")[index]]
        self.assertAlmostEqual(found, exact, delta=1e-6)
        return found

    def test_high_just_past(self):
        self.assertGreater(self.check(0.515, 0, 1.0, 1.02), 1.0)

    def test_high_just_inside(self):
        self.assertLess(self.check(0.495, 0, 0.98, 1.0), 1.0)

    def test_low_just_past(self):
        self.assertLess(self.check(-0.515, 1, -1.02, -1.0), -1.0)

    def test_low_just_inside(self):
        self.assertGreater(self.check(-0.495, 1, -1.0, -0.98), -1.0)


class Command(Folder):
    def test_four_figures(self):
        ramp = self.write("ramp.txt", ideal_ramp_lines())
        sine = self.write("sine.txt", ideal_sine_lines())
        code, output, errors = run(ramp, sine)
        self.assertEqual(code, 0, errors)
        lines = output.splitlines()
        self.assertEqual([line.split(" = ")[0] for line in lines], list(FIGURES))
        self.assertRegex(lines[0], r"^inl_max_lsb = 0\.499\d{3}$")
        self.assertRegex(lines[1], r"^inl_min_lsb = -0\.499\d{3}$")
        self.assertEqual(lines[2], "missing_codes = 0")
        self.assertRegex(lines[3], r"^enob_bits = 7\.91\d{4}$")

    def test_columns_by_name(self):
        lines = [RAMP_HEADER.replace("v-sweep v(ramp_in) v(ramp_code)",
                                     "v(ramp_code) v-sweep v(ramp_in)")]
        inputs = ramp_inputs()
        lines += table_lines("", quantize(inputs), np.arange(ROWS), inputs)[1:]
        sine = list(ideal_sine_lines())
        sine[0] = " v(sine_code) time v(sine_in)"
        sine[1:] = [" ".join([line.split()[2]] + line.split()[:2]) for line in sine[1:]]
        code, output, errors = run(self.write("ramp.txt", lines), self.write("sine.txt", sine))
        self.assertEqual(code, 0, errors)
        self.assertEqual(figures(output, "metrics.py")["missing_codes"], 0)

    def test_sample_time_within_tolerance(self):
        lines = edit(ideal_sine_lines(), 2 + 2 * 100, 0, f"{101 * PERIOD + 0.5e-15: .12e}")
        inputs, codes = metrics.read_sine(self.write("sine.txt", lines))
        self.assertEqual(len(codes), SAMPLES)

    def test_rows_between_samples_left_out(self):
        lines = edit(ideal_sine_lines(), 3 + 2 * 50, 2, "3.7e+00")
        lines.append(f" {(SAMPLES + metrics.FIRST) * PERIOD: .12e}  1.0e+02  2.56e+02")
        inputs, codes = metrics.read_sine(self.write("sine.txt", lines))
        self.assertEqual(len(codes), SAMPLES)
        self.assertEqual(codes.max(), quantize(inputs).max())

    def test_code_within_tolerance(self):
        lines = edit(ideal_ramp_lines(), 1001, 2, f"{round(999 / STEPS_PER_LSB) + 5e-10: .12e}")
        inputs, codes = metrics.read_ramp(self.write("ramp.txt", lines))
        self.assertEqual(codes[999], round(999 / STEPS_PER_LSB))


class Inputs(Folder):
    """Every fault makes the command exit non-zero and print no figure."""

    def fails(self, message, ramp=None, sine=None):
        ramp = ramp or self.write("ramp.txt", ideal_ramp_lines())
        sine = sine or self.write("sine.txt", ideal_sine_lines())
        code, output, errors = run(ramp, sine)
        self.assertNotEqual(code, 0, output)
        self.assertEqual(output, "")
        self.assertIn(message, errors)

    def edited(self, name, lines, line, column, text):
        return self.write(name, edit(lines, line, column, text))

    def test_missing_ramp(self):
        self.fails("not found", ramp=os.path.join(self.folder.name, "none.txt"))

    def test_missing_sine(self):
        self.fails("not found", sine=os.path.join(self.folder.name, "none.txt"))

    def test_empty_ramp(self):
        self.fails("is empty", ramp=self.write("ramp.txt", []))

    def test_empty_sine(self):
        self.fails("is empty", sine=self.write("sine.txt", []))

    def test_header_only(self):
        self.fails("has no rows", ramp=self.write("ramp.txt", [RAMP_HEADER]))

    def test_garbled_ramp_number(self):
        ramp = self.edited("ramp.txt", ideal_ramp_lines(), 3, 1, "7.8431372549e-0x")
        self.fails("ramp.txt:3: \"7.8431372549e-0x\" is not a number", ramp=ramp)

    def test_garbled_sine_number(self):
        sine = self.edited("sine.txt", ideal_sine_lines(), 5, 0, "2.0e-09s")
        self.fails("sine.txt:5: \"2.0e-09s\" is not a number", sine=sine)

    def test_ramp_row_short(self):
        self.fails("65535 rows", ramp=self.write("ramp.txt", ideal_ramp_lines()[:-1]))

    def test_ramp_row_over(self):
        lines = list(ideal_ramp_lines())
        self.fails("65537 rows", ramp=self.write("ramp.txt", lines + lines[-1:]))

    def test_missing_ramp_column(self):
        lines = list(ideal_ramp_lines())
        lines[0] = " v-sweep v(ramp_in) v(ramp_out)"
        self.fails("no column v(ramp_code)", ramp=self.write("ramp.txt", lines))

    def test_missing_sine_column(self):
        lines = list(ideal_sine_lines())
        lines[0] = " time v(sine) v(sine_code)"
        self.fails("no column v(sine_in)", sine=self.write("sine.txt", lines))

    def test_missing_sample_time(self):
        lines = list(ideal_sine_lines())
        del lines[1 + 2 * 1000]
        self.fails("1 of 4096 samples missing, the first at 1.001e-06 s",
                   sine=self.write("sine.txt", lines))

    def test_sample_time_past_tolerance(self):
        sine = self.edited("sine.txt", ideal_sine_lines(), 2 + 2 * 100, 0,
                           f"{101 * PERIOD + 2e-15: .12e}")
        self.fails("samples missing, the first at 1.01e-07 s", sine=sine)

    def test_non_integer_ramp_code(self):
        ramp = self.edited("ramp.txt", ideal_ramp_lines(), 1000, 2, "4.500000000000e+00")
        self.fails("ramp.txt:1000: v(ramp_code) 4.5 is not an integer", ramp=ramp)

    def test_non_integer_sine_code(self):
        sine = self.edited("sine.txt", ideal_sine_lines(), 2 + 2 * 7, 2, "1.301e+02")
        self.fails("sine.txt:16: v(sine_code) 130.1 is not an integer", sine=sine)


class Reading(Folder):
    def test_code_above_the_range(self):
        path = self.write("ramp.txt", edit(ideal_ramp_lines(), ROWS + 1, 2, "2.56e+02"))
        with self.assertRaisesRegex(metrics.CheckError, f":{ROWS + 1}: v\\(ramp_code\\) 256 "):
            metrics.read_ramp(path)

    def test_code_below_the_range(self):
        path = self.write("ramp.txt", edit(ideal_ramp_lines(), 2, 2, "-1.0e+00"))
        with self.assertRaisesRegex(metrics.CheckError, ":2: v\\(ramp_code\\) -1 "):
            metrics.read_ramp(path)

    def test_code_just_past_tolerance(self):
        path = self.write("ramp.txt", edit(ideal_ramp_lines(), 2, 2, "2.0e-09"))
        with self.assertRaisesRegex(metrics.CheckError, "not an integer"):
            metrics.read_ramp(path)

    def test_row_with_a_value_short(self):
        lines = list(ideal_ramp_lines())
        lines[9] = " ".join(lines[9].split()[:2])
        with self.assertRaisesRegex(metrics.CheckError, ":10: 2 values, the header names 3"):
            metrics.read_ramp(self.write("ramp.txt", lines))

    def test_value_out_of_range(self):
        path = self.write("ramp.txt", edit(ideal_ramp_lines(), 4, 1, "1e999"))
        with self.assertRaisesRegex(metrics.CheckError, ":4: a value is out of range"):
            metrics.read_ramp(path)

    def test_not_a_number_fails(self):
        path = self.write("ramp.txt", edit(ideal_ramp_lines(), 4, 1, "nan"))
        with self.assertRaisesRegex(metrics.CheckError, ":4: \"nan\" is not a number"):
            metrics.read_ramp(path)

    def test_column_twice(self):
        lines = list(ideal_ramp_lines())
        lines[0] = " v(ramp_code) v(ramp_in) v(ramp_code)"
        with self.assertRaisesRegex(metrics.CheckError, "v\\(ramp_code\\) appears 2 times"):
            metrics.read_ramp(self.write("ramp.txt", lines))

    def test_sample_twice(self):
        lines = list(ideal_sine_lines())
        lines.insert(1 + 2 * 9, lines[1 + 2 * 9])
        with self.assertRaisesRegex(metrics.CheckError, "sample 9 at 1e-08 s is on lines 20, 21"):
            metrics.read_sine(self.write("sine.txt", lines))

    def test_constant_sine_fails(self):
        lines = [SINE_HEADER] + [f" {(k + metrics.FIRST) * PERIOD: .12e}  1.0e+02  1.0e+02" for k in range(SAMPLES)]
        _, codes = metrics.read_sine(self.write("sine.txt", lines))
        with self.assertRaisesRegex(metrics.CheckError, "no noise"):
            metrics.enob(codes)


class TclMetrics(Folder):
    """calib/metrics.tcl and the numpy script on the same ramp and sine."""

    def test_same_figures(self):
        inputs = ramp_inputs()
        codes = quantize(inputs + 0.3 * np.sin(2 * np.pi * inputs / 64))
        codes[codes == 100] = 101
        ramp = self.write("ramp.txt", ramp_lines(inputs, codes))
        sine = self.write("sine.txt", sine_lines(HALF_DBFS, sigma_for(7.5, HALF_DBFS)))

        code, output, errors = run(ramp, sine)
        self.assertEqual(code, 0, errors)
        numpy_figures = figures(output, "metrics.py")
        self.assertEqual(numpy_figures["missing_codes"], 1)

        self.assertTrue(os.path.isfile(TCL_SCRIPT), "calib/metrics.tcl not found")
        try:
            done = subprocess.run(["tclsh", TCL_SCRIPT, ramp, sine],
                                  capture_output=True, text=True)
        except FileNotFoundError as error:
            raise AssertionError("tclsh not found") from error
        self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
        tcl_figures = figures(done.stdout, "calib/metrics.tcl")

        self.assertAlmostEqual(tcl_figures["inl_max_lsb"], numpy_figures["inl_max_lsb"],
                               delta=0.01)
        self.assertAlmostEqual(tcl_figures["inl_min_lsb"], numpy_figures["inl_min_lsb"],
                               delta=0.01)
        self.assertEqual(tcl_figures["missing_codes"], numpy_figures["missing_codes"])
        self.assertAlmostEqual(tcl_figures["enob_bits"], numpy_figures["enob_bits"],
                               delta=0.01)


class Against(Folder):
    """The comparison with a log of the project's own figures."""

    def run_against(self, log):
        ramp = self.write("ramp.txt", ideal_ramp_lines())
        sine = self.write("sine.txt", ideal_sine_lines())
        return run(ramp, sine, "--against", self.write("post.log", log))

    def own(self):
        code, output, errors = run(self.write("ramp.txt", ideal_ramp_lines()),
                                   self.write("sine.txt", ideal_sine_lines()))
        self.assertEqual(code, 0, errors)
        return figures(output, "metrics.py")

    def log(self, **changes):
        own = dict(self.own(), **changes)
        return ["calib tt", *(f"{name} = {value}" for name, value in own.items()), "done"]

    def test_same_figures_agree(self):
        code, output, errors = self.run_against(self.log())
        self.assertEqual(code, 0, errors)
        self.assertIn("agrees with", output)

    def test_inl_just_past_in_both_orders(self):
        own = self.own()
        for name in ("inl_max_lsb", "inl_min_lsb"):
            for step in (0.0105, -0.0105):
                code, output, _ = self.run_against(self.log(**{name: own[name] + step}))
                self.assertEqual(code, 1, f"{name} {step}")
                self.assertIn(f"disagrees: {name}", output)

    def test_inl_just_inside(self):
        own = self.own()
        code, output, errors = self.run_against(self.log(inl_max_lsb=own["inl_max_lsb"] + 0.0095,
                                                         inl_min_lsb=own["inl_min_lsb"] - 0.0095))
        self.assertEqual(code, 0, output + errors)

    def test_one_missing_code_apart(self):
        code, output, _ = self.run_against(self.log(missing_codes=1))
        self.assertEqual(code, 1)
        self.assertIn("disagrees: missing_codes", output)

    def test_enob_just_past_in_both_orders(self):
        own = self.own()
        for step in (0.0105, -0.0105):
            code, output, _ = self.run_against(self.log(enob_bits=own["enob_bits"] + step))
            self.assertEqual(code, 1, step)
            self.assertIn("disagrees: enob_bits", output)

    def test_log_without_a_figure_fails(self):
        code, _, errors = self.run_against([line for line in self.log() if "enob" not in line])
        self.assertEqual(code, 1)
        self.assertIn("no enob_bits", errors)

    def test_garbled_figure_fails(self):
        code, _, errors = self.run_against(self.log(inl_max_lsb="0.9x5"))
        self.assertEqual(code, 1)
        self.assertIn("inl_max_lsb is not a number", errors)

    def test_missing_log_fails(self):
        ramp = self.write("ramp.txt", ideal_ramp_lines())
        sine = self.write("sine.txt", ideal_sine_lines())
        code, _, errors = run(ramp, sine, "--against", os.path.join(self.folder.name, "none.log"))
        self.assertEqual(code, 1)
        self.assertIn("none.log", errors)


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import summary
    sys.exit(summary.run(sys.modules[__name__]))
