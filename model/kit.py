"""Threshold mismatch of the SKY130 core devices, as the kit's own model files define it."""

import ast
import functools
import math
import os
import re
from pathlib import Path

DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8")
MODELS = Path("libs.tech", "combined", "continuous")


class KitError(Exception):
    pass


def default_kit():
    if "PDK_ROOT" not in os.environ:
        raise KitError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"], "sky130A")


def statements(text):
    """SPICE lines with continuations joined, comments dropped, in lower case."""
    lines = []
    for line in text.lower().splitlines():
        line = line.split(";", 1)[0].split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def assignments(text):
    """name = value pairs of a parameter list, where a braced value may hold spaces."""
    pairs = {}
    for name, braced, plain in re.findall(r"([a-z_][\w.]*)\s*=\s*(?:\{([^{}]*)\}|([^\s{}]+))", text):
        pairs[name] = braced if braced else plain
    return pairs


def read_coefficients(path):
    """Every sw_mm_vth0_* of the kit's global parameters, in volts times um."""
    coefficients = {}
    for line in statements(path.read_text()):
        if line.startswith(".param"):
            for name, value in assignments(line[len(".param"):]).items():
                if name.startswith("sw_mm_vth0_"):
                    try:
                        coefficients[name] = float(value)
                    except ValueError:
                        raise KitError(f"{path}: {name} = {value} is not a number") from None
    return coefficients


def read_subcircuit(lines, device):
    """The parameters and the delvto expression of one device's subcircuit."""
    start = next((k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", device]), None)
    if start is None:
        raise KitError(f"the kit's models hold no subcircuit {device}")
    parameters, expression = {}, None
    for line in lines[start + 1:]:
        if line.startswith(".ends"):
            break
        if line.startswith(".param"):
            parameters.update(assignments(line[len(".param"):]))
        elif line.startswith("m") and expression is None:
            expression = assignments(line).get("delvto")
    if expression is None:
        raise KitError(f"the subcircuit {device} has no delvto on its device line")
    return parameters, expression


OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


def evaluate(expression, names, draw):
    """An arithmetic SPICE expression, with AGAUSS(mean, spread, sigmas) at draw standard
    deviations from its mean."""
    def agauss(mean, spread, sigmas):
        return mean + draw * spread / sigmas

    functions = {"sqrt": math.sqrt, "agauss": agauss}

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](value(node.left), value(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise KitError(f"'{node.id}' in '{expression}' is not known")
            return names[node.id](draw) if callable(names[node.id]) else names[node.id]
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in functions:
            return functions[node.func.id](*(value(argument) for argument in node.args))
        raise KitError(f"cannot evaluate '{expression}'")

    try:
        return value(ast.parse(expression.replace("^", "**"), mode="eval"))
    except (SyntaxError, TypeError, ValueError, ZeroDivisionError, OverflowError) as error:
        raise KitError(f"cannot evaluate '{expression}': {error}") from None


@functools.lru_cache(maxsize=None)
def read_kit(kit):
    folder = Path(kit, MODELS)
    try:
        coefficients = read_coefficients(folder / "models_global.spice")
        lines = statements((folder / "models_fet.spice").read_text())
    except OSError as error:
        raise KitError(f"cannot read the kit's models: {error}") from None
    return coefficients, {device: read_subcircuit(lines, device) for device in DEVICES}


def sigma_vth(device, w_um, l_um, mult=1, mismatch_factor=1.0, kit=None):
    """Standard deviation in volts of the threshold shift that a mismatch sample gives one
    instance of device, from the AGAUSS term of its delvto."""
    if device not in DEVICES:
        raise KitError(f"no mismatch law for {device}")
    if not (w_um > 0 and l_um > 0 and mult > 0):
        raise KitError(f"{device}: w = {w_um}, l = {l_um} and mult = {mult} must be positive")
    coefficients, subcircuits = read_kit(str(kit or default_kit()))
    parameters, expression = subcircuits[device]

    # Corner shifts (sw_vth0_*) are added outside AGAUSS, so they drop out of the difference
    # between two draws. Any other name is an error.
    names = dict(coefficients)
    names |= {"l": l_um, "w": w_um, "mult": mult, "mismatch_factor": mismatch_factor, "mc_mm_switch": 1.0}
    for name, text in parameters.items():
        if name not in names and name.startswith("swx_"):
            names[name] = functools.partial(evaluate, text, names)
    for name in re.findall(r"[a-z_]\w*", expression + " " + " ".join(parameters.values())):
        if name.startswith("sw_vth0_") and name not in names:
            names[name] = 0.0

    values = [evaluate(expression, names, draw) for draw in (-1, 0, 1)]
    sigma = values[2] - values[1]
    if abs((values[1] - values[0]) - sigma) > 1e-9 * abs(sigma):
        raise KitError(f"{device}: delvto is not linear in its AGAUSS term")
    if not sigma > 0:
        raise KitError(f"{device}: delvto has no mismatch term")
    return sigma


def parallel_sigma(instances, mismatch_factor=1.0, kit=None):
    """Threshold sigma of one device made of parallel instances (device, w, l, mult), each drawn
    on its own. The device's shift is the mean of its instances' shifts, weighted by W/L."""
    if not instances:
        raise KitError("a device needs at least one instance")
    weights = [w / l for _, w, l, _ in instances]
    total = sum(weights)
    variance = sum((weight / total * sigma_vth(device, w, l, mult, mismatch_factor, kit)) ** 2
                   for weight, (device, w, l, mult) in zip(weights, instances))
    return math.sqrt(variance)
