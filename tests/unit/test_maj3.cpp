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

// a copy of the cell's sources with one edit, for the tests that change them
static Paths edited_copy(const std::string &file, const std::string &from, const std::string &to) {
  auto root = fs::temp_directory_path() / ("hrcells_edit_" + std::to_string(std::hash<std::string>{}(file + from + to)));
  fs::remove_all(root);
  fs::create_directories(root / "hr_maj3_x1");
  for (const char *ext : {".cdl", ".toml"}) {
    std::ifstream in(std::string(HRCELLS_SOURCE_DIR) + "/cells/hr_maj3_x1/hr_maj3_x1" + ext);
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    if (std::string("hr_maj3_x1") + ext == file) body = std::regex_replace(body, std::regex(from), to);
    std::ofstream(root / "hr_maj3_x1" / (std::string("hr_maj3_x1") + ext)) << body;
  }
  Paths paths = test_paths();
  paths.cells = root.string();
  return paths;
}

TEST_CASE("the majority fills eight sites of one row") {
  const auto &cell = majority().cell;
  const auto &row = test_kit().row;
  CHECK(cell.boundary == Rect{0, 0, 8 * row.site_width, row.height});
}

TEST_CASE("each signal pin offers a Via1 landing on a pin-grid crossing") {
  const auto &cell = majority().cell;
  const auto &row = test_kit().row;
  const auto &rules = test_kit().rules;
  const Coord half_long = rules.nm("V1_a") / 2 + rules.nm("V1_c1");
  const Coord half_short = rules.nm("V1_a") / 2 + rules.nm("V1_c");
  for (const std::string pin : {"A", "B", "C", "Y"}) {
    INFO(pin);
    auto metal = cell.merged("Metal1", pin);
    bool found = false;
    for (Coord x = 0; x <= cell.boundary.x1 && !found; x += row.pin_x_pitch)
      for (Coord y = 0; y <= cell.boundary.y1 && !found; y += row.pin_y_pitch)
        for (bool horizontal : {true, false}) {
          Rect landing = horizontal ? rect_centered(x, y, 2 * half_long, 2 * half_short)
                                    : rect_centered(x, y, 2 * half_short, 2 * half_long);
          // merged metal is cut into rectangles, so test coverage by area
          double covered = 0;
          for (const auto &r : metal) {
            Rect cut{std::max(r.x0, landing.x0), std::max(r.y0, landing.y0), std::min(r.x1, landing.x1),
                     std::min(r.y1, landing.y1)};
            if (cut.valid()) covered += double(cut.width()) * cut.height();
          }
          if (covered == double(landing.width()) * landing.height()) found = true;
        }
    CHECK(found);
  }
}

TEST_CASE("every schematic device is drawn and its width moves the layout") {
  auto paths = edited_copy("hr_maj3_x1.cdl", "sg13_lv_pmos w=1.00u", "sg13_lv_pmos w=0.90u");
  auto narrow = build_cell(paths, test_kit(), "hr_maj3_x1");
  auto activ_heights = [](const Cell &c) {
    std::vector<Coord> h;
    for (const auto &s : c.shapes)
      if (s.layer == "Activ") h.push_back(s.bbox().height());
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
