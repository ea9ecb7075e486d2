// Row template: the numbers that let our cells abut the kit's in a CoreSite row
#pragma once
#include <string>

#include "geom/geom.hpp"

namespace hr {

struct RowTemplate {
  std::string site = "CoreSite";
  Coord site_width = 0, height = 0;
  Coord rail_width = 0, vss_y = 0, vdd_y = 0;
  Coord nwell_bottom = 0, nwell_top = 0, nwell_overhang = 0;
  Coord psd_overhang = 0, psd_pmos_bottom = 0, psd_pmos_top = 0, psd_strip_bottom = 0, psd_strip_top = 0;
  Coord pin_x_pitch = 0, pin_y_pitch = 0;
  std::string tap_cell;

  static RowTemplate from_toml(const std::string &path);
  Rect vss_rail(Coord width) const { return {0, vss_y - rail_width / 2, width, vss_y + rail_width / 2}; }
  Rect vdd_rail(Coord width) const { return {0, vdd_y - rail_width / 2, width, vdd_y + rail_width / 2}; }
};

}  // namespace hr
