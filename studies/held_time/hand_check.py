"""Held time of dftspc_1 without x's low keeper: the dynamic_hold bench against C dV / I by hand.

Run from the project's root after `make extract`:
    .venv/bin/python studies/held_time/hand_check.py [--section fs] [--netlist build/extracted/dftspc_1.spice]
    .venv/bin/python studies/held_time/hand_check.py --plain    # the bench on a plain TSPC in every section
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SUPPLY = 0.5
HOLD_AFTER = 200e-9
RAMP = 100e-9


class CheckError(Exception):
    pass


def without_x_keeper(text: str) -> str:
    """The netlist with the nMOS from x to b, gated by xb, taken out. Exactly one must match."""
    kept, dropped = [], []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x") and len(words) > 5 and "nfet" in line.lower():
            drain, gate, source = (word.lower() for word in words[1:4])
            if gate == "xb" and {drain, source} == {"x", "b"}:
                dropped.append(line)
                continue
        kept.append(line)
    if len(dropped) != 1:
        raise CheckError(f"found {len(dropped)} nMOS from x to b gated by xb, not one")
    return "\n".join(kept) + "\n"


def ngspice(deck: str, folder: Path) -> str:
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0 or "error" in done.stdout.lower():
        raise CheckError(f"ngspice failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return done.stdout


def value(output: str, name: str) -> float:
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if not found:
        raise CheckError(f"ngspice printed no {name}")
    return float(found[-1])


def header(section: str, netlist: Path) -> str:
    return f"* held time\n.lib {MODELS} {section}\n.param vdd={SUPPLY}\n.include {netlist}\n"


def bench(section: str, netlist: Path, folder: Path) -> float:
    deck = (ROOT / "benches/dynamic_hold.sp").read_text().split("\n", 1)[1]
    deck = re.sub(r"hold_after=\S+", f"hold_after={HOLD_AFTER}", deck)
    ngspice(header(section, netlist) + deck, folder)
    done = subprocess.run([sys.executable, str(ROOT / "benches/held_time.py"), str(folder / "dynamic_hold.txt")],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CheckError(done.stderr.strip())
    return value(done.stdout, "held_1_high_us") * 1e-6


# the state after a captured 1 with D moved to 0: CLK high, y high, qn low, Q high
HOLD_STATE = """xdut d clk 0 0 vdd vdd q dftspc_1
cq q 0 4.8f
vdd vdd 0 {vdd}
vclk clk 0 {vdd}
vd d 0 0
.nodeset v(xdut.y)={vdd} v(xdut.qn)=0 v(q)={vdd}
"""


def node_figures(section: str, netlist: Path, folder: Path) -> dict:
    """x's leakage current and capacitance held at 0 V, and the level of x at which Q falls to half the supply."""
    deck = header(section, netlist) + HOLD_STATE + f"""vx xdut.x 0 dc 0 ac 1
.control
set num_threads=1
op
* the current that the cell drives into x, which the source takes away
let ix = i(vx)
print ix
ac lin 1 1k 1k
let cx = imag(-i(vx))/(2*pi*1k)
print cx
dc vx 0 {SUPPLY} 2.5m
meas dc trip find v-sweep when v(q)={SUPPLY / 2} fall=1
.endc
.end
"""
    output = ngspice(deck, folder)
    return {"current": value(output, "ix"), "capacitance": value(output, "cx"), "trip": value(output, "trip")}


def plain() -> int:
    """The dynamic_hold bench on the plain TSPC, without mismatch, in each of the kit's sections."""
    netlist = Path(__file__).with_name("plain_tspc.spice")
    for section in ("tt", "ss", "ff", "sf", "fs"):
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            deck = (ROOT / "benches/dynamic_hold.sp").read_text().split("\n", 1)[1]
            ngspice(header(section, netlist) + deck, folder)
            done = subprocess.run([sys.executable, str(ROOT / "benches/held_time.py"),
                                   str(folder / "dynamic_hold.txt")], capture_output=True, text=True)
        if done.returncode != 0:
            print(f"hand_check: {done.stderr.strip()}", file=sys.stderr)
            return 1
        print(f"section {section}: " + ", ".join(done.stdout.split("\n")[1:-2]))
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("--section", default="fs", help="the kit's section: fs is slow nMOS and fast pMOS")
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/dftspc_1.spice"))
    parser.add_argument("--plain", action="store_true", help="run the bench on the plain TSPC instead")
    args = parser.parse_args(argv)
    if args.plain:
        try:
            return plain()
        except CheckError as error:
            print(f"hand_check: {error}", file=sys.stderr)
            return 1
    try:
        source = Path(args.netlist)
        if not source.is_file():
            raise CheckError(f"{source} is missing: run make extract")
        with tempfile.TemporaryDirectory() as scratch:
            folder = Path(scratch)
            netlist = folder / "dftspc_1_unkept.spice"
            netlist.write_text(without_x_keeper(source.read_text()))
            (folder / "bench").mkdir()
            (folder / "node").mkdir()
            held = bench(args.section, netlist, folder / "bench")
            node = node_figures(args.section, netlist, folder / "node")
    except CheckError as error:
        print(f"hand_check: {error}", file=sys.stderr)
        return 1

    # x floats from when D has moved, and rises at I / C to the trip
    start = HOLD_AFTER + RAMP / 2
    by_hand = start + node["capacitance"] * node["trip"] / node["current"]
    print(f"section {args.section}, x keeper removed")
    print(f"x capacitance {node['capacitance'] * 1e15:.3f} fF, leakage {node['current'] * 1e12:.1f} pA, "
          f"trip {node['trip']:.3f} V")
    print(f"held time: bench {held * 1e6:.3f} us, by hand {by_hand * 1e6:.3f} us, ratio {held / by_hand:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
