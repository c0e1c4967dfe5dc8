"""Well junctions of the sampling network, from the drawing and the kit's junction data.

Magic's extraction for this kit carries no well capacitance. This script measures, on the drawn
GDS, each bootswitch's isolated p-well (the nBuLay area inside its NWell ring, junction to
nBuLay on VDD) and the n-well under its boosted PMOS devices (the n-well of the bootswitch that
lies over no nBuLay, junction TOP to substrate), reads the junction data of the kit's isolbox
subcircuit from the kit's ngspice model file, and writes benches/include/wells_drawn.sp.

    python3 -m gelhold.wells            # write benches/include/wells_drawn.sp (make wells)
    python3 -m gelhold.wells --check    # exit 1 when the file differs from what it would write

The method is the one the file carried when it was written by hand: zero-bias capacitance, so an
upper bound over the operating range; the p-well with the isolbox's dincaparea (its pj is the
p-well perimeter less the kit's fixed 3 um); the n-well with the isolbox's outer junction,
doutcaparea on the drawn area and perimeter and doutcapcorner on the kit's fixed corner
length, at the isolbox's default xd = 0. The isolbox passes areas in um2 and lengths in um
(scaling = 1e-6), so cj is read as F per um2 and cjsw as F per um.
"""

import argparse
import ast
import difflib
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from gelhold import ringcheck

GDS = Path("build/layout/gelhold_sampler.gds")
OUT = Path("benches/include/wells_drawn.sp")
KIT_MODELS = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"  # under $PDK_ROOT

BOOTSWITCH = "gelhold_bootswitch"
SWITCHES = ("XBIP", "XBIN", "XBFP", "XBFN")  # in the order of the file
DUT = "xsamp"  # the sampler's instance in benches/include/dut.sp
INSTANCE_NAME = 61  # GDS property that carries Magic's instance names
# Activ.drawing, GatPoly.drawing and pSD.drawing in the kit's KLayout layer table: a PMOS channel
# is gate poly over active under pSD
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)

# isolbox pWellBlock distance at which the kit's expressions are evaluated (the kit's default)
XD_UM = 0.0

# kit data used, as (model or element, parameter)
P_MODEL = "dincaparea_mod"
N_AREA_MODEL = "doutcaparea_mod"
N_CORNER_MODEL = "doutcapcorner_mod"
P_ELEMENT = "dincaparea"
N_AREA_ELEMENT = "doutcaparea"
N_CORNER_ELEMENT = "doutcapcorner"


class WellsError(Exception):
    pass


# KIT MODEL FILE

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)"
                     r"(meg|[tgkmunpfa])(?![a-z])", re.IGNORECASE)
_PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)")
_FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "log": math.log, "exp": math.exp, "abs": abs}


def evaluate(expression, names=None):
    """Value of a SPICE parameter expression of numbers, the given names and + - * / **."""
    names = names or {}
    text = expression.strip().strip("'{}").strip()
    text = _NUMBER.sub(lambda m: repr(float(m.group(1)) * _SUFFIX[m.group(2).lower()]), text)
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise WellsError(f"cannot read the expression {expression!r}") from error

    def value(node):
        if isinstance(node, ast.Expression):
            return value(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise WellsError(f"{expression!r} needs {node.id}, which the script does not set")
            return float(names[node.id.lower()])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = value(node.operand)
            return operand if isinstance(node.op, ast.UAdd) else -operand
        if isinstance(node, ast.BinOp):
            left, right = value(node.left), value(node.right)
            operations = {ast.Add: lambda: left + right, ast.Sub: lambda: left - right,
                          ast.Mult: lambda: left * right, ast.Div: lambda: left / right,
                          ast.Pow: lambda: left ** right}
            for kind, operation in operations.items():
                if isinstance(node.op, kind):
                    return operation()
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in _FUNCTIONS and len(node.args) == 1 and not node.keywords):
            return _FUNCTIONS[node.func.id.lower()](value(node.args[0]))
        raise WellsError(f"cannot evaluate {expression!r}")

    return value(tree)


def read_kit(path):
    """Return (models, elements) of a SPICE model file: parameter texts by lower-case name.

    models maps a .model name to the parameters of each of its definitions; elements maps a
    diode element name to the model ('model') and the instance parameters (area, pj) of each
    element of that name, in whichever subcircuit. A name used more than once is an error only
    when the script asks for it."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise WellsError(f"cannot read the kit's model file {path}: {error}") from error
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if lines:
                lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    models, elements = {}, {}
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".model" and len(words) >= 3:
            params = {key.lower(): val for key, val in _PARAM.findall(" ".join(words[3:]))}
            models.setdefault(words[1].lower(), []).append(params)
        elif head.startswith("d") and len(words) >= 4 and "=" not in words[3]:
            params = {key.lower(): val for key, val in _PARAM.findall(" ".join(words[4:]))}
            elements.setdefault(head, []).append({"model": words[3].lower(), **params})
    return models, elements


def _parameter(table, name, key, path):
    entries = table.get(name)
    if not entries:
        raise WellsError(f"{path} defines no {name}")
    if len(entries) > 1:
        raise WellsError(f"{path} defines {name} {len(entries)} times")
    entry = entries[0]
    if key not in entry:
        raise WellsError(f"{path}: {name} has no {key}")
    return entry[key]


def _linear(expression, variable, path, element):
    """(slope, offset) of an element's area or pj as a linear function of the isolbox's variable."""
    at = {"mf": 1.0, variable: 0.0}
    offset = evaluate(expression, at)
    at[variable] = 1.0
    slope = evaluate(expression, at) - offset
    at[variable] = 100.0
    if not math.isclose(evaluate(expression, at), offset + 100.0 * slope, rel_tol=1e-12, abs_tol=1e-12):
        raise WellsError(f"{path}: {element} {expression!r} is not linear in {variable}")
    return slope, offset


@dataclass(frozen=True)
class Junctions:
    """The kit's junction data at zero bias, in F per um2 and F per um, with lengths in um."""
    source: str
    p_cj: float  # p-well to nBuLay, on the p-well area
    p_cjsw: float  # on the p-well perimeter plus p_pj_offset
    p_pj_offset: float  # the kit's pj = mf*pws + offset (offset -3)
    n_cj: float  # n-well to substrate, on the n-well area
    n_cjsw: float  # on the n-well perimeter
    n_corner_cjsw: float  # on the fixed corner length
    n_corner_pj: float  # the kit's fixed corner length (14.4)


def kit_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise WellsError("PDK_ROOT is not set, so the kit's junction data cannot be found")
    return Path(root) / KIT_MODELS


def read_junctions(path=None):
    """Read the isolbox junction data from the kit's model file; fail when any of it is missing."""
    path = Path(path) if path is not None else kit_path()
    models, elements = read_kit(path)
    xds = {"xds": XD_UM, "xd": XD_UM * 1e-6, "scaling": 1e-6}

    def model_value(model, key):
        value = evaluate(_parameter(models, model, key, path), xds)
        if not value > 0:
            raise WellsError(f"{path}: {model} {key} is {value}, expected a positive capacitance")
        return value

    def element_model(element, model):
        named = _parameter(elements, element, "model", path)
        if named != model:
            raise WellsError(f"{path}: {element} uses {named}, expected {model}")

    for element, model in ((P_ELEMENT, P_MODEL), (N_AREA_ELEMENT, N_AREA_MODEL),
                           (N_CORNER_ELEMENT, N_CORNER_MODEL)):
        element_model(element, model)
    # the drawn area and perimeter enter one for one; only the p-well pj has an offset
    checks = [(P_ELEMENT, "area", "aws", 0.0), (N_AREA_ELEMENT, "area", "abus", 0.0),
              (N_AREA_ELEMENT, "pj", "pbs", 0.0)]
    for element, key, variable, expected_offset in checks:
        slope, offset = _linear(_parameter(elements, element, key, path), variable, path, element)
        if slope != 1.0 or offset != expected_offset:
            raise WellsError(f"{path}: {element} {key} is not the drawn {variable}")
    slope, p_offset = _linear(_parameter(elements, P_ELEMENT, "pj", path), "pws", path, P_ELEMENT)
    if slope != 1.0:
        raise WellsError(f"{path}: {P_ELEMENT} pj is not the drawn perimeter plus a constant")
    slope, corner = _linear(_parameter(elements, N_CORNER_ELEMENT, "pj", path), "pbs", path,
                            N_CORNER_ELEMENT)
    if slope != 0.0 or not corner > 0:
        raise WellsError(f"{path}: {N_CORNER_ELEMENT} pj is not a fixed corner length")
    root = os.environ.get("PDK_ROOT")
    source = str(path)
    if root and Path(path).resolve().is_relative_to(Path(root).resolve()):
        source = "$PDK_ROOT/" + str(Path(path).resolve().relative_to(Path(root).resolve()))
    return Junctions(
        source=source,
        p_cj=model_value(P_MODEL, "cj"),
        p_cjsw=model_value(P_MODEL, "cjsw"),
        p_pj_offset=p_offset,
        n_cj=model_value(N_AREA_MODEL, "cj"),
        n_cjsw=model_value(N_AREA_MODEL, "cjsw"),
        n_corner_cjsw=model_value(N_CORNER_MODEL, "cjsw"),
        n_corner_pj=corner,
    )


# DRAWING

@dataclass(frozen=True)
class Well:
    area: float  # um2
    perimeter: float  # um
    width: float  # bounding box, um
    height: float
    vertices: int


@dataclass(frozen=True)
class Switch:
    name: str
    pwell: Well  # isolated p-well inside the ring
    nwell: Well  # n-well under the boosted PMOS devices


def _well(polygons, dbu):
    polygon = polygons[0]
    merged = db.Region(polygon)
    box = polygon.bbox()
    return Well(area=merged.area() * dbu * dbu, perimeter=merged.perimeter() * dbu,
                width=box.width() * dbu, height=box.height() * dbu, vertices=polygon.num_points())


def measure(gds=GDS):
    """Return the wells of each bootswitch instance of the drawing, in the order of SWITCHES."""
    gds = Path(gds)
    if not gds.is_file():
        raise WellsError(f"{gds} does not exist: run make layout")
    try:
        layout, top = ringcheck.read_top(gds)
    except ringcheck.RingCheckError as error:
        raise WellsError(str(error)) from error
    dbu = layout.dbu
    nwell = ringcheck.region(layout, top, ringcheck.NWELL)
    nbulay = ringcheck.region(layout, top, ringcheck.NBULAY)

    isolated = db.Region()
    for piece, open_edges in ringcheck.isolated_wells(nwell, nbulay):
        if not open_edges.is_empty():
            centre = open_edges.bbox().center()
            raise WellsError(f"{gds}: NWell ring open at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um, "
                             "so the p-well there is not isolated (python3 -m gelhold.ringcheck)")
        isolated += piece
    # n-wells over no nBuLay: in a bootswitch, the one under the boosted PMOS devices
    plain_nwell = nwell.not_interacting(nbulay)
    pmos_channels = (ringcheck.region(layout, top, ACTIV) & ringcheck.region(layout, top, GATPOLY)
                     & ringcheck.region(layout, top, PSD))

    found = {}
    claimed = db.Region()
    for instance in top.each_inst():
        if instance.cell.name != BOOTSWITCH:
            continue
        name = instance.property(INSTANCE_NAME)
        if not name:
            raise WellsError(f"{gds}: a {BOOTSWITCH} instance in {top.name} carries no instance name")
        name = str(name).upper()
        if name in found:
            raise WellsError(f"{gds}: two {BOOTSWITCH} instances are named {name}")
        box = db.Region(instance.bbox())
        wells = {}
        for kind, candidates in (("isolated p-well", isolated), ("n-well outside the ring", plain_nwell)):
            polygons = list(candidates.inside(box).each())
            if len(polygons) != 1:
                raise WellsError(f"{gds}: {name} has {len(polygons)} {kind}s, expected one")
            wells[kind] = _well(polygons, dbu)
            claimed += db.Region(polygons[0])
        if pmos_channels.inside(db.Region(polygons[0])).is_empty():
            raise WellsError(f"{gds}: the n-well outside the ring in {name} holds no PMOS device")
        found[name] = Switch(name, wells["isolated p-well"], wells["n-well outside the ring"])
    if sorted(found) != sorted(SWITCHES):
        raise WellsError(f"{gds}: {BOOTSWITCH} instances {sorted(found)}, expected {sorted(SWITCHES)}")
    stray = isolated - claimed
    if not stray.is_empty():
        centre = stray.bbox().center()
        raise WellsError(f"{gds}: an isolated p-well at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um "
                         "belongs to no bootswitch, and this file would give it no junction")
    return [found[name] for name in SWITCHES]


# CAPACITANCES AND THE FILE

def pwell_terms(well, kit):
    """(area term, perimeter term) of the p-well to nBuLay junction, in F."""
    return kit.p_cj * well.area, kit.p_cjsw * (well.perimeter + kit.p_pj_offset)


def nwell_terms(well, kit):
    """(area, perimeter, corner) terms of the n-well to substrate junction, in F."""
    return kit.n_cj * well.area, kit.n_cjsw * well.perimeter, kit.n_corner_cjsw * kit.n_corner_pj


def _af(value):
    return f"{value * 1e18:.6g}"


def _ff(value):
    return f"{value * 1e15:.2f}"


def _cap(value):
    return f"{value * 1e15:.1f}f"


def render(switches, kit, gds=GDS):
    offset = -kit.p_pj_offset
    lines = [
        "* WELL JUNCTIONS OF THE SAMPLING NETWORK",
        "* Generated by `python3 -m gelhold.wells` (make wells) from the drawing and the kit's model",
        "* file. Do not edit by hand: change the drawing and run make wells. tests/test_wells.py fails",
        "* when this file differs from what the script makes of the current drawing.",
        "* Magic's extraction for this kit carries no well capacitance, so the junctions of each",
        "* bootswitch's isolated p-well (to nBuLay, on VDD) and of the n-well under its boosted PMOS",
        "* devices (TOP to substrate) are written here, for the schematic and the extracted runs alike.",
        "* Zero-bias values, so an upper bound over the operating range, with the junction data of the",
        f"* kit's isolbox subcircuit at xd = {XD_UM:g}, areas in um2 and lengths in um as the isolbox",
        f"* passes them, from {kit.source}:",
        f"*   p-well to nBuLay, model {P_MODEL}: cj {_af(kit.p_cj)} aF/um2 on the p-well inside the ring,",
        f"*   cjsw {_af(kit.p_cjsw)} aF/um on its perimeter less {offset:g} um (the kit's pj).",
        f"*   n-well to substrate, models {N_AREA_MODEL} and {N_CORNER_MODEL}: cj {_af(kit.n_cj)} aF/um2,",
        f"*   cjsw {_af(kit.n_cjsw)} aF/um, and {_af(kit.n_corner_cjsw)} aF/um on the model's fixed"
        f" {kit.n_corner_pj:g} um of corners.",
        "*   The kit models no plain n-well junction, so this n-well to substrate junction of the",
        "*   isolbox stands in.",
        f"* Wells measured with KLayout on {gds}: merged NWell and nBuLay,",
        "* the p-well is the nBuLay inside the ring; bounding box, vertices, area and outline:",
    ]
    for switch in switches:
        p, n = switch.pwell, switch.nwell
        p_terms, n_terms = pwell_terms(p, kit), nwell_terms(n, kit)
        lines.append(f"*   {switch.name} p-well {p.width:.3f} x {p.height:.3f} um, {p.vertices} vertices: "
                     f"{p.area:.4f} um2, {p.perimeter:.3f} um;")
        lines.append(f"*     {' + '.join(_ff(t) for t in p_terms)} = {_ff(sum(p_terms))} fF")
        lines.append(f"*   {switch.name} n-well {n.width:.3f} x {n.height:.3f} um, {n.vertices} vertices: "
                     f"{n.area:.4f} um2, {n.perimeter:.3f} um;")
        lines.append(f"*     {' + '.join(_ff(t) for t in n_terms)} = {_ff(sum(n_terms))} fF")
    for switch in switches:
        suffix, node = switch.name[2:], f"{DUT}.{switch.name.lower()}"
        lines.append(f"CWELL{suffix} {node}.well vdd {_cap(sum(pwell_terms(switch.pwell, kit)))}")
    for switch in switches:
        suffix, node = switch.name[2:], f"{DUT}.{switch.name.lower()}"
        lines.append(f"CTOP{suffix} {node}.top 0 {_cap(sum(nwell_terms(switch.nwell, kit)))}")
    return "\n".join(lines) + "\n"


def generate(gds=GDS, models=None):
    return render(measure(gds), read_junctions(models), gds)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m gelhold.wells", description=__doc__.splitlines()[0])
    parser.add_argument("--gds", type=Path, default=GDS, help=f"the drawing (default {GDS})")
    parser.add_argument("--models", type=Path, default=None,
                        help=f"the kit's model file (default $PDK_ROOT/{KIT_MODELS})")
    parser.add_argument("--out", type=Path, default=OUT, help=f"the file to write (default {OUT})")
    parser.add_argument("--check", action="store_true", help="compare with --out instead of writing it")
    args = parser.parse_args(argv)
    try:
        text = generate(args.gds, args.models)
    except WellsError as error:
        print(f"wells failed: {error}")
        return 1
    if args.check:
        current = args.out.read_text() if args.out.is_file() else ""
        if current != text:
            sys.stdout.writelines(difflib.unified_diff(current.splitlines(True), text.splitlines(True),
                                                       str(args.out), "from the drawing"))
            print(f"wells failed: {args.out} differs from the drawing; run make wells")
            return 1
        print(f"wells: {args.out} matches the drawing")
        return 0
    args.out.write_text(text)
    print(f"wells: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
