# kq_balance: wiring capacitance of the core's phase nets
import re
import sys

GROUPS = [("link A", ["a0", "a1", "a2", "a3"]), ("link B", ["b0", "b1", "b2", "b3"])]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}


def fail(message):
    print(f"error: {message}")
    sys.exit(2)


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError(f"capacitance '{text}'")
    unit = match.group(2).lower()
    if unit.endswith("f") and len(unit) == 2:
        unit = unit[0]
    if unit not in SCALE:
        raise ValueError(f"capacitance '{text}'")
    return float(match.group(1)) * SCALE[unit]


# total capacitance on each net of one subcircuit, and between each pair of
# nets, from its capacitor lines
def read(path, cell):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        fail(f"{path}: {error.strerror}")
    totals = {}
    pairs = {}
    inside = False
    found = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == cell:
            inside = found = True
            continue
        if inside and fields[0].lower() == ".ends":
            inside = False
            continue
        if inside and fields[0][0] in "Cc":
            if len(fields) < 4:
                fail(f"{path}:{number}: a capacitor needs two nets and a value")
            try:
                value = farads(fields[3])
            except ValueError as error:
                fail(f"{path}:{number}: {error}")
            for net in fields[1:3]:
                totals[net] = totals.get(net, 0.0) + value
            pair = frozenset(fields[1:3])
            pairs[pair] = pairs.get(pair, 0.0) + value
    if not found:
        fail(f"{path}: no subcircuit {cell}")
    if inside:
        fail(f"{path}: subcircuit {cell} has no .ends")
    return totals, pairs


def main(arguments):
    if len(arguments) != 1:
        fail("usage: kq_balance.py NETLIST")
    totals, pairs = read(arguments[0], "kq_core")
    worst = 0.0
    coupling = 0.0
    for name, nets in GROUPS:
        missing = [net for net in nets if net not in totals]
        if missing:
            fail(f"{arguments[0]}: no capacitance on {', '.join(missing)}")
        values = [totals[net] * 1e15 for net in nets]
        mean = sum(values) / len(values)
        spread = 100 * (max(values) - min(values)) / mean
        worst = max(worst, spread)
        print(f"{name}: " + ", ".join(f"{net} {value:.2f} fF" for net, value in zip(nets, values))
              + f", spread {spread:.2f}%")
        # Equal neighbours: the four phases of a link are a ring, so each net must
        # couple alike to the phase after it (0-1, 1-2, 2-3, 3-0) and to the one
        # opposite (0-2, 1-3). A difference turns one step of the four.
        for kind, links in (("neighbour", [(k, (k + 1) % 4) for k in range(4)]),
                            ("opposite", [(0, 2), (1, 3)])):
            found = [pairs.get(frozenset((nets[i], nets[j])), 0.0) * 1e15 for i, j in links]
            step = 100 * (max(found) - min(found)) / mean
            coupling = max(coupling, step)
            print(f"{name}, {kind} coupling: "
                  + ", ".join(f"{nets[i]}-{nets[j]} {value:.2f} fF" for (i, j), value in zip(links, found))
                  + f", spread {step:.2f}% of the mean net")
    print(f"phase_cap_spread_pct = {worst:.3f}")
    print(f"phase_coupling_spread_pct = {coupling:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
