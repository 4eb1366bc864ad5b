#!/usr/bin/env python3
"""Mismatch weights of the read window's timing path, from one access run of signoff.

For each device of the control block's read window (the clock buffers, WLEN, the read NAND and the
strobe chain, SAE, the fixed cut and WLON, CSEN and the replica column with its trip) the access
deck is rerun to its first read's strobe with that device's threshold moved by SHIFT_MV the weak
way, through a source in series with its gate. The split at the strobe (DL - DLB of the far bit at
SAE's 50% point) gives the device's sensitivity, and the kit's mismatch law its threshold sigma;
their product is its weight, the split sigma that the device alone would cause.

    python3 scripts/window_sensitivity.py RUN_FOLDER WORK_FOLDER [-j JOBS]

RUN_FOLDER is a signoff run folder of the access bench (run.sp and cells.spice), WORK_FOLDER is
emptied and filled with one deck a variant. A table in Markdown goes to standard output.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import kit  # noqa: E402
from power_split import SPICEINIT  # noqa: E402  the settings of signoff's runs, as the power split uses

SHIFT_MV = 20.0
FIRST_READ_NS = 10.0   # the access bench's first read, at its source clock edge
STOP_NS = 12.5         # past that read's strobe at every corner

# devices of the read window in hacsa_control, by name
WINDOW = re.compile(r"^x[pn]_(clkib|clki|wlen\w*|csen\w*|read\w*|cut\w*|wlon\w*|tracking\w*|fixed_wlon|"
                    r"strobe\w*|sae)$")
# subcircuits whose every device is in the window, and how many instances of each the macro has
SHARED = {"hacsa_strobe_stage": 2, "hacsa_replica_cell": 2}
DEVICE = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\s+(.*)$")
SPLIT = re.compile(r"^split_at_strobe_mv = (\S+)", re.M)


class SensitivityError(Exception):
    pass


def subcircuits(text):
    """{name: (start line, end line)} of the .subckt blocks of a netlist's lines."""
    found, start, name = {}, None, None
    for number, line in enumerate(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            start, name = number, words[1]
        elif words and words[0].lower() == ".ends" and name:
            found[name] = (start, number)
            start, name = None, None
    return found


def window_devices(cells):
    """(subcircuit, line number, device name, kind, w, l, instances) of every device in the window."""
    blocks = subcircuits(cells)
    chosen = []
    for block, (start, end) in blocks.items():
        shared = SHARED.get(block)
        if block != "hacsa_control" and not shared:
            continue
        for number in range(start + 1, end):
            match = DEVICE.match(cells[number])
            if not match:
                continue
            name = match.group(1)
            if block == "hacsa_control" and not WINDOW.match(name):
                continue
            params = dict(re.findall(r"(\w+)=(\S+)", match.group(7)))
            chosen.append((block, number, name, match.group(6), float(params["w"]), float(params["l"]),
                           shared or 1))
    if not chosen:
        raise SensitivityError("no device of the read window found in cells.spice")
    return chosen


def shifted(cells, number, shift_mv):
    """The netlist's lines with the device on line `number` given a gate source that weakens it."""
    match = DEVICE.match(cells[number])
    name, gate, kind = match.group(1), match.group(3), match.group(6)
    inner = f"{gate}_shifted_{name}"
    # an nfet sees its gate lowered, a pfet its gate raised: a larger threshold magnitude either way
    volts = -shift_mv * 1e-3 if "nfet" in kind else shift_mv * 1e-3
    out = list(cells)
    words = cells[number].split()
    words[2] = inner
    out[number] = " ".join(words)
    out.insert(number + 1, f"vshift_{name} {inner} {gate} dc {volts:.6g}")
    return out


def deck(run_sp, cells_name):
    """The run's deck up to its control section, with the cells file swapped and a short control."""
    text = run_sp.read_text()
    head = text.split("\n.control", 1)[0]
    head = head.replace(".include cells.spice", f".include {cells_name}", 1)
    control = [".control", f"tran 10p {STOP_NS}n 0 400p uic",
               "let half = v(vdd_macro)[0] / 2",
               f"meas tran sae_first when v(xm.sae)=$&half rise=1 td={FIRST_READ_NS - 0.3:.2f}n",
               "meas tran dl_first find v(xm.xperiph7.dl) at=$&sae_first",
               "meas tran dlb_first find v(xm.xperiph7.dlb) at=$&sae_first",
               "let split = abs(dl_first - dlb_first) * 1e3",
               'echo "split_at_strobe_mv = $&split"', "quit 0", ".endc", ".end"]
    return head + "\n" + "\n".join(control) + "\n"


def run(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    found = SPLIT.findall(log)
    if result.returncode != 0 or len(found) != 1:
        raise SensitivityError(f"{folder}: ngspice exit {result.returncode}, {len(found)} split lines")
    return float(found[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("work", type=Path)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    args = parser.parse_args()
    cells = (args.run_folder / "cells.spice").read_text().split("\n")
    devices = window_devices(cells)
    if args.work.exists():
        shutil.rmtree(args.work)
    args.work.mkdir(parents=True)

    def variant(item):
        index, entry = item
        folder = args.work / (f"v{index:03d}_{entry[2]}" if entry else "base")
        lines = shifted(cells, entry[1], SHIFT_MV) if entry else cells
        (args.work / f"{folder.name}.spice").write_text("\n".join(lines))
        return run(folder, deck(args.run_folder / "run.sp", f"../{folder.name}.spice"))

    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            splits = list(pool.map(variant, [(0, None)] + list(enumerate(devices, 1))))
    except SensitivityError as error:
        print(f"window_sensitivity: {error}", file=sys.stderr)
        return 1
    base, total = splits[0], 0.0
    rows = []
    for (block, _, name, kind, w, l, instances), split in zip(devices, splits[1:]):
        # a device of a shared subcircuit moved in every instance at once
        per_device = (split - base) / SHIFT_MV / instances
        sigma = kit.sigma_vth(kind, w, l) * 1e3
        weight = abs(per_device) * sigma
        total += weight ** 2 * instances
        where = name if block == "hacsa_control" else f"{block} {name} (each of {instances})"
        rows.append((weight, where, kind.replace("sky130_fd_pr__", ""), w, l, per_device, sigma))
    print(f"split at the first read's strobe {base:.2f} mV, each threshold moved {SHIFT_MV:g} mV the weak way\n")
    print("| Device | Kind | W/L (um) | Split per mV of threshold | Threshold sigma | Weight |")
    print("|---|---|---|---|---|---|")
    for weight, where, kind, w, l, per_device, sigma in sorted(rows, reverse=True):
        print(f"| {where} | {kind} | {w:g}/{l:g} | {per_device:+.3f} | {sigma:.1f} mV | {weight:.2f} mV |")
    print(f"\nroot sum of squares: {math.sqrt(total):.2f} mV of split sigma")
    return 0


if __name__ == "__main__":
    sys.exit(main())
