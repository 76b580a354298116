import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "sense_mc.sp"

# search lines of the deck that rise with the key 0100000000000010; the others stay at VSS
RISING = {"sl14", "slb15", "sl_one", "slb_zero"}
ROWS = {"heavy": set(), "far_b": {"15 B"}, "far_a": {"14 A"}}


def deck_lines():
    return re.sub(r"\n\+", " ", DECK.read_text()).splitlines()


def subckt(lines, name):
    start = next(index for index, line in enumerate(lines) if re.match(rf"\.subckt {name}\b", line, re.I))
    end = next(index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends"))
    return lines[start + 1:end]


def test_rows_miss_only_where_intended():
    for row, expected in ROWS.items():
        stacks = [line.split() for line in deck_lines() if re.match(rf"x{row}\d+ .* tcam_compare$", line)]
        assert len(stacks) == 16, row
        misses = set()
        for name, a, b, sl, slb, *_ in stacks:
            column = name[len(row) + 1:]
            if a == "vdd" and sl in RISING:
                misses.add(f"{column} A")
            if b == "vdd" and slb in RISING:
                misses.add(f"{column} B")
            assert {a, b} == {"vdd", "0"}, f"{name} is not a cared cell"
        assert misses == expected, row


def test_dummy_line_matches_dummy_column():
    wire = re.compile(r"^[rc]sl_\d+ |^rfar ", re.I)
    column = (ROOT / "netlist" / "dummy_column.sp").read_text().splitlines()
    expected = [line.split() for line in subckt(column, "dummy_column") if wire.match(line)]
    actual = [line.split() for line in subckt(deck_lines(), "dummy_line") if wire.match(line)]
    assert actual == expected


def test_dummy_gates_match_the_compare_stack():
    schematic = (ROOT / "xschem" / "tcam_compare.sch").read_text()
    size = re.search(r"name=M2 L=(\S+) W=(\S+)", schematic).groups()
    gates = [line for line in subckt(deck_lines(), "dummy_line") if line.lower().startswith("xgate")]
    assert len(gates) == 16
    for gate in gates:
        assert re.search(rf"L={size[0]} W={size[1]} ", gate), gate
