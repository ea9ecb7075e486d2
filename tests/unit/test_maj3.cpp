#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <filesystem>
#include <fstream>
#include <regex>
#include <sstream>

#include "unit/common.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

static const BuiltCell &majority() {
  static BuiltCell built = build_cell(test_paths(), test_kit(), "hr_maj3_x1");
  return built;
}

static Paths edited_copy(const std::string &file, const std::string &from, const std::string &to) {
  return ::edited_copy("hr_maj3_x1", file, {{from, to}});
}

TEST_CASE("the majority fills eight sites of one row") {
  const auto &cell = majority().cell;
  const auto &row = test_kit().row;
  CHECK(cell.boundary == Rect{0, 0, 8 * row.site_width, row.height});
}

TEST_CASE("each signal pin offers a Via1 landing on a pin-grid crossing") {
  for (const std::string pin : {"A", "B", "C", "Y"}) {
    INFO(pin);
    CHECK(has_grid_landing(majority().cell, pin));
  }
}

TEST_CASE("every schematic device is drawn and its width moves the layout") {
  auto paths = edited_copy("hr_maj3_x1.cdl", "sg13_lv_pmos w=1.00u", "sg13_lv_pmos w=0.90u");
  auto narrow = build_cell(paths, test_kit(), "hr_maj3_x1");
  auto activ_heights = [](const Cell &c) {
    std::vector<Coord> h;
    for (const auto &strip : c.merged_layer("Activ")) h.push_back(strip.height());
    return h;
  };
  CHECK(activ_heights(majority().cell) == std::vector<Coord>{600, 1000});
  CHECK(activ_heights(narrow.cell) == std::vector<Coord>{600, 900});
}

TEST_CASE("a PMOS too wide for the channel levels is refused") {
  // 1.035 um leaves exactly Cnt_e between the U-level contact and the PMOS diffusion
  auto widest = edited_copy("hr_maj3_x1.cdl", "sg13_lv_pmos w=1.00u", "sg13_lv_pmos w=1.035u");
  CHECK_NOTHROW(build_cell(widest, test_kit(), "hr_maj3_x1"));
  auto paths = edited_copy("hr_maj3_x1.cdl", "sg13_lv_pmos w=1.00u", "sg13_lv_pmos w=1.04u");
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), "hr_maj3_x1"), ContainsSubstring("no room"));
}

TEST_CASE("a description port that the schematic lacks is refused") {
  auto paths = edited_copy("hr_maj3_x1.toml", "name = \"C\"", "name = \"D\"");
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), "hr_maj3_x1"), ContainsSubstring("port D"));
}

TEST_CASE("a device the recipe cannot place is refused") {
  auto paths = edited_copy("hr_maj3_x1.cdl", "MN5 yb B n2", "MN5 yb C n2");
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), "hr_maj3_x1"), ContainsSubstring("gate B"));
}
