"""Merges the parallel fingers and units of Magic's extraction into one device each (merge.py IN OUT)."""
import re
import sys
from collections import OrderedDict
from pathlib import Path

SCALE = {"p": 1e-12, "u": 1e-6, "n": 1e-9, "f": 1e-15, "": 1.0}
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# kit passives and their terminal count; a MIM's plates are not interchangeable, a resistor's ends are
PASSIVES = {"cap_cmim": 2, "rsil": 3, "rppd": 3, "rhigh": 3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([pufn]?)", text)
    if not match:
        raise ValueError(f"merge: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line):
    fields = line.split()
    name, drain, gate, source, bulk, model = fields[:6]
    params = dict(item.split("=", 1) for item in fields[6:])
    return name, drain, gate, source, bulk, model, params


def passive(line):
    """Name, terminals, model and parameters of a kit passive, or None for any other line."""
    fields = line.split()
    if not line.startswith("X"):
        return None
    for model, terminals in PASSIVES.items():
        if len(fields) > terminals + 1 and fields[terminals + 1] == model:
            params = dict(item.split("=", 1) for item in fields[terminals + 2:])
            return fields[0], fields[1:terminals + 1], model, params
    return None


def merge_passives(lines):
    # Magic extracts each MIM unit and each resistor of a parallel bank as its own instance.
    # Instances of one model and size between the same nets become one with m set to their
    # count, which the kit's subcircuits and the LVS both read as a multiplier. A lone
    # instance keeps its line.
    groups = OrderedDict()
    out = []
    for line in lines:
        found = passive(line)
        if not found:
            out.append(line)
            continue
        name, nodes, model, params = found
        if "m" in params:
            raise ValueError(f"merge: {name} already has m")
        ends = nodes if model == "cap_cmim" else sorted(nodes[:2]) + nodes[2:]
        key = (model, tuple(ends), tuple(sorted(params.items())))
        groups.setdefault(key, []).append((line, nodes))
        if len(groups[key]) == 1:
            out.append(key)
    merged = []
    count = 0
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        members = groups[item]
        if len(members) == 1:
            merged.append(members[0][0])
        else:
            model, _, params = item
            prefix = "XC" if model == "cap_cmim" else "XR"
            text = " ".join(f"{key}={value}" for key, value in params)
            merged.append(f"{prefix}{count} {' '.join(members[0][1])} {model} {text} m={len(members)}")
        count += 1
    return merged, count


def merge(lines):
    # Magic extracts every gate finger as its own transistor, about 1200 for the core, which
    # simulates several times slower. Fingers with the same gate, bulk, length and finger width
    # whose source and drain join the same two nets become one device with the summed width and
    # ng set to their count. The netlist has no wiring resistance, so no node changes, and every
    # capacitor is kept as extracted.
    groups = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 6 and line.startswith("X") and fields[5] in MOS:
            name, drain, gate, source, bulk, model, params = device(line)
            if "ng" in params or "m" in params:
                raise ValueError(f"merge: {name} already has ng or m")
            key = (model, gate, bulk, tuple(sorted((drain, source))), params["l"], params["w"])
            groups.setdefault(key, []).append((drain, source, params))
            if len(groups[key]) == 1:
                out.append(key)
        else:
            out.append(line)
    merged = []
    count = 0
    for item in out:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, gate, bulk, _, length, width = item
        fingers = groups[item]
        drain, source = fingers[0][0], fingers[0][1]
        totals = {"ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for finger_drain, _, params in fingers:
            same = finger_drain == drain
            totals["ad"] += value(params["ad" if same else "as"])
            totals["as"] += value(params["as" if same else "ad"])
            totals["pd"] += value(params["pd" if same else "ps"])
            totals["ps"] += value(params["ps" if same else "pd"])
        ng = len(fingers)
        total_width = value(width) * ng
        merged.append(f"XM{count} {drain} {gate} {source} {bulk} {model} w={total_width * 1e6:.6g}u l={length} ng={ng} "
                      f"ad={totals['ad'] * 1e12:.6g}p as={totals['as'] * 1e12:.6g}p "
                      f"pd={totals['pd'] * 1e6:.6g}u ps={totals['ps'] * 1e6:.6g}u")
        count += 1
    return merged, count


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: merge.py EXTRACTED.spice OUT.spice")
    lines = Path(argv[1]).read_text().splitlines()
    if not any(line.startswith(".subckt") for line in lines):
        raise SystemExit(f"merge: {argv[1]} holds no subcircuit")
    merged, count = merge(lines)
    merged, passive_count = merge_passives(merged)
    header = "* Generated by layout/merge.py from Magic's extraction; parallel fingers and units merged, " \
             "capacitors kept"
    Path(argv[2]).write_text("\n".join([header] + merged) + "\n")
    fingers = sum(1 for line in lines if line.startswith("X") and len(line.split()) >= 6 and line.split()[5] in MOS)
    passives = sum(1 for line in lines if passive(line))
    print(f"merge: {fingers} transistors in, {count} out; {passives} passives in, {passive_count} out")


if __name__ == "__main__":
    main(sys.argv)
