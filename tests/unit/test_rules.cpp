#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <filesystem>
#include <fstream>

#include "cells/rulecases.hpp"
#include "unit/common.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;

TEST_CASE("every rule the recipes use has a legal case at the rule value and a past case one grid step off") {
  const Rules &rules = test_kit().rules;
  auto cases = rule_cases(rules);
  REQUIRE(cases.size() == 2 * rules_used().size());
  for (const auto &c : cases) {
    INFO(c.name);
    Coord figure = measure(c);
    if (c.legal) {
      CHECK(figure == c.value);
      CHECK_NOTHROW(guard(rules, c, figure));
    } else {
      CHECK(figure < c.value);
      CHECK_THROWS_WITH(guard(rules, c, figure), ContainsSubstring(c.rule));
    }
  }
}

TEST_CASE("rule values are the kit's, in nanometres") {
  const Rules &rules = test_kit().rules;
  CHECK(rules.nm("M1_b") == 180);
  CHECK(rules.nm("Cnt_a") == 160);
  CHECK(rules.grid() == 5);
}

TEST_CASE("a missing rule is named") {
  auto rules = Rules::from_values({{"M1_a", 0.16}});
  CHECK_THROWS_WITH(rules.nm("M1_b"), ContainsSubstring("M1_b"));
}

TEST_CASE("a garbled rule table does not load") {
  auto path = std::filesystem::temp_directory_path() / "hrcells_garbled_rules.json";
  std::ofstream(path) << "{\"drc_rules\": {\"M1_a\": 0.16,";
  CHECK_THROWS_WITH(Rules::from_json(path.string()), ContainsSubstring("not valid JSON"));
  std::ofstream(path) << "{\"rules\": {}}";
  CHECK_THROWS_WITH(Rules::from_json(path.string()), ContainsSubstring("no drc_rules"));
  std::filesystem::remove(path);
}

TEST_CASE("guards accept the limit and refuse one grid step past it") {
  auto rules = Rules::from_values({{"M1_b", 0.18}, {"M1_d", 0.09}, {"grid", 0.005}});
  CHECK_NOTHROW(rules.require_min("M1_b", 180, "space"));
  CHECK_THROWS(rules.require_min("M1_b", 175, "space"));
  CHECK_NOTHROW(rules.require_area("M1_d", 0.09, "pad"));
  CHECK_THROWS(rules.require_area("M1_d", 0.0885, "pad"));
  CHECK_NOTHROW(rules.require_on_grid(1005, "edge"));
  CHECK_THROWS(rules.require_on_grid(1003, "edge"));
}
