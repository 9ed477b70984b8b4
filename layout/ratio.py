# Capacitor ratios of the extracted first integrator
#
# Reads build/extracted/dsm_int1.spice (signoff extract signoff/dsm_int1.toml dsm_int1) and prints
# a1 = Cs1/Ci1 on each side and the ratio of the two sides' a1. Each capacitor is its MIM units
# plus the wiring capacitance that Magic extracted between the same two nets, which is in parallel
# with it; the MIM unit comes from the kit's model, (w + dw)(l + dw) ca.
import re
import sys
from collections import Counter

# Kit MIM parameters: ca in F/um^2 and dw in um, at the nominal and the high capacitance corner
CORNERS = {"nominal": (2.0e-15, 0.15), "cap high (ss)": (2.23e-15, 0.245)}
SIDES = {
    "p": {"cs": ("virtual_p", "bottom_p"), "ci": ("outp", "virtual_p")},
    "n": {"cs": ("virtual_n", "bottom_n"), "ci": ("outn", "virtual_n")},
}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def read(path):
    """Count the MIM units and sum the wiring capacitance of each net pair."""
    units = Counter()
    wiring = Counter()
    size = None
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if len(words) > 3 and words[3] == "sky130_fd_pr__cap_mim_m3_1":
                units[(words[1], words[2])] += 1
                w = float(re.search(r"w=([0-9.]+)", line).group(1))
                l = float(re.search(r"l=([0-9.]+)", line).group(1))
                if size not in (None, (w, l)):
                    sys.exit(f"ratio: units of two sizes, {size} and {(w, l)}")
                size = (w, l)
            elif words and words[0].startswith("C") and len(words) >= 4:
                value = re.match(r"([0-9.eE+-]+)([fpan]?)", words[3])
                farads = float(value.group(1)) * SCALE[value.group(2)]
                wiring[tuple(sorted(words[1:3]))] += farads
    return units, wiring, size


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/dsm_int1.spice"
    print(f"ratio: reading {path}")
    units, wiring, (w, l) = read(path)
    for corner, (ca, dw) in CORNERS.items():
        unit = ca * (w + dw) * (l + dw)
        a1 = {}
        for side, nets in SIDES.items():
            value = {}
            for name, pair in nets.items():
                count = units[pair]
                extra = wiring[tuple(sorted(pair))]
                value[name] = count * unit + extra
                print(f"ratio: {corner}: {name}1 {side} side {count} units of {unit * 1e15:.1f} fF"
                      f" + {extra * 1e15:.1f} fF wiring = {value[name] * 1e12:.4f} pF")
            a1[side] = value["cs"] / value["ci"]
            print(f"ratio: {corner}: a1 {side} side = Cs1/Ci1 = {a1[side]:.5f}"
                  f" ({(a1[side] / 0.25 - 1) * 100:+.2f}% from 1/4)")
        print(f"ratio: {corner}: a1 p/n = {a1['p'] / a1['n']:.5f}"
              f" ({(a1['p'] / a1['n'] - 1) * 100:+.3f}%)")


if __name__ == "__main__":
    main()
