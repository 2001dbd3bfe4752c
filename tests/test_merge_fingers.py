# ----------------------------------------------------------------------------
# test_merge_fingers.py : folding of extracted fingers
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "layout"))

import merge_fingers  # noqa: E402

CASES = os.path.join(HERE, "cases", "merge")


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("XF"):
            params = dict(word.split("=") for word in words[6:])
            found[(words[1], words[2], words[3], words[5], params["l"])] = params
    return found


def folded(name):
    with open(os.path.join(CASES, name)) as source:
        return merge_fingers.merge(source.readlines())


def test_fingers_fold_with_swapped_terminals():
    lines = folded("fingers.spice")
    found = devices(lines)
    assert len(found) == 3
    nmos = found[("OUT", "IN", "VSS", "sky130_fd_pr__nfet_01v8", "0.5")]
    assert nmos["nf"] == "3"
    assert float(nmos["w"]) == pytest.approx(6)
    # drain side of the swapped finger is its source
    assert float(nmos["ad"]) == pytest.approx(0.29 + 0.29 + 0.29)
    assert float(nmos["as"]) == pytest.approx(0.58 + 0.1 + 0.1)
    assert float(nmos["pd"]) == pytest.approx(2.29 * 3)
    assert float(nmos["ps"]) == pytest.approx(4.58 + 1.1 + 1.1)


def test_other_length_and_type_stay_apart():
    found = devices(folded("fingers.spice"))
    assert found[("OUT", "IN", "VDD", "sky130_fd_pr__pfet_01v8", "0.5")]["nf"] == "1"
    assert found[("OUT", "IN", "VDD", "sky130_fd_pr__pfet_01v8", "1")]["nf"] == "1"


def test_capacitors_and_ends_kept():
    lines = folded("fingers.spice")
    assert "C0 OUT VSS 1.5e-15" in lines
    assert lines[-1] == ".ends"
    assert not any(line.split()[0] in ("X0", "X1", "X2") for line in lines if line.split())


@pytest.mark.parametrize("name", ["no_width.spice", "unterminated.spice"])
def test_garbled_netlist_fails(name):
    with pytest.raises(merge_fingers.NetlistError):
        folded(name)


def test_missing_file_fails(tmp_path):
    script = os.path.join(HERE, "..", "layout", "merge_fingers.py")
    result = subprocess.run([sys.executable, script, str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
