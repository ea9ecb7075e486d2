#include "study/spacing.hpp"

#include <algorithm>
#include <cstdio>
#include <limits>
#include <ostream>

namespace hr {

namespace {

// merged rectangles are disjoint, so their overlaps add up
double overlap_nm2(const Rect &piece, const std::vector<Rect> &cover) {
  double sum = 0;
  for (const auto &r : cover) {
    Rect cut{std::max(r.x0, piece.x0), std::max(r.y0, piece.y0), std::min(r.x1, piece.x1), std::min(r.y1, piece.y1)};
    if (cut.valid()) sum += double(cut.width()) * double(cut.height());
  }
  return sum;
}

nlohmann::ordered_json rect_json(const Rect &r) { return {r.x0, r.y0, r.x1, r.y1}; }

}  // namespace

Spacing diffusion_spacing(const Cell &cell, const std::vector<std::string> &ports) {
  std::vector<std::string> names;
  for (const auto &net : cell.nets("Activ"))
    if (!net.empty()) names.push_back(net);
  auto rank = [&](const std::string &net) {
    auto at = std::find(ports.begin(), ports.end(), net);
    return static_cast<std::size_t>(at - ports.begin());
  };
  // cell.nets() is sorted by name, so a stable sort by port rank keeps the rest alphabetical
  std::stable_sort(names.begin(), names.end(),
                   [&](const std::string &a, const std::string &b) { return rank(a) < rank(b); });
  if (names.size() < 2)
    throw Error("cell " + cell.name + " has " + std::to_string(names.size()) +
                " nets on diffusion, and spacing needs two or more");

  Spacing spacing;
  spacing.cell = cell.name;
  const auto psd = cell.merged_layer("pSD");
  for (const auto &name : names) {
    DiffusionNet net;
    net.name = name;
    net.merged = cell.merged("Activ", name);
    for (const auto &r : net.merged) {
      const double inside = overlap_nm2(r, psd);
      if (inside > 0) net.p = true;
      if (inside < double(r.width()) * double(r.height())) net.n = true;
    }
    // nm2 over 1e6 rather than area_um2, so that a whole number of nm2 prints without a rounding tail
    double nm2 = 0;
    for (const auto &r : net.merged) nm2 += double(r.width()) * double(r.height());
    net.area_um2 = nm2 / 1e6;
    spacing.nets.push_back(net);
  }

  // ties go to the first pair of rectangles in the merged order
  for (std::size_t i = 0; i < spacing.nets.size(); ++i)
    for (std::size_t j = i + 1; j < spacing.nets.size(); ++j) {
      const auto &a = spacing.nets[i], &b = spacing.nets[j];
      DiffusionPair pair{a.name, b.name, 0, {}, {}};
      double least = std::numeric_limits<double>::infinity();
      for (const auto &ra : a.merged)
        for (const auto &rb : b.merged) {
          const double nm = gap(ra, rb);
          if (nm < least) {
            least = nm;
            pair.from = ra;
            pair.to = rb;
          }
        }
      pair.distance_um = least / 1000.0;
      spacing.pairs.push_back(pair);
    }
  return spacing;
}

nlohmann::ordered_json spacing_record(const Spacing &spacing, const std::string &command) {
  nlohmann::ordered_json nets = nlohmann::ordered_json::array(), pairs = nlohmann::ordered_json::array();
  for (const auto &net : spacing.nets) {
    nlohmann::ordered_json kinds = nlohmann::ordered_json::array();
    if (net.n) kinds.push_back("n");
    if (net.p) kinds.push_back("p");
    nets.push_back({{"name", net.name}, {"diffusion", kinds}, {"area_um2", net.area_um2}});
  }
  for (const auto &pair : spacing.pairs)
    pairs.push_back({{"a", pair.a},
                     {"b", pair.b},
                     {"distance_um", pair.distance_um},
                     {"between", {rect_json(pair.from), rect_json(pair.to)}}});
  return {{"generator", "hrcells spacing"},
          {"cell", spacing.cell},
          {"command", command},
          {"nets", nets},
          {"pairs", pairs}};
}

void print_spacing(const Spacing &spacing, std::ostream &out) {
  for (const auto &pair : spacing.pairs) {
    char distance[32];
    std::snprintf(distance, sizeof distance, "%.3f", pair.distance_um);
    out << "spacing " << pair.a << " " << pair.b << " " << distance << " um\n";
  }
  out << "nets = " << spacing.nets.size() << "\npairs = " << spacing.pairs.size() << "\n";
}

}  // namespace hr
