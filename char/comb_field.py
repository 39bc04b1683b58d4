import os

# one thread per process
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import argparse
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELL = "UNSTAK_COMB_PROBE"

VACUUM_PERMITTIVITY = 8.8541878  # aF/um
GRID = 0.005  # um
MARGIN = 1.0  # um of oxide kept above the Metal2 top
LIMIT = 400  # iterations
TOLERANCE = 1e-9  # residual norm over right-hand side norm
GRID_CHANGE = 0.03
TOP_CHANGE = 0.01

# The probe is extracted with style ngspice(), which takes the nominal
# variant of the kit's extract section.
MAGIC_VARIANT = "()"

NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


class Failure(Exception):
    pass


# FILES

def read_text(path, what):
    if not os.path.isfile(path):
        raise Failure(f"{what} not found: {path}")
    with open(path) as stream:
        return stream.read()


def number(text, what):
    if not re.fullmatch(NUMBER, text.strip()):
        raise Failure(f"cannot parse {what}: '{text}'")
    return float(text)


# ITF STACK

class Stack:
    def __init__(self, path, dielectrics, conductors):
        self.path = path
        self.dielectrics = dielectrics
        self.conductors = conductors
        self.height = dielectrics[-1]["top"] if dielectrics else 0.0

    def conductor(self, name):
        if name not in self.conductors:
            raise Failure(f"ITF file {self.path} has no CONDUCTOR {name}")
        return self.conductors[name]

    # Relative permittivity of each cell row below top. A row must not
    # straddle an interface, so a layer off the grid fails.
    def rows(self, top, step, rows):
        if top > self.height + 1e-9:
            raise Failure(f"ITF stack in {self.path} ends at {self.height:.4f} um,"
                          f" below the top boundary at {top:.4f} um")
        for layer in self.dielectrics:
            if layer["bottom"] < top - 1e-9:
                on_grid(layer["bottom"], step, f"bottom of dielectric {layer['name']}")
        centres = (np.arange(rows) + 0.5) * step
        permittivity = np.zeros(rows)
        for layer in self.dielectrics:
            inside = (centres >= layer["bottom"]) & (centres < layer["top"])
            permittivity[inside] = layer["er"]
        return permittivity


def read_stack(path):
    text = read_text(path, "ITF file")
    text = re.sub(r"\$[^\n]*", "", text)

    entries = []
    for match in re.finditer(r"\b(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}", text):
        kind, name, body = match.groups()
        fields = dict(re.findall(r"(\w+)\s*=\s*(\S+)", body))
        if "THICKNESS" not in fields:
            raise Failure(f"ITF {kind} {name} has no THICKNESS")
        entry = {"kind": kind, "name": name,
                 "thickness": number(fields["THICKNESS"], f"THICKNESS of {name}")}
        if entry["thickness"] <= 0:
            raise Failure(f"ITF {kind} {name} has no thickness")
        if kind == "DIELECTRIC":
            if "ER" not in fields:
                raise Failure(f"ITF DIELECTRIC {name} has no ER")
            entry["er"] = number(fields["ER"], f"ER of {name}")
            if entry["er"] <= 0:
                raise Failure(f"ITF DIELECTRIC {name} has ER {fields['ER']}, not above zero")
        entries.append(entry)
    declared = len(re.findall(r"^\s*(?:DIELECTRIC|CONDUCTOR)\b", text, re.MULTILINE))
    if declared != len(entries):
        raise Failure(f"ITF file {path} has {declared - len(entries)} layer lines that cannot be parsed")
    if not any(entry["kind"] == "DIELECTRIC" for entry in entries):
        raise Failure(f"ITF file {path} has no DIELECTRIC")

    # Layers are listed from the top down. A conductor sits at the bottom
    # of the dielectric listed just above it, inside that dielectric.
    dielectrics = []
    conductors = {}
    pending = []
    height = 0.0
    for entry in reversed(entries):
        if entry["kind"] == "CONDUCTOR":
            pending.append(entry)
            continue
        for conductor in pending:
            conductors[conductor["name"]] = {
                "bottom": height,
                "top": height + conductor["thickness"],
                "dielectric": entry["name"],
                "er": entry["er"],
                "room": entry["thickness"],
            }
        pending = []
        top = height + entry["thickness"]
        dielectrics.append({"name": entry["name"], "bottom": height, "top": top, "er": entry["er"]})
        height = top
    for conductor in pending:
        conductors[conductor["name"]] = None
    return Stack(path, dielectrics, conductors)


def metal(stack, name):
    conductor = stack.conductor(name)
    if conductor is None:
        raise Failure(f"ITF CONDUCTOR {name} has no DIELECTRIC listed above it")
    if conductor["top"] - conductor["bottom"] > conductor["room"] + 1e-9:
        raise Failure(f"ITF CONDUCTOR {name} is thicker than its dielectric {conductor['dielectric']}")
    return conductor


def metals(stack):
    lower = metal(stack, "Metal1")
    upper = metal(stack, "Metal2")
    if upper["bottom"] < lower["top"] + 1e-9:
        raise Failure(f"Metal2 does not sit above Metal1 in {stack.path}")
    return lower, upper


# COMB PLAN

# Words of a Tcl list: braces group, no substitution.
def tcl_words(text, what):
    words = []
    index = 0
    while True:
        while index < len(text) and text[index].isspace():
            index += 1
        if index == len(text):
            return words
        if text[index] == "{":
            depth = 1
            end = index + 1
            while end < len(text) and depth:
                depth += {"{": 1, "}": -1}.get(text[end], 0)
                end += 1
            if depth:
                raise Failure(f"{what} has an unmatched open brace")
            words.append(text[index + 1:end - 1])
            index = end
            if index < len(text) and not text[index].isspace():
                raise Failure(f"{what} has characters after a close brace")
        else:
            end = index
            while end < len(text) and not text[end].isspace():
                end += 1
            word = text[index:end]
            if any(mark in word for mark in '{}"\\[]$'):
                raise Failure(f"{what} has a word this reader does not take: {word}")
            words.append(word)
            index = end


def tcl_dict(text, what):
    words = tcl_words(text, what)
    if len(words) % 2:
        raise Failure(f"{what} is not a dict: odd number of words")
    return dict(zip(words[0::2], words[1::2]))


def read_plan(path):
    plan = tcl_dict(read_text(path, "comb plan"), f"comb plan {path}")
    for key in ("stacking", "fingers", "pitch", "run", "end_gap", "metal1", "metal2"):
        if key not in plan:
            raise Failure(f"comb plan {path} has no {key}")

    if plan["stacking"] not in ("same", "other"):
        raise Failure(f"comb plan {path} has stacking '{plan['stacking']}', not same or other")
    result = {"stacking": plan["stacking"]}
    for key in ("fingers", "pitch", "run", "end_gap"):
        result[key] = number(plan[key], f"{key} in comb plan {path}")
        if result[key] <= 0:
            raise Failure(f"comb plan {path} has {key} {plan[key]}, not above zero")
    if result["fingers"] != int(result["fingers"]) or result["fingers"] < 2:
        raise Failure(f"comb plan {path} has {plan['fingers']} fingers, not a count of two or more")
    result["fingers"] = int(result["fingers"])

    for layer in ("metal1", "metal2"):
        fields = tcl_dict(plan[layer], f"{layer} in comb plan {path}")
        entry = {}
        for key in ("width", "space", "tips"):
            if key not in fields:
                raise Failure(f"{layer} in comb plan {path} has no {key}")
            entry[key] = number(fields[key], f"{layer} {key} in comb plan {path}")
            if entry[key] <= 0:
                raise Failure(f"{layer} in comb plan {path} has {key} {fields[key]}, not above zero")
        if abs(entry["width"] + entry["space"] - result["pitch"]) > 1e-6:
            raise Failure(f"{layer} width and space in comb plan {path} do not add up to the pitch")
        result[layer] = entry

    result["nets"] = None
    if "nets" in plan:
        names = list(tcl_dict(plan["nets"], f"nets in comb plan {path}"))
        if len(names) != 2:
            raise Failure(f"comb plan {path} does not name two nets")
        result["nets"] = names
    return result


# MAGIC

def magic_coupling(path, first, second):
    wanted = sorted([first.lower(), second.lower()])
    lines = []
    for line in read_text(path, "extracted netlist (make it with: make comb)").splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s+[$;].*$", "", line)
        if line.startswith("+"):
            if not lines:
                raise Failure(f"netlist starts with a continuation line: {line}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    total = 0.0
    found = 0
    for line in lines:
        if line[0].lower() != "c":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise Failure(f"cannot parse capacitor line: {line}")
        match = re.fullmatch(f"({NUMBER})(meg|mil|[tgkmunpfa])?(f)?", fields[3], re.IGNORECASE)
        if not match:
            raise Failure(f"cannot parse capacitor line: {line}")
        value = float(match.group(1))
        if match.group(2):
            value *= SCALES[match.group(2).lower()]
        if sorted([fields[1].lower(), fields[2].lower()]) == wanted:
            total += value
            found += 1
    if not found:
        raise Failure(f"no capacitor between {first} and {second} in {path}")
    if total <= 0:
        raise Failure(f"capacitance between {first} and {second} is not positive: {total}")
    return total


def tech_lines(path, depth=0):
    if depth > 8:
        raise Failure(f"Magic tech file includes nest too deep at {path}")
    lines = []
    for line in read_text(path, "Magic tech file").splitlines():
        match = re.match(r"^\s*include\s+(\S+)\s*$", line)
        if not match:
            lines.append(line)
            continue
        included = os.path.join(os.path.dirname(path), match.group(1))
        if not os.path.isfile(included) and os.path.isfile(included + ".tech"):
            included += ".tech"
        lines.extend(tech_lines(included, depth + 1))
    return lines


# Magic's sidewall coupling per um between two edges s um apart is
# capacitance / (s + offset), in aF/um with units microns.
def magic_sidewalls(path):
    inside = False
    variants = {"*"}
    found = {}
    for line in tech_lines(path):
        words = line.split()
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[:1] == ["variants"] and len(words) == 2:
            variants = set(words[1].split(","))
        elif words[:1] == ["defaultsidewall"] and len(words) >= 4:
            plane = words[2]
            if plane not in ("metal1", "metal2") or plane in found:
                continue
            if MAGIC_VARIANT not in variants and "*" not in variants:
                continue
            capacitance = number(words[3], f"defaultsidewall of {plane}")
            offset = number(words[4], f"defaultsidewall offset of {plane}") if len(words) > 4 else 0.0
            found[plane] = (capacitance, offset)
    if not inside:
        raise Failure(f"Magic tech file {path} has no extract section")
    for plane in ("metal1", "metal2"):
        if plane not in found:
            raise Failure(f"Magic tech file {path} has no defaultsidewall for {plane}"
                          f" in variant {MAGIC_VARIANT}")
    return found


def magic_sidewall(coefficients, space):
    capacitance, offset = coefficients
    if space + offset <= 0:
        raise Failure(f"Magic sidewall is not defined at {space} um")
    return capacitance / (space + offset)


# CROSS-SECTIONS

# x runs across the fingers over one periodic cell, z up from the
# substrate; every rectangle is (left, right, bottom, top, net).
def comb_section(plan, stack, margin):
    lower, upper = metals(stack)
    pitch = plan["pitch"]
    width1 = plan["metal1"]["width"]
    width2 = plan["metal2"]["width"]

    # Metal2 centred on the Metal1 finger, as layout/capacitor.tcl draws it
    inset = (width1 - width2) / 2.0
    rectangles = []
    for index, net1 in enumerate(("A", "B")):
        left = index * pitch
        net2 = net1 if plan["stacking"] == "same" else {"A": "B", "B": "A"}[net1]
        rectangles.append((left, left + width1, lower["bottom"], lower["top"], net1))
        rectangles.append((left + inset, left + inset + width2, upper["bottom"], upper["top"], net2))
    return {"width": 2 * pitch, "top": upper["top"] + margin, "rectangles": rectangles}


def layer_section(stack, name, width, space, margin):
    conductor = metal(stack, name)
    _, upper = metals(stack)
    pitch = width + space
    rectangles = [(index * pitch, index * pitch + width, conductor["bottom"], conductor["top"], net)
                  for index, net in enumerate(("A", "B"))]
    return {"width": 2 * pitch, "top": upper["top"] + margin, "rectangles": rectangles}


def on_grid(value, step, what):
    count = round(value / step)
    if abs(count * step - value) > 1e-6 * step + 1e-12:
        raise Failure(f"{what} at {value:.6g} um is off the {step:g} um grid")
    return count


# SOLVER

def apply_operator(potential, east, north):
    flux = east * (potential - np.roll(potential, -1, axis=1))
    result = flux - np.roll(flux, 1, axis=1)
    flux = north * (potential[:-1] - potential[1:])
    result[:-1] += flux
    result[1:] -= flux
    return result


# Exact inverse of the stack without metal, with the permittivity averaged
# along each row: an FFT across the periodic x and one tridiagonal solve in
# z per mode. Metal nodes are zeroed around it, which keeps it symmetric
# and positive definite.
class Preconditioner:
    def __init__(self, east, north, free):
        self.free = free
        self.columns = east.shape[1]
        east_row = east[1:].mean(axis=1)
        north_row = north.mean(axis=1)
        modes = self.columns // 2 + 1
        wave = 2.0 - 2.0 * np.cos(2.0 * np.pi * np.arange(modes) / self.columns)
        above = np.append(north_row[1:], 0.0)
        diagonal = east_row[:, None] * wave[None, :] + (north_row + above)[:, None]
        self.lower = -north_row
        self.upper = -above
        rows = diagonal.shape[0]
        self.inverse = np.empty((rows, modes))
        self.ratio = np.empty((rows, modes))
        self.inverse[0] = 1.0 / diagonal[0]
        self.ratio[0] = self.upper[0] * self.inverse[0]
        for row in range(1, rows):
            self.inverse[row] = 1.0 / (diagonal[row] - self.lower[row] * self.ratio[row - 1])
            self.ratio[row] = self.upper[row] * self.inverse[row]

    def __call__(self, residual):
        spectrum = np.fft.rfft(residual[1:], axis=1)
        rows = spectrum.shape[0]
        spectrum[0] *= self.inverse[0]
        for row in range(1, rows):
            spectrum[row] = (spectrum[row] - self.lower[row] * spectrum[row - 1]) * self.inverse[row]
        for row in range(rows - 2, -1, -1):
            spectrum[row] -= self.ratio[row] * spectrum[row + 1]
        result = np.zeros_like(residual)
        result[1:] = np.fft.irfft(spectrum, n=self.columns, axis=1)
        result[~self.free] = 0.0
        return result


# Coupling per um of run over the periodic cell, in aF/um: one net at 1 V,
# the other net and the substrate at 0 V, Neumann top.
def solve(section, stack, step, limit, driven="A"):
    columns = on_grid(section["width"], step, "periodic cell width")
    rows = on_grid(section["top"], step, "top boundary")
    permittivity = np.repeat(stack.rows(section["top"], step, rows)[:, None], columns, axis=1)
    if np.any(permittivity <= 0):
        raise Failure(f"ITF stack in {stack.path} leaves cells without a dielectric")

    # edge permittivities, a cell average on each side
    east = np.zeros((rows + 1, columns))
    east[1:] += permittivity / 2.0
    east[:-1] += permittivity / 2.0
    north = (permittivity + np.roll(permittivity, 1, axis=1)) / 2.0

    # nodes held by metal, substrate in row 0
    owner = np.zeros((rows + 1, columns), dtype=np.int8)
    owner[0] = 3
    codes = {"A": 1, "B": 2}
    for left, right, bottom, top, net in section["rectangles"]:
        first = on_grid(left, step, "metal edge")
        last = on_grid(right, step, "metal edge")
        low = on_grid(bottom, step, "metal bottom")
        high = on_grid(top, step, "metal top")
        if high >= rows:
            raise Failure("metal reaches the top boundary")
        block = owner[low:high + 1, np.arange(first, last + 1) % columns]
        if np.any((block != 0) & (block != codes[net])):
            raise Failure("metal of the two nets touches in the cross-section")
        owner[low:high + 1, np.arange(first, last + 1) % columns] = codes[net]
    for net in codes:
        if not np.any(owner == codes[net]):
            raise Failure(f"net {net} has no metal in the cross-section")
    free = owner == 0
    sensed = "B" if driven == "A" else "A"

    potential = np.where(owner == codes[driven], 1.0, 0.0)
    right_side = -apply_operator(potential, east, north)
    right_side[~free] = 0.0
    scale = np.linalg.norm(right_side)
    if scale == 0:
        raise Failure("driven net has no free node next to it")

    # preconditioned conjugate gradient
    precondition = Preconditioner(east, north, free)
    solution = np.zeros_like(potential)
    residual = right_side.copy()
    search = precondition(residual)
    product = np.vdot(residual, search)
    relative = 1.0
    iterations = 0
    while iterations < limit:
        iterations += 1
        image = apply_operator(search, east, north)
        image[~free] = 0.0
        length = product / np.vdot(search, image)
        solution += length * search
        residual -= length * image
        relative = np.linalg.norm(residual) / scale
        if relative < TOLERANCE:
            # The updated residual drifts from the true one, so the stop
            # is decided on a fresh residual.
            residual = right_side - apply_operator(solution, east, north)
            residual[~free] = 0.0
            relative = np.linalg.norm(residual) / scale
            if relative < TOLERANCE:
                break
        direction = precondition(residual)
        following = np.vdot(residual, direction)
        search = direction + (following / product) * search
        product = following
    if relative >= TOLERANCE:
        raise Failure(f"solve stopped at its limit of {limit} iterations with residual"
                      f" {relative:.2e}, above the tolerance {TOLERANCE:.0e}")

    # charge by Gauss's law: flux out of the boxes around the nodes of a net
    flux = apply_operator(potential + solution, east, north)
    coupling = -flux[owner == codes[sensed]].sum() * VACUUM_PERMITTIVITY
    substrate = -flux[owner == 3].sum() * VACUUM_PERMITTIVITY
    return {"coupling": coupling, "substrate": substrate, "iterations": iterations,
            "residual": relative, "nodes": free.sum(), "step": step, "top": section["top"]}


# REPORT

def say(text):
    print(f"comb field: {text}", flush=True)


def change(first, second):
    return abs(second - first) / abs(first)


def describe(result):
    return (f"{result['coupling']:.2f} aF/um per pitch pair, {result['iterations']} iterations,"
            f" residual {result['residual']:.1e}, {result['nodes']} free nodes")


def parse_arguments(argv):
    parser = argparse.ArgumentParser(prog="comb_field.py")
    parser.add_argument("--itf")
    parser.add_argument("--tech")
    parser.add_argument("--plan", default=os.path.join(ROOT, "build", "comb", f"{CELL}.plan"))
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "extracted", f"{CELL}.spice"))
    parser.add_argument("--grid", type=float, default=GRID)
    parser.add_argument("--margin", type=float, default=MARGIN)
    parser.add_argument("--limit", type=int, default=LIMIT)
    parser.add_argument("--single", action="store_true",
                        help="one solve at --grid, without refinement or comparison")
    parser.add_argument("--swap", action="store_true", help="drive net B and sense net A")
    parser.add_argument("--check", action="store_true")
    arguments = parser.parse_args(argv)
    if arguments.grid <= 0 or arguments.margin <= 0 or arguments.limit < 1:
        raise Failure("grid, margin and limit must be above zero")

    kit = os.environ.get("PDK_ROOT", "")
    if arguments.itf is None or (arguments.tech is None and not arguments.single):
        if not kit:
            raise Failure("PDK_ROOT is not set")
        kit = os.path.join(kit, "ihp-sg13g2", "libs.tech")
    if arguments.itf is None:
        arguments.itf = os.path.join(kit, "parasitics", "itf", "sg13g2_typ.itf")
    if arguments.tech is None and not arguments.single:
        arguments.tech = os.path.join(kit, "magic", "ihp-sg13g2.tech")
    return arguments


def single(arguments, stack, plan):
    driven = "B" if arguments.swap else "A"
    for name, conductor in zip(("Metal1", "Metal2"), metals(stack)):
        say(f"{name} {conductor['bottom']:.4f} to {conductor['top']:.4f} um in {conductor['dielectric']}"
            f" (ER {conductor['er']:g})")
    result = solve(comb_section(plan, stack, arguments.margin), stack, arguments.grid,
                   arguments.limit, driven)
    say(f"net {driven} driven, grid {arguments.grid:g} um, top {result['top']:.4f} um")
    say(f"coupling {result['coupling']:.4f} aF/um per pitch pair, {result['iterations']} iterations,"
        f" residual {result['residual']:.1e}")
    return 0


def report(arguments, stack, plan):
    lower, upper = metals(stack)
    if plan["nets"] is None:
        raise Failure(f"comb plan {arguments.plan} does not name its nets")
    first, second = plan["nets"]
    extracted = magic_coupling(arguments.netlist, first, second) * 1e15
    sidewalls = magic_sidewalls(arguments.tech)

    say(f"{CELL}, stacking {plan['stacking']}, {plan['fingers']} fingers, pitch {plan['pitch']:.3f} um,"
        f" run {plan['run']:.3f} um, net A {first}, net B {second}")
    say(f"ITF {stack.path}")
    for name, conductor in (("Metal1", lower), ("Metal2", upper)):
        say(f"{name} {conductor['bottom']:.3f} to {conductor['top']:.3f} um above the substrate,"
            f" in {conductor['dielectric']} (ER {conductor['er']:g})")
    say(f"Metal1 to Metal2 {upper['bottom'] - lower['top']:.3f} um;"
        f" substrate grounded at 0 um, top boundary zero normal field")

    # grid and top boundary
    step = arguments.grid
    section = comb_section(plan, stack, arguments.margin)
    coarse = solve(section, stack, step, arguments.limit)
    say(f"grid {step:g} um: {describe(coarse)}")
    fine = solve(section, stack, step / 2.0, arguments.limit)
    say(f"grid {step / 2.0:g} um: {describe(fine)}")
    grid_change = change(coarse["coupling"], fine["coupling"])
    say(f"halving the grid moves the coupling by {100 * grid_change:.2f}% (limit {100 * GRID_CHANGE:.0f}%)")
    raised = solve(comb_section(plan, stack, 2 * arguments.margin), stack, step, arguments.limit)
    top_change = change(coarse["coupling"], raised["coupling"])
    say(f"top at {coarse['top']:.3f} um: {coarse['coupling']:.2f} aF/um, at {raised['top']:.3f} um:"
        f" {raised['coupling']:.2f} aF/um, change {100 * top_change:.3f}% (limit {100 * TOP_CHANGE:.0f}%)")
    say(f"net A to substrate {fine['substrate']:.2f} aF/um per pitch pair")

    # run part and tips
    per_pitch = fine["coupling"] / 2.0
    pitches = plan["fingers"] - 1
    run_part = per_pitch * plan["run"] * pitches * 1e-3
    say(f"run: {per_pitch:.2f} aF/um per pitch x {plan['run']:.3f} um x {pitches} pitches"
        f" = {run_part:.3f} fF")
    cache = {}

    def per_gap(name, width, space):
        key = (name, round(width, 6), round(space, 6))
        if key not in cache:
            result = solve(layer_section(stack, name, width, space, arguments.margin), stack, step,
                           arguments.limit)
            cache[key] = result["coupling"] / 2.0
        return cache[key]

    tips = 0.0
    for layer, name in (("metal1", "Metal1"), ("metal2", "Metal2")):
        fingers = plan[layer]
        edge = per_gap(name, fingers["width"], plan["end_gap"])
        part = fingers["tips"] * fingers["width"] * edge * 1e-3
        say(f"{name} tips: {fingers['tips']:.0f} x {fingers['width']:.3f} um x {edge:.2f} aF/um"
            f" at the {plan['end_gap']:.3f} um end gap = {part:.3f} fF")
        tips += part
    total = run_part + tips
    say(f"second simulation {total:.3f} fF (run {run_part:.3f} + tips {tips:.3f}),"
        f" Magic {extracted:.3f} fF, Magic / second simulation {extracted / total:.3f}")

    # per gap against Magic's sidewall
    sidewall_sum = sum(magic_sidewall(sidewalls[layer], plan[layer]["space"])
                       for layer in ("metal1", "metal2"))
    say(f"per pitch in the comb {per_pitch:.1f} aF/um; Magic's sidewalls for one Metal1 and one Metal2 gap"
        f" alone add to {sidewall_sum:.1f} aF/um; ratio {sidewall_sum / per_pitch:.3f}")
    for layer, name in (("metal1", "Metal1"), ("metal2", "Metal2")):
        fingers = plan[layer]
        gap = per_gap(name, fingers["width"], fingers["space"])
        coefficient = magic_sidewall(sidewalls[layer], fingers["space"])
        capacitance, offset = sidewalls[layer]
        say(f"{name} alone, {fingers['width']:.3f} um lines at {fingers['space']:.3f} um: {gap:.1f} aF/um"
            f" per gap; Magic sidewall {capacitance:g} / ({fingers['space']:.3f}"
            f" {'-' if offset < 0 else '+'} {abs(offset):g})"
            f" = {coefficient:.1f} aF/um; ratio {coefficient / gap:.3f}")

    if not arguments.check:
        return 0
    reasons = []
    if grid_change >= GRID_CHANGE:
        reasons.append(f"halving the grid moves the coupling by {100 * grid_change:.2f}%")
    if top_change >= TOP_CHANGE:
        reasons.append(f"raising the top boundary moves the coupling by {100 * top_change:.3f}%")
    if reasons:
        say("FAIL, " + "; ".join(reasons))
        return 1
    say("PASS")
    return 0


def main(argv):
    try:
        arguments = parse_arguments(argv)
        stack = read_stack(arguments.itf)
        metals(stack)
        plan = read_plan(arguments.plan)
        if arguments.single:
            return single(arguments, stack, plan)
        return report(arguments, stack, plan)
    except Failure as failure:
        print(f"comb field: {failure}", file=sys.stderr, flush=True)
        return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
