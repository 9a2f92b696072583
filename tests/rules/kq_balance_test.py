# kq_balance tests on netlists written here
import os
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "layout", "kq_balance.py")
NETS = ["a0", "a1", "a2", "a3", "b0", "b1", "b2", "b3"]


def netlist(values, extra=""):
    lines = ["* test core", ".subckt kq_core p n b0 b1 b2 b3 vdd vss"]
    for number, (net, value) in enumerate(zip(NETS, values)):
        lines.append(f"C{number} {net} vss {value}")
    lines.append("Cx a0 b0 0.5f")
    lines.append(extra)
    lines.append(".ends kq_core")
    return "\n".join(lines) + "\n"


# equal coupling around link A's ring of phases
RING_A = "Ck0 a0 a1 2f\nCk1 a1 a2 2f\nCk2 a2 a3 2f\nCk3 a3 a0 2f"

CASES = [
    # name, text, expected exit code, lines that must be printed
    ("balanced", netlist(["100f"] * 4 + ["80f"] * 4), 0,
     ["a0 100.50 fF", "b0 80.50 fF", "phase_cap_spread_pct = 0.624", "phase_coupling_spread_pct = 0.000"]),
    ("ring coupling equal", netlist(["100f"] * 8, RING_A), 0, ["phase_coupling_spread_pct = 0.000"]),
    ("a3-a0 coupling short", netlist(["100f"] * 8, RING_A.replace("Ck3 a3 a0 2f", "Ck3 a3 a0 1f")), 0,
     ["a3-a0 1.00 fF", "phase_coupling_spread_pct = 0.965"]),
    ("a0-a1 coupling short, written b to a", netlist(["100f"] * 8, RING_A.replace("Ck0 a0 a1 2f", "Ck0 a1 a0 1f")), 0,
     ["a0-a1 1.00 fF", "phase_coupling_spread_pct = 0.965"]),
    ("b1-b3 opposite high", netlist(["100f"] * 8, "Co0 b0 b2 1f\nCo1 b1 b3 3f"), 0,
     ["b1-b3 3.00 fF", "phase_coupling_spread_pct = 1.958"]),
    ("b3 high", netlist(["100f"] * 4 + ["80f", "80f", "80f", "88f"]), 0, ["phase_cap_spread_pct = 9.741"]),
    ("b0 high", netlist(["100f"] * 4 + ["88f", "80f", "80f", "80f"]), 0, ["phase_cap_spread_pct = 10.350"]),
    ("a1 low, other units", netlist(["1e-13", "0.05p", "100f", "100000a"] + ["80f"] * 4), 0,
     ["phase_cap_spread_pct = 57.632"]),
    ("net missing", netlist(["100f"] * 7 + ["80f"]).replace("C7 b3 vss 80f", ""), 2, ["error: ", "b3"]),
    ("value garbled", netlist(["100f"] * 4 + ["80f", "80x", "80f", "80f"]), 2, ["error: ", "80x"]),
    ("no subcircuit", "* empty\nC1 a0 vss 1f\n", 2, ["error: ", "no subcircuit kq_core"]),
    ("cut short", netlist(["100f"] * 8).replace(".ends kq_core", ""), 2, ["error: ", "no .ends"]),
]


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def main():
    failures = 0
    with tempfile.TemporaryDirectory() as folder:
        for name, text, code, expected in CASES:
            path = os.path.join(folder, name.replace(" ", "_").replace(",", "") + ".spice")
            with open(path, "w") as handle:
                handle.write(text)
            got, output = run(path)
            missing = [line for line in expected if line not in output]
            ok = got == code and not missing
            print(f"{'pass' if ok else 'FAIL'}: {name} (exit {got}, expected {code})")
            for line in missing:
                print(f"    missing: {line}")
            if not ok:
                print(output)
                failures += 1
        got, output = run(os.path.join(folder, "absent.spice"))
        ok = got == 2 and "error:" in output
        print(f"{'pass' if ok else 'FAIL'}: absent file (exit {got})")
        failures += not ok
    print(f"{len(CASES) + 1 - failures} of {len(CASES) + 1} balance tests passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
