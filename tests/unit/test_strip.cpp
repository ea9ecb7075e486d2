#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <map>

#include "cells/strip.hpp"
#include "unit/common.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;

static double covered_nm2(const Rect &piece, const std::vector<Rect> &cover) {
  double sum = 0;
  for (const auto &r : cover) {
    Rect cut{std::max(r.x0, piece.x0), std::max(r.y0, piece.y0), std::min(r.x1, piece.x1), std::min(r.y1, piece.y1)};
    if (cut.valid()) sum += double(cut.width()) * cut.height();
  }
  return sum;
}

TEST_CASE("every diffusion piece off the gates carries its net, and the strips are as drawn before the cut") {
  // the NMOS and PMOS strips of each cell as one Activ rectangle each, from hrcells gds before the cut
  const std::map<std::string, std::vector<Rect>> strips = {
      {"hr_maj3_x1", {{170, 480, 3665, 1080}, {170, 2300, 3665, 3300}}},
      {"hr_thr2of3_x1", {{230, 480, 2630, 1300}, {230, 2460, 3130, 3300}}},
      {"hr_chk1of4_x1", {{155, 480, 3275, 1300}, {155, 2460, 2015, 3300}}},
      {"hr_chk2of4_x1", {{155, 480, 3275, 1300}, {155, 2460, 3055, 3300}}},
  };
  for (const auto &[name, expected] : strips) {
    INFO(name);
    const auto built = build_cell(test_paths(), test_kit(), name);
    const auto poly = built.cell.merged_layer("GatPoly");
    int pieces = 0, channels = 0;
    for (const auto &s : built.cell.shapes) {
      if (s.layer != "Activ") continue;
      ++pieces;
      const Rect piece = s.bbox();
      INFO("piece " << piece.x0 << " " << piece.y0 << " " << piece.x1 << " " << piece.y1 << " of net '" << s.net << "'");
      const double under_poly = covered_nm2(piece, poly);
      if (s.net.empty()) {
        CHECK(under_poly == double(piece.width()) * piece.height());
        ++channels;
      } else {
        CHECK(under_poly == 0);
      }
    }
    CHECK(channels == static_cast<int>(built.schematic.devices.size()));
    CHECK(pieces == 2 * channels + 2);
    CHECK(built.cell.merged_layer("Activ") == expected);
  }
}

TEST_CASE("a strip is cut at its gates into region and channel pieces") {
  const auto &kit = test_kit();
  Cell cell;
  Drawer draw{cell, kit.rules, kit.row};
  draw.strip({0, 0, 1000, 500}, {{200, 330}, {600, 730}}, {"VSS", "Y", "VDD"});
  std::vector<std::pair<std::string, Rect>> pieces;
  for (const auto &s : cell.shapes) pieces.emplace_back(s.net, s.bbox());
  CHECK(pieces == std::vector<std::pair<std::string, Rect>>{{"VSS", {0, 0, 200, 500}},
                                                            {"", {200, 0, 330, 500}},
                                                            {"Y", {330, 0, 600, 500}},
                                                            {"", {600, 0, 730, 500}},
                                                            {"VDD", {730, 0, 1000, 500}}});

  CHECK_THROWS_WITH(draw.strip({0, 0, 1000, 500}, {{200, 330}}, {"VSS"}), ContainsSubstring("needs 2 region nets"));
  CHECK_THROWS_WITH(draw.strip({0, 0, 1000, 500}, {{200, 330}, {330, 460}}, {"VSS", "Y", "VDD"}),
                    ContainsSubstring("region 1 of net Y"));
}
