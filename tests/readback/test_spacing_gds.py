# Diffusion spacing of hrcells spacing against klayout.db reading the built GDS

import json
import math
from pathlib import Path

import klayout.db as db
import pytest

import gdsread

REPO = Path(__file__).resolve().parents[2]
HRCELLS = REPO / "build" / "bin" / "hrcells"
FAR_NM = 20000

PAIRS = {
    "hr_chk1of4_x1": [("Q", "VDD"), ("Q", "VSS"), ("VDD", "VSS")],
    "hr_maj3_x1": [("Y", "VSS"), ("Y", "VDD")],
}


def built_gds(cell):
    gds = REPO / "build" / "gds" / f"{cell}.gds"
    assert gds.is_file(), f"{gds} is missing, make gds first"
    # make remakes the GDS whenever the binary is newer, so an older GDS is a stale one
    assert gds.stat().st_mtime >= HRCELLS.stat().st_mtime, f"{gds} is older than {HRCELLS}, make gds first"
    return gds


def diffusion_by_net(gds):
    """Activ minus GatPoly of each named net, joined through Cont and Metal1 and named by the Metal1 labels."""
    layers = gdsread.kit_layers()
    layout = db.Layout()
    layout.read(str(gds))
    (top,) = layout.top_cells()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def polygons(name):
        return l2n.make_polygon_layer(layout.layer(*gdsread.gds_pair(layers, name)), name)

    activ, poly, cont, metal1, pin = (polygons(name) for name in ("Activ", "GatPoly", "Cont", "Metal1", "Metal1.pin"))
    text = l2n.make_text_layer(layout.layer(*gdsread.gds_pair(layers, "Metal1.text")), "Metal1.text")
    diffusion = activ - poly
    l2n.register(diffusion, "diffusion")
    for layer in (diffusion, cont, metal1, pin):
        l2n.connect(layer)
    l2n.connect(diffusion, cont)
    l2n.connect(cont, metal1)
    l2n.connect(metal1, pin)
    l2n.connect(metal1, text)
    l2n.extract_netlist()

    (circuit,) = list(l2n.netlist().each_circuit())
    pieces = {}
    for net in circuit.each_net():
        # internal nets such as n1 of hr_maj3_x1 carry no label and are left out
        region = l2n.shapes_of_net(net, diffusion, True)
        if net.name and not region.is_empty():
            assert net.name not in pieces, f"{gds.name}: two nets are named {net.name}"
            pieces[net.name] = region
    return pieces


def least_distance_nm(a, b):
    pairs = a.separation_check(b, FAR_NM, False, db.Metrics.Euclidian)
    assert not pairs.is_empty(), f"no edges of the two nets within {FAR_NM} nm"
    return min(pair.distance() for pair in pairs.each())


def least_box_gap_nm(a, b):
    gaps = []
    for first in a.each():
        for second in b.each():
            assert first.is_box() and second.is_box()
            one, other = first.bbox(), second.bbox()
            dx = max(0, other.left - one.right, one.left - other.right)
            dy = max(0, other.bottom - one.top, one.bottom - other.top)
            gaps.append(math.hypot(dx, dy))
    return min(gaps)


@pytest.mark.parametrize("cell", PAIRS)
def test_spacing_matches_the_gds(hrcells, tmp_path, cell):
    record_path = tmp_path / f"{cell}.json"
    result = hrcells("spacing", "--cell", cell, "--out", record_path)
    assert result.returncode == 0, f"hrcells exited {result.returncode}: {result.stderr}"
    record = json.loads(record_path.read_text())
    assert record["generator"] == "hrcells spacing" and record["cell"] == cell
    distances = {(pair["a"], pair["b"]): pair["distance_um"] for pair in record["pairs"]}
    areas = {net["name"]: net["area_um2"] for net in record["nets"]}

    pieces = diffusion_by_net(built_gds(cell))
    for a, b in PAIRS[cell]:
        assert (a, b) in distances, f"hrcells spacing gives no pair {a} {b}"
        assert a in pieces and b in pieces, f"no diffusion of {a} or {b} in the GDS, only of {sorted(pieces)}"
        seen = least_distance_nm(pieces[a], pieces[b])
        assert seen == pytest.approx(least_box_gap_nm(pieces[a], pieces[b]), abs=1e-6), (a, b)
        assert abs(distances[(a, b)] * 1000 - seen) <= 1, f"{a} {b}: {distances[(a, b)]} um, GDS {seen} nm"
    for net in {name for pair in PAIRS[cell] for name in pair}:
        assert areas[net] == pytest.approx(pieces[net].area() * 1e-6, abs=1e-6), net
