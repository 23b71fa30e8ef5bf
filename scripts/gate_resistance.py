#!/usr/bin/env python3
"""S21 and noise figure at tt and ss_hot with the drawn gate resistance of the inverter and follower."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from crossings import FigureError, copy_project, schematic_figures  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COPY = os.path.join(ROOT, "build", "gate_resistance")
OUTPUT = os.path.join(ROOT, "build", "gate_resistance.txt")
CORE = "circuits/lna_core.spice"
CORNERS = ["tt", "ss_hot"]
BENCHES = {"sp": "s21_min_db", "noise": "nf_max_db"}
RUNS = "build/gate_resistance_runs"

# process specification: salicided GatPoly (RSNRSIL, TC1NRSIL, RCRSIL) and
# Metal1 to silicide on GatPoly (RCM1NPLY), target values
SHEET = 7.0
SHEET_TC1 = 3.1e-3
SALICIDE = 4.5
CONTACT = 15.0

# poly from the edge of the active to the contacted bar, as layout/lna_core.py draws it
STUB = 0.18

# contacted ends of each finger in layout/lna_core.py; xmsk has no series
# resistor in the copy, because its gate is a mirror node
ENDS = {"xmp1": 1, "xmn1": 1, "xmsf": 1, "xmsk": 1}
SIMULATED = ["xmp1", "xmn1", "xmsf"]



def instances(lines):
    """Index, nodes and sizes of every device of ENDS."""
    found = {}
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0].lower() not in ENDS:
            continue
        if index + 1 < len(lines) and lines[index + 1].lstrip().startswith("+"):
            raise FigureError(f"{CORE}: {fields[0]} runs on over a continuation line")
        sizes = dict(field.lower().split("=", 1) for field in fields if "=" in field)
        try:
            w, l, ng = float(sizes["w"].rstrip("u")), float(sizes["l"].rstrip("u")), int(sizes["ng"])
        except (KeyError, ValueError):
            raise FigureError(f"{CORE}: {fields[0]} has no w and l in um and ng") from None
        found[fields[0].lower()] = (index, fields, w, l, ng)

    missing = [device for device in ENDS if device not in found]
    if missing:
        raise FigureError(f"{CORE}: no instance {', '.join(missing)}")
    return found


def gate_resistance(w, l, ng, ends):
    """Ohms at 27 C: the distributed finger, its poly stub, contact and salicide edge, fingers in parallel."""
    finger = w / ng
    distributed = SHEET * finger / ((3 if ends == 1 else 12) * l)
    end = SHEET * STUB / l + CONTACT + SALICIDE / finger
    return (distributed + end / ends) / ng, distributed / ng, end / ends / ng


def add_resistors(lines, found, values):
    for device in SIMULATED:
        index, fields, *_ = found[device]
        gate = fields[2]
        fields[2] = f"{device}_gate"
        lines[index] = " ".join(fields) + f"\nrgate_{device} {gate} {device}_gate {values[device]:.4g} tc1={SHEET_TC1:g}"
    return lines


def main():
    try:
        with open(os.path.join(ROOT, CORE)) as stream:
            found = instances(stream.read().splitlines())
        resistance = {device: gate_resistance(*found[device][2:], ENDS[device]) for device in ENDS}
        values = {device: value[0] for device, value in resistance.items()}
        copy_project(COPY, CORE, lambda lines: add_resistors(lines, instances(lines), values))

        results = {
            corner: tuple(schematic_figures(root, BENCHES, corner, f"{RUNS}/{corner}") for root in (ROOT, COPY))
            for corner in CORNERS
        }
    except (FigureError, OSError) as error:
        print(f"gate_resistance: {error}", file=sys.stderr)
        return 1

    rows = [f"{'device':8} {'ends':>4} {'fingers':>7} {'finger um':>9} {'poly ohm':>9} {'ends ohm':>9} {'total ohm':>9}"]
    for device, (total, distributed, end) in resistance.items():
        _, _, w, l, ng = found[device]
        rows.append(f"{device:8} {ENDS[device]:4d} {ng:7d} {w / ng:9.3f} {distributed:9.3f} {end:9.3f} {total:9.3f}")
    rows += ["", f"{'corner':8} {'figure':12} {'no rg':>8} {'with rg':>8} {'change':>8}"]
    for corner, (before, after) in results.items():
        for name in BENCHES.values():
            rows.append(f"{corner:8} {name:12} {before[name]:8.3f} {after[name]:8.3f} {after[name] - before[name]:+8.3f}")
    text = "\n".join(rows) + (
        f"\n\nseries gate resistors on {', '.join(SIMULATED)} of {CORE} at 27 C, tc1 {SHEET_TC1:g}, schematic;"
        f"\nsalicided GatPoly {SHEET:g} ohm/sq, {CONTACT:g} ohm a contact, {SALICIDE:g} ohm um at the salicide edge\n")

    with open(OUTPUT, "w") as stream:
        stream.write(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
