# ------------------------------------------------------------------------------
# test_merge_fingers.py   parallel fingers merged into one instance
# ------------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "scripts" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)


def merged():
    text, fingers, devices = merge_fingers.merge((CASES / "fingers.spice").read_text())
    return text, fingers, devices


def line_of(text, name):
    return [line for line in text.splitlines() if line.split()[:1] == [name]][0]


def parameters(line):
    return {key: float(value) for key, value in
            (field.split("=") for field in line.split() if "=" in field)}


def test_counts():
    _, fingers, devices = merged()
    assert (fingers, devices) == (5, 2)


def test_sums_with_drain_and_source_swapped():
    # X1 and X3 are written source first, so their areas swap before summing
    text, _, _ = merged()
    line = line_of(text, "X0")
    assert line.split()[1:6] == ["tankp", "tankn", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    values = parameters(line)
    assert values["w"] == pytest.approx(12)
    assert values["nf"] == 4
    assert values["l"] == pytest.approx(0.15)
    assert values["ad"] == pytest.approx(0.87 * 4)
    assert values["as"] == pytest.approx(1.305 * 2 + 0.87 * 2)
    assert values["ps"] == pytest.approx(9.87 * 2 + 6.58 * 2)


def test_other_length_and_other_lines_kept():
    text, _, _ = merged()
    assert parameters(line_of(text, "X4"))["l"] == pytest.approx(0.3)
    assert "X5 tankp tankn sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in text
    assert "C0 tankp vss 12.5f" in text
    assert text.index(".subckt core") < text.index("X0 ") < text.index(".ends")


def test_suffixes():
    assert merge_fingers.number("12.5f") == pytest.approx(12.5e-15)
    assert merge_fingers.number("2meg") == pytest.approx(2e6)
    assert merge_fingers.number("-1e-3") == pytest.approx(-1e-3)


@pytest.mark.parametrize("line", [
    "X9 a b c d sky130_fd_pr__nfet_01v8 w=wide l=0.15",
    "X9 a b c d sky130_fd_pr__nfet_01v8 l=0.15",
    "X9 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2",
])
def test_garbled_device_fails(line):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(line + "\n")


def test_no_mos_fails():
    with pytest.raises(merge_fingers.MergeError, match="no MOS"):
        merge_fingers.merge("C0 a b 1f\n")


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
