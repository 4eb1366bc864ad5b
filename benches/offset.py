#!/usr/bin/env python3
"""Sense-amplifier input offset of one mismatch sample, by bisection on the data-line difference."""

import ctypes
import ctypes.util
import math
import os
import re
import sys
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy

LIMIT_MV = 20.0
STEPS = 8
WINDOW_NS = 1.0
DROP_V = 0.05
RELEASE_NS = 0.2
FIRE_NS = 1.2
STOP_NS = 2.8
# The strict trials at the search limits also check that Q followed the decision. With SAE loaded
# by the other seven amplifiers (340 fF), Q of a decision at the search limit had not settled by
# STOP_NS at ss in the CI of d6992e5 (design notes, failure 61), so those trials run on to
# STRICT_STOP_NS.
STRICT_STOP_NS = 3.6
STEP_NS = 0.01
# Largest time step. With 10 ps (the default for a 10 ps print step) a trial took 0.42 s of CPU
# for 303 points; with 25 ps the tt sample 1 search took 4.1 s of CPU against 7.0 s, with the same
# trials, the same offset and a held-difference shift 0.05 mV apart (design notes, run time).
MAX_STEP_NS = 0.025
APPLIED_TOLERANCE_MV = 0.5
SWITCH_LEAD_NS = 0.1
LEAD_TOLERANCE_NS = 0.005
HOLD_GAIN_TOLERANCE = 0.1

PROBES = {
    "sae": "sae",
    "sense_dl": "xdut.xsense.sense_dl",
    "sense_dlb": "xdut.xsense.sense_dlb",
    "stored": "xdut.xsense.stored",
    "stored_b": "xdut.xsense.stored_b",
    "dl": "xdut.dl",
    "dlb": "xdut.dlb",
    "q": "q",
    "cs0": "cs0",
    "cs0b": "cs0b",
}
SENSE_NODES = ("sense_dl", "sense_dlb", "stored", "stored_b")

DECK = """\
* Hacsa sense-amplifier offset, one trim search
.include "{header}"
.include "{netlist}"
.include "{standard_cells}"

vsupply vdd 0 {{vdd}}
vbench vdd_bench 0 {{vdd}}

* controls through kit buffers, 100 ps source edges
vrelease release_source 0 pwl(0 0 {release}n 0 {release_end}n {{vdd}})
vrelease_b release_b_source 0 pwl(0 {{vdd}} {release}n {{vdd}} {release_end}n 0)
vfire fire_source 0 pwl(0 0 {fire}n 0 {fire_end}n {{vdd}})
xbuffer_pchb release_source 0 0 vdd_bench vdd_bench pchb sky130_fd_sc_hd__buf_2
xbuffer_dpchb release_source 0 0 vdd_bench vdd_bench dpchb sky130_fd_sc_hd__buf_2

* The column switch opens ahead of sae, as in the macro, so the amplifier senses the split held
* on the data lines. The bench moves these two sources once the buffer delays are known.
vselect select_source 0 {select}
vselect_b select_b_source 0 {select_b}
xbuffer_cs0 select_source 0 0 vdd_bench vdd_bench cs0 sky130_fd_sc_hd__buf_2
xbuffer_cs0b select_b_source 0 0 vdd_bench vdd_bench cs0b sky130_fd_sc_hd__buf_2

* sae drives eight sense amplifiers, so it comes from a buf_8 here
xbuffer_sae fire_source 0 0 vdd_bench vdd_bench sae sky130_fd_sc_hd__buf_8

* the other seven sense amplifiers on sae (about 46 fF each: 2.55 um2 of gate and 16.5 fF of
* their own wire in the extraction) and 17 fF of wire across eight bits
cload_sae sae 0 340f

* bitlines held from sources through a real source resistance
vdrop_bl vdd bl_source dc {drop}
vdrop_blb vdd blb_source dc {drop}
rsource_bl bl_source bl0 1k
rsource_blb blb_source blb0 1k

* bitline loads of the array, 30 fF each
cbl0 bl0 0 30f
cblb0 blb0 0 30f
cbl1 bl1 0 30f
cblb1 blb1 0 30f
cbl2 bl2 0 30f
cblb2 blb2 0 30f
cbl3 bl3 0 30f
cblb3 blb3 0 30f

xdut bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 cs0 0 0 0 cs0b vdd vdd vdd pchb dpchb 0 0 vdd sae q vdd 0 hacsa_periph

* Q load
xload_q 0 q 0 0 vdd_bench vdd_bench open_q sky130_fd_sc_hd__dfxtp_1
cwire_q q 0 10f

.ic v({stored})=0 v({stored_b})={{vdd}}
.save {saves}
.end
"""

ERRORS = re.compile(r"\berror\b|timestep too small|aborted|singular matrix|ic on non-existent node|"
                    r"unknown subckt|could not find|can't find|cannot open|can't open|unable to open|"
                    r"no such|transient op|is not a valid|undefined", re.I)


class SimulationError(Exception):
    pass


@dataclass
class Decision:
    sign: int = None          # +1: sense_dl fell (dl above dlb), -1: sense_dlb fell, None: neither
    delay_ns: float = math.nan


def first_crossing(time, wave, level, start, rising):
    """Time at which wave first passes level after start, linearly interpolated, or None."""
    beyond = wave > level if rising else wave < level
    found = numpy.nonzero(beyond & (time >= start))[0]
    if found.size == 0:
        return None
    k = found[0]
    if k == 0 or beyond[k - 1]:
        return float(time[k])
    fraction = (level - wave[k - 1]) / (wave[k] - wave[k - 1])
    return float(max(start, time[k - 1] + fraction * (time[k] - time[k - 1])))


def checked(waves, names):
    """The named waveforms as arrays of one length on a rising time scale."""
    if "time" not in waves:
        raise SimulationError("the simulation gave no time scale")
    time = numpy.asarray(waves["time"], dtype=float)
    if time.size < 3 or not numpy.all(numpy.isfinite(time)) or numpy.any(numpy.diff(time) <= 0):
        raise SimulationError("the time scale is too short or not increasing")
    arrays = {"time": time}
    for name in names:
        if name not in waves:
            raise SimulationError(f"the simulation gave no waveform {name}")
        wave = numpy.asarray(waves[name], dtype=float)
        if wave.shape != time.shape or not numpy.all(numpy.isfinite(wave)):
            raise SimulationError(f"the waveform {name} has {wave.size} points for {time.size} times, or is not finite")
        arrays[name] = wave
    return arrays


def decide(waves, vdd, window_ns=None):
    """Which amplifier output ends up low, and when, after sae rises through VDD/2. The outputs
    fall together before they part, so the decision is taken when they are VDD/2 apart."""
    waves = checked(waves, ("sae", "sense_dl", "sense_dlb"))
    time, half = waves["time"], vdd / 2
    fire = first_crossing(time, waves["sae"], half, time[0], rising=True)
    if fire is None:
        raise SimulationError("sae never rose through VDD/2")
    apart = waves["sense_dlb"] - waves["sense_dl"]
    moments = {sign: first_crossing(time, sign * apart, half, fire, rising=True) for sign in (1, -1)}
    end = time[-1] if window_ns is None else fire + window_ns * 1e-9
    moments = {sign: moment for sign, moment in moments.items() if moment is not None and moment <= end}
    if not moments:
        return Decision()
    sign = min(moments, key=moments.get)
    return Decision(sign, (moments[sign] - fire) * 1e9)


def switch_lead(waves, vdd):
    """How long before sae rises through VDD/2 the column switch is open, in ns: the later of
    cs0 falling and cs0b rising through VDD/2 after the switch has closed."""
    waves = checked(waves, ("sae", "cs0", "cs0b"))
    time, half = waves["time"], vdd / 2
    closed = first_crossing(time, waves["cs0"], half, time[0], rising=True)
    closed_b = first_crossing(time, waves["cs0b"], half, time[0], rising=False)
    if closed is None or closed_b is None:
        raise SimulationError("the column switch never closed")
    opened = first_crossing(time, waves["cs0"], half, closed, rising=False)
    opened_b = first_crossing(time, waves["cs0b"], half, closed_b, rising=True)
    fire = first_crossing(time, waves["sae"], half, time[0], rising=True)
    if opened is None or opened_b is None or fire is None:
        raise SimulationError("the column switch never opened, or sae never rose")
    return (fire - max(opened, opened_b)) * 1e9


def select_sources(open_ns, vdd):
    """PWL values of the two column-select sources: closed at the release, open at open_ns."""
    times = (0, RELEASE_NS, RELEASE_NS + 0.1, open_ns, open_ns + 0.1)
    levels = (0, 0, vdd, vdd, 0)
    true = " ".join(f"{time:.6g}n {level:.6g}" for time, level in zip(times, levels))
    complement = " ".join(f"{time:.6g}n {vdd - level:.6g}" for time, level in zip(times, levels))
    return true, complement


def search(decide_at, limit=LIMIT_MV, steps=STEPS):
    """The input difference in mV at which decide_at(mV, strict) flips from -1 to +1.
    Both ends must decide the right way within the strobe window."""
    for trim, wanted in ((limit, 1), (-limit, -1)):
        sign = decide_at(trim, True)
        if sign is None:
            raise SimulationError(f"the amplifier did not decide within {WINDOW_NS:g} ns at {trim:+g} mV")
        if sign != wanted:
            raise SimulationError(f"the amplifier read {'one' if sign > 0 else 'zero'} at {trim:+g} mV: "
                                  f"its offset is beyond {limit:g} mV, or its outputs are swapped")
    low, high = -limit, limit
    for _ in range(steps):
        middle = (low + high) / 2
        sign = decide_at(middle, False)
        if sign is None:
            return middle  # still balanced at the end of the run, so this is the trip point
        if sign > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def held_input(waves, vdd):
    """dl - dlb in mV as sae starts to rise, before its kickback."""
    waves = checked(waves, ("sae", "dl", "dlb"))
    time = waves["time"]
    start = first_crossing(time, waves["sae"], 0.1 * vdd, time[0], rising=True)
    if start is None:
        raise SimulationError("sae never rose")
    return 1e3 * float(numpy.interp(start, time, waves["dl"] - waves["dlb"]))


def check_strict(waves, vdd, input_mv, sign):
    """At the search limits the input must be held on the data lines as sae rises, the latch
    must have started from its initial state, and Q must follow the decision."""
    waves = checked(waves, ("sae", "dl", "dlb", "stored", "stored_b", "q"))
    time, half = waves["time"], vdd / 2
    applied = held_input(waves, vdd)
    if abs(applied - input_mv) > APPLIED_TOLERANCE_MV:
        raise SimulationError(f"dl - dlb was {applied:.3f} mV as sae rose, for an input of {input_mv:+g} mV")
    early = numpy.searchsorted(time, 100e-12)
    if not (waves["stored"][early] < half < waves["stored_b"][early]):
        raise SimulationError("the SR latch lost its initial state by 100 ps")
    if (waves["q"][-1] > half) != (sign > 0):
        raise SimulationError(f"Q ended at {waves['q'][-1]:.3f} V after the amplifier read {'one' if sign > 0 else 'zero'}")
    return applied


def check_log(lines):
    bad = [line for line in lines if ERRORS.search(line)]
    if bad:
        raise SimulationError("ngspice: " + "; ".join(bad[:3]))


class VectorInfo(ctypes.Structure):
    _fields_ = [("v_name", ctypes.c_char_p), ("v_type", ctypes.c_int), ("v_flags", ctypes.c_short),
                ("v_realdata", ctypes.POINTER(ctypes.c_double)), ("v_compdata", ctypes.c_void_p),
                ("v_length", ctypes.c_int)]


SEND_CHAR = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SEND_STAT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
CONTROLLED_EXIT = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)


# We drive libngspice in this process rather than start ngspice per trial, because reading the
# kit's models takes longer than the ten transients of a search. The sample's mismatch is drawn
# once when the deck is read, and every trial only alters the two bitline sources.
class Ngspice:

    def __init__(self, log_path):
        name = ctypes.util.find_library("ngspice") or "libngspice.so.0"
        self.library = ctypes.CDLL(name)
        self.library.ngGet_Vec_Info.restype = ctypes.POINTER(VectorInfo)
        self.library.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self.lines = []
        self.exited = False
        self.log = open(log_path, "w")
        self._callbacks = (SEND_CHAR(self._text), SEND_STAT(lambda *_: 0), CONTROLLED_EXIT(self._exit))
        if self.library.ngSpice_Init(*self._callbacks, None, None, None, None) != 0:
            raise SimulationError("libngspice did not start")

    def _text(self, text, ident, user):
        line = text.decode(errors="replace")
        line = line.split(" ", 1)[1] if line.startswith(("stdout ", "stderr ")) else line
        self.lines.append(line)
        self.log.write(line + "\n")
        return 0

    def _exit(self, status, immediate, quit, ident, user):
        self.exited = True
        return 0

    def command(self, text):
        start = len(self.lines)
        status = self.library.ngSpice_Command(text.encode())
        self.log.flush()
        if status != 0 or self.exited:
            raise SimulationError(f"ngspice failed on '{text}'")
        check_log(self.lines[start:])

    def vector(self, name):
        info = self.library.ngGet_Vec_Info(name.encode())
        if not info or not info.contents.v_realdata or info.contents.v_length < 1:
            raise SimulationError(f"ngspice has no vector {name}")
        return numpy.ctypeslib.as_array(info.contents.v_realdata, (info.contents.v_length,)).copy()


class Bench:
    def __init__(self, simulator, deck_path, probes=PROBES):
        self.simulator, self.probes = simulator, probes
        for setting in ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"):
            simulator.command(setting)
        simulator.command(f"source {deck_path}")
        self.trials = []
        self.gain, self.shift = 1.0, 0.0

    def place_switch(self, vdd):
        """Moves the select sources so that the switch opens SWITCH_LEAD_NS ahead of sae
        through the buffers. A buffer's delay does not depend on when its input moves, so one
        trial at zero input is enough."""
        planned = FIRE_NS - SWITCH_LEAD_NS
        lead = switch_lead(self.run(0.0), vdd)
        true, complement = select_sources(planned + lead - SWITCH_LEAD_NS, vdd)
        self.simulator.command(f"alter @vselect[pwl] = [ {true} ]")
        self.simulator.command(f"alter @vselect_b[pwl] = [ {complement} ]")

    # The switch's charge injection moves the held difference away from the bitline split, by
    # a gain of up to 4% and a shift of a few tenths of a mV that differs from sample to sample.
    # We fit both from two trims inside the limits, so that the search sets the held input and
    # the strict trials at the limits check the fit.
    def fit_hold(self, vdd, trim_mv=LIMIT_MV / 2):
        high = held_input(self.run(trim_mv), vdd)
        low = held_input(self.run(-trim_mv), vdd)
        self.gain = (high - low) / (2 * trim_mv)
        self.shift = (high + low) / 2
        if abs(self.gain - 1) > HOLD_GAIN_TOLERANCE:
            raise SimulationError(f"the data lines held {self.gain:.3f} of the bitline split")

    def trim_for(self, input_mv):
        return (input_mv - self.shift) / self.gain

    def run(self, trim_mv, stop_ns=STOP_NS):
        simulator = self.simulator
        simulator.command("destroy all")
        simulator.command(f"alter vdrop_bl dc = {DROP_V - trim_mv / 2000:.9g}")
        simulator.command(f"alter vdrop_blb dc = {DROP_V + trim_mv / 2000:.9g}")
        simulator.command(f"tran {STEP_NS}n {stop_ns}n 0 {MAX_STEP_NS}n")
        waves = {"time": simulator.vector("time")}
        waves |= {name: simulator.vector(probe) for name, probe in self.probes.items()}
        if waves["time"][-1] < stop_ns * 1e-9 * (1 - 1e-6):
            raise SimulationError(f"the transient stopped at {waves['time'][-1] * 1e9:.3f} ns")
        return waves

    def decide_at(self, input_mv, strict, vdd):
        waves = self.run(self.trim_for(input_mv), STRICT_STOP_NS if strict else STOP_NS)
        lead = switch_lead(waves, vdd)
        if abs(lead - SWITCH_LEAD_NS) > LEAD_TOLERANCE_NS:
            raise SimulationError(f"the column switch opened {lead:.4f} ns before sae, not {SWITCH_LEAD_NS:g} ns")
        decision = decide(waves, vdd, WINDOW_NS if strict else None)
        applied = None
        if strict and decision.sign is not None:
            applied = check_strict(waves, vdd, input_mv, decision.sign)
        self.trials.append((input_mv, decision, applied))
        return decision.sign


def subcircuits(text):
    """Nets and instances of every subcircuit in a SPICE netlist, by lower-case name."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split("$", 1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    cells, current = {}, None
    for line in lines:
        words = [word for word in line.split() if "=" not in word]
        if words[0] == ".subckt" and len(words) > 1:
            current = cells[words[1]] = {"nets": set(words[2:]), "instances": {}}
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current["nets"].update(words[1:-1])
            if words[0].startswith("x") and len(words) > 2:
                current["instances"][words[0]] = words[-1]
    return cells


def probes_for(text):
    """PROBES as the netlist names them. The schematic keeps the sense amplifier as instance
    xsense of hacsa_periph, while the extracted block is flat and holds its nets as xsense_<net>."""
    cells = subcircuits(text)
    block = cells.get("hacsa_periph")
    if block is None:
        raise SimulationError("the netlist defines no subcircuit hacsa_periph")
    sense = cells.get(block["instances"].get("xsense"))
    if sense is not None and all(node in sense["nets"] for node in SENSE_NODES):
        return dict(PROBES)
    if all(f"xsense_{node}" in block["nets"] for node in SENSE_NODES):
        return {name: f"xdut.xsense_{name}" if name in SENSE_NODES else probe for name, probe in PROBES.items()}
    raise SimulationError("hacsa_periph in the netlist holds neither an instance xsense with nets "
                          f"{', '.join(SENSE_NODES)} nor the flat nets xsense_<net>")


def write_deck(folder, header, netlist, vdd, probes=PROBES):
    standard_cells = Path(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    saves = " ".join(f"v({probe})" for probe in probes.values())
    select, select_b = select_sources(FIRE_NS - SWITCH_LEAD_NS, vdd)
    text = DECK.format(header=header, netlist=netlist, standard_cells=standard_cells,
                       release=RELEASE_NS, release_end=RELEASE_NS + 0.1, fire=FIRE_NS, fire_end=FIRE_NS + 0.1,
                       select=f"pwl({select})", select_b=f"pwl({select_b})", drop=DROP_V, saves=saves,
                       stored=probes["stored"], stored_b=probes["stored_b"])
    path = Path(folder, "offset.sp")
    path.write_text(text)
    return path


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        netlist = os.environ["SIGNOFF_NETLIST"]
        probes = probes_for(Path(netlist).read_text())
        deck = write_deck(folder, os.environ["SIGNOFF_HEADER"], netlist, vdd, probes)
        started = clock.process_time()
        bench = Bench(Ngspice(folder / "ngspice.log"), deck, probes)
        bench.place_switch(vdd)
        bench.fit_hold(vdd)
        offset = search(lambda trim, strict: bench.decide_at(trim, strict, vdd))
    except (KeyError, ValueError, OSError, SimulationError) as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    for trim, decision, applied in bench.trials:
        held = "" if applied is None else f", dl - dlb {applied:+.4f} mV as sae rose"
        print(f"trial {trim:+9.4f} mV: {decision.sign} after {decision.delay_ns:.3f} ns{held}", file=sys.stderr)
    print(f"held difference {bench.gain:.5f} of the bitline split {bench.shift:+.4f} mV", file=sys.stderr)
    print(f"{len(bench.trials)} trials in {clock.process_time() - started:.2f} s of CPU", file=sys.stderr)
    print(f"offset_mv = {offset:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
