#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <filesystem>
#include <fstream>
#include <set>

#include "geom/geom.hpp"
#include "study/roles.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;

static const std::string cases = std::string(HRCELLS_SOURCE_DIR) + "/tests/cases/roles/";
static const std::vector<std::string> inputs = {"X1", "X2", "X3", "X4"};

// the built netlist; a missing one fails the test
static std::string extracted(const std::string &cell) {
  std::string path = std::string(HRCELLS_SOURCE_DIR) + "/build/extracted/" + cell + ".spice";
  INFO("extracted netlist " << path << " (run signoff extract or copy build/extracted)");
  REQUIRE(std::filesystem::exists(path));
  return path;
}

static std::string schematic(const std::string &cell) {
  return std::string(HRCELLS_SOURCE_DIR) + "/cells/" + cell + "/" + cell + ".cdl";
}

static std::vector<std::string> lines_of(const std::string &path) {
  std::ifstream in(path);
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);) lines.push_back(line);
  return lines;
}

static std::string write_temp(const std::string &name, const std::string &text) {
  auto path = std::filesystem::temp_directory_path() / ("hrcells_roles_" + name);
  std::ofstream(path) << text;
  return path.string();
}

// a copy of a netlist with whole lines replaced, dropped (empty replacement) or added after the .subckt card
static std::string edited_netlist(const std::string &path, const std::string &name,
                                  const std::vector<std::pair<std::string, std::string>> &replace,
                                  const std::string &added = "") {
  std::set<std::string> seen;
  std::string text;
  for (const auto &line : lines_of(path)) {
    std::string out = line + "\n";
    for (const auto &[prefix, to] : replace)
      if (line.rfind(prefix, 0) == 0) {
        out = to.empty() ? "" : to + "\n";
        seen.insert(prefix);
      }
    text += out;
    if (line.rfind(".subckt", 0) == 0) text += added;
  }
  for (const auto &[prefix, to] : replace)
    if (!seen.count(prefix)) throw Error("edited_netlist: no line starts with '" + prefix + "' in " + path);
  return write_temp(name, text);
}

static std::vector<std::string> names(const ExtractedCell &cell, const std::vector<std::size_t> &fingers) {
  std::vector<std::string> result;
  for (auto k : fingers) result.push_back(cell.transistors.at(k).name);
  return result;
}

static std::size_t with_role(const Module &module) {
  std::size_t count = module.pmm.size() + module.pm1.size();
  for (const auto &fingers : module.inputs) count += fingers.size();
  return count;
}

// single-output checkers

TEST_CASE("roles of the extracted single-output checkers have the schematic's fingers") {
  struct Expect {
    std::string cell;
    std::size_t pmm, pm1;
  };
  for (const auto &expect : {Expect{"hr_chk1of4_x1", 1, 2}, Expect{"hr_chk2of4_x1", 3, 2}}) {
    INFO(expect.cell);
    auto cell = read_extracted(extracted(expect.cell), expect.cell);
    auto roles = find_single_roles(cell, inputs, "CLK", "Q");
    REQUIRE(roles.modules.size() == 1);
    const Module &module = roles.modules[0];
    CHECK(module.output == "Q");
    CHECK(module.load_gate == "CLK");
    REQUIRE(module.inputs.size() == 4);
    for (std::size_t i = 0; i < 4; ++i) {
      REQUIRE(module.inputs[i].size() == 1);
      const auto &t = cell.transistors[module.inputs[i][0]];
      CHECK(t.gate == inputs[i]);
      CHECK_FALSE(t.pmos);
    }
    CHECK(module.pmm.size() == expect.pmm);
    CHECK(module.pm1.size() == expect.pm1);
    CHECK(with_role(module) == cell.transistors.size());
    CHECK(roles.inverter_nmos.empty());
    CHECK(roles.inverter_pmos.empty());

    auto drawn = read_extracted(schematic(expect.cell), expect.cell);
    auto from_schematic = find_single_roles(drawn, inputs, "CLK", "Q").modules.at(0);
    CHECK(module.pmm.size() == from_schematic.pmm.size());
    CHECK(module.pm1.size() == from_schematic.pm1.size());
    CHECK(drawn.transistors.size() == cell.transistors.size());
  }
}

TEST_CASE("roles of hr_chk1of4_x1 name Magic's devices, in any case of net name") {
  auto cell = read_extracted(extracted("hr_chk1of4_x1"), "hr_chk1of4_x1");
  auto module = find_single_roles(cell, inputs, "CLK", "Q").modules.at(0);
  CHECK(names(cell, module.inputs[0]) == std::vector<std::string>{"X4"});
  CHECK(names(cell, module.inputs[1]) == std::vector<std::string>{"X1"});
  CHECK(names(cell, module.inputs[2]) == std::vector<std::string>{"X5"});
  CHECK(names(cell, module.inputs[3]) == std::vector<std::string>{"X3"});
  CHECK(names(cell, module.pmm) == std::vector<std::string>{"X0"});
  CHECK(names(cell, module.pm1) == std::vector<std::string>{"X2", "X6"});

  auto lower = find_single_roles(cell, {"x1", "x2", "x3", "x4"}, "clk", "q", "vdd", "vss").modules.at(0);
  CHECK(lower.inputs == module.inputs);
  CHECK(lower.pmm == module.pmm);
  CHECK(lower.pm1 == module.pm1);
}

TEST_CASE("pmm with drain and source exchanged keeps its role") {
  const std::string path = extracted("hr_chk1of4_x1");
  const auto original = lines_of(path);
  REQUIRE(original.at(2).rfind("X0 Q VSS VDD VDD sg13_lv_pmos ", 0) == 0);
  std::string swapped = "X0 VDD VSS Q VDD" + original[2].substr(std::string("X0 Q VSS VDD VDD").size());
  auto copy = edited_netlist(path, "pmm_swapped.spice", {{"X0 ", swapped}});

  auto cell = read_extracted(copy, "hr_chk1of4_x1");
  REQUIRE(cell.transistors[0].drain == "VDD");
  REQUIRE(cell.transistors[0].source == "Q");
  auto module = find_single_roles(cell, inputs, "CLK", "Q").modules.at(0);
  auto reference = find_single_roles(read_extracted(path, "hr_chk1of4_x1"), inputs, "CLK", "Q").modules.at(0);
  CHECK(module.inputs == reference.inputs);
  CHECK(module.pmm == reference.pmm);
  CHECK(module.pm1 == reference.pm1);
}

TEST_CASE("a checker without pm1 stops naming the cell and pm1") {
  auto copy = edited_netlist(extracted("hr_chk1of4_x1"), "no_pm1.spice", {{"X2 ", ""}, {"X6 ", ""}});
  auto cell = read_extracted(copy, "hr_chk1of4_x1");
  REQUIRE(cell.transistors.size() == 5);
  CHECK_THROWS_WITH(find_single_roles(cell, inputs, "CLK", "Q"),
                    ContainsSubstring("hr_chk1of4_x1") && ContainsSubstring("no pm1"));
}

TEST_CASE("a checker without one input's nm stops naming the input") {
  auto copy = edited_netlist(extracted("hr_chk1of4_x1"), "no_nm3.spice", {{"X5 ", ""}});
  auto cell = read_extracted(copy, "hr_chk1of4_x1");
  CHECK_THROWS_WITH(find_single_roles(cell, inputs, "CLK", "Q"),
                    ContainsSubstring("hr_chk1of4_x1") && ContainsSubstring("no nm for input X3"));
}

TEST_CASE("a transistor with no role stops naming it") {
  auto copy = edited_netlist(extracted("hr_chk1of4_x1"), "extra_nmos.spice", {},
                             "X7 Q CLK VSS VSS sg13_lv_nmos w=0.82u l=0.13u\n");
  auto cell = read_extracted(copy, "hr_chk1of4_x1");
  REQUIRE(cell.transistors.size() == 8);
  CHECK_THROWS_WITH(find_single_roles(cell, inputs, "CLK", "Q"),
                    ContainsSubstring("hr_chk1of4_x1") && ContainsSubstring("X7") &&
                        ContainsSubstring("has no role"));
}

// double-output checker

TEST_CASE("roles of the double-output checker per module and the inverter") {
  const std::string path = cases + "hr_chk2of4d_x1.spice";
  auto cell = read_extracted(path, "hr_chk2of4d_x1");
  auto roles = find_double_roles(cell, inputs, "I", {"Q0", "Q1"});
  REQUIRE(roles.modules.size() == 2);
  CHECK(roles.inverse == "IB");
  CHECK(names(cell, roles.inverter_nmos) == std::vector<std::string>{"X9"});
  CHECK(names(cell, roles.inverter_pmos) == std::vector<std::string>{"X10"});

  std::size_t placed = roles.inverter_nmos.size() + roles.inverter_pmos.size();
  const std::string load_gate[2] = {"IB", "I"};
  for (std::size_t m = 0; m < 2; ++m) {
    const Module &module = roles.modules[m];
    INFO(module.output);
    CHECK(module.output == (m == 0 ? "Q0" : "Q1"));
    CHECK(module.load_gate == load_gate[m]);
    REQUIRE(module.inputs.size() == 4);
    for (std::size_t i = 0; i < 4; ++i) {
      REQUIRE(module.inputs[i].size() == 1);
      const auto &t = cell.transistors[module.inputs[i][0]];
      CHECK(t.gate == inputs[i]);
      CHECK((t.drain == module.output || t.source == module.output));
    }
    CHECK(module.pmm.size() == 3);
    REQUIRE(module.pm1.size() == 2);
    for (auto k : module.pm1) CHECK(cell.transistors[k].gate == load_gate[m]);
    placed += with_role(module);
  }
  CHECK(names(cell, roles.modules[0].pm1) == std::vector<std::string>{"X2", "X6"});
  CHECK(names(cell, roles.modules[1].pm1) == std::vector<std::string>{"X13", "X17"});
  CHECK(placed == cell.transistors.size());
}

TEST_CASE("a double-output checker without the inverter NMOS stops") {
  auto copy = edited_netlist(cases + "hr_chk2of4d_x1.spice", "no_inverter.spice", {{"X9 ", ""}});
  auto cell = read_extracted(copy, "hr_chk2of4d_x1");
  CHECK_THROWS_WITH(find_double_roles(cell, inputs, "I", {"Q0", "Q1"}),
                    ContainsSubstring("hr_chk2of4d_x1") && ContainsSubstring("no inverter NMOS"));
}

TEST_CASE("a double-output checker with one input missing in L1 stops naming module and input") {
  auto copy = edited_netlist(cases + "hr_chk2of4d_x1.spice", "no_l1_nm4.spice", {{"X18 ", ""}});
  auto cell = read_extracted(copy, "hr_chk2of4d_x1");
  CHECK_THROWS_WITH(find_double_roles(cell, inputs, "I", {"Q0", "Q1"}),
                    ContainsSubstring("hr_chk2of4d_x1") && ContainsSubstring("no nm for input X4 at Q1"));
}

TEST_CASE("a double-output checker with both pm1 on line I stops") {
  auto copy = edited_netlist(cases + "hr_chk2of4d_x1.spice", "both_on_i.spice",
                             {{"X2 ", "X2 VDD I Q0 VDD sg13_lv_pmos w=0.84u l=0.14u"},
                              {"X6 ", "X6 Q0 I VDD VDD sg13_lv_pmos w=0.84u l=0.14u"}});
  auto cell = read_extracted(copy, "hr_chk2of4d_x1");
  CHECK_THROWS_WITH(find_double_roles(cell, inputs, "I", {"Q0", "Q1"}),
                    ContainsSubstring("hr_chk2of4d_x1") && ContainsSubstring("both have gate I"));
}

// netlist edits of the fault models

TEST_CASE("pm1 stuck-open moves both fingers' output terminals in one subcircuit") {
  const std::string path = extracted("hr_chk1of4_x1");
  auto cell = read_extracted(path, "hr_chk1of4_x1");
  auto module = find_single_roles(cell, inputs, "CLK", "Q").modules.at(0);
  REQUIRE(module.pm1.size() == 2);

  std::string text = edited_subckt(cell, "hr_chk1of4_x1_pm1_open", {{Edit::Kind::open, module.pm1, "Q"}});
  CHECK(text.rfind(".subckt hr_chk1of4_x1_pm1_open X1 X2 X3 X4 CLK Q VDD VSS\n", 0) == 0);
  CHECK_THAT(text, ContainsSubstring("\nX2 VDD CLK open_X2 VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.1596p "
                                     "ps=1.22u w=0.84u l=0.14u pre_layout=0\n"));
  CHECK_THAT(text, ContainsSubstring("\nX6 open_X6 CLK VDD VDD sg13_lv_pmos "));
  CHECK_THAT(text, ContainsSubstring("\nRopen_X2 open_X2 VSS 1T\n"));
  CHECK_THAT(text, ContainsSubstring("\nRopen_X6 open_X6 VSS 1T\n"));
  const std::string closing = "\nRopen_X6 open_X6 VSS 1T\n.ends hr_chk1of4_x1_pm1_open\n";
  REQUIRE(text.size() > closing.size());
  CHECK(text.substr(text.size() - closing.size()) == closing);

  // every other line of the body byte-equal
  bool inside = false;
  for (const auto &line : lines_of(path)) {
    if (line.rfind(".ends", 0) == 0) inside = false;
    if (inside && line.rfind("X2 ", 0) != 0 && line.rfind("X6 ", 0) != 0) {
      INFO(line);
      CHECK_THAT(text, ContainsSubstring("\n" + line + "\n"));
    }
    if (line.rfind(".subckt", 0) == 0) inside = true;
  }

  // read back under the new name
  auto back = read_extracted(write_temp("pm1_open.spice", text), "hr_chk1of4_x1_pm1_open");
  CHECK(back.ports == cell.ports);
  CHECK(back.body.size() == cell.body.size() + 2);
  CHECK(back.transistors.size() == cell.transistors.size());
  CHECK_THROWS_WITH(find_single_roles(back, inputs, "CLK", "Q"), ContainsSubstring("no pm1"));
}

TEST_CASE("a single-finger stuck-open moves one finger only") {
  auto cell = read_extracted(extracted("hr_chk1of4_x1"), "hr_chk1of4_x1");
  auto module = find_single_roles(cell, inputs, "CLK", "Q").modules.at(0);
  std::string text = edited_subckt(cell, "pm1a_open", {{Edit::Kind::open, {module.pm1[0]}, "Q"}});
  CHECK_THAT(text, ContainsSubstring("\nRopen_X2 open_X2 VSS 1T\n"));
  CHECK_THAT(text, !ContainsSubstring("open_X6"));
  auto back = read_extracted(write_temp("pm1a_open.spice", text), "pm1a_open");
  CHECK(back.body.size() == cell.body.size() + 1);
  CHECK(back.transistors.at(module.pm1[1]).drain == "Q");
  CHECK_THROWS_WITH(find_single_roles(back, inputs, "CLK", "Q"),
                    ContainsSubstring("X2 (PMOS, gate CLK, diffusions VDD and open_X2) has no role"));
}

TEST_CASE("nm2 stuck-on moves its gate to VDD and keeps the rest of its line") {
  auto cell = read_extracted(extracted("hr_chk1of4_x1"), "hr_chk1of4_x1");
  auto module = find_single_roles(cell, inputs, "CLK", "Q").modules.at(0);
  REQUIRE(names(cell, module.inputs[1]) == std::vector<std::string>{"X1"});

  std::string text = edited_subckt(cell, "nm2_on", {{Edit::Kind::gate_to, module.inputs[1], "VDD"}});
  CHECK_THAT(text, ContainsSubstring("\nX1 VSS VDD Q VSS sg13_lv_nmos ad=0.2419p pd=1.41u as=0.2419p ps=1.41u "
                                     "w=0.82u l=0.13u pre_layout=0\n"));
  CHECK_THAT(text, !ContainsSubstring("Ropen"));
  auto back = read_extracted(write_temp("nm2_on.spice", text), "nm2_on");
  CHECK(back.body.size() == cell.body.size());
  CHECK(back.transistors.at(module.inputs[1][0]).gate == "VDD");
}

TEST_CASE("pmm stuck-on leaves the netlist as it was") {
  auto cell = read_extracted(extracted("hr_chk2of4_x1"), "hr_chk2of4_x1");
  auto module = find_single_roles(cell, inputs, "CLK", "Q").modules.at(0);
  REQUIRE(module.pmm.size() == 3);
  CHECK(edited_subckt(cell, "pmm_on", {{Edit::Kind::gate_to, module.pmm, "VSS"}}) == edited_subckt(cell, "pmm_on", {}));
}

TEST_CASE("nm1 stuck-open of L0 moves the Q0 terminal only") {
  auto cell = read_extracted(cases + "hr_chk2of4d_x1.spice", "hr_chk2of4d_x1");
  auto roles = find_double_roles(cell, inputs, "I", {"Q0", "Q1"});
  std::string text = edited_subckt(cell, "l0_nm1_open", {{Edit::Kind::open, roles.modules[0].inputs[0], "Q0"}});
  CHECK_THAT(text, ContainsSubstring("\nX1 VSS X1 open_X1 VSS sg13_lv_nmos "));
  CHECK_THAT(text, ContainsSubstring("\nRopen_X1 open_X1 VSS 1T\n"));
  CHECK_THAT(text, ContainsSubstring("\nX12 Q1 X1 VSS VSS sg13_lv_nmos "));
}

TEST_CASE("a new node never takes a name the cell already uses") {
  auto copy = edited_netlist(extracted("hr_chk1of4_x1"), "open_name_taken.spice", {}, "Cw99 open_X2 VSS 1e-18\n");
  auto cell = read_extracted(copy, "hr_chk1of4_x1");
  auto module = find_single_roles(cell, inputs, "CLK", "Q").modules.at(0);
  std::string text = edited_subckt(cell, "taken", {{Edit::Kind::open, module.pm1, "Q"}});
  CHECK_THAT(text, ContainsSubstring("\nX2 VDD CLK open_X2_1 VDD "));
  CHECK_THAT(text, ContainsSubstring("\nRopen_X2_1 open_X2_1 VSS 1T\n"));
  CHECK_THAT(text, ContainsSubstring("\nCw99 open_X2 VSS 1e-18\n"));
}

TEST_CASE("bad edits are refused") {
  auto cell = read_extracted(extracted("hr_chk1of4_x1"), "hr_chk1of4_x1");
  auto module = find_single_roles(cell, inputs, "CLK", "Q").modules.at(0);
  CHECK_THROWS_WITH(edited_subckt(cell, "bad", {{Edit::Kind::open, module.pmm, "CLK"}}),
                    ContainsSubstring("hr_chk1of4_x1") && ContainsSubstring("cannot open X0 at CLK"));
  CHECK_THROWS_WITH(edited_subckt(cell, "bad", {{Edit::Kind::open, {cell.transistors.size()}, "Q"}}),
                    ContainsSubstring("index 7 is out of range"));
  CHECK_THROWS_WITH(edited_subckt(cell, "bad", {{Edit::Kind::gate_to, {}, "VDD"}}),
                    ContainsSubstring("lists no transistors"));
  CHECK_THROWS_WITH(edited_subckt(cell, "bad", {{Edit::Kind::open, {}, "Q"}}), ContainsSubstring("lists no transistors"));
}

// reading netlists

TEST_CASE("continuations join, case is kept as written") {
  auto cell = read_extracted(cases + "continued.spice", "hr_continued");
  CHECK(cell.name == "hr_continued");
  CHECK(cell.ports == std::vector<std::string>{"a", "q", "vdd", "vss"});
  REQUIRE(cell.body.size() == 3);
  CHECK(cell.body[0] == "X0 q a vss vss sg13_lv_nmos w=0.82u l=0.13u");
  REQUIRE(cell.transistors.size() == 2);
  CHECK(cell.transistors[0].drain == "q");
  CHECK(cell.transistors[0].gate == "a");
  CHECK_FALSE(cell.transistors[0].pmos);
  CHECK(cell.transistors[1].name == "MP1");
  CHECK(cell.transistors[1].model == "SG13_LV_PMOS");
  CHECK(cell.transistors[1].pmos);
  CHECK(cell.transistors[1].line == 1);
}

TEST_CASE("bad netlists are refused naming the file and line") {
  CHECK_THROWS_WITH(read_extracted(cases + "absent.spice", "hr_absent"), ContainsSubstring(cases + "absent.spice"));
  CHECK_THROWS_WITH(read_extracted(cases + "hr_chk2of4d_x1.spice", "hr_chk3of4d_x1"),
                    ContainsSubstring(cases + "hr_chk2of4d_x1.spice") && ContainsSubstring("no subcircuit hr_chk3of4d_x1"));
  CHECK_THROWS_WITH(read_extracted(cases + "unclosed.spice", "hr_unclosed"),
                    ContainsSubstring(cases + "unclosed.spice") && ContainsSubstring("opened on line 2 has no .ends"));
  CHECK_THROWS_WITH(read_extracted(cases + "nokit_model.spice", "hr_nokit"),
                    ContainsSubstring(cases + "nokit_model.spice:3") && ContainsSubstring("nokit_nmos"));
  CHECK_THROWS_WITH(read_extracted(cases + "opened_twice.spice", "hr_twice"),
                    ContainsSubstring(cases + "opened_twice.spice:5") && ContainsSubstring("defined twice"));
  CHECK_THROWS_WITH(read_extracted(cases + "nested.spice", "hr_nested"),
                    ContainsSubstring(cases + "nested.spice:4") && ContainsSubstring("inside subcircuit hr_nested"));
  CHECK_THROWS_WITH(read_extracted(cases + "three_nets.spice", "hr_three"),
                    ContainsSubstring(cases + "three_nets.spice:3") && ContainsSubstring("has 3 nets"));
  CHECK_THROWS_WITH(read_extracted(cases + "orphan_continuation.spice", "hr_orphan"),
                    ContainsSubstring(cases + "orphan_continuation.spice:1") &&
                        ContainsSubstring("continuation with nothing before it"));
}
