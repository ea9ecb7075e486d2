# A synthetic study folder for hrcells report and scripts/comparison_plot.py, from the records in tests/cases/report

import copy
import hashlib
import json
from pathlib import Path

REPO = Path(__file__).resolve().parents[2]
CASES = REPO / "tests" / "cases" / "report"
CELLS = ["hr_maj3_x1", "hr_thr2of3_x1", "hr_chk1of4_x1", "hr_chk2of4_x1"]
CHECKERS = ["hr_chk1of4_x1", "hr_chk2of4_x1"]
CORNERS = ["typ_1p20V_25C", "slow_1p08V_125C"]

PINS = {
    "hr_maj3_x1": ["A", "B", "C"],
    "hr_thr2of3_x1": ["A", "B", "C", "CLK"],
    "hr_chk1of4_x1": ["X1", "X2", "X3", "X4", "CLK"],
    "hr_chk2of4_x1": ["X1", "X2", "X3", "X4", "CLK"],
}

# figures at typ_1p20V_25C: area, transistors, instances, delay, band delay, energy per transition and
# per operation, static current mean and worst, least critical charge
TYPICAL = {
    ("hr_maj3_x1", "cell"): (15.4224, 12, 1, 52.0, None, 4.1, 4.2, 0.00035, 0.0009, 31.2),
    ("hr_maj3_x1", "composition"): (29.0304, 16, 4, 71.3, None, 5.6, 5.7, 0.00048, 0.0012, 22.4),
    ("hr_thr2of3_x1", "cell"): (12.7008, 8, 1, 41.2, 55.0, 24.0, 600.0, 310.0, 650.0, 68.54),
    ("hr_thr2of3_x1", "composition"): (56.2464, 34, 7, 96.4, None, 6.9, 6.9, 0.00042, 0.0011, 17.9),
    ("hr_chk1of4_x1", "cell"): (9.072, 6, 1, 38.0, 47.0, 20.1, 480.0, 260.0, 540.0, 55.0),
    ("hr_chk1of4_x1", "composition"): (41.7312, 28, 6, 88.0, None, 6.0, 6.0, 0.0004, 0.0010, 19.0),
    ("hr_chk2of4_x1", "cell"): (9.072, 6, 1, 44.0, 58.0, 21.0, 520.0, 280.0, 610.0, 60.0),
    ("hr_chk2of4_x1", "composition"): (74.3904, 52, 11, 120.0, None, 9.1, 9.2, 0.0007, 0.0018, 15.0),
}

# slow_1p08V_125C against typ_1p20V_25C: delay, energy, our static current, the kit's leakage, charge
SLOW = (1.6, 0.8, 0.85, 40.0, 0.9)


def read(name):
    return json.loads((CASES / name).read_text())


def set_key(record, key, value):
    """Sets a dotted key ("delay.worst_ps"); None removes it."""
    *path, last = key.split(".")
    for part in path:
        record = record[part]
    if value is None:
        record.pop(last, None)
    else:
        record[last] = value


def state_text(cell, bits):
    return " ".join(f"{pin}={bit}" for pin, bit in zip(PINS[cell], bits))


def write(path, record):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1) + "\n")


def figures(cell, subject, corner):
    area, transistors, instances, delay, band, transition, operation, mean, worst, charge = TYPICAL[cell, subject]
    if corner == "slow_1p08V_125C":
        delay_factor, energy_factor, ours_factor, kit_factor, charge_factor = SLOW
        delay *= delay_factor
        band = band * delay_factor if band else None
        current = ours_factor if subject == "cell" and band else kit_factor
        mean, worst = mean * current, worst * current
        transition, operation, charge = transition * energy_factor, operation * energy_factor, charge * charge_factor
    return area, transistors, instances, delay, band, transition, operation, mean, worst, charge


def measure_record(cell, subject, corner):
    area, transistors, instances, delay, band, transition, operation, mean, worst, _ = figures(cell, subject, corner)
    record = read(f"measure_{subject}.json")
    folder = f"build/study/measure/{cell}_{subject}_{corner}"
    composition = f" --composition build/study/compose/{cell}" if subject == "composition" else ""
    pins = PINS[cell]
    ones = ["1"] * len(pins)
    record.update(cell=cell, corner=corner, vdd=1.2 if corner.startswith("typ") else 1.08,
                  ratioed=band is not None, area_um2=area, transistors=transistors, instances=instances,
                  name=cell if subject == "cell" else f"composition of {cell} ({instances} kit cells)",
                  command=f"hrcells measure --cell {cell}{composition} --corner {corner} --dir {folder}")
    if cell == "hr_maj3_x1":
        record["load"], record["load_ff"] = "four sg13g2_inv_1 inputs", 8.1
    arc_state = " ".join(f"{pin}=1" for pin in pins[1:])
    record["delay"].update(worst_ps=delay, worst_arc=f"{pins[0]} rise to Y fall in {arc_state}",
                           arcs=[{"pin": pins[0], "state": arc_state, "input_edge": "rise", "output_edge": "fall",
                                  "delay_ps": delay}])
    if band is not None:
        record["delay"].update(band_worst_ps=band, band_arc=f"{pins[0]} rise to Y fall in {arc_state}")
        record["delay"]["arcs"][0]["band_ps"] = band
    else:
        for key in ("band_worst_ps", "band_arc"):
            record["delay"].pop(key, None)
    if subject == "composition" and cell != "hr_maj3_x1":
        # the composition of a ratioed cell's function drives the flop too, and is timed to its band
        record["delay"].update(band_worst_ps=round(delay * 1.25, 3), band_arc=record["delay"]["worst_arc"])
    record["energy"].update(per_transition_fj=transition, per_operation_fj=operation)
    record["static"].update(mean_ua=mean, worst_ua=worst, worst_state=state_text(cell, ones),
                            states=[{"state": state_text(cell, ones), "current_ua": worst, "output_v": 0.1,
                                     "expected": 0}])
    return record


def qcrit_record(cell, subject, corner):
    charge = figures(cell, subject, corner)[-1]
    ratioed = subject == "cell" and TYPICAL[cell, subject][4] is not None
    record = read(f"qcrit_{subject}.json")
    composition = f" --composition build/study/compose/{cell}" if subject == "composition" else ""
    record.update(cell=cell, corner=corner, ratioed=ratioed,
                  command=f"hrcells qcrit --cell {cell}{composition} --corner {corner}"
                          + ("" if composition else f" --netlist build/extracted/{cell}.spice"))
    least = record["cell_least"]["half"]
    for entry in record["least"]:
        if entry["half"].get("node") == least["node"]:
            entry["half"]["critical_fc"] = charge
    least["critical_fc"] = charge
    if subject == "cell" and not ratioed:
        least["state"] = "011"
    if not ratioed:
        record.pop("band", None)
        record["cell_least"].pop("far_band", None)
        for entry in record["least"]:
            entry.pop("far_band", None)
        for strike in record["strikes"]:
            strike["criteria"] = [c for c in strike["criteria"] if c["name"] == "50%"]
    return record


def composition_record(cell):
    record = read("composition.json")
    instances = TYPICAL[cell, "composition"][2]
    pool = record["instances"]
    record["instances"] = [dict(copy.deepcopy(pool[k % len(pool)]), name=f"u{k}") for k in range(instances)]
    record.update(cell=cell, inputs=PINS[cell], command=f"hrcells compose --cell {cell} --dir build/study/compose/{cell}",
                  area_um2=TYPICAL[cell, "composition"][0])
    return record


def composition_tag(path):
    """The composition that measure and qcrit name in their records: its kit cells and the SHA-256
    of its bytes."""
    record = json.loads(path.read_text())
    return {"file": str(path), "cells": record["cells"], "sha256": hashlib.sha256(path.read_bytes()).hexdigest()}


def checker_record(name, cell, corner):
    record = read(name)
    record["cell"], record["corner"] = cell, corner
    record["command"] = record["command"].replace("hr_chk1of4_x1", cell).replace("typ_1p20V_25C", corner)
    return record


def build_study(root, overrides=None):
    """Writes every record that hrcells report reads under root. overrides maps (cell, subject,
    corner) to {dotted key: value}, applied to the measure record, or to the qcrit record for keys
    under "qcrit:"."""
    root = Path(root)
    overrides = overrides or {}
    for cell in CELLS:
        composition = composition_record(cell)
        write(root / "compose" / cell / "composition.json", composition)
        tag = composition_tag(root / "compose" / cell / "composition.json")
        for corner in CORNERS:
            for subject in ("cell", "composition"):
                measure = measure_record(cell, subject, corner)
                qcrit = qcrit_record(cell, subject, corner)
                if subject == "composition":
                    measure["composition"], qcrit["composition"] = copy.deepcopy(tag), copy.deepcopy(tag)
                for key, value in overrides.get((cell, subject, corner), {}).items():
                    if key.startswith("qcrit:"):
                        set_key(qcrit, key[len("qcrit:"):], value)
                    else:
                        set_key(measure, key, value)
                write(root / "measure" / f"{cell}_{subject}_{corner}" / "measure.json", measure)
                folder = f"{cell}_composition_{corner}" if subject == "composition" else f"{cell}_{corner}"
                write(root / "qcrit" / folder / "qcrit.json", qcrit)
            if cell in CHECKERS:
                write(root / "faults" / f"{cell}_{corner}" / "faults.json", checker_record("faults.json", cell, corner))
                write(root / "bridge" / f"{cell}_{corner}" / "bridge.json", checker_record("bridge.json", cell, corner))
    return root


PATH_CELL, PATH_CORNER = "hr_maj3_x1", "typ_1p20V_25C"


def path_record_file(root, subject):
    return Path(root) / "path" / f"{PATH_CELL}_{subject}_{PATH_CORNER}" / "measure.json"


def build_path(root, overrides=None):
    """Writes the records of hr_maj3_x1 and its composition at the point of the block's path into a
    study that build_study wrote. overrides maps the subject to {dotted key: value}."""
    root = Path(root)
    composition = root / "compose" / PATH_CELL / "composition.json"
    for subject in ("cell", "composition"):
        record = read(f"path_{subject}.json")
        if subject == "composition":
            record["composition"] = composition_tag(composition)
            record["instances"] = len(json.loads(composition.read_text())["instances"])
        for key, value in (overrides or {}).get(subject, {}).items():
            set_key(record, key, value)
        write(path_record_file(root, subject), record)
    return root


def measure_records(root):
    return sorted(Path(root).glob("measure/*/measure.json"))
