#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "geom/geom.hpp"

using namespace hr;

TEST_CASE("centred rectangles stay on the nanometre grid") {
  CHECK(rect_centered(100, 200, 160, 80) == Rect{20, 160, 180, 240});
  CHECK_THROWS_AS(rect_centered(0, 0, 161, 80), Error);
}

TEST_CASE("gap is Euclidean and symmetric") {
  Rect a{0, 0, 100, 100}, b{130, 140, 200, 200};
  CHECK(gap(a, b) == Catch::Approx(50.0));
  CHECK(gap(b, a) == Catch::Approx(50.0));
  Rect c{100, 0, 200, 100};
  CHECK(gap(a, c) == 0.0);
  Rect d{0, 280, 100, 300}, e{0, 100, 100, 200};
  CHECK(gap(e, d) == Catch::Approx(80.0));
  CHECK(gap(d, e) == Catch::Approx(80.0));
}

TEST_CASE("merging overlapping shapes keeps the covered area once") {
  auto merged = merge_rects({{0, 0, 200, 100}, {100, 0, 300, 100}, {0, 100, 100, 300}});
  CHECK(area_um2(merged) == Catch::Approx((300.0 * 100 + 100.0 * 200) * 1e-6));
}

TEST_CASE("cell merges metal per net") {
  Cell cell;
  cell.add("Metal1", "A", {0, 0, 100, 100});
  cell.add("Metal1", "A", {50, 0, 150, 100});
  cell.add("Metal1", "B", {500, 0, 600, 100});
  CHECK(cell.merged("Metal1", "A").size() == 1);
  CHECK(cell.merged("Metal1", "A")[0] == Rect{0, 0, 150, 100});
  CHECK(cell.nets("Metal1") == std::vector<std::string>{"A", "B"});
}

TEST_CASE("micron text drops trailing zeros") {
  CHECK(fmt_um(3840) == "3.84");
  CHECK(fmt_um(-220) == "-0.22");
  CHECK(fmt_um(0) == "0");
  CHECK(fmt_um(1005) == "1.005");
}

TEST_CASE("a strict number is finite and spells the whole text") {
  CHECK(strict_number("-1.5e-3").value() == Catch::Approx(-1.5e-3));
  CHECK(parse_number("0.25", "x") == Catch::Approx(0.25));
  for (const std::string bad : {"", "1.5x", "x1.5", "nan", "inf", "1e400", "1,5"}) {
    INFO(bad);
    CHECK_FALSE(strict_number(bad).has_value());
  }
  CHECK_THROWS_WITH(parse_number("0.2.5", "SDC line 3"), Catch::Matchers::Equals("SDC line 3: '0.2.5' is not a number"));
}
