#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "netlist/cdl.hpp"
#include "study/bridge.hpp"
#include "study/bridge_doc.hpp"
#include "study/faults.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;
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

// bridging-doc on written records

static const std::string paper_fixture = source + "/tests/fixtures/paper_bridging.toml";

static nlohmann::json edge(const std::string &below, const std::string &above, double low, double high) {
  return {{"below", below}, {"above", above}, {"low_ohms", low}, {"high_ohms", high}};
}

// a record as hrcells bridge writes it: Q to VSS detected to 3.4 kOhm, escaping to 5.23 kOhm, then
// code-disjoint, and the supply short left out
static nlohmann::json bridge_record(const std::string &corner, int steps) {
  const double r = std::pow(10.0, std::ldexp(1.0, -steps));
  const double detected = 3401.6, escape_low = detected * r, escape_high = 4870, disjoint = escape_high * r;
  nlohmann::json q_vss = {
      {"a", "Q"},
      {"b", "VSS"},
      {"sites", {"nm1 drain-source"}},
      {"rows", {"nm drain-source"}},
      {"outcome", "threshold"},
      {"threshold_ohms", detected},
      {"above", "escape"},
      {"monotonic", true},
      {"edges", {edge("detected", "escape", detected, escape_low), edge("escape", "undetected but code-disjoint", escape_high, disjoint)}},
      {"escapes", {{{"from", edge("detected", "escape", detected, escape_low)},
                    {"to", edge("escape", "undetected but code-disjoint", escape_high, disjoint)},
                    {"low_ohms", escape_low},
                    {"high_ohms", escape_high}}}},
      {"points", {{{"ohms", detected}, {"class", "detected"}, {"pattern", "0,0"}},
                  {{"ohms", escape_low}, {"class", "escape"}, {"pattern", ""}},
                  {{"ohms", escape_high}, {"class", "escape"}, {"pattern", ""}},
                  {{"ohms", disjoint}, {"class", "undetected but code-disjoint"}, {"pattern", ""}}}}};
  nlohmann::json supplies = {{"a", "VDD"}, {"b", "VSS"}, {"sites", {"pmm gate-source"}}, {"rows", {"pmm gate-source"}},
                             {"left_out", "a short between the supplies, which no checker can flag"}};
  return {{"generator", "hrcells bridge"},
          {"cell", "hr_chk1of4_x1"},
          {"corner", corner},
          {"command", "hrcells bridge --cell hr_chk1of4_x1 --corner " + corner},
          {"drivers", "sg13g2_inv_1"},
          {"band", {{"vil", 0.4}, {"vih", 0.8}}},
          {"without_bridge", "detected"},
          {"steps", steps},
          {"resolution", {{"steps", steps}, {"bracket_ratio", std::pow(10.0, std::ldexp(1.0, -steps))}}},
          {"pairs", {q_vss, supplies}}};
}

static std::string write_run(const std::string &name, const nlohmann::json &record) {
  const fs::path folder = fs::temp_directory_path() / "hrcells_bridging_doc" / name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::ofstream(folder / "bridge.json") << record.dump(1) << "\n";
  return folder.string();
}

static std::string refusal(const std::vector<std::string> &runs) {
  try {
    bridging_doc(runs, paper_fixture);
  } catch (const Error &e) {
    return e.what();
  }
  return "accepted";
}

TEST_CASE("bridging-doc gives every edge as a bracket and states the resolution") {
  const auto doc = bridging_doc({write_run("typ", bridge_record("typ_1p20V_25C", 5))}, paper_fixture);
  CHECK_THAT(doc, ContainsSubstring("The bisection stops when the upper end is at most 10^(1/32) times the lower one "
                                    "(7.5% above it), which takes 5 steps from a decade."));
  CHECK_THAT(doc, ContainsSubstring("| Q to VSS | nm drain-source | 16 kOhm | 3.4 to 3.66 kOhm | escape | "
                                    "3.4 to 3.66 kOhm | 4.87 to 5.23 kOhm |"));
  CHECK_THAT(doc, ContainsSubstring("| VDD to VSS | pmm gate-source | none | left out | | | |"));
}

TEST_CASE("bridging-doc states the coarsest resolution of runs given in either order") {
  const auto fine = write_run("fine", bridge_record("slow_1p08V_125C", 6));
  const auto coarse = write_run("coarse", bridge_record("typ_1p20V_25C", 5));
  for (const auto &runs : {std::vector<std::string>{fine, coarse}, std::vector<std::string>{coarse, fine}}) {
    const auto doc = bridging_doc(runs, paper_fixture);
    CHECK_THAT(doc, ContainsSubstring("at most 10^(1/32) times the lower one (7.5% above it), which takes 5 steps"));
    CHECK_THAT(doc, ContainsSubstring("## hr_chk1of4_x1 at slow_1p08V_125C"));
    CHECK_THAT(doc, ContainsSubstring("## hr_chk1of4_x1 at typ_1p20V_25C"));
  }
}

TEST_CASE("bridging-doc refuses a run given twice") {
  const auto typ = write_run("twice_typ", bridge_record("typ_1p20V_25C", 5));
  const auto copy = write_run("twice_copy", bridge_record("typ_1p20V_25C", 5));
  const auto slow = write_run("twice_slow", bridge_record("slow_1p08V_125C", 5));
  CHECK(refusal({typ, slow}) == "accepted");
  CHECK(refusal({typ, slow, typ}) == "bridging-doc: run folder " + typ + " is given twice");
  CHECK(refusal({typ, typ + "/../twice_typ/"}) ==
        "bridging-doc: run folder " + typ + "/../twice_typ/ is given twice (also as " + typ + ")");
  CHECK(refusal({typ, copy}) ==
        "bridging-doc: runs " + typ + " and " + copy + " are both hr_chk1of4_x1 at typ_1p20V_25C, so the document would hold that run twice");
}

TEST_CASE("bridging-doc refuses a missing or garbled record") {
  const auto base = bridge_record("typ_1p20V_25C", 5);
  auto changed = [&](const std::function<void(nlohmann::json &)> &edit) {
    auto record = base;
    edit(record);
    return refusal({write_run("garbled", record)});
  };

  CHECK_THAT(refusal({(fs::temp_directory_path() / "hrcells_bridging_doc" / "none").string()}),
             ContainsSubstring("no bridge.json in"));
  CHECK_THAT(changed([](auto &r) { r.erase("resolution"); }), ContainsSubstring("has no resolution"));
  CHECK_THAT(changed([](auto &r) { r["resolution"] = {{"steps", 0}, {"bracket_ratio", 10.0}}; }),
             ContainsSubstring("resolution.steps is 0, outside 5 to 20"));
  CHECK_THAT(changed([](auto &r) { r["resolution"]["bracket_ratio"] = 1.2; }),
             ContainsSubstring("resolution.bracket_ratio is not 10^(2^-steps)"));
  CHECK_THAT(changed([](auto &r) { r["resolution"]["steps"] = "5"; }),
             ContainsSubstring("resolution.steps is not a whole number"));
  CHECK_THAT(changed([](auto &r) { r["pairs"][0].erase("edges"); }), ContainsSubstring("pairs[0] has no edges"));
  CHECK_THAT(changed([](auto &r) { r["pairs"][0].erase("escapes"); }), ContainsSubstring("pairs[0] has no escapes"));
  CHECK_THAT(changed([](auto &r) { r["pairs"][0]["edges"][0]["low_ohms"] = "3401"; }),
             ContainsSubstring("edges[0]: low_ohms is not a resistance above 0"));
  CHECK_THAT(changed([](auto &r) { r["pairs"][0]["edges"][0]["below"] = "found"; }),
             ContainsSubstring("edges[0]: below 'found' is no fault class"));
  CHECK_THAT(changed([](auto &r) { r["pairs"][0]["edges"][0]["above"] = "detected"; }),
             ContainsSubstring("edges[0] has the same class on both sides"));
  CHECK_THAT(changed([](auto &r) { r["pairs"][0]["edges"][1]["high_ohms"] = 10000; }),
             ContainsSubstring("is wider than the record's bracket ratio"));
  CHECK_THAT(changed([](auto &r) { r["pairs"][0]["escapes"][0]["to"]["high_ohms"] = 1e4; }),
             ContainsSubstring("escapes[0].to: bracket"));
  CHECK_THAT(changed([](auto &r) { r["pairs"][0]["escapes"][0]["from"] = edge("detected", "undetected but code-disjoint", 3401.6, 3500); }),
             ContainsSubstring("escapes[0]: an end is no edge of an escape range"));
  CHECK_THAT(changed([](auto &r) { r["pairs"][0]["outcome"] = "found"; }),
             ContainsSubstring("outcome 'found' is not one that hrcells bridge writes"));
  CHECK_THAT(changed([](auto &r) { r["pairs"][0]["monotonic"] = "yes"; }),
             ContainsSubstring("monotonic is not true or false"));
}
