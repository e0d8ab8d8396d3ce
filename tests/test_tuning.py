# ------------------------------------------------------------------------------
# test_tuning.py   tuning log parsing and summary
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from measure.tuning import TuningError, read_points, summarize

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "tune_typical.log"
SCHEMATIC = ROOT / "tests" / "cases" / "tune_tt_schematic.log"


def typical():
    return CASE.read_text()


def replace(text, prefix, line):
    """Swap the point line that starts with prefix for line."""
    lines = text.splitlines()
    index = [i for i, old in enumerate(lines) if old.startswith(prefix + " ")]
    assert len(index) == 1
    lines[index[0]] = line
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------------------------
# Summary of the typical case
# ------------------------------------------------------------------------------

def test_typical_summary():
    summary = summarize(read_points(typical()))
    assert summary["cover_band"] == 5
    assert summary["cover_margin_mhz"] == pytest.approx(25.0)
    assert summary["vpk_min_v"] == pytest.approx(0.812)
    assert summary["swing_min_mvpp"] == pytest.approx(402.5)
    assert summary["kvco_mhz_per_v"] == pytest.approx(125.0)
    assert summary["vgs_peak_max_v"] == pytest.approx(1.93)
    assert summary["fold_count"] == 0
    assert summary["span_min_mhz"] == pytest.approx(150.0)
    assert summary["step_max_mhz"] == pytest.approx(45.0)


def test_band_edges_are_taken_at_their_own_points():
    # band 0 rises to 2750 MHz and band 7 falls to 2285 MHz in this log, so
    # an edge read as a band's extreme instead of its point shows here
    summary = summarize(read_points(typical()))
    assert summary["band0_top_mhz"] == pytest.approx(2600.0)
    assert summary["band7_bottom_mhz"] == pytest.approx(2435.0)
    assert summary["band4_mid_mhz"] == pytest.approx(2495.0)


@pytest.mark.parametrize("narrow, wide", [(2, 6), (6, 2)])
def test_least_span_either_band(narrow, wide):
    text = typical()
    lines = {line.split()[1] + " " + line.split()[2]: line.split()[3]
             for line in text.splitlines() if line.startswith("point ")}
    for band, cut in ((narrow, 30.0), (wide, 20.0)):
        top = float(lines[f"{band} 1.5"]) - cut
        text = replace(text, f"point {band} 1.5", f"point {band} 1.5 {top:.2f} 0.90 440.0 0.0 1.50")
    assert summarize(read_points(text))["span_min_mhz"] == pytest.approx(120.0)


@pytest.mark.parametrize("raise_band1, lower_band6, largest", [(15, 12, 60.0), (10, 20, 65.0)])
def test_largest_step_either_pair(raise_band1, lower_band6, largest):
    text = replace(typical(), "point 1 0.9", f"point 1 0.9 {2630 + raise_band1:.2f} 0.92 437.0 0.0 1.28")
    text = replace(text, "point 6 1.2", f"point 6 1.2 {2442.5 - lower_band6:.2f} 0.95 454.0 0.0 1.58")
    assert summarize(read_points(text))["step_max_mhz"] == pytest.approx(largest)


def test_step_counts_a_band_that_crosses_its_neighbour():
    # band 7 at 0.3 V put 70 MHz above band 6 is a step of 70 MHz, not -70
    text = replace(typical(), "point 7 0.3", "point 7 0.3 2400.00 1.02 451.0 0.0 0.68")
    assert summarize(read_points(text))["step_max_mhz"] == pytest.approx(70.0)


def test_schematic_run_at_typical():
    # the bench's own log at tt, where frequency falls with vctrl
    summary = summarize(read_points(SCHEMATIC.read_text()))
    assert summary["span_min_mhz"] == pytest.approx(194.14, abs=0.01)
    assert summary["step_max_mhz"] == pytest.approx(29.22, abs=0.01)
    assert summary["band0_top_mhz"] == pytest.approx(2635.37)
    assert summary["band7_bottom_mhz"] == pytest.approx(2254.40)
    assert summary["band4_mid_mhz"] == pytest.approx(2427.59)
    assert summary["cover_band"] == 3
    assert summary["kvco_mhz_per_v"] == pytest.approx(273.3, abs=0.1)
    assert summary["fold_count"] == 0


def test_line_order_does_not_matter():
    lines = typical().splitlines()
    assert summarize(read_points("\n".join(reversed(lines)))) == summarize(read_points(typical()))


def test_best_band_either_way():
    # band 4 moved down by 60 MHz spans 2360 to 2510 and now beats band 5
    text = typical()
    for vctrl, freq in zip(("0.3", "0.6", "0.9", "1.2", "1.5"), (2360, 2397.5, 2435, 2472.5, 2510)):
        text = replace(text, f"point 4 {vctrl}", f"point 4 {vctrl} {freq:.2f} 0.99 440.0 0.0 1.50")
    summary = summarize(read_points(text))
    assert summary["cover_band"] == 4
    assert summary["cover_margin_mhz"] == pytest.approx(26.5)
    assert summary["kvco_mhz_per_v"] == pytest.approx(125.0)


def test_uncovered_channel_gives_negative_margin():
    text = typical()
    for band in (4, 5, 6):
        for vctrl, freq in zip(("0.3", "0.6", "0.9", "1.2", "1.5"), (2430, 2440, 2450, 2460, 2470)):
            text = replace(text, f"point {band} {vctrl}", f"point {band} {vctrl} {freq} 0.99 440.0 0.0 1.50")
    summary = summarize(read_points(text))
    assert summary["cover_margin_mhz"] < 0


@pytest.mark.parametrize("where", ["point 0 0.3", "point 7 1.5"])
def test_worst_amplitude_swing_and_stress_at_either_end(where):
    text = replace(typical(), "point 7 1.5", "point 7 1.5 2450.00 0.9000 440.0 0.10 1.9700")
    text = replace(text, "point 0 0.3", "point 0 0.3 2600.00 0.9000 440.0 0.10 1.9700")
    band, vctrl = where.split()[1:]
    freq = "2600.00" if band == "0" else "2450.00"
    text = replace(text, where, f"{where} {freq} 0.7510 301.0 0.10 2.0400")
    summary = summarize(read_points(text))
    assert summary["vpk_min_v"] == pytest.approx(0.751)
    assert summary["swing_min_mvpp"] == pytest.approx(301.0)
    assert summary["vgs_peak_max_v"] == pytest.approx(2.04)


def test_fold_is_counted():
    text = replace(typical(), "point 2 1.5", "point 2 1.5 2600.00 0.90 440.0 0.0 1.50")
    summary = summarize(read_points(text))
    assert summary["fold_count"] == 1
    assert summary["folds"][2] == 1


def test_kvco_takes_the_steeper_side_of_a_fold():
    # band 5 rises past the channel and falls back through it
    text = replace(typical(), "point 5 1.2", "point 5 1.2 2500.00 0.94 451.0 0.0 1.50")
    text = replace(text, "point 5 1.5", "point 5 1.5 2430.00 0.92 453.0 0.0 1.50")
    summary = summarize(read_points(text))
    assert summary["kvco_mhz_per_v"] == pytest.approx(70 / 0.3)


@pytest.mark.parametrize("offset", ["12.5", "-10.5"])
def test_unsettled_point_fails(offset):
    text = replace(typical(), "point 3 0.9", f"point 3 0.9 2540.00 0.95 440.0 {offset} 1.50")
    with pytest.raises(TuningError, match="band 3 vctrl 0.9"):
        summarize(read_points(text))


# ------------------------------------------------------------------------------
# Bad logs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "point 3 0.9 2540.00 0.95 440.0 1.0",
    "point 3 0.9 2540.00 0.95 440.0 1.0 1.50 7",
    "point 3 0.9 2540.OO 0.95 440.0 1.0 1.50",
    "point 3 0.9 nan 0.95 440.0 1.0 1.50",
    "point 3 0.9 2540.00 0.95 440.0 1.0 inf",
    "point 3.5 0.9 2540.00 0.95 440.0 1.0 1.50",
    "point 3 0.95 2540.00 0.95 440.0 1.0 1.50",
    "points 3 0.9 2540.00 0.95 440.0 1.0 1.50",
])
def test_garbled_line_fails(line):
    with pytest.raises(TuningError):
        read_points(replace(typical(), "point 3 0.9", line))


def test_band_out_of_range_fails():
    with pytest.raises(TuningError, match="band 8"):
        read_points(typical() + "point 8 0.9 2300.00 0.95 440.0 1.0 1.50\n")


def test_missing_point_fails():
    text = "\n".join(line for line in typical().splitlines() if not line.startswith("point 6 1.2"))
    with pytest.raises(TuningError, match="band 6 vctrl 1.2"):
        read_points(text)


def test_duplicate_point_fails():
    with pytest.raises(TuningError, match="twice"):
        read_points(typical() + "point 6 1.2 2442.50 0.95 440.0 1.0 1.50\n")


@pytest.mark.parametrize("edge", ["point 0 0.3", "point 7 1.5", "point 4 0.9"])
def test_missing_edge_point_fails(edge):
    text = "\n".join(line for line in typical().splitlines() if not line.startswith(edge + " "))
    with pytest.raises(TuningError, match="missing"):
        summarize(read_points(text))


def test_empty_log_fails():
    with pytest.raises(TuningError, match="40 tuning points missing"):
        read_points("")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(path):
    return subprocess.run([sys.executable, "-m", "measure.tuning", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_figures():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(values) == {"cover_margin_mhz", "cover_band", "vpk_min_v", "swing_min_mvpp",
                           "kvco_mhz_per_v", "vgs_peak_max_v", "fold_count", "span_min_mhz",
                           "step_max_mhz", "band0_top_mhz", "band7_bottom_mhz", "band4_mid_mhz"}
    assert float(values["cover_margin_mhz"]) == pytest.approx(25.0)
    assert values["cover_band"] == "5"
    assert float(values["kvco_mhz_per_v"]) == pytest.approx(125.0)
    assert float(values["span_min_mhz"]) == pytest.approx(150.0)
    assert float(values["step_max_mhz"]) == pytest.approx(45.0)
    assert float(values["band0_top_mhz"]) == pytest.approx(2600.0)
    assert float(values["band7_bottom_mhz"]) == pytest.approx(2435.0)
    assert float(values["band4_mid_mhz"]) == pytest.approx(2495.0)


def test_cli_bad_logs_fail(tmp_path):
    assert run(tmp_path / "absent.log").returncode != 0
    broken = tmp_path / "broken.log"
    broken.write_text(replace(typical(), "point 1 0.6", "point 1 0.6 garbled"))
    assert run(broken).returncode != 0
