#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <functional>

#include "geom/geom.hpp"
#include "study/qcrit.hpp"
#include "study/strike.hpp"

using namespace hr;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

static const double floor_c = 0.1e-15, ceiling_c = 1000e-15;

// the runner's loop for one search against a response
static ChargeSearch search(const std::function<bool(double)> &upsets, int steps, std::vector<double> *charges = nullptr) {
  ChargeSearch s(floor_c, ceiling_c, steps);
  while (!s.done()) {
    const double q = s.next();
    if (charges) charges->push_back(q);
    s.update(q, upsets(q));
  }
  return s;
}

TEST_CASE("the pulse carries its amplitude times fall less rise") {
  Pulse pulse;
  CHECK(pulse.rise_s == 20e-12);
  CHECK(pulse.fall_s == 500e-12);
  CHECK(pulse.amplitude(48e-15) == Approx(1e-4));
  CHECK(pulse.stop_s() == Approx(3.1e-9));
  Pulse wrong;
  wrong.rise_s = wrong.fall_s;
  CHECK_THROWS_WITH(wrong.amplitude(1e-15), ContainsSubstring("0 < rise < fall"));
}

TEST_CASE("the strike source is an EXP source from ground into the node with equal delays") {
  Pulse pulse;
  CHECK(strike_source("3", "xcell.yb", pulse) == "Istrike_3 0 xcell.yb EXP(0 0 1e-10 2e-11 1e-10 5e-10)");
  CHECK(strike_alter("3", "$&amp", pulse) == "alter @istrike_3[exp] = [ 0 $&amp 1e-10 2e-11 1e-10 5e-10 ]");
}

TEST_CASE("a step response at 67 fC is found within one bisection step after ten steps") {
  std::vector<double> charges;
  auto s = search([](double q) { return q >= 67e-15; }, 10, &charges);
  REQUIRE(s.outcome() == ChargeSearch::Outcome::critical);
  const double step = std::pow(ceiling_c / floor_c, 1.0 / 1024);
  CHECK(s.critical() >= 67e-15);
  CHECK(s.critical() <= 67e-15 * step);
  CHECK(s.safe() < 67e-15);
  CHECK(s.critical() / s.safe() == Approx(step));
  // the ceiling, then ten midpoints
  REQUIRE(charges.size() == 11);
  CHECK(charges[0] == ceiling_c);
  CHECK(charges[1] == Approx(1e-14));
  CHECK(s.runs() == 11);
}

TEST_CASE("a node that no charge up to the ceiling upsets is not upset, never the ceiling") {
  std::vector<double> charges;
  auto s = search([](double) { return false; }, 10, &charges);
  CHECK(s.outcome() == ChargeSearch::Outcome::not_upset);
  CHECK(charges == std::vector<double>{ceiling_c});
  CHECK_THROWS_WITH(s.critical(), ContainsSubstring("not upset"));
}

TEST_CASE("a response just below the ceiling is critical and one just above is not upset") {
  auto below = search([](double q) { return q >= 0.999 * ceiling_c; }, 10);
  REQUIRE(below.outcome() == ChargeSearch::Outcome::critical);
  CHECK(below.critical() == ceiling_c);
  auto above = search([](double q) { return q >= 1.001 * ceiling_c; }, 10);
  CHECK(above.outcome() == ChargeSearch::Outcome::not_upset);
}

TEST_CASE("a cell upset at every charge is tried at the floor and reported as upset there") {
  std::vector<double> charges;
  auto s = search([](double) { return true; }, 10, &charges);
  CHECK(s.outcome() == ChargeSearch::Outcome::at_floor);
  CHECK(charges.back() == floor_c);
  CHECK(charges.size() == 12);
  CHECK_THROWS(s.critical());
}

TEST_CASE("a response just above the floor is critical after the floor run") {
  auto s = search([](double q) { return q >= 1.001 * floor_c; }, 10);
  REQUIRE(s.outcome() == ChargeSearch::Outcome::critical);
  CHECK(s.critical() > floor_c);
  CHECK(s.runs() == 12);
}

TEST_CASE("a search that starts from a known safe charge and an upset ceiling bisects between them") {
  ChargeSearch s(floor_c, ceiling_c, 2, 100e-15, Upset::yes);
  REQUIRE_FALSE(s.done());
  CHECK(s.next() == Approx(std::sqrt(100e-15 * ceiling_c)));
  s.update(s.next(), true);
  s.update(s.next(), false);
  CHECK(s.done());
  CHECK(s.runs() == 2);
  CHECK(s.outcome() == ChargeSearch::Outcome::critical);
  CHECK_THROWS_WITH(ChargeSearch(floor_c, ceiling_c, 2, 2 * ceiling_c, Upset::yes), ContainsSubstring("outside"));
}

TEST_CASE("a search refuses a result for a charge it did not ask for, and a run after it is done") {
  ChargeSearch s(floor_c, ceiling_c, 3);
  CHECK_THROWS_WITH(s.update(0.5 * ceiling_c, true), ContainsSubstring("asked for 1000 fC"));
  s.update(ceiling_c, false);
  CHECK(s.done());
  CHECK_THROWS_WITH(s.next(), ContainsSubstring("done"));
  CHECK_THROWS(ChargeSearch(0, ceiling_c, 3));
  CHECK_THROWS(ChargeSearch(floor_c, floor_c, 3));
  CHECK_THROWS(ChargeSearch(floor_c, ceiling_c, -1));
}

TEST_CASE("ten steps from 0.1 fC to 1000 fC reach the stated 0.9% and nine do not") {
  const double ratio = ceiling_c / floor_c;
  CHECK(steps_for_resolution(floor_c, ceiling_c) == 10);
  CHECK(within_resolution(floor_c, floor_c * std::pow(ratio, 1.0 / 1024)));
  CHECK_FALSE(within_resolution(floor_c, floor_c * std::pow(ratio, 1.0 / 512)));
  // a narrower span needs fewer steps: 150 fC to 1000 fC in eight
  CHECK(steps_for_resolution(150e-15, ceiling_c) == 8);
  CHECK(within_resolution(67e-15, 67e-15 * 1.0094));
  CHECK_FALSE(within_resolution(67e-15, 67e-15 * 1.0096));
  CHECK_FALSE(within_resolution(67e-15, 66e-15));
  CHECK_FALSE(within_resolution(0, 1e-15));
  CHECK(resolution_text() == "0.9%");
}

TEST_CASE("a search of too few steps gives no critical charge, and none from the ceiling at zero steps") {
  auto nine = search([](double q) { return q >= 67e-15; }, 9);
  REQUIRE(nine.outcome() == ChargeSearch::Outcome::critical);
  CHECK_THROWS_WITH(nine.critical(), ContainsSubstring("wider than the stated 0.9% resolution"));
  auto none = search([](double q) { return q >= 67e-15; }, 0);
  REQUIRE(none.outcome() == ChargeSearch::Outcome::critical);
  CHECK_THROWS_WITH(none.critical(), ContainsSubstring("between 0.1 fC and 1000 fC"));
  auto ten = search([](double q) { return q >= 67e-15; }, 10);
  CHECK(ten.critical() >= 67e-15);
}

TEST_CASE("an output level gives its value only at full swing or inside the stated swing") {
  const auto full = full_swing(1.2);
  CHECK(full.low == Approx(0.12));
  CHECK(full.high == Approx(1.08));
  CHECK(level_fault(1.2, true, full).empty());
  CHECK(level_fault(0.0, false, full).empty());
  CHECK(level_fault(0.843, true, full) ==
        "0.843 V, where the function gives 1 and full swing puts it at or above 1.080 V");
  CHECK(level_fault(0.0, true, full) == "0.000 V, where the function gives 1 and full swing puts it at or above 1.080 V");
  CHECK(level_fault(0.2, false, full) == "0.200 V, where the function gives 0 and full swing puts it at or below 0.120 V");
  CHECK_FALSE(level_fault(std::nan(""), false, full).empty());

  Threshold threshold;
  threshold.swing_low = 0.31;
  threshold.swing_high = 0.81;
  const auto stated = stated_swing(threshold);
  CHECK(level_fault(0.305, false, stated).empty());
  CHECK(level_fault(0.855, true, stated).empty());
  CHECK(level_fault(0.35, false, stated) ==
        "0.350 V, where the function gives 0 and the stated swing puts it at or below 0.310 V");
  CHECK_FALSE(level_fault(0.80, true, stated).empty());
  CHECK_FALSE(level_fault(0.0, true, stated).empty());
}

static StrikeResult strike(const std::string &node, ChargeSearch::Outcome outcome, double critical_fc) {
  return {node, "000", {{"50%", 0.6, outcome, critical_fc * 1e-15, 11}}};
}

TEST_CASE("the least strike is found with unequal charges in both orders") {
  const auto c = ChargeSearch::Outcome::critical;
  CHECK(least_strike({strike("n1", c, 66.7), strike("yb", c, 67.9)}, 0) == 0);
  CHECK(least_strike({strike("yb", c, 67.9), strike("n1", c, 66.7)}, 0) == 1);
}

TEST_CASE("the least strike passes by strikes that are not upset and ranks one upset at the floor first") {
  const auto c = ChargeSearch::Outcome::critical;
  const auto none = ChargeSearch::Outcome::not_upset, low = ChargeSearch::Outcome::at_floor;
  CHECK(least_strike({strike("n1", none, 0), strike("yb", c, 67.9)}, 0) == 1);
  CHECK(least_strike({strike("yb", c, 67.9), strike("n1", none, 0)}, 0) == 0);
  CHECK(least_strike({strike("yb", c, 67.9), strike("n1", low, 0)}, 0) == 1);
  CHECK(least_strike({strike("n1", none, 0), strike("n2", none, 0)}, 0) == -1);
  CHECK(least_strike({}, 0) == -1);
}

TEST_CASE("a static cell holds every input word and a ratioed cell its weights with CLK") {
  auto words = cell_states({"A", "B", "C"}, 0);
  REQUIRE(words.size() == 8);
  CHECK(words[5].name == "101");
  CHECK(words[5].text == "A=1 B=0 C=1");
  CHECK(words[5].levels == std::vector<bool>{true, false, true});

  auto weights = cell_states({"X1", "X2", "X3", "X4", "CLK"}, 4);
  REQUIRE(weights.size() == 10);
  CHECK(weights[2].name == "w2_clk0");
  CHECK(weights[2].text == "W=2 CLK=0");
  CHECK(weights[2].levels == std::vector<bool>{true, true, false, false, false});
  CHECK(weights[9].name == "w4_clk1");
  CHECK(weights[9].levels == std::vector<bool>{true, true, true, true, true});

  CHECK_THROWS_WITH(cell_states({"X1", "X2", "CLK"}, 3), ContainsSubstring("its clock"));
  CHECK_THROWS_WITH(cell_states({}, 0), ContainsSubstring("1 to 12 inputs"));
}

TEST_CASE("charges read in fC with four digits") {
  CHECK(charge_text(67.9253e-15) == "67.93 fC");
  CHECK(charge_text(1e-12) == "1000 fC");
}
