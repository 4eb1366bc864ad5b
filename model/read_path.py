#!/usr/bin/env python3
"""Read-path model of the Hacsa macro: the split at the strobe, the sense amplifier's offset and
noise, the cell's read stability, and from these the read failure probability per bit."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import kit  # noqa: E402
import sense_amp  # noqa: E402
from offset import first_crossing  # noqa: E402

UNSELECTED_CELLS = 31


# Equations

def q_function(x):
    """Upper tail of the standard normal distribution."""
    return 0.5 * math.erfc(x / math.sqrt(2.0))


def log10_sum(*logs):
    """log10 of a sum of terms given as their log10."""
    top = max(logs)
    return top + math.log10(sum(10 ** (value - top) for value in logs))


def log10_q(x):
    """log10 of q_function(x), also where the value itself underflows."""
    value = q_function(x)
    if value > 1e-300:
        return math.log10(value)
    # asymptotic series of the tail
    return (-x * x / 2 - math.log(x * math.sqrt(2 * math.pi)) + math.log1p(-1 / x ** 2 + 3 / x ** 4)) / math.log(10)


@dataclass
class Window:
    word_on: float        # s, far-bit word line through VDD/2, rising
    word_off: float       # s, and falling
    ramp: float           # s, lost to the word line's edges
    strobe: float         # s, SAE through VDD/2


def window(time, word_line, strobe, word_volts, read_current, vdd):
    """The read current flows while the word line is up. Its charge over the pulse, as a share of
    the full current, gives the pulse's effective length; the ramp is what the edges cost against
    a pulse that switches at VDD/2."""
    half = vdd / 2
    on = first_crossing(time, word_line, half, time[0], rising=True)
    off = first_crossing(time, word_line, half, on, rising=False) if on is not None else None
    fire = first_crossing(time, strobe, half, on, rising=True) if on is not None else None
    if on is None or off is None or fire is None:
        raise blocks.SimulationError("the far word line made no pulse, or SAE never fired")
    share = numpy.interp(word_line, word_volts, read_current / read_current[-1])
    effective = float(numpy.sum((share[1:] + share[:-1]) / 2 * numpy.diff(time)))
    return Window(on, off, (off - on) - effective, fire)


def switch_lag(conductance, bitline_farads, dataline_farads):
    """Time constant of the data line following the bitline through a switch of this conductance."""
    return bitline_farads * dataline_farads / (bitline_farads + dataline_farads) / conductance


def shared_split(time, current, conductance, strobe, bitline_farads, dataline_farads):
    """Split on the data line when the strobe fires, in V. The cell's current comes off the
    bitline, and the switch shares it with the data line as its gates open and close:

        C_BL dv_BL/dt = -I(t) - G(t) (v_BL - v_DL)
        C_DL dv_DL/dt =  G(t) (v_BL - v_DL)

    current(t, bitline_drop) and conductance(t, bitline_drop, data_drop) give I and G at each instant. Over
    one step both are held, and the difference x = v_DL - v_BL relaxes exactly:
    x <- x e^(-k dt) + I / (C_BL k) (1 - e^(-k dt)), k = G (1/C_BL + 1/C_DL). With the switch
    held on and the current stopping at t_off, this is the familiar
    split = I (t_off - t_on) / (C_BL + C_DL) - lag, lag = I / (C_BL + C_DL) tau e^(-(t_strobe - t_off) / tau),
    tau = C_BL C_DL / ((C_BL + C_DL) G)."""
    total_farads = bitline_farads + dataline_farads
    rate = 1 / bitline_farads + 1 / dataline_farads
    charge, apart = 0.0, 0.0
    for k in range(1, time.size):
        if time[k - 1] >= strobe:
            break
        step = min(time[k], strobe) - time[k - 1]
        data_drop = (charge - bitline_farads * apart) / total_farads
        bitline_drop = data_drop + apart
        middle = time[k - 1] + step / 2
        flowing = current(middle, bitline_drop)
        relax = conductance(middle, bitline_drop, data_drop) * rate
        charge += flowing * step
        if relax * step > 1e-9:
            decay = math.exp(-relax * step)
            apart = apart * decay + flowing / (bitline_farads * relax) * (1 - decay)
        else:
            apart += flowing * step / bitline_farads
    return (charge - bitline_farads * apart) / total_farads


def sigma_sum(sensitivities, sigmas):
    """sqrt of the sum over devices of (sensitivity x threshold sigma)^2."""
    return math.sqrt(sum((sensitivities[name] * sigmas[name]) ** 2 for name in sensitivities))


def device_sigmas(devices):
    """Threshold sigma of each cell device by the kit's law."""
    out = {}
    for device in devices:
        values = dict(word.split("=", 1) for word in device.parameters.split())
        out[device.name] = kit.sigma_vth(device.model, float(values["w"]), float(values["l"]))
    return out


@dataclass
class Failure:
    sense_log: float      # log10 of each term per bit
    cell_log: float
    sense_sigmas: float
    cell_sigmas: float    # the weaker lobe's

    @property
    def total_log(self):
        return log10_sum(self.sense_log, self.cell_log)


def failure(split, systematic, offset_sigma, split_sigma, noise_sigma, lobes, lobe_sigmas):
    """Read failure per bit: the sense amplifier deciding wrong plus the cell flipping on a read.

    P_sense = Q((split - |V_sys|) / sqrt(sigma_os^2 + sigma_split^2 + sigma_n^2))
    P_cell  = sum over the butterfly's two lobes of Q(SNM_lobe / sigma_lobe)"""
    spread = math.sqrt(offset_sigma ** 2 + split_sigma ** 2 + noise_sigma ** 2)
    margin = (split - abs(systematic)) / spread
    cell_margins = [lobe / sigma for lobe, sigma in zip(lobes, lobe_sigmas)]
    cell_log = log10_sum(*(log10_q(m) for m in cell_margins))
    return Failure(log10_q(margin), cell_log, margin, min(cell_margins))


def probability_text(value_log10):
    """A probability from its log10, written out also below the smallest double."""
    exponent = math.floor(value_log10)
    return f"{10 ** (value_log10 - exponent):.3f}e{exponent}"


# Transistor read

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.I | re.M)


def access_deck(header, netlist):
    """benches/access.sp with the corner's header and the listed cells in place of the deck's own
    copies, and the parents of those cells from circuits/."""
    text = (blocks.ROOT / "benches" / "access.sp").read_text()
    cells = {name.lower() for name in re.findall(r"^\s*\.subckt\s+(\S+)", Path(netlist).read_text(), re.I | re.M)}

    def replace(match):
        path = match.group(1).replace("$PDK_ROOT", os.environ["PDK_ROOT"])
        if not path.startswith("/"):
            path = str((blocks.ROOT / "benches" / path).resolve())
        defined = re.findall(r"^\s*\.subckt\s+(\S+)", Path(path).read_text(), re.I | re.M)
        if defined and all(name.lower() in cells for name in defined):
            return "* " + match.group(0).strip() + " (from the netlist)"
        return f'.include "{path}"'

    lines = text.split("\n", 1)
    body = INCLUDE.sub(replace, lines[1])
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"', body])


def transistor_split(folder, header, netlist):
    log = blocks.run(folder, "access", access_deck(header, netlist))
    found = blocks.figures(log)
    for name in ("split_mv", "init_errors", "read_errors"):
        if name not in found:
            raise blocks.SimulationError(f"the access deck printed no {name}")
    if found["init_errors"] != 0 or found["read_errors"] != 0:
        raise blocks.SimulationError(f"the access deck lost {found['init_errors']:g} initial states and read "
                                     f"{found['read_errors']:g} bits wrong")
    return found["split_mv"] * 1e-3


# Whole model at one corner

@dataclass
class Result:
    split: float
    split_sigma: float
    tau: float
    read_current: float
    timing: Window
    cell: object
    column: object
    sense: object
    failure: Failure
    lobe_sigmas: tuple
    waves: object


def read_split(cell, column, waves, timing, vdd):
    """The split of the far bit's read from the block runs, with the cell's current following the
    word line and its drooping bitline, less the leakage of the 31 unselected cells."""
    full = cell.read_current[-1]
    leakage = UNSELECTED_CELLS * cell.leakage

    def current(moment, bitline_drop):
        word = numpy.interp(moment, waves.time, waves.word_line)
        share = numpy.interp(word, cell.word_volts, cell.read_current) / full
        droop = numpy.interp(vdd - bitline_drop, cell.bitline_volts, cell.bitline_current)
        return share * droop - leakage

    def conductance(moment, bitline_drop, data_drop):
        gate_n = numpy.interp(moment, waves.time, waves.select)
        gate_p = numpy.interp(moment, waves.time, waves.select_b)
        return column.conductance(gate_n, gate_p, vdd - bitline_drop, vdd - data_drop)

    return shared_split(waves.time, current, conductance, timing.strobe, column.bitline_farads,
                        column.dataline_farads)


def model(folder, header, netlist, vdd):
    folder = Path(folder)
    cell = blocks.cell_block(folder / "cell", header, netlist, vdd)
    column = blocks.column_block(folder / "column", header, netlist, vdd)
    waves = blocks.timing_block(folder / "timing", header, netlist, vdd)
    timing = window(waves.time, waves.word_line, waves.strobe, cell.word_volts, cell.read_current, vdd)
    split = read_split(cell, column, waves, timing, vdd)
    level = vdd - blocks.BITLINE_DROP_V
    full_on = column.conductance(vdd, 0.0, level, level)
    tau = switch_lag(full_on, column.bitline_farads, column.dataline_farads)

    sigmas = device_sigmas(cell.devices)
    read_sigma = sigma_sum(cell.sensitivity, sigmas)
    split_sigma = split * read_sigma / (cell.read_current[-1] - UNSELECTED_CELLS * cell.leakage)
    lobe_sigmas = tuple(sigma_sum(sensitivity, sigmas) for sensitivity in cell.lobe_sensitivity)

    sense = sense_amp.parameters(header, netlist, vdd, folder / "sense")
    fail = failure(split, sense.systematic_mv * 1e-3, sense.offset_sigma_mv * 1e-3, split_sigma,
                   sense.noise_mv * 1e-3, cell.lobes, lobe_sigmas)
    return Result(split, split_sigma, tau, cell.read_current[-1], timing, cell, column, sense, fail, lobe_sigmas,
                  waves)


def stretched(waves, delay):
    """The timing run's waveforms with a strobe chain longer by delay (s): every edge after the
    word line's top moves by delay and the top is held meanwhile. A negative delay cuts into
    the word line's rise."""
    top = int(numpy.argmax(waves.word_line))
    moment = waves.time[top]
    keep = waves.time <= moment + min(delay, 0.0)
    later = numpy.arange(waves.time.size) >= top
    if delay < 0:
        later &= waves.time > moment
    time = numpy.concatenate([waves.time[keep], waves.time[later] + delay])
    if numpy.any(numpy.diff(time) <= 0):
        keep[numpy.nonzero(keep)[0][-1]] = False
        time = numpy.concatenate([waves.time[keep], waves.time[later] + delay])

    def move(wave):
        return numpy.concatenate([wave[keep], wave[later]])

    return blocks.TimingResult(time, move(waves.word_line), move(waves.select), move(waves.select_b),
                               move(waves.strobe), move(waves.clock))


def fail_against_delay(result, vdd, delays):
    """Strobe delay after the word line (s) and log10 of the read failure per bit, for strobe
    chains longer or shorter by each of delays."""
    out = []
    ratio = result.split_sigma / result.split
    for delay in delays:
        waves = stretched(result.waves, delay)
        timing = window(waves.time, waves.word_line, waves.strobe, result.cell.word_volts,
                        result.cell.read_current, vdd)
        split = read_split(result.cell, result.column, waves, timing, vdd)
        fail = failure(split, result.sense.systematic_mv * 1e-3, result.sense.offset_sigma_mv * 1e-3,
                       ratio * split, result.sense.noise_mv * 1e-3, result.cell.lobes, result.lobe_sigmas)
        out.append((timing.strobe - timing.word_on, fail.total_log if split > 0 else 0.0, split))
    return out


def report(result, transistor):
    timing = result.timing
    lines = [
        ("read_current_ua", result.read_current * 1e6),
        ("leakage_na", result.cell.leakage * 1e9),
        ("bitline_ff", result.column.bitline_farads * 1e15),
        ("dataline_ff", result.column.dataline_farads * 1e15),
        ("switch_lag_ps", result.tau * 1e12),
        ("word_pulse_ns", (timing.word_off - timing.word_on) * 1e9),
        ("word_ramp_ns", timing.ramp * 1e9),
        ("strobe_after_word_ns", (timing.strobe - timing.word_on) * 1e9),
        ("split_model_mv", result.split * 1e3),
        ("split_sigma_mv", result.split_sigma * 1e3),
        ("offset_sigma_model_mv", result.sense.offset_sigma_mv),
        ("offset_systematic_model_mv", result.sense.systematic_mv),
        ("noise_estimate_mv", result.sense.noise_mv),
        ("snm_model_mv", min(result.cell.lobes) * 1e3),
        ("snm_sigma_model_mv", max(result.lobe_sigmas) * 1e3),
        ("sense_margin_sigmas", result.failure.sense_sigmas),
        ("cell_margin_sigmas", result.failure.cell_sigmas),
    ]
    out = [f"{name} = {value:.6g}" for name, value in lines]
    if transistor is not None:
        error = (result.split - transistor) / transistor * 100
        out += [f"split_transistor_mv = {transistor * 1e3:.6g}", f"split_error_signed_pct = {error:.4g}",
                f"split_error_pct = {abs(error):.4g}"]
    fail = result.failure
    out += [f"sense_fail_probability = {probability_text(fail.sense_log)}",
            f"cell_fail_probability = {probability_text(fail.cell_log)}",
            f"fail_probability = {probability_text(fail.total_log)}"]
    return out


# Cell stability at the weak-read corner, for the cell's own check

CHECK_CORNER = ("sf", 125, 1.62)
CELL_BOUND = 1e-9
SNM_LIMIT_V = 0.120


def cell_check(folder):
    """The model's cell figures at sf, 125 C, 1.62 V (fast nfet, slow pfet, where read stability
    is weakest), on the kit's own corner library and the cell's schematic: its failure term
    against 1e-9 per bit, and its weaker lobe against the specification's 120 mV of read SNM."""
    process, temperature, vdd = CHECK_CORNER
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    header = folder / "header.spice"
    header.write_text(f'.lib "{library}" {process}\n.temp {temperature}\n.param vdd={vdd}\n')
    cell = blocks.cell_block(folder / "cell", header, blocks.ROOT / "circuits" / "hacsa_cell.sp", vdd)
    sigmas = device_sigmas(cell.devices)
    lobe_sigmas = [sigma_sum(sensitivity, sigmas) for sensitivity in cell.lobe_sensitivity]
    probability = 10 ** failure(1.0, 0.0, 1.0, 0.0, 0.0, cell.lobes, lobe_sigmas).cell_log
    lines = [f"lobes {cell.lobes[0] * 1e3:.1f} and {cell.lobes[1] * 1e3:.1f} mV, sigma "
             f"{lobe_sigmas[0] * 1e3:.2f} and {lobe_sigmas[1] * 1e3:.2f} mV",
             f"cell failure probability {probability:.3g} per bit at {process}, {temperature} C, {vdd} V "
             f"(bound {CELL_BOUND:g})"]
    held = probability <= CELL_BOUND and min(cell.lobes) >= SNM_LIMIT_V
    return held, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-transistors", action="store_true",
                        help="skip the access deck's transistor split")
    parser.add_argument("--cell-check", metavar="FOLDER",
                        help="only the cell's figures at sf, 125 C, 1.62 V, against their bounds")
    args = parser.parse_args(argv)
    if args.cell_check:
        try:
            held, lines = cell_check(args.cell_check)
        except (KeyError, ValueError, OSError, blocks.SimulationError, kit.KitError) as error:
            print(f"model: {error}", file=sys.stderr)
            return 1
        print("\n".join(lines))
        if not held:
            print("model: cell read stability below its bound")
            return 1
        return 0
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = model(folder, header, netlist, vdd)
        transistor = None if args.no_transistors else transistor_split(folder / "access", header, netlist)
        lines = report(result, transistor)
    except (KeyError, ValueError, OSError, blocks.SimulationError, sense_amp.ModelError, kit.KitError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("# model figures; the noise is an estimate from .noise at the decision bias, because "
          "ngspice has no periodic noise analysis")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
