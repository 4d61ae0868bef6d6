# ---------------------------------------------------------------------------
# test_merge_fingers.py  tests of the finger folding of the extraction
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            fields = line.split()
            sizes = {key: float(value) for key, value in (item.split("=") for item in fields[6:])}
            found[tuple(fields[1:5]) + (sizes["l"],)] = sizes
    return found


@pytest.fixture
def merged():
    return merge_fingers.merge((CASES / "fingers.spice").read_text())


def test_same_nets_fold_with_widths_added(merged):
    device = devices(merged)[("a", "g", "b", "vss", 0.15)]
    assert device["w"] == pytest.approx(20.0)
    assert device["nf"] == 3
    assert device["l"] == pytest.approx(0.15)


def test_swapped_finger_folds_on_its_own_sides(merged):
    found = devices(merged)
    assert ("b", "g", "a", "vss", 0.15) not in found
    device = found[("a", "g", "b", "vss", 0.15)]
    # node a holds 2.6 um2 and 17.9 um over 24 um of fingers, node b 4.2 um2 and 28.8 um
    assert device["ad"] == pytest.approx(2.6 * 20 / 24, rel=1e-5)
    assert device["as"] == pytest.approx(4.2 * 20 / 24, rel=1e-5)
    assert device["pd"] == pytest.approx(17.9 * 20 / 24, rel=1e-5)
    assert device["ps"] == pytest.approx(28.8 * 20 / 24, rel=1e-5)


def test_other_gate_and_length_stay_apart(merged):
    found = devices(merged)
    assert len(found) == 3
    assert found[("a", "h", "b", "vss", 0.15)]["w"] == pytest.approx(2.0)
    assert found[("a", "g", "b", "vss", 0.5)]["w"] == pytest.approx(2.0)


def test_diffusion_totals_kept(merged):
    found = devices(merged).values()
    assert sum(device["ad"] for device in found) == pytest.approx(2.6, rel=1e-5)
    assert sum(device["ps"] for device in found) == pytest.approx(28.8, rel=1e-5)


def test_capacitors_pass_unchanged(merged):
    assert "C0 a b 1.5f" in merged
    assert "C1 g vss 0.25f" in merged
    assert merged.splitlines()[-1] == ".ends"


def test_inverter_output_keeps_each_diffusion_type():
    found = devices(merge_fingers.merge((CASES / "fingers_inverter.spice").read_text()))
    nmos = found[("out", "in", "vss", "vss", 0.15)]
    pmos = found[("out", "in", "vdd", "vdd", 0.15)]
    assert pmos["w"] == pytest.approx(8.0)
    assert pmos["nf"] == 2
    assert nmos["ad"] == pytest.approx(0.6)
    assert nmos["pd"] == pytest.approx(4.4)
    assert pmos["ad"] == pytest.approx(1.2)
    assert pmos["pd"] == pytest.approx(6.6)
    assert pmos["as"] == pytest.approx(2.4)


def test_model_of_unknown_polarity_fails():
    text = ".subckt cell a b\nX0 a g b b sky130_fd_pr__cap_var w=1 l=1 ad=0 as=0 pd=0 ps=0\n.ends\n"
    with pytest.raises(merge_fingers.NetlistError, match="not an nfet or a pfet"):
        merge_fingers.merge(text)


def test_garbled_size_fails():
    with pytest.raises(merge_fingers.NetlistError, match="not a number"):
        merge_fingers.merge((CASES / "fingers_garbled.spice").read_text())


@pytest.mark.parametrize("text, message", [
    ("", "no complete .subckt"),
    (".subckt cell a b\nR0 a b 1k\n.ends\n", "not a MOS finger"),
    (".subckt cell a b\nX0 a g b sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15\n.ends\n", "four nodes|missing"),
    (".subckt cell a b\nC0 a b\n.ends\n", "two nodes and a value"),
])
def test_incomplete_input_fails(text, message):
    with pytest.raises(merge_fingers.NetlistError, match=message):
        merge_fingers.merge(text)


def test_command_fails_on_missing_file(tmp_path):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()



def test_element_order_does_not_matter():
    text = (CASES / "fingers.spice").read_text()
    lines = text.splitlines()
    start, end = lines.index(".subckt cell a b g h vss") + 1, lines.index(".ends")
    body, elements = lines[start:end], []
    for line in body:
        if line.startswith("+"):
            elements[-1] += "\n" + line
        else:
            elements.append(line)
    shuffled = lines[:start] + "\n".join(reversed(elements)).splitlines() + lines[end:]
    assert merge_fingers.merge("\n".join(shuffled)) == merge_fingers.merge(text)
