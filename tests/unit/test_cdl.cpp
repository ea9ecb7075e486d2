#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <filesystem>
#include <fstream>

#include "netlist/cdl.hpp"
#include "unit/common.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;

static std::string write_temp(const std::string &name, const std::string &text) {
  auto path = std::filesystem::temp_directory_path() / name;
  std::ofstream(path) << text;
  return path.string();
}

TEST_CASE("the majority schematic reads with every size") {
  auto s = read_subckt(std::string(HRCELLS_SOURCE_DIR) + "/cells/hr_maj3_x1/hr_maj3_x1.cdl", "hr_maj3_x1");
  CHECK(s.ports == std::vector<std::string>{"A", "B", "C", "Y", "VDD", "VSS"});
  CHECK(s.devices.size() == 12);
  CHECK(s.device("MP6").w == 1000);
  CHECK(s.device("MN6").l == 130);
  CHECK(s.device("MP6").is_pmos());
  CHECK_FALSE(s.device("MN6").is_pmos());
}

TEST_CASE("lengths read with SPICE suffixes") {
  CHECK(parse_length("0.74u", "t") == 740);
  CHECK(parse_length("740n", "t") == 740);
  CHECK(parse_length("1.12e-6", "t") == 1120);
  CHECK_THROWS(parse_length("0.74x", "t"));
  CHECK_THROWS(parse_length("w", "t"));
}

TEST_CASE("bad schematics are refused with the cause") {
  auto unknown = write_temp("hr_unknown.cdl", ".SUBCKT c A VSS\nMN1 A A VSS VSS sg13_xx_nmos w=1u l=0.13u\n.ENDS\n");
  CHECK_THROWS_WITH(read_cdl(unknown), ContainsSubstring("unknown model sg13_xx_nmos"));
  auto no_w = write_temp("hr_no_w.cdl", ".SUBCKT c A VSS\nMN1 A A VSS VSS sg13_lv_nmos l=0.13u\n.ENDS\n");
  CHECK_THROWS_WITH(read_cdl(no_w), ContainsSubstring("no w="));
  auto multiplier = write_temp("hr_m.cdl", ".SUBCKT c A VSS\nMN1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u m=2\n.ENDS\n");
  CHECK_THROWS_WITH(read_cdl(multiplier), ContainsSubstring("m=2"));
  auto open = write_temp("hr_open.cdl", ".SUBCKT c A VSS\nMN1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n");
  CHECK_THROWS_WITH(read_cdl(open), ContainsSubstring("no .ENDS"));
  CHECK_THROWS_WITH(read_cdl("/nonexistent/x.cdl"), ContainsSubstring("cannot read"));
}

TEST_CASE("continuation lines join the device card") {
  auto path = write_temp("hr_cont.cdl", ".SUBCKT c A VSS\nMN1 A A VSS VSS sg13_lv_nmos\n+ w=0.5u l=0.13u\n.ENDS\n");
  auto s = read_subckt(path, "c");
  CHECK(s.device("MN1").w == 500);
}
