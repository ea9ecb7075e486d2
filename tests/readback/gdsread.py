# Kit files and GDS readers shared by the read-back tests

import json
import os
import re
import xml.etree.ElementTree as ElementTree
from collections import Counter
from decimal import Decimal
from pathlib import Path

import gdstk
import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
KIT_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
KIT_TECH_LEF = STDCELL / "lef" / "sg13g2_tech.lef"
KIT_GDS = STDCELL / "gds" / "sg13g2_stdcell.gds"
KIT_LYP = KIT / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
KIT_RULES = KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"


def um_to_nm(text):
    value = Decimal(str(text)) * 1000
    assert value == value.to_integral_value(), f"{text} um is not a whole number of nm"
    return int(value)


# Kit layer table

def kit_layers():
    layers = {}
    for entry in ElementTree.parse(KIT_LYP).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source and re.fullmatch(r"\d+/\d+", source.strip()):
            layer, datatype = source.strip().split("/")
            layers[name] = (int(layer), int(datatype))
    return layers


def gds_pair(layers, name):
    """GDS numbers of a kit layer name. A bare name means its drawing purpose."""
    if name in layers:
        return layers[name]
    assert name + ".drawing" in layers, f"layer {name} is not in {KIT_LYP.name}"
    return layers[name + ".drawing"]


# Kit rule table

def kit_rules(path=KIT_RULES):
    with open(path) as handle:
        return json.load(handle)["drc_rules"]


def rule_nm(rules, name):
    return um_to_nm(rules[name])


def rule_nm2(rules, name):
    value = Decimal(str(rules[name])) * 1000000
    assert value == value.to_integral_value(), f"{name} = {rules[name]} um2 is not a whole number of nm2"
    return int(value)


# LEF

def lef_text(path):
    return Path(path).read_text()


def lef_site(text, name):
    block = re.search(rf"^SITE\s+{name}\b(.*?)^END\s+{name}\b", text, re.M | re.S)
    assert block, f"SITE {name} not found"
    size = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", block.group(1))
    return um_to_nm(size.group(1)), um_to_nm(size.group(2))


def lef_macro(text, name):
    """SIZE and the pin rectangles of one MACRO, in nm."""
    block = re.search(rf"^MACRO\s+{name}\s*$(.*?)^END\s+{name}\s*$", text, re.M | re.S)
    assert block, f"MACRO {name} not found"
    body = block.group(1)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", body, re.M)
    pins = {}
    for pin in re.finditer(r"^\s*PIN\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", body, re.M | re.S):
        rects = []
        layer = None
        for line in pin.group(2).splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                rects.append((layer, tuple(um_to_nm(word) for word in words[1:5])))
        pins[pin.group(1)] = rects
    return {"size": (um_to_nm(size.group(1)), um_to_nm(size.group(2))), "pins": pins}


def lef_layer_pitch(text, layer):
    block = re.search(rf"^LAYER\s+{layer}\s*$(.*?)^END\s+{layer}\s*$", text, re.M | re.S)
    assert block, f"LAYER {layer} not found"
    return um_to_nm(re.search(r"PITCH\s+(\S+)\s*;", block.group(1)).group(1))


# Shape keys

def normalise(points, compress=False):
    """Closed point list as a key that ignores start point and winding."""
    points = [(int(x), int(y)) for x, y in points]
    if len(points) > 1 and points[0] == points[-1]:
        points.pop()
    if compress:
        changed = True
        while changed and len(points) > 3:
            changed = False
            for index in range(len(points)):
                before, here, after = points[index - 1], points[index], points[(index + 1) % len(points)]
                cross = (here[0] - before[0]) * (after[1] - here[1]) - (here[1] - before[1]) * (after[0] - here[0])
                if here == before or cross == 0:
                    points.pop(index)
                    changed = True
                    break
    keys = []
    for ring in (points, points[::-1]):
        start = ring.index(min(ring))
        keys.append(tuple(ring[start:] + ring[:start]))
    return min(keys)


def dump_shapes(dump, compress=False):
    return Counter((*shape["gds"], normalise(shape["points"], compress)) for shape in dump["shapes"])


def dump_labels(dump):
    return Counter((*label["gds"], label["text"], label["x"], label["y"]) for label in dump["labels"])


# GDS readers

def read_klayout(path):
    layout = db.Layout()
    layout.read(str(path))
    shapes, labels, other = Counter(), Counter(), []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    text = shape.text
                    labels[(info.layer, info.datatype, text.string, text.x, text.y)] += 1
                elif shape.is_box() or shape.is_polygon() or shape.is_simple_polygon():
                    hull = [(point.x, point.y) for point in shape.polygon.each_point_hull()]
                    shapes[(info.layer, info.datatype, normalise(hull, compress=True))] += 1
                else:
                    other.append(f"{cell.name} {info}: {shape}")
    return {
        "dbu": layout.dbu,
        "cells": [cell.name for cell in layout.each_cell()],
        "top": [cell.name for cell in layout.top_cells()],
        "shapes": shapes,
        "labels": labels,
        "other": other,
    }


def read_gdstk(path):
    unit, precision = gdstk.gds_units(str(path))
    library = gdstk.read_gds(str(path), unit=1e-9)
    shapes, labels, other = Counter(), Counter(), []
    for cell in library.cells:
        for polygon in cell.polygons:
            points = [(round(x), round(y)) for x, y in polygon.points]
            off_grid = max(abs(x - rx) + abs(y - ry) for (x, y), (rx, ry) in zip(polygon.points, points))
            assert off_grid < 1e-6, f"{cell.name}: polygon point off the 1 nm grid"
            shapes[(polygon.layer, polygon.datatype, normalise(points))] += 1
        for label in cell.labels:
            x, y = label.origin
            labels[(label.layer, label.texttype, label.text, round(x), round(y))] += 1
        other += [f"{cell.name}: path on {flexpath.layers}" for flexpath in cell.paths]
        other += [f"{cell.name}: reference to {ref.cell}" for ref in cell.references]
    return {
        "unit": unit,
        "precision": precision,
        "cells": [cell.name for cell in library.cells],
        "top": [cell.name for cell in library.top_level()],
        "shapes": shapes,
        "labels": labels,
        "other": other,
    }


def boxes_on(layout_path, pair):
    """Bounding box of every shape on one layer, and whether each is a plain rectangle."""
    layout = db.Layout()
    layout.read(str(layout_path))
    (top,) = layout.top_cells()
    boxes = []
    for shape in top.shapes(layout.layer(*pair)).each():
        if shape.is_text():
            continue
        polygon = shape.polygon
        boxes.append((polygon.bbox(), polygon.is_box()))
    return boxes
