#!/usr/bin/env python3
"""Splits the power bench's supply current by block: reruns a power run's deck with a zero-volt
source in the supply of each block and group of devices, and prints the average power of each."""

import os
import re
import shutil
import subprocess
import sys

WINDOW = "from=43n to=243n"   # the power bench's ten measured cycles
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hs\n"

# instances of the macro, by name prefix
MACRO = [("xcontrol", "control"), ("xrow", "row decoder"), ("xcolumn_decoder", "column decoder"),
         ("xlatch_", "input latches"), ("xdata_gate", "write data gates"), ("xperiph", "periphery"), ("xcolumn", "array"), ("xwl_load", "array")]
# instances of one bit's periphery
PERIPH = [("xprecharge_dl", "data-line precharge"), ("xprecharge", "bitline precharges"),
          ("xsense", "sense amplifier, SR latch and Q"), ("xwrite", "write driver"), ("xcolmux", "column switch")]
# devices of the control block, by the name after xp_, xn_ or xc_
CONTROL = [("tracking", "replica column and its trip"), ("fixed_wlon", "CSEN"), ("replica_wl_b", "PCHB"), ("replica_cs", "column-select replica"), ("replica_sel", "column-select replica"),
           ("replica_m", "column-select replica"), ("replica_a", "column-select replica"),
           ("replica_mid_cs", "column-select replica"), ("replica", "word-line replica"), ("dpchb", "DPCHB"),
           ("pchb", "PCHB"), ("lclk", "LCLK"), ("row", "LCLK"), ("bit", "LCLK"), ("clk", "clock buffers"),
           ("wlen", "WLEN"), ("wen", "WEN"), ("csen", "CSEN"), ("read", "strobe chain"), ("strobe", "strobe chain"),
           ("sae", "SAE"), ("cut", "read cut and WLON"), ("wlon", "read cut and WLON"), ("latch", "CE and WE latches")]


class SplitError(Exception):
    pass


def label(table, name):
    for prefix, group in table:
        if name.startswith(prefix):
            return group
    raise SplitError(f"no group for {name}")


def supply_of(group):
    return "vdd_" + re.sub(r"\W+", "_", group)


def resupply(line, supply):
    return " ".join(supply if token == "vdd" else token for token in line.split())


def split_subckt(text, name, table, strip_prefix=False):
    """Give each group of a subcircuit's instances its own supply behind a zero-volt source."""
    found = re.search(rf"(\.subckt {name} [^\n]*\n)(.*?)(\n\.ends)", text, re.S)
    if not found:
        raise SplitError(f"no subcircuit {name}")
    groups, body = [], []
    for line in found.group(2).split("\n"):
        if line.startswith("x"):
            key = re.sub(r"^x([pnc]_)?", "", line.split()[0]) if strip_prefix else line.split()[0]
            group = label(table, key)
        else:
            body.append(line)
            continue
        if group not in groups:
            groups.append(group)
        body.append(resupply(line, supply_of(group)))
    sources = "".join(f"vsplit_{supply_of(g)} vdd {supply_of(g)} 0\n" for g in groups)
    return text.replace(found.group(0), found.group(1) + sources + "\n".join(body) + found.group(3)), groups


def main(argv):
    if len(argv) != 3:
        print("usage: power_split.py POWER_RUN_FOLDER WORK_FOLDER", file=sys.stderr)
        return 2
    source, work = argv[1], argv[2]
    try:
        shutil.rmtree(work, ignore_errors=True)
        shutil.copytree(source, work)
        deck = open(os.path.join(work, "run.sp")).read()
        cells = open(os.path.join(work, "cells.spice")).read()
        deck, macro = split_subckt(deck, "hacsa_macro", MACRO)
        cells, periph = split_subckt(cells, "hacsa_periph", PERIPH)
        cells, control = split_subckt(cells, "hacsa_control", CONTROL, strip_prefix=True)
    except (OSError, SplitError) as error:
        print(f"power_split: {error}", file=sys.stderr)
        return 1
    probes = [("total", "i(vmacro)")]
    # The drawn periphery's extracted netlist is flat, so it is one group.
    split_further = ["control"] + (["periphery"] if periph else [])
    probes += [(g, f"i(v.xm.vsplit_{supply_of(g)})") for g in macro if g not in split_further]
    probes += [(g, f"i(v.xm.xperiph{b}.vsplit_{supply_of(g)})") for g in periph for b in range(8)]
    probes += [(g, f"i(v.xm.xcontrol.vsplit_{supply_of(g)})") for g in control]
    measures = [f"meas tran split{k} avg {expression} {WINDOW}" for k, (_, expression) in enumerate(probes)]
    control_lines = [".control", "tran 50p 243n 0 400p", "let supply = v(vdd_macro)[0]"] + measures
    control_lines += [f'echo "split{k} = $&split{k}"' for k in range(len(probes))] + [".endc"]
    deck = re.sub(r"\.control.*?\.endc", "\n".join(control_lines), deck, flags=re.S)
    deck = re.sub(r"^\.save .*$", "", deck, flags=re.M)
    with open(os.path.join(work, "split.sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(work, "cells.spice"), "w") as handle:
        handle.write(cells)
    with open(os.path.join(work, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    run = subprocess.run(["ngspice", "-b", "split.sp"], cwd=work, capture_output=True, text=True)
    values = dict(re.findall(r"^split(\d+) = (\S+)$", run.stdout, re.M))
    if run.returncode or len(values) != len(probes):
        print(f"power_split: ngspice failed or printed {len(values)} of {len(probes)} figures; see {work}",
              file=sys.stderr)
        return 1
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    # the bench's source drives current out of its positive node, the split sources into theirs
    power = {}
    for k, (name, _) in enumerate(probes):
        sign = -1 if name == "total" else 1
        power[name] = power.get(name, 0.0) + sign * float(values[str(k)]) * vdd * 1e6
    total = power.pop("total")
    blocks = sum(power.values())
    print("| Block | Power (uW) |\n|---|---|")
    for name, power in sorted(power.items(), key=lambda row: -row[1]):
        print(f"| {name} | {power:.1f} |")
    print(f"| sum of the blocks | {blocks:.1f} |")
    print(f"| macro supply | {total:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
