#!/usr/bin/env python3
# ------------------------------------------------------------------------
# elvs_trim.py   bridge trim procedure for the production tester
# ------------------------------------------------------------------------
"""Picks the bridge trim code whose sub-DAC boundary step at s = 240 is
nearest one LSB, from a live tester or from a file of logged readings."""

import argparse
import math
import sys
from dataclasses import dataclass

# ------------------------------------------------------------------------
# Converter
# ------------------------------------------------------------------------
LSB            = 0.8 / 2048
INPUT_LOW      = 0.2
INPUT_HIGH     = 1.0
CODE_MAX       = 2047
OFFSET_IDEAL   = 448
TRIM_CODES     = range(8)

# ------------------------------------------------------------------------
# Procedure
# ------------------------------------------------------------------------
BIN            = 7
BOUNDARY_RAW   = 128 * BIN + 48
# The inputs sit 4 LSB either side of the boundary, so a centring error of an
# LSB or so still leaves the whole step between them.
SPAN           = 4
SPACING        = 2 * SPAN
# A trim step moves the code difference by only about 0.27, so 1024 frames
# an input keep the pick's noise at 0.05 LSB rms.
RESETS         = 16
FRAMES         = 1024
START_CODE     = 3
VOLTS_MATCH    = 1e-6
VOLTS_STEP     = 1e-7

# The converter's own gain and offset error moves the boundary from where the
# ideal transfer puts it, by about 3 LSB mid-scale in the model. The inputs
# are moved by the codes read there, but never by more than SHIFT_MAX.
SHIFT_MAX      = 12


class TrimError(Exception):
    pass


class Refused(TrimError):
    """The readings are sound, but the converter is too far off its
    transfer to be trimmed; the tester rejects the part (exit status 3)."""


@dataclass
class TrimResult:
    code: int
    differences: list
    offset_mean: float
    offset_code: int
    input_low: float
    input_high: float


def offset_estimate(offset_codes):
    if not offset_codes:
        raise TrimError("no offset frame readings")
    mean = sum(offset_codes) / len(offset_codes)

    # Halves round up, since round() would take them to the even code.
    return mean, math.floor(mean + 0.5)


def boundary_code(offset_codes):
    return BOUNDARY_RAW - offset_estimate(offset_codes)[1] + OFFSET_IDEAL


def plan_inputs(offset_codes):
    mean, offset_code = offset_estimate(offset_codes)
    boundary = boundary_code(offset_codes)
    low = INPUT_LOW + (boundary - SPAN) * LSB
    high = INPUT_LOW + (boundary + SPAN) * LSB
    if low < INPUT_LOW or high > INPUT_HIGH:
        raise Refused(f"offset frame code {mean:.3f} puts the inputs at "
                        f"{low:.6f} .. {high:.6f} V, outside the input range")
    return low, high


def place_inputs(boundary, low, high, average_low, average_high):
    """Moves both planned inputs so that their mean code sits on the step
    from boundary - 1 to boundary."""
    if average_high - average_low < SPAN:
        raise Refused(f"codes {average_low:.3f} and {average_high:.3f} at "
                        f"the planned inputs lie less than {SPAN} apart")
    slope = (average_high - average_low) / (high - low)
    middle = (average_low + average_high) / 2
    shift = (boundary - 0.5 - middle) / slope
    if abs(shift) > SHIFT_MAX * LSB:
        raise Refused(f"mean code {middle:.3f} at the planned inputs would "
                        f"move them by {shift / LSB:.1f} LSB, more than "
                        f"{SHIFT_MAX}")
    return (round((low + shift) / VOLTS_STEP) * VOLTS_STEP,
            round((high + shift) / VOLTS_STEP) * VOLTS_STEP)


def pick(differences):
    distances = [abs(difference - SPACING) for difference in differences]
    return min(range(len(distances)), key=lambda code: (distances[code], code))


def check_frame(reading, offset_frame, where):
    code, valid = reading
    if not 0 <= code <= CODE_MAX:
        raise TrimError(f"{where}: code {code} outside 0..{CODE_MAX}")
    if valid != (0 if offset_frame else 1):
        state = "high" if valid else "low"
        kind = "an offset" if offset_frame else "a convert"
        raise TrimError(f"{where}: valid is {state} in {kind} frame")
    return code


def average_frames(tester, volts, frames, where):
    codes = [check_frame(tester.convert(volts), False, where)
             for _ in range(frames)]
    return sum(codes) / frames


def read_offsets(tester, resets):
    return [check_frame(tester.offset_frame(), True, f"reset {n + 1}")
            for n in range(resets)]


def read_placement(tester, offset_codes, frames, start):
    low, high = plan_inputs(offset_codes)
    tester.set_trim(start)
    average_low = average_frames(tester, low, frames,
                                 f"trim code {start} at {low:.9f} V")
    average_high = average_frames(tester, high, frames,
                                  f"trim code {start} at {high:.9f} V")
    return place_inputs(boundary_code(offset_codes), low, high,
                        average_low, average_high)


def trim(tester, resets=RESETS, frames=FRAMES, start=START_CODE):
    if resets < 1 or frames < 1:
        raise TrimError("resets and frames must be at least 1")
    if start not in TRIM_CODES:
        raise TrimError(f"start trim code {start} outside 0..7")

    # Offset frames and input placement
    offset_codes = read_offsets(tester, resets)
    mean, offset_code = offset_estimate(offset_codes)
    low, high = read_placement(tester, offset_codes, frames, start)

    # Sweep of the trim codes
    differences = []
    for code in TRIM_CODES:
        tester.set_trim(code)
        average_low = average_frames(tester, low, frames,
                                     f"trim code {code} at {low:.9f} V")
        average_high = average_frames(tester, high, frames,
                                      f"trim code {code} at {high:.9f} V")
        differences.append(average_high - average_low)

    return TrimResult(pick(differences), differences, mean, offset_code,
                      low, high)


# ------------------------------------------------------------------------
# Readings file
# ------------------------------------------------------------------------
def parse_integer(text, number, name):
    try:
        return int(text)
    except ValueError:
        raise TrimError(f"line {number}: {name} '{text}' is not an integer")


def parse_volts(text, number):
    try:
        volts = float(text)
    except ValueError:
        raise TrimError(f"line {number}: volts '{text}' is not a number")
    if not math.isfinite(volts):
        raise TrimError(f"line {number}: volts '{text}' is not a number")
    return volts


def parse_frame(fields, number, offset_frame):
    code = parse_integer(fields[0], number, "code")
    valid = parse_integer(fields[1], number, "valid")
    if valid not in (0, 1):
        raise TrimError(f"line {number}: valid {valid} is neither 0 nor 1")
    check_frame((code, valid), offset_frame, f"line {number}")
    return code, valid


class ReplayTester:
    """Tester that answers from logged readings, in file order for each
    trim code and input."""

    def __init__(self, lines):
        self.offsets = []
        self.offsets_read = 0
        self.converts = {}
        self.trim_code = None
        self.levels_by_code = {}

        for number, line in enumerate(lines, 1):
            fields = line.split("#", 1)[0].split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == "offset" and len(fields) == 3:
                self.offsets.append(parse_frame(fields[1:], number, True))
            elif keyword == "convert" and len(fields) == 5:
                code = parse_integer(fields[1], number, "trim code")
                if code not in TRIM_CODES:
                    raise TrimError(f"line {number}: trim code {code} "
                                    f"outside 0..7")
                volts = parse_volts(fields[2], number)
                reading = parse_frame(fields[3:], number, False)
                self.converts.setdefault(code, []).append(
                    [volts, reading, False])
            else:
                raise TrimError(f"line {number}: cannot parse "
                                f"'{line.strip()}'")

    @classmethod
    def from_file(cls, path):
        try:
            with open(path, encoding="utf-8") as file:
                return cls(file.readlines())
        except OSError as error:
            raise TrimError(f"cannot read {path}: {error.strerror}")

    def offset_frame(self):
        if self.offsets_read == len(self.offsets):
            raise TrimError(f"too few offset readings, the file holds "
                            f"{len(self.offsets)}")
        self.offsets_read += 1
        return self.offsets[self.offsets_read - 1]

    def set_trim(self, code):
        if code not in TRIM_CODES:
            raise TrimError(f"trim code {code} outside 0..7")
        if code not in self.converts:
            raise TrimError(f"no convert readings for trim code {code}")
        self.trim_code = code

    def convert(self, volts):
        if self.trim_code is None:
            raise TrimError("convert asked before a trim code was set")
        readings = self.converts[self.trim_code]

        # first unused reading in file order among the inputs that match
        first = None
        for level, (positions, cursor) in self.levels(self.trim_code).items():
            if abs(level - volts) > VOLTS_MATCH or cursor[0] == len(positions):
                continue
            if first is None or positions[cursor[0]] < first[0]:
                first = (positions[cursor[0]], cursor)
        if first is None:
            matching = [entry for entry in readings
                        if abs(entry[0] - volts) <= VOLTS_MATCH]
            held = sorted({f"{entry[0]:.9f}" for entry in readings})
            raise TrimError(f"trim code {self.trim_code} at {volts:.9f} V: "
                            f"too few convert readings, the file holds "
                            f"{len(matching)} there and inputs of "
                            f"{', '.join(held)} V for this code")
        position, cursor = first
        cursor[0] += 1
        readings[position][2] = True
        return readings[position][1]

    def levels(self, code):
        """Positions of each logged input of a trim code, in file order,
        with a cursor past the used ones."""
        if code not in self.levels_by_code:
            found = {}
            for position, entry in enumerate(self.converts[code]):
                found.setdefault(entry[0], ([], [0]))[0].append(position)
            self.levels_by_code[code] = found
        return self.levels_by_code[code]


# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------
def main(arguments=None):
    parser = argparse.ArgumentParser(
        description="Bridge trim procedure on a file of logged readings.")
    parser.add_argument("command", choices=["inputs", "place", "pick"],
                        help="inputs: where to convert first, from the "
                             "offset lines; place: the inputs moved by the "
                             "codes read there; pick: the trim code")
    parser.add_argument("file", help="readings file")
    parser.add_argument("--resets", type=int, default=RESETS,
                        help=f"offset frames averaged (default {RESETS})")
    parser.add_argument("--frames", type=int, default=FRAMES,
                        help=f"frames averaged per input and trim code "
                             f"(default {FRAMES})")
    parser.add_argument("--start", type=int, default=START_CODE,
                        help=f"trim code while the inputs are placed "
                             f"(default {START_CODE})")
    options = parser.parse_args(arguments)

    try:
        tester = ReplayTester.from_file(options.file)
        if options.command == "inputs":
            offset_codes = read_offsets(tester, options.resets)
            low, high = plan_inputs(offset_codes)
            print(f"input_low_v = {low:.9f}")
            print(f"input_high_v = {high:.9f}")
            print(f"offset_code_mean = {offset_estimate(offset_codes)[0]:.4f}")
        elif options.command == "place":
            offset_codes = read_offsets(tester, options.resets)
            low, high = read_placement(tester, offset_codes, options.frames,
                                       options.start)
            print(f"input_low_v = {low:.9f}")
            print(f"input_high_v = {high:.9f}")
        else:
            result = trim(tester, options.resets, options.frames,
                          options.start)
            print(f"trim_code = {result.code}")
            for code, difference in enumerate(result.differences):
                print(f"difference_code{code} = {difference:.4f}")
    except Refused as error:
        print(f"elvs_trim: part refused: {error}", file=sys.stderr)
        return 3
    except TrimError as error:
        print(f"elvs_trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
