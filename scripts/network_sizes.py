#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

CAP = "sky130_fd_pr__cap_mim_m3_1"
RES = "sky130_fd_pr__res_high_po_0p35"
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)")


class NetworkError(Exception):
    pass


def devices(path, subcircuit=None):
    """(nodes, model, sizes) of every x line, inside one subcircuit if named."""
    inside = subcircuit is None
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = subcircuit is None or words[1] == subcircuit
            continue
        if keyword == ".ends":
            inside = subcircuit is None
            continue
        if inside and keyword.startswith("x"):
            model = next((word for word in words if word in (CAP, RES)), None)
            if model:
                nodes = words[1:words.index(model)]
                sizes = {key: float(value) for key, value in SIZE.findall(" ".join(words))}
                found.append((nodes, model, sizes))
    if not found:
        raise NetworkError(f"{path}: no resistor or MIM capacitor found")
    return found


def cap_area(found, plate, other):
    return sum(s["w"] * s["l"] for nodes, model, s in found
               if model == CAP and set(nodes[:2]) == {plate, other})


def chain_length(found, start, end):
    """Total length of a series chain of poly resistors from start to end."""
    edges = {}
    for nodes, model, sizes in found:
        if model == RES:
            a, b = nodes[:2]
            edges.setdefault(a, []).append((b, sizes["l"]))
            edges.setdefault(b, []).append((a, sizes["l"]))
    length, node, previous = 0.0, start, None
    while node != end:
        steps = [(b, l) for b, l in edges.get(node, []) if b != previous]
        if len(steps) != 1:
            raise NetworkError(f"no single series path from {start} to {end} at node {node}")
        previous, (node, step) = node, steps[0]
        length += step
    return length


def sizes(cell_path, bench_path):
    """Cint area a side and Rin and Rdac lengths, in the cell and in the bench copy."""
    cell = devices(cell_path, "sr_integrator")
    bench = devices(bench_path)
    return {
        "cint_p_um2": (cap_area(cell, "vgp", "x1n"), cap_area(bench, "vgp", "outn")),
        "cint_n_um2": (cap_area(cell, "vgn", "x1p"), cap_area(bench, "vgn", "outp")),
        "rin_squares": (chain_length(cell, "inp", "ip"), chain_length(bench, "inrp", "vgp")),
        "rdac_squares": (chain_length(cell, "vrefp", "da"), chain_length(bench, "dacp", "vgp")),
    }


def differences(table, tolerance=1e-3):
    return [f"{name}: cell {cell:g}, bench {bench:g}" for name, (cell, bench) in table.items()
            if cell <= 0 or abs(bench / cell - 1) > tolerance]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cell", type=Path)
    parser.add_argument("bench", type=Path)
    args = parser.parse_args()
    try:
        misses = differences(sizes(args.cell, args.bench))
    except (NetworkError, OSError, KeyError) as error:
        sys.exit(f"network sizes: {error}")
    for miss in misses:
        print(miss)
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
