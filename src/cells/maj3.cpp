// hr_maj3_x1: mirror majority stage and output inverter on one shared diffusion strip.
// Gate order along the strip is YB(inverter) A C B A B, so the diffusion nets read
// Y | rail | n1 | YB | n2 | rail | n1 in NMOS and the same with p1, p2 in PMOS. Three Metal1
// levels in the channel carry YB, the A and C pads, and B. The two n1 and the two p1 regions
// and the two A gates are joined in Metal2.
#include <cmath>

#include "cells/recipes.hpp"
#include "cells/strip.hpp"

namespace hr {

namespace {

Coord snap_up(Coord value, Coord step) { return ((value + step - 1) / step) * step; }
Coord snap_down(Coord value, Coord step) { return (value / step) * step; }
Coord nearest(Coord value, Coord step) { return ((value + step / 2) / step) * step; }

struct Region {
  std::string n, p;  // nets in NMOS and PMOS
  bool contacted;
};

}  // namespace

Cell draw_maj3(const Description &desc, const Subckt &subckt, const Rules &rules, const RowTemplate &row) {
  const std::string vdd = "VDD", vss = "VSS";
  for (const auto &name : {"A", "B", "C", "Y", "VDD", "VSS"}) desc.port(name);

  // gates and the diffusion between them
  const std::vector<std::string> gates = {"yb", "A", "C", "B", "A", "B"};
  const std::vector<Region> regions = {{"Y", "Y", true},   {vss, vdd, true},  {"n1", "p1", true},
                                       {"yb", "yb", true}, {"n2", "p2", false}, {vss, vdd, true},
                                       {"n1", "p1", true}};

  // devices from the schematic, one per gate and side
  Coord wn = 0, wp = 0, length = 0;
  std::size_t used = 0;
  for (std::size_t i = 0; i < gates.size(); ++i) {
    for (bool pmos : {false, true}) {
      const auto &left = pmos ? regions[i].p : regions[i].n;
      const auto &right = pmos ? regions[i + 1].p : regions[i + 1].n;
      const Device &d = find_device(subckt, gates[i], left, right, pmos);
      Coord &w = pmos ? wp : wn;
      if (w && d.w != w)
        throw Error("recipe maj3 draws one diffusion height per side, but " + d.name + " has w = " + fmt_um(d.w) +
                    " um against " + fmt_um(w) + " um");
      w = d.w;
      if (length && d.l != length) throw Error("recipe maj3 needs one gate length, " + d.name + " differs");
      length = d.l;
      ++used;
    }
  }
  if (used != subckt.devices.size())
    throw Error("subcircuit " + subckt.name + " has " + std::to_string(subckt.devices.size()) +
                " devices, recipe maj3 draws " + std::to_string(used));
  rules.require_min("Gat_a", length, "gate length");
  rules.require_min("Act_a", wn, "NMOS width");
  rules.require_min("Act_a", wp, "PMOS width");
  for (Coord v : {wn, wp, length}) rules.require_on_grid(v, "device size");

  Cell cell;
  cell.name = desc.name;
  Drawer draw{cell, rules, row};
  const Coord width = desc.sites * row.site_width;
  draw.frame(width, vdd, vss);

  // rule figures used below
  const Coord cont = rules.nm("Cnt_a");
  const Coord m1_space = rules.nm("M1_b"), m1_width = rules.nm("M1_a");
  const Coord gate_to_cont = length / 2 + rules.nm("Cnt_f") + cont / 2;
  const Coord edge_to_cont = rules.nm("Cnt_c") + cont / 2;
  const Coord pad_half_x = cont / 2 + rules.nm("M1_c1");
  const Coord via_half_x = rules.nm("V1_a") / 2 + rules.nm("V1_c1");
  const Coord via_half_y = rules.nm("V1_a") / 2 + rules.nm("V1_c");
  const Coord poly_half = cont / 2 + rules.nm("Cnt_d");
  const Coord m2_width = rules.nm("Mn_a");
  const Coord rail_top = row.vss_y + row.rail_width / 2;
  const Coord rail_bottom = row.vdd_y - row.rail_width / 2;

  // vertical stack: NMOS gates clear the pSD strip, PMOS gates sit inside the pSD region
  const Coord n_bottom = row.psd_strip_top + std::max(rules.nm("pSD_d"), rules.nm("pSD_j"));
  const Coord n_top = n_bottom + wn;
  const Coord p_top = row.psd_pmos_top - std::max(rules.nm("pSD_c"), rules.nm("pSD_i"));
  const Coord p_bottom = p_top - wp;
  rules.require_min("NW_c", p_bottom - row.nwell_bottom, "NWell enclosure of PMOS");
  rules.require_min("NW_d", row.nwell_bottom - n_top, "NWell space to NMOS");
  rules.require_min("pSD_j", row.psd_pmos_bottom - n_top, "pSD space to NMOS gates");
  rules.require_min("pSD_i", p_bottom - row.psd_pmos_bottom, "pSD enclosure of PMOS gates");

  // contact columns keep the Metal1 space to the rails
  const Coord n_cut_low = n_bottom + rules.nm("Cnt_c");
  const Coord n_cut_high = n_top - rules.nm("Cnt_c");
  const Coord p_cut_low = p_bottom + rules.nm("Cnt_c");
  const Coord p_cut_high = p_top - rules.nm("Cnt_c");

  // channel levels: L carries YB and B, M the A and C pads on the pin grid, U the PMOS side of YB.
  // The NMOS columns run up to the clearance under L, which also gives them the Metal1 area.
  const Coord level_l = n_top + rules.nm("Cnt_e") + cont / 2;
  const Coord level_m = snap_up(level_l + m1_width / 2 + m1_space + via_half_y, row.pin_y_pitch);
  const Coord level_u = level_m + via_half_y + m1_space + m1_width / 2;
  const Coord n_col_low = rail_top + m1_space;
  const Coord n_col_high = std::min(n_cut_high + rules.nm("M1_c1"), level_l - m1_width / 2 - m1_space);
  const Coord p_col_high = rail_bottom - m1_space;
  const Coord p_col_low = std::max(p_cut_low - rules.nm("M1_c1"), level_u + m1_width / 2 + m1_space);
  if (level_u + cont / 2 + rules.nm("Cnt_e") > p_bottom || p_col_high - p_col_low < cont + 2 * rules.nm("M1_c1") ||
      n_col_high - n_col_low < cont + 2 * rules.nm("M1_c1"))
    throw Error("recipe maj3: devices of " + fmt_um(wn) + " and " + fmt_um(wp) +
                " um leave no room for three Metal1 levels in the channel");

  // horizontal positions along the strip
  const Coord first_gap = pad_half_x + m1_space + m1_width / 2;  // Y column to the inverter gate
  const Coord strip_length = 2 * edge_to_cont + first_gap + 2 * gate_to_cont * (gates.size() - 1) + gate_to_cont;
  const Coord margin = snap_down((width - strip_length) / 2, rules.grid());
  rules.require_min("Act_b", 2 * margin, "diffusion space across the cell edge");
  rules.require_min("Act_b", 2 * (width - margin - strip_length), "diffusion space across the cell edge");
  std::vector<Coord> gate_x, region_x;
  region_x.push_back(margin + edge_to_cont);
  gate_x.push_back(region_x[0] + first_gap);
  for (std::size_t i = 1; i < gates.size(); ++i) gate_x.push_back(gate_x[i - 1] + 2 * gate_to_cont);
  for (std::size_t i = 0; i < gates.size(); ++i) region_x.push_back(gate_x[i] + gate_to_cont);
  const Coord strip_right = region_x.back() + edge_to_cont;

  std::vector<std::pair<Coord, Coord>> channels;
  for (Coord x : gate_x) channels.emplace_back(x - length / 2, x + length / 2);
  std::vector<std::string> n_nets, p_nets;
  for (const auto &region : regions) {
    n_nets.push_back(region.n);
    p_nets.push_back(region.p);
  }
  draw.strip({margin, n_bottom, strip_right, n_top}, channels, n_nets);
  draw.strip({margin, p_bottom, strip_right, p_top}, channels, p_nets);

  // gates
  const Coord poly_low = n_bottom - rules.nm("Gat_c"), poly_high = p_top + rules.nm("Gat_c");
  for (std::size_t i = 0; i < gates.size(); ++i)
    cell.add("GatPoly", gates[i], {gate_x[i] - length / 2, poly_low, gate_x[i] + length / 2, poly_high});

  // diffusion contacts and their columns
  std::vector<Rect> n_col(regions.size()), p_col(regions.size());
  for (std::size_t i = 0; i < regions.size(); ++i) {
    if (!regions[i].contacted) continue;
    draw.contacts(region_x[i], std::max(n_cut_low, n_col_low + rules.nm("M1_c1")),
                  std::min(n_cut_high, n_col_high - rules.nm("M1_c1")), regions[i].n, false);
    draw.contacts(region_x[i], std::max(p_cut_low, p_col_low + rules.nm("M1_c1")),
                  std::min(p_cut_high, p_col_high - rules.nm("M1_c1")), regions[i].p, true);
    n_col[i] = {region_x[i] - m1_width / 2, n_col_low, region_x[i] + m1_width / 2, n_col_high};
    p_col[i] = {region_x[i] - m1_width / 2, p_col_low, region_x[i] + m1_width / 2, p_col_high};
    cell.add("Metal1", regions[i].n, n_col[i]);
    cell.add("Metal1", regions[i].p, p_col[i]);
    rules.require_area("M1_d", area_um2({n_col[i]}), "Metal1 over NMOS contacts");
  }

  // rails
  for (std::size_t i : {std::size_t(1), std::size_t(5)}) {
    cell.add("Metal1", vss, {n_col[i].x0, row.vss_y, n_col[i].x1, n_col[i].y1});
    cell.add("Metal1", vdd, {p_col[i].x0, p_col[i].y0, p_col[i].x1, row.vdd_y});
  }

  // output column, with a via landing on the pin grid in the PMOS half
  const Coord yx = region_x[0];
  cell.add("Metal1", "Y", {yx - m1_width / 2, n_col[0].y0, yx + m1_width / 2, p_col[0].y1});
  const Coord y_pin_x = nearest(yx + via_half_x, row.pin_x_pitch);
  const Coord y_pin_y = nearest((p_col[0].y0 + p_col[0].y1) / 2, row.pin_y_pitch);
  cell.add("Metal1", "Y", draw.via1_metal1(y_pin_x, y_pin_y, true));
  cell.add("Metal1", "Y", {yx - m1_width / 2, y_pin_y - via_half_y, y_pin_x, y_pin_y + via_half_y});

  // YB: inverter gate contacted at L and U, joined to the YB diffusion on each side
  draw.poly_contact(gate_x[0], level_l, "yb", false);
  draw.poly_contact(gate_x[0], level_u, "yb", false);
  cell.add("Metal1", "yb", {gate_x[0] - pad_half_x, level_l - m1_width / 2, n_col[3].x1, level_l + m1_width / 2});
  cell.add("Metal1", "yb", {n_col[3].x0, n_col[3].y0, n_col[3].x1, level_l + m1_width / 2});
  cell.add("Metal1", "yb", {gate_x[0] - pad_half_x, level_u - m1_width / 2, p_col[3].x1, level_u + m1_width / 2});
  cell.add("Metal1", "yb", {p_col[3].x0, level_u - m1_width / 2, p_col[3].x1, p_col[3].y1});

  // C: one pad at M, widened to the pin grid
  draw.poly_contact(gate_x[2], level_m, "C", false);
  const Coord c_pin_x = nearest(gate_x[2] + via_half_x + m1_width, row.pin_x_pitch);
  cell.add("Metal1", "C", {gate_x[2] - via_half_x, level_m - via_half_y, c_pin_x + via_half_x, level_m + via_half_y});

  // B: first gate contacted at L off its centre line to clear the YB column, second at L
  const Coord b_first = gate_x[3] + (n_col[3].x1 + m1_space + m1_width / 2 - gate_x[3]);
  const Coord b_at = snap_up(b_first, rules.grid());
  const Coord gate_space = rules.nm("Gat_b");
  // A's second contact clears the poly pad of B's first, and B's second clears A's across the level step
  const Coord a_second = snap_up(b_at + 2 * poly_half + gate_space, rules.grid());
  const double level_step = double((level_m - poly_half) - (level_l + poly_half));
  const Coord b_reach = level_step >= gate_space ? 0 : static_cast<Coord>(std::ceil(std::sqrt(double(gate_space) * gate_space - level_step * level_step)));
  const Coord b_second = std::max(gate_x[5], snap_up(a_second + 2 * poly_half + b_reach, rules.grid()));
  draw.poly_contact(b_at, level_l, "B", true);
  draw.poly_contact(b_second, level_l, "B", false);
  cell.add("Metal1", "B", {b_at - m1_width / 2, level_l - m1_width / 2, b_second + pad_half_x, level_l + m1_width / 2});
  const Coord b_pin_x = nearest(b_at + via_half_x - m1_width / 2, row.pin_x_pitch);
  const Coord b_pin_y = snap_down(level_l, row.pin_y_pitch);
  cell.add("Metal1", "B", {b_pin_x - via_half_x, b_pin_y - via_half_y, b_pin_x + via_half_x, level_l + m1_width / 2});

  // A: pads at M, first with a bar toward the inverter, second widened to the pin grid; Metal2 joins them
  draw.poly_contact(gate_x[1], level_m, "A", false);
  draw.poly_contact(a_second, level_m, "A", false);
  const Coord a_bar_left = std::max(gate_x[1] - via_half_x - gate_to_cont, yx + m1_width / 2 + m1_space);
  cell.add("Metal1", "A", {a_bar_left, level_m - via_half_y, gate_x[1] + via_half_x, level_m + via_half_y});
  const Coord a_pin_x = nearest(gate_x[5] + via_half_x, row.pin_x_pitch);
  cell.add("Metal1", "A", {a_second - via_half_x, level_m - via_half_y, a_pin_x + via_half_x, level_m + via_half_y});

  // Metal2: A over the channel, n1 over NMOS, p1 over PMOS
  const Coord m2_endcap = rules.nm("V1_c1");  // the kit's M2.c1 endcap equals V1.c1; the table has no own entry
  const Coord m2_half = m2_width / 2;
  const Coord via_half = rules.nm("V1_a") / 2;
  auto via = [&](Coord x, Coord y, const std::string &net) { draw.via1(x, y, net, false); };
  auto m2 = [&](const std::string &net, const Rect &r) { cell.add("Metal2", net, r); };

  const Coord n1_y = (n_col[2].y0 + n_col[2].y1) / 2;
  const Coord p1_y = snap_down((p_col[2].y0 + p_col[2].y1) / 2 + via_half + m2_endcap, rules.grid());
  const Coord a_y = p1_y - via_half - m2_endcap - rules.nm("Mn_b") - m2_half;
  for (std::size_t i : {std::size_t(2), std::size_t(6)}) {
    via(region_x[i], n1_y, "n1");
    via(region_x[i], p1_y, "p1");
  }
  m2("n1", {region_x[2] - via_half - m2_endcap, n1_y - m2_half, region_x[6] + via_half + m2_endcap, n1_y + m2_half});
  m2("p1", {region_x[2] - via_half - m2_endcap, p1_y - m2_half, region_x[6] + via_half + m2_endcap, p1_y + m2_half});
  draw.via1(gate_x[1], level_m, "A", true);
  draw.via1(a_second, level_m, "A", true);
  for (Coord x : {gate_x[1], a_second})
    m2("A", {x - m2_half, level_m - via_half - m2_endcap, x + m2_half, a_y + m2_half});
  m2("A", {gate_x[1] - m2_half, a_y - m2_half, a_second + m2_half, a_y + m2_half});
  if (a_y - m2_half < level_u) throw Error("recipe maj3: Metal2 for A falls into the channel");

  // pins and labels
  draw.pin("A", {a_pin_x, level_m});
  draw.pin("B", {b_pin_x, b_pin_y});
  draw.pin("C", {c_pin_x, level_m});
  draw.pin("Y", {y_pin_x, y_pin_y});
  return cell;
}

}  // namespace hr
