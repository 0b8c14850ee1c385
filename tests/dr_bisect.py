"""The 1% THD point of the dr bench's fit against a bisection of the same THD measurement."""

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from gold_tile import kits, spice  # noqa: E402

STEPS = 8
LOW_VPP = 0.05
HIGH_VPP = 1.0


def bisection_deck(deck, steps=STEPS, low=LOW_VPP, high=HIGH_VPP):
    """The dr deck with its amplitude loop turned into a bisection on log amplitude and its fit cut off."""
    head, rest = deck.split("foreach amplitude $vpps\n", 1)
    body, _ = rest.split("\nend\n", 1)
    return head + f"""set low = {math.log10(low)}
set high = {math.log10(high)}
repeat {steps}
  let middle = ($low + $high) / 2
  set middle = $&middle
  let amplitude = 10 ^ middle
  set amplitude = $&amplitude
{body}
  if thd > 1
    set high = $middle
  else
    set low = $middle
  end
end
let vpp_bisect_mv = 1000 * 10 ^ (($low + $high) / 2)
print vpp_bisect_mv
.endc
.end
"""


def compare(netlist, folder, kit="sky130", corner="tt", vdd=1.2, temp=27, cell="lpf2"):
    """The fit's and the bisection's 1% points at one corner, and their distance in dB."""
    kit_module = kits.load(kit)
    deck = spice.bench_deck("dr", cell, netlist, kit_module, corner=corner, vdd=vdd, temp=temp)
    fit = spice.run(deck, os.path.join(folder, "fit"), name="dr", expect=("vpp_1pct_mv", "dr_db"), kit=kit_module)
    found = spice.run(bisection_deck(deck), os.path.join(folder, "bisection"), name="dr_bisect",
                      expect=("vpp_bisect_mv",), kit=kit_module)
    return {"vpp_fit_mv": fit["vpp_1pct_mv"], "vpp_bisect_mv": found["vpp_bisect_mv"], "dr_db": fit["dr_db"],
            "distance_db": 20 * math.log10(fit["vpp_1pct_mv"] / found["vpp_bisect_mv"])}


def main(argv=None):
    p = argparse.ArgumentParser(description=__doc__)
    p.add_argument("--netlist", required=True)
    p.add_argument("--kit", default="sky130")
    p.add_argument("--corner", default="tt")
    p.add_argument("--vdd", type=float, default=1.2)
    p.add_argument("--temp", type=float, default=27)
    p.add_argument("-o", "--out", default="build/dr")
    args = p.parse_args(argv)
    result = compare(args.netlist, args.out, args.kit, args.corner, args.vdd, args.temp)
    lines = ["| figure | value |", "|---|---|",
             f"| corner | {args.corner}, {args.vdd} V, {args.temp:g} C |",
             f"| 1% point of the fit | {result['vpp_fit_mv']:.1f} mVpp |",
             f"| 1% point of {STEPS} bisection steps | {result['vpp_bisect_mv']:.1f} mVpp |",
             f"| distance | {result['distance_db']:+.2f} dB |",
             f"| dr_db | {result['dr_db']:.2f} dB |"]
    text = "\n".join(lines) + "\n"
    with open(os.path.join(args.out, "fit_vs_bisection.md"), "w") as handle:
        handle.write(text)
    print(text, end="")
    if abs(result["distance_db"]) > 1:
        print("dr: the fit's 1% point is more than 1 dB from the bisection's", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
