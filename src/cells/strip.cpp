#include "cells/strip.hpp"

namespace hr {

void Drawer::frame(Coord width, const std::string &power, const std::string &ground) {
  cell.boundary = {0, 0, width, row.height};
  cell.add("prBoundary.boundary", "", cell.boundary);
  cell.add("Metal1", ground, row.vss_rail(width));
  cell.add("Metal1", power, row.vdd_rail(width));
  cell.add("NWell", power, {-row.nwell_overhang, row.nwell_bottom, width + row.nwell_overhang, row.nwell_top});
  cell.add("pSD", "", {-row.psd_overhang, row.psd_pmos_bottom, width + row.psd_overhang, row.psd_pmos_top});
  cell.add("pSD", "", {-row.psd_overhang, row.psd_strip_bottom, width + row.psd_overhang, row.psd_strip_top});
  cell.add("Metal1.pin", ground, row.vss_rail(width));
  cell.add("Metal1.pin", power, row.vdd_rail(width));
  cell.label("Metal1.text", ground, {width / 2, row.vss_y});
  cell.label("Metal1.text", power, {width / 2, row.vdd_y});
}

void Drawer::strip(const Rect &extent, const std::vector<std::pair<Coord, Coord>> &gates,
                   const std::vector<std::string> &nets) {
  if (nets.size() != gates.size() + 1)
    throw Error("diffusion strip with " + std::to_string(gates.size()) + " gates needs " +
                std::to_string(gates.size() + 1) + " region nets, not " + std::to_string(nets.size()));
  Coord left = extent.x0;
  for (std::size_t i = 0; i <= gates.size(); ++i) {
    Coord right = i < gates.size() ? gates[i].first : extent.x1;
    if (right <= left)
      throw Error("diffusion region " + std::to_string(i) + " of net " + nets[i] + " at x = " + fmt_um(left) +
                  " um has no length");
    cell.add("Activ", nets[i], {left, extent.y0, right, extent.y1});
    if (i == gates.size()) break;
    cell.add("Activ", "", {gates[i].first, extent.y0, gates[i].second, extent.y1});
    left = gates[i].second;
  }
}

std::vector<Rect> Drawer::contacts(Coord x, Coord y0, Coord y1, const std::string &net, bool from_top) {
  const Coord size = rules.nm("Cnt_a");
  const Coord pitch = size + rules.nm("Cnt_b");
  std::vector<Rect> cuts;
  if (y1 - y0 < size) throw Error("no room for a contact on net " + net + " at x = " + fmt_um(x) + " um");
  int count = static_cast<int>((y1 - y0 - size) / pitch) + 1;
  for (int i = 0; i < count; ++i) {
    Coord y = from_top ? y1 - size - i * pitch : y0 + i * pitch;
    Rect cut = rect_centered(x, y + size / 2, size, size);
    cell.add("Cont", net, cut);
    cuts.push_back(cut);
  }
  return cuts;
}

Rect Drawer::contact_metal(const std::vector<Rect> &cuts, const std::string &net) {
  Rect span = cuts.front();
  for (const auto &c : cuts) span = bounding(span, c);
  Rect metal = grow(span, rules.nm("M1_c"), rules.nm("M1_c1"));
  rules.require_min("M1_a", metal.width(), "Metal1 over contacts of " + net);
  cell.add("Metal1", net, metal);
  return metal;
}

Rect Drawer::poly_contact(Coord x, Coord y, const std::string &net, bool vertical) {
  const Coord size = rules.nm("Cnt_a");
  Rect cut = rect_centered(x, y, size, size);
  cell.add("Cont", net, cut);
  cell.add("GatPoly", net, grow(cut, rules.nm("Cnt_d"), rules.nm("Cnt_d")));
  Rect metal = vertical ? grow(cut, rules.nm("M1_c"), rules.nm("M1_c1")) : grow(cut, rules.nm("M1_c1"), rules.nm("M1_c"));
  cell.add("Metal1", net, metal);
  return metal;
}

Rect Drawer::via1_metal1(Coord x, Coord y, bool horizontal_endcaps) const {
  Rect cut = rect_centered(x, y, rules.nm("V1_a"), rules.nm("V1_a"));
  return horizontal_endcaps ? grow(cut, rules.nm("V1_c1"), rules.nm("V1_c")) : grow(cut, rules.nm("V1_c"), rules.nm("V1_c1"));
}

Rect Drawer::via1(Coord x, Coord y, const std::string &net, bool horizontal_endcaps) {
  Rect cut = rect_centered(x, y, rules.nm("V1_a"), rules.nm("V1_a"));
  cell.add("Via1", net, cut);
  Rect m1 = via1_metal1(x, y, horizontal_endcaps);
  cell.add("Metal1", net, m1);
  // Metal2 is drawn by the caller as the route that leaves the via
  return m1;
}

void Drawer::pin(const std::string &net, Point label_at) {
  for (const auto &r : cell.merged("Metal1", net)) cell.add("Metal1.pin", net, r);
  cell.label("Metal1.text", net, label_at);
}

const Device &find_device(const Subckt &subckt, const std::string &gate, const std::string &a,
                          const std::string &b, bool pmos) {
  const Device *found = nullptr;
  for (const auto &d : subckt.devices) {
    if (d.is_pmos() != pmos || d.gate != gate) continue;
    bool channel = (d.drain == a && d.source == b) || (d.drain == b && d.source == a);
    if (!channel) continue;
    if (found)
      throw Error("subcircuit " + subckt.name + " has two " + (pmos ? "PMOS" : "NMOS") + " devices with gate " +
                  gate + " between " + a + " and " + b);
    found = &d;
  }
  if (!found)
    throw Error("subcircuit " + subckt.name + " has no " + std::string(pmos ? "PMOS" : "NMOS") + " device with gate " +
                gate + " between " + a + " and " + b + ", which the recipe needs");
  return *found;
}

}  // namespace hr
