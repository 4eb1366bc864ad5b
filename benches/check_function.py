#!/usr/bin/env python3
"""Counts the function bench's errors from its waveforms: wrong bits, word-line and
column-select breaches, Q changes outside their read, and cells or latches that lost
their initial state."""

import json
import os
import sys

import numpy

ACCESS_NS = 4.5      # Q must have settled this long after a read's rising edge
TAIL_NS = 1.5        # word lines and column selects may lag the falling edge by this much
LEAD_NS = 0.2        # and must stay down until this long after the next rising edge


class BenchDataError(Exception):
    pass


def read_waves(path):
    """wrdata output with one time column and a header of vector names."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if len(header) < 2:
                raise BenchDataError(f"{path}: no header")
            columns = {name: [] for name in header}
            for number, line in enumerate(handle, start=2):
                fields = line.split()
                if len(fields) != len(header):
                    raise BenchDataError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
                try:
                    values = [float(f) for f in fields]
                except ValueError:
                    raise BenchDataError(f"{path}:{number}: not a number")
                for name, value in zip(header, values):
                    columns[name].append(value)
    except OSError as error:
        raise BenchDataError(str(error))
    if not columns[header[0]]:
        raise BenchDataError(f"{path}: no data")
    columns["time"] = columns.pop(header[0])
    return {name: numpy.array(values) for name, values in columns.items()}


def read_init(path):
    """Lines 'v(node)[k] = value' printed by ngspice at the first time point 100 ps into the run."""
    values = {}
    try:
        with open(path) as handle:
            for line in handle:
                if not line.strip():
                    continue
                if "=" not in line:
                    raise BenchDataError(f"{path}: unexpected line {line.strip()!r}")
                name, _, value = line.partition("=")
                name = name.strip()
                if name.startswith("time"):
                    continue
                if not name.endswith("[k]"):
                    raise BenchDataError(f"{path}: unexpected line {line.strip()!r}")
                try:
                    values[name[:-3]] = float(value)
                except ValueError:
                    raise BenchDataError(f"{path}: not a number in {line.strip()!r}")
    except OSError as error:
        raise BenchDataError(str(error))
    return values


def window(times, start, stop):
    return slice(numpy.searchsorted(times, start), numpy.searchsorted(times, stop, side="right"))


def above(trace, times, start, stop, threshold):
    part = trace[window(times, start, stop)]
    return bool(part.size and part.max() > threshold)


def level_at(trace, times, when, threshold):
    index = numpy.searchsorted(times, when)
    if index >= len(times):
        raise BenchDataError(f"no sample at {when * 1e9:.2f} ns")
    return int(trace[index] > threshold)


def count_errors(plan, waves, init):
    times = waves["time"]
    for name in plan["word_lines"] + plan["selects"] + plan["outputs"] + [plan["supply"]]:
        if name not in waves:
            raise BenchDataError(f"waveform {name} missing")
    supply = float(numpy.median(waves[plan["supply"]]))
    half = supply / 2
    rises = [r * 1e-9 for r in plan["rise_ns"]]
    high = plan["high_ns"] * 1e-9
    tail, lead, access = TAIL_NS * 1e-9, LEAD_NS * 1e-9, ACCESS_NS * 1e-9
    if times[-1] < rises[-1] - 1e-10:
        raise BenchDataError("run ended before the last cycle")
    errors = {"init": 0, "word_line": 0, "select": 0, "wrong_bit": 0, "q_change": 0}

    # initial state
    for entry in plan["init_nodes"]:
        name = f"v({entry['node']})"
        if name not in init:
            raise BenchDataError(f"initial value of {name} missing")
        if int(init[name] > half) != entry["level"]:
            errors["init"] += 1

    # word lines and column selects, cycle by cycle
    for k, cycle in enumerate(plan["cycles"]):
        rise, fall, next_rise = rises[k], rises[k] + high, rises[k + 1]
        groups = (("word_line", plan["word_lines"], cycle["address"] >> 2),
                  ("select", plan["selects"], cycle["address"] & 3))
        for kind, names, selected in groups:
            for index, name in enumerate(names):
                trace = waves[name]
                if cycle["ce"]:
                    up = above(trace, times, rise, fall + tail, half)
                    if up != (index == selected):
                        errors[kind] += 1
                    if above(trace, times, fall + tail, next_rise + lead, half):
                        errors[kind] += 1
                elif above(trace, times, rise + lead, next_rise + lead, half):
                    errors[kind] += 1

    # read data, and Q held between reads
    memory = {}
    for key, value in plan["initial"].items():
        memory[tuple(int(x) for x in key.split(","))] = value
    reads = []
    for k, cycle in enumerate(plan["cycles"]):
        if not cycle["ce"]:
            continue
        row, column = cycle["address"] >> 2, cycle["address"] & 3
        if cycle["we"]:
            for bit in range(len(plan["outputs"])):
                memory[(bit, column, row)] = cycle["data"] >> bit & 1
        else:
            reads.append(k)
            for bit, name in enumerate(plan["outputs"]):
                if cycle["checked"] >> bit & 1:
                    expected = memory.get((bit, column, row))
                    if expected is None:
                        raise BenchDataError(f"cycle {k} reads bit {bit} of a cell never set")
                    if level_at(waves[name], times, rises[k] + access, half) != expected:
                        errors["wrong_bit"] += 1
    for n, k in enumerate(reads):
        start = rises[k] + access
        stop = rises[reads[n + 1]] if n + 1 < len(reads) else times[-1]
        for name in plan["outputs"]:
            trace = waves[name]
            held = level_at(trace, times, start, half)
            levels = trace[window(times, start, stop)] > half
            if numpy.any(levels != bool(held)):
                errors["q_change"] += 1
    return errors


def main(argv):
    if len(argv) != 2:
        print("usage: check_function.py PLAN", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(argv[1]) as handle:
            plan = json.load(handle)
        waves = read_waves(os.path.join(folder, "function_waves.txt"))
        init = read_init(os.path.join(folder, "function_init.txt"))
        errors = count_errors(plan, waves, init)
    except (BenchDataError, OSError, ValueError, KeyError) as error:
        print(f"check_function: {error}", file=sys.stderr)
        return 1
    for kind, count in errors.items():
        print(f"{kind}_errors = {count}")
    print(f"errors = {sum(errors.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
