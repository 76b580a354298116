#!/usr/bin/env python3
"""Check the match flags of a search run against the expected ones and time the searches."""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

WIDTH = 16
VECTORS = ["clk", "valid"] + [f"match{bit}" for bit in range(WIDTH)]
RISE_TOLERANCE = 1e-9
SAMPLE_LEAD = 0.2e-9
WINDOW = 5e-9
TAIL = 1e-9

WAVES_HELP = """\
WAVES is an ngspice wrdata file of v(clk) v(valid) v(match0) .. v(match15)
in that order, each vector after its own time column (36 columns), or one
time column and 18 vectors when wr_singlescale is set. A header written
with wr_vecnames is used to find the vectors by name in any order.
"""


class CheckError(Exception):
    pass


@dataclass
class Search:
    number: int
    time: float
    flags: str


@dataclass
class Result:
    search: Search
    rise: float
    wrong: int
    t_search: float
    valid_seen: bool


def read_expect(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    searches = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if len(words) != 3:
                raise ValueError
            search = Search(int(words[0]), float(words[1]), words[2])
            if not math.isfinite(search.time) or len(search.flags) != WIDTH or set(search.flags) - set("01-"):
                raise ValueError
        except ValueError:
            raise CheckError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        searches.append(search)
    if not searches:
        raise CheckError(f"{path} holds no searches")
    return searches


def last_release(path):
    """The last PD fall listed in the expect file, in seconds."""
    falls = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if words[:2] == ["#", "pd_fall_s"]:
            try:
                falls.append(float(words[2]))
            except (IndexError, ValueError):
                raise CheckError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
    if not falls:
        raise CheckError(f"{path} lists no PD fall")
    return falls[-1]


def vector_name(token):
    name = token.lower()
    if name.startswith("v(") and name.endswith(")"):
        name = name[2:-1]
    return name


def read_waves(path):
    """Map each vector name to its (time, value) arrays."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}") from None
    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise CheckError(f"{path} is empty")

    # column layout
    header = lines[0][1].split()
    try:
        float(header[0])
        header = None
    except ValueError:
        lines = lines[1:]
    if header is None:
        width = len(lines[0][1].split())
        if width == 2 * len(VECTORS):
            layout = {name: (2 * index, 2 * index + 1) for index, name in enumerate(VECTORS)}
        elif width == len(VECTORS) + 1:
            layout = {name: (0, index + 1) for index, name in enumerate(VECTORS)}
        else:
            raise CheckError(f"{path} has {width} columns, expected {2 * len(VECTORS)} or {len(VECTORS) + 1}")
    else:
        width = len(header)
        layout = {}
        time_column = None
        for index, token in enumerate(header):
            if token.lower() == "time":
                time_column = index
            elif time_column is not None:
                layout[vector_name(token)] = (time_column, index)
        missing = [name for name in VECTORS if name not in layout]
        if missing:
            raise CheckError(f"{path} has no column for {', '.join(missing)}")

    # values
    rows = []
    for number, line in lines:
        words = line.split()
        if len(words) != width:
            raise CheckError(f"{path}:{number}: {len(words)} columns instead of {width}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CheckError(f"{path}:{number}: non-numeric value") from None
        if not all(math.isfinite(value) for value in values):
            raise CheckError(f"{path}:{number}: non-numeric value")
        rows.append(values)
    if len(rows) < 2:
        raise CheckError(f"{path} holds fewer than two time points")
    table = np.array(rows)

    waves = {}
    for name in VECTORS:
        time_column, value_column = layout[name]
        time = table[:, time_column]
        if np.any(np.diff(time) < 0):
            raise CheckError(f"{path}: time of {name} runs backwards")
        waves[name] = (time, table[:, value_column])
    return waves


def crossings(time, value, level):
    """Times at which value crosses level, and whether each crossing is rising."""
    above = value >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(v1 != v0, (level - v0) / (v1 - v0), 0.0)
    return t0 + fraction * (t1 - t0), above[index + 1]


def analyse(searches, waves, partial=False):
    """Results of the searches; with partial, those that start after the record ends are left out."""
    clock_time, clock = waves["clk"]
    vdd = float(clock.max())
    if vdd <= 0:
        raise CheckError("CLK never rises above 0 V")
    half = vdd / 2
    end = min(float(time[-1]) for time, _ in waves.values())

    times, rising = crossings(clock_time, clock, half)
    rises = times[rising]
    if rises.size == 0:
        raise CheckError("CLK never crosses VDD/2")

    edges = {name: crossings(*waves[name], half) for name in VECTORS[1:]}
    results = []
    for search in searches:
        if search.time > end and partial and results:
            break
        if search.time > end:
            raise CheckError(f"the record ends at {end * 1e9:.3f} ns, before search {search.number}")
        nearest = int(np.argmin(np.abs(rises - search.time)))
        rise = float(rises[nearest])
        if abs(rise - search.time) > RISE_TOLERANCE:
            raise CheckError(f"no CLK rise within 1 ns of search {search.number} at {search.time * 1e9:.3f} ns")

        # sampling instant
        if nearest + 1 < rises.size:
            sample = float(rises[nearest + 1]) - SAMPLE_LEAD
        else:
            sample = end
            if end < rise + WINDOW + TAIL:
                raise CheckError(
                    f"the record ends at {end * 1e9:.3f} ns, too early to sample search {search.number}"
                )

        # flags
        wrong = 0
        for bit in range(WIDTH):
            expected = search.flags[WIDTH - 1 - bit]
            if expected == "-":
                continue
            time, value = waves[f"match{bit}"]
            seen = "1" if np.interp(sample, time, value) > half else "0"
            wrong += seen != expected

        # settling
        settled = []
        valid_times, valid_rising = edges["valid"]
        valid_rises = valid_times[valid_rising & (valid_times > rise) & (valid_times <= sample)]
        valid_seen = valid_rises.size > 0
        if valid_seen:
            settled.append(float(valid_rises[-1]))
        else:
            settled.append(sample)
        for bit in range(WIDTH):
            flag_times, _ = edges[f"match{bit}"]
            inside = flag_times[(flag_times > rise) & (flag_times <= sample)]
            if inside.size:
                settled.append(float(inside[-1]))
        results.append(Result(search, rise, wrong, max(settled) - rise, valid_seen))
    return results


def wake_time(results, pd_fall):
    for result in results:
        if result.rise > pd_fall and result.wrong == 0 and result.valid_seen:
            return result.rise + result.t_search - pd_fall
    last = results[-1].search.number
    raise CheckError(f"no search after the PD fall has every flag right (the record holds searches up to {last})")


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Count wrong match flags and measure the search time of a search run.",
        epilog=WAVES_HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("expect", help="flags file written by tools/make_stimulus.py")
    parser.add_argument("waves", help="ngspice wrdata file")
    parser.add_argument("--wake", metavar="PD_FALL_NS",
                        help="report the wake-up time instead, from PD_FALL_NS or, given 'release', from the "
                             "last PD fall in the expect file")
    args = parser.parse_args(argv)

    try:
        searches = read_expect(args.expect)
        # the wake deck stops at the first search that reads right, so its record may end early
        results = analyse(searches, read_waves(args.waves), partial=args.wake is not None)
        if args.wake is not None:
            if args.wake == "release":
                pd_fall = last_release(args.expect)
            else:
                try:
                    pd_fall = float(args.wake) * 1e-9
                except ValueError:
                    raise CheckError("the PD fall time must be a number or 'release'") from None
                if not math.isfinite(pd_fall):
                    raise CheckError("the PD fall time must be a number")
            t_wake = wake_time(results, pd_fall)
    except CheckError as error:
        print(f"flag_check: {error}", file=sys.stderr)
        return 1

    if args.wake is not None:
        print(f"t_wake_ns = {t_wake * 1e9:.3f}")
        return 0

    # a missing VALID counts the whole cycle as search time
    for result in results:
        if not result.valid_seen:
            print(f"flag_check: VALID did not rise for search {result.search.number}", file=sys.stderr)
    print(f"wrong_flags = {sum(result.wrong for result in results)}")
    print(f"t_search_ns = {max(result.t_search for result in results) * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
