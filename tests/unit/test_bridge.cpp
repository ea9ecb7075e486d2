#include <catch2/catch_test_macros.hpp>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "netlist/cdl.hpp"
#include "study/bridge.hpp"
#include "study/faults.hpp"

using namespace hr;
namespace fs = std::filesystem;

static const std::string source = HRCELLS_SOURCE_DIR;

// the bench as hrcells bridge builds it, on the built netlist; a missing netlist fails the test
static CheckerBench bench_of(const std::string &cell) {
  const char *pdk = std::getenv("PDK_ROOT");
  FaultOptions options;
  options.cell = cell;
  options.cells_dir = source + "/cells";
  options.kit_root = (fs::path(pdk && *pdk ? pdk : "/opt/pdk") / "ihp-sg13g2").string();
  options.devices = kit_device_table(options.kit_root);
  options.corner = "typ_1p20V_25C";
  options.spec = source + "/signoff/hrcells.limits.toml";
  options.netlist = source + "/build/extracted/" + cell + ".spice";
  options.dir = (fs::temp_directory_path() / ("hrcells_bridge_pairs_" + cell)).string();
  INFO("extracted netlist " << options.netlist << " (run signoff extract or copy build/extracted)");
  REQUIRE(fs::is_regular_file(options.netlist));
  return prepare_checker(options, "bridge");
}

struct Expected {
  std::string a, b;
  std::vector<std::string> rows;
  bool supply_short = false;
};

// every pair of a single-output 4-input checker in the order of bridge_pairs
static const std::vector<Expected> expected_pairs = {
    {"Q", "VSS", {"nm drain-source", "pmm gate-drain"}},
    {"X1", "Q", {"nm gate-drain"}},
    {"X1", "VSS", {"nm gate-source"}},
    {"X2", "Q", {"nm gate-drain"}},
    {"X2", "VSS", {"nm gate-source"}},
    {"X3", "Q", {"nm gate-drain"}},
    {"X3", "VSS", {"nm gate-source"}},
    {"X4", "Q", {"nm gate-drain"}},
    {"X4", "VSS", {"nm gate-source"}},
    {"Q", "VDD", {"pmm drain-source", "pm1 drain-source"}},
    {"VDD", "VSS", {"pmm gate-source"}, true},
    {"CLK", "Q", {"pm1 gate-drain"}},
    {"CLK", "VDD", {"pm1 gate-source"}},
    {"X1", "X2", {}},
    {"X1", "X3", {}},
    {"X1", "X4", {}},
    {"X1", "CLK", {}},
    {"X2", "X3", {}},
    {"X2", "X4", {}},
    {"X2", "CLK", {}},
    {"X3", "X4", {}},
    {"X3", "CLK", {}},
    {"X4", "CLK", {}},
};

static std::string listed(const std::vector<NetPair> &pairs) {
  std::string text;
  for (const auto &p : pairs) text += p.a + "-" + p.b + " ";
  return text;
}

static void check_pairs(const std::string &cell) {
  const auto pairs = bridge_pairs(bench_of(cell));
  INFO(cell << " pairs: " << listed(pairs));
  REQUIRE(pairs.size() == expected_pairs.size());
  for (std::size_t i = 0; i < pairs.size(); ++i) {
    const auto &got = pairs[i];
    const auto &want = expected_pairs[i];
    INFO("pair " << i << ": " << got.a << "-" << got.b);
    CHECK(got.a == want.a);
    CHECK(got.b == want.b);
    CHECK(got.rows == want.rows);
    CHECK_FALSE(got.sites.empty());
    if (want.supply_short)
      CHECK(got.left_out == "a short between the supplies, which no checker can flag");
    else
      CHECK(got.left_out.empty());
  }

  // input pairs carry one site each and no row
  for (std::size_t i = 13; i < pairs.size(); ++i)
    CHECK(pairs[i].sites == std::vector<std::string>{"inputs " + pairs[i].a + " and " + pairs[i].b});
}

TEST_CASE("bridge pairs of the extracted hr_chk1of4_x1 are the 23 distinct net pairs with their Table II rows") {
  check_pairs("hr_chk1of4_x1");

  // Q-VSS gathers every nm drain-source and the pmm gate, and Q-VDD both PMOS channels
  const auto pairs = bridge_pairs(bench_of("hr_chk1of4_x1"));
  REQUIRE(pairs.size() == 23);
  CHECK(pairs[0].sites == std::vector<std::string>{"nm1 drain-source", "nm2 drain-source", "nm3 drain-source",
                                                   "nm4 drain-source", "pmm gate-drain"});
  CHECK(pairs[1].sites == std::vector<std::string>{"nm1 gate-drain"});
  CHECK(pairs[8].sites == std::vector<std::string>{"nm4 gate-source"});
  CHECK(pairs[9].sites == std::vector<std::string>{"pmm drain-source", "pm1 drain-source"});
  CHECK(pairs[10].sites == std::vector<std::string>{"pmm gate-source"});
  CHECK(pairs[11].sites == std::vector<std::string>{"pm1 gate-drain"});
  CHECK(pairs[12].sites == std::vector<std::string>{"pm1 gate-source"});
}

TEST_CASE("bridge pairs of the extracted hr_chk2of4_x1 are the same 23 net pairs and rows") {
  check_pairs("hr_chk2of4_x1");
}
