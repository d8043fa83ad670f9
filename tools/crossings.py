#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# crossings.py  Block benches at the corner crossings
# ----------------------------------------------------------------------------

import argparse
import datetime
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "tools/crossings.toml"
REPORT = ROOT / "doc" / "crossings.rst"

# Benches run at each crossing, with what each shows
BENCHES = [
    ("block_ladder", "ladder peak sum over 2.0 to 3.6 V, with the mirror as its load"),
    ("block_mirror", "PMOS mirror ratio at 0.5, 1 and 3 uA and its output conductance"),
    ("block_sinks", "sink ratio to the reference and compliance"),
    ("block_pd", "PD buffer levels, stress on its loads and both edges"),
    ("pd_sweep", "whole macro's largest supply current as PD ramps slowly between the rails"),
    ("function", "whole macro after power-up and a power-down cycle"),
    ("linereg", "whole macro over VDD from 2.0 to 3.6 V"),
    ("compliance", "whole macro, each output from 0.6 V to VDD"),
    ("headroom", "saturation margins, schematic device parameters"),
]

UNITS = ("_pct", "_ua", "_na", "_v", "_ns", "_us", "_um")
FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(-?[0-9.eE+-]+(?:\.\.-?[0-9.eE+-]+)?)")


def crossings():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [(corner["name"], corner) for corner in config["corner"]]


def run(bench, corner):
    """Figures of one bench at one crossing, a dict per condition printed
    (the crossing itself, and each `at` combination a row asks for)."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    conditions, rows = {}, []
    for line in text.splitlines():
        head, _, body = line.partition(": ")
        if head == f"{bench} {corner}" or head.startswith(f"{bench} {corner} "):
            label = corner + head[len(f"{bench} {corner}"):]
            conditions[label] = dict(FIGURE.findall(body))
        elif line.startswith("row "):
            rows.append(line.strip())
    if not conditions or not all(conditions.values()):
        tail = " ".join(text.strip().splitlines()[-3:])
        return dict(failed=f"run failed (exit {result.returncode}): {tail}", rows=rows)
    return dict(conditions=conditions, rows=rows)


def table(bench, about, results, names):
    keys = []
    for name in names:
        for figures in results[name].get("conditions", {}).values():
            keys += [key for key in figures if key.endswith(UNITS) and key not in keys]
    lines = [bench, "-" * len(bench), "", f"The {bench} bench gives the {about}.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {key}" for key in keys]
    for name in names:
        result = results[name]
        if "failed" in result:
            lines.append(f"   * - {name}")
            lines.append(f"     - {result['failed']}")
            lines += ["     -"] * (len(keys) - 1)
            continue
        for label, figures in result["conditions"].items():
            lines.append(f"   * - {label}")
            lines += [f"     - {figures.get(key, '')}" for key in keys]
    misses = [row for name in names for row in results[name]["rows"] if "missed" in row]
    lines.append("")
    if misses:
        lines.append("signoff sim judged these rows missed at the crossings:")
        lines.append("")
        lines += [f"- {row}" for row in misses]
    else:
        lines.append("signoff sim judged no row missed for this bench at the crossings.")
    lines.append("")
    return lines


def main():
    parser = argparse.ArgumentParser(description="Run the block benches at the corner crossings.")
    parser.add_argument("--jobs", type=int, default=4, help="signoff sim runs at once")
    args = parser.parse_args()
    corners = crossings()
    names = [name for name, _ in corners]
    jobs = [(bench, name) for bench, _ in BENCHES for name in names]

    # Runs of one bench share signoff's run folder, so a bench's crossings
    # run one after another and only different benches run at once.
    def bench_runs(bench):
        return {(bench, name): run(bench, name) for name in names}

    outcomes = {}
    with ThreadPoolExecutor(args.jobs) as pool:
        for found in pool.map(bench_runs, [bench for bench, _ in BENCHES]):
            outcomes.update(found)

    lines = [".. " + "-" * 76, ".. crossings.rst  Block benches at the corner crossings", ".. " + "-" * 76,
             ".. Written by tools/crossings.py (make crossings); rerun it rather than editing.", "",
             "========================", "NENLAD corner crossings", "========================", "",
             f"Every figure below was printed by ``signoff sim {CONFIG} BENCH --corner NAME``, run by",
             f"``make crossings`` on {datetime.date.today().isoformat()} on the schematic netlists, with every",
             "figure whose name carries a unit. A run that gave no figure is listed as failed with the",
             "last lines it printed. signoff sim judges every row of the configuration whose figure",
             "the bench prints, also rows that the specification binds at one corner only",
             "(nominal_output at typical, compliance at slow and 2.0 V), and its `at` entries replace",
             "the crossing's own temperature or supply in the rows marked with them. The crossings",
             "are given in the table below.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Crossing", "     - Process", "     - Passives",
             "     - VDD (V)", "     - Temperature (C)"]
    for name, corner in corners:
        lines += [f"   * - {name}", f"     - {corner['process']}", f"     - {corner.get('res', 'typ')}",
                  f"     - {corner['vdd']}", f"     - {corner['temp']}"]
    lines.append("")
    for bench, about in BENCHES:
        results = {name: outcomes[(bench, name)] for name in names}
        lines += table(bench, about, results, names)
    REPORT.write_text("\n".join(lines))
    failed = [job for job, outcome in outcomes.items() if "failed" in outcome]
    print(f"{len(jobs) - len(failed)} of {len(jobs)} runs gave figures; report in {REPORT.relative_to(ROOT)}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
