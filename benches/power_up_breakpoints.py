"""Writes power_up_breakpoints.sp beside this file: python3 benches/power_up_breakpoints.py"""

import os

# every 40 us over the first 20 ms of the thd and dr decks: the supply ramp and the settling after it
STEP_US = 40
POINTS = 500
PER_LINE = 10

HEAD = """* power-up breakpoints of the thd and dr decks on ihp-sg13g2, written by benches/power_up_breakpoints.py
* While the supply ramps, every thick-oxide device sits in deep sub-threshold and ngspice's step control
* on the thd deck ended in "Timestep too small" at 9 of 21 points. A source of 0 V with a corner every
* 40 us over the ramp and the following 10 ms caps the step there, and leaves the figures of the points
* that ran without it unchanged within 0.1%.
"""


def text():
    pairs = [f"{k * STEP_US}u 0" for k in range(POINTS + 1)]
    lines = [" ".join(pairs[i:i + PER_LINE]) for i in range(0, len(pairs), PER_LINE)]
    return HEAD + "Vbreak nbreak 0 PWL(" + "\n+ ".join(lines) + ")\nRbreak nbreak 0 1k\n"


if __name__ == "__main__":
    with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), "power_up_breakpoints.sp"), "w") as handle:
        handle.write(text())
