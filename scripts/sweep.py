# ------------------------------------------------------------------------------
# sweep.py   benches at crossings or in mismatch, recorded
# ------------------------------------------------------------------------------
"""Runs signoff sim on benches/crossings.toml, on the extracted core, and
writes its verdicts and values as a document, failures included, with the
command that made it."""

import argparse
import csv
import re
import shlex
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "benches/crossings.toml"


def markdown_rows(path):
    rows = []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and not set("".join(cells)) <= set("-: "):
            rows.append(cells)
    if len(rows) < 2:
        raise SystemExit(f"sweep: {path} holds no rows")
    return rows


def rst_table(rows):
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)).rstrip(), rule]
    for row in rows[1:]:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def value_rows(path):
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    if not records:
        raise SystemExit(f"sweep: {path} holds no values")
    places = sorted({record["where"] for record in records})
    names = list(dict.fromkeys(record["row"] for record in records))
    table = {(record["row"], record["where"]): record["value"] for record in records}
    rows = [["Row"] + places]
    for name in names:
        rows.append([name] + [table.get((name, place), "none") for place in places])
    return rows


FIGURE = re.compile(r"^\s*(\w+) = ([-+0-9.eE]+)\s*$")
COLUMNS = 6
LOGS = ("run.log", "post.log", "command.log")


def run_figures(spec):
    """Figures that each bench run printed, and the message of each run that
    printed none, read from the runs' own logs: a deck's run.log and its
    post-processing's post.log, or a command bench's command.log."""
    benches = {}
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        logs = [folder / name for name in LOGS if (folder / name).exists()]
        if not logs:
            continue
        figures, messages = {}, []
        for log in logs:
            for line in log.read_text().splitlines():
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
                elif line.startswith(f"{folder.parent.name}:") or " failed" in line:
                    messages.append(line.strip())
        benches.setdefault(folder.parent.name, {})[folder.name] = (figures, messages)
    return benches


def figure_tables(benches):
    lines = []
    for bench, runs in benches.items():
        places = list(runs)
        names = list(dict.fromkeys(name for figures, _ in runs.values() for name in figures))
        lines += [f"The table below gives the {bench} bench's figures.", ""]
        for start in range(0, len(places), COLUMNS):
            chunk = places[start:start + COLUMNS]
            rows = [["Figure"] + chunk]
            rows += [[name] + [runs[place][0].get(name, "none") for place in chunk] for name in names]
            lines += rst_table(rows) + [""]
        for place in places:
            for message in runs[place][1]:
                lines.append(f"At {place}: ``{message}``")
                lines.append("")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/sweep.py")
    parser.add_argument("--title", required=True)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", required=True)
    parser.add_argument("--doc", required=True)
    parser.add_argument("--reuse", action="store_true",
                        help="write the document from the last run in --out")
    arguments = parser.parse_args(argv)

    command = (["signoff", "sim", CONFIG] + arguments.benches.split(",")
               + ["--corner", arguments.corners, "--samples", str(arguments.samples),
                  "-j", str(arguments.jobs), "--out", arguments.out])
    out = ROOT / arguments.out
    if arguments.reuse:
        if not (out / "sweep.log").exists():
            raise SystemExit(f"sweep: no earlier run in {arguments.out} to reuse")
        timing = out / "elapsed.txt"
        elapsed = float(timing.read_text()) if timing.exists() else None
        run = subprocess.CompletedProcess(command, 0, (out / "sweep.log").read_text(), "")
    else:
        start = time.time()
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        elapsed = time.time() - start
        out.mkdir(parents=True, exist_ok=True)
        (out / "sweep.log").write_text(run.stdout + run.stderr)
        (out / "elapsed.txt").write_text(f"{elapsed:.0f}\n")

    table = out / "spec" / "table.md"
    values = out / "spec" / "values.csv"
    if not table.exists() or not values.exists():
        print(run.stdout + run.stderr, file=sys.stderr)
        raise SystemExit(f"sweep: signoff sim left no table (exit {run.returncode})")
    verdicts = markdown_rows(table)
    failed = [row[0] for row in verdicts[1:] if not row[-1].startswith("met")]

    name = Path(arguments.doc).name
    title = f"NatTankVCO {arguments.title}"
    lines = [
        ".. " + "-" * 78,
        f".. {name}   {arguments.title}, generated by scripts/sweep.py",
        ".. " + "-" * 78,
        "",
        "=" * len(title),
        title,
        "=" * len(title),
        "",
        "1 Runs",
        "------",
        "",
        "This document is generated by ``scripts/sweep.py``, which ran the",
        "command below from the project root. "
        + (f"It took {elapsed / 60:.1f} minutes of wall time." if elapsed is not None
           else "Its wall time was not recorded."),
        "",
        "::",
        "",
        "   " + shlex.join(command),
        "",
        f"Benches {', '.join(arguments.benches.split(','))} ran at "
        f"{', '.join(arguments.corners.split(','))}"
        + (f", with {arguments.samples} mismatch samples for the rows that have them."
           if arguments.samples else ", without mismatch samples."),
        "The rows are the plan's budgets from ``benches/crossings.toml``, not the",
        "specification's rows. Every figure is from the extracted core (the",
        "merged extraction of ``make extract``, with the gate and channel",
        "resistance that it adds) with the coil model, the buffer and",
        "the bias block on their schematics, because the core's schematic no longer",
        "carries estimated wires. Each run's cells.spice names the core as extracted",
        "by the project; signoff's status column reads \"on the schematic\" because",
        "the other blocks are schematics.",
        "",
        "2 Verdicts",
        "----------",
        "",
        ("Every row was met." if not failed else
         f"{len(failed)} rows were not met: {', '.join(failed)}.") + " The table below gives",
        "each row's worst figure, where it fell and its verdict.",
        "",
    ]
    lines += rst_table(verdicts)
    lines += [
        "",
        "3 Values",
        "--------",
        "",
        "The table below gives every value that the rows judged, for each corner",
        "and sample.",
        "",
    ]
    lines += rst_table(value_rows(values))
    lines += [
        "",
        "4 Figures by run",
        "----------------",
        "",
        "A run whose summary stops (a point not settled, a start-up not reached)",
        "leaves its bench's rows unmeasured above. The tables below give what each",
        "run printed in its own log, and the message of each run that stopped.",
        "",
    ]
    lines += figure_tables(run_figures(out / "spec"))
    (ROOT / arguments.doc).write_text("\n".join(lines) + "\n")
    print(f"sweep: wrote {arguments.doc}, {len(failed)} rows not met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
