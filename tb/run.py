#!/usr/bin/env python3
"""Icarus runs of the self-test controller: the planted-fault bench and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bist_memory_faults.txt"
CONTROLLER = ROOT / "rtl" / "hacsa_bist.sv"
MACRO = ROOT / "rtl" / "hacsa_macro.v"
FAULTY_MACRO = ROOT / "tb" / "hacsa_macro_faulty.sv"
BENCH = ROOT / "tb" / "hacsa_bist_tb.sv"
RESET_BENCH = ROOT / "tb" / "hacsa_bist_reset_tb.sv"

# reset test, in clock cycles
RESET_CYCLES = 4
AFTER_CYCLES = 16

# as numbered in tb/hacsa_macro_faulty.sv
KINDS = {
    "none": 0,
    "stuck_at": 1,
    "transition_up": 2,
    "transition_down": 3,
    "inversion_up": 4,
    "inversion_down": 5,
    "idempotent_up": 6,
    "idempotent_down": 7,
    "shared_word": 8,
    "double_write": 9,
}
CELL_KINDS = {"stuck_at", "transition_up", "transition_down"}
COUPLING_KINDS = {"inversion_up", "inversion_down", "idempotent_up", "idempotent_down"}
WORD_KINDS = {"shared_word", "double_write"}
VALUE_KINDS = {"stuck_at", "idempotent_up", "idempotent_down"}
WORDS = 128
BITS = 8

CASE_LINE = re.compile(
    r"case (\d+) (ok|miss) got (pass|fail|timeout|unknown) (\S+) (\S+) "
    r"(cycles \d+ reads \d+ writes \d+ violations \d+ handshake (?:ok|bad) user (?:ok|bad|-))$")
FAILURES_LINE = re.compile(r"failures = (\S*)$")
UNKNOWN_LINE = re.compile(r"unknown_outputs = (\S*)$")
EDGES_LINE = re.compile(r"edges = (\S*)$")


class RunError(Exception):
    pass


@dataclass
class Case:
    name: str
    kind: str
    aggressor: tuple
    victim: tuple
    value: int
    fail: bool
    address: int
    data: int

    def plan_line(self):
        """The case as the bench reads it, -1 for a field not used or not determined."""
        fields = [KINDS[self.kind], *self.aggressor, *self.victim, self.value,
                  int(self.fail), self.address, self.data]
        return " ".join(str(field) for field in fields)


def parse_place(text, with_bit, where):
    """ADDRESS.BIT for a cell, ADDRESS for a word, as (address, bit) with -1 for no bit."""
    match = re.fullmatch(r"(\d+)\.(\d+)" if with_bit else r"(\d+)", text)
    if not match:
        raise RunError(f"{where}: expected {'ADDRESS.BIT' if with_bit else 'ADDRESS'}, got {text!r}")
    address = int(match.group(1))
    bit = int(match.group(2)) if with_bit else -1
    if address >= WORDS or bit >= BITS:
        raise RunError(f"{where}: {text} is outside the 128 x 8 array")
    return (address, bit)


def parse_cases(text, source="cases"):
    cases = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{source} line {number}"
        fields = line.split(None, 8)
        if len(fields) < 9:
            raise RunError(f"{where}: expected 9 fields with a reason, got {len(fields)}")
        name, kind, aggressor, victim, value, verdict, address, data, _reason = fields

        if kind not in KINDS:
            raise RunError(f"{where}: unknown fault {kind!r}")
        if kind == "none":
            aggressor_place = victim_place = (-1, -1)
            if (aggressor, victim) != ("-", "-"):
                raise RunError(f"{where}: no fault takes no aggressor or victim")
        elif kind in CELL_KINDS:
            if aggressor != "-":
                raise RunError(f"{where}: {kind} takes no aggressor")
            aggressor_place = (-1, -1)
            victim_place = parse_place(victim, True, where)
        else:
            with_bit = kind in COUPLING_KINDS
            aggressor_place = parse_place(aggressor, with_bit, where)
            victim_place = parse_place(victim, with_bit, where)
            if aggressor_place == victim_place:
                raise RunError(f"{where}: aggressor and victim are the same")

        if kind in VALUE_KINDS:
            if value not in ("0", "1"):
                raise RunError(f"{where}: {kind} needs a value of 0 or 1, got {value!r}")
            value_number = int(value)
        elif value != "-":
            raise RunError(f"{where}: {kind} takes no value")
        else:
            value_number = -1

        if verdict == "pass":
            if (address, data) != ("-", "-"):
                raise RunError(f"{where}: a pass has no failing address or data")
            address_number = data_number = -1
        elif verdict == "fail":
            address_number = parse_place(address, False, where)[0]
            if data == "-":
                data_number = -1
            elif re.fullmatch(r"0x[0-9a-f]{2}", data):
                data_number = int(data, 16)
            else:
                raise RunError(f"{where}: expected data as 0xhh or -, got {data!r}")
        else:
            raise RunError(f"{where}: verdict must be pass or fail, got {verdict!r}")

        if any(case.name == name for case in cases):
            raise RunError(f"{where}: case {name} is listed twice")
        cases.append(Case(name, kind, aggressor_place, victim_place, value_number,
                          verdict == "fail", address_number, data_number))
    if not cases:
        raise RunError(f"{source}: no cases")
    return cases


def expected_text(case):
    if not case.fail:
        return "pass"
    data = "-" if case.data < 0 else f"0x{case.data:02x}"
    return f"fail {case.address} {data}"


def parse_bench(text, cases):
    """The bench's failure count and its misses, each as (name, message).
    Every case must have exactly one line, in order, and the count must agree with them."""
    results = []
    summaries = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("case "):
            match = CASE_LINE.match(line)
            if not match:
                raise RunError(f"garbled case line: {line!r}")
            results.append(match)
        elif line.startswith("failures"):
            summaries.append(line)
        elif line.startswith("error"):
            raise RunError(f"bench: {line}")

    if len(summaries) != 1:
        raise RunError(f"expected one failures line from the bench, got {len(summaries)}")
    summary = FAILURES_LINE.match(summaries[0])
    if not summary or not summary.group(1).isdigit():
        raise RunError(f"garbled summary line: {summaries[0]!r}")
    failures = int(summary.group(1))

    if len(results) != len(cases):
        raise RunError(f"expected {len(cases)} case lines, got {len(results)}")
    misses = []
    for index, (case, match) in enumerate(zip(cases, results)):
        if int(match.group(1)) != index:
            raise RunError(f"case line {index} is numbered {match.group(1)}")
        verdict, address, data = match.group(3, 4, 5)
        got = verdict if verdict != "fail" else f"fail {address} {data}"
        if match.group(2) == "ok":
            wanted = expected_text(case)
            if case.fail and case.data < 0:
                got = f"fail {address} -"
            if got != wanted:
                raise RunError(f"case {case.name}: the bench says ok for {got!r}, expected {wanted!r}")
        else:
            misses.append((case.name, f"expected {expected_text(case)}, got {got} ({match.group(6)})"))
    if failures != len(misses):
        raise RunError(f"the bench counts {failures} failures but lists {len(misses)} misses")
    return failures, misses


def parse_reset(text, edges):
    """Unknown output bits counted by one reset run, which must have checked every edge."""
    counts = [UNKNOWN_LINE.match(line.strip()) for line in text.splitlines()
              if line.strip().startswith("unknown_outputs")]
    checked = [EDGES_LINE.match(line.strip()) for line in text.splitlines()
               if line.strip().startswith("edges")]
    if len(counts) != 1 or len(checked) != 1:
        raise RunError(f"expected one unknown_outputs line and one edges line, got {len(counts)} and {len(checked)}")
    if not counts[0] or not counts[0].group(1).isdigit():
        raise RunError("garbled unknown_outputs line")
    if not checked[0] or not checked[0].group(1).isdigit():
        raise RunError("garbled edges line")
    if int(checked[0].group(1)) != edges:
        raise RunError(f"the reset test checked {checked[0].group(1)} edges, expected {edges}")
    return int(counts[0].group(1))


def work_folder():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "bist"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command, log, what):
    """Runs a tool with its output in log; a tool that is missing or fails stops the run."""
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True)
    except OSError as error:
        raise RunError(f"{what}: {error}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(f"{what} failed with exit code {result.returncode}, see {log}")
    return result.stdout


def bench():
    folder = work_folder()
    try:
        cases = parse_cases(CASES.read_text(), CASES.name)
    except OSError as error:
        raise RunError(f"cannot read the cases: {error}")
    plan = folder / "bist_plan.txt"
    plan.write_text("".join(case.plan_line() + "\n" for case in cases))

    program = folder / "bist_bench.vvp"
    run(["iverilog", "-g2012", "-o", program, "-s", "hacsa_bist_tb",
         CONTROLLER, MACRO, FAULTY_MACRO, BENCH], folder / "bist_bench_compile.log", "iverilog")
    output = run(["vvp", "-n", program, f"+plan={plan}"], folder / "bist_bench.log", "vvp")

    failures, misses = parse_bench(output, cases)
    for name, message in misses:
        print(f"miss: {name}: {message}", file=sys.stderr)
    print(f"failures = {failures}")


def reset():
    folder = work_folder()
    netlist = folder / "hacsa_bist_netlist.v"
    run(["yosys", "-q", "-l", folder / "bist_synth.log", "-p",
         f"read_slang {CONTROLLER}; synth -top hacsa_bist; write_verilog -noexpr -noattr {netlist}"],
        folder / "bist_synth_run.log", "yosys")
    data_folder = run(["yosys-config", "--datdir"], folder / "yosys_datdir.log", "yosys-config").strip()
    cells = Path(data_folder) / "simcells.v"
    if not cells.is_file():
        raise RunError(f"no Yosys simulation cells at {cells}")

    edges = 2 * (RESET_CYCLES + AFTER_CYCLES)
    total = 0
    for view, sources in (("rtl", [CONTROLLER]), ("netlist", [netlist, cells])):
        program = folder / f"bist_reset_{view}.vvp"
        run(["iverilog", "-g2012", "-o", program, "-s", "hacsa_bist_reset_tb", *sources, RESET_BENCH],
            folder / f"bist_reset_{view}_compile.log", f"iverilog ({view})")
        output = run(["vvp", "-n", program, f"+reset_cycles={RESET_CYCLES}", f"+after_cycles={AFTER_CYCLES}"],
                     folder / f"bist_reset_{view}.log", f"vvp ({view})")
        count = parse_reset(output, edges)
        print(f"{view}: {count} unknown output bits over {edges} edges", file=sys.stderr)
        total += count
    print(f"unknown_outputs = {total}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("test", choices=["bench", "reset"])
    arguments = parser.parse_args()
    try:
        if arguments.test == "bench":
            bench()
        else:
            reset()
    except RunError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
