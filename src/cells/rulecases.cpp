#include "cells/rulecases.hpp"

#include <algorithm>
#include <cmath>

namespace hr {

const std::vector<RuleUse> &rules_used() {
  static const std::vector<RuleUse> used = {
      {"Act_a", "width", {"Activ"}},           {"Gat_a", "width", {"GatPoly"}},
      {"M1_a", "width", {"Metal1"}},           {"Mn_a", "width", {"Metal2"}},
      {"Cnt_a", "width", {"Cont"}},            {"V1_a", "width", {"Via1"}},
      {"Act_b", "space", {"Activ"}},           {"Gat_b", "space", {"GatPoly"}},
      {"Cnt_b", "space", {"Cont"}},            {"M1_b", "space", {"Metal1"}},
      {"Mn_b", "space", {"Metal2"}},           {"Cnt_c", "enclosure", {"Activ", "Cont"}},
      {"Cnt_d", "enclosure", {"GatPoly", "Cont"}}, {"M1_c1", "enclosure", {"Metal1", "Cont"}},
      {"V1_c", "enclosure", {"Metal1", "Via1"}},   {"V1_c1", "enclosure", {"Metal1", "Via1"}},
      {"Mn_c", "enclosure", {"Metal2", "Via1"}},   {"pSD_c", "enclosure", {"pSD", "Activ"}},
      {"NW_c", "enclosure", {"NWell", "Activ"}},   {"Gat_c", "extension", {"GatPoly", "Activ"}},
      {"Gat_d", "space2", {"GatPoly", "Activ"}},   {"Cnt_e", "space2", {"Cont", "Activ"}},
      {"Cnt_f", "space2", {"Cont", "GatPoly"}},    {"pSD_d", "space2", {"pSD", "Activ"}},
      {"pSD_i", "enclosure", {"pSD", "Activ"}},    {"pSD_j", "space2", {"pSD", "Activ"}},
      {"NW_d", "space2", {"NWell", "Activ"}},      {"M1_d", "area", {"Metal1"}},
  };
  return used;
}

static Rect square(Coord x, Coord y, Coord size) { return {x, y, x + size, y + size}; }

static Cell make(const RuleUse &use, Coord value, Coord size_for_fixed) {
  Cell cell;
  const std::string &a = use.layers[0];
  const std::string b = use.layers.size() > 1 ? use.layers[1] : "";
  const Coord big = 1000;
  if (use.kind == "width") {
    bool fixed = a == "Cont" || a == "Via1";
    cell.add(a, "", fixed ? square(0, 0, value) : Rect{0, 0, value, big});
  } else if (use.kind == "space") {
    Coord size = (a == "Cont" || a == "Via1") ? size_for_fixed : 500;
    cell.add(a, "", square(0, 0, size));
    cell.add(a, "", square(size + value, 0, size));
  } else if (use.kind == "enclosure") {
    Coord inner = (b == "Cont" || b == "Via1") ? size_for_fixed : 500;
    Rect in = square(0, 0, inner);
    cell.add(b, "", in);
    cell.add(a, "", grow(in, value, value));
  } else if (use.kind == "extension") {
    cell.add(b, "", square(0, 0, 500));
    cell.add(a, "", {185, -value, 315, 500 + value});
  } else if (use.kind == "space2") {
    Coord size = (a == "Cont") ? size_for_fixed : 500;
    cell.add(a, "", square(0, 0, size));
    cell.add(b, "", square(size + value, 0, 500));
  } else if (use.kind == "area") {
    // value is nm^2, drawn as a square; the past case trims one side by a grid step
    Coord side = static_cast<Coord>(std::llround(std::sqrt(double(value))));
    if (side * side != value) throw Error("area rule of " + std::to_string(value) + " nm2 is no square");
    cell.add(a, "", {0, 0, side, side});
  } else {
    throw Error("unknown rule case kind " + use.kind);
  }
  return cell;
}

std::vector<RuleCase> rule_cases(const Rules &rules) {
  std::vector<RuleCase> cases;
  const Coord step = rules.grid();
  for (const auto &use : rules_used()) {
    Coord fixed = use.layers.back() == "Via1" ? rules.nm("V1_a") : rules.nm("Cnt_a");
    if (use.kind == "area") {
      Coord legal = static_cast<Coord>(std::llround(rules.um2(use.rule) * 1e6));
      Coord side = static_cast<Coord>(std::llround(std::sqrt(double(legal))));
      cases.push_back({use.rule + "_legal", use.rule, use.kind, use.layers, legal, true, make(use, legal, fixed)});
      RuleCase under{use.rule + "_past", use.rule, use.kind, use.layers, legal, false, Cell{}};
      under.cell.add(use.layers[0], "", {0, 0, side, side - step});
      cases.push_back(under);
    } else {
      Coord value = rules.nm(use.rule);
      cases.push_back({use.rule + "_legal", use.rule, use.kind, use.layers, value, true, make(use, value, fixed)});
      cases.push_back(
          {use.rule + "_past", use.rule, use.kind, use.layers, value, false, make(use, value - step, fixed)});
    }
    cases[cases.size() - 2].cell.name = cases[cases.size() - 2].name;
    cases.back().cell.name = cases.back().name;
  }
  return cases;
}

static std::vector<Rect> on(const Cell &cell, const std::string &layer) {
  std::vector<Rect> out;
  for (const auto &s : cell.shapes)
    if (s.layer == layer) out.push_back(s.bbox());
  return out;
}

Coord measure(const RuleCase &c) {
  auto first = on(c.cell, c.layers[0]);
  auto second = c.layers.size() > 1 ? on(c.cell, c.layers[1]) : std::vector<Rect>{};
  if (c.kind == "width") return std::min(first.at(0).width(), first.at(0).height());
  if (c.kind == "space") return static_cast<Coord>(std::llround(gap(first.at(0), first.at(1))));
  if (c.kind == "space2") return static_cast<Coord>(std::llround(gap(first.at(0), second.at(0))));
  if (c.kind == "enclosure") {
    const Rect &o = first.at(0), &i = second.at(0);
    return std::min({i.x0 - o.x0, i.y0 - o.y0, o.x1 - i.x1, o.y1 - i.y1});
  }
  if (c.kind == "extension") {
    const Rect &o = first.at(0), &i = second.at(0);
    return std::min(i.y0 - o.y0, o.y1 - i.y1);
  }
  if (c.kind == "area") return first.at(0).width() * first.at(0).height();
  throw Error("unknown rule case kind " + c.kind);
}

void guard(const Rules &rules, const RuleCase &c, Coord figure) {
  if (c.kind == "area") {
    rules.require_area(c.rule, double(figure) * 1e-6, c.name);
    return;
  }
  rules.require_min(c.rule, figure, c.name);
}

}  // namespace hr
