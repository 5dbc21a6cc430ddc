"""Wire capacitance of each net in a merged mirror netlist, summed over its C elements."""

import sys
from collections import defaultdict

FINGERS = {"diode": 760, "hgs": 380, "lgs": 45}
PAIRS = [
    ("HG", "VCP"), ("HGN", "VCP"), ("LG", "VCP"), ("LGN", "VCP"),
    ("HG", "VDD"), ("HGN", "VDD"), ("LG", "VDD"), ("LGN", "VDD"),
    ("DRAIN", "HG"), ("DRAIN", "HGN"), ("DRAIN", "LG"), ("DRAIN", "LGN"),
    ("HG", "HGN"), ("LG", "LGN"), ("HG", "LG"), ("HGN", "LGN"), ("hgs", "lgs"), ("diode", "hgs"),
]


def read(path):
    total, pair = defaultdict(float), defaultdict(float)
    for line in open(path):
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        a, b, value = fields[1], fields[2], float(fields[3]) * 1e15
        total[a] += value
        total[b] += value
        pair[frozenset((a, b))] += value
    return total, pair


def main():
    paths = sys.argv[1:] or ["build/merged/mirror.spice"]
    tables = [read(path) for path in paths]
    print("| Net | " + " | ".join(paths) + " |")
    print("|---|" + "---:|" * len(paths))
    nets = sorted({net for total, _ in tables for net in total if net != "untied_substrate"})
    for net in nets:
        cells = []
        for total, _ in tables:
            text = f"{total[net]:.0f}"
            if net in FINGERS:
                text += f" ({total[net] / FINGERS[net]:.2f} a finger)"
            cells.append(text)
        print(f"| {net} | " + " | ".join(cells) + " |")
    for a, b in PAIRS:
        cells = [f"{pair[frozenset((a, b))]:.1f}" for _, pair in tables]
        print(f"| {a} to {b} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
