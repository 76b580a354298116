"""Node lists that ngspice reads as parameters.

ngspice 45 reads a node name that stands 100th or later on a .subckt or instance line as a
reference to the parameter of the same name, where one exists. Every deck defines vdd and vdda,
so a supply past the 99th place is cut from its source without any warning. The supplies come
first on every long line of the project's netlists and decks.
"""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAST_SAFE_PLACE = 99
SUPPLIES = {"vdd", "vdda", "vss"}
# the corner parameters that signoff defines in every deck
CORNER_PARAMETERS = {"vdd", "vdda"}


def statements(text):
    """The deck's lines with continuation lines joined and comments dropped."""
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return re.sub(r"\n\+", " ", "\n".join(lines)).splitlines()


def node_lists(text):
    """(name, nodes) of each .subckt and instance line; parameters (k=v) are not nodes."""
    found = []
    for line in statements(text):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            found.append((words[1], [w for w in words[2:] if "=" not in w]))
        elif words[0][0] in "xX":
            found.append((words[0], [w for w in words[1:-1] if "=" not in w]))
    return found


def parameter_names(text):
    names = set()
    for line in statements(text):
        if re.match(r"\s*\.(cs)?param\b", line, re.I):
            names |= {name.lower() for name in re.findall(r"(\w+)\s*=", line)}
    return names


def late_nodes(text, parameters):
    """Nodes past the last safe place that name a supply or a parameter."""
    bad = []
    for name, nodes in node_lists(text):
        for place, node in enumerate(nodes, 1):
            if place > LAST_SAFE_PLACE and node.lower() in SUPPLIES | parameters:
                bad.append(f"{name}: {node} at place {place}")
    return bad


def decks():
    files = sorted(ROOT.glob("netlist/*.sp")) + sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("benches/*.inc"))
    assert files
    return files


def test_no_supply_or_parameter_past_the_99th_node():
    parameters = set(CORNER_PARAMETERS)
    for deck in decks():
        parameters |= parameter_names(deck.read_text())
    found = {deck.name: late_nodes(deck.read_text(), parameters) for deck in decks()}
    assert not {name: bad for name, bad in found.items() if bad}


def test_generated_array_matches_its_generator(tmp_path):
    import subprocess
    import sys
    out = tmp_path / "tcam_array.sp"
    subprocess.run([sys.executable, str(ROOT / "tools" / "make_array.py"), str(out)], check=True)
    assert out.read_text() == (ROOT / "netlist" / "tcam_array.sp").read_text()


@pytest.mark.parametrize("place, caught", [(99, False), (100, True)])
def test_late_supply_is_found(place, caught):
    nodes = [f"n{i}" for i in range(1, place)] + ["VDD"]
    text = ".subckt wide " + " ".join(nodes) + "\n.ends wide\nxwide " + " ".join(nodes) + " wide\n"
    assert bool(late_nodes(text, set())) == caught


def test_comment_lines_inside_a_continuation_are_skipped():
    text = ".subckt s A\n* a comment\n+ B VDD\n.ends s\n"
    assert node_lists(text)[0] == ("s", ["A", "B", "VDD"])
