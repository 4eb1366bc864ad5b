#!/usr/bin/env python3
"""Draws the datasheet's plots (doc/datasheet_*.png) from sign-off runs and the read-path model."""

import argparse
import csv
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

import numpy
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import read_path  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
STYLE = {"figure.figsize": (5.0, 3.2), "figure.dpi": 100, "font.size": 8, "axes.grid": True,
         "grid.alpha": 0.3, "savefig.bbox": "tight"}
WHERE = re.compile(r"^(\w+)(?: temp=(-?[\d.]+))?(?: vdd=([\d.]+))?$")


def values(folder):
    """Rows of a sign-off run's spec/values.csv as {row: [(corner, temp, vdd, value)]}."""
    path = Path(folder, "spec", "values.csv")
    rows = defaultdict(list)
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            match = WHERE.match(entry["where"])
            if not match or not entry["value"]:
                continue
            corner, temp, vdd = match.groups()
            rows[entry["row"]].append((corner, float(temp) if temp else None, float(vdd) if vdd else None,
                                       float(entry["value"])))
    if not rows:
        sys.exit(f"{path} holds no values")
    return rows


def access_and_split(rows, label, out):
    figure, (left, right) = plot.subplots(1, 2, figsize=(7.0, 3.0))
    for corner in CORNERS:
        points = sorted((t, v) for c, t, _, v in rows["access"] if c == corner and t is not None)
        if points:
            left.plot(*zip(*points), marker="o", label=corner)
        points = sorted((d, v) for c, _, d, v in rows["split"] if c == corner and d is not None)
        if points:
            right.plot(*zip(*points), marker="o", label=corner)
    left.axhline(4.5, color="red", linewidth=0.8)
    left.set(xlabel="temperature (C)", ylabel="read access (ns)", ylim=(0, 5), title="access, corner's supply")
    right.axhline(60, color="red", linewidth=0.8)
    right.set(xlabel="supply (V)", ylabel="split at the strobe (mV)", ylim=(0, 250), title="split, 125 C")
    left.legend(fontsize=7)
    figure.suptitle(label, fontsize=7)
    figure.savefig(out)
    plot.close(figure)


def offset_histogram(folder, label, out):
    samples = defaultdict(list)
    for log in Path(folder, "spec", "offset").glob("*_sample_*/command.log"):
        corner = log.parent.name.split("_")[0]
        found = re.findall(r"^offset_mv = (\S+)$", log.read_text(), re.M)
        if len(found) != 1:
            sys.exit(f"{log} holds no offset")
        samples[corner].append(float(found[0]))
    if not samples:
        sys.exit(f"no offset runs in {folder}")
    figure, axis = plot.subplots()
    bins = numpy.linspace(-12, 12, 25)
    axis.hist([samples[c] for c in CORNERS if c in samples], bins=bins, stacked=True,
              label=[f"{c} ({numpy.std(samples[c], ddof=1):.2f} mV)" for c in CORNERS if c in samples])
    axis.set(xlabel="input offset (mV)", ylabel="samples", title=f"{sum(map(len, samples.values()))} fixed-seed samples")
    axis.legend(fontsize=7, title="corner (sigma)")
    figure.suptitle(label, fontsize=7)
    figure.savefig(out)
    plot.close(figure)


def read_waveform(run, label, out):
    """Reruns a sign-off access run at one point with its waveforms written out."""
    folder = ROOT / "build" / "datasheet" / "waves"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    for name in ("run.sp", "cells.spice"):
        shutil.copy(Path(run, name), folder / name)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hs\n")
    deck = (folder / "run.sp").read_text()
    probes = ["v(clk)", "v(xm.wf7)", "v(xm.cs0b)", "v(xm.sae)", "v(xm.xperiph7.dl)", "v(xm.xperiph7.dlb)",
              "v(xm.bl7_0)", "v(xm.blb7_0)", "v(q7)"]
    deck, count = re.subn(r"^(tran .*)$", r"\1\nwrdata waves.txt " + " ".join(probes), deck, count=1, flags=re.M)
    if count != 1:
        sys.exit(f"{run}/run.sp has no tran line")
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "waves.txt").exists():
        sys.exit(f"the waveform run failed, see {folder}")
    data = numpy.loadtxt(folder / "waves.txt")
    time = data[:, 0] * 1e9
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(probes)}
    clock = read_path.first_crossing(data[:, 0], wave["v(clk)"], wave["v(clk)"].max() / 2, 17.5e-9, rising=True)
    if clock is None:
        sys.exit("no clock edge at the first read")
    start = clock * 1e9 - 0.3
    shown = (time > start) & (time < start + 2.3)
    figure, (top, bottom) = plot.subplots(2, 1, sharex=True, figsize=(5.0, 4.2))
    for name, text in (("v(clk)", "CLK"), ("v(xm.wf7)", "far word line"), ("v(xm.cs0b)", "CS0B"),
                       ("v(xm.sae)", "SAE"), ("v(q7)", "Q7")):
        top.plot(time[shown] - start, wave[name][shown], label=text)
    for name, text in (("v(xm.bl7_0)", "BL"), ("v(xm.blb7_0)", "BLB"), ("v(xm.xperiph7.dl)", "DL"),
                       ("v(xm.xperiph7.dlb)", "DLB")):
        bottom.plot(time[shown] - start, wave[name][shown], label=text)
    top.set(ylabel="V", title="first read of the far bit's far-row cell, tt, 25 C")
    bottom.set(xlabel=f"ns from {start:.1f} ns", ylabel="V", ylim=(1.3, 1.9))
    top.legend(fontsize=6, ncol=5)
    bottom.legend(fontsize=6, ncol=4)
    figure.suptitle(label, fontsize=7)
    figure.savefig(out)
    plot.close(figure)


def failure_against_delay(run, label, out):
    """The model at one corner from a sign-off model run's header and netlist, swept in strobe delay."""
    folder = ROOT / "build" / "datasheet" / "model"
    vdd = float(re.search(r"^\.param vdd=(\S+)", Path(run, "header.spice").read_text(), re.M).group(1))
    result = read_path.model(folder, str(Path(run, "header.spice").resolve()),
                             str(Path(run, "cells.spice").resolve()), vdd)
    delays = numpy.linspace(-0.14e-9, 0.10e-9, 25)
    curve = read_path.fail_against_delay(result, vdd, delays)
    strobe = numpy.array([c[0] for c in curve]) * 1e9
    figure, axis = plot.subplots()
    axis.plot(strobe, [c[1] for c in curve], marker="o", markersize=3)
    axis.axhline(-9, color="red", linewidth=0.8)
    axis.axvline((result.timing.strobe - result.timing.word_on) * 1e9, color="gray", linestyle="--", linewidth=0.8)
    axis.set(xlabel="strobe after the far word line (ns)", ylabel="log10 read failure per bit",
             title=f"model at {Path(run).name}; dashed: as built")
    figure.suptitle(label, fontsize=7)
    figure.savefig(out)
    plot.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--signoff-out", required=True, help="a sign-off run's folder with spec/values.csv")
    parser.add_argument("--waves", required=True, help="a sign-off access run folder at tt")
    parser.add_argument("--model", required=True, help="a sign-off model run folder")
    parser.add_argument("--label", required=True, help="the run that made the figures, printed on each plot")
    parser.add_argument("--model-label", required=True, help="the run that made the model's figures")
    args = parser.parse_args()
    plot.rcParams.update(STYLE)
    doc = ROOT / "doc"
    rows = values(args.signoff_out)
    access_and_split(rows, args.label, doc / "datasheet_access_split.png")
    offset_histogram(args.signoff_out, args.label, doc / "datasheet_offset.png")
    read_waveform(args.waves, args.model_label, doc / "datasheet_read.png")
    failure_against_delay(args.model, args.model_label, doc / "datasheet_failure.png")


if __name__ == "__main__":
    main()
