"""Estimated wire loads of yt_osc from the drawn metal of each net, for schematic runs."""

import argparse
import re
import sys

# Magic's resist classes in sky130A.tech order, and the interconnect among them with the kit's
# nominal capacitance to substrate (defaultareacap aF/um2, defaultperimeter aF/um)
CLASSES = ["pwell", "dnwell", "nwell", "rpw", "ndiff", "pdiff", "mvndiff", "mvpdiff", "ndiffres", "pdiffres",
           "mvndiffres", "mvpdiffres", "mrp1", "xhrpoly", "uhrpoly", "poly", "rmp", "li", "m1", "m2", "m3", "m4",
           "m5", "mrdl"]
LAYERS = {"poly": (106.13, 55.27), "li": (36.99, 40.70), "m1": (25.78, 40.57), "m2": (17.5, 37.76),
          "m3": (12.37, 40.99), "m4": (8.42, 36.68)}

# supplies and ports that the fixture drives from a source take no load
SKIPPED = {"vss", "vddb"}


def schematic_nets(path):
    nets, inside = [], False
    for line in open(path):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "yt_osc":
            inside = True
            ports = words[2:]
            continue
        if words[0].lower().startswith(".ends"):
            inside = False
        if inside and words[0][0] in "Xx":
            for word in words[1:]:
                if "=" in word or word.startswith("sky130"):
                    break
                if word not in nets:
                    nets.append(word)
    return ports, nets


def devices(path):
    rows = []
    for line in open(path):
        if line.startswith("X"):
            words = line.split()
            rows.append([w for w in words[1:] if "=" not in w][:-1])
    return rows


# Channel area and diffusion edges of the transistors that each net gates, in um2 and um. Magic
# counts a transistor's channel in its gate node's poly class, and a wire estimate leaves it out.
def channels(path):
    gates = {}
    for line in open(path):
        words = line.split()
        if not line.startswith("X") or "fet" not in line:
            continue
        size = dict(w.split("=") for w in words if "=" in w)
        width, length = float(size["w"]), float(size["l"])
        area, edge = gates.get(words[2], (0, 0))
        gates[words[2]] = (area + width * length, edge + 2 * width)
    return gates


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("ext", help="Magic's flat extraction (flat.ext)")
    parser.add_argument("flat", help="its netlist with Magic's node names (flat.spice)")
    parser.add_argument("named", help="the same netlist with the schematic's net names after LVS")
    parser.add_argument("schematic", help="ip/yt_osc.spice")
    args = parser.parse_args()

    # Magic node name to schematic net, device by device
    names = {}
    flat, named = devices(args.flat), devices(args.named)
    if len(flat) != len(named) or not flat:
        sys.exit("the flat and named netlists differ in their devices")
    for a, b in zip(flat, named):
        for x, y in zip(a, b):
            if names.setdefault(x, y) != y:
                sys.exit(f"node {x} maps to both {names[x]} and {y}")

    # drawn area and perimeter of each node's interconnect, in um2 and um
    scale = None
    geometry = {}
    for line in open(args.ext):
        words = line.split()
        if words and words[0] == "scale":
            scale = int(words[3]) / 1e8  # centimicrons a unit, so um
        if words and words[0] == "node":
            node = words[1].strip('"')
            pairs = [int(v) for v in words[7:]]
            net = names.get(node)
            if net is None:
                continue
            for k, layer in enumerate(CLASSES):
                if layer in LAYERS:
                    area, perimeter = pairs[2 * k] * scale ** 2, pairs[2 * k + 1] * scale
                    old = geometry.setdefault(net, {}).get(layer, (0, 0))
                    geometry[net][layer] = (old[0] + area, old[1] + perimeter)
    if scale is None:
        sys.exit("no scale line in the extraction")

    for net, (area, edge) in channels(args.named).items():
        if net in geometry:
            old = geometry[net].get("poly", (0, 0))
            geometry[net]["poly"] = (old[0] - area, old[1] - edge)
            if geometry[net]["poly"][0] < -1e-6:
                sys.exit(f"the channels of {net} exceed its poly")

    ports, nets = schematic_nets(args.schematic)
    missing = [n for n in nets if n not in SKIPPED and n not in geometry]
    if missing:
        sys.exit("no drawn metal found for " + " ".join(missing))

    print("* yt_osc estimated wire loads, included inside the cell on schematic runs")
    print("* Written by layout/wire_estimate.py from the drawn metal of each net (poly outside the")
    print("* gates, li, met1 to met4) at the kit's nominal area and fringe capacitance to substrate.")
    print("* Coupling between nets and shielding by metal above are not estimated.")
    for net in nets:
        if net in SKIPPED:
            continue
        total, parts = 0.0, []
        for layer in LAYERS:
            area, perimeter = geometry[net].get(layer, (0, 0))
            if area <= 1e-6:
                continue
            ca, cf = LAYERS[layer]
            total += area * ca + perimeter * cf
            parts.append(f"{layer} {area:.2f} um2 {perimeter:.1f} um")
        name = re.sub(r"[^a-z0-9_]", "_", net.lower())
        print(f"Cw_{name} {net} vss {total / 1000:.3f}f $ {', '.join(parts)}")


if __name__ == "__main__":
    main()
