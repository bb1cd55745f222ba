#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# count_devices.py  Device count of a cell, flattened
# ------------------------------------------------------------------------------
"""Counts the devices under a subcircuit, flattening own and kit subcircuits.

Usage: count_devices.py TOP FILE [FILE ...]

Kit primitives (MOS, resistors, MIM) count as one device each, whatever their
fingers. Lumped R, L and C elements are wire loads and are not counted, nor
are XSPICE instances (the controller and its bridges).
"""
import re
import sys

PRIMITIVES = re.compile(r"^(sg13_(lv|hv)_(nmos|pmos)|rppd|rhigh|rsil|cap_cmim|cap_rfcmim)$")


def parse(texts):
    """Return {subcircuit: [instance master names]} from SPICE texts."""
    cells = {}
    current = None
    for text in texts:
        lines = []
        for raw in text.splitlines():
            line = raw.split("$", 1)[0].rstrip()
            if not line.strip() or line.lstrip().startswith("*"):
                continue
            if line.startswith("+"):
                if not lines:
                    raise ValueError("continuation line with nothing to continue")
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
        for line in lines:
            fields = line.split()
            head = fields[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise ValueError(f"subcircuit {current} is not closed")
                if len(fields) < 2:
                    raise ValueError("subcircuit without a name")
                current = fields[1]
                cells[current] = []
            elif head == ".ends":
                if current is None:
                    raise ValueError(".ends without .subckt")
                current = None
            elif current is not None and head.startswith("x"):
                nodes = [f for f in fields[1:] if "=" not in f]
                if len(nodes) < 2:
                    raise ValueError(f"instance {fields[0]} has no master")
                cells[current].append(nodes[-1])
        if current is not None:
            raise ValueError(f"subcircuit {current} is not closed")
    return cells


def count(cells, top, extra=None):
    """Devices under top. extra maps further subcircuits (kit cells)."""
    library = dict(extra or {})
    library.update(cells)
    if top not in library:
        raise KeyError(f"subcircuit {top} is not defined")
    memo = {}

    def walk(name, stack):
        if name in memo:
            return memo[name]
        if name in stack:
            raise ValueError(f"subcircuit {name} instantiates itself")
        total = 0
        for master in library[name]:
            if PRIMITIVES.match(master):
                total += 1
            elif master in library:
                total += walk(master, stack + [name])
            else:
                raise KeyError(f"{name} uses {master}, which is not defined")
        memo[name] = total
        return total

    return walk(top, [])


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    top = argv[1]
    try:
        texts = []
        for path in argv[2:]:
            with open(path) as handle:
                texts.append(handle.read())
        print(f"devices = {count(parse(texts), top)}")
    except (OSError, ValueError, KeyError) as error:
        print(f"count_devices.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
