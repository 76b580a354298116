import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import lvs_netlist  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_drawn_column_has_no_wire_estimates():
    source = (ROOT / "netlist" / "sa_array.sp").read_text()
    text = lvs_netlist.strip(source)
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines[0].startswith(".subckt sa_array ")
    assert lines[-1] == ".ends sa_array"
    assert not [line for line in lines if line[0] in "rc"]
    amplifiers = [line for line in lines if line.startswith("xamp")]
    assert len(amplifiers) == len([line for line in source.splitlines() if line.startswith("xamp")])
    for line in amplifiers:
        words = line.split()
        assert words[2:5] == ["MLRST", "PRE", "EXCB"]


def test_control_taps_are_joined():
    text = ".subckt sa_array ML0 MLRST\nxamp0 ML0 mlrst0 sense_amp\nrmlrst0 MLRST mlrst0 4.5\ncmlrst0 mlrst0 VSS 0.6f\n.ends sa_array\n"
    lines = lvs_netlist.strip(text).splitlines()
    assert "xamp0 ML0 MLRST sense_amp" in lines
    assert not [line for line in lines if line.startswith(("rmlrst", "cmlrst"))]


def test_missing_column_is_an_error():
    with pytest.raises(SystemExit):
        lvs_netlist.strip(".subckt other A B\n.ends other\n")
