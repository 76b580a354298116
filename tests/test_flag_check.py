import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "flag_check.py"
VDD = 1.8
PERIOD = 10e-9
FIRST = 10e-9
EDGE = 100e-12
NAMES = ["clk", "valid"] + [f"match{bit}" for bit in range(16)]


def ramp(time, centre, start, end):
    """Linear EDGE-long step from start to end centred on centre."""
    fraction = np.clip((time - centre) / EDGE + 0.5, 0.0, 1.0)
    return start + (end - start) * fraction


def record(flags, valid_delay, settle_delay, tau, cycles=None, stop=None, dead_bits=None):
    """Synthetic search run: one search per cycle, MATCH settling as exponentials."""
    cycles = cycles or len(flags)
    rises = [FIRST + index * PERIOD for index in range(cycles)]
    stop = stop if stop is not None else rises[-1] + PERIOD

    grid = [np.arange(0.0, stop, 50e-12)]
    for rise in rises:
        grid.append(np.arange(rise, rise + 4e-9, 2e-12))
        grid.append(rise + np.array([-EDGE / 2, EDGE / 2]))
        grid.append(rise + PERIOD / 2 + np.array([-EDGE / 2, EDGE / 2]))
    grid.append([stop])
    time = np.unique(np.concatenate(grid))
    time = time[time <= stop]

    clock = np.zeros_like(time)
    for rise in rises:
        clock = np.maximum(clock, np.minimum(ramp(time, rise, 0, VDD), ramp(time, rise + PERIOD / 2, VDD, 0)))

    valid = np.zeros_like(time)
    for index, rise in enumerate(rises[:len(flags)]):
        valid_rise = rise + valid_delay[index]
        until = rises[index + 1] + 0.1e-9 if index + 1 < len(rises) else stop + 1
        valid = np.maximum(valid, np.minimum(ramp(time, valid_rise, 0, VDD), ramp(time, until, VDD, 0)))

    waves = {"clk": clock, "valid": valid}
    for bit in range(16):
        level = np.zeros_like(time)
        old = 0.0
        for index, rise in enumerate(rises[:len(flags)]):
            new = VDD * int(flags[index][15 - bit])
            start = rise + settle_delay[index]
            after = time >= start
            level[after] = new + (old - new) * np.exp(-(time[after] - start) / tau[index])
            old = new
        waves[f"match{bit}"] = level
    return time, waves, rises


def write_pairs(path, time, waves, names=NAMES):
    columns = []
    for name in names:
        columns += [time, waves[name]]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")


def write_expect(path, rises, flags):
    lines = ["# search clk_rise_s match15..match0"]
    lines += [f"{index} {rise:.12g} {flag}" for index, (rise, flag) in enumerate(zip(rises, flags))]
    path.write_text("\n".join(lines) + "\n")


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


FLAGS = ["0000000000000001", "1111111111111111", "0101000000001000", "0101000000001000"]
LN2 = math.log(2)


@pytest.fixture
def good(tmp_path):
    valid_delay = [1.2e-9, 1.5e-9, 1.3e-9, 1.1e-9]
    settle_delay = [0.8e-9] * 4
    tau = [0.3e-9, 1.2e-9, 0.5e-9, 0.3e-9]
    time, waves, rises = record(FLAGS, valid_delay, settle_delay, tau)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", rises, FLAGS)
    # search 1 settles last: its flags cross at 0.8 ns + tau ln 2, after VALID
    answer = 0.8 + 1.2 * LN2
    return tmp_path, answer


def test_correct_record(good):
    folder, answer = good
    result = run(folder / "search.expect", folder / "waves.txt")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0].startswith("wrong_flags = ")
    assert result.stdout.splitlines()[1].startswith("t_search_ns = ")
    values = figures(result.stdout)
    assert values["wrong_flags"] == 0
    assert values["t_search_ns"] == pytest.approx(answer, abs=0.003)


def test_named_single_scale_columns(good, tmp_path):
    folder, answer = good
    table = np.loadtxt(folder / "waves.txt")
    order = list(reversed(NAMES))
    columns = [table[:, 0]] + [table[:, 2 * NAMES.index(name) + 1] for name in order]
    header = "time " + " ".join(f"v({name})" for name in order)
    np.savetxt(tmp_path / "single.txt", np.column_stack(columns), fmt="%.8e", header=header, comments="")
    result = run(folder / "search.expect", tmp_path / "single.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_search_ns"] == pytest.approx(answer, abs=0.003)


def test_swapped_match_and_miss(tmp_path):
    seen = list(FLAGS)
    seen[2] = "0101000000100000"  # bit 3 missed, bit 5 matched
    time, waves, rises = record(seen, [1.2e-9] * 4, [0.8e-9] * 4, [0.3e-9] * 4)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", rises, FLAGS)
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wrong_flags"] == 2


def test_flags_sampled_before_next_rise(tmp_path):
    # a flag right only after the next CLK rise still counts as wrong
    time, waves, rises = record(FLAGS, [1.2e-9] * 4, [0.8e-9, 0.8e-9, 9.8e-9, 0.8e-9], [0.3e-9] * 4)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", rises, FLAGS)
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt")
    assert result.returncode == 0, result.stderr
    changed = sum(a != b for a, b in zip(FLAGS[1], FLAGS[2]))
    assert figures(result.stdout)["wrong_flags"] == changed


@pytest.mark.parametrize("slow", [0, 3])
@pytest.mark.parametrize("cause", ["valid", "flag"])
def test_worst_search_is_reported(tmp_path, slow, cause):
    flags = ["1010101010101010", "0101010101010101", "1010101010101010", "0101010101010101"]
    valid_delay = [1.0e-9] * 4
    tau = [0.2e-9] * 4
    if cause == "valid":
        valid_delay[slow] = 2.7e-9
        answer = 2.7
    else:
        tau[slow] = 1.5e-9
        answer = 0.5 + 1.5 * LN2
    time, waves, rises = record(flags, valid_delay, [0.5e-9] * 4, tau)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", rises, flags)
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt")
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wrong_flags"] == 0
    assert values["t_search_ns"] == pytest.approx(answer, abs=0.003)


def test_missing_valid_is_slow(tmp_path):
    time, waves, rises = record(FLAGS, [1.2e-9] * 4, [0.8e-9] * 4, [0.3e-9] * 4)
    waves["valid"] = np.zeros_like(time)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", rises, FLAGS)
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt")
    assert result.returncode == 0
    assert figures(result.stdout)["t_search_ns"] > 9
    assert "VALID" in result.stderr


def wake_record(tmp_path):
    """Six searches whose first two read wrong; the third is the first right one."""
    flags = ["0000000000000001", "0000000000000011"] * 3
    seen = ["0000000000000000", "0000000000000001"] + flags[2:]
    time, waves, rises = record(seen, [1.2e-9, 1.4e-9, 1.6e-9, 1.2e-9, 1.2e-9, 1.2e-9], [0.8e-9] * 6, [0.3e-9] * 6)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", rises, flags)
    return rises


def test_wake_time(tmp_path):
    rises = wake_record(tmp_path)
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt", "--wake", "7")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().startswith("t_wake_ns = ")
    assert figures(result.stdout)["t_wake_ns"] == pytest.approx((rises[2] - 7e-9) * 1e9 + 1.6, abs=0.003)


def test_wake_without_a_correct_search_fails(tmp_path):
    flags = ["0000000000000001"] * 3
    seen = ["0000000000000000"] * 3
    time, waves, rises = record(seen, [1.2e-9] * 3, [0.8e-9] * 3, [0.3e-9] * 3)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", rises, flags)
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt", "--wake", "5")
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("stop", [FIRST + 3 * PERIOD + 3e-9, FIRST + 2 * PERIOD + 5e-9])
def test_truncated_record_fails(tmp_path, stop):
    time, waves, rises = record(FLAGS, [1.2e-9] * 4, [0.8e-9] * 4, [0.3e-9] * 4, stop=stop)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", [FIRST + index * PERIOD for index in range(4)], FLAGS)
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt")
    assert result.returncode == 1
    assert result.stdout == ""
    assert "record ends" in result.stderr


def garble(text, how):
    lines = text.splitlines()
    if how == "word":
        words = lines[40].split()
        words[7] = "1.2e-9x"
        lines[40] = " ".join(words)
    elif how == "column":
        lines[40] = " ".join(lines[40].split()[:-1])
    elif how == "line":
        lines.insert(40, "Error: timestep too small")
    elif how == "nan":
        words = lines[40].split()
        words[3] = "nan"
        lines[40] = " ".join(words)
    elif how == "empty":
        lines = []
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("how", ["word", "column", "line", "nan", "empty"])
def test_garbled_waves_fail(good, how):
    folder, _ = good
    path = folder / "waves.txt"
    path.write_text(garble(path.read_text(), how))
    result = run(folder / "search.expect", path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("flag_check: ")


def test_missing_column_fails(good, tmp_path):
    folder, _ = good
    table = np.loadtxt(folder / "waves.txt")
    names = [name for name in NAMES if name != "match7"]
    columns = []
    header = []
    for name in names:
        index = NAMES.index(name)
        columns += [table[:, 2 * index], table[:, 2 * index + 1]]
        header += ["time", f"v({name})"]
    np.savetxt(tmp_path / "named.txt", np.column_stack(columns), fmt="%.8e", header=" ".join(header), comments="")
    result = run(folder / "search.expect", tmp_path / "named.txt")
    assert result.returncode == 1
    assert "match7" in result.stderr

    np.savetxt(tmp_path / "short.txt", np.column_stack(columns), fmt="%.8e")
    result = run(folder / "search.expect", tmp_path / "short.txt")
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("line", ["0 5e-08 01000000000000", "0 5e-08 010000000000000z", "zero 5e-08 0100000000000001", "0 5e-08"])
def test_garbled_expect_fails(good, line):
    folder, _ = good
    path = folder / "search.expect"
    path.write_text(path.read_text() + line + "\n")
    result = run(path, folder / "waves.txt")
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_files_fail(good):
    folder, _ = good
    for expect, waves in [(folder / "none.expect", folder / "waves.txt"), (folder / "search.expect", folder / "none.txt")]:
        result = run(expect, waves)
        assert result.returncode == 1
        assert result.stdout == ""
        assert "cannot read" in result.stderr


def test_wake_from_the_last_release_in_the_expect_file(tmp_path):
    rises = wake_record(tmp_path)
    with open(tmp_path / "search.expect", "a") as expect:
        expect.write("# pd_fall_s 2e-09\n# pd_rise_s 4e-09\n# pd_fall_s 7e-09\n")
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt", "--wake", "release")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_wake_ns"] == pytest.approx((rises[2] - 7e-9) * 1e9 + 1.6, abs=0.003)


def test_wake_from_release_without_one_listed_fails(tmp_path):
    time, waves, rises = record(FLAGS, [1.2e-9] * 4, [0.8e-9] * 4, [0.3e-9] * 4)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", rises, FLAGS)
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt", "--wake", "release")
    assert result.returncode == 1
    assert "no PD fall" in result.stderr


def test_wake_record_ending_at_the_first_correct_search(tmp_path):
    flags = ["0000000000000001", "0000000000000011"] * 3
    seen = ["0000000000000000", "0000000000000001"] + flags[2:]
    stop = FIRST + 3 * PERIOD - 0.7e-9
    time, waves, rises = record(seen, [1.2e-9, 1.4e-9, 1.6e-9] + [1.2e-9] * 3, [0.8e-9] * 6, [0.3e-9] * 6, stop=stop)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", [FIRST + index * PERIOD for index in range(6)], flags)
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt", "--wake", "7")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["t_wake_ns"] == pytest.approx((rises[2] - 7e-9) * 1e9 + 1.6, abs=0.003)

    # the same record is too short for a search run
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt")
    assert result.returncode == 1 and "record ends" in result.stderr


@pytest.mark.parametrize("stop", [FIRST + 2 * PERIOD - 0.7e-9, FIRST + 2 * PERIOD + 3e-9, FIRST - 2e-9])
def test_wake_record_ending_before_a_correct_search_fails(tmp_path, stop):
    flags = ["0000000000000001", "0000000000000011"] * 3
    seen = ["0000000000000000", "0000000000000001"] + flags[2:]
    time, waves, rises = record(seen, [1.2e-9] * 6, [0.8e-9] * 6, [0.3e-9] * 6, stop=stop)
    write_pairs(tmp_path / "waves.txt", time, waves)
    write_expect(tmp_path / "search.expect", [FIRST + index * PERIOD for index in range(6)], flags)
    result = run(tmp_path / "search.expect", tmp_path / "waves.txt", "--wake", "7")
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("flag_check: ")
