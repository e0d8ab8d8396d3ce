# ------------------------------------------------------------------------------
# test_tuning.py   tuning log parsing and summary
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from measure.tuning import TuningError, Watch, point_lines, read_points, status, summarize

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "tune_typical.log"
EXTRACTED = ROOT / "tests" / "cases" / "tune_tt_extracted.log"
DAMPED = ROOT / "tests" / "cases" / "tune_damped_crossings.log"
TT_UNSETTLED = ROOT / "tests" / "cases" / "tune_tt_unsettled.log"
SS_HOT_DEAD = ROOT / "tests" / "cases" / "tune_ss_hot_dead.log"

# what ngspice prints for the tank crossings of a tank that has stopped ringing
FAILED_CROSSINGS = ("Error: measure  late  when(WHEN) : out of interval\n"
                    " meas tran late when tank=0 rise=16 td=5n failed!\n"
                    "Error: measure  last  when(WHEN) : out of interval\n"
                    " meas tran last when tank=0 rise=21 td=5n failed!")


def typical():
    return CASE.read_text()


def point(band, vctrl, freq, vpk=0.95, swing=440.0, gate=0.0, tune=0.0, vgs=1.50, drift=0.0,
          runs=1):
    return f"point {band} {vctrl} {freq:.2f} {vpk} {swing} {gate} {tune} {vgs} {drift} {runs}"


def replace(text, prefix, line):
    """Swap the point line that starts with prefix for line."""
    lines = text.splitlines()
    index = [i for i, old in enumerate(lines) if old.startswith(prefix + " ")]
    assert len(index) == 1
    lines[index[0]] = line
    return "\n".join(lines) + "\n"


def after(text, marker, line):
    """Put line in text just after the line marker."""
    lines = text.splitlines()
    index = lines.index(marker)
    return "\n".join(lines[:index + 1] + [line] + lines[index + 1:]) + "\n"


def dead(text, band, vctrl, kicked=0.486, remaining=0.00315):
    """Make a point of a log with begin lines one whose tank stopped crossing zero."""
    text = after(text, f"begin {band} {vctrl}", FAILED_CROSSINGS)
    return replace(text, f"point {band} {vctrl}", f"point {band} {vctrl} none {kicked} {remaining} 1")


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
        text = replace(text, f"point {band} 1.5", point(band, 1.5, top, vpk=0.90))
    assert summarize(read_points(text))["span_min_mhz"] == pytest.approx(120.0)


@pytest.mark.parametrize("raise_band1, lower_band6, largest", [(15, 12, 60.0), (10, 20, 65.0)])
def test_largest_step_either_pair(raise_band1, lower_band6, largest):
    text = replace(typical(), "point 1 0.9", point(1, 0.9, 2630 + raise_band1, vpk=0.92))
    text = replace(text, "point 6 1.2", point(6, 1.2, 2442.5 - lower_band6))
    assert summarize(read_points(text))["step_max_mhz"] == pytest.approx(largest)


def test_step_counts_a_band_that_crosses_its_neighbour():
    # band 7 at 0.3 V put 70 MHz above band 6 is a step of 70 MHz, not -70
    text = replace(typical(), "point 7 0.3", point(7, 0.3, 2400.0, vpk=1.02))
    assert summarize(read_points(text))["step_max_mhz"] == pytest.approx(70.0)


def test_extracted_run_at_typical():
    # the bench's own points at tt on the extracted core, where frequency
    # falls with vctrl and band 0 takes three runs a point above 0.3 V
    summary = summarize(read_points(EXTRACTED.read_text()))
    assert summary["span_min_mhz"] == pytest.approx(184.52, abs=0.01)
    assert summary["step_max_mhz"] == pytest.approx(37.87, abs=0.01)
    assert summary["band0_top_mhz"] == pytest.approx(2670.91)
    assert summary["band7_bottom_mhz"] == pytest.approx(2248.51)
    assert summary["band4_mid_mhz"] == pytest.approx(2421.83)
    assert summary["cover_band"] == 3
    assert summary["cover_margin_mhz"] == pytest.approx(48.81, abs=0.01)
    assert summary["kvco_mhz_per_v"] == pytest.approx(242.0, abs=0.1)
    assert summary["fold_count"] == 0
    assert summary["vctrl_offset_max_mv"] == pytest.approx(0.507)
    assert summary["point_reruns"] == 13


def test_line_order_does_not_matter():
    lines = typical().splitlines()
    assert summarize(read_points("\n".join(reversed(lines)))) == summarize(read_points(typical()))


def test_best_band_either_way():
    # band 4 moved down by 60 MHz spans 2360 to 2510 and now beats band 5
    text = typical()
    for vctrl, freq in zip(("0.3", "0.6", "0.9", "1.2", "1.5"), (2360, 2397.5, 2435, 2472.5, 2510)):
        text = replace(text, f"point 4 {vctrl}", point(4, vctrl, freq, vpk=0.99))
    summary = summarize(read_points(text))
    assert summary["cover_band"] == 4
    assert summary["cover_margin_mhz"] == pytest.approx(26.5)
    assert summary["kvco_mhz_per_v"] == pytest.approx(125.0)


def test_uncovered_channel_gives_negative_margin():
    text = typical()
    for band in (4, 5, 6):
        for vctrl, freq in zip(("0.3", "0.6", "0.9", "1.2", "1.5"), (2430, 2440, 2450, 2460, 2470)):
            text = replace(text, f"point {band} {vctrl}", point(band, vctrl, freq, vpk=0.99))
    summary = summarize(read_points(text))
    assert summary["cover_margin_mhz"] < 0


@pytest.mark.parametrize("where", ["point 0 0.3", "point 7 1.5"])
def test_worst_amplitude_swing_and_stress_at_either_end(where):
    text = replace(typical(), "point 7 1.5", point(7, 1.5, 2450.0, vpk=0.9, vgs=1.97))
    text = replace(text, "point 0 0.3", point(0, 0.3, 2600.0, vpk=0.9, vgs=1.97))
    band, vctrl = where.split()[1:]
    freq = 2600.0 if band == "0" else 2450.0
    text = replace(text, where, point(band, vctrl, freq, vpk=0.751, swing=301.0, vgs=2.04))
    summary = summarize(read_points(text))
    assert summary["vpk_min_v"] == pytest.approx(0.751)
    assert summary["swing_min_mvpp"] == pytest.approx(301.0)
    assert summary["vgs_peak_max_v"] == pytest.approx(2.04)


def test_fold_is_counted():
    text = replace(typical(), "point 2 1.5", point(2, 1.5, 2600.0, vpk=0.90))
    summary = summarize(read_points(text))
    assert summary["fold_count"] == 1
    assert summary["folds"][2] == 1


def test_kvco_takes_the_steeper_side_of_a_fold():
    # band 5 rises past the channel and falls back through it
    text = replace(typical(), "point 5 1.2", point(5, 1.2, 2500.0, vpk=0.94))
    text = replace(text, "point 5 1.5", point(5, 1.5, 2430.0, vpk=0.92))
    summary = summarize(read_points(text))
    assert summary["kvco_mhz_per_v"] == pytest.approx(70 / 0.3)


@pytest.mark.parametrize("offset", [12.5, -10.5])
def test_unsettled_gate_fails(offset):
    text = replace(typical(), "point 3 0.9", point(3, 0.9, 2540.0, gate=offset))
    with pytest.raises(TuningError, match="band 3 vctrl 0.9: varactor gate"):
        summarize(read_points(text))


@pytest.mark.parametrize("offset", [1.05, -1.2, 60.0])
def test_unsettled_vctrl_fails(offset):
    text = replace(typical(), "point 3 0.9", point(3, 0.9, 2540.0, tune=offset))
    with pytest.raises(TuningError, match="band 3 vctrl 0.9: vctrl offset"):
        summarize(read_points(text))


@pytest.mark.parametrize("drift", [1.5, -1.2, -99.0])
def test_moving_amplitude_fails(drift):
    # -99 % is a tank whose kick dies out
    text = replace(typical(), "point 6 0.3", point(6, 0.3, 2330.0, drift=drift))
    with pytest.raises(TuningError, match="band 6 vctrl 0.3: amplitude moves"):
        summarize(read_points(text))


@pytest.mark.parametrize("first, second", [(0.95, -0.40), (0.40, -0.95)])
def test_largest_offsets_either_sign(first, second):
    text = replace(typical(), "point 2 0.6", point(2, 0.6, 2547.5, gate=8 * first, tune=first))
    text = replace(text, "point 5 1.5", point(5, 1.5, 2525.0, gate=8 * second, tune=second))
    summary = summarize(read_points(text))
    assert summary["vctrl_offset_max_mv"] == pytest.approx(0.95)
    assert summary["gate_offset_max_mv"] == pytest.approx(7.6)


def test_reruns_are_counted():
    # seven points of the typical log take two runs
    assert summarize(read_points(typical()))["point_reruns"] == 7
    text = replace(typical(), "point 0 0.3", point(0, 0.3, 2600.0, runs=4))
    assert summarize(read_points(text))["point_reruns"] == 10


# ------------------------------------------------------------------------------
# Points that have not settled
# ------------------------------------------------------------------------------

def test_point_without_oscillation_is_read_with_the_other_39():
    good = read_points(EXTRACTED.read_text())
    points = read_points(dead(EXTRACTED.read_text(), 6, 1.5))
    assert (points[34].band, points[34].vctrl, points[34].runs) == (6, 1.5, 1)
    assert not points[34].oscillates
    assert points[34].freq_mhz is None
    assert points[34].kicked_v == pytest.approx(0.486)
    assert points[34].remaining_v == pytest.approx(0.00315)
    assert status(points[34]) == "no oscillation: 486 mV after the kick, 3.15 mV at the end"
    assert points[:34] + points[35:] == good[:34] + good[35:]


def test_unsettled_point_is_read_with_its_figures():
    text = replace(typical(), "point 0 0.9", point(0, 0.9, 2675.0, vpk=0.655, drift=-3.15, runs=3))
    points = read_points(text)
    good = read_points(typical())
    assert status(points[2]) == "not settled: amplitude drift"
    assert points[2].freq_mhz == pytest.approx(2675.0)
    assert points[2].vpk_v == pytest.approx(0.655)
    assert points[2].drift_pct == pytest.approx(-3.15)
    assert points[2].runs == 3
    assert points[:2] + points[3:] == good[:2] + good[3:]


@pytest.mark.parametrize("gate, tune, drift, expected", [
    (0.0, 0.0, 0.0, "settled"),
    (10.0, -1.0, 1.0, "settled"),
    (-10.0, 1.0, -1.0, "settled"),
    (10.5, 0.0, 0.0, "not settled: gate offset"),
    (-10.5, 0.0, 0.0, "not settled: gate offset"),
    (0.0, -1.05, 0.0, "not settled: vctrl offset"),
    (0.0, 1.05, 0.0, "not settled: vctrl offset"),
    (0.0, 0.0, -1.2, "not settled: amplitude drift"),
    (0.0, 0.0, 1.2, "not settled: amplitude drift"),
    (-12.5, 0.0, 3.0, "not settled: gate offset, amplitude drift"),
    (4.0, 2.0, -60.0, "not settled: vctrl offset, amplitude drift"),
])
def test_status_names_each_reason(gate, tune, drift, expected):
    text = replace(typical(), "point 3 0.9",
                   point(3, 0.9, 2540.0, gate=gate, tune=tune, drift=drift))
    assert status(read_points(text)[17]) == expected


@pytest.mark.parametrize("case, settled, unsettled, without", [
    (TT_UNSETTLED, 17, 9, 14),
    (SS_HOT_DEAD, 2, 13, 25),
])
def test_real_runs_read_every_point(case, settled, unsettled, without):
    # the bench at tt and ss_hot on a tank whose pair cannot hold vctrl 1.2
    # and 1.5 V, where the kicked tank dies out but still crosses zero
    points = read_points(case.read_text())
    words = [status(point).split(":")[0] for point in points]
    assert (words.count("settled"), words.count("not settled"), words.count("no oscillation")) \
        == (settled, unsettled, without)
    with pytest.raises(TuningError):
        summarize(points)


def test_real_run_points_keep_their_values():
    points = read_points(TT_UNSETTLED.read_text())
    assert points[0].freq_mhz == pytest.approx(2669.04)
    assert points[2].drift_pct == pytest.approx(-3.59, abs=0.01)
    assert status(points[2]) == "not settled: amplitude drift"
    assert status(points[4]) == "no oscillation: 211 mV after the kick, 10.2 mV at the end"
    assert points[39].kicked_v == pytest.approx(0.180039)
    assert points[39].remaining_v == pytest.approx(0.00608887)
    hot = read_points(SS_HOT_DEAD.read_text())
    assert hot[4].remaining_v == pytest.approx(8.89784e-6)
    assert status(hot[10]) == "settled"


def test_summary_refuses_a_point_without_oscillation():
    with pytest.raises(TuningError, match="band 6 vctrl 1.5: no oscillation"):
        summarize(read_points(dead(EXTRACTED.read_text(), 6, 1.5)))


def test_point_lines_are_a_table_without_figures():
    lines = point_lines(read_points(dead(EXTRACTED.read_text(), 6, 1.5)))
    assert len(lines) == 41
    assert lines[0].split()[:2] == ["band", "vctrl"]
    assert lines[1].split() == ["0", "0.3", "2670.91", "1.4898", "1239.0", "0.21", "-0.230",
                                "0.7496", "+0.12", "1", "settled"]
    assert lines[35].split()[:10] == ["6", "1.5"] + ["-"] * 7 + ["1"]
    assert lines[35].endswith("no oscillation: 486 mV after the kick, 3.15 mV at the end")
    assert not any("=" in line for line in lines)


@pytest.mark.parametrize("line", [
    "point 6 1.5 none",
    "point 6 1.5 none 0.486 1",
    "point 6 1.5 none 0.486 0.00315 1 1",
    "point 6 1.5 none nan 0.00315 1",
    "point 6 1.5 none 0.486 -0.00315 1",
    "point 6 1.5 none 0.486 0.00315 0",
    "point 6 1.5 none 0.486 x 1",
    "point 6 1.5 2272.94 none 0.486 0.00315 1",
    "point 6 none 0.486 0.00315 1",
])
def test_garbled_dead_line_fails(line):
    text = after(EXTRACTED.read_text(), "begin 6 1.5", FAILED_CROSSINGS)
    with pytest.raises(TuningError):
        read_points(replace(text, "point 6 1.5", line))


def test_missing_point_after_failed_crossings_fails():
    text = dead(EXTRACTED.read_text(), 6, 1.5)
    text = "\n".join(line for line in text.splitlines() if not line.startswith("point 6 1.5"))
    with pytest.raises(TuningError, match=r"1 tuning points missing \(band 6 vctrl 1.5\)"):
        read_points(text)


# ------------------------------------------------------------------------------
# Bad logs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "point 3 0.9 2540.00 0.95 440.0 1.0 0.2 1.50 0.1",
    "point 3 0.9 2540.00 0.95 440.0 1.0 0.2 1.50 0.1 1 7",
    "point 3 0.9 2540.OO 0.95 440.0 1.0 0.2 1.50 0.1 1",
    "point 3 0.9 nan 0.95 440.0 1.0 0.2 1.50 0.1 1",
    "point 3 0.9 2540.00 0.95 440.0 1.0 nan 1.50 0.1 1",
    "point 3 0.9 2540.00 0.95 440.0 1.0 0.2 inf 0.1 1",
    "point 3 0.9 2540.00 0.95 440.0 1.0 0.2 1.50 0.1 0",
    "point 3 0.9 2540.00 0.95 440.0 1.0 0.2 1.50 0.1 1.5",
    "point 3 0.9 2540.00 0.95 440.0 1.0 0.2 1.50 0.1 one",
    "point 3 0.9 2540.00 0.95 440.0 1.0 0.2 1.50 0.1 inf",
    "point 3.5 0.9 2540.00 0.95 440.0 1.0 0.2 1.50 0.1 1",
    "point 3 0.95 2540.00 0.95 440.0 1.0 0.2 1.50 0.1 1",
    "points 3 0.9 2540.00 0.95 440.0 1.0 0.2 1.50 0.1 1",
])
def test_garbled_line_fails(line):
    with pytest.raises(TuningError):
        read_points(replace(typical(), "point 3 0.9", line))


def test_band_out_of_range_fails():
    with pytest.raises(TuningError, match="band 8"):
        read_points(typical() + point(8, 0.9, 2300.0) + "\n")


def test_missing_point_fails():
    text = "\n".join(line for line in typical().splitlines() if not line.startswith("point 6 1.2"))
    with pytest.raises(TuningError, match="band 6 vctrl 1.2"):
        read_points(text)


def test_duplicate_point_fails():
    with pytest.raises(TuningError, match="twice"):
        read_points(typical() + point(6, 1.2, 2442.5) + "\n")


@pytest.mark.parametrize("edge", ["point 0 0.3", "point 7 1.5", "point 4 0.9"])
def test_missing_edge_point_fails(edge):
    text = "\n".join(line for line in typical().splitlines() if not line.startswith(edge + " "))
    with pytest.raises(TuningError, match="missing"):
        summarize(read_points(text))


def test_empty_log_fails():
    with pytest.raises(TuningError, match="40 tuning points missing"):
        read_points("")


# ------------------------------------------------------------------------------
# ngspice errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("band, vctrl, line", [
    (7, 1.5, "Error: measure  last  when(WHEN) : out of interval"),
    (2, 0.6, " meas tran peak max tank from=5.2e-09 to=1.7e-08 failed!"),
    (0, 0.3, "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-19"),
])
def test_ngspice_error_fails_its_point(band, vctrl, line):
    # the point's line is still there, with the old value of a failed measure
    text = after(EXTRACTED.read_text(), f"begin {band} {vctrl}", line)
    with pytest.raises(TuningError, match=f"band {band} vctrl {vctrl}: "):
        read_points(text)


@pytest.mark.parametrize("line", [
    "Error: measure  last  when(WHEN) : out of interval",
    " meas tran first when tank=0 rise=1 td=5n failed!",
])
def test_figures_after_a_failed_crossing_fail(line):
    # the crossing's measure kept an old value, so the point's figures are stale
    text = after(EXTRACTED.read_text(), "begin 6 1.5", line)
    with pytest.raises(TuningError, match="band 6 vctrl 1.5: the tank crossing failed"):
        read_points(text)


def test_failed_crossings_of_a_real_run_read_as_no_oscillation():
    # bands 0 and 1 at tt, with the tank shunted by 2 Ohm at 0.6 V, where its
    # ringing dies before the window and three crossings fail
    watch = Watch()
    points = [point for line in DAMPED.read_text().splitlines() if (point := watch.line(line))]
    assert [(point.band, point.vctrl) for point in points] == [
        (band, vctrl) for band in (0, 1) for vctrl in (0.3, 0.6, 0.9, 1.2, 1.5)]
    assert [(point.band, point.vctrl) for point in points if not point.oscillates] == [
        (0, 0.6), (0, 1.5), (1, 0.6), (1, 1.5)]
    assert points[1].kicked_v == pytest.approx(0.554087e-3)
    assert points[1].remaining_v == pytest.approx(1.12402e-10)
    assert points[1].freq_mhz is None
    assert points[2].freq_mhz == pytest.approx(2593.02)
    assert points[2].runs == 4
    with pytest.raises(TuningError, match="30 tuning points missing"):
        read_points(DAMPED.read_text())


@pytest.mark.parametrize("line", [
    " meas tran peak when tank=0 rise=3 td=5n failed!",
    "Error: measure  lowleft  when(WHEN) : out of interval",
    " meas tran last when out=0 rise=21 td=5n failed!",
])
def test_failed_measure_other_than_a_crossing_fails(line):
    text = dead(EXTRACTED.read_text(), 6, 1.5)
    text = after(text, "begin 6 1.5", line)
    with pytest.raises(TuningError, match="band 6 vctrl 1.5"):
        read_points(text)


def test_failed_crossing_before_the_points_fails():
    text = FAILED_CROSSINGS + "\n" + EXTRACTED.read_text()
    with pytest.raises(TuningError, match="before the first point"):
        read_points(text)


def test_point_printed_inside_another_point_fails():
    text = EXTRACTED.read_text().replace("begin 3 0.9", "begin 3 1.2", 1)
    with pytest.raises(TuningError, match="point band 3 vctrl 0.9 printed inside band 3 vctrl 1.2"):
        read_points(text)


def test_ngspice_error_before_the_points_fails():
    text = "Error: vvar: no such vector.\n" + EXTRACTED.read_text()
    with pytest.raises(TuningError, match="before the first point"):
        read_points(text)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def run(path):
    return subprocess.run([sys.executable, "-m", "measure.tuning", str(path)],
                          cwd=ROOT, capture_output=True, text=True)


def test_cli_figures():
    result = run(CASE)
    assert result.returncode == 0, result.stderr
    assert sum(line.endswith("  settled") for line in result.stdout.splitlines()) == 40
    values = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(values) == {"cover_margin_mhz", "cover_band", "vpk_min_v", "swing_min_mvpp",
                           "kvco_mhz_per_v", "vgs_peak_max_v", "fold_count", "span_min_mhz",
                           "step_max_mhz", "band0_top_mhz", "band7_bottom_mhz", "band4_mid_mhz",
                           "gate_offset_max_mv", "vctrl_offset_max_mv", "point_reruns"}
    assert float(values["cover_margin_mhz"]) == pytest.approx(25.0)
    assert values["cover_band"] == "5"
    assert float(values["kvco_mhz_per_v"]) == pytest.approx(125.0)
    assert float(values["span_min_mhz"]) == pytest.approx(150.0)
    assert float(values["step_max_mhz"]) == pytest.approx(45.0)
    assert float(values["band0_top_mhz"]) == pytest.approx(2600.0)
    assert float(values["band7_bottom_mhz"]) == pytest.approx(2435.0)
    assert float(values["band4_mid_mhz"]) == pytest.approx(2495.0)
    assert float(values["gate_offset_max_mv"]) == pytest.approx(4.65)
    assert float(values["vctrl_offset_max_mv"]) == pytest.approx(0.93)
    assert values["point_reruns"] == "7"


def test_cli_bad_logs_fail(tmp_path):
    assert run(tmp_path / "absent.log").returncode != 0
    broken = tmp_path / "broken.log"
    broken.write_text(replace(typical(), "point 1 0.6", "point 1 0.6 garbled"))
    assert run(broken).returncode != 0


@pytest.mark.parametrize("text", [
    after(EXTRACTED.read_text(), "begin 5 0.9", "Error: measure  peak  max : out of interval"),
    replace(typical(), "point 4 1.2", point(4, 1.2, 2532.5, tune=-1.4)),
])
def test_cli_prints_no_figure_from_a_failed_run(tmp_path, text):
    log = tmp_path / "failed.log"
    log.write_text(text)
    result = run(log)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "band" in result.stderr


def test_cli_prints_every_point_and_names_those_not_settled(tmp_path):
    text = dead(EXTRACTED.read_text(), 6, 1.5)
    text = replace(text, "point 2 0.6",
                   "point 2 0.6 2560.08 1.40782 1223.67 0.6704 -0.3668 0.977004 -3.1 2")
    log = tmp_path / "unsettled.log"
    log.write_text(text)
    result = run(log)
    assert result.returncode == 1
    lines = result.stdout.splitlines()
    assert len(lines) == 41
    assert "=" not in result.stdout
    assert lines[12].split()[:10] == ["2", "0.6", "2560.08", "1.4078", "1223.7", "0.67",
                                      "-0.367", "0.9770", "-3.10", "2"]
    assert lines[12].endswith("not settled: amplitude drift")
    assert lines[35].endswith("no oscillation: 486 mV after the kick, 3.15 mV at the end")
    assert sum(line.endswith("  settled") for line in lines) == 38
    assert "2 of 40 points not settled, 1 of them without oscillation" in result.stderr
    assert ("band 2 vctrl 0.6 (amplitude drift), band 6 vctrl 1.5 (no oscillation)"
            in result.stderr)
