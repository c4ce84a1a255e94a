#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist into multi-finger devices.

Magic writes each finger of a drawn transistor as a device of its own: the drawn ring's 41
transistors come out as 229. Fingers of one type and length whose gate, bulk and the pair of
diffusion nets are the same are one transistor of nf fingers: W is the sum of their widths, nf
their count, and AD, AS, PD and PS the sums over the nets that each finger's drain and source
touch. BSIM4 bins and computes each finger at W / nf, so fingers are grouped by width as well,
and each group is the same transistor as its fingers; the drawn ring's fingers of one device all
have one width. Devices with nf of their own are left as they are. Every other line, the parasitic capacitors among
them, is written unchanged.

usage: merge_fingers.py IN.spice OUT.spice
"""

import sys


def logical_lines(text):
    """Lines with their '+' continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse_device(line):
    """(name, [d, g, s, b], model, {param: value}) of an X line of a MOSFET, or None."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    positional = [w for w in words if "=" not in w]
    if len(positional) != 6 or "fet" not in positional[5]:
        return None
    params = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            return None
    return positional[0], positional[1:5], positional[5], params


def merge(lines):
    out = []
    merged_groups = 0
    index = 0
    while index < len(lines):
        line = lines[index]
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            out.append(line)
            index += 1
            continue
        # one subcircuit: devices grouped in order of first appearance
        out.append(line)
        index += 1
        body = []
        groups = {}
        while index < len(lines) and not lines[index].lower().startswith(".ends"):
            device = parse_device(lines[index])
            if device is None or device[3].get("nf", "1") != "1":
                body.append(("line", lines[index]))
            else:
                name, (d, g, s, b), model, params = device
                key = (model.lower(), g, b, tuple(sorted((d, s))), params["l"], params["w"])
                if key not in groups:
                    groups[key] = []
                    body.append(("group", key))
                groups[key].append(device)
            index += 1
        for kind, item in body:
            if kind == "line":
                out.append(item)
                continue
            devices = groups[item]
            name, (d, g, s, b), model, params = devices[0]
            if len(devices) == 1:
                out.append(format_device(name, d, g, s, b, model, params))
                continue
            merged_groups += 1
            area = {d: 0.0, s: 0.0}
            perimeter = {d: 0.0, s: 0.0}
            for _, (fd, _, fs, _), _, fp in devices:
                area[fd] += float(fp.get("ad", "0"))
                perimeter[fd] += float(fp.get("pd", "0"))
                area[fs] += float(fp.get("as", "0"))
                perimeter[fs] += float(fp.get("ps", "0"))
            width = float(params["w"]) * len(devices)
            merged = {
                "w": f"{width:.6g}",
                "l": params["l"],
                "nf": str(len(devices)),
                "ad": f"{area[d]:.6g}",
                "as": f"{area[s]:.6g}",
                "pd": f"{perimeter[d]:.6g}",
                "ps": f"{perimeter[s]:.6g}",
            }
            for key, value in params.items():
                if key not in merged and key not in ("ad", "as", "pd", "ps"):
                    merged[key] = value
            out.append(f"* {name} and {len(devices) - 1} parallel fingers of width {params['w']}")
            out.append(format_device(name, d, g, s, b, model, merged))
        if index < len(lines):
            out.append(lines[index])
            index += 1
    return out, merged_groups


def format_device(name, d, g, s, b, model, params):
    return " ".join([name, d, g, s, b, model] + [f"{k}={v}" for k, v in params.items()])


def main():
    if len(sys.argv) != 3:
        print(__doc__.strip().split("\n")[-1], file=sys.stderr)
        return 2
    with open(sys.argv[1]) as handle:
        lines = logical_lines(handle.read())
    out, merged_groups = merge(lines)
    devices_in = sum(1 for line in lines if parse_device(line) is not None)
    if devices_in == 0:
        print(f"error: no transistor in {sys.argv[1]}", file=sys.stderr)
        return 1
    with open(sys.argv[2], "w") as handle:
        handle.write("\n".join(out))
    devices_out = sum(1 for line in out if parse_device(line) is not None)
    print(f"{sys.argv[2]}: {devices_in} transistors as {devices_out}, {merged_groups} merged")
    return 0


if __name__ == "__main__":
    sys.exit(main())
