#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <functional>
#include <limits>

#include "geom/geom.hpp"
#include "study/sweep.hpp"

using namespace hr;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

using Curve = std::function<FaultClass(double)>;

// the runner's loop for one bridge, with the count of bisection runs
struct Run {
  SweepSummary summary;
  int bisections = 0;
  bool done_at_once = false;
};

static Run run(const Curve &curve, int steps) {
  std::vector<SweepPoint> points;
  for (double ohms : grid_ohms()) points.push_back({ohms, curve(ohms)});
  Bisection bisection(points, steps);
  Run result;
  result.done_at_once = bisection.done();
  while (!bisection.done()) {
    const double ohms = bisection.next();
    SweepPoint point{ohms, curve(ohms)};
    bisection.update(point);
    points.push_back(point);
    ++result.bisections;
  }
  result.summary = summarize(points);
  return result;
}

static const double step_ratio = std::pow(10.0, 1.0 / 32);  // one decade after 5 halvings in log R

static SweepPoint point(double ohms, FaultClass fault_class) { return {ohms, fault_class}; }

TEST_CASE("the grid is one point per decade from 1 Ohm to 1 MOhm") {
  CHECK(grid_ohms() == std::vector<double>{1, 10, 100, 1e3, 1e4, 1e5, 1e6});
}

TEST_CASE("a bridge detected below 3.3 kOhm has its threshold within one bisection step") {
  auto result = run([](double r) { return r < 3300 ? FaultClass::detected : FaultClass::code_disjoint; }, 5);
  const auto &s = result.summary;
  CHECK(result.bisections == 5);
  CHECK(s.outcome == "threshold");
  CHECK(s.threshold_ohms < 3300);
  CHECK(s.threshold_ohms >= Approx(3300 / step_ratio));
  CHECK(s.monotonic);
  CHECK(s.above == FaultClass::code_disjoint);
  CHECK(s.escape_low == 0);
  CHECK(s.escape_high == 0);
  REQUIRE(s.points.size() == 12);
  for (std::size_t i = 1; i < s.points.size(); ++i) CHECK(s.points[i - 1].ohms < s.points[i].ohms);
}

TEST_CASE("detected, undetected and detected again along R is not monotonic") {
  auto result = run(
      [](double r) { return r < 100 || r >= 1e4 ? FaultClass::detected : FaultClass::code_disjoint; }, 5);
  const auto &s = result.summary;
  CHECK_FALSE(s.monotonic);
  CHECK(s.outcome == "threshold");
  CHECK(s.threshold_ohms < 100);
  // the edge falls on a bisection point here, so the bound is met with equality
  CHECK(s.threshold_ohms >= Approx(100 / step_ratio));
  CHECK(s.above == FaultClass::code_disjoint);
}

TEST_CASE("a bridge detected everywhere is detected to the top") {
  auto result = run([](double) { return FaultClass::detected; }, 5);
  CHECK(result.done_at_once);
  CHECK(result.bisections == 0);
  CHECK(result.summary.outcome == "detected to the top");
  CHECK(result.summary.threshold_ohms == 1e6);
  CHECK(result.summary.monotonic);
}

TEST_CASE("a bridge never detected is not detected at 1 Ohm") {
  auto result = run([](double) { return FaultClass::code_disjoint; }, 5);
  CHECK(result.done_at_once);
  CHECK(result.summary.outcome == "not detected at 1 Ohm");
  CHECK(result.summary.threshold_ohms == 0);
  CHECK(result.summary.above == FaultClass::code_disjoint);
  CHECK(result.summary.monotonic);
}

TEST_CASE("an escape band reports its least and largest simulated escaping resistance") {
  auto result = run(
      [](double r) {
        if (r < 2e4) return FaultClass::detected;
        return r <= 2e5 ? FaultClass::escape : FaultClass::code_disjoint;
      },
      5);
  const auto &s = result.summary;
  CHECK(s.above == FaultClass::escape);
  CHECK(s.threshold_ohms < 2e4);
  CHECK(s.escape_low >= 2e4);
  CHECK(s.escape_low == Approx(s.threshold_ohms * step_ratio));
  CHECK(s.escape_high == 1e5);
  CHECK(s.monotonic);
}

TEST_CASE("the summary does not depend on the order of the points") {
  const std::vector<SweepPoint> ascending = {
      point(1, FaultClass::detected), point(10, FaultClass::escape), point(100, FaultClass::code_disjoint),
      point(1e3, FaultClass::escape), point(1e4, FaultClass::detected)};
  const std::vector<SweepPoint> descending(ascending.rbegin(), ascending.rend());
  for (const auto &points : {ascending, descending}) {
    auto s = summarize(points);
    CHECK(s.threshold_ohms == 1);
    CHECK(s.above == FaultClass::escape);
    CHECK(s.escape_low == 10);
    CHECK(s.escape_high == 1e3);
    CHECK_FALSE(s.monotonic);
    REQUIRE(s.points.size() == 5);
    CHECK(s.points.front().ohms == 1);
    CHECK(s.points.back().ohms == 1e4);
  }

  // two escaping points alone, in either order
  for (const auto &points : {std::vector<SweepPoint>{point(30, FaultClass::escape), point(700, FaultClass::escape)},
                             std::vector<SweepPoint>{point(700, FaultClass::escape), point(30, FaultClass::escape)}}) {
    auto s = summarize(points);
    CHECK(s.escape_low == 30);
    CHECK(s.escape_high == 700);
    CHECK(s.outcome == "not detected at 1 Ohm");
  }
}

TEST_CASE("the bisection starts from the grid in any order") {
  std::vector<SweepPoint> grid = {point(1e4, FaultClass::code_disjoint), point(10, FaultClass::detected),
                                  point(100, FaultClass::escape), point(1, FaultClass::detected)};
  Bisection bisection(grid, 1);
  CHECK(bisection.next() == Approx(std::sqrt(10.0 * 100)));
}

TEST_CASE("an edge just above and just below 1 kOhm after bisection") {
  // just above: every midpoint above 1 kOhm is undetected, so the grid point stays the threshold
  auto above = run([](double r) { return r <= 1e3 * (1 + 1e-9) ? FaultClass::detected : FaultClass::code_disjoint; }, 5);
  CHECK(above.summary.threshold_ohms == 1e3);
  CHECK(above.summary.points.size() == 12);

  // just below: the bracket is 100 Ohm to 1 kOhm and every midpoint is detected
  auto below = run([](double r) { return r < 1e3 * (1 - 1e-9) ? FaultClass::detected : FaultClass::code_disjoint; }, 5);
  CHECK(below.summary.threshold_ohms < 1e3);
  CHECK(below.summary.threshold_ohms == Approx(1e3 / step_ratio));
}

TEST_CASE("zero bisection steps give the threshold from the grid alone") {
  auto result = run([](double r) { return r < 3300 ? FaultClass::detected : FaultClass::code_disjoint; }, 0);
  CHECK(result.done_at_once);
  CHECK(result.summary.threshold_ohms == 1e3);
  CHECK(result.summary.points.size() == 7);
}

TEST_CASE("misuse of the sweep throws") {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  std::vector<SweepPoint> grid = {point(1, FaultClass::detected), point(10, FaultClass::code_disjoint)};

  SECTION("next and update when done") {
    Bisection bisection(grid, 1);
    bisection.update({bisection.next(), FaultClass::detected});
    REQUIRE(bisection.done());
    CHECK_THROWS_AS(bisection.next(), Error);
    CHECK_THROWS_AS(bisection.update({3, FaultClass::detected}), Error);
  }
  SECTION("update with another resistance") {
    Bisection bisection(grid, 2);
    CHECK_THROWS_WITH(bisection.update({5, FaultClass::detected}), ContainsSubstring("5 Ohm"));
    CHECK_THROWS_AS(bisection.update({nan, FaultClass::detected}), Error);
    CHECK(bisection.steps_left() == 2);
  }
  SECTION("negative step count") { CHECK_THROWS_AS(Bisection(grid, -1), Error); }
  SECTION("summary of no point") { CHECK_THROWS_AS(summarize({}), Error); }
  SECTION("a resistance given twice") {
    grid.push_back(point(10, FaultClass::detected));
    CHECK_THROWS_WITH(summarize(grid), ContainsSubstring("10 Ohm is given twice"));
    CHECK_THROWS_AS(Bisection(grid, 3), Error);
  }
  SECTION("a resistance not above 0 or not a number") {
    for (double ohms : {0.0, -1.0, nan}) {
      INFO("ohms = " << ohms);
      auto bad = grid;
      bad.push_back(point(ohms, FaultClass::detected));
      CHECK_THROWS_AS(summarize(bad), Error);
      CHECK_THROWS_AS(Bisection(bad, 3), Error);
    }
  }
}
