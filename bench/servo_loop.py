import argparse
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))
sys.path.insert(0, os.path.join(ROOT, "model"))
from measure import MeasureError, loop_figures  # noqa: E402
from model_bench import run_deck  # noqa: E402

CELL = "cusp_ref"
DRIVER = "vtune"
LOAD = "vtune_sink"
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")


# LOOP BREAK

def break_at_gates(text, cell=CELL, net=DRIVER, load=LOAD):
    """Move the gate of every MOS device of cell that sits on net to the new net load.

    The servo closes inside cusp_ref, and the only gates on vtune there are the replica
    follower's sink, so the probe can sit between vtune and those gates alone.
    """
    lines = []
    inside = found = False
    moved = 0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1] == cell:
            if found:
                raise MeasureError(f"netlist: {cell} is defined twice")
            inside = found = True
        elif inside and head.startswith(".ends"):
            inside = False
        elif inside and words:
            if head.startswith("+"):
                raise MeasureError(f"netlist:{number}: continuation lines in {cell} are not read")
            if load in words[1:5]:
                raise MeasureError(f"netlist:{number}: {cell} already has a net {load}")
            if head[0] in "xm" and len(words) >= 6 and MOS_MODEL.match(words[5]) and words[2] == net:
                words[2] = load
                line = " ".join(words)
                moved += 1
        lines.append(line)
    if not found:
        raise MeasureError(f"netlist: no subcircuit {cell}")
    if inside:
        raise MeasureError(f"netlist: {cell} has no .ends")
    if not moved:
        raise MeasureError(f"netlist: no gate of {cell} is on {net}")
    return "\n".join(lines) + "\n", moved


# MAIN

def main(arguments=None):
    parser = argparse.ArgumentParser(description="servo bench: loop gain of cusp_ref's tune servo")
    parser.parse_args(arguments)
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(name):
            print(f"servo: {name} is not set (run through signoff)", file=sys.stderr)
            return 2
    folder = os.environ["SIGNOFF_DIR"]
    try:
        with open(os.environ["SIGNOFF_NETLIST"]) as handle:
            broken, moved = break_at_gates(handle.read())
        netlist = os.path.join(folder, "cells_servo_break.spice")
        with open(netlist, "w") as handle:
            handle.write(broken)
        operating = run_deck(folder, "servo", "bench/servo.spice", figures=("vtune_mv",), netlist=netlist)
        figures = loop_figures(folder, ["servo"])
    except (MeasureError, OSError, subprocess.SubprocessError) as error:
        print(f"servo: {error}", file=sys.stderr)
        return 1

    print(f"sink_gates = {moved}")
    print(f"vtune_mv = {operating['vtune_mv']:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
