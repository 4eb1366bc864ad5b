#!/usr/bin/env python3
"""Run each block's shortest bench at the corner crossings and tabulate its figures."""

import argparse
import csv
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "scripts/crossings.toml"
OUT = Path("build/crossings")
TABLE = Path("build/crossings.md")

# name: (corner, temperature in C, supply in V)
CROSSINGS = {
    "ss_cold_low": ("ss", -40, 1.62),
    "ff_hot_low": ("ff", 125, 1.62),
    "ff_hot_high": ("ff", 125, 1.98),
    "ss_hot_low": ("ss", 125, 1.62),
    "ff_rc_high": ("ff_rc_high", -40, 1.98),
    "ss_rc_low": ("ss_rc_low", -40, 1.62),
}

EVERY = ["ss_cold_low", "ff_hot_low", "ff_hot_high", "ff_rc_high", "ss_rc_low"]

# shortest bench of each block, in the order of the table
BENCHES = {
    "snm": EVERY,
    "write_margin": EVERY,
    "sense": EVERY,
    "control": EVERY,
    "access": EVERY,
    "function_50mhz": ["ff_hot_high", "ss_hot_low"],
}

PRINTED = re.compile(r"^(\w+) = (\S+)$")
VERDICT = re.compile(r"^row (\w+), (met|missed)\b")


def load_config(path, seen=None):
    seen = seen if seen is not None else set()
    path = Path(path)
    if path in seen:
        return {"spec": [], "corner": [], "bench": []}
    seen.add(path)
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {key: list(data.get(key, [])) for key in ("spec", "corner", "bench")}
    includes = data.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        part = load_config(include, seen)
        for key in merged:
            merged[key].extend(part[key])
    return merged


def judged_rows(config, bench):
    # Rows under mismatch are left out because the crossings run without samples.
    return [row for row in config["spec"]
            if row["figure"].split(".")[0] == bench and "samples" not in row]


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    text = " and ".join(parts)
    return f"{text} (stretch)" if row.get("stretch") else text


def deck_present(config, bench):
    for entry in config["bench"]:
        if entry["name"] == bench:
            deck = entry.get("deck")
            return deck is None or Path(deck).is_file(), deck
    return False, None


def run_one(bench, crossing, config):
    corner, temperature, supply = CROSSINGS[crossing]
    folder = OUT / bench / crossing
    result = {"bench": bench, "crossing": crossing, "folder": folder, "figures": [],
              "problems": [], "cpu_s": 0.0}

    present, deck = deck_present(config, bench)
    if not present:
        result["problems"].append(f"deck {deck or 'entry'} for {bench} is missing, not run")
        return result

    folder.parent.mkdir(parents=True, exist_ok=True)
    log_path = folder.parent / f"{crossing}.log"
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, bench, "--corner", corner,
               "--at", f"temp={temperature}", "--at", f"vdd={supply}",
               "--samples", "0", "-j", "1", "--out", str(folder)]
    result["command"] = " ".join(command)
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    result["cpu_s"] = usage.ru_utime + usage.ru_stime

    # signoff exits 1 for a missed row too, so a run counts as run when every row has a verdict
    verdicts = {}
    for line in log_path.read_text().splitlines():
        match = VERDICT.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2)
    if process.returncode not in (0, 1):
        result["problems"].append(f"signoff sim exited with {process.returncode}")

    values = {}
    values_path = folder / "spec" / "values.csv"
    if values_path.is_file():
        with open(values_path) as handle:
            for entry in csv.DictReader(handle):
                values[entry["row"]] = entry["value"]

    judged = set()
    for row in judged_rows(config, bench):
        name = row["name"]
        figure = row["figure"].split(".", 1)[1]
        judged.add(figure)
        if name not in values or name not in verdicts:
            result["problems"].append(f"no value for row {name}")
            continue
        result["figures"].append({"figure": figure, "row": name, "value": values[name],
                                  "limit": limit_text(row), "result": verdicts[name]})

    # figures that no row judges, from the deck's own printout
    points = sorted(path for path in (folder / "spec" / bench).glob("*/run.log")
                    if "_sample_" not in path.parent.name)
    if not points:
        result["problems"].append("no run log")
    for path in points:
        for line in path.read_text(errors="replace").splitlines():
            match = PRINTED.match(line.strip())
            if match and match.group(1) not in judged:
                result["figures"].append({"figure": match.group(1), "row": "", "value": match.group(2),
                                          "limit": "no row", "result": ""})
    return result


def value_text(value):
    try:
        return f"{float(value):.4g}"
    except ValueError:
        return value


def write_table(results, argv):
    lines = ["# Hacsa corner crossings", ""]
    lines.append(f"Made by `python3 scripts/crossings.py {' '.join(argv)}` with the configuration "
                 f"{CONFIG}, one `signoff sim` run a bench and crossing, without mismatch samples. "
                 f"Each run is in {OUT}/BENCH/CROSSING, with its printout in CROSSING.log beside it.")
    lines += ["", "| Crossing | Corner | Temperature (C) | Supply (V) |", "|---|---|---|---|"]
    used = [name for name in CROSSINGS if any(result["crossing"] == name for result in results)]
    for name in used:
        corner, temperature, supply = CROSSINGS[name]
        lines.append(f"| {name} | {corner} | {temperature} | {supply} |")

    lines += ["", "| Bench | Crossing | Figure | Value | Limit | Row | Result |", "|---|---|---|---|---|---|---|"]
    for result in results:
        for figure in result["figures"]:
            lines.append(f"| {result['bench']} | {result['crossing']} | {figure['figure']} | "
                         f"{value_text(figure['value'])} | {figure['limit']} | {figure['row']} | "
                         f"{figure['result']} |")

    lines += ["", "| Bench | Crossing | Run | CPU (s) |", "|---|---|---|---|"]
    for result in results:
        state = "; ".join(result["problems"]) if result["problems"] else "ran"
        lines.append(f"| {result['bench']} | {result['crossing']} | {state} | {result['cpu_s']:.1f} |")
    TABLE.parent.mkdir(parents=True, exist_ok=True)
    TABLE.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", action="append", choices=list(BENCHES),
                        help="run only this bench (repeatable)")
    parser.add_argument("--crossing", action="append", choices=list(CROSSINGS),
                        help="run only this crossing (repeatable)")
    parser.add_argument("-j", "--jobs", type=int, default=1, help="signoff sim runs at once")
    arguments = parser.parse_args()

    config = load_config(CONFIG)
    jobs = [(bench, crossing) for bench in (arguments.bench or BENCHES)
            for crossing in BENCHES[bench]
            if not arguments.crossing or crossing in arguments.crossing]

    with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        results = list(pool.map(lambda job: run_one(job[0], job[1], config), jobs))

    write_table(results, sys.argv[1:])
    failed = [result for result in results if result["problems"]]
    for result in results:
        state = "; ".join(result["problems"]) if result["problems"] else "ran"
        print(f"{result['bench']} {result['crossing']}: {state}")
    print(f"table in {TABLE}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
