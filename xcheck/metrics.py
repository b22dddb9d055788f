# numpy recomputation of the loop's INL, missing codes and ENOB from the
# ramp and sine files that ngspice writes with wrdata, against calib/metrics.tcl
# (the architecture, Own checks and cross-checks)

import argparse
import math
import os
import re
import sys

# the fit and the FFT are small, and a thread pool would only take cores from others
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy  # noqa: E402

TOP_CODE = 255
CODE_TOLERANCE = 1e-9
RAMP_ROWS = 65536
SAMPLES = 4096
CYCLES = 401
PERIOD = 1e-9
# the noise source holds zero for the first half period, so sample 0 is at one period
FIRST = 1
# a row is a sample when its time lies within this share of the period of k * PERIOD
TIME_TOLERANCE = 1e-6
NUMBER_TEXT = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER = re.compile(NUMBER_TEXT)
ROW = re.compile(rf"\s*{NUMBER_TEXT}(?:\s+{NUMBER_TEXT})*\s*")


class CheckError(Exception):
    pass


def read_table(path, names):
    """Columns by header name, with the line number of every row."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except FileNotFoundError:
        raise CheckError(f"{path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{path} can't be read: {error}") from None

    header = None
    rows = []
    numbers = []
    for line_number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            header = fields
            continue
        if len(fields) != len(header):
            raise CheckError(f"{path}:{line_number}: {len(fields)} values, the header "
                             f"names {len(header)}")
        if not ROW.fullmatch(line):
            field = next(field for field in fields if not NUMBER.fullmatch(field))
            raise CheckError(f"{path}:{line_number}: \"{field}\" is not a number")
        rows.append(line_number)
        numbers.append([float(field) for field in fields])

    if header is None:
        raise CheckError(f"{path} is empty")
    columns = {}
    for name in names:
        found = [index for index, field in enumerate(header) if field == name]
        if not found:
            raise CheckError(f"{path}: no column {name}")
        if len(found) > 1:
            raise CheckError(f"{path}: column {name} appears {len(found)} times")
        columns[name] = found[0]
    if not rows:
        raise CheckError(f"{path} has no rows")

    table = numpy.array(numbers, dtype=float)
    # a number past the range of a double reads as inf
    if not numpy.all(numpy.isfinite(table)):
        row = int(numpy.nonzero(~numpy.all(numpy.isfinite(table), axis=1))[0][0])
        raise CheckError(f"{path}:{rows[row]}: a value is out of range")
    result = {name: table[:, index] for name, index in columns.items()}
    return result, numpy.array(rows)


def codes_of(values, lines, path, column):
    codes = numpy.rint(values)
    wrong = (numpy.abs(values - codes) > CODE_TOLERANCE) | (codes < 0) | (codes > TOP_CODE)
    if numpy.any(wrong):
        first = int(numpy.nonzero(wrong)[0][0])
        raise CheckError(f"{path}:{lines[first]}: {column} {values[first]:.12g} is not an "
                         f"integer from 0 to {TOP_CODE}")
    return codes.astype(int)


def read_ramp(path, rows=RAMP_ROWS):
    """Input in LSB and code of every ramp row."""
    table, lines = read_table(path, ["v(ramp_in)", "v(ramp_code)"])
    if len(lines) != rows:
        raise CheckError(f"{path} has {len(lines)} rows, the ramp has {rows}")
    codes = codes_of(table["v(ramp_code)"], lines, path, "v(ramp_code)")
    return table["v(ramp_in)"], codes


def read_sine(path, samples=SAMPLES, period=PERIOD, first=FIRST):
    """Input and code at t = (k + first) * period, k = 0 to samples - 1; the
    transient's other time points are left out."""
    table, lines = read_table(path, ["time", "v(sine_in)", "v(sine_code)"])
    time = table["time"]
    index = numpy.rint(time / period) - first
    on_sample = ((numpy.abs(time - (index + first) * period) <= TIME_TOLERANCE * period)
                 & (index >= 0) & (index < samples))
    rows = numpy.nonzero(on_sample)[0]
    index = index[rows].astype(int)

    counts = numpy.bincount(index, minlength=samples)
    if numpy.any(counts > 1):
        k = int(numpy.nonzero(counts > 1)[0][0])
        where = ", ".join(str(lines[row]) for row in rows[index == k])
        raise CheckError(f"{path}: sample {k} at {(k + first) * period:.12g} s is on lines {where}")
    if numpy.any(counts == 0):
        missing = numpy.nonzero(counts == 0)[0]
        raise CheckError(f"{path}: {len(missing)} of {samples} samples missing, the first "
                         f"at {(missing[0] + first) * period:.12g} s")

    order = rows[numpy.argsort(index)]
    codes = codes_of(table["v(sine_code)"][order], lines[order], path, "v(sine_code)")
    return table["v(sine_in)"][order], codes


def inl(inputs, codes):
    """Largest and smallest deviation of the codes from their least-squares line
    against the input, in LSB."""
    x = numpy.asarray(inputs, dtype=float)
    y = numpy.asarray(codes, dtype=float)
    # centred sums, because the raw sums of 65536 squares lose digits
    dx = x - x.mean()
    spread = numpy.dot(dx, dx)
    if spread == 0.0:
        raise CheckError("the ramp input does not vary")
    gain = numpy.dot(dx, y - y.mean()) / spread
    deviation = y - y.mean() - gain * dx
    return float(deviation.max()), float(deviation.min())


def missing_codes(codes):
    present = numpy.zeros(TOP_CODE + 1, dtype=bool)
    present[numpy.asarray(codes, dtype=int)] = True
    return int(numpy.count_nonzero(~present))


def enob(codes, cycles=CYCLES):
    """ENOB of a coherent sine from its DFT; DC is left out and every other bin
    up to N/2 counts as noise and distortion."""
    y = numpy.asarray(codes, dtype=float)
    count = len(y)
    if count % 2 or count < 4:
        raise CheckError(f"{count} samples, an even count of at least 4 is needed")
    if not 0 < cycles < count // 2 or math.gcd(cycles, count) != 1:
        raise CheckError(f"{cycles} cycles in {count} samples are not coherent: 0 < c < "
                         f"{count // 2} and gcd(c, {count}) = 1 are needed")

    power = numpy.abs(numpy.fft.rfft(y)) ** 2
    signal = 2.0 * power[cycles]
    others = numpy.delete(power[1:count // 2], cycles - 1)
    noise = 2.0 * others.sum() + power[count // 2]
    if noise == 0.0:
        raise CheckError("no noise or distortion power, so SINAD is unbounded")
    if signal == 0.0:
        raise CheckError(f"no signal power in bin {cycles}")
    sinad = 10.0 * math.log10(signal / noise)
    return (sinad - 1.76) / 6.02


# largest difference from the project's own figures that still agrees
TOLERANCES = {"inl_max_lsb": 0.01, "inl_min_lsb": 0.01, "missing_codes": 0, "enob_bits": 0.01}


def read_figures(path):
    """The four loop figures from "name = value" lines, each exactly once."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}") from error
    found = {}
    for number, line in enumerate(lines, 1):
        match = re.match(r"^(\w+) = (\S+)$", line.strip())
        if not match or match.group(1) not in TOLERANCES:
            continue
        name, value = match.groups()
        if name in found:
            raise CheckError(f"{path} line {number}: {name} given twice")
        try:
            found[name] = float(value)
        except ValueError as error:
            raise CheckError(f"{path} line {number}: {name} is not a number: {value!r}") from error
        if not math.isfinite(found[name]):
            raise CheckError(f"{path} line {number}: {name} is not finite: {value!r}")
    for name in TOLERANCES:
        if name not in found:
            raise CheckError(f"{path}: no {name}")
    return found


def disagreements(ours, theirs):
    """Names whose figures differ by more than their tolerance."""
    return [name for name, tolerance in TOLERANCES.items()
            if abs(ours[name] - theirs[name]) > tolerance]


def options(argv):
    parser = argparse.ArgumentParser(
        prog="metrics",
        description="INL, missing codes and ENOB of the loop's ramp and sine files")
    parser.add_argument("ramp", help="ramp file of the static run")
    parser.add_argument("sine", help="sine file of the dynamic run")
    parser.add_argument("--against", metavar="FILE",
                        help="a log with the same four figures, which must agree")
    return parser.parse_args(argv)


def main(argv):
    args = options(argv)
    inputs, codes = read_ramp(args.ramp)
    _, samples = read_sine(args.sine)
    highest, lowest = inl(inputs, codes)
    missing = missing_codes(codes)
    bits = enob(samples)

    # figures only once every one of them is known
    print(f"inl_max_lsb = {highest:.6f}")
    print(f"inl_min_lsb = {lowest:.6f}")
    print(f"missing_codes = {missing}")
    print(f"enob_bits = {bits:.6f}")

    if args.against:
        theirs = read_figures(args.against)
        ours = {"inl_max_lsb": highest, "inl_min_lsb": lowest, "missing_codes": missing,
                "enob_bits": bits}
        differ = disagreements(ours, theirs)
        for name in differ:
            print(f"disagrees: {name} {ours[name]:.6f} here, {theirs[name]:.6f} in {args.against}")
        if differ:
            return 1
        print(f"agrees with {args.against}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except CheckError as error:
        print(f"metrics: {error}", file=sys.stderr)
        sys.exit(1)
