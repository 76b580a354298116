import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "make_stimulus.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_stimulus", SCRIPT)
make_stimulus = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_stimulus)

PINS = (
    ["CLK", "PD", "WE", "SE"]
    + [f"ADDR{bit}" for bit in range(4)]
    + [f"DATA{bit}" for bit in range(16)]
    + [f"CARE{bit}" for bit in range(16)]
    + ["BIAS0", "BIAS1"]
)

SMALL = """\
preset 0 0000000000000000
preset 1 1111111111111111
preset 2 XXXXXXXXXXXXXXX1   # lightest line
preset 5 1X0X1X0X1X0X1X0X
write 3 01X0000000000000
search 0000000000000000
search X1XXXXXXXXXXXXXX
idle 2
search 1101110111011101
search XXXXXXXXXXXXXXXX
"""


def run(pattern_text, folder, *options):
    pattern = folder / "pattern.txt"
    pattern.write_text(pattern_text)
    output = folder / "stimulus.sp"
    result = subprocess.run(
        [sys.executable, str(SCRIPT), str(pattern), str(output), *options], capture_output=True, text=True
    )
    return result, output


def expect_lines(output):
    lines = output.with_suffix(".expect").read_text().splitlines()
    return [line.split() for line in lines if not line.startswith("#")]


def sources(output):
    """PWL points and resistor of every source, keyed by pin name."""
    text = output.read_text().replace("\n+", " ")
    points = {}
    for match in re.finditer(r"^v(\w+) (\w+) 0 pwl\((.*?)\)", text, re.M):
        words = match.group(3).split()
        points[match.group(1)] = [(float(t), {"{vdd}": 1, "0": 0}[v]) for t, v in zip(words[::2], words[1::2])]
    resistors = re.findall(r"^r(\w+) (\w+) (\w+) 1k$", text, re.M)
    return points, resistors


def level_at(points, time):
    level = points[0][1]
    for point_time, point_level in points:
        if point_time <= time:
            level = point_level
    return level


def test_expected_flags(tmp_path):
    result, output = run(SMALL, tmp_path)
    assert result.returncode == 0, result.stderr
    # word 3 starts as 1001111111111111, the complement of its write
    assert expect_lines(output) == [
        ["0", "2e-08", "----------0-0001"],
        ["1", "3e-08", "----------1-1110"],
        ["2", "6e-08", "----------1-0100"],
        ["3", "7e-08", "1" * 16],
    ]


def test_ternary_rule():
    assert make_stimulus.word_matches("0X1X", "0110")
    assert make_stimulus.word_matches("0110", "XXXX")
    assert make_stimulus.word_matches("01X0", "0X10")
    assert not make_stimulus.word_matches("0110", "1XXX")
    assert not make_stimulus.word_matches("X1X0", "X0XX")


def test_edges_and_levels(tmp_path):
    result, output = run(SMALL, tmp_path, "--period", "10n", "--duty", "0.4", "--first", "12n")
    assert result.returncode == 0, result.stderr
    points, resistors = sources(output)

    assert sorted(pin for _, _, pin in resistors) == sorted(PINS)
    for name, node, pin in resistors:
        assert name == pin.lower() and node == f"{pin.lower()}_drive"
    assert set(points) == {pin.lower() for pin in PINS}

    # clock: 100 ps edges centred on each rise and fall
    clock = points["clk"]
    assert clock[0] == (0.0, 0)
    rises = [12e-9 + index * 10e-9 for index in range(7)]
    for index, rise in enumerate(rises):
        assert clock[1 + 4 * index][0] == pytest.approx(rise - 50e-12)
        assert clock[2 + 4 * index] == (pytest.approx(rise + 50e-12), 1)
        assert clock[3 + 4 * index][0] == pytest.approx(rise + 4e-9 - 50e-12)
        assert clock[4 + 4 * index] == (pytest.approx(rise + 4e-9 + 50e-12), 0)
    assert "\n.param tstop=8.2e-08\n" in output.read_text()

    # inputs: every change is a 100 ps ramp centred 3 ns before a CLK rise
    for pin in PINS[1:]:
        ramp = points[pin.lower()][1:]
        for start, end in zip(ramp[::2], ramp[1::2]):
            assert end[0] - start[0] == pytest.approx(100e-12)
            centre = (start[0] + end[0]) / 2
            assert any(centre == pytest.approx(rise - 3e-9) for rise in rises)
            assert start[1] != end[1]

    # write in cycle 0, searches in cycles 1, 2, 5, 6
    for index, rise in enumerate(rises):
        assert level_at(points["we"], rise) == (index == 0)
        assert level_at(points["se"], rise) == (index in (1, 2, 5, 6))
    assert [level_at(points[f"addr{bit}"], rises[0]) for bit in range(4)] == [1, 1, 0, 0]
    key = "1101110111011101"
    assert [level_at(points[f"data{bit}"], rises[5]) for bit in range(16)] == [int(c) for c in reversed(key)]
    assert [level_at(points[f"care{bit}"], rises[2]) for bit in range(16)] == [int(bit == 14) for bit in range(16)]
    assert [level_at(points[f"care{bit}"], rises[0]) for bit in range(16)] == [int(bit != 13) for bit in range(16)]
    assert points["bias0"] == [(0.0, 0)] and points["bias1"] == [(0.0, 0)]


def test_initial_latch_states(tmp_path):
    result, output = run(SMALL, tmp_path)
    assert result.returncode == 0, result.stderr
    states = {}
    for line in output.read_text().splitlines():
        if line.startswith(".ic"):
            for node, level in re.findall(r"v\(([\w.]+)\)=(\S+)", line):
                states[node] = level
    assert len(states) == 5 * 16 * 4
    cell = "xmacro.xarray.xrow{}.xcell{}.{}"
    # stored 0, 1 and X
    assert [states[cell.format(0, 4, node)] for node in ("a", "ab", "b", "bb")] == ["1.5", "0", "0", "1.5"]
    assert [states[cell.format(1, 4, node)] for node in ("a", "ab", "b", "bb")] == ["0", "1.5", "1.5", "0"]
    assert [states[cell.format(2, 4, node)] for node in ("a", "ab", "b", "bb")] == ["0", "1.5", "0", "1.5"]
    assert [states[cell.format(2, 0, node)] for node in ("a", "b")] == ["0", "1.5"]
    # word 3 before its write holds the complement: 0 in column 14, 1 in column 0
    assert [states[cell.format(3, 14, node)] for node in ("a", "b")] == ["1.5", "0"]
    assert [states[cell.format(3, 0, node)] for node in ("a", "b")] == ["0", "1.5"]
    assert not any(".xrow4." in node for node in states)


def test_power_down_blocks_from_next_rise(tmp_path):
    pattern = """\
preset 0 0000000000000000
write 1 1111111111111111
pd 1 at 1n
write 2 1111111111111111
write 3 1111111111111111
pd 0
search 1111111111111111
pd 1
search XXXXXXXXXXXXXXXX
"""
    result, output = run(pattern, tmp_path)
    assert result.returncode == 0, result.stderr
    # word 2 is written as PD rises, word 3 is blocked, the last search too
    assert expect_lines(output) == [["0", "4e-08", "-" * 12 + "0110"]]
    points, _ = sources(output)
    assert points["pd"][1:] == [
        (pytest.approx(20.95e-9), 0),
        (pytest.approx(21.05e-9), 1),
        (pytest.approx(36.95e-9), 1),
        (pytest.approx(37.05e-9), 0),
        (pytest.approx(46.95e-9), 0),
        (pytest.approx(47.05e-9), 1),
    ]
    expect = output.with_suffix(".expect").read_text()
    assert "# pd_rise_s 2.1e-08" in expect and "# pd_fall_s 3.7e-08" in expect


def test_starts_in_power_down(tmp_path):
    result, output = run("pd 1\nidle\npd 0\nsearch XXXXXXXXXXXXXXXX\n", tmp_path)
    assert result.returncode == 0, result.stderr
    points, _ = sources(output)
    assert points["pd"][0] == (0.0, 1)
    assert expect_lines(output) == [["0", "2e-08", "1" * 16]]


def test_search_before_any_word(tmp_path):
    result, output = run("search 0101010101010101\n", tmp_path)
    assert result.returncode == 0, result.stderr
    assert expect_lines(output) == [["0", "1e-08", "-" * 16]]


def test_random_searches(tmp_path):
    pattern = "".join(f"preset {row} {format(row * 4099, '016b')}\n" for row in range(16)) + "idle\n"
    first, output = run(pattern, tmp_path, "--random-searches", "30", "--seed", "7")
    assert first.returncode == 0, first.stderr
    lines = expect_lines(output)
    again, _ = run(pattern, tmp_path, "--random-searches", "30", "--seed", "7")
    assert again.returncode == 0
    assert expect_lines(output) == lines
    assert len(lines) == 30

    keys = re.findall(r"search ([01X]{16}) \(random\)", output.read_text())
    assert len(keys) == 30 and len(set("".join(keys))) == 3
    words = [format(row * 4099, "016b") for row in range(16)]
    for key, (number, _, flags) in zip(keys, lines):
        assert flags == "".join(str(int(make_stimulus.word_matches(words[row], key))) for row in reversed(range(16)))

    other, _ = run(pattern, tmp_path, "--random-searches", "30", "--seed", "8")
    assert other.returncode == 0
    assert re.findall(r"search ([01X]{16}) \(random\)", output.read_text()) != keys


@pytest.mark.parametrize(
    "line, message",
    [
        ("serch 0000000000000000", "unknown directive"),
        ("search 000000000000000", "15 characters"),
        ("search 00000000000000000", "17 characters"),
        ("search 000000000000000Z", "'Z'"),
        ("search 000000000000000x", "'x'"),
        ("write 16 0000000000000000", "outside 0..15"),
        ("write -1 0000000000000000", "outside 0..15"),
        ("write a 0000000000000000", "not a number"),
        ("write 3", "write takes"),
        ("pd 2", "not 0 or 1"),
        ("pd 1 at 1q", "not a time"),
        ("idle 0", "idle takes"),
        ("preset 1 0000000000000000", "before the first cycle"),
        ("preset 0 0000000000000000", "before the first cycle"),
    ],
)
def test_bad_lines_fail(tmp_path, line, message):
    pattern = f"preset 0 1111111111111111\nsearch XXXXXXXXXXXXXXXX\n{line}\n"
    result, output = run(pattern, tmp_path)
    assert result.returncode == 1
    assert "pattern.txt:3:" in result.stderr and message in result.stderr
    assert not output.exists()


def test_bad_files_fail(tmp_path):
    result, _ = run("preset 0 1111111111111111\npreset 0 0000000000000000\n", tmp_path)
    assert result.returncode == 1 and "preset twice" in result.stderr
    result, _ = run("search XXXXXXXXXXXXXXXX\npd 1\n", tmp_path)
    assert result.returncode == 1 and "no cycle after it" in result.stderr
    result, _ = run("search XXXXXXXXXXXXXXXX\n", tmp_path, "--period", "ten")
    assert result.returncode == 1 and "not a time" in result.stderr
    missing = subprocess.run(
        [sys.executable, str(SCRIPT), str(tmp_path / "none.txt"), str(tmp_path / "out.sp")],
        capture_output=True,
        text=True,
    )
    assert missing.returncode == 1 and "cannot read" in missing.stderr


def replay(name):
    """Every search of a pattern file with the stored words it sees."""
    pattern = make_stimulus.parse_pattern((CASES / name).read_text().splitlines(), name)
    words = make_stimulus.initial_words(pattern)
    level = pattern.initial_pd
    seen = []
    for cycle in pattern.cycles:
        blocked = make_stimulus.pd_at_rise(cycle, level) == 1
        if cycle.operation == "write" and not blocked:
            words[cycle.row] = cycle.word
        if cycle.operation == "search" and not blocked:
            seen.append((cycle.word, list(words)))
        level = cycle.pd
    return pattern, seen


def misses(word, key):
    return [15 - index for index, (w, k) in enumerate(zip(word, key)) if "X" not in (w, k) and w != k]


def test_search_pattern_coverage():
    pattern, seen = replay("search_pattern.txt")
    writes = [cycle.word for cycle in pattern.cycles if cycle.operation == "write"]
    assert len(writes) >= 4
    for column in range(16):
        assert {word[15 - column] for word in writes} == set("01X")
    assert len(pattern.presets) == 12
    assert set(pattern.presets) | {cycle.row for cycle in pattern.cycles if cycle.operation == "write"} == set(range(16))
    assert 8 <= len(seen) <= 12

    single = set()
    counts = set()
    heavy_match = masked = all_x_match = lightest_miss = False
    for key, words in seen:
        masked |= set(key) == {"X"}
        for word in words:
            missed = misses(word, key)
            counts.add(len(missed))
            if len(missed) == 1:
                single.add((missed[0], word[15 - missed[0]]))
                lightest_miss |= word.count("X") == 15
            heavy_match |= not missed and "X" not in word + key
            all_x_match |= not missed and set(word) == {"X"}
    assert single == {(column, value) for column in range(16) for value in "01"}
    assert {2, 8, 16} <= counts
    assert heavy_match and masked and all_x_match and lightest_miss


def test_wake_pattern_write_under_power_down():
    pattern, seen = replay("wake_pattern.txt")
    write = next(index for index, cycle in enumerate(pattern.cycles) if cycle.operation == "write")
    cycle = pattern.cycles[write]
    assert cycle.pd == 1 and cycle.pd_offset == pytest.approx(1e-9)
    before = pattern.cycles[write - 1].pd if write else pattern.initial_pd
    assert make_stimulus.pd_at_rise(cycle, before) == 0
    release = next(index for index in range(write, len(pattern.cycles)) if pattern.cycles[index].pd == 0)
    assert release > write + 1
    after = pattern.cycles[release:]
    # ten searches cover 100 ns after the release; a slower wake-up fails the bench
    assert len(after) >= 10 and all(cycle.operation == "search" for cycle in after)
    assert len(seen) == len(after)
    start = make_stimulus.initial_words(pattern)[cycle.row]
    for key, words in seen:
        assert not misses(words[cycle.row], key)
        assert misses(start, key)


def test_first_correct_checks(tmp_path):
    pattern = """\
preset 0 0000000000000000
pd 1
write 1 1111111111111111
idle
pd 0
search 0000000000000000
search XXXXXXXXXXXXXXX1
"""
    result, output = run(pattern, tmp_path, "--first-correct")
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    instants = re.search(r"^compose check_instant values (.*)$", text, re.M).group(1).split()
    flags = re.search(r"^compose check_flags values (.*)$", text, re.M).group(1).split()
    # searches at 30 and 40 ns, each checked 0.7 ns before the next rise; PD blocks the write,
    # so word 1 keeps its start, the complement of the write
    assert [float(value) for value in instants] == [pytest.approx(39.3e-9), pytest.approx(49.3e-9)]
    assert flags == ["1", "1"] + ["2"] * 14 + ["0", "0"] + ["2"] * 14
    assert text.index("compose check_instant") > text.index("vclk ")

    result, _ = run(pattern, tmp_path)
    assert result.returncode == 0 and "compose" not in output.read_text()


@pytest.mark.parametrize("pattern", ["preset 0 0000000000000000\nsearch 0000000000000000\n",
                                     "pd 1\nidle\npd 0\nidle\n"])
def test_first_correct_needs_a_release_and_a_search(tmp_path, pattern):
    result, output = run(pattern, tmp_path, "--first-correct")
    assert result.returncode == 1 and "--first-correct needs" in result.stderr
    assert not output.exists()
