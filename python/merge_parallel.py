"""Merge the parallel fingers of an extracted netlist into one instance each.

Magic extracts every finger of a multi-finger transistor as its own instance, so the
extracted residue amplifier core holds 228 MOSFETs where its schematic holds 43, and every
time point evaluates each of them. Fingers that share all four nets and every size are
exactly one device with m equal to their count, including its mismatch, which the kit
scales by 1/sqrt(m w l). Capacitors and every other line pass through unchanged.
"""

import re
import sys
from pathlib import Path

MOSFETS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class NetlistError(ValueError):
    pass


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """Return (name, nets, model, params) of a MOSFET instance line, or None for any other line."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    models = [index for index, word in enumerate(words) if word in MOSFETS]
    if not models:
        return None
    if models != [5]:
        raise NetlistError(f"MOSFET line without four nets: {line}")
    params = {}
    for word in words[6:]:
        match = re.fullmatch(r"([A-Za-z_]\w*)=(\S+)", word)
        if not match:
            raise NetlistError(f"unreadable parameter {word!r} in: {line}")
        params[match.group(1).lower()] = match.group(2)
    return words[0], words[1:5], words[5], params


def merge(text):
    """Return the netlist with parallel MOSFET fingers merged, and the counts before and after."""
    out, groups, order = [], {}, []
    for line in joined_lines(text):
        device = parse_device(line)
        if device is None:
            if line.lower().startswith(".ends") and order:
                out += [render(groups[key]) for key in order]
                groups, order = {}, []
            out.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = device
        if "m" in params:
            raise NetlistError(f"{name} already carries m, which this merge does not expect")
        if source < drain:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in params or second in params:
                    params[first], params[second] = params.get(second), params.get(first)
        key = (model, drain, gate, source, bulk, tuple(sorted(params.items())))
        if key not in groups:
            groups[key] = [name, [drain, gate, source, bulk], model, params, 0]
            order.append(key)
        groups[key][4] += 1
    if order:
        raise NetlistError("MOSFET lines outside a .subckt")
    before = sum(1 for line in joined_lines(text) if parse_device(line))
    after = sum(1 for line in out if parse_device(line))
    return "\n".join(out) + "\n", before, after


def render(group):
    name, nets, model, params, count = group
    words = [name] + nets + [model] + [f"{key}={value}" for key, value in params.items()]
    return " ".join(words + [f"m={count}"])


def main(source, target):
    text, before, after = merge(Path(source).read_text())
    Path(target).write_text(f"* {Path(source).name} with parallel fingers merged by python/merge_parallel.py\n" + text)
    print(f"{before} MOSFET instances merged into {after}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED MERGED")
    main(*sys.argv[1:])
