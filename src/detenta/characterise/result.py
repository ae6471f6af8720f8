"""The characterisation of one cell at one corner, in the form that the Liberty writer reads."""

import json
import os
import tempfile
from pathlib import Path

import numpy as np

from detenta.characterise.search import slowest

NS, PF, PJ, NW = 1e9, 1e12, 1e12, 1e9
DIGITS = 5


def rounded(value, scale: float = 1.0):
    """Scaled to the JSON's unit and kept to DIGITS significant figures, through any nesting of lists."""
    if isinstance(value, (list, tuple, np.ndarray)):
        return [rounded(item, scale) for item in value]
    return float(f"{float(value) * scale:.{DIGITS}g}")


def header(cell: str, corner, netlist: str, area: float, kind: str) -> dict:
    return {"cell": cell, "corner": corner.name, "process": corner.process, "vdd": corner.vdd,
            "temp": corner.temp, "netlist": netlist, "generator": f"detenta lib --corner {corner.name}",
            "area_um2": area, "kind": kind}


def capacitances(found: dict) -> dict:
    """Rise and fall charge over swing of each pin; capacitance_pf is the larger of the two."""
    return {pin: {"capacitance_pf": rounded(max(edges["rise"], edges["fall"]), PF),
                  "rise_capacitance_pf": rounded(edges["rise"], PF),
                  "fall_capacitance_pf": rounded(edges["fall"], PF)}
            for pin, edges in found.items()}


def leakage(found: list) -> tuple[list, float]:
    states = [{"when": state["when"], "power_nw": rounded(state["watts"], NW)} for state in found]
    return states, rounded(np.mean([state["watts"] for state in found]), NW)


def templates(plan) -> dict:
    return {"delay": {"index_1_ns": rounded(plan.slews, NS), "index_2_pf": rounded(plan.loads, PF)},
            "constraint": {"index_1_ns": rounded(plan.constraint_slews, NS),
                           "index_2_ns": rounded(plan.constraint_slews, NS)}}


def arc_tables(rows: list, pin: str) -> dict:
    """Each edge's tables over the rows, each taken on the side state with the slowest delay."""
    tables = {}
    for direction in ("rise", "fall"):
        states = rows[0]["arcs"][pin][direction]
        candidates = {state: {kind: [row["arcs"][pin][direction][state][kind] for row in rows]
                              for kind in ("delay", "transition", "energy")}
                      for state in states}
        tables[direction] = candidates[slowest(candidates, "delay")]
    return tables


def arc(pin: str, related: str, timing_type: str, sense: str, tables: dict) -> dict:
    return {"pin": pin, "related_pin": related, "timing_type": timing_type, "timing_sense": sense, "when": None,
            "cell_rise": rounded(tables["rise"]["delay"], NS),
            "rise_transition": rounded(tables["rise"]["transition"], NS),
            "cell_fall": rounded(tables["fall"]["delay"], NS),
            "fall_transition": rounded(tables["fall"]["transition"], NS),
            "rise_power": rounded(tables["rise"]["energy"], PJ),
            "fall_power": rounded(tables["fall"]["energy"], PJ)}


def input_power(rows: list, pin: str) -> dict:
    return {"pin": pin, "rise_power_pj": rounded([row["quiet"][pin]["rise"] for row in rows], PJ),
            "fall_power_pj": rounded([row["quiet"][pin]["fall"] for row in rows], PJ)}


def write(results: dict, folder: Path) -> list[Path]:
    """Write every cell's JSON, each through a temporary file that is renamed into place."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written, temporary = [], []
    try:
        for cell, data in results.items():
            handle, name = tempfile.mkstemp(prefix=f".{cell}.", suffix=".json", dir=folder)
            temporary.append(Path(name))
            with os.fdopen(handle, "w") as stream:
                json.dump(data, stream, indent=1)
                stream.write("\n")
        for path, cell in zip(temporary, results):
            target = folder / f"{cell}.json"
            path.replace(target)
            written.append(target)
    finally:
        for path in temporary:
            path.unlink(missing_ok=True)
    return written
