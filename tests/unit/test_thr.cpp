#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <algorithm>

#include "unit/common.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;

static const std::string name = "hr_thr2of3_x1";

static const BuiltCell &voter() {
  static BuiltCell built = build_cell(test_paths(), test_kit(), name);
  return built;
}

static Paths edited(const std::string &ext, const Edits &edits) { return edited_copy(name, name + ext, edits); }

static std::vector<Coord> activ_heights(const Cell &cell) {
  std::vector<Coord> heights;
  for (const auto &s : cell.shapes)
    if (s.layer == "Activ") heights.push_back(s.bbox().height());
  std::sort(heights.begin(), heights.end());
  return heights;
}

TEST_CASE("the threshold voter fills seven sites of one row") {
  const auto &row = test_kit().row;
  CHECK(voter().cell.boundary == Rect{0, 0, 7 * row.site_width, row.height});
}

TEST_CASE("each signal pin of the voter offers a Via1 landing on a pin-grid crossing") {
  for (const std::string pin : {"A", "B", "C", "CLK", "Y"}) {
    INFO(pin);
    CHECK(has_grid_landing(voter().cell, pin));
  }
  CHECK_FALSE(has_grid_landing(voter().cell, "D"));
}

TEST_CASE("pmm and pm1 are drawn as fingers of one height that follows the schematic") {
  CHECK(activ_heights(voter().cell) == std::vector<Coord>{740, 780});
  auto paths = edited(".cdl", {{"w=2.34u", "w=2.10u"}, {"w=1.56u", "w=1.40u"}});
  CHECK(activ_heights(build_cell(paths, test_kit(), name).cell) == std::vector<Coord>{700, 740});
}

TEST_CASE("a PMOS finger taller than the room above the bars is refused") {
  // 0.92 um fingers leave exactly Gat_d between the bar pads and the PMOS strip
  auto tallest = edited(".cdl", {{"w=2.34u", "w=2.76u"}, {"w=1.56u", "w=1.84u"}});
  CHECK(activ_heights(build_cell(tallest, test_kit(), name).cell) == std::vector<Coord>{740, 920});
  auto paths = edited(".cdl", {{"w=2.34u", "w=2.775u"}, {"w=1.56u", "w=1.85u"}});
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), name), ContainsSubstring("at most 0.92 um"));
}

TEST_CASE("pmm and pm1 with unequal fingers are refused") {
  auto paths = edited(".cdl", {{"w=1.56u", "w=1.40u"}});
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), name), ContainsSubstring("one PMOS finger height"));
}

TEST_CASE("unequal input devices are refused") {
  auto paths = edited(".cdl", {{"MN2 Y B VSS VSS sg13_lv_nmos w=0.74u", "MN2 Y B VSS VSS sg13_lv_nmos w=0.80u"}});
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), name), ContainsSubstring("equal input devices"));
}

TEST_CASE("a threshold description without its table or with a clock it lacks is refused") {
  auto no_table = edited(".toml", {{"\\[threshold\\]", "[stage]"}});
  CHECK_THROWS_WITH(build_cell(no_table, test_kit(), name), ContainsSubstring("[threshold] table"));
  auto no_clock = edited(".toml", {{"clock = \"CLK\"", "clock = \"CK\""}});
  CHECK_THROWS_WITH(build_cell(no_clock, test_kit(), name), ContainsSubstring("port CK"));
}

TEST_CASE("a load that is not on VSS is refused") {
  auto paths = edited(".cdl", {{"MPMM Y VSS VDD VDD", "MPMM Y VDD VDD VDD"}});
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), name), ContainsSubstring("gate VSS"));
}
