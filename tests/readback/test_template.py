# Row template against the kit's LEF and GDS

import re
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import gdsread

REPO = Path(__file__).resolve().parents[2]
TEMPLATE = REPO / "tech" / "sg13g2_row.toml"

# sg13g2_buf_1 is left out because its pSD starts 65 nm left of the cell, not 70 nm
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1", "sg13g2_fill_2"]

NWELL = (31, 0)
PSD = (14, 0)


def one_value(key, values):
    distinct = sorted(set(values))
    assert len(distinct) == 1, f"kit cells disagree on {key}: {distinct}"
    return distinct[0]


def merged(layout, cell, pair):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*pair)))
    region.merge()
    return [polygon.bbox() for polygon in region.each()]


def measure_kit():
    lef = gdsread.lef_text(gdsread.KIT_LEF)
    tech_lef = gdsread.lef_text(gdsread.KIT_TECH_LEF)
    site_width, site_height = gdsread.lef_site(lef, "CoreSite")
    layout = db.Layout()
    layout.read(str(gdsread.KIT_GDS))
    figures = {}

    def add(key, value):
        figures.setdefault(key, []).append(value)

    add("site.width", site_width)
    add("site.height", site_height)
    add("pins.x_pitch", gdsread.lef_layer_pitch(tech_lef, "Metal2"))
    add("pins.y_pitch", gdsread.lef_layer_pitch(tech_lef, "Metal1"))

    for name in KIT_CELLS:
        macro = gdsread.lef_macro(lef, name)
        width, height = macro["size"]
        assert height == site_height and width % site_width == 0, f"{name} is not on CoreSite"

        # full-width rail rectangles
        for pin, key in (("VSS", "rails.vss_y"), ("VDD", "rails.vdd_y")):
            spans = [(layer, rect) for layer, rect in macro["pins"][pin] if rect[0] == 0 and rect[2] == width]
            assert len(spans) == 1, f"{name} {pin}: {len(spans)} full-width rectangles"
            layer, (_, bottom, _, top) = spans[0]
            add("rails.layer", layer)
            add("rails.width", top - bottom)
            add(key, (top + bottom) // 2)
        for pin, rects in macro["pins"].items():
            if pin not in ("VDD", "VSS"):
                for layer, _ in rects:
                    add("pins.layer", layer)

        # wells and implants from the GDS
        cell = layout.cell(name)
        assert cell is not None, f"{name} is not in {gdsread.KIT_GDS.name}"
        nwell = merged(layout, cell, NWELL)
        assert len(nwell) == 1, f"{name}: {len(nwell)} NWell shapes"
        add("nwell.bottom", nwell[0].bottom)
        add("nwell.top", nwell[0].top)
        add("nwell.side_overhang", -nwell[0].left)
        add("nwell.side_overhang", nwell[0].right - width)

        psd = merged(layout, cell, PSD)
        strips = [box for box in psd if box.bottom < 0 < box.top]
        regions = [box for box in psd if box.bottom > 0]
        assert len(strips) == 1 and len(regions) == 1 and len(psd) == 2, f"{name}: pSD shapes {psd}"
        add("psd.strip_bottom", strips[0].bottom)
        add("psd.strip_top", strips[0].top)
        add("psd.pmos_bottom", regions[0].bottom)
        add("psd.pmos_top", regions[0].top)
        for box in psd:
            add("psd.side_overhang", -box.left)
            add("psd.side_overhang", box.right - width)

    return {key: one_value(key, values) for key, values in figures.items()}


def row_mismatches(template, kit):
    mismatches = []
    for key, expected in kit.items():
        section, field = key.split(".")
        value = template.get(section, {}).get(field)
        if value != expected:
            mismatches.append(f"{key}: template {value!r}, kit {expected!r}")
    return mismatches


@pytest.fixture(scope="module")
def kit():
    return measure_kit()


def load(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def test_template_matches_kit(kit):
    assert row_mismatches(load(TEMPLATE), kit) == []


@pytest.mark.parametrize("step", [5, -5])
def test_rail_width_off_by_one_grid_step_fails(kit, tmp_path, step):
    text = TEMPLATE.read_text()
    changed, count = re.subn(
        r"(\[rails\][^\[]*?^width\s*=\s*)(\d+)",
        lambda match: match.group(1) + str(int(match.group(2)) + step),
        text, count=1, flags=re.M | re.S)
    assert count == 1, "no rail width in the template"
    copy = tmp_path / "sg13g2_row.toml"
    copy.write_text(changed)

    mismatches = row_mismatches(load(copy), kit)
    assert len(mismatches) == 1 and mismatches[0].startswith("rails.width:"), mismatches


def test_boundary_layer_outlines_kit_cells():
    template = load(TEMPLATE)["boundary"]
    pair = gdsread.kit_layers()[f"{template['layer']}.{template['datatype_name']}"]
    lef = gdsread.lef_text(gdsread.KIT_LEF)
    layout = db.Layout()
    layout.read(str(gdsread.KIT_GDS))
    for name in KIT_CELLS:
        width, height = gdsread.lef_macro(lef, name)["size"]
        assert merged(layout, layout.cell(name), pair) == [db.Box(0, 0, width, height)], name
