"""C1 to C2 coupling and node wiring of the extracted core, read from its netlist."""

import os
from pathlib import Path

from measure.measure import MeasurementError, run_post

CELL = "hulda_core"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}


def capacitance(text):
    text = text.lower()
    if text and text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def cell_capacitors(lines, cell=CELL):
    """Plain capacitors of one subcircuit as (node, node, farad)."""
    inside = False
    found = False
    capacitors = []
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = found = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c"):
            if len(fields) < 4:
                raise MeasurementError(f"capacitor line without a value: {line.strip()!r}")
            try:
                capacitors.append((fields[1], fields[2], capacitance(fields[3])))
            except ValueError as error:
                raise MeasurementError(f"unreadable capacitor value in {line.strip()!r}") from error
    if not found:
        raise MeasurementError(f"no subcircuit {cell} in the netlist")
    return capacitors


def node_figures(capacitors):
    nodes = {node for first, second, _ in capacitors for node in (first, second)}
    for node in ("n1", "n2"):
        if node not in nodes:
            raise MeasurementError(f"node {node} carries no extracted capacitance, not an extracted core")
    coupling = sum(value for first, second, value in capacitors if {first, second} == {"n1", "n2"})
    wiring = {node: sum(value for first, second, value in capacitors if node in (first, second))
              for node in ("n1", "n2")}
    return coupling, wiring["n1"], wiring["n2"]


def hold_couplings(capacitors, ground="vss"):
    """Extracted capacitance between CH and each other net but ground, in farad."""
    couplings = {}
    for first, second, value in capacitors:
        if "ch" in (first, second) and first != second:
            other = second if first == "ch" else first
            if other != ground:
                couplings[other] = couplings.get(other, 0.0) + value
    return couplings


def main():
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist or not Path(netlist).is_file():
        raise MeasurementError("SIGNOFF_NETLIST does not name a file")
    capacitors = cell_capacitors(Path(netlist).read_text().splitlines())
    coupling, first, second = node_figures(capacitors)
    print(f"c12_ff = {coupling * 1e15:.4f}")
    print(f"n1_wiring_ff = {first * 1e15:.4f}")
    print(f"n2_wiring_ff = {second * 1e15:.4f}")

    # the hold capacitor floats through the next conversion, so every net that moves then counts
    couplings = hold_couplings(capacitors)
    for net in ("vrefp", "vrefn", "n1", "n2", "hd", "hdb"):
        print(f"ch_{net}_ff = {couplings.get(net, 0.0) * 1e15:.4f}")
    worst = max(couplings, key=couplings.get) if couplings else None
    if worst:
        print(f"largest coupling of ch is to {worst}")
    print(f"ch_coupling_max_ff = {(couplings[worst] if worst else 0.0) * 1e15:.4f}")


if __name__ == "__main__":
    run_post(main, "coupling")
