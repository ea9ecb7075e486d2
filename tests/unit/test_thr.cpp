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
  for (const auto &strip : cell.merged_layer("Activ")) heights.push_back(strip.height());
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
  CHECK(activ_heights(voter().cell) == std::vector<Coord>{820, 840});
  auto paths = edited(".cdl", {{"sg13_lv_pmos w=0.84u", "sg13_lv_pmos w=0.70u"}});
  CHECK(activ_heights(build_cell(paths, test_kit(), name).cell) == std::vector<Coord>{700, 820});
}

TEST_CASE("a PMOS finger taller than the room above the bars is refused") {
  // 0.92 um fingers leave exactly Gat_d between the bar pads and the PMOS strip
  auto tallest = edited(".cdl", {{"sg13_lv_pmos w=0.84u", "sg13_lv_pmos w=0.92u"}});
  CHECK(activ_heights(build_cell(tallest, test_kit(), name).cell) == std::vector<Coord>{820, 920});
  auto paths = edited(".cdl", {{"sg13_lv_pmos w=0.84u", "sg13_lv_pmos w=0.925u"}});
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), name), ContainsSubstring("0.92 um at most"));
}

TEST_CASE("pmm and pm1 with unequal fingers are refused") {
  auto heights = edited(".cdl", {{"(MPM1[AB] Y CLK VDD VDD sg13_lv_pmos) w=0.84u", "$1 w=0.70u"}});
  CHECK_THROWS_WITH(build_cell(heights, test_kit(), name), ContainsSubstring("one PMOS finger height"));
  auto finger = edited(".cdl", {{"MPMM2 Y VSS VDD VDD sg13_lv_pmos w=0.84u", "MPMM2 Y VSS VDD VDD sg13_lv_pmos w=0.70u"}});
  CHECK_THROWS_WITH(build_cell(finger, test_kit(), name), ContainsSubstring("fingers of pmm alike, MPMM2 differs"));
}

TEST_CASE("a device outside the stage is refused") {
  auto paths = edited(".cdl", {{"MPM1B Y CLK VDD VDD", "MPM1B Y A VDD VDD"}});
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), name), ContainsSubstring("8 devices, recipe threshold draws 7"));
}

TEST_CASE("unequal input devices are refused") {
  auto paths = edited(".cdl", {{"MN2 Y B VSS VSS sg13_lv_nmos w=0.82u", "MN2 Y B VSS VSS sg13_lv_nmos w=0.80u"}});
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), name), ContainsSubstring("equal input devices"));
}

TEST_CASE("a threshold description without its table or with a clock it lacks is refused") {
  auto no_table = edited(".toml", {{"\\[threshold\\]\n([a-z_]+ = .*\n)*", ""}});
  CHECK_THROWS_WITH(build_cell(no_table, test_kit(), name), ContainsSubstring("[threshold] table"));
  auto renamed = edited(".toml", {{"\\[threshold\\]", "[stage]"}});
  CHECK_THROWS_WITH(build_cell(renamed, test_kit(), name), ContainsSubstring("unknown key stage"));
  auto no_clock = edited(".toml", {{"clock = \"CLK\"", "clock = \"CK\""}});
  CHECK_THROWS_WITH(build_cell(no_clock, test_kit(), name), ContainsSubstring("port CK"));
}

TEST_CASE("a load that is not on VSS is refused") {
  auto paths = edited(".cdl", {{"Y VSS VDD VDD", "Y VDD VDD VDD"}});
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), name), ContainsSubstring("gate VSS"));
}

TEST_CASE("the threshold table states its margin and swing or is refused") {
  const auto &th = voter().description.threshold;
  CHECK(th.margin_mv == 50);
  CHECK(th.swing_low < th.swing_high);
  auto unknown = edited(".toml", {{"margin_mv = 50", "margin_mv = 50\nmargin_v = 0.05"}});
  CHECK_THROWS_WITH(build_cell(unknown, test_kit(), name), ContainsSubstring("unknown key margin_v"));
  auto no_margin = edited(".toml", {{"margin_mv = 50\n", ""}});
  CHECK_THROWS_WITH(build_cell(no_margin, test_kit(), name), ContainsSubstring("margin_mv"));
  auto no_swing = edited(".toml", {{"swing_v = \\[[^\\]]*\\]\n", ""}});
  CHECK_THROWS_WITH(build_cell(no_swing, test_kit(), name), ContainsSubstring("swing_v"));
  auto falling = edited(".toml", {{"swing_v = \\[([0-9.]+), ([0-9.]+)\\]", "swing_v = [$2, $1]"}});
  CHECK_THROWS_WITH(build_cell(falling, test_kit(), name), ContainsSubstring("swing_v must rise"));
  auto word = edited(".toml", {{"swing_v = \\[([0-9.]+),", "swing_v = [\"low\","}});
  CHECK_THROWS_WITH(build_cell(word, test_kit(), name), ContainsSubstring("swing_v"));
}
