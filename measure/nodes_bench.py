"""The nodes bench: dC/dV of the capacitor nodes, on the netlist and on its copy with the extractor's junctions mended."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from measure.measure import MeasurementError, run_dir, run_post
from measure.model_params import CAPACITANCE_RANGE, assemble, number, printed_blocks

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "nodes.sp"
CELL = "hulda_core"
NODES = {"vn1": "n1", "vn2": "n2"}
SLOPE_SPAN = (0.3, 0.7)

# The kit's hv MOS wrappers compute default junctions whenever as is at or below 1e-50, so an
# extracted finger whose shared diffusion was given to its neighbour gets it counted twice.
DEFAULT_BELOW = 1e-50
MENDED_AREA = "1e-24"

# Magic gives the diffusion of a net that no finger claims, the PMOS's p+ included, to one finger of
# that net as extra n+ area. No finger owns more than its outer stripe, so a larger junction is such a
# lump, and the copy gives that finger the junction of its other side.
OUTER_STRIPE = 0.34e-6
BOUND_MARGIN = 0.05
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def spice_number(text):
    text = text.lower()
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnuma])?", text)
    if not match:
        raise MeasurementError(f"unreadable number {text!r}")
    scale = 1e6 if match.group(2) == "meg" else SCALE.get(match.group(2), 1.0)
    return float(match.group(1)) * scale


def statements(lines):
    """Netlist lines with their continuation lines joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def parameter(fields, name):
    found = [field for field in fields if field.lower().startswith(name + "=")]
    if not found:
        raise MeasurementError(f"MOS finger without {name}: {' '.join(fields)!r}")
    return found[0], spice_number(found[0].split("=", 1)[1])


def mended_finger(fields):
    """One extracted MOS finger with its zero and lumped junctions mended, and what was mended."""
    fields = list(fields)
    _, width = parameter(fields, "w")
    bound = width * OUTER_STRIPE * (1 + BOUND_MARGIN)
    zero = lumped = 0
    for area_name, perimeter_name, other_area, other_perimeter in (("as", "ps", "ad", "pd"), ("ad", "pd", "as", "ps")):
        area_field, area = parameter(fields, area_name)
        perimeter_field, _ = parameter(fields, perimeter_name)
        if area > bound:
            _, own_area = parameter(fields, other_area)
            _, own_perimeter = parameter(fields, other_perimeter)
            if own_area > bound:
                raise MeasurementError(f"both junctions of a finger are lumped: {' '.join(fields)!r}")
            fields[fields.index(area_field)] = f"{area_name}={own_area:.6g}"
            fields[fields.index(perimeter_field)] = f"{perimeter_name}={own_perimeter:.6g}"
            lumped += 1
    area_field, area = parameter(fields, "as")
    if area <= DEFAULT_BELOW:
        fields[fields.index(area_field)] = f"as={MENDED_AREA}"
        zero += 1
    return fields, zero, lumped


def mended(text, cell=CELL):
    """The netlist with the cell's zero-area and lumped MOS junctions mended, and how many of each."""
    out, inside, found, zero, lumped = [], False, False, 0, 0
    for line in statements(text.splitlines()):
        fields = line.split()
        keyword = fields[0].lower() if fields else ""
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and any(f.startswith("sg13_hv_") for f in fields):
            fields, zero_here, lumped_here = mended_finger(fields)
            line = " ".join(fields)
            zero += zero_here
            lumped += lumped_here
        out.append(line)
    if not found:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    return "\n".join(out) + "\n", zero, lumped


def slope(curve, span=SLOPE_SPAN):
    """Least-squares dC/dV of a capacitance curve over the span, in F/V."""
    points = np.array([point for point in curve if span[0] - 1e-9 <= point[0] <= span[1] + 1e-9])
    if len(points) < 3 or points[0, 0] > span[0] + 1e-9 or points[-1, 0] < span[1] - 1e-9:
        raise MeasurementError(f"capacitance read at {len(points)} levels inside {span}, 3 spanning it needed")
    return float(np.polyfit(points[:, 0], points[:, 1], 1)[0])


def curves(log):
    """Each node's capacitance against its voltage, from the deck's printed blocks."""
    found = {node: [] for node in NODES.values()}
    for words, values in printed_blocks(log, "capacitance"):
        if len(words) != 2 or words[0] not in NODES or "farad" not in values:
            raise MeasurementError(f"garbled capacitance block {' '.join(words)!r}")
        farad = number(values["farad"], f"{words[0]} capacitance")
        if not CAPACITANCE_RANGE[0] <= farad <= CAPACITANCE_RANGE[1]:
            raise MeasurementError(f"{words[0]} capacitance {farad * 1e12:.3f} pF, not a working core")
        found[NODES[words[0]]].append((number(words[1], "level"), farad))
    return found


def node_curves(folder, name, header, netlist):
    """Each node's capacitance against its voltage, simulated on one netlist."""
    deck = folder / f"{name}.sp"
    deck.write_text(assemble(DECK.read_text(), header, netlist))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failure = re.search(r"(?im)^.*(error|timestep too small|aborted|singular matrix).*$", log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise MeasurementError(f"ngspice on {name}.sp failed: {reason}")
    return curves(log)


def simulate(folder, name, header, netlist):
    return {node: slope(curve) for node, curve in node_curves(folder, name, header, netlist).items()}


def main():
    folder = run_dir()
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    for name, value in (("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not value or not Path(value).is_file():
            raise MeasurementError(f"{name} does not name a file")

    text, zero, lumped = mended(Path(netlist).read_text())
    copy = folder / "netlist_mended.spice"
    copy.write_text(text)

    given = simulate(folder, "nodes_given", header, netlist)
    corrected = simulate(folder, "nodes_mended", header, str(copy))

    print(f"zero_area_fingers = {zero}")
    print(f"lumped_junctions = {lumped}")
    for node in ("n1", "n2"):
        print(f"{node}_dcdv_ff_v = {given[node] * 1e15:.4f}")
    for node in ("n1", "n2"):
        print(f"{node}_dcdv_mended_ff_v = {corrected[node] * 1e15:.4f}")


if __name__ == "__main__":
    run_post(main, "nodes")
