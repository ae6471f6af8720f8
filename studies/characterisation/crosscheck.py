"""dlp_1's tables against plain ngspice runs of the extracted netlist, one deck per check."""

import argparse
import json
import re
import sys
import tempfile
from pathlib import Path

from detenta import kit, spice
from detenta.characterise import library

VALUE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


def deck(title, corner, netlist, sources, load, stop, measures):
    lines = [f"* {title}", f'.lib "{kit.combined_lib()}" {kit.section(corner.process)}', f".temp {corner.temp:g}",
             ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-15 gmin=1e-15",
             Path(netlist).read_text().rstrip(),
             f"vpwr vpwr 0 {corner.vdd:g}", *sources, f"cload q 0 {load:.9g}",
             "x1 d gate 0 0 vpwr vpwr q dlp_1",
             ".control", f"tran {stop / 2000:.6g} {stop:.9g}", *measures, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ramp(name, node, vdd, edges, start):
    """A PWL source from edges of (50 % time, new level, full slew)."""
    points, level = [(0.0, start)], start
    for middle, new, slew in edges:
        points += [(middle - slew / 2, level), (middle + slew / 2, new)]
        level = new
    return f"{name} {node} 0 pwl(" + " ".join(f"{time:.9g} {level * vdd:.9g}" for time, level in points) + ")"


def figures(output):
    return {name.lower(): float(value) for name, value in VALUE.findall(output) if re.match(r"^-?[\d.]", value)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt_0p50")
    parser.add_argument("--slew", type=int, default=3, help="index into the delay table's slews")
    parser.add_argument("--load", type=int, default=3, help="index into the delay table's loads")
    parser.add_argument("--point", default="1,1", help="D slew and GATE slew indices of the setup table")
    args = parser.parse_args()
    corner = library.corner(library.read_library(Path("signoff/detenta.toml")), args.corner)
    found = json.loads(Path(f"build/lib/{corner.name}/cells/dlp_1.json").read_text())
    netlist, vdd = found["netlist"], corner.vdd
    work = Path(tempfile.mkdtemp(prefix="crosscheck-"))

    # D to Q with GATE high
    slew = found["templates"]["delay"]["index_1_ns"][args.slew] * 1e-9
    load = found["templates"]["delay"]["index_2_pf"][args.load] * 1e-12
    rise, fall = 20e-6, 40e-6
    edges = [(rise, 1, slew), (fall, 0, slew)]
    half, low, high = vdd / 2, 0.2 * vdd, 0.8 * vdd
    measures = [f"meas tran cell_rise trig v(d) val={half} rise=1 targ v(q) val={half} rise=1",
                f"meas tran cell_fall trig v(d) val={half} fall=1 targ v(q) val={half} fall=1",
                f"meas tran rise_transition trig v(q) val={low} rise=1 targ v(q) val={high} rise=1",
                f"meas tran fall_transition trig v(q) val={high} fall=1 targ v(q) val={low} fall=1"]
    output = spice.run(deck("D to Q", corner, netlist, [ramp("vd", "d", vdd, edges, 0), f"vgate gate 0 {vdd:g}"],
                            load, 60e-6, measures), work / "delay")
    measured = figures(output)
    arc = next(entry for entry in found["arcs"] if entry["related_pin"] == "D")
    print(f"D to Q at slew {slew * 1e9:g} ns, load {load * 1e15:g} fF, {corner.name}:")
    for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
        ngspice = measured[name] * 1e9 / (0.6 if "transition" in name else 1)
        table = arc[name][args.slew][args.load]
        print(f"  {name:16s} table {table:9.2f} ns  ngspice {ngspice:9.2f} ns  ({100 * (table / ngspice - 1):+.2f} %)")

    # setup of D rising against GATE falling
    data_index, enable_index = (int(word) for word in args.point.split(","))
    slews = found["templates"]["constraint"]["index_1_ns"]
    data_slew, enable_slew = slews[data_index] * 1e-9, slews[enable_index] * 1e-9
    setup = next(entry for entry in found["constraints"] if entry["timing_type"] == "setup_falling")
    value = setup["rise_constraint"][data_index][enable_index] * 1e-9
    closing, stop = 20e-6, 40e-6
    print(f"setup of D rising at D slew {data_slew * 1e9:g} ns, GATE slew {enable_slew * 1e9:g} ns: "
          f"table {value * 1e9:.2f} ns")
    for share in (1.0, 0.9):
        gate = ramp("vgate", "gate", vdd, [(closing, 0, enable_slew)], 1)
        data = ramp("vd", "d", vdd, [(closing - share * value, 1, data_slew)], 0)
        output = spice.run(deck("setup", corner, netlist, [data, gate], found["templates"]["delay"]["index_2_pf"][0]
                                * 1e-12, stop, ["let q_end = v(q)[length(v(q))-1]", "print q_end"]),
                           work / f"setup{share:g}")
        level = figures(output)["q_end"] / vdd
        print(f"  D {share * value * 1e9:8.2f} ns before GATE: Q ends at {level:.3f} of the supply, "
              f"{'stores 1' if level > 0.9 else 'keeps 0' if level < 0.1 else 'between'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
