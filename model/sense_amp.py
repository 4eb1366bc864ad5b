#!/usr/bin/env python3
"""Offset, decision time and noise of the drawn sense amplifier for the read-path model."""

import math
import os
import re
import sys
import time as clock
from dataclasses import dataclass, field
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import kit  # noqa: E402
import offset  # noqa: E402

SHIFT_MV = 10.0
WIDE_SEARCH = (12.0, 8)
NARROW_SEARCH = (2.5, 6)
UNITY_TOLERANCE = 0.1
DECISION_INPUT_MV = 5.0
NOISE_LEVEL = 0.9
NOISE_FLOOR_HZ = 1e3
NOISE_POINTS_PER_DECADE = 20
HOLD_SIEMENS = 1e3
BIAS_TOLERANCE_V = 1e-3

# matched devices by their nets in the sense amplifier: gate, then drain and source either way round
DEVICES = {
    "input_dl": ("dl", ("x_dl", "tail")),
    "input_dlb": ("dlb", ("x_dlb", "tail")),
    "latch_n_dl": ("sense_dlb", ("sense_dl", "x_dl")),
    "latch_n_dlb": ("sense_dl", ("sense_dlb", "x_dlb")),
    "latch_p_dl": ("sense_dlb", ("sense_dl", "vdd")),
    "latch_p_dlb": ("sense_dl", ("sense_dlb", "vdd")),
    "precharge_sense_dl": ("sae", ("sense_dl", "vdd")),
    "precharge_sense_dlb": ("sae", ("sense_dlb", "vdd")),
    "precharge_x_dl": ("sae", ("x_dl", "vdd")),
    "precharge_x_dlb": ("sae", ("x_dlb", "vdd")),
}
INPUT_PAIR = ("input_dl", "input_dlb")
BIAS_NODES = ("tail", "x_dl", "x_dlb", "sense_dl", "sense_dlb")

# The pfets move the trip point by a few tenths of a mV for SHIFT_MV, so their searches start
# close to it, which saves two trials each. A device that moves it further is searched again
# over the wide range.
NARROW = {"latch_p_dl", "latch_p_dlb", "precharge_sense_dl", "precharge_sense_dlb", "precharge_x_dl", "precharge_x_dlb"}


class ModelError(Exception):
    pass


@dataclass
class Instance:
    name: str
    kind: str
    w_um: float
    l_um: float
    mult: float
    line: int = field(default=0, repr=False)
    words: list = field(default_factory=list, repr=False)


@dataclass
class Device:
    name: str
    kind: str
    instances: list
    sigma_vth_mv: float = math.nan
    sensitivity: float = math.nan
    trip_mv: float = math.nan
    search_limit_mv: float = math.nan


@dataclass
class Parameters:
    devices: dict
    offset_sigma_mv: float
    offset_systematic_mv: float
    decision_ns: float
    noise_mv: float
    noise_band_ghz: float
    noise_bias: dict = field(default_factory=dict)
    runs: int = 0
    cpu_s: float = math.nan

    @property
    def systematic_mv(self):
        return self.offset_systematic_mv


@dataclass
class Block:
    """The subcircuit that holds the sense amplifier's devices, its nets by their names in
    hacsa_sense_amp, and the path of that subcircuit's nodes in the benches."""
    cell: str
    nets: dict
    prefix: str


# netlist reading

def statements(text):
    """(first line, last line, words) of every statement, with continuations joined, comments
    dropped and name = value written as one word."""
    found = []
    for index, line in enumerate(text.splitlines()):
        line = re.split(r"[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not found:
                raise ModelError(f"line {index + 1} continues nothing")
            first, _, body = found[-1]
            found[-1] = (first, index, body + " " + line[1:])
        else:
            found.append((index, index, line))
    words = r"[^\s=]+=\{[^}]*\}|[^\s=]+=[^\s=]+|\S+"
    return [(first, last, re.findall(words, re.sub(r"\s*=\s*", "=", body))) for first, last, body in found]


def positional(words):
    return [word for word in words if "=" not in word]


def subcircuits(text):
    """Ports, nets, elements and the .ends line of every subcircuit, by lower-case name."""
    cells, current = {}, None
    for first, last, words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise ModelError(f"line {first + 1}: a .subckt inside a subcircuit, or without a name")
            ports = [word.lower() for word in positional(words)[2:]]
            current = cells[words[1].lower()] = {"ports": ports, "nets": set(ports), "elements": [], "ends": None}
        elif keyword == ".ends":
            if current is None:
                raise ModelError(f"line {first + 1}: .ends outside a subcircuit")
            current["ends"] = first
            current = None
        elif current is not None and not keyword.startswith("."):
            current["elements"].append((first, last, words))
            terminals = positional(words)
            terminals = terminals[1:-1] if keyword[0] in "xm" else terminals[1:3]
            current["nets"].update(word.lower() for word in terminals)
    if current is not None:
        raise ModelError("the netlist ends inside a subcircuit")
    return cells


def number(text, name):
    try:
        return float(text.strip("{}"))
    except ValueError:
        raise ModelError(f"{name} = {text} is not a number") from None


def instances(cell):
    """The kit transistors of a subcircuit."""
    found = []
    for first, _, words in cell["elements"]:
        terminals = positional(words)
        kind = terminals[-1].lower()
        if not words[0].lower().startswith("x") or kind not in kit.DEVICES:
            continue
        if len(terminals) != 6:
            raise ModelError(f"line {first + 1}: {words[0]} has {len(terminals) - 2} nets, not 4")
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        if "m" in settings or number(settings.get("nf", "1"), "nf") != 1:
            raise ModelError(f"line {first + 1}: {words[0]} sets m or nf, which the mismatch law here does not cover")
        if "w" not in settings or "l" not in settings:
            raise ModelError(f"line {first + 1}: {words[0]} has no w or l")
        found.append(Instance(words[0], kind, number(settings["w"], "w"), number(settings["l"], "l"),
                              number(settings.get("mult", "1"), "mult"), first, words))
    return found


def locate(text):
    """Where the sense amplifier sits: inside the instance xsense of hacsa_periph (the
    schematic), or flat in hacsa_periph with its own nets named xsense_<net> (the extracted
    block)."""
    cells = subcircuits(text)
    periph = cells.get("hacsa_periph")
    if periph is None:
        raise ModelError("the netlist defines no subcircuit hacsa_periph")
    wanted = {net for gate, ends in DEVICES.values() for net in (gate, *ends)} | set(BIAS_NODES)

    sense = [positional(words)[-1].lower() for _, _, words in periph["elements"] if words[0].lower() == "xsense"]
    if sense:
        if sense[0] not in cells:
            raise ModelError(f"xsense in hacsa_periph is an instance of {sense[0]}, which the netlist does not define")
        uses = sum(positional(words)[-1].lower() == sense[0] and words[0].lower().startswith("x")
                   for cell in cells.values() for _, _, words in cell["elements"])
        if uses != 1:
            raise ModelError(f"{sense[0]} has {uses} instances in the netlist: a copy with sources in it must have one")
        missing = sorted(wanted - cells[sense[0]]["nets"])
        if missing:
            raise ModelError(f"the subcircuit {sense[0]} has no net {', '.join(missing)}")
        return Block(sense[0], {net: net for net in wanted}, "xdut.xsense."), cells

    nets = {}
    for net in wanted:
        if f"xsense_{net}" in periph["nets"]:
            nets[net] = f"xsense_{net}"
        elif net in periph["nets"] and net not in BIAS_NODES:
            nets[net] = net
        else:
            raise ModelError(f"hacsa_periph holds no instance xsense, and no net xsense_{net}")
    return Block("hacsa_periph", nets, "xdut."), cells


def group(text):
    """The matched devices of the sense amplifier, each with its instances."""
    block, cells = locate(text)
    transistors = instances(cells[block.cell])
    devices = {}
    for name, (gate, ends) in DEVICES.items():
        gate = block.nets[gate]
        ends = sorted(block.nets[end] for end in ends)
        members = [instance for instance in transistors
                   if instance.words[2].lower() == gate
                   and sorted((instance.words[1].lower(), instance.words[3].lower())) == ends]
        if not members:
            raise ModelError(f"no instance of {name}: gate {gate}, drain and source {' and '.join(ends)}")
        kinds = {instance.kind for instance in members}
        if len(kinds) != 1:
            raise ModelError(f"{name} mixes {', '.join(sorted(kinds))}")
        devices[name] = Device(name, kinds.pop(), members)
    return block, devices


def header_parameter(text, name):
    """The value of a .param that the header sets, or None."""
    found = None
    for _, _, words in statements(text):
        if words[0].lower() == ".param":
            for word in words[1:]:
                key, _, value = word.partition("=")
                if key.lower() == name.lower():
                    found = number(value, name)
    return found


# netlist copies

def rewritten(text, block, changes, additions):
    """text with the statements that start on the lines of changes replaced by their words,
    and additions placed at the end of the block's subcircuit."""
    end = subcircuits(text)[block.cell]["ends"]
    spans = {first: last for first, last, _ in statements(text)}
    output, skip = [], -1
    for index, line in enumerate(text.splitlines()):
        if index <= skip:
            continue
        if index == end:
            output.extend(additions)
        if index in changes:
            output.append(" ".join(changes[index]))
            skip = spans[index]
        else:
            output.append(line)
    return "\n".join(output) + "\n"


def shifted_netlist(text, block, devices, vdd):
    """The netlist with each device's gates taken through a source vshift_<device> of 0 V.
    A positive source lowers the gates, which acts as a threshold raised by as much, for the
    nfets and the pfets alike."""
    nets = subcircuits(text)[block.cell]["nets"]
    changes, additions = {}, []
    for device in devices.values():
        node = f"shift_{device.name}"
        if node in nets:
            raise ModelError(f"the netlist already has a net {node}")
        for instance in device.instances:
            changes[instance.line] = instance.words[:2] + [node] + instance.words[3:]
        additions.append(f"vshift_{device.name} {block.nets[DEVICES[device.name][0]]} {node} dc 0")

    # With the gate sources in, the first operating point of each trial fell back on gmin
    # stepping at ss, cold (0.8 s of CPU a trial against 0.23 s). Starting it from the
    # precharged state avoids that.
    start = " ".join(f"v({block.prefix}{block.nets[node]})={vdd:.9g}" for node in BIAS_NODES)
    return rewritten(text, block, changes, additions) + f".nodeset {start}\n"


def bias_netlist(text, block, common_v, bias):
    """The netlist with the data lines driven from common_v (the noise input in series with dl),
    and each bias node held at its voltage by a transconductance ghold_<node> towards a source
    vtarget_<node>, beside a current source ifeed_<node> of 0 A."""
    additions = [f"vinput_dl {block.nets['dl']} common_input dc 0 ac 1",
                 f"vinput_dlb {block.nets['dlb']} common_input dc 0",
                 f"vcommon common_input 0 dc {common_v:.9g}"]
    for node in BIAS_NODES:
        net = block.nets[node]
        additions += [f"vtarget_{node} target_{node} 0 dc {bias[node]:.9g}",
                      f"ghold_{node} 0 {net} target_{node} {net} {HOLD_SIEMENS:g}",
                      f"ifeed_{node} 0 {net} dc 0"]
    return rewritten(text, block, {}, additions)


BIAS_DECK = """\
* Hacsa sense amplifier at a frozen decision bias
.include "{header}"
.include "{netlist}"
* The header sets KLU, which breaks .noise, so this deck goes back to Sparse 1.3.
.option sparse

vsupply vdd 0 {vdd}
vstrobe sae 0 {sae}
vprecharge pchb 0 {vdd}
vselect cs0 0 0
vselect_b cs0b 0 {vdd}
vbitline bl 0 {bitline}
vbitline_b blb 0 {bitline}
xdut bl blb bl blb bl blb bl blb cs0 0 0 0 cs0b vdd vdd vdd pchb pchb 0 0 vdd sae q vdd 0 hacsa_periph

{nodeset}
.end
"""


def bias_deck(path, header, netlist, vdd, sae, bitline, nodeset):
    nodes = ".nodeset " + " ".join(f"v({node})={value:.9g}" for node, value in nodeset.items())
    path.write_text(BIAS_DECK.format(header=header, netlist=netlist, vdd=f"{vdd:.9g}", sae=f"{sae:.9g}",
                                     bitline=f"{bitline:.9g}", nodeset=nodes))
    return path


# arithmetic

def offset_sigma(devices):
    """Square root of the sum over devices of (sensitivity x sigma Vth)^2, in mV."""
    terms = [(device.sensitivity * device.sigma_vth_mv) ** 2 for device in devices.values()]
    if not terms or not all(math.isfinite(term) for term in terms):
        raise ModelError("a device has no sensitivity or no threshold sigma")
    return math.sqrt(sum(terms))


# At the gates the input pair's own sensitivity is +1 on the dl side and -1 on the dlb side by
# definition. The search refers its input to dl - dlb as sae starts to rise, and the floating
# data lines still move apart by a few percent before the pair integrates, so the two sides
# come out 0.94 to 0.97 on the drawn block and 0.91 to 0.93 on the schematic at tt.
def check_unity(devices, tolerance=UNITY_TOLERANCE):
    for name, wanted in zip(INPUT_PAIR, (1.0, -1.0)):
        value = devices[name].sensitivity
        if not abs(value - wanted) <= tolerance:
            raise ModelError(f"the sensitivity of {name} came out {value:.4f}, not {wanted:+.0f}")


def noise_moment(waves, vdd, level=NOISE_LEVEL):
    """When the outputs' common mode first falls through level x VDD after sae rises through
    VDD/2. The latch has then taken over from the input pair, which is still in saturation."""
    waves = offset.checked(waves, ("sae", "sense_dl", "sense_dlb"))
    time = waves["time"]
    fire = offset.first_crossing(time, waves["sae"], vdd / 2, time[0], rising=True)
    if fire is None:
        raise ModelError("sae never rose through VDD/2")
    common = (waves["sense_dl"] + waves["sense_dlb"]) / 2
    moment = offset.first_crossing(time, common, level * vdd, fire, rising=False)
    if moment is None:
        raise ModelError(f"the outputs never fell to {level:g} VDD together")
    return moment


def frozen_bias(waves, moment):
    """sae and the bias nodes at moment, with the two sides averaged so that the latch is
    balanced."""
    waves = offset.checked(waves, ("sae",) + BIAS_NODES)
    value = {name: float(numpy.interp(moment, waves["time"], waves[name])) for name in ("sae",) + BIAS_NODES}
    x = (value["x_dl"] + value["x_dlb"]) / 2
    output = (value["sense_dl"] + value["sense_dlb"]) / 2
    return {"sae": value["sae"], "tail": value["tail"], "x_dl": x, "x_dlb": x, "sense_dl": output, "sense_dlb": output}


def held_common(waves, vdd):
    """(dl + dlb) / 2 in volts as sae starts to rise, where the bench reads the held input."""
    waves = offset.checked(waves, ("sae", "dl", "dlb"))
    time = waves["time"]
    start = offset.first_crossing(time, waves["sae"], 0.1 * vdd, time[0], rising=True)
    if start is None:
        raise ModelError("sae never rose")
    return float(numpy.interp(start, time, (waves["dl"] + waves["dlb"]) / 2))


# simulation

def noise(simulator, folder, header, text, block, vdd, bias, common_v, band_hz):
    """Input-referred noise in mV rms from NOISE_FLOOR_HZ to band_hz, from .noise at the frozen
    bias. ngspice has no periodic noise analysis, so this is an estimate. The bias nodes are
    first held at their voltages, and the currents that this takes are then fed by ideal
    current sources, which leave the small-signal circuit as it was."""
    netlist = Path(folder, "sense_noise.spice")
    netlist.write_text(bias_netlist(text, block, common_v, bias))
    nodes = {node: block.prefix + block.nets[node] for node in BIAS_NODES}
    deck = bias_deck(Path(folder, "sense_noise.sp"), header, netlist, vdd, bias["sae"], vdd - offset.DROP_V,
                     {nodes[node]: bias[node] for node in BIAS_NODES})
    simulator.command(f"source {deck}")

    # held
    simulator.command("op")
    for node in BIAS_NODES:
        target = float(simulator.vector(f"{block.prefix}target_{node}")[0])
        current = HOLD_SIEMENS * (target - float(simulator.vector(nodes[node])[0]))
        simulator.command(f"alter g.{block.prefix}ghold_{node} gain = 0")
        simulator.command(f"alter i.{block.prefix}ifeed_{node} dc = {current:.12g}")

    # fed
    simulator.command("op")
    for node in BIAS_NODES:
        reached = float(simulator.vector(nodes[node])[0])
        if abs(reached - bias[node]) > BIAS_TOLERANCE_V:
            raise ModelError(f"the fed bias put {node} at {reached:.4f} V, not {bias[node]:.4f} V")

    output = f"v({nodes['sense_dl']}, {nodes['sense_dlb']})"
    simulator.command(f"noise {output} v.{block.prefix}vinput_dl dec {NOISE_POINTS_PER_DECADE} "
                      f"{NOISE_FLOOR_HZ:g} {band_hz:.6g}")
    total = float(simulator.vector("inoise_total")[0])
    if not (math.isfinite(total) and total > 0):
        raise ModelError(f"the noise analysis gave an input noise of {total}")
    return 1e3 * total


def parameters(header, netlist, vdd, folder):
    """Offset, decision time and noise of the sense amplifier in netlist (the schematic, with
    the instance xsense, or the flat extracted block) under header, with the run's files in
    folder. The noise is an estimate from .noise at a frozen bias of the balanced decision,
    integrated up to 1/(2 t_decision). ngspice has no periodic noise analysis. Any failure
    is raised as ModelError or kit.KitError."""
    try:
        return measured(header, netlist, vdd, Path(folder))
    except offset.SimulationError as error:
        raise ModelError(str(error)) from error


def measured(header, netlist, vdd, folder):
    started = clock.process_time()
    folder.mkdir(parents=True, exist_ok=True)
    text = Path(netlist).read_text()
    header_text = Path(header).read_text()
    if header_parameter(header_text, "MC_MM_SWITCH") != 0:
        raise ModelError("the header must set MC_MM_SWITCH=0, because the searches are of the nominal block")
    factor = header_parameter(header_text, "mismatch_factor")
    if factor is None:
        raise ModelError("the header sets no mismatch_factor")

    block, devices = group(text)
    for device in devices.values():
        device.sigma_vth_mv = 1e3 * kit.parallel_sigma(
            [(instance.kind, instance.w_um, instance.l_um, instance.mult) for instance in device.instances], factor)

    # nominal search
    shifted = Path(folder, "sense_shift.spice")
    shifted.write_text(shifted_netlist(text, block, devices, vdd))
    probes = offset.probes_for(shifted.read_text())
    probes |= {node: block.prefix + block.nets[node] for node in BIAS_NODES}
    simulator = offset.Ngspice(folder / "ngspice.log")
    bench = offset.Bench(simulator, offset.write_deck(folder, header, shifted, vdd, probes), probes)
    bench.place_switch(vdd)
    bench.fit_hold(vdd)
    systematic = offset.search(lambda trim, strict: bench.decide_at(trim, strict, vdd))

    # one search a device
    def around(trim, strict):
        return bench.decide_at(systematic + trim, strict, vdd)

    for device in devices.values():
        source = f"v.{block.prefix}vshift_{device.name}"
        simulator.command(f"alter {source} dc = {SHIFT_MV / 1e3:.9g}")
        limit, steps = NARROW_SEARCH if device.name in NARROW else WIDE_SEARCH
        try:
            found = offset.search(around, limit, steps)
        except offset.SimulationError:
            if (limit, steps) == WIDE_SEARCH:
                raise
            limit, steps = WIDE_SEARCH
            found = offset.search(around, limit, steps)
        simulator.command(f"alter {source} dc = 0")
        device.trip_mv = systematic + found
        device.sensitivity = found / SHIFT_MV
        device.search_limit_mv = limit
    check_unity(devices)

    # decision at a small input
    delays = []
    for sign in (1, -1):
        if bench.decide_at(systematic + sign * DECISION_INPUT_MV, False, vdd) != sign:
            raise ModelError(f"the amplifier did not read {sign * DECISION_INPUT_MV:+g} mV from its trip point")
        delays.append(bench.trials[-1][1].delay_ns)
    decision_ns = sum(delays) / len(delays)

    # noise at the balanced decision
    waves = bench.run(bench.trim_for(systematic))
    moment = noise_moment(waves, vdd)
    bias = frozen_bias(waves, moment)
    common_v = held_common(waves, vdd)
    band_hz = 1 / (2 * decision_ns * 1e-9)
    noise_mv = noise(simulator, folder, header, text, block, vdd, bias, common_v, band_hz)

    # both circuits out of the shared library, for a caller that runs several corners
    simulator.command("remcirc")
    simulator.command("remcirc")

    bias |= {"common": common_v, "moment_ns": moment * 1e9}
    # the switch placement, the hold fit and the balanced run are not among the bench's trials
    runs = len(bench.trials) + 4
    return Parameters(devices, offset_sigma(devices), systematic, decision_ns, noise_mv, band_hz / 1e9, bias,
                      runs, clock.process_time() - started)


def main():
    try:
        result = parameters(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                            float(os.environ["SIGNOFF_VDD"]), os.environ["SIGNOFF_DIR"])
    except (KeyError, ValueError, OSError, ModelError, kit.KitError) as error:
        print(f"sense_amp: {error}", file=sys.stderr)
        return 1
    for device in result.devices.values():
        names = " ".join(instance.name for instance in device.instances)
        print(f"{device.name}: {device.kind}, {len(device.instances)} instances ({names}), "
              f"sigma Vth {device.sigma_vth_mv:.3f} mV, trip {device.trip_mv:+.4f} mV "
              f"(searched within {device.search_limit_mv:g} mV)", file=sys.stderr)
    bias = result.noise_bias
    print(f"noise bias at {bias['moment_ns']:.4f} ns: sae {bias['sae']:.3f} V, tail {bias['tail']:.3f} V, "
          f"x {bias['x_dl']:.3f} V, outputs {bias['sense_dl']:.3f} V, data lines {bias['common']:.4f} V", file=sys.stderr)
    print(f"{result.runs} runs and the noise analysis in {result.cpu_s:.2f} s of CPU", file=sys.stderr)
    print(f"offset_sigma_mv = {result.offset_sigma_mv:.4f}")
    print(f"offset_systematic_mv = {result.offset_systematic_mv:.4f}")
    print(f"decision_ns = {result.decision_ns:.4f}")
    print(f"noise_mv = {result.noise_mv:.4f} (estimate: .noise at a frozen bias up to {result.noise_band_ghz:.3f} GHz, "
          f"ngspice has no periodic noise analysis)")
    for device in result.devices.values():
        print(f"sensitivity_{device.name} = {device.sensitivity:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
