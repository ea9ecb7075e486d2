#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <filesystem>
#include <limits>

#include "geom/geom.hpp"
#include "study/report.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

static std::string refusal(const nlohmann::json &record, const std::string &key) {
  try {
    record_figure(record, key, "m.json");
  } catch (const Error &e) {
    return e.what();
  }
  return "accepted";
}

TEST_CASE("a figure is read from a dotted key") {
  const nlohmann::json record = {{"delay", {{"worst_ps", 41.2}}}, {"transistors", 8}};
  CHECK(record_figure(record, "delay.worst_ps", "m.json") == 41.2);
  CHECK(record_figure(record, "transistors", "m.json") == 8);
}

TEST_CASE("a missing, garbled or infinite figure is refused with its record and field") {
  const double nan = std::numeric_limits<double>::quiet_NaN(), inf = std::numeric_limits<double>::infinity();
  CHECK(refusal({{"delay", {{"arcs", 1}}}}, "delay.worst_ps") == "m.json: delay.worst_ps is missing");
  CHECK(refusal({{"area_um2", 1}}, "delay.worst_ps") == "m.json: delay.worst_ps is missing");
  CHECK(refusal({{"delay", 3}}, "delay.worst_ps") == "m.json: delay.worst_ps is missing");
  CHECK(refusal({{"area_um2", "12.7"}}, "area_um2") == "m.json: area_um2 is not a number");
  CHECK(refusal({{"area_um2", nullptr}}, "area_um2") == "m.json: area_um2 is not a number");
  CHECK(refusal({{"area_um2", true}}, "area_um2") == "m.json: area_um2 is not a number");
  CHECK(refusal({{"area_um2", nan}}, "area_um2") == "m.json: area_um2 is not finite");
  CHECK(refusal({{"area_um2", -inf}}, "area_um2") == "m.json: area_um2 is not finite");
}

TEST_CASE("the smaller of two figures is better, in both orders") {
  CHECK(better(10, 20) == Pick::first);
  CHECK(better(20, 10) == Pick::second);
  CHECK(better(1e-6, 300) == Pick::first);
  CHECK(better(300, 1e-6) == Pick::second);
  CHECK(better(15, 15) == Pick::neither);
}

static ChargeRange range(const nlohmann::json &least) { return charge_range(least, 0.1, 1000, "q.json"); }

TEST_CASE("a least charge is known exactly, above the ceiling or below the floor") {
  auto exact = range({{"outcome", "critical"}, {"critical_fc", 68.5}, {"node", "Y"}, {"state", "w2_clk0"}});
  CHECK(exact.low_fc == 68.5);
  CHECK(exact.high_fc == 68.5);
  auto high = range({{"outcome", "not upset"}});
  CHECK(high.low_fc == 1000);
  CHECK(std::isinf(high.high_fc));
  auto low = range({{"outcome", "upset at the floor"}, {"node", "Y"}, {"state", "w0_clk0"}});
  CHECK(low.low_fc == 0);
  CHECK(low.high_fc == 0.1);
}

TEST_CASE("a garbled least charge is refused with its record") {
  CHECK_THROWS_WITH(range({{"outcome", "critical"}, {"critical_fc", "68 fC"}}),
                    "q.json cell_least.half: critical_fc is not a number");
  CHECK_THROWS_WITH(range({{"outcome", "critical"}}), "q.json cell_least.half: critical_fc is missing");
  CHECK_THROWS_WITH(range({{"outcome", "critical"}, {"critical_fc", 0}}), "q.json cell_least.half: critical_fc is not above 0");
  CHECK_THROWS_WITH(range({{"outcome", "upset"}}), ContainsSubstring("outcome 'upset' is not one that hrcells qcrit writes"));
  CHECK_THROWS_WITH(range({{"critical_fc", 12.0}}), "q.json cell_least.half: outcome is missing");
}

TEST_CASE("the larger least charge is picked in both orders") {
  const ChargeRange small{17.9, 17.9}, large{68.5, 68.5}, not_upset{1000, std::numeric_limits<double>::infinity()},
      at_floor{0, 0.1};
  CHECK(larger_charge(large, small) == Pick::first);
  CHECK(larger_charge(small, large) == Pick::second);
  CHECK(larger_charge(not_upset, large) == Pick::first);
  CHECK(larger_charge(large, not_upset) == Pick::second);
  CHECK(larger_charge(at_floor, small) == Pick::second);
  CHECK(larger_charge(small, at_floor) == Pick::first);
  CHECK(larger_charge(small, small) == Pick::neither);
  CHECK(larger_charge(not_upset, not_upset) == Pick::neither);
}

TEST_CASE("an empty study stops the report at its first record") {
  const auto root = fs::temp_directory_path() / "hrcells_report_empty";
  fs::remove_all(root);
  fs::create_directories(root);
  ReportOptions options;
  options.study = root.string();
  options.out = (root / "comparison.md").string();
  CHECK_THROWS_WITH(comparison_report(options),
                    "missing record " + (root / "compose" / "hr_maj3_x1" / "composition.json").string() +
                        " (hrcells compose writes it)");
}
