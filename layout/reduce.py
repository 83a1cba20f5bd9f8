"""Parallel transistors merged."""

import re
import sys
from pathlib import Path

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
JUNCTIONS = ("ad", "pd", "as", "ps")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.I)

# the kit computes every junction from w and ng below this source area
KIT_JUNCTIONS_BELOW = 1e-50


def number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f"cannot read the number {text!r}")
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


class Device:
    def __init__(self, line):
        words = line.split()
        self.line = line
        self.name = words[0]
        plain = [word for word in words[1:] if "=" not in word]
        self.params = [tuple(word.split("=", 1)) for word in words[1:] if "=" in word]
        if len(plain) < 2 or any(not key or not value for key, value in self.params):
            raise ValueError(f"cannot read the element {line!r}")
        self.nodes, self.model = plain[:-1], plain[-1]

    @property
    def is_mos(self):
        return self.model.lower() in MOS_MODELS

    def value(self, key, default=None):
        for name, text in self.params:
            if name.lower() == key:
                return number(text)
        if default is None:
            raise ValueError(f"{self.name} has no {key}")
        return default


def check_mos(device):
    if len(device.nodes) != 4:
        raise ValueError(f"{device.name}: a transistor has 4 nodes, not {len(device.nodes)}")
    device.value("w")
    device.value("l")
    count = device.value("m", 1.0)
    if count < 1 or count != int(count):
        raise ValueError(f"{device.name}: m={count} is no whole number")
    for key in JUNCTIONS:
        device.value(key, 0.0)


def explicit(device):
    return device.value("as", 0.0) > KIT_JUNCTIONS_BELOW


def merge_key(device):
    """Devices with one key are in parallel and of one size."""
    drain, gate, source, body = device.nodes
    sizes = tuple(sorted((key.lower(), float(f"{number(value):.9g}") if NUMBER.fullmatch(value) else value)
                         for key, value in device.params if key.lower() not in (*JUNCTIONS, "m")))

    # Drain and source may swap only where the line's own figures hold
    # the junctions; with a zero source area the kit draws them from w and ng.
    if explicit(device):
        return (device.model.lower(), "explicit", tuple(sorted((drain, source))), gate, body, sizes)
    return (device.model.lower(), "kit", (drain, source), gate, body, sizes)


def junction_sums(group):
    """Area and perimeter on the first device's drain and source nets, over every copy."""
    first = group[0]
    drain_net, source_net = first.nodes[0], first.nodes[2]
    sums = dict.fromkeys(JUNCTIONS, 0.0)
    for device in group:
        count = device.value("m", 1.0)
        swapped = device.nodes[0] != drain_net or device.nodes[2] != source_net
        pairs = (("ad", "as"), ("pd", "ps"), ("as", "ad"), ("ps", "pd")) if swapped else ((key, key) for key in JUNCTIONS)
        for target, key in pairs:
            sums[target] += count * device.value(key, 0.0)
    return sums


def close(a, b):
    return abs(a - b) <= 1e-9 * max(abs(a), abs(b), 1e-30)


def merged_line(group):
    first = group[0]
    if len(group) == 1:
        return first.line
    count = sum(int(device.value("m", 1.0)) for device in group)
    params = {name: value for name, value in first.params if name.lower() != "m"}

    # Unequal figures are summed over the copies and divided by the new m,
    # so m times each figure gives back every net's own junction area and perimeter.
    if explicit(first):
        sums = junction_sums(group)
        if not all(close(sums[key], count * first.value(key, 0.0)) for key in JUNCTIONS):
            written = {name.lower(): name for name in params}
            for key in JUNCTIONS:
                params[written.get(key, key)] = f"{sums[key] / count:.9g}"

    params["m"] = str(count)
    return " ".join([first.name, *first.nodes, first.model, *(f"{name}={value}" for name, value in params.items())])


def read_lines(path):
    text = Path(path).read_text()
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError(f"{path}: a continuation line comes first")
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def reduce_netlist(lines):
    """Lines of the reduced netlist and counts of what was merged and dropped."""
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt ")]
    ends = [n for n, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ValueError("the netlist must hold exactly one .subckt and one .ends")
    start, end = starts[0], ends[0]

    # Group the transistors, keep everything else in place
    body, groups, dropped = [], {}, 0
    for line in lines[start + 1:end]:
        if not line.strip() or line.startswith("*"):
            body.append(line)
            continue
        if not line[0].isalpha():
            raise ValueError(f"cannot read the line {line!r}")
        device = Device(line)
        if not (line[0] in "Xx" and device.is_mos):
            body.append(line)
            continue
        check_mos(device)
        if len(set(device.nodes)) == 1:
            dropped += 1
            continue
        key = merge_key(device)
        if key not in groups:
            groups[key] = []
            body.append(key)
        groups[key].append(device)

    # Write one instance for each group
    reduced = [merged_line(groups[entry]) if isinstance(entry, tuple) else entry for entry in body]
    transistors = sum(len(group) for group in groups.values()) + dropped
    return [*lines[:start + 1], *reduced, *lines[end:]], transistors, len(groups), dropped


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: reduce.py EXTRACTED.spice REDUCED.spice")
    source, target = arguments
    try:
        lines, transistors, instances, dropped = reduce_netlist(read_lines(source))
    except (OSError, ValueError) as error:
        sys.exit(f"reduce: {source}: {error}")
    Path(target).write_text("\n".join(lines) + "\n")
    print(f"reduce: {transistors} transistors in {source}, {instances} instances and {dropped} shorted dummies dropped in {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
