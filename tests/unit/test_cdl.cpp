#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <filesystem>
#include <fstream>

#include "netlist/cdl.hpp"
#include "unit/common.hpp"

using namespace hr;
using Catch::Approx;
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
  CHECK(parse_length("0.00074m", "t") == 740);
  CHECK_THROWS(parse_length("0.74x", "t"));
  CHECK_THROWS(parse_length("w", "t"));
  CHECK_THROWS_WITH(parse_length("0.1#3u", "cell.cdl:4"), ContainsSubstring("cell.cdl:4: cannot read length '0.1#3u'"));
  CHECK_THROWS_WITH(parse_length("-0.74u", "t"), ContainsSubstring("not positive"));
}

TEST_CASE("a SPICE number has at most one scale factor and nothing after it") {
  CHECK(*spice_number("6.875e-17") == Approx(6.875e-17));
  CHECK(*spice_number("0.1596p") == Approx(0.1596e-12));
  CHECK(*spice_number("2MEG") == Approx(2e6));
  CHECK(*spice_number("1.5k") == Approx(1500));
  CHECK(*spice_number("4f") == Approx(4e-15));
  CHECK(*spice_number("3a") == Approx(3e-18));
  CHECK(*spice_number("1mil") == Approx(25.4e-6));
  CHECK(*spice_number(".5") == Approx(0.5));
  CHECK(*spice_number("-2") == Approx(-2));
  CHECK(*spice_number("0") == 0);
  for (const std::string bad : {"0.1#3u", "0.82um", "1k5", "6.9e-17x", "1uu", "1e", "u", "", " 1", "1 ", "1..2",
                                "inf", "nan", "0x10", "1e999", "{w}", "1,5"})
    CHECK_FALSE(spice_number(bad));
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

TEST_CASE("two devices of one name are refused with both lines") {
  auto twice = write_temp("hr_twice.cdl", ".SUBCKT c A VSS\nMN1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                                          "MN2 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n"
                                          "mn1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n");
  CHECK_THROWS_WITH(read_cdl(twice), ContainsSubstring("hr_twice.cdl:4: device mn1 is already defined at ") &&
                                         ContainsSubstring("hr_twice.cdl:2"));
  auto apart = write_temp("hr_apart.cdl", ".SUBCKT c A VSS\nMN1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n"
                                          ".SUBCKT d A VSS\nMN1 A A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ENDS\n");
  CHECK(read_cdl(apart).size() == 2);
}

TEST_CASE("continuation lines join the device card") {
  auto path = write_temp("hr_cont.cdl", ".SUBCKT c A VSS\nMN1 A A VSS VSS sg13_lv_nmos\n+ w=0.5u l=0.13u\n.ENDS\n");
  auto s = read_subckt(path, "c");
  CHECK(s.device("MN1").w == 500);
}

// the kit's device limits

static Subckt one_device(const std::string &model, const std::string &w, const std::string &l) {
  auto path = write_temp("hrcells_range.cdl", ".SUBCKT r D G S B\nM1 D G S B " + model + " w=" + w + " l=" + l + "\n.ENDS\n");
  return read_subckt(path, "r");
}

TEST_CASE("device sizes inside the kit's range pass and just past each limit fail") {
  const auto &ranges = test_kit().devices;
  // sg13_lv_nmos: 0.15 to 10 um wide, 0.13 to 10 um long
  CHECK_NOTHROW(check_device_sizes(one_device("sg13_lv_nmos", "0.15u", "0.13u"), ranges));
  CHECK_NOTHROW(check_device_sizes(one_device("sg13_lv_nmos", "10u", "10u"), ranges));
  CHECK_THROWS_WITH(check_device_sizes(one_device("sg13_lv_nmos", "0.145u", "0.13u"), ranges),
                    ContainsSubstring("device M1 has w = 0.145 um, outside the 0.15 to 10 um"));
  CHECK_THROWS_WITH(check_device_sizes(one_device("sg13_lv_nmos", "10.005u", "0.13u"), ranges),
                    ContainsSubstring("w = 10.005 um"));
  CHECK_THROWS_WITH(check_device_sizes(one_device("sg13_lv_pmos", "1u", "0.125u"), ranges),
                    ContainsSubstring("l = 0.125 um, outside the 0.13 to 10 um"));
  CHECK_THROWS_WITH(check_device_sizes(one_device("sg13_lv_pmos", "1u", "10.005u"), ranges),
                    ContainsSubstring("l = 10.005 um"));
  // the thick-oxide devices have their own, longer least length
  CHECK_NOTHROW(check_device_sizes(one_device("sg13_hv_nmos", "0.30u", "0.45u"), ranges));
  CHECK_THROWS_WITH(check_device_sizes(one_device("sg13_hv_nmos", "0.30u", "0.44u"), ranges),
                    ContainsSubstring("sg13_hv_nmos"));
}

TEST_CASE("a width without a unit is refused with the device and its line") {
  auto s = one_device("sg13_lv_nmos", "0.60", "0.13u");
  CHECK_THROWS_WITH(check_device_sizes(s, test_kit().devices),
                    ContainsSubstring("hrcells_range.cdl:2: device M1 has w = 600000 um") &&
                        ContainsSubstring("without a unit is in metres"));
}

TEST_CASE("a missing, garbled or short device table is refused") {
  CHECK_THROWS_WITH(read_device_ranges("/nonexistent/sg13g2_tech.json"), ContainsSubstring("cannot read"));
  CHECK_THROWS_WITH(read_device_ranges(write_temp("hrcells_tech_garbled.json", "{\"techParams\": {")),
                    ContainsSubstring("not valid JSON"));
  CHECK_THROWS_WITH(read_device_ranges(write_temp("hrcells_tech_short.json",
                                                  "{\"techParams\": {\"nmos_minW\": \"0.15u\"}}")),
                    ContainsSubstring("nmos_maxW"));
  CHECK_THROWS_WITH(read_device_ranges(write_temp("hrcells_tech_words.json", "{\"techParams\": {\"nmos_minW\": "
                                                                             "\"small\"}}")),
                    ContainsSubstring("small"));
}
