#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <filesystem>
#include <fstream>
#include <sched.h>

#include "netlist/spice.hpp"
#include "spice/ngspice.hpp"
#include "unit/common.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

static std::string write_netlist(const std::string &name, const std::string &text) {
  auto path = fs::temp_directory_path() / name;
  std::ofstream(path) << text;
  return path.string();
}

// hr_thr2of3_x1 in the form that signoff extract writes, cut to three devices and two wires
static std::string extracted(const std::string &x1 = "w=0.82u l=0.13u", const std::string &more = "") {
  return "* hr_thr2of3_x1, extracted by Magic\n"
         ".subckt hr_thr2of3_x1 A B C CLK Y VDD VSS\n"
         "X0 VDD VSS Y VDD sg13_lv_pmos ad=0.1596p pd=1.22u as=0.1596p ps=1.22u w=0.84u l=0.14u pre_layout=0\n"
         "X1 Y A VSS VSS sg13_lv_nmos ad=0.2419p pd=1.41u as=0.4018p ps=2.62u " + x1 + " pre_layout=0\n"
         "X2 Y C VSS VSS sg13_lv_nmos ad=0.2788p pd=2.32u as=0.2419p ps=1.41u w=0.82u l=0.13u pre_layout=0\n"
         "Cw0 A B 6.119e-17\n"
         "Cw1 A VDD 3.05e-18\n" +
         more + ".ends hr_thr2of3_x1\n";
}

static void check(const std::string &path) { check_values(path, "hr_thr2of3_x1", test_kit().devices); }

TEST_CASE("the extracted form passes the value check") {
  CHECK_NOTHROW(check(write_netlist("hr_values_good.spice", extracted())));
  CHECK_NOTHROW(check(write_netlist("hr_values_spaced.spice", extracted("w = 0.82u l= 0.13u"))));
  CHECK_NOTHROW(check(write_netlist("hr_values_rlc.spice", extracted("w=0.82u l=0.13u", "R1 Y n1 1.5k\nL1 n1 Y 1n\n"
                                                                                        "MN9 Y A VSS VSS sg13_lv_nmos "
                                                                                        "w=1u l=0.13u m=1\n"))));
}

TEST_CASE("every real extracted cell passes the value check") {
  for (const std::string cell : {"hr_maj3_x1", "hr_thr2of3_x1", "hr_chk1of4_x1", "hr_chk2of4_x1"}) {
    const std::string netlist = std::string(HRCELLS_SOURCE_DIR) + "/build/extracted/" + cell + ".spice";
    INFO(netlist);
    REQUIRE(fs::is_regular_file(netlist));
    CHECK_NOTHROW(check_values(netlist, cell, test_kit().devices));
  }
}

TEST_CASE("a value that ngspice would cut short is refused with its line") {
  auto hash = write_netlist("hr_values_hash.spice", extracted("w=0.82u l=0.1#3u"));
  CHECK_THROWS_WITH(check(hash), ContainsSubstring("hr_values_hash.spice:4: element X1 has l=0.1#3u, which is not "
                                                   "a number with at most one SPICE scale factor"));
  auto unit = write_netlist("hr_values_unit.spice", extracted("w=0.82um l=0.13u"));
  CHECK_THROWS_WITH(check(unit), ContainsSubstring(":4: element X1 has w=0.82um"));
  std::string text = extracted();
  text.replace(text.find("as=0.4018p"), 10, "as=0.40.18p");
  auto area = write_netlist("hr_values_area.spice", text);
  CHECK_THROWS_WITH(check(area), ContainsSubstring(":4: element X1 has as=0.40.18p"));
  auto expression = write_netlist("hr_values_expression.spice", extracted("w={wn} l=0.13u"));
  CHECK_THROWS_WITH(check(expression), ContainsSubstring("element X1 has w={wn}"));
}

TEST_CASE("a garbled resistor or capacitor value is refused") {
  auto capacitor = write_netlist("hr_values_cap.spice", extracted("w=0.82u l=0.13u", "Cw2 A Y 6.119e-1#7\n"));
  CHECK_THROWS_WITH(check(capacitor), ContainsSubstring("hr_values_cap.spice:8: element Cw2 has value 6.119e-1#7"));
  auto resistor = write_netlist("hr_values_res.spice", extracted("w=0.82u l=0.13u", "R1 Y VSS 1k5\n"));
  CHECK_THROWS_WITH(check(resistor), ContainsSubstring("hr_values_res.spice:8: element R1 has value 1k5"));
  auto empty = write_netlist("hr_values_empty.spice", extracted("w=0.82u l=0.13u", "R1 Y VSS\n"));
  CHECK_THROWS_WITH(check(empty), ContainsSubstring(":8: element R1 has no value"));
  auto parameter = write_netlist("hr_values_param.spice", extracted("w=0.82u l=0.13u", "C1 Y VSS 1f m=2x\n"));
  CHECK_THROWS_WITH(check(parameter), ContainsSubstring(":8: element C1 has m=2x"));
}

TEST_CASE("MOS widths just inside the kit's range pass and just outside fail") {
  // sg13_lv_nmos: 0.15 to 10 um wide
  CHECK_NOTHROW(check(write_netlist("hr_values_least.spice", extracted("w=0.15u l=0.13u"))));
  CHECK_NOTHROW(check(write_netlist("hr_values_most.spice", extracted("w=10u l=0.13u"))));
  CHECK_THROWS_WITH(check(write_netlist("hr_values_narrow.spice", extracted("w=0.149u l=0.13u"))),
                    ContainsSubstring("hr_values_narrow.spice:4: device X1 has w = 0.149 um, outside the 0.15 to 10 um"));
  CHECK_THROWS_WITH(check(write_netlist("hr_values_wide.spice", extracted("w=10.001u l=0.13u"))),
                    ContainsSubstring(":4: device X1 has w = 10.001 um"));
  CHECK_THROWS_WITH(check(write_netlist("hr_values_short.spice", extracted("w=0.82u l=0.12u"))),
                    ContainsSubstring(":4: device X1 has l = 0.12 um, outside the 0.13 to 10 um"));
  CHECK_THROWS_WITH(check(write_netlist("hr_values_metres.spice", extracted("w=0.82 l=0.13u"))),
                    ContainsSubstring(":4: device X1 has w = 820000 um"));
  CHECK_THROWS_WITH(check(write_netlist("hr_values_no_l.spice", extracted("w=0.82u"))),
                    ContainsSubstring(":4: device X1 has no l="));
}

TEST_CASE("a netlist the value check cannot read is refused") {
  auto source = write_netlist("hr_values_source.spice", extracted("w=0.82u l=0.13u", "V1 Y VSS 1\n"));
  CHECK_THROWS_WITH(check(source), ContainsSubstring(":8: element V1 is of a kind that the value check does not read"));
  auto twice = write_netlist("hr_values_twice.spice", extracted("w=0.82u l=0.13u", "cw0 A Y 1f\n"));
  CHECK_THROWS_WITH(check(twice), ContainsSubstring(":8: element cw0 is already defined on line 6"));
  auto repeated = write_netlist("hr_values_repeated.spice", extracted("w=0.82u l=0.13u w=0.9u"));
  CHECK_THROWS_WITH(check(repeated), ContainsSubstring(":4: element X1 gives w twice"));
  CHECK_THROWS_WITH(check_values(write_netlist("hr_values_other.spice", extracted()), "hr_chk1of4_x1",
                                 test_kit().devices),
                    ContainsSubstring("has no subcircuit hr_chk1of4_x1"));
  CHECK_THROWS_WITH(check("/nonexistent/hr_values.spice"), ContainsSubstring("cannot read netlist"));
}

TEST_CASE("only the cell's own subcircuit is checked") {
  auto other = write_netlist("hr_values_nested.spice", "* another subcircuit first\n"
                                                       ".subckt other a b\nR1 a b 1k5\n.ends\n" +
                                                           extracted());
  CHECK_NOTHROW(check(other));
}

TEST_CASE("the worker count is --jobs when given, else the cores this process may run on") {
  CHECK(workers_for(3) == 3);
  CHECK(workers_for(1) == 1);
  cpu_set_t allowed;
  CPU_ZERO(&allowed);
  REQUIRE(sched_getaffinity(0, sizeof allowed, &allowed) == 0);
  CHECK(workers_for(0) == CPU_COUNT(&allowed));
  CHECK(workers_for(-1) == CPU_COUNT(&allowed));
}

TEST_CASE("a staged run folder replaces its target only at commit") {
  const fs::path top = fs::temp_directory_path() / "hrcells_run_folder";
  fs::remove_all(top);
  fs::create_directories(top / "run");
  std::ofstream(top / "run" / "old.json") << "{}\n";

  RunFolder folder((top / "run").string() + "/", true);
  CHECK(folder.target() == (top / "run").string());
  CHECK(folder.path() == (top / "run.partial").string());
  std::ofstream(fs::path(folder.path()) / "new.json") << "{}\n";
  CHECK(fs::exists(top / "run" / "old.json"));

  folder.commit();
  CHECK(fs::exists(top / "run" / "new.json"));
  CHECK_FALSE(fs::exists(top / "run" / "old.json"));
  CHECK_FALSE(fs::exists(top / "run.partial"));
  CHECK_FALSE(fs::exists(top / "run.old"));
  fs::remove_all(top);
}

TEST_CASE("a staged run folder clears what an earlier failed run left") {
  const fs::path top = fs::temp_directory_path() / "hrcells_run_folder_failed";
  fs::remove_all(top);
  fs::create_directories(top / "run.partial" / "runs");
  RunFolder folder((top / "run").string(), true);
  CHECK(fs::is_empty(folder.path()));
  CHECK_FALSE(fs::exists(top / "run"));
  folder.commit();
  CHECK(fs::is_directory(top / "run"));
  fs::remove_all(top);
}

TEST_CASE("signoff's run folder is written in place") {
  const fs::path top = fs::temp_directory_path() / "hrcells_run_folder_signoff";
  fs::remove_all(top);
  fs::create_directories(top / "bench");
  std::ofstream(top / "bench" / "run.log") << "signoff's\n";
  RunFolder folder((top / "bench").string(), false);
  CHECK(folder.path() == (top / "bench").string());
  folder.commit();
  CHECK(fs::exists(top / "bench" / "run.log"));
  CHECK_FALSE(fs::exists(top / "bench.partial"));
  fs::remove_all(top);
}

TEST_CASE("a run folder that names no folder of its own is refused") {
  const fs::path top = fs::temp_directory_path() / "hrcells_run_folder_bad";
  fs::remove_all(top);
  fs::create_directories(top);
  std::ofstream(top / "file") << "x\n";
  CHECK_THROWS_WITH(RunFolder((top / "file").string(), true), ContainsSubstring("is a file"));
  CHECK_THROWS_WITH(RunFolder("", true), ContainsSubstring("needs a folder"));
  CHECK_THROWS_WITH(RunFolder(".", true), ContainsSubstring("names no folder of its own"));
  CHECK_THROWS_WITH(RunFolder("/", true), ContainsSubstring("names no folder of its own"));
  fs::remove_all(top);
}

TEST_CASE("a kit cell connected by position must have the bench's port order") {
  const auto right = write_netlist("bench_inv_right.spice", ".subckt sg13g2_inv_1 Y A VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends sg13g2_inv_1\n");
  const auto swapped = write_netlist("bench_inv_swapped.spice", ".subckt sg13g2_inv_1 A Y VDD VSS\nMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n.ends sg13g2_inv_1\n");
  const auto other = write_netlist("bench_inv_none.spice", ".subckt sg13g2_buf_1 A X VDD VSS\n.ends sg13g2_buf_1\n");

  CHECK_NOTHROW(check_bench_ports({"", other, right}, "sg13g2_inv_1", inverter_ports()));
  CHECK_THROWS_WITH(check_bench_ports({other, swapped}, "sg13g2_inv_1", inverter_ports()),
                    "subcircuit sg13g2_inv_1 in " + swapped + " has ports (A Y VDD VSS), where the bench connects "
                    "(Y A VDD VSS) by position");
  // the first file that defines the cell is the one ngspice is given first
  CHECK_THROWS_WITH(check_bench_ports({swapped, right}, "sg13g2_inv_1", inverter_ports()), ContainsSubstring(swapped));
  CHECK_NOTHROW(check_bench_ports({right, swapped}, "sg13g2_inv_1", inverter_ports()));
  CHECK_THROWS_WITH(check_bench_ports({other}, "sg13g2_inv_1", inverter_ports()),
                    "the bench instantiates sg13g2_inv_1, which none of its netlists defines (" + other + ")");
  CHECK_THROWS_WITH(check_bench_ports({other}, "sg13g2_dfrbp_1", flop_ports()), ContainsSubstring("none of its netlists"));
}

TEST_CASE("the kit's own sg13g2_inv_1 and sg13g2_dfrbp_1 have the benches' port orders") {
  const std::string stdcell = test_paths().pdk_root + "/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice";
  CHECK_NOTHROW(check_bench_ports({stdcell}, "sg13g2_inv_1", inverter_ports()));
  CHECK_NOTHROW(check_bench_ports({stdcell}, "sg13g2_dfrbp_1", flop_ports()));
}
