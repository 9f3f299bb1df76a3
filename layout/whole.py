"""Extracted netlist with each multi-finger device whole again.

    python3 layout/whole.py build/extracted/CELL.spice build/extracted/CELL_whole.spice

Magic's extraction (signoff extract) is flat with one device per finger; a whole-circuit run's cost
grows with the number of PSP instances. Fingers in parallel (same model, l, gate and bulk, the same
pair of diffusion nets in either order) become one device: w, as, ad, ps and pd summed, ng the
number of fingers, pre_layout=0 kept, so the junctions are Magic's (the kit's sg13_hv subcircuits
take given as/ad as the whole device's). Every other line, the wire capacitances among them, is
copied as it stands. Fails when the input holds no device or the widths do not add up.
"""
import re
import sys

SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def value(text):
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not m:
        raise ValueError("not a number: %s" % text)
    return float(m.group(1)) * SCALE[m.group(2)]


def merge(lines):
    out, groups, order = [], {}, []
    for line in lines:
        f = line.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and f[5].startswith("sg13_"):
            d, g, s, b, model = f[1:6]
            p = dict(kv.split("=", 1) for kv in f[6:])
            if d > s:                       # one order of the diffusion pair; as/ad, ps/pd follow
                d, s = s, d
                p["as"], p["ad"], p["ps"], p["pd"] = p.get("ad", "0"), p.get("as", "0"), p.get("pd", "0"), p.get("ps", "0")
            key = (model, p["l"], d, g, s, b)
            if key not in groups:
                groups[key] = {"ng": 0, **{k: 0.0 for k in SUMMED}, "rest": {}}
                order.append(key)
                out.append(key)             # the merged device stands where its first finger was
            grp = groups[key]
            grp["ng"] += int(p.pop("ng", "1"))
            for k in SUMMED:
                grp[k] += value(p.pop(k, "0"))
            p.pop("l")
            grp["rest"] = p
        else:
            out.append(line)
    if not groups:
        raise SystemExit("whole.py: no sg13_ device in the input")
    text, n = [], 0
    for item in out:
        if isinstance(item, tuple):
            n += 1
            model, l, d, g, s, b = item
            grp = groups[item]
            extra = " ".join("%s=%s" % kv for kv in grp["rest"].items())
            text.append("XW%d %s %s %s %s %s w=%.6gu l=%s ng=%d as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu %s\n" % (
                n, d, g, s, b, model, grp["w"] * 1e6, l, grp["ng"], grp["as"] * 1e12, grp["ad"] * 1e12,
                grp["ps"] * 1e6, grp["pd"] * 1e6, extra))
        else:
            text.append(item)
    return text, groups


def total_w(lines):
    return sum(value(kv.split("=", 1)[1]) for line in lines if line[:1] in "Xx" and "sg13_" in line
               for kv in line.split() if kv.startswith("w="))


if __name__ == "__main__":
    src, dst = sys.argv[1], sys.argv[2]
    lines = open(src).readlines()
    text, groups = merge(lines)
    if abs(total_w(text) - total_w(lines)) > 1e-9 * total_w(lines):
        raise SystemExit("whole.py: widths do not add up")
    with open(dst, "w") as f:
        f.writelines(text)
    fingers = sum(g["ng"] for g in groups.values())
    print("%s: %d fingers as %d devices" % (dst, fingers, len(groups)))
