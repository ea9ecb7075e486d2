#include <catch2/catch_test_macros.hpp>
#include <algorithm>
#include <filesystem>
#include <set>

#include "cells/description.hpp"
#include "study/classify.hpp"
#include "study/faults.hpp"
#include "study/roles.hpp"
#include "study/testset.hpp"

using namespace hr;

static const std::string source = HRCELLS_SOURCE_DIR;
static const std::string fixture = source + "/tests/fixtures/paper_fault_classes.toml";

static Threshold threshold_of(const std::string &cell) {
  return Description::from_toml(source + "/cells/" + cell + "/" + cell + ".toml").threshold;
}

// the built netlist; a missing one fails the test
static ExtractedCell extracted(const std::string &cell) {
  const std::string path = source + "/build/extracted/" + cell + ".spice";
  INFO("extracted netlist " << path << " (run signoff extract or copy build/extracted)");
  REQUIRE(std::filesystem::exists(path));
  return read_extracted(path, cell);
}

static std::vector<std::string> names_of(const ExtractedCell &cell, const std::vector<std::size_t> &fingers) {
  std::vector<std::string> names;
  for (auto k : fingers) names.push_back(cell.transistors.at(k).name);
  return names;
}

// the names a role's single fingers must carry, two per finger
static std::vector<std::string> finger_cases(const std::string &role, const std::vector<std::string> &fingers) {
  std::vector<std::string> names;
  for (const auto &finger : fingers) {
    names.push_back(role + " finger " + finger + " stuck-open");
    names.push_back(role + " finger " + finger + " stuck-on");
  }
  return names;
}

struct Split {
  std::vector<FaultCase> paper, pm1, pmm, other;
};

// the cases after the fault-free one, by kind
static Split split(const std::vector<FaultCase> &cases) {
  Split parts;
  for (std::size_t i = 1; i < cases.size(); ++i) {
    const auto &c = cases[i];
    if (c.paper)
      parts.paper.push_back(c);
    else if (c.name.rfind("pm1 finger ", 0) == 0)
      parts.pm1.push_back(c);
    else if (c.name.rfind("pmm finger ", 0) == 0)
      parts.pmm.push_back(c);
    else
      parts.other.push_back(c);
  }
  return parts;
}

static std::vector<std::string> names_of(const std::vector<FaultCase> &cases) {
  std::vector<std::string> names;
  for (const auto &c : cases) names.push_back(c.name);
  return names;
}

static const FaultCase &case_named(const std::vector<FaultCase> &cases, const std::string &name) {
  auto found = std::find_if(cases.begin(), cases.end(), [&](const FaultCase &c) { return c.name == name; });
  INFO("fault case " << name);
  REQUIRE(found != cases.end());
  return *found;
}

// fault cases of the extracted checkers

TEST_CASE("fault cases of the extracted hr_chk1of4_x1 are the paper's records, then pm1's fingers") {
  const auto th = threshold_of("hr_chk1of4_x1");
  const auto cell = extracted("hr_chk1of4_x1");
  const auto roles = find_single_roles(cell, th.inputs, th.clock, th.output);
  const auto cases = fault_cases(th, cell, roles);

  REQUIRE_FALSE(cases.empty());
  CHECK(cases[0].name == "fault-free");
  CHECK_FALSE(cases[0].paper);
  CHECK(cases[0].edits.empty());
  CHECK(cases[0].held.empty());
  CHECK(cases[0].tied == -1);

  // the paper's cases come straight after the fault-free one, before any single finger
  const auto parts = split(cases);
  REQUIRE(parts.paper.size() == 24);
  for (std::size_t i = 1; i <= 24; ++i) CHECK(cases[i].paper);

  std::vector<std::string> paper;
  for (const auto &record : paper_records(fixture, "single", th.inputs, th.output, th.clock))
    paper.push_back(record.fault);
  REQUIRE(paper.size() == 24);
  auto simulated = names_of(parts.paper);
  std::sort(paper.begin(), paper.end());
  std::sort(simulated.begin(), simulated.end());
  CHECK(simulated == paper);

  const auto &module = roles.modules.at(0);
  REQUIRE(names_of(cell, module.pm1) == std::vector<std::string>{"X2", "X6"});
  REQUIRE(names_of(cell, module.pmm) == std::vector<std::string>{"X0"});
  CHECK(names_of(parts.pm1) == finger_cases("pm1", names_of(cell, module.pm1)));
  CHECK(parts.pmm.empty());
  CHECK(parts.other.empty());
  CHECK(cases.size() == 1 + 24 + 4);
  for (std::size_t i = 25; i < cases.size(); ++i) CHECK_FALSE(cases[i].paper);
}

TEST_CASE("fault models of hr_chk1of4_x1 hold, tie or edit what their names say") {
  const auto th = threshold_of("hr_chk1of4_x1");
  const auto cell = extracted("hr_chk1of4_x1");
  const auto roles = find_single_roles(cell, th.inputs, th.clock, th.output);
  const auto cases = fault_cases(th, cell, roles);
  const auto &module = roles.modules.at(0);

  CHECK(case_named(cases, "X1 stuck-at 0").held == std::map<std::string, int>{{"X1", 0}});
  CHECK(case_named(cases, "X4 stuck-at 1").held == std::map<std::string, int>{{"X4", 1}});
  CHECK(case_named(cases, "CLK stuck-at 1").held == std::map<std::string, int>{{"CLK", 1}});
  CHECK(case_named(cases, "Q stuck-at 0").tied == 0);
  CHECK(case_named(cases, "Q stuck-at 1").tied == 1);

  const auto &open = case_named(cases, "pm1 stuck-open");
  REQUIRE(open.edits.size() == 1);
  CHECK(open.edits[0].kind == Edit::Kind::open);
  CHECK(open.edits[0].transistors == module.pm1);
  CHECK(open.edits[0].net == "Q");

  const auto &on = case_named(cases, "nm3 stuck-on");
  REQUIRE(on.edits.size() == 1);
  CHECK(on.edits[0].kind == Edit::Kind::gate_to);
  CHECK(on.edits[0].transistors == module.inputs.at(2));
  CHECK(on.edits[0].net == "VDD");

  const auto &finger = case_named(cases, "pm1 finger X6 stuck-on");
  REQUIRE(finger.edits.size() == 1);
  CHECK(finger.edits[0].kind == Edit::Kind::gate_to);
  CHECK(names_of(cell, finger.edits[0].transistors) == std::vector<std::string>{"X6"});
  CHECK(finger.edits[0].net == "VSS");
}

TEST_CASE("fault cases of the extracted hr_chk2of4_x1 fail each of pmm's three fingers and pm1's two") {
  const auto th = threshold_of("hr_chk2of4_x1");
  const auto cell = extracted("hr_chk2of4_x1");
  const auto roles = find_single_roles(cell, th.inputs, th.clock, th.output);
  const auto cases = fault_cases(th, cell, roles);
  const auto &module = roles.modules.at(0);

  REQUIRE(module.pmm.size() == 3);
  REQUIRE(module.pm1.size() == 2);
  CHECK(cases.at(0).name == "fault-free");
  const auto parts = split(cases);
  CHECK(parts.paper.size() == 24);
  CHECK(parts.other.empty());
  CHECK(parts.pmm.size() == 6);
  CHECK(parts.pm1.size() == 4);
  CHECK(names_of(parts.pm1) == finger_cases("pm1", names_of(cell, module.pm1)));
  CHECK(names_of(parts.pmm) == finger_cases("pmm", names_of(cell, module.pmm)));
  CHECK(cases.size() == 1 + 24 + 10);
}

// words and read times of the bench

TEST_CASE("applied words begin with the test set and hold every word once") {
  for (auto [n, m] : {std::pair{4, 1}, std::pair{4, 2}}) {
    INFO(m << "-out-of-" << n);
    const auto words = applied_words(n, m);
    const auto tests = test_set(n, m);
    REQUIRE(words.size() == 16);
    REQUIRE(tests.size() <= words.size());
    CHECK(std::equal(tests.begin(), tests.end(), words.begin()));
    std::set<Word> distinct(words.begin(), words.end());
    CHECK(distinct.size() == words.size());
    for (const auto &word : every_word(n)) CHECK(std::count(words.begin(), words.end(), word) == 1);
  }
}

TEST_CASE("read times lie inside their half periods") {
  for (double period : {2.0, 1.0}) {
    BenchTiming timing;
    timing.period_ns = period;
    INFO("period " << period << " ns");
    for (std::size_t k = 0; k < 16; ++k) {
      INFO("word " << k);
      // CLK is low from the start of period k to its rise at the middle, and high after the rise until the end
      const double start = period * k, rise = period * (k + 0.5), end = period * (k + 1);
      CHECK(timing.read_low_ns(k) > start + timing.edge_ns);
      CHECK(timing.read_low_ns(k) < rise);
      CHECK(timing.read_high_ns(k) > rise + timing.edge_ns);
      CHECK(timing.read_high_ns(k) < end);
    }
  }
}
