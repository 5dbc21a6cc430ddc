"""Merge the parallel fingers of a Magic netlist from signoff extract into one device each."""

import re
import sys

# PSP devices of a few hundred fingers stall ngspice's gmin stepping, so a merged device is written
# as parallel devices of at most this many fingers, as the schematic is.
MOST_FINGERS = 38


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def merge(lines):
    """MOS fingers with the same nets, model, finger width and length become one device with ng fingers.

    Geometry is summed, with the source and drain figures swapped on a finger that Magic wrote the
    other way round. A finger whose four terminals are one net is left out, because it carries no
    current and loads no node.
    """
    devices, kept, order = {}, [], []
    shorted = 0
    for line in lines:
        words = line.split()
        if not words or words[0][0] not in "Xx" or len(words) < 6 or not words[5].startswith("sg13_lv_"):
            kept.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        sizes = dict(word.split("=", 1) for word in words[6:])
        if len({drain, gate, source, bulk}) == 1:
            shorted += 1
            continue
        key = (frozenset((drain, source)), gate, bulk, model, sizes["w"], sizes["l"])
        if key not in devices:
            devices[key] = {"nets": (drain, gate, source, bulk), "model": model, "count": 0,
                            "w": 0.0, "l": sizes["l"], "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0,
                            "extra": {k: v for k, v in sizes.items() if k not in ("w", "l", "ad", "as", "pd", "ps", "ng")}}
            order.append(key)
        device = devices[key]
        flipped = drain != device["nets"][0]
        fingers = int(sizes.get("ng", "1"))
        device["count"] += fingers
        device["w"] += value(sizes["w"])
        for name, other in (("ad", "as"), ("pd", "ps")):
            device[other if flipped else name] += value(sizes.get(name, "0"))
            device[name if flipped else other] += value(sizes.get(other, "0"))

    merged = []
    for key in order:
        device = devices[key]
        extra = " ".join(f"{k}={v}" for k, v in device["extra"].items())
        left = device["count"]
        while left:
            fingers = min(left, MOST_FINGERS)
            share = fingers / device["count"]
            left -= fingers
            merged.append(
                f"Xmerged{len(merged)} {' '.join(device['nets'])} {device['model']} w={device['w'] * share * 1e6:.6g}u "
                f"l={device['l']} ng={fingers} ad={device['ad'] * share * 1e12:.6g}p as={device['as'] * share * 1e12:.6g}p "
                f"pd={device['pd'] * share * 1e6:.6g}u ps={device['ps'] * share * 1e6:.6g}u {extra}".rstrip())
    return kept, merged, shorted


def main():
    source, target = sys.argv[1:3]
    with open(source) as handle:
        lines = handle.read().splitlines()
    if any(line.startswith("+") for line in lines):
        sys.exit(f"{source}: continuation lines are not expected in a Magic netlist")
    kept, merged, shorted = merge(lines)
    header = kept.index(next(line for line in kept if line.lower().startswith(".subckt")))
    name = kept[0].lstrip("* ").split(",")[0]
    text = [f"* {name}, parallel fingers merged from {source}"] + kept[1:header + 1] + merged + kept[header + 1:]
    with open(target, "w") as handle:
        handle.write("\n".join(text) + "\n")
    count = sum(1 for line in lines if line[:1] in "Xx")
    print(f"{target}: {len(merged)} MOS devices from {count} devices, {shorted} shorted dummy fingers left out")


if __name__ == "__main__":
    main()
