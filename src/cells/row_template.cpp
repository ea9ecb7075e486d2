#include "cells/row_template.hpp"

#include <toml++/toml.hpp>

namespace hr {

static Coord need(const toml::table &doc, const std::string &path, const std::string &file) {
  auto node = doc.at_path(path);
  if (!node) throw Error("row template " + file + " has no " + path);
  auto value = node.value<std::int64_t>();
  if (!value) throw Error("row template " + file + ": " + path + " is not an integer number of nanometres");
  return *value;
}

RowTemplate RowTemplate::from_toml(const std::string &path) {
  toml::table doc;
  try {
    doc = toml::parse_file(path);
  } catch (const toml::parse_error &e) {
    throw Error("cannot read row template " + path + ": " + std::string(e.description()));
  }
  RowTemplate t;
  t.site = doc.at_path("site.name").value_or(std::string("CoreSite"));
  t.site_width = need(doc, "site.width", path);
  t.height = need(doc, "site.height", path);
  t.rail_width = need(doc, "rails.width", path);
  t.vss_y = need(doc, "rails.vss_y", path);
  t.vdd_y = need(doc, "rails.vdd_y", path);
  t.nwell_bottom = need(doc, "nwell.bottom", path);
  t.nwell_top = need(doc, "nwell.top", path);
  t.nwell_overhang = need(doc, "nwell.side_overhang", path);
  t.psd_overhang = need(doc, "psd.side_overhang", path);
  t.psd_pmos_bottom = need(doc, "psd.pmos_bottom", path);
  t.psd_pmos_top = need(doc, "psd.pmos_top", path);
  t.psd_strip_bottom = need(doc, "psd.strip_bottom", path);
  t.psd_strip_top = need(doc, "psd.strip_top", path);
  t.pin_x_pitch = need(doc, "pins.x_pitch", path);
  t.pin_y_pitch = need(doc, "pins.y_pitch", path);
  t.tap_cell = doc.at_path("tap.cell").value_or(std::string());
  if (t.site_width <= 0 || t.height <= 0) throw Error("row template " + path + " has an empty site");
  return t;
}

}  // namespace hr
