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

// the runner's loop for one bridge, with the count of rounds and of bisection runs
struct Run {
  SweepSummary summary;
  int rounds = 0, bisections = 0;
  bool done_at_once = false;
};

static Run run(const Curve &curve, int steps, const std::vector<double> &grid = grid_ohms()) {
  std::vector<SweepPoint> points;
  for (double ohms : grid) points.push_back({ohms, curve(ohms)});
  Bisection bisection(points, steps);
  Run result;
  result.done_at_once = bisection.done();
  while (!bisection.done()) {
    std::vector<SweepPoint> round;
    for (double ohms : bisection.next()) round.push_back({ohms, curve(ohms)});
    bisection.update(round);
    result.bisections += static_cast<int>(round.size());
    ++result.rounds;
  }
  result.summary = summarize(bisection.points());
  return result;
}

static const double step_ratio = std::pow(10.0, 1.0 / 32);  // one decade after 5 halvings in log R

static SweepPoint point(double ohms, FaultClass fault_class) { return {ohms, fault_class}; }

// the edge lies in the bracket, and the bracket is no wider than the resolution
static void check_bracket(const Edge &edge, double true_ohms, FaultClass below, FaultClass above, int steps = 5) {
  INFO("edge " << edge_text(edge) << ", true edge " << true_ohms << " Ohm");
  CHECK(edge.below == below);
  CHECK(edge.above == above);
  CHECK(edge.low_ohms < true_ohms);
  CHECK(edge.high_ohms >= true_ohms);
  CHECK(edge.high_ohms / edge.low_ohms <= bracket_ratio(steps) * (1 + 1e-12));
}

TEST_CASE("the grid is one point per decade from 1 Ohm to 1 MOhm") {
  CHECK(grid_ohms() == std::vector<double>{1, 10, 100, 1e3, 1e4, 1e5, 1e6});
}

TEST_CASE("the stated resolution is 10^(1/32), reached with five steps") {
  CHECK(resolution_steps == 5);
  CHECK(bracket_ratio(5) == Approx(step_ratio));
  CHECK(bracket_ratio(0) == Approx(10));
  CHECK(resolution_text(5) == "10^(1/32) (7.5%)");
  CHECK(resolution_text(4) == "10^(1/16) (15%)");
}

TEST_CASE("an escape range between a detected and a code-disjoint region has both edges within one step") {
  // the Q to VSS bridge as the second simulation at review found it
  const double detection_edge = 3570, disjoint_edge = 5200;
  const Curve curve = [&](double r) {
    if (r < detection_edge) return FaultClass::detected;
    return r < disjoint_edge ? FaultClass::escape : FaultClass::code_disjoint;
  };
  auto result = run(curve, 5);
  const auto &s = result.summary;
  CHECK(result.rounds == 5);
  REQUIRE(s.edges.size() == 2);
  check_bracket(s.edges[0], detection_edge, FaultClass::detected, FaultClass::escape);
  check_bracket(s.edges[1], disjoint_edge, FaultClass::escape, FaultClass::code_disjoint);

  // the range is given by the same two brackets
  REQUIRE(s.escapes.size() == 1);
  REQUIRE(s.escapes[0].from);
  REQUIRE(s.escapes[0].to);
  CHECK(s.escapes[0].from->low_ohms == s.edges[0].low_ohms);
  CHECK(s.escapes[0].from->high_ohms == s.edges[0].high_ohms);
  CHECK(s.escapes[0].to->low_ohms == s.edges[1].low_ohms);
  CHECK(s.escapes[0].to->high_ohms == s.edges[1].high_ohms);
  CHECK(s.escapes[0].low_ohms == s.edges[0].high_ohms);
  CHECK(s.escapes[0].high_ohms == s.edges[1].low_ohms);
  CHECK(escape_text(s.escapes[0]) == "escape from " + bracket_text(s.edges[0].low_ohms, s.edges[0].high_ohms) + " to " +
                                         bracket_text(s.edges[1].low_ohms, s.edges[1].high_ohms));

  // threshold figures read by the report
  CHECK(s.outcome == "threshold");
  CHECK(s.threshold_ohms == s.edges[0].low_ohms);
  CHECK(s.above == FaultClass::escape);
  REQUIRE(s.escapes.size() == 1);
  CHECK(s.escapes[0].high_ohms == s.edges[1].low_ohms);
  CHECK(s.monotonic);
}

TEST_CASE("a midpoint of a third class splits its bracket, and both parts close in the same round") {
  // detected at 10 kOhm and code-disjoint at 100 kOhm, with a narrow escape between them
  const Curve curve = [](double r) {
    if (r < 2e4) return FaultClass::detected;
    return r < 2.6e4 ? FaultClass::escape : FaultClass::code_disjoint;
  };
  auto result = run(curve, 5);
  const auto &s = result.summary;
  CHECK(result.rounds == 5);
  REQUIRE(s.edges.size() == 2);
  check_bracket(s.edges[0], 2e4, FaultClass::detected, FaultClass::escape);
  check_bracket(s.edges[1], 2.6e4, FaultClass::escape, FaultClass::code_disjoint);
  REQUIRE(s.escapes.size() == 1);
}

TEST_CASE("a bridge detected below 3.3 kOhm has its threshold within one bisection step") {
  auto result = run([](double r) { return r < 3300 ? FaultClass::detected : FaultClass::code_disjoint; }, 5);
  const auto &s = result.summary;
  CHECK(result.bisections == 5);
  CHECK(s.outcome == "threshold");
  REQUIRE(s.edges.size() == 1);
  check_bracket(s.edges[0], 3300, FaultClass::detected, FaultClass::code_disjoint);
  CHECK(s.threshold_ohms == s.edges[0].low_ohms);
  CHECK(s.monotonic);
  CHECK(s.above == FaultClass::code_disjoint);
  CHECK(s.escapes.empty());
  REQUIRE(s.points.size() == 12);
  for (std::size_t i = 1; i < s.points.size(); ++i) CHECK(s.points[i - 1].ohms < s.points[i].ohms);
}

TEST_CASE("more steps than the minimum close every bracket to their own ratio") {
  const Curve curve = [](double r) {
    if (r < 3570) return FaultClass::detected;
    return r < 5200 ? FaultClass::escape : FaultClass::code_disjoint;
  };
  auto result = run(curve, 7);
  CHECK(result.rounds == 7);
  REQUIRE(result.summary.edges.size() == 2);
  check_bracket(result.summary.edges[0], 3570, FaultClass::detected, FaultClass::escape, 7);
  check_bracket(result.summary.edges[1], 5200, FaultClass::escape, FaultClass::code_disjoint, 7);
}

TEST_CASE("detected, undetected and detected again along R bisects both edges and is not monotonic") {
  auto result = run(
      [](double r) { return r < 150 || r >= 2e4 ? FaultClass::detected : FaultClass::code_disjoint; }, 5);
  const auto &s = result.summary;
  CHECK_FALSE(s.monotonic);
  CHECK(s.outcome == "threshold");
  REQUIRE(s.edges.size() == 2);
  check_bracket(s.edges[0], 150, FaultClass::detected, FaultClass::code_disjoint);
  check_bracket(s.edges[1], 2e4, FaultClass::code_disjoint, FaultClass::detected);
  CHECK(s.above == FaultClass::code_disjoint);
}

TEST_CASE("an escape from the lowest point has no lower edge, and one to the highest point no upper edge") {
  auto low = run([](double r) { return r < 1500 ? FaultClass::escape : FaultClass::code_disjoint; }, 5);
  CHECK(low.summary.outcome == "not detected at 1 Ohm");
  REQUIRE(low.summary.escapes.size() == 1);
  CHECK_FALSE(low.summary.escapes[0].from);
  REQUIRE(low.summary.escapes[0].to);
  check_bracket(*low.summary.escapes[0].to, 1500, FaultClass::escape, FaultClass::code_disjoint);
  CHECK(low.summary.escapes[0].low_ohms == 1);
  CHECK_THAT(escape_text(low.summary.escapes[0]), ContainsSubstring("escape from 1 Ohm (the lowest point) to ["));

  auto high = run([](double r) { return r < 4e5 ? FaultClass::detected : FaultClass::escape; }, 5);
  REQUIRE(high.summary.escapes.size() == 1);
  REQUIRE(high.summary.escapes[0].from);
  CHECK_FALSE(high.summary.escapes[0].to);
  check_bracket(*high.summary.escapes[0].from, 4e5, FaultClass::detected, FaultClass::escape);
  CHECK(high.summary.escapes[0].high_ohms == 1e6);
  CHECK_THAT(escape_text(high.summary.escapes[0]), ContainsSubstring("to 1e+06 Ohm (the highest point)"));
}

TEST_CASE("a bridge detected everywhere is detected to the top") {
  auto result = run([](double) { return FaultClass::detected; }, 5);
  CHECK(result.done_at_once);
  CHECK(result.bisections == 0);
  CHECK(result.summary.outcome == "detected to the top");
  CHECK(result.summary.threshold_ohms == 1e6);
  CHECK(result.summary.edges.empty());
  CHECK(result.summary.monotonic);
}

TEST_CASE("a bridge never detected and never escaping is not detected at 1 Ohm and has no edge") {
  auto result = run([](double) { return FaultClass::code_disjoint; }, 5);
  CHECK(result.done_at_once);
  CHECK(result.summary.outcome == "not detected at 1 Ohm");
  CHECK(result.summary.threshold_ohms == 0);
  CHECK(result.summary.above == FaultClass::code_disjoint);
  CHECK(result.summary.edges.empty());
  CHECK(result.summary.monotonic);
}

TEST_CASE("the summary picks the least and largest escape in either order of the points") {
  const std::vector<SweepPoint> ascending = {
      point(1, FaultClass::detected), point(10, FaultClass::escape), point(100, FaultClass::code_disjoint),
      point(1e3, FaultClass::escape), point(1e4, FaultClass::detected)};
  const std::vector<SweepPoint> descending(ascending.rbegin(), ascending.rend());
  for (const auto &points : {ascending, descending}) {
    auto s = summarize(points);
    CHECK(s.threshold_ohms == 1);
    CHECK(s.above == FaultClass::escape);
    CHECK(s.escapes.front().low_ohms == 10);
    CHECK(s.escapes.back().high_ohms == 1e3);
    CHECK_FALSE(s.monotonic);
    REQUIRE(s.edges.size() == 4);
    CHECK(s.edges[1].below == FaultClass::escape);
    CHECK(s.edges[1].low_ohms == 10);
    CHECK(s.edges[1].high_ohms == 100);
    REQUIRE(s.escapes.size() == 2);
    CHECK(s.escapes[0].from->low_ohms == 1);
    CHECK(s.escapes[1].to->high_ohms == 1e4);
    REQUIRE(s.points.size() == 5);
    CHECK(s.points.front().ohms == 1);
    CHECK(s.points.back().ohms == 1e4);
  }

  // two unequal escaping points alone, in either order
  for (const auto &points : {std::vector<SweepPoint>{point(30, FaultClass::escape), point(700, FaultClass::escape)},
                             std::vector<SweepPoint>{point(700, FaultClass::escape), point(30, FaultClass::escape)}}) {
    auto s = summarize(points);
    REQUIRE(s.escapes.size() == 1);
    CHECK(s.escapes[0].low_ohms == 30);
    CHECK(s.escapes[0].high_ohms == 700);
    CHECK_FALSE(s.escapes[0].from);
    CHECK_FALSE(s.escapes[0].to);
    CHECK(s.outcome == "not detected at 1 Ohm");
  }
}

TEST_CASE("the bisection starts from the grid in any order and asks for every open bracket, lowest first") {
  std::vector<SweepPoint> grid = {point(1e4, FaultClass::code_disjoint), point(10, FaultClass::detected),
                                  point(100, FaultClass::escape), point(1, FaultClass::detected),
                                  point(1e3, FaultClass::escape)};
  Bisection bisection(grid, 5);
  const auto midpoints = bisection.next();
  REQUIRE(midpoints.size() == 2);
  CHECK(midpoints[0] == Approx(std::sqrt(10.0 * 100)));
  CHECK(midpoints[1] == Approx(std::sqrt(1e3 * 1e4)));
}

TEST_CASE("steps one below the resolution are refused and the resolution's count is accepted") {
  const std::vector<SweepPoint> grid = {point(1, FaultClass::detected), point(10, FaultClass::code_disjoint)};
  CHECK_THROWS_WITH(Bisection(grid, resolution_steps - 1),
                    ContainsSubstring("4 bisection steps leave brackets of 10^(1/16) (15%), coarser than the resolution "
                                      "of 10^(1/32) (7.5%), which takes at least 5"));
  CHECK_NOTHROW(Bisection(grid, resolution_steps));
  CHECK_THROWS_AS(Bisection(grid, 0), Error);
  CHECK_THROWS_AS(Bisection(grid, -1), Error);
  CHECK_NOTHROW(Bisection(grid, most_steps));
  CHECK_THROWS_WITH(Bisection(grid, most_steps + 1), ContainsSubstring("more than the limit of 20"));
}

TEST_CASE("the round limit follows from the widest bracket") {
  std::vector<SweepPoint> grid;
  for (double ohms : grid_ohms()) grid.push_back(point(ohms, FaultClass::detected));
  CHECK(Bisection(grid, 5).round_limit() == 5);
  CHECK(Bisection(grid, 7).round_limit() == 7);

  // six decades in one bracket take three more halvings
  auto wide = run([](double r) { return r < 3e3 ? FaultClass::detected : FaultClass::escape; }, 5, {1, 1e6});
  CHECK(wide.rounds == 8);
  REQUIRE(wide.summary.edges.size() == 1);
  check_bracket(wide.summary.edges[0], 3e3, FaultClass::detected, FaultClass::escape);
}

TEST_CASE("an edge just above and just below 1 kOhm after bisection") {
  // just above: every midpoint above 1 kOhm is undetected, so the grid point stays the threshold
  auto above = run([](double r) { return r <= 1e3 * (1 + 1e-9) ? FaultClass::detected : FaultClass::code_disjoint; }, 5);
  CHECK(above.summary.threshold_ohms == 1e3);
  REQUIRE(above.summary.edges.size() == 1);
  CHECK(above.summary.edges[0].high_ohms == Approx(1e3 * step_ratio));
  CHECK(above.summary.points.size() == 12);

  // just below: the bracket is 100 Ohm to 1 kOhm and every midpoint is detected
  auto below = run([](double r) { return r < 1e3 * (1 - 1e-9) ? FaultClass::detected : FaultClass::code_disjoint; }, 5);
  CHECK(below.summary.threshold_ohms < 1e3);
  CHECK(below.summary.threshold_ohms == Approx(1e3 / step_ratio));
  CHECK(below.summary.edges[0].high_ohms == 1e3);
}

TEST_CASE("garbled, missing or unasked results are refused") {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  std::vector<SweepPoint> grid = {point(1, FaultClass::detected), point(10, FaultClass::code_disjoint),
                                  point(100, FaultClass::escape)};

  SECTION("a round with a result missing") {
    Bisection bisection(grid, 5);
    const auto asked = bisection.next();
    REQUIRE(asked.size() == 2);
    CHECK_THROWS_WITH(bisection.update({{asked[0], FaultClass::detected}}), ContainsSubstring("no result for"));
    CHECK(bisection.rounds() == 0);
    CHECK(bisection.points().size() == 3);
  }
  SECTION("a result for a resistance not asked for") {
    Bisection bisection(grid, 5);
    const auto asked = bisection.next();
    CHECK_THROWS_WITH(bisection.update({{asked[0], FaultClass::detected}, {asked[1], FaultClass::escape},
                                        {5, FaultClass::detected}}),
                      ContainsSubstring("5 Ohm, which this round did not ask for"));
    CHECK_THROWS_AS(bisection.update({{asked[0], FaultClass::detected}, {nan, FaultClass::escape}}), Error);
  }
  SECTION("a result given twice") {
    Bisection bisection(grid, 5);
    const auto asked = bisection.next();
    CHECK_THROWS_WITH(bisection.update({{asked[0], FaultClass::detected}, {asked[0], FaultClass::detected},
                                        {asked[1], FaultClass::escape}}),
                      ContainsSubstring("is given twice"));
  }
  SECTION("a result when done") {
    Bisection bisection({point(1, FaultClass::detected), point(10, FaultClass::detected)}, 5);
    REQUIRE(bisection.done());
    CHECK(bisection.next().empty());
    CHECK_THROWS_AS(bisection.update({{3, FaultClass::detected}}), Error);
  }
  SECTION("summary of no point") { CHECK_THROWS_AS(summarize({}), Error); }
  SECTION("a resistance given twice") {
    grid.push_back(point(10, FaultClass::detected));
    CHECK_THROWS_WITH(summarize(grid), ContainsSubstring("10 Ohm is given twice"));
    CHECK_THROWS_AS(Bisection(grid, 5), Error);
  }
  SECTION("a resistance not above 0 or not a number") {
    for (double ohms : {0.0, -1.0, nan, std::numeric_limits<double>::infinity()}) {
      INFO("ohms = " << ohms);
      auto bad = grid;
      bad.push_back(point(ohms, FaultClass::detected));
      CHECK_THROWS_AS(summarize(bad), Error);
      CHECK_THROWS_AS(Bisection(bad, 5), Error);
    }
  }
}
