import math
import os
import subprocess
import sys
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "calib", "majority.tcl")
COUNT = 9
# 2e7 majorities give about 27000 errors at Q(3), a standard error of 0.61 %
TRIALS = 20_000_000
CHUNK = 1_000_000
SEED = 1
TOLERANCE = 0.05


def tail(x):
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def input_sigma(count, proc="majority::input_sigma", tclsh="tclsh"):
    """The project's 3-sigma input from tclsh; a missing tclsh or proc fails."""
    # tclsh reading its script from stdin exits 0 after an error
    script = (f"if {{[catch {{source {{{SCRIPT}}}; puts [{proc} {count}]}} message]}} "
              "{puts stderr $message; exit 1}\n")
    try:
        done = subprocess.run([tclsh], input=script, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise AssertionError(f"{tclsh} not found") from error
    if done.returncode != 0:
        raise AssertionError(f"{tclsh} failed: {done.stdout}{done.stderr}")
    return float(done.stdout.strip())


def majority_error_rate(x, count, trials, seed):
    """Share of K-strobe majorities that decide wrongly at an input of x
    strobe sigmas."""
    rng = np.random.default_rng(seed)
    errors = 0
    for start in range(0, trials, CHUNK):
        size = min(CHUNK, trials - start)
        noise = rng.standard_normal((size, count))
        wrong = np.count_nonzero(x + noise < 0.0, axis=1)
        errors += int(np.count_nonzero(2 * wrong > count))
    return errors / trials


class Majority(unittest.TestCase):
    def test_monte_carlo_at_k9(self):
        x = input_sigma(COUNT)
        target = tail(3.0)
        rate = majority_error_rate(x, COUNT, TRIALS, SEED)
        error = rate / target - 1.0
        print(f"K {COUNT}: input {x:.6f} sigma, Monte Carlo error rate {rate:.5e} "
              f"over {TRIALS} majorities, Q(3) {target:.5e}, {100 * error:+.2f} %")
        self.assertLess(abs(error), TOLERANCE)

    def test_trials_resolve_the_tolerance(self):
        target = tail(3.0)
        standard_error = math.sqrt((1.0 - target) / (TRIALS * target))
        self.assertLess(standard_error, TOLERANCE / 5)

    def test_single_strobe_at_three_sigma(self):
        rate = majority_error_rate(3.0, 1, TRIALS // 4, SEED)
        self.assertLess(abs(rate / tail(3.0) - 1.0), TOLERANCE)

    def test_missing_proc_fails(self):
        with self.assertRaisesRegex(AssertionError, "tclsh failed"):
            input_sigma(COUNT, proc="majority::none")

    def test_missing_tclsh_fails(self):
        with self.assertRaisesRegex(AssertionError, "not found"):
            input_sigma(COUNT, tclsh=os.path.join(ROOT, "build", "no_tclsh"))


if __name__ == "__main__":
    sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
    import summary
    sys.exit(summary.run(sys.modules[__name__]))
