#!/usr/bin/env python3
import argparse
import random
import re
import sys
from dataclasses import dataclass
from pathlib import Path

WIDTH = 16
WORDS = 16
EDGE = 100e-12
DRIVE = "1k"
LATCH_NODE = "xmacro.xarray.xrow{row}.xcell{column}.{node}"

# The deck stops at the first time point after a check instant, at most one 0.5 ns step later,
# so the instant lies this far ahead of the next CLK rise and the record ends before that rise.
CHECK_LEAD = 0.7e-9
UNKNOWN_FLAG = 2

# latch levels (a, ab, b, bb) for each stored value
LATCH_LEVELS = {
    "0": (1, 0, 0, 1),
    "1": (0, 1, 1, 0),
    "X": (0, 1, 0, 1),
}

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

PATTERN_HELP = """\
pattern lines ('#' starts a comment, words and keys are 16 characters of 0, 1
or X with bit 15 first):
  preset ROW WORD      word ROW holds WORD at time zero (before any cycle)
  write ROW WORD       one cycle with WE=1, X is written as CARE=0
  search KEY           one cycle with SE=1, X masks the column
  idle [COUNT]         COUNT cycles (default 1) with WE=SE=0
  pd LEVEL [at TIME]   PD level from the next cycle on, changing with the
                       data or TIME after that cycle's CLK rise

A word that is written but never preset starts as the complement of its
first write (X columns start at 1 in even columns and 0 in odd ones), so a
write that fails shows up. A cycle whose CLK rise sees PD=1 is blocked.
The .expect file has one line per search that is not blocked: search
number, CLK rise time in seconds (midpoint of the source edge) and the
flags MATCH15..MATCH0, '-' where the word is unknown.
"""


class PatternError(Exception):
    pass


@dataclass
class Cycle:
    operation: str
    row: int | None = None
    word: str | None = None
    pd: int = 0
    pd_offset: float | None = None
    text: str = ""


@dataclass
class Pattern:
    presets: dict
    cycles: list
    initial_pd: int = 0


def parse_time(text):
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkg])?s?", text.strip().lower())
    if not match:
        raise ValueError(f"'{text}' is not a time")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def check_word(text):
    if len(text) != WIDTH:
        raise PatternError(f"'{text}' has {len(text)} characters, not {WIDTH}")
    bad = sorted(set(text) - set("01X"))
    if bad:
        raise PatternError(f"'{text}' holds {', '.join(repr(c) for c in bad)}; only 0, 1 and X are allowed")
    return text


def check_row(text):
    try:
        row = int(text)
    except ValueError:
        raise PatternError(f"word index '{text}' is not a number") from None
    if not 0 <= row < WORDS:
        raise PatternError(f"word index {row} is outside 0..{WORDS - 1}")
    return row


def parse_pattern(lines, name="pattern"):
    presets = {}
    cycles = []
    initial_pd = 0
    pd_level = 0
    pending = None

    for number, raw in enumerate(lines, 1):
        words = raw.split("#", 1)[0].split()
        if not words:
            continue
        try:
            directive, args = words[0].lower(), words[1:]

            if directive == "preset":
                if len(args) != 2:
                    raise PatternError("preset takes a word index and a word")
                if cycles:
                    raise PatternError("preset must come before the first cycle")
                row = check_row(args[0])
                if row in presets:
                    raise PatternError(f"word {row} is preset twice")
                presets[row] = check_word(args[1])
                continue

            if directive == "pd":
                if len(args) not in (1, 3) or (len(args) == 3 and args[1].lower() != "at"):
                    raise PatternError("pd takes a level and an optional 'at TIME'")
                if args[0] not in ("0", "1"):
                    raise PatternError(f"pd level '{args[0]}' is not 0 or 1")
                if pending is not None:
                    raise PatternError("two pd lines for one cycle")
                offset = None
                if len(args) == 3:
                    try:
                        offset = parse_time(args[2])
                    except ValueError as error:
                        raise PatternError(str(error)) from None
                pending = (int(args[0]), offset)
                continue

            if directive == "write":
                if len(args) != 2:
                    raise PatternError("write takes a word index and a word")
                new = [Cycle("write", check_row(args[0]), check_word(args[1]))]
            elif directive == "search":
                if len(args) != 1:
                    raise PatternError("search takes one key")
                new = [Cycle("search", word=check_word(args[0]))]
            elif directive == "idle":
                if len(args) > 1 or (args and not args[0].isdigit()) or (args and int(args[0]) < 1):
                    raise PatternError("idle takes an optional positive cycle count")
                new = [Cycle("idle") for _ in range(int(args[0]) if args else 1)]
            else:
                raise PatternError(f"unknown directive '{words[0]}'")
        except PatternError as error:
            raise PatternError(f"{name}:{number}: {error}") from None

        for cycle in new:
            cycle.text = " ".join(words)
            cycle.pd = pd_level
        if pending is not None:
            level, offset = pending
            if not cycles and offset is None:
                initial_pd = level
            new[0].pd = level
            new[0].pd_offset = offset
            for cycle in new[1:]:
                cycle.pd = level
            pd_level = level
            pending = None
        cycles.extend(new)

    if pending is not None:
        raise PatternError(f"{name}: the last pd line has no cycle after it")
    return Pattern(presets, cycles, initial_pd)


def complement(word):
    flipped = {"0": "1", "1": "0"}
    return "".join(
        flipped.get(char, "1" if (WIDTH - 1 - index) % 2 == 0 else "0")
        for index, char in enumerate(word)
    )


def initial_words(pattern):
    words = [pattern.presets.get(row) for row in range(WORDS)]
    for cycle in pattern.cycles:
        if cycle.operation == "write" and words[cycle.row] is None:
            words[cycle.row] = complement(cycle.word)
    return words


def word_matches(word, key):
    return all(k == "X" or w == "X" or w == k for w, k in zip(word, key))


def match_flags(words, key):
    """Expected flags as MATCH15..MATCH0; '-' where the stored word is unknown."""
    everything = set(key) == {"X"}
    flags = []
    for row in reversed(range(WORDS)):
        word = words[row]
        if word is None:
            flags.append("1" if everything else "-")
        else:
            flags.append("1" if word_matches(word, key) else "0")
    return "".join(flags)


def pd_at_rise(cycle, previous):
    # an edge after the CLK rise is seen from the next rise on
    if cycle.pd_offset is not None and cycle.pd_offset >= 0:
        return previous
    return cycle.pd


def evaluate(pattern):
    """Per cycle: (blocked, search number or None, expected flags or None)."""
    words = initial_words(pattern)
    level = pattern.initial_pd
    searches = 0
    results = []
    for cycle in pattern.cycles:
        blocked = pd_at_rise(cycle, level) == 1
        number = flags = None
        if cycle.operation == "write" and not blocked:
            words[cycle.row] = cycle.word
        elif cycle.operation == "search":
            number = searches
            searches += 1
            if not blocked:
                flags = match_flags(words, cycle.word)
        results.append((blocked, number, flags))
        level = cycle.pd
    return results


def add_random_searches(pattern, count, seed):
    generator = random.Random(seed)
    level = pattern.cycles[-1].pd if pattern.cycles else pattern.initial_pd
    for _ in range(count):
        key = "".join(generator.choice("01X") for _ in range(WIDTH))
        pattern.cycles.append(Cycle("search", word=key, pd=level, text=f"search {key} (random)"))


def pins():
    names = ["CLK", "PD", "WE", "SE"]
    names += [f"ADDR{bit}" for bit in range(4)]
    names += [f"DATA{bit}" for bit in range(WIDTH)]
    names += [f"CARE{bit}" for bit in range(WIDTH)]
    names += ["BIAS0", "BIAS1"]
    return names


def cycle_levels(pattern):
    """Level of every data and control pin during each cycle."""
    state = {name: 0 for name in pins() if name not in ("CLK", "PD")}
    levels = []
    for cycle in pattern.cycles:
        state["WE"] = int(cycle.operation == "write")
        state["SE"] = int(cycle.operation == "search")
        if cycle.operation == "write":
            for bit in range(4):
                state[f"ADDR{bit}"] = (cycle.row >> bit) & 1
        if cycle.operation in ("write", "search"):
            for bit in range(WIDTH):
                char = cycle.word[WIDTH - 1 - bit]
                state[f"DATA{bit}"] = int(char == "1")
                state[f"CARE{bit}"] = int(char != "X")
        levels.append(dict(state))
    return levels


def format_time(seconds):
    return f"{seconds:.12g}"


def level_text(level):
    return "{vdd}" if level else "0"


# A latch node starts high at a plain number: ngspice takes minutes to expand a braced
# expression in each of a whole array's .ic entries. 1.5 V lies below every supply of the
# corners, and the latch pulls the node to its rail at once.
LATCH_HIGH = "1.5"


def latch_level_text(level):
    return LATCH_HIGH if level else "0"


def pwl_points(initial, changes):
    """Points of a PWL with EDGE-long ramps centred on each change time."""
    points = [(0.0, initial)]
    current = initial
    for time, level in changes:
        if level == current:
            continue
        start = time - EDGE / 2
        if start <= points[-1][0]:
            raise PatternError(f"edges at {time * 1e9:.3f} ns overlap")
        points.append((start, current))
        points.append((time + EDGE / 2, level))
        current = level
    return points


def source_lines(name, points):
    node = f"{name.lower()}_drive"
    lines = [f"v{name.lower()} {node} 0 pwl("]
    for index in range(0, len(points), 4):
        chunk = points[index:index + 4]
        lines.append("+ " + "  ".join(f"{format_time(t)} {level_text(v)}" for t, v in chunk))
    lines.append("+ )")
    lines.append(f"r{name.lower()} {node} {name} {DRIVE}")
    return lines


def check_lines(pattern, results, rises, period):
    """Control block listing each search after the last PD fall: its check instant and its flags."""
    falls = []
    previous = pattern.initial_pd
    for cycle, rise in zip(pattern.cycles, rises):
        if cycle.pd != previous and cycle.pd == 0:
            falls.append(rise)
        previous = cycle.pd
    if not falls:
        raise PatternError("--first-correct needs a PD release in the pattern")
    instants, flags = [], []
    for rise, (blocked, number, expected) in zip(rises, results):
        if expected is None or rise < falls[-1]:
            continue
        instants.append(rise + period - CHECK_LEAD)
        flags += [UNKNOWN_FLAG if char == "-" else int(char) for char in reversed(expected)]
    if not instants:
        raise PatternError("--first-correct needs a search after the last PD release")
    return [
        "* check instants and flags (match0 first, 2 where unknown) of the searches after the release",
        ".control",
        "compose check_instant values " + " ".join(format_time(time) for time in instants),
        "compose check_flags values " + " ".join(str(flag) for flag in flags),
        ".endc",
    ]


def build(pattern, period, duty, first, setup, latch_node=LATCH_NODE, first_correct=False):
    if period <= 0 or not 0 < duty < 1:
        raise PatternError("the period must be positive and the duty between 0 and 1")
    if not EDGE < setup < period - EDGE:
        raise PatternError("the setup time must lie inside the period")
    if first - setup - EDGE / 2 <= 0:
        raise PatternError("the first CLK rise leaves no room for the first input change")
    if not pattern.cycles:
        raise PatternError("the pattern has no cycles")

    results = evaluate(pattern)
    levels = cycle_levels(pattern)
    rises = [first + index * period for index in range(len(pattern.cycles))]
    tstop = rises[-1] + period

    # clock
    clock = []
    for rise in rises:
        clock += [(rise, 1), (rise + duty * period, 0)]
    sources = {"CLK": pwl_points(0, clock)}

    # power-down
    changes = []
    previous = pattern.initial_pd
    for cycle, rise in zip(pattern.cycles, rises):
        if cycle.pd != previous:
            offset = -setup if cycle.pd_offset is None else cycle.pd_offset
            if not -period < offset < period:
                raise PatternError(f"pd offset {offset * 1e9:g} ns is more than a period from the CLK rise")
            changes.append((rise + offset, cycle.pd))
        previous = cycle.pd
    sources["PD"] = pwl_points(pattern.initial_pd, changes)

    # data and control
    for name in pins():
        if name in ("CLK", "PD"):
            continue
        changes = [(rise - setup, level[name]) for rise, level in zip(rises, levels)]
        sources[name] = pwl_points(levels[0][name], changes)

    # deck text
    lines = [
        f"* stimulus: {len(pattern.cycles)} cycles, period {period * 1e9:g} ns, duty {duty:g}, "
        f"first CLK rise {first * 1e9:g} ns, inputs change {setup * 1e9:g} ns before each rise",
        f".param tstop={format_time(tstop)}",
        ".csparam tstop={tstop}",
        "",
    ]
    for index, (cycle, rise, (blocked, number, flags)) in enumerate(zip(pattern.cycles, rises, results)):
        note = f"* cycle {index} at {rise * 1e9:g} ns, pd {cycle.pd}: {cycle.text}"
        if cycle.pd_offset is not None:
            note = note.replace(f"pd {cycle.pd}:", f"pd {cycle.pd} from {cycle.pd_offset * 1e9:g} ns after the rise:")
        if blocked and cycle.operation != "idle":
            note += " (blocked by pd)"
        elif number is not None:
            note += f" -> search {number} expects {flags}"
        lines.append(note)
    lines.append("")
    for name, points in sources.items():
        lines += source_lines(name, points)
    lines.append("")
    if first_correct:
        lines += check_lines(pattern, results, rises, period)
        lines.append("")

    # preset and initial latch states
    for row, word in enumerate(initial_words(pattern)):
        if word is None:
            continue
        lines.append(f"* word {row} starts as {word}")
        for column in range(WIDTH):
            values = LATCH_LEVELS[word[WIDTH - 1 - column]]
            nodes = [latch_node.format(row=row, column=column, node=node) for node in ("a", "ab", "b", "bb")]
            lines.append(".ic " + " ".join(f"v({node})={latch_level_text(v)}" for node, v in zip(nodes, values)))

    expect = ["# search clk_rise_s match15..match0"]
    previous = pattern.initial_pd
    for cycle, rise in zip(pattern.cycles, rises):
        if cycle.pd != previous:
            offset = -setup if cycle.pd_offset is None else cycle.pd_offset
            edge = "rise" if cycle.pd else "fall"
            expect.append(f"# pd_{edge}_s {format_time(rise + offset)}")
        previous = cycle.pd
    for rise, (blocked, number, flags) in zip(rises, results):
        if flags is not None:
            expect.append(f"{number} {format_time(rise)} {flags}")
    return "\n".join(lines) + "\n", "\n".join(expect) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Write ngspice input sources and expected match flags for a pattern.",
        epilog=PATTERN_HELP,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    parser.add_argument("pattern", type=Path)
    parser.add_argument("output", type=Path, help="stimulus include; the flags go beside it as .expect")
    parser.add_argument("--period", default="10n")
    parser.add_argument("--duty", type=float, default=0.5)
    parser.add_argument("--first", default="10n", help="time of the first CLK rise")
    parser.add_argument("--setup", default="3n", help="input change ahead of each CLK rise")
    parser.add_argument("--random-searches", type=int, default=0, metavar="N")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--latch-node", default=LATCH_NODE, help="latch node name template for .ic")
    parser.add_argument("--first-correct", action="store_true",
                        help="list the searches after the last PD release in a control block, so that the "
                             "deck can stop at the first one that reads every flag right")
    args = parser.parse_args(argv)

    try:
        try:
            period, first, setup = (parse_time(text) for text in (args.period, args.first, args.setup))
        except ValueError as error:
            raise PatternError(str(error)) from None
        if args.random_searches < 0:
            raise PatternError("--random-searches must not be negative")
        try:
            text = args.pattern.read_text()
        except OSError as error:
            raise PatternError(f"cannot read {args.pattern}: {error.strerror}") from None
        pattern = parse_pattern(text.splitlines(), str(args.pattern))
        add_random_searches(pattern, args.random_searches, args.seed)
        stimulus, expect = build(pattern, period, args.duty, first, setup, args.latch_node, args.first_correct)
    except PatternError as error:
        print(f"make_stimulus: {error}", file=sys.stderr)
        return 1

    args.output.write_text(stimulus)
    args.output.with_suffix(".expect").write_text(expect)
    return 0


if __name__ == "__main__":
    sys.exit(main())
