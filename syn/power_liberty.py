#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# power_liberty.py  Liberty copy without default input-pin power
# ------------------------------------------------------------------------------
# The sg13g2 flops give each input pin internal_power groups with 'when'
# conditions plus one default group. Liberty uses the default only in states
# that no condition covers, but OpenSTA adds it on top and so doubles the
# clock-pin energy. The default is dropped wherever a pin has conditional
# groups, and every other line is kept.

import sys


# ==============================================================================
# Parsing
# ==============================================================================

def parse(lines):
    root = {"head": None, "body": [], "tail": None}
    stack = [root]
    for line in lines:
        opens, closes = line.count("{"), line.count("}")
        if opens > 1 or closes > 1 or (opens and closes):
            raise ValueError(f"unexpected brace layout: {line.strip()}")
        if opens:
            node = {"head": line, "body": [], "tail": None}
            stack[-1]["body"].append(node)
            stack.append(node)
        elif closes:
            if len(stack) == 1:
                raise ValueError("unbalanced closing brace")
            stack[-1]["tail"] = line
            stack.pop()
        else:
            stack[-1]["body"].append(line)
    if len(stack) != 1:
        raise ValueError("unbalanced opening brace")
    return root


def emit(node, out):
    if node["head"] is not None:
        out.append(node["head"])
    for item in node["body"]:
        if isinstance(item, dict):
            emit(item, out)
        else:
            out.append(item)
    if node["tail"] is not None:
        out.append(node["tail"])


# ==============================================================================
# Filtering
# ==============================================================================

def group_name(node):
    return node["head"].strip().split("(")[0].strip()


def has_attribute(node, name):
    return any(isinstance(item, str) and item.strip().startswith(name)
               for item in node["body"])


def strip_defaults(node):
    removed = 0
    children = [item for item in node["body"] if isinstance(item, dict)]
    if node["head"] is not None and group_name(node) == "pin":
        powers = [c for c in children if group_name(c) == "internal_power"]
        conditional = [c for c in powers if has_attribute(c, "when")]
        if conditional:
            drop = [c for c in powers
                    if not has_attribute(c, "when") and not has_attribute(c, "related_pin")]
            for c in drop:
                node["body"].remove(c)
            removed += len(drop)
    for child in children:
        removed += strip_defaults(child)
    return removed


# ==============================================================================
# Main
# ==============================================================================

def main(argv):
    if len(argv) != 3:
        sys.stderr.write("usage: power_liberty.py IN.lib OUT.lib\n")
        return 2
    with open(argv[1]) as handle:
        lines = handle.readlines()
    try:
        tree = parse(lines)
    except ValueError as error:
        sys.stderr.write(f"power_liberty: {error}\n")
        return 1
    removed = strip_defaults(tree)
    if removed == 0:
        sys.stderr.write("power_liberty: no default input-pin power groups found\n")
        return 1
    out = []
    emit(tree, out)
    with open(argv[2], "w") as handle:
        handle.writelines(out)
    print(f"power_liberty: dropped {removed} default internal_power groups")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
