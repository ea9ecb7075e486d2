#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <algorithm>
#include <map>
#include <set>

#include "unit/common.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;

static const BuiltCell &checker(const std::string &name) {
  static std::map<std::string, BuiltCell> built;
  auto found = built.find(name);
  if (found == built.end()) found = built.emplace(name, build_cell(test_paths(), test_kit(), name)).first;
  return found->second;
}

// transistors as drawn: each GatPoly shape that crosses a diffusion strip, by its net
static std::map<std::string, int> drawn_gates(const Cell &cell) {
  std::map<std::string, int> gates;
  const auto strips = cell.merged_layer("Activ");
  for (const auto &poly : cell.shapes) {
    if (poly.layer != "GatPoly") continue;
    for (const auto &strip : strips)
      if (overlaps(poly.bbox(), strip)) {
        Rect p = poly.bbox();
        // a gate runs across the strip, beyond both of its edges
        if (p.y0 < strip.y0 && p.y1 > strip.y1) ++gates[poly.net];
      }
  }
  return gates;
}

TEST_CASE("both checkers draw n + 2 devices on four inputs, CLK, Q and the rails") {
  const std::vector<std::string> ports = {"X1", "X2", "X3", "X4", "CLK", "Q", "VDD", "VSS"};
  // pmm and pm1 fingers as listed in each schematic
  const std::map<std::string, std::pair<int, int>> fingers = {{"hr_chk1of4_x1", {1, 2}}, {"hr_chk2of4_x1", {3, 2}}};
  for (const auto &[name, load] : fingers) {
    INFO(name);
    const auto &built = checker(name);
    CHECK(built.schematic.ports == ports);
    CHECK(built.description.port_names() == ports);
    CHECK(built.description.threshold.n == 4);
    CHECK(built.description.threshold.m == (name == "hr_chk1of4_x1" ? 1 : 2));

    // four inputs, pmm and pm1: n + 2 devices, the loads as their fingers
    auto gates = drawn_gates(built.cell);
    CHECK(gates == std::map<std::string, int>{
                       {"X1", 1}, {"X2", 1}, {"X3", 1}, {"X4", 1}, {"VSS", load.first}, {"CLK", load.second}});
    CHECK(built.schematic.devices.size() == static_cast<std::size_t>(4 + load.first + load.second));
    std::set<std::string> roles;
    for (const auto &d : built.schematic.devices) roles.insert(d.gate);
    CHECK(roles.size() == 6);

    const auto &row = test_kit().row;
    CHECK(built.cell.boundary == Rect{0, 0, 8 * row.site_width, row.height});
    for (const std::string pin : {"X1", "X2", "X3", "X4", "CLK", "Q"}) {
      INFO(pin);
      CHECK(has_grid_landing(built.cell, pin));
    }
  }
}

TEST_CASE("a checker given one site too few is refused with its name") {
  for (const std::string name : {"hr_chk1of4_x1", "hr_chk2of4_x1"}) {
    INFO(name);
    auto narrow = edited_copy(name, name + ".toml", {{"sites = 8", "sites = 7"}});
    CHECK_THROWS_WITH(build_cell(narrow, test_kit(), name), ContainsSubstring("7 sites are too narrow for " + name));
  }
}

TEST_CASE("a checker missing one input device is refused") {
  auto paths = edited_copy("hr_chk1of4_x1", "hr_chk1of4_x1.cdl", {{"MN4 Q X4 VSS VSS sg13_lv_nmos w=0.82u l=0.13u\n", ""}});
  CHECK_THROWS_WITH(build_cell(paths, test_kit(), "hr_chk1of4_x1"), ContainsSubstring("gate X4"));
}
