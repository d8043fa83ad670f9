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

FIGURE = re.compile(r"([A-Za-z_][A-Za-z0-9_]*)=(-?[0-9.eE+-]+(?:\.\.-?[0-9.eE+-]+)?)")


def crossings():
    config = tomllib.loads((ROOT / CONFIG).read_text())
    return [(corner["name"], corner) for corner in config["corner"]]


def run(bench, corner):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    figures, rows = {}, []
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}:"):
            figures = dict(FIGURE.findall(line.split(":", 1)[1]))
        elif line.startswith("row "):
            rows.append(line.strip())
    if result.returncode != 0 or not figures:
        tail = " ".join(text.strip().splitlines()[-3:])
        return dict(failed=f"run failed (exit {result.returncode}): {tail}", rows=rows)
    return dict(figures=figures, rows=rows)


def table(bench, about, results, names):
    keys = []
    for name in names:
        for key in results[name].get("figures", {}):
            if key not in keys and not re.fullmatch(r"[a-z]+[0-9]*_?(low|mid|high|end|v)?", key) or key.endswith(("_pct", "_ua", "_v", "_ns", "_us", "_na")):
                if key not in keys:
                    keys.append(key)
    lines = [bench, "-" * len(bench), "", f"The {bench} bench shows the {about}.", ""]
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - Crossing"]
    lines += [f"     - {key}" for key in keys]
    for name in names:
        result = results[name]
        lines.append(f"   * - {name}")
        if "failed" in result:
            lines.append(f"     - {result['failed']}")
            lines += ["     -"] * (len(keys) - 1)
            continue
        lines += [f"     - {result['figures'].get(key, '')}" for key in keys]
    misses = [row for name in names for row in results[name]["rows"] if "missed" in row]
    lines.append("")
    if misses:
        lines.append("Rows that signoff sim reported as missed at these crossings:")
        lines.append("")
        lines += [f"- {row}" for row in misses]
    else:
        lines.append("signoff sim reported no missed row for this bench at these crossings.")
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
             f"``make crossings`` on {datetime.date.today().isoformat()} on the netlists that this configuration",
             "names. Failed runs are listed as failures. The crossings are given in the table below.", "",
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
