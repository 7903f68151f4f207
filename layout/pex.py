# ---------------------------------------------------------------------------------------
# pex.py  the stack's extracted netlist for simulation
# ---------------------------------------------------------------------------------------
"""python layout/pex.py MAGIC_SPICE SCHEMATIC OUT: Magic's extraction as .subckt stack."""

import re
import sys
from collections import OrderedDict


class PexError(RuntimeError):
    """An extraction that cannot be turned into the stack's netlist."""


def joined_lines(path):
    try:
        with open(path) as fh:
            raw = fh.read().split("\n")
    except OSError as exc:
        raise PexError(f"{path}: {exc.strerror}") from None
    lines = []
    for line in raw:
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def schematic_ports(path, cell):
    for line in joined_lines(path):
        parts = line.split()
        if len(parts) >= 2 and parts[0].lower() == ".subckt" and parts[1] == cell:
            return parts[2:]
    raise PexError(f"{path}: no .subckt {cell}")


def convert(magic_path, schematic_path, cell="stack"):
    # the schematic's port order; every port must be a net of the extraction
    ports = schematic_ports(schematic_path, cell)
    body, wires, caps, nets = [], [], OrderedDict(), set()
    inside = False
    for line in joined_lines(magic_path):
        parts = line.split()
        if not parts or parts[0].startswith("*"):
            continue
        head = parts[0].lower()
        if head == ".subckt":
            if inside:
                raise PexError(f"{magic_path}: more than one subcircuit")
            inside = True
            continue
        if head == ".ends":
            inside = False
            continue
        if not inside:
            continue
        # identical MIM units in parallel become one cap_cmim with m = N, as netgen counts them
        if head.startswith("x") and len(parts) >= 4 and parts[3] == "cap_cmim":
            key = (parts[1], parts[2], " ".join(sorted(parts[4:])))
            caps[key] = caps.get(key, 0) + 1
            nets.update(parts[1:3])
            continue
        if head[0] == "c":
            wires.append(parts)
            continue
        if head[0] != "x":
            raise PexError(f"{magic_path}: an element that is neither a device nor a "
                           f"capacitor: {line}")
        fields = [p for p in parts[1:] if "=" not in p and not p.startswith("$")]
        nets.update(fields[:-1])
        body.append(line)
    if not body and not caps:
        raise PexError(f"{magic_path}: no devices in the extraction")
    missing = [p for p in ports if p not in nets]
    if missing:
        raise PexError(f"{magic_path}: ports not among the extracted nets: {', '.join(missing)}")
    # A capacitor on a net that no device or port touches (the floating poly pieces that the
    # resistor generators leave at snake ends) is dropped, since such a net has no DC
    # solution, and so is a zero-valued one; their sum is printed. Every device and every
    # other capacitance is kept.
    kept, dropped = [], 0.0
    for parts in wires:
        if len(parts) < 4:
            raise PexError(f"{magic_path}: capacitor line without a value: {' '.join(parts)}")
        value = farads(parts[3], magic_path)
        if parts[1] in nets and parts[2] in nets and value > 0:
            kept.append(parts[1:4])
        else:
            dropped += value
    out = [f"* {cell}: Magic's extraction, parallel MIM units merged and every element in "
           "canonical order by layout/pex.py",
           f".subckt {cell} {' '.join(ports)}"]
    out += canonical(caps, body, kept)
    out.append(f".ends {cell}")
    return out, dropped


# Magic names and orders the wiring capacitors differently on every run of one layout, and
# the whole circuit's transients must not depend on that order. Every element is therefore
# written sorted by what it connects and renamed by its place: two extractions of one layout
# give the same file.
def canonical(caps, body, wires):
    lines = []
    for k, (plus, minus, params, count) in enumerate(
            sorted((p, n, q, c) for (p, n, q), c in caps.items())):
        lines.append(f"XCU{k} {plus} {minus} cap_cmim {params} m={count}")
    devices = sorted(line.split(None, 1)[1] for line in body)
    lines += [f"XD{k} {rest}" for k, rest in enumerate(devices)]
    pairs = sorted((min(a, b), max(a, b), value) for a, b, value in wires)
    lines += [f"C{k} {a} {b} {value}" for k, (a, b, value) in enumerate(pairs)]
    return lines


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(text, path):
    hit = re.fullmatch(r"([0-9.eE+-]+)([fpnum]?)", text)
    try:
        return float(hit.group(1)) * SUFFIX.get(hit.group(2), 1.0)
    except (AttributeError, ValueError):
        raise PexError(f"{path}: capacitance {text!r} is not a number") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python layout/pex.py MAGIC_SPICE SCHEMATIC OUT", file=sys.stderr)
        return 2
    try:
        lines, dropped = convert(argv[0], argv[1])
    except PexError as exc:
        print(f"pex.py: {exc}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print(f"pex.py: {argv[2]}: {dropped * 1e12:.3f} pF on floating or empty nets dropped")
    return 0


if __name__ == "__main__":
    sys.exit(main())
