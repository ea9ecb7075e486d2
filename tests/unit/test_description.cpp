#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "cells/description.hpp"
#include "unit/common.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;

static Description description(const Paths &paths, const std::string &cell) {
  return Description::from_toml(paths.cells + "/" + cell + "/" + cell + ".toml");
}

TEST_CASE("every real description uses known keys only") {
  for (const std::string cell : {"hr_maj3_x1", "hr_thr2of3_x1", "hr_chk1of4_x1", "hr_chk2of4_x1"})
    CHECK_NOTHROW(description(test_paths(), cell));
}

TEST_CASE("an unknown key is refused with its line") {
  auto top = edited_copy("hr_maj3_x1", "hr_maj3_x1.toml", {{"sites = 8\n", "sites = 8\nsite = 9\n"}});
  CHECK_THROWS_WITH(description(top, "hr_maj3_x1"),
                    ContainsSubstring("hr_maj3_x1.toml:4: the cell has an unknown key site"));
  auto port = edited_copy("hr_maj3_x1", "hr_maj3_x1.toml",
                          {{"name = \"B\"\ndirection = \"input\"\n", "name = \"B\"\ndirection = \"input\"\npull = \"up\"\n"}});
  CHECK_THROWS_WITH(description(port, "hr_maj3_x1"), ContainsSubstring(": port B has an unknown key pull"));
  auto threshold = edited_copy("hr_thr2of3_x1", "hr_thr2of3_x1.toml", {{"margin_mv = 50", "margin_mv = 50\nmargin = 5"}});
  CHECK_THROWS_WITH(description(threshold, "hr_thr2of3_x1"), ContainsSubstring("[threshold] has an unknown key margin"));
}

TEST_CASE("a function that does not parse stops the build") {
  auto open = edited_copy("hr_maj3_x1", "hr_maj3_x1.toml", {{"A&B \\| A&C \\| B&C", "A&B | (A&C | B&C"}});
  CHECK_THROWS_WITH(build_cell(open, test_kit(), "hr_maj3_x1"),
                    ContainsSubstring("hr_maj3_x1.toml: function ' A&B | (A&C | B&C': missing ')'"));
  auto no_output = edited_copy("hr_maj3_x1", "hr_maj3_x1.toml", {{"\"Y = ", "\""}});
  CHECK_THROWS_WITH(build_cell(no_output, test_kit(), "hr_maj3_x1"), ContainsSubstring("has no '='"));
}
