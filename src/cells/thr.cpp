// m/(m+1) threshold stage: n parallel input NMOS, load pmm (gate on VSS) and pm1 (gate on CLK).
// The NMOS strip reads VSS | Y | VSS | Y ... and the PMOS strip VDD | Y | VDD ..., pmm fingers
// first. The Y regions of each strip are joined by a Metal1 strap run across the strip, which
// leaves single-contact rail columns under it, and one column drops from the PMOS strap to the
// NMOS strap: the last PMOS Y column, or a column past the last input pad where the NMOS strip
// is the longer one (n = 4 with few PMOS fingers). pmm's gates share a poly bar tied to VSS through the first NMOS rail column, and pm1's
// gates a bar contacted for CLK.
#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <string>
#include <vector>

#include "cells/recipes.hpp"
#include "cells/strip.hpp"

namespace hr {

namespace {

Coord snap_up(Coord value, Coord step) { return ((value + step - 1) / step) * step; }
Coord nearest(Coord value, Coord step) { return ((value + step / 2) / step) * step; }

}  // namespace

Cell draw_threshold(const Description &desc, const Subckt &subckt, const Rules &rules, const RowTemplate &row) {
  if (!desc.ratioed) throw Error("recipe threshold needs a [threshold] table in the description of " + desc.name);
  const auto &th = desc.threshold;
  const std::string vdd = "VDD", vss = "VSS", out = th.output;

  // devices: one NMOS per input, pmm and pm1, each as drawn in the schematic
  const int n = th.n;
  Coord wn = 0, ln = 0;
  for (const auto &input : th.inputs) {
    const Device &d = find_device(subckt, input, out, vss, false);
    if (wn && (d.w != wn || d.l != ln)) throw Error("recipe threshold needs equal input devices, " + d.name + " differs");
    wn = d.w;
    ln = d.l;
  }
  // pmm and pm1 come as fingers, one schematic device each, so the schematic simulates the
  // narrow-width behaviour of the drawn layout
  auto fingers_of = [&](const std::string &gate, const std::string &role) {
    std::vector<const Device *> set;
    for (const auto &d : subckt.devices) {
      bool channel = (d.drain == out && d.source == vdd) || (d.drain == vdd && d.source == out);
      if (d.is_pmos() && d.gate == gate && channel) set.push_back(&d);
    }
    if (set.empty())
      throw Error("subcircuit " + subckt.name + " has no PMOS device with gate " + gate + " between " + out + " and " +
                  vdd + ", which the recipe needs for " + role);
    for (const Device *d : set)
      if (d->w != set[0]->w || d->l != set[0]->l)
        throw Error("recipe threshold draws the fingers of " + role + " alike, " + d->name + " differs from " +
                    set[0]->name);
    return set;
  };
  const auto pmm_set = fingers_of(vss, "pmm"), pm1_set = fingers_of(th.clock, "pm1");
  const Device &pmm = *pmm_set[0], &pm1 = *pm1_set[0];
  const int pmm_fingers = static_cast<int>(pmm_set.size()), pm1_fingers = static_cast<int>(pm1_set.size());
  const std::size_t drawn = n + pmm_set.size() + pm1_set.size();
  if (subckt.devices.size() != drawn)
    throw Error("subcircuit " + subckt.name + " has " + std::to_string(subckt.devices.size()) +
                " devices, recipe threshold draws " + std::to_string(drawn) + " of them");
  if (pm1.w != pmm.w)
    throw Error("recipe threshold draws one PMOS finger height; pmm fingers are " + fmt_um(pmm.w) + " um and pm1 " +
                fmt_um(pm1.w) + " um");
  for (const Device *d : {&pmm, &pm1}) rules.require_min("Gat_a", d->l, d->name + " length");
  rules.require_min("Gat_a", ln, "input length");

  Cell cell;
  cell.name = desc.name;
  Drawer draw{cell, rules, row};
  const Coord width = desc.sites * row.site_width;
  draw.frame(width, vdd, vss);

  const Coord cont = rules.nm("Cnt_a"), m1_space = rules.nm("M1_b"), m1_width = rules.nm("M1_a");
  const Coord edge_to_cont = rules.nm("Cnt_c") + cont / 2;
  const Coord via_half_x = rules.nm("V1_a") / 2 + rules.nm("V1_c1");
  const Coord via_half_y = rules.nm("V1_a") / 2 + rules.nm("V1_c");
  const Coord poly_half = cont / 2 + rules.nm("Cnt_d");
  const Coord endcap = rules.nm("M1_c1");
  const Coord rail_top = row.vss_y + row.rail_width / 2, rail_bottom = row.vdd_y - row.rail_width / 2;
  auto gate_to_cont = [&](Coord length) { return length / 2 + rules.nm("Cnt_f") + cont / 2; };

  // vertical stack
  const Coord n_bottom = row.psd_strip_top + std::max(rules.nm("pSD_d"), rules.nm("pSD_j"));
  const Coord n_top = n_bottom + wn;
  const Coord p_top = row.psd_pmos_top - std::max(rules.nm("pSD_c"), rules.nm("pSD_i"));
  const Coord level_in = snap_up(n_top + rules.nm("Cnt_e") + cont / 2, row.pin_y_pitch);  // input pads
  // The PMOS bars hang their contact pads below them, flush at the top, so no poly notch
  // forms between a pad and the gates above the bar. The pads then clear the input pads.
  const Coord pad_span = 2 * poly_half;
  const Coord bar_top_least = level_in + poly_half + rules.nm("Gat_b") + pad_span;
  const Coord finger_max = p_top - (bar_top_least + rules.nm("Gat_d"));
  const Coord wp = pmm.w;
  if (wp > finger_max)
    throw Error("PMOS fingers of " + fmt_um(wp) + " um are taller than the " + fmt_um(finger_max) +
                " um at most above the bars");
  const Coord p_bottom = p_top - wp;
  rules.require_min("NW_c", p_bottom - row.nwell_bottom, "NWell enclosure of PMOS");
  rules.require_min("pSD_i", p_bottom - row.psd_pmos_bottom, "pSD enclosure of PMOS gates");
  const Coord bar_half = rules.nm("Gat_a") / 2;
  const Coord bar_top = p_bottom - rules.nm("Gat_d");
  const Coord level_u = bar_top - bar_half;      // PMOS gate bars
  const Coord level_c = bar_top - poly_half;     // their contacts
  rules.require_min("Gat_b", level_c - poly_half - (level_in + poly_half), "bar pads to the input pads");
  rules.require_min("Cnt_e", p_bottom - (level_c + cont / 2), "bar contacts to the PMOS strip");

  // horizontal positions: NMOS strip with a wide first region for the VSS tie column
  const Coord first_gap = via_half_x + m1_space + m1_width / 2;
  // inputs sit a site and a half apart, so each pad can reach a pin-grid landing at its own level
  const Coord n_pitch = std::max(2 * gate_to_cont(ln), row.pin_x_pitch + row.pin_x_pitch / 2);
  const Coord n_length = 2 * edge_to_cont + first_gap + gate_to_cont(ln) + (n - 1) * n_pitch;
  const int p_gates = pmm_fingers + pm1_fingers;
  std::vector<Coord> p_lengths;
  for (int i = 0; i < p_gates; ++i) p_lengths.push_back(i < pmm_fingers ? pmm.l : pm1.l);
  Coord p_length = 2 * edge_to_cont;
  for (Coord l : p_lengths) p_length += 2 * gate_to_cont(l);

  // Input pads, each widened to a Via1 landing on the pin grid, for the gates at the given
  // margin. Each takes the nearest landing that keeps the Metal1 space to the pad before it, and a
  // pad that is only a landing is short of the Metal1 area, so it grows to the right.
  const Coord pad_height = 2 * via_half_y;
  const double area_nm2 = rules.um2("M1_d") * 1e6;
  const Coord pad_width_least = snap_up(static_cast<Coord>(std::ceil(area_nm2 / pad_height)), rules.grid());
  const Coord first_gate = edge_to_cont + first_gap;
  struct Pad {
    Coord gate, land;
    Rect metal;
  };
  auto plan_pads = [&](Coord at) {
    std::vector<Pad> pads;
    Coord previous_right = at + edge_to_cont + m1_width / 2;  // the tie column
    for (int i = 0; i < n; ++i) {
      Coord x = at + first_gate + i * n_pitch;
      Coord below = (x / row.pin_x_pitch) * row.pin_x_pitch;
      std::vector<Coord> candidates = {below, below + row.pin_x_pitch, below + 2 * row.pin_x_pitch};
      std::sort(candidates.begin(), candidates.end(),
                [&](Coord a, Coord b) { return std::llabs(a - x) < std::llabs(b - x); });
      Coord land = -1;
      for (Coord c : candidates)
        if (std::min(x, c) - via_half_x - previous_right >= m1_space) {
          land = c;
          break;
        }
      if (land < 0) return std::vector<Pad>{};
      Rect pad{std::min(x, land) - via_half_x, level_in - via_half_y, std::max(x, land) + via_half_x, level_in + via_half_y};
      pad.x1 = std::max(pad.x1, pad.x0 + pad_width_least);
      pads.push_back({x, land, pad});
      previous_right = pad.x1;
    }
    return pads;
  };
  // the Y drop column, at the last PMOS Y column unless the last input pad lies further right
  auto drop_for = [&](Coord at, const std::vector<Pad> &pads) {
    return std::max(at + p_length - edge_to_cont, pads.back().metal.x1 + m1_space + m1_width / 2);
  };

  // A longer NMOS strip puts the Y drop right of the last input pad, so the strips start as far
  // left as the pads allow, to leave the drop room. Otherwise they are centred.
  const std::string too_narrow =
      "recipe threshold: " + std::to_string(desc.sites) + " sites are too narrow for " + desc.name;
  const Coord least_margin = snap_up(rules.nm("Act_b") / 2, rules.grid());
  const Coord m1_half_space = snap_up(m1_space / 2, rules.grid());
  Coord margin = -1;
  if (n_length > p_length) {
    for (Coord at = least_margin; at < least_margin + row.pin_x_pitch && margin < 0; at += rules.grid()) {
      auto pads = plan_pads(at);
      if (!pads.empty() && drop_for(at, pads) + m1_width / 2 <= width - m1_half_space) margin = at;
    }
    if (margin < 0) throw Error(too_narrow);
  } else {
    margin = std::max<Coord>(least_margin, ((width - p_length) / 2 / rules.grid()) * rules.grid());
  }
  if (margin + std::max(n_length, p_length) + rules.nm("Act_b") / 2 > width) throw Error(too_narrow);

  std::vector<Coord> n_gate, n_region, p_gate, p_region;
  n_region.push_back(margin + edge_to_cont);
  n_gate.push_back(n_region[0] + first_gap);
  for (int i = 1; i < n; ++i) n_gate.push_back(n_gate[i - 1] + n_pitch);
  for (int i = 0; i < n; ++i) n_region.push_back(n_gate[i] + gate_to_cont(ln));
  p_region.push_back(margin + edge_to_cont);
  for (int i = 0; i < p_gates; ++i) {
    p_gate.push_back(p_region[i] + gate_to_cont(p_lengths[i]));
    p_region.push_back(p_gate[i] + gate_to_cont(p_lengths[i]));
  }
  // VSS and VDD on the even regions, the output on the odd ones
  std::vector<std::pair<Coord, Coord>> n_channels, p_channels;
  std::vector<std::string> n_nets, p_nets;
  for (int i = 0; i < n; ++i) n_channels.emplace_back(n_gate[i] - ln / 2, n_gate[i] + ln / 2);
  for (int i = 0; i < p_gates; ++i) p_channels.emplace_back(p_gate[i] - p_lengths[i] / 2, p_gate[i] + p_lengths[i] / 2);
  for (std::size_t i = 0; i < n_region.size(); ++i) n_nets.push_back(i % 2 ? out : vss);
  for (std::size_t i = 0; i < p_region.size(); ++i) p_nets.push_back(i % 2 ? out : vdd);
  draw.strip({margin, n_bottom, n_region.back() + edge_to_cont, n_top}, n_channels, n_nets);
  draw.strip({margin, p_bottom, p_region.back() + edge_to_cont, p_top}, p_channels, p_nets);

  // NMOS: VSS on even regions; rails under the Y strap keep one contact at the bottom
  const Coord n_cut_low = std::max(n_bottom + rules.nm("Cnt_c"), rail_top + m1_space + endcap);
  const Coord n_cut_high = n_top - rules.nm("Cnt_c");
  const Coord short_top = n_cut_low + cont + endcap;
  const Coord level_y = short_top + m1_space + m1_width / 2;
  const Coord first_y = n_region[1];
  for (std::size_t i = 0; i < n_region.size(); ++i) {
    bool rail = i % 2 == 0;
    const std::string &net = rail ? vss : out;
    bool crossed = rail && n_region[i] > first_y;
    Coord high = crossed ? n_cut_low + cont : n_cut_high;
    auto cuts = draw.contacts(n_region[i], n_cut_low, high, net, false);
    Coord col_top = rail ? (crossed ? short_top : cuts.back().y1 + endcap) : level_y + m1_width / 2;
    Coord col_bottom = rail ? row.vss_y : cuts.front().y0 - endcap;
    cell.add("Metal1", net, {n_region[i] - m1_width / 2, col_bottom, n_region[i] + m1_width / 2, col_top});
  }
  if (level_y + m1_width / 2 > n_cut_high + cont + endcap + m1_space + cont)
    throw Error("recipe threshold: the Y strap does not fit over the NMOS strip");

  // PMOS: VDD on even regions; rails under the Y strap keep one contact at the top
  const Coord p_cut_low = p_bottom + rules.nm("Cnt_c");
  const Coord p_cut_high = std::min(p_top - rules.nm("Cnt_c"), rail_bottom - m1_space - endcap);
  const Coord short_bottom = p_cut_high - cont - endcap;
  const Coord level_q = short_bottom - m1_space - m1_width / 2;
  for (std::size_t i = 0; i < p_region.size(); ++i) {
    bool rail = i % 2 == 0;
    const std::string &net = rail ? vdd : out;
    bool crossed = rail && i > 0 && i + 1 < p_region.size();
    Coord low = crossed ? p_cut_high - cont : p_cut_low;
    auto cuts = draw.contacts(p_region[i], low, p_cut_high, net, true);
    Coord lowest = cuts.back().y0 - endcap;
    Coord col_bottom = rail ? (crossed ? short_bottom : lowest) : std::min(lowest, level_q - m1_width / 2);
    Coord col_top = rail ? row.vdd_y : cuts.front().y1 + endcap;
    cell.add("Metal1", net, {p_region[i] - m1_width / 2, col_bottom, p_region[i] + m1_width / 2, col_top});
  }
  if (p_region.size() % 2) throw Error("recipe threshold needs the PMOS strip to end on a Y region");

  // gates: NMOS up to the input pads, PMOS down to their bars
  for (int i = 0; i < n; ++i)
    cell.add("GatPoly", th.inputs[i], {n_gate[i] - ln / 2, n_bottom - rules.nm("Gat_c"), n_gate[i] + ln / 2, level_in + poly_half});
  for (int i = 0; i < p_gates; ++i)
    cell.add("GatPoly", i < pmm_fingers ? vss : th.clock,
             {p_gate[i] - p_lengths[i] / 2, level_u - bar_half, p_gate[i] + p_lengths[i] / 2, p_top + rules.nm("Gat_c")});

  // pmm bar runs left to the tie column over the first NMOS region
  const Coord tie_x = n_region[0];
  cell.add("GatPoly", vss, {tie_x, level_u - bar_half, p_gate[pmm_fingers - 1] + pmm.l / 2, level_u + bar_half});
  draw.poly_contact(tie_x, level_c, vss, false);
  cell.add("Metal1", vss, {tie_x - m1_width / 2, row.vss_y, tie_x + m1_width / 2, level_c});

  // pm1 bar with the CLK contact in the middle of its span
  const Coord clk_left = p_gate[pmm_fingers] - pm1.l / 2, clk_right = p_gate.back() + pm1.l / 2;
  rules.require_min("Gat_b", clk_left - (p_gate[pmm_fingers - 1] + pmm.l / 2), "space between the PMOS bars");
  cell.add("GatPoly", th.clock, {clk_left, level_u - bar_half, clk_right, level_u + bar_half});
  const Coord clk_x = snap_up((clk_left + clk_right) / 2, rules.grid());
  const Rect clk_pad = draw.poly_contact(clk_x, level_c, th.clock, false);

  // input pads as planned
  const auto pads = plan_pads(margin);
  if (pads.empty()) throw Error("recipe threshold: no pin-grid landing for every input of " + desc.name);
  for (int i = 0; i < n; ++i) {
    if (pads[i].gate != n_gate[i]) throw Error("recipe threshold: pad plan and gates of " + desc.name + " differ");
    draw.poly_contact(n_gate[i], level_in, th.inputs[i], false);
    cell.add("Metal1", th.inputs[i], pads[i].metal);
    rules.require_area("M1_d", double(pads[i].metal.width()) * pads[i].metal.height() * 1e-6,
                       "input pad " + th.inputs[i]);
  }
  for (int i = 1; i < n; ++i)
    rules.require_min("M1_b", pads[i].metal.x0 - pads[i - 1].metal.x1, "space between input pads");

  // Y drop from the PMOS strap to the NMOS strap
  const Coord drop_x = drop_for(margin, pads);
  if (p_region.back() != margin + p_length - edge_to_cont)
    throw Error("recipe threshold: PMOS strip of " + desc.name + " is not as planned");
  cell.add("Metal1", out, {p_region[1] - m1_width / 2, level_q - m1_width / 2, drop_x + m1_width / 2, level_q + m1_width / 2});
  cell.add("Metal1", out, {first_y - m1_width / 2, level_y - m1_width / 2, drop_x + m1_width / 2, level_y + m1_width / 2});
  cell.add("Metal1", out, {drop_x - m1_width / 2, level_y - m1_width / 2, drop_x + m1_width / 2, level_q + m1_width / 2});

  // CLK drops from its contact to a landing on the pin grid below the bar
  const Coord clk_land = nearest(clk_x, row.pin_x_pitch);
  const Coord clk_level = (level_c / row.pin_y_pitch) * row.pin_y_pitch;
  // one block from the landing up to the contact, so no Metal1 notch forms between them
  Rect clk_landing{std::min(clk_pad.x0, clk_land - via_half_x), clk_level - via_half_y,
                   std::max(clk_pad.x1, clk_land + via_half_x), clk_pad.y1};
  cell.add("Metal1", th.clock, clk_landing);
  rules.require_min("M1_b", clk_landing.y0 - (level_in + via_half_y), "CLK landing to the input pads");
  rules.require_min("M1_b", drop_x - m1_width / 2 - std::max(clk_pad.x1, clk_landing.x1), "CLK pad to the Y drop");

  // Output landing joined to the drop column: the input pad row first, then the other pin rows
  // along the drop, each on the nearer pin column first, and the first that clears every other
  // Metal1 shape by the space rule and stays inside the cell
  auto clears = [&](const std::vector<Rect> &parts) {
    Rect span = parts[0];
    for (const auto &r : parts) span = bounding(span, r);
    if (span.x0 < m1_half_space || span.x1 > width - m1_half_space) return false;
    for (const auto &shape : cell.shapes) {
      if (shape.layer != "Metal1") continue;
      Rect other = shape.bbox();
      for (const auto &r : parts) {
        if (shape.net == out && overlaps(r, other)) continue;
        Coord dx = std::max(other.x0 - r.x1, r.x0 - other.x1), dy = std::max(other.y0 - r.y1, r.y0 - other.y1);
        if (dx < m1_space && dy < m1_space) return false;
      }
    }
    return true;
  };
  std::vector<Coord> y_levels = {level_in};
  for (Coord y = snap_up(level_y, row.pin_y_pitch); y <= level_q; y += row.pin_y_pitch)
    if (y != level_in) y_levels.push_back(y);
  Coord y_land = -1, y_level = -1;
  for (Coord level : y_levels) {
    Coord below = (drop_x / row.pin_x_pitch) * row.pin_x_pitch;
    std::vector<Coord> columns = {below, below + row.pin_x_pitch};
    if (drop_x - below > below + row.pin_x_pitch - drop_x) std::swap(columns[0], columns[1]);
    for (Coord x : columns) {
      Rect landing = draw.via1_metal1(x, level, true);
      Rect join{std::min(x, drop_x) - m1_width / 2, level - m1_width / 2, std::max(x, drop_x) + m1_width / 2,
                level + m1_width / 2};
      if (clears({landing, join})) {
        y_land = x;
        y_level = level;
        break;
      }
    }
    if (y_land >= 0) break;
  }
  if (y_land < 0) throw Error("recipe threshold: no pin-grid landing for output " + out + " of " + desc.name);
  cell.add("Metal1", out, draw.via1_metal1(y_land, y_level, true));
  cell.add("Metal1", out, {std::min(y_land, drop_x) - m1_width / 2, y_level - m1_width / 2,
                           std::max(y_land, drop_x) + m1_width / 2, y_level + m1_width / 2});

  // every shape but the rails keeps half its spacing rule from the cell's sides
  for (const auto &s : cell.shapes) {
    static const std::vector<std::pair<std::string, std::string>> spacing = {
        {"Activ", "Act_b"}, {"GatPoly", "Gat_b"}, {"Metal1", "M1_b"}};
    for (const auto &[layer, rule] : spacing) {
      if (s.layer != layer) continue;
      Rect box = s.bbox();
      if (layer == "Metal1" && box.x0 == 0 && box.x1 == width) continue;
      Coord half = snap_up(rules.nm(rule) / 2, rules.grid());
      if (box.x0 < half || box.x1 > width - half) throw Error(too_narrow);
    }
  }

  for (int i = 0; i < n; ++i) draw.pin(th.inputs[i], {pads[i].land, level_in});
  draw.pin(th.clock, {clk_land, clk_level});
  draw.pin(out, {y_land, y_level});
  return cell;
}

}  // namespace hr
