#!/usr/bin/env python3
"""Known-answer tests of layout/merge_fingers.py on tests/cases/fingers.spice."""

import os
import subprocess
import sys
import tempfile

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
passed = failed = 0


def check(condition, what):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"FAIL: {what}")


def devices(text):
    found = {}
    for line in text.split("\n"):
        words = line.split()
        if words and words[0].startswith("X"):
            found[words[0]] = (words[1:6], dict(w.split("=") for w in words if "=" in w))
    return found


with tempfile.TemporaryDirectory() as folder:
    out = os.path.join(folder, "out.spice")
    run = subprocess.run([sys.executable, os.path.join(root, "layout", "merge_fingers.py"),
                          os.path.join(root, "tests", "cases", "fingers.spice"), out],
                         capture_output=True, text=True)
    check(run.returncode == 0, "the merge runs")
    check("6 transistors as 4, 1 merged" in run.stdout, f"count line: {run.stdout.strip()}")
    text = open(out).read()
    found = devices(text)
    check(sorted(found) == ["X0", "X3", "X4", "X5"], f"devices left: {sorted(found)}")
    nets, params = found.get("X0", ([], {}))
    check(nets == ["A", "G", "B", "VSS", "sky130_fd_pr__nfet_01v8"], "X0 keeps the first finger's nets")
    check(params.get("nf") == "3" and float(params.get("w", 0)) == 6.0, "three fingers of 2 um: nf 3, w 6")
    check(params.get("l") == "0.5", "the length kept")
    # A is the drain of X0 and X2 and the source of X1
    check(float(params.get("ad", 0)) == 1 + 5 + 7, "ad sums the areas on A")
    check(float(params.get("as", 0)) == 2 + 3 + 11, "as sums the areas on B")
    check(float(params.get("pd", 0)) == 4 + 12 + 16, "pd sums the perimeters on A")
    check(float(params.get("ps", 0)) == 6 + 8 + 20, "ps sums the perimeters on B")
    check(found.get("X4", ([], {}))[1].get("w") == "3", "a finger of another width stays itself")
    check(found.get("X5", ([], {}))[1].get("nf") == "2", "a device with fingers of its own stays itself")
    check("C0 A VSS 1.5f" in text, "the capacitor written unchanged")
    check(text.count(".subckt cell") == 1 and text.count(".ends") == 1, "one subcircuit in and out")

    empty = os.path.join(folder, "empty.spice")
    with open(empty, "w") as handle:
        handle.write(".subckt none A\nR0 A 0 1k\n.ends\n")
    run = subprocess.run([sys.executable, os.path.join(root, "layout", "merge_fingers.py"), empty, out],
                         capture_output=True, text=True)
    check(run.returncode != 0 and "no transistor" in run.stderr, "a netlist without transistors fails")

print(f"test_merge_fingers: {passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
