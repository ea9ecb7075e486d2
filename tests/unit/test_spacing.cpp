#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <sstream>

#include "study/spacing.hpp"

using namespace hr;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

static Cell two_nets(const Rect &a, const Rect &b) {
  Cell cell;
  cell.name = "hr_probe";
  cell.add("Activ", "A", a);
  cell.add("Activ", "B", b);
  return cell;
}

TEST_CASE("diffusions 1 nm apart are 0.001 um apart, and touching ones 0") {
  auto apart = diffusion_spacing(two_nets({0, 0, 100, 200}, {101, 0, 300, 200}), {});
  REQUIRE(apart.pairs.size() == 1);
  CHECK(apart.pairs[0].distance_um == Approx(0.001).margin(1e-12));
  CHECK(apart.pairs[0].from == Rect{0, 0, 100, 200});
  CHECK(apart.pairs[0].to == Rect{101, 0, 300, 200});

  auto touching = diffusion_spacing(two_nets({0, 0, 100, 200}, {100, 0, 300, 200}), {});
  CHECK(touching.pairs[0].distance_um == 0);
}

TEST_CASE("a net in two pieces is as near as its nearer piece, in either order of drawing") {
  for (bool near_first : {true, false}) {
    INFO("near piece drawn first: " << near_first);
    Cell cell;
    cell.name = "hr_probe";
    cell.add("Activ", "B", {0, 0, 100, 100});
    const Rect near{350, 0, 450, 100}, far{900, 0, 1000, 100};
    cell.add("Activ", "A", near_first ? near : far);
    cell.add("Activ", "A", near_first ? far : near);
    auto spacing = diffusion_spacing(cell, {});
    REQUIRE(spacing.pairs.size() == 1);
    CHECK(spacing.pairs[0].a == "A");
    CHECK(spacing.pairs[0].distance_um == Approx(0.25).margin(1e-12));
    CHECK(spacing.pairs[0].from == near);
    CHECK(spacing.pairs[0].to == Rect{0, 0, 100, 100});
  }
}

TEST_CASE("diagonal diffusions are as far apart as their nearest corners") {
  auto spacing = diffusion_spacing(two_nets({0, 0, 100, 100}, {400, 500, 600, 700}), {});
  CHECK(spacing.pairs[0].distance_um == Approx(0.5).margin(1e-12));
}

TEST_CASE("a cell with one net on diffusion is refused with its name") {
  Cell cell;
  cell.name = "hr_probe";
  cell.add("Activ", "A", {0, 0, 100, 100});
  cell.add("Activ", "", {100, 0, 230, 100});
  cell.add("Activ", "A", {230, 0, 330, 100});
  CHECK_THROWS_WITH(diffusion_spacing(cell, {"A"}), ContainsSubstring("cell hr_probe has 1 nets on diffusion"));
}

TEST_CASE("pSD over a diffusion makes it p, and a net may be both") {
  Cell cell;
  cell.name = "hr_probe";
  cell.add("Activ", "N", {0, 0, 100, 100});
  cell.add("Activ", "P", {0, 1000, 100, 1100});
  cell.add("Activ", "Y", {200, 0, 300, 100});
  cell.add("Activ", "Y", {200, 1000, 300, 1100});
  cell.add("pSD", "", {-50, 950, 350, 1150});
  auto spacing = diffusion_spacing(cell, {"Y"});
  REQUIRE(spacing.nets.size() == 3);
  CHECK(spacing.nets[0].name == "Y");
  CHECK((spacing.nets[0].n && spacing.nets[0].p));
  CHECK(spacing.nets[0].area_um2 == Approx(0.02).margin(1e-12));
  CHECK(spacing.nets[1].name == "N");
  CHECK((spacing.nets[1].n && !spacing.nets[1].p));
  CHECK(spacing.nets[2].name == "P");
  CHECK((!spacing.nets[2].n && spacing.nets[2].p));

  // the same diffusion without the pSD piece over it is n
  cell.shapes.pop_back();
  auto bare = diffusion_spacing(cell, {"Y"});
  CHECK((bare.nets[2].n && !bare.nets[2].p));
}

TEST_CASE("nets come in port order, then by name, and every pair once in that order") {
  Cell cell;
  cell.name = "hr_probe";
  cell.add("Activ", "n1", {0, 0, 100, 100});
  cell.add("Activ", "VSS", {200, 0, 300, 100});
  cell.add("Activ", "Y", {400, 0, 500, 100});
  cell.add("Activ", "m2", {600, 0, 700, 100});
  auto spacing = diffusion_spacing(cell, {"A", "Y", "VDD", "VSS"});
  std::vector<std::string> names, pairs;
  for (const auto &net : spacing.nets) names.push_back(net.name);
  for (const auto &pair : spacing.pairs) pairs.push_back(pair.a + " " + pair.b);
  CHECK(names == std::vector<std::string>{"Y", "VSS", "m2", "n1"});
  CHECK(pairs == std::vector<std::string>{"Y VSS", "Y m2", "Y n1", "VSS m2", "VSS n1", "m2 n1"});

  std::ostringstream printed;
  print_spacing(spacing, printed);
  CHECK_THAT(printed.str(), ContainsSubstring("spacing Y VSS 0.100 um\n"));
  CHECK_THAT(printed.str(), ContainsSubstring("\nnets = 4\npairs = 6\n"));

  auto record = spacing_record(spacing, "hrcells spacing --cell hr_probe --out probe.json");
  CHECK(record.begin().key() == "generator");
  CHECK(record["pairs"][0]["between"] == nlohmann::ordered_json::parse("[[400, 0, 500, 100], [200, 0, 300, 100]]"));
  CHECK(record["nets"][0]["diffusion"] == nlohmann::ordered_json::parse("[\"n\"]"));
}
