#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <algorithm>
#include <cmath>
#include <fstream>
#include <regex>
#include <sstream>

#include "geom/geom.hpp"
#include "views/verilog.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;
using Catch::Matchers::StartsWith;

static const std::string source = std::string(HRCELLS_SOURCE_DIR) + "/views/lib/hr_cells_typ_1p20V_25C.lib";

static Description voter() {
  return Description::from_toml(std::string(HRCELLS_SOURCE_DIR) + "/cells/hr_maj3_x1/hr_maj3_x1.toml");
}

static LibertyGroup library() {
  static const LibertyGroup read = read_liberty(source);
  return read;
}

// the committed Liberty with one edit of its text
static LibertyGroup edited(const std::string &from, const std::string &to) {
  std::ifstream in(source);
  std::stringstream buffer;
  buffer << in.rdbuf();
  const auto text = buffer.str();
  auto changed = std::regex_replace(text, std::regex(from), to, std::regex_constants::format_first_only);
  REQUIRE(changed != text);
  return parse_liberty(changed, source);
}

static LibertyGroup &output_pin(LibertyGroup &lib) {
  for (auto &cell : lib.groups)
    if (cell.type == "cell" && cell.names.at(0) == "hr_maj3_x1")
      for (auto &pin : cell.groups)
        if (pin.type == "pin" && pin.names.at(0) == "Y") return pin;
  FAIL("no pin Y of hr_maj3_x1");
  throw;
}

// the committed Liberty with another function on pin Y
static LibertyGroup with_function(const std::string &function) {
  return edited(R"(function : "[^"]*")", "function : \"" + function + "\"");
}

TEST_CASE("the committed Liberty agrees with the voter's description") {
  const auto lib = library();
  CHECK(described_cell(lib, voter()).where == lib.child("cell", "hr_maj3_x1").where);
}

TEST_CASE("a Liberty function is compared as a Boolean function") {
  CHECK_NOTHROW(described_cell(with_function("B&C | C&A | (A&B)"), voter()));
  CHECK_THROWS_WITH(described_cell(with_function("A|B|C"), voter()),
                    ContainsSubstring("differs from the cell's") && ContainsSubstring("at A=0 B=0 C=1"));
  CHECK_THROWS_WITH(described_cell(with_function("A&B"), voter()),
                    ContainsSubstring("reads A, B, the cell's reads A, B, C"));
  CHECK_THROWS_WITH(described_cell(with_function("A&B | A&C | B&C | B&!B&D"),
                                   voter()),
                    ContainsSubstring("reads A, B, C, D, the cell's reads A, B, C"));
  CHECK_THROWS_WITH(described_cell(with_function("A*B + A*C + B*C"), voter()),
                    ContainsSubstring("cannot read the function of hr_maj3_x1 pin Y"));
  CHECK_THROWS_WITH(described_cell(edited(R"(      function : "[^"]*";\n)", ""), voter()),
                    ContainsSubstring("states no function"));
}

TEST_CASE("a Liberty whose arcs or pins contradict the cell is refused") {
  auto lib = library();
  auto &pin = output_pin(lib);
  auto without_c = lib;
  auto &timings = output_pin(without_c).groups;
  auto before = timings.size();
  timings.erase(std::remove_if(timings.begin(), timings.end(),
                               [](const LibertyGroup &g) { return g.type == "timing" && *g.value("related_pin") == "C"; }),
                timings.end());
  REQUIRE(timings.size() == before - 1);
  CHECK_THROWS_WITH(described_cell(without_c, voter()),
                    StartsWith(pin.where + ": hr_maj3_x1 pin Y depends on C but has no timing group from it"));

  CHECK_THROWS_WITH(described_cell(edited(R"(related_pin : "B")", R"(related_pin : "nokit")"), voter()),
                    ContainsSubstring("related_pin nokit of hr_maj3_x1 is no input of the cell"));
  CHECK_THROWS_WITH(described_cell(edited(R"(related_pin : "B")", R"(related_pin : "Y")"), voter()),
                    ContainsSubstring("related_pin Y of hr_maj3_x1 is no input"));
  CHECK_THROWS_WITH(described_cell(edited(R"(related_pin : "B")", R"(related_pin : "A")"), voter()),
                    ContainsSubstring("a second timing group of hr_maj3_x1 from A"));
  CHECK_THROWS_WITH(described_cell(edited(R"(pin \(C\) \{\n      direction : input)", "pin (C) {\n      direction : output"),
                                   voter()),
                    ContainsSubstring("pin C of hr_maj3_x1 has direction output, the cell's port is an input"));
  CHECK_THROWS_WITH(described_cell(edited(R"(pin \(C\) \{)", "pin (D) {"), voter()),
                    ContainsSubstring("pin D of hr_maj3_x1 is no input or output of the cell"));
  CHECK_THROWS_WITH(described_cell(edited(R"(cell \(hr_maj3_x1\))", "cell (hr_maj3_x2)"), voter()),
                    ContainsSubstring("has no cell (hr_maj3_x1)"));
}

TEST_CASE("the Verilog's delay point is the second index point or a given point inside the table") {
  auto v = write_verilog(voter(), library(), std::nullopt, std::nullopt, "a unit test");
  CHECK_THAT(v, ContainsSubstring("Specify delays at 0.0966 ns input transition and 0.0234 pF load."));
  CHECK_THAT(v, ContainsSubstring("(C => Y) = ("));

  auto lowest = write_verilog(voter(), library(), 0.0186, 0.001, "a unit test");
  CHECK_THAT(lowest, ContainsSubstring("Specify delays at 0.0186 ns input transition and 0.001 pF load."));

  CHECK_THROWS_WITH(write_verilog(voter(), library(), 0.0, std::nullopt, "t"), "--transition 0 ns is not above 0");
  CHECK_THROWS_WITH(write_verilog(voter(), library(), -0.1, std::nullopt, "t"), "--transition -0.1 ns is not above 0");
  CHECK_THROWS_WITH(write_verilog(voter(), library(), std::nullopt, 0.0, "t"), "--load 0 pF is not above 0");
  CHECK_THROWS_WITH(write_verilog(voter(), library(), std::nan(""), std::nullopt, "t"),
                    ContainsSubstring("is not above 0"));
  CHECK_THROWS_WITH(write_verilog(voter(), library(), 1e-6, std::nullopt, "t"),
                    ContainsSubstring("input transition 1e-06 ns lies outside the table of hr_maj3_x1 A (0.0186 to 2.5074 ns)"));
  CHECK_THROWS_WITH(write_verilog(voter(), library(), std::nullopt, 0.31, "t"),
                    ContainsSubstring("load 0.31 pF lies outside the table of hr_maj3_x1 A (0.001 to 0.3 pF)"));
}
