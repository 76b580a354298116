import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def hints(text):
    """Lines of a deck that hint a node by .nodeset, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    return [line.strip() for line in text.splitlines() if re.match(r"\s*\.nodeset\b", line, re.I)]


# signoff voids a run on ngspice's warning for an .ic on a missing node, but passes one with the
# same warning for a .nodeset, so benches preset and hint nodes by .ic only
def test_benches_hint_no_node_by_nodeset():
    decks = sorted(ROOT.glob("benches/*.sp")) + sorted(ROOT.glob("benches/*.inc"))
    assert decks
    found = {deck.name: hints(deck.read_text()) for deck in decks}
    assert not {name: lines for name, lines in found.items() if lines}


@pytest.mark.parametrize("case, count", [("presets_nodeset.sp", 2), ("presets_ic.sp", 0)])
def test_hints_are_found(case, count):
    assert len(hints((CASES / case).read_text())) == count
