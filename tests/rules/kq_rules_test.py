# kq_rules tests on layouts drawn here
import os
import subprocess
import sys
import tempfile

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "scripts", "kq_rules.py")
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def draw(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    for layer, (x0, y0, x1, y1) in shapes:
        index = layout.layer(*LAYERS[layer])
        top.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    layout.write(path)


def tie(x, y):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            ("Cont", (x + 0.42, y + 0.42, x + 0.58, y + 0.58))]


# a clean layout: an nmos diffusion 10 um from its tie, lines at their wide spacing
CLEAN = tie(0, 0) + [
    ("Activ", (10, 0, 11, 2)),
    ("Activ", (30, 0, 31, 2)), ("NWell", (29, -1, 32, 3)),
    ("Metal1", (0, 10, 5, 10.5)), ("Metal1", (0, 10.72, 5, 10.9)),
    ("Metal1", (0, 12, 5, 12.5)), ("Metal1", (0, 12.7, 0.9, 12.9)),
    ("Metal2", (0, 14, 5, 14.5)), ("Metal2", (0, 14.74, 5, 14.94)),
    ("Metal3", (0, 16, 12, 27)), ("Metal3", (0, 27.6, 12, 28)),
    ("TopMetal2", (0, 40, 60, 46)), ("TopMetal2", (0, 51, 60, 53)),
]

CASES = [
    # name, shapes, expected exit code, lines that must be printed
    ("clean", CLEAN, 0, ["lu_b_max_tie_distance_um = 10.0", "lu_b_violations = 0", "m1_e_min_space_um = 0.220",
                         "mx_e_min_space_um = 0.240", "mx_f_min_space_um = 0.600",
                         "tm2_br_min_space_um = 5.000", "violations = 0"]),
    ("tie_near", tie(0, 0) + [("Activ", (19.5, 0, 20.5, 1))], 0,
     ["lu_b_violations = 0", "lu_b_max_tie_distance_um = 19.5", "violations = 0"]),
    ("tie_far", tie(0, 0) + [("Activ", (21.5, 0, 22.5, 1))], 1,
     ["lu_b_violations = 1", "lu_b_max_tie_distance_um = 21.", "violations = 1"]),
    ("tie_missing", [("Activ", (0, 0, 1, 1))], 1, ["lu_b_violations = 1"]),
    ("metal1_wide", tie(0, 0) + [("Metal1", (0, 10, 5, 10.5)), ("Metal1", (0, 10.7, 5, 10.9))], 1,
     ["m1_e_violations = 1", "m1_e_min_space_um = 0.200"]),
    ("metal3_wide", tie(0, 0) + [("Metal3", (0, 10, 5, 10.5)), ("Metal3", (0, 10.72, 5, 10.92))], 1,
     ["mx_e_violations = 1", "mx_e_min_space_um = 0.220"]),
    ("metal2_wide_long", tie(0, 0) + [("Metal2", (0, 10, 12, 21)), ("Metal2", (0, 21.5, 12, 22))], 1,
     ["mx_f_violations = 1", "mx_f_min_space_um = 0.500"]),
    ("topmetal2_wide", tie(0, 0) + [("TopMetal2", (0, 10, 60, 16)), ("TopMetal2", (0, 20, 60, 22))], 1,
     ["tm2_br_violations = 1", "tm2_br_min_space_um = 4.000"]),
]


def run(path):
    result = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
    return result.returncode, result.stdout + result.stderr


def main():
    failures = 0
    with tempfile.TemporaryDirectory() as folder:
        for name, shapes, code, expected in CASES:
            path = os.path.join(folder, name + ".gds")
            draw(path, shapes)
            got, output = run(path)
            missing = [line for line in expected if line not in output]
            ok = got == code and not missing
            print(f"{'pass' if ok else 'FAIL'}: {name} (exit {got}, expected {code})")
            for line in missing:
                print(f"    missing: {line}")
            if not ok:
                print(output)
                failures += 1

        # a missing and a garbled layout must fail
        got, output = run(os.path.join(folder, "absent.gds"))
        ok = got not in (0, 1) and "error:" in output
        print(f"{'pass' if ok else 'FAIL'}: absent file (exit {got})")
        failures += not ok
        garbled = os.path.join(folder, "garbled.gds")
        with open(garbled, "wb") as handle:
            handle.write(b"\x00\x06\x00\x02\x00\x05not a layout")
        got, output = run(garbled)
        ok = got not in (0, 1) and "error:" in output
        print(f"{'pass' if ok else 'FAIL'}: garbled file (exit {got})")
        failures += not ok

    print(f"{len(CASES) + 2 - failures} of {len(CASES) + 2} rule tests passed")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
