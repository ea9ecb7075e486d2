#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <filesystem>
#include <fstream>

#include "char/char.hpp"
#include "char/edge.hpp"
#include "geom/geom.hpp"
#include "views/liberty.hpp"

using namespace hr;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

namespace fs = std::filesystem;

static const std::string CASES = std::string(HRCELLS_SOURCE_DIR) + "/tests/cases/char/";

// the table's rules

TEST_CASE("an edge must rise from a share of 0 to 1 in time and share") {
  CHECK_NOTHROW(Waveform::ramp().check("ramp"));
  CHECK_NOTHROW((Waveform{{{0, 0}, {1, 0.7}, {3, 1}}}.check("example")));
  CHECK_THROWS_WITH((Waveform{{{0, 0}}}.check("t.toml")), ContainsSubstring("t.toml: an edge needs at least two stops"));
  CHECK_THROWS_WITH((Waveform{{{0, 0.01}, {1, 1}}}.check("t.toml")), ContainsSubstring("does not start at a share of 0"));
  CHECK_THROWS_WITH((Waveform{{{0, 0}, {1, 0.99}}}.check("t.toml")), ContainsSubstring("does not end at a share of 1"));
  // time that stands still, and share that stands still or falls, just past each rule
  CHECK_THROWS_WITH((Waveform{{{0, 0}, {1, 0.5}, {1, 0.6}, {2, 1}}}.check("t.toml")),
                    ContainsSubstring("not increasing at stop 3"));
  CHECK_THROWS_WITH((Waveform{{{0, 0}, {1, 0.5}, {1.5, 0.5}, {2, 1}}}.check("t.toml")),
                    ContainsSubstring("not increasing at stop 3"));
  CHECK_THROWS_WITH((Waveform{{{0, 0}, {1, 0.5}, {1.5, 0.4}, {2, 1}}}.check("t.toml")),
                    ContainsSubstring("not increasing at stop 3"));
}

TEST_CASE("the edge's length follows the time between the slew thresholds") {
  // a ramp takes 0.6 of its length from 20% to 80%
  CHECK(Waveform::ramp().length_over(0.2, 0.8) == Approx(1 / 0.6));
  // by hand: 20% at t = 1, 80% at t = 1.5 + (0.8 - 0.7) / 0.3 * 2 = 2.1667, length 3.5 over 1.1667
  Waveform w{{{0, 0}, {0.5, 0.1}, {1, 0.2}, {1.5, 0.7}, {3.5, 1}}};
  CHECK(w.time_at(0.2) == Approx(1.0));
  CHECK(w.time_at(0.8) == Approx(1.5 + 2 * 0.1 / 0.3));
  CHECK(w.length_over(0.2, 0.8) == Approx(3.5 / (1.5 + 2 * 0.1 / 0.3 - 1.0)));
  CHECK(w.text() == "[[0, 0], [0.5, 0.1], [1, 0.2], [1.5, 0.7], [3.5, 1]]");
}

TEST_CASE("a table file that is missing, garbled or breaks a rule stops with the file named") {
  CHECK(read_waveform(CASES + "ramp_edge.toml").stops == Waveform::ramp().stops);
  CHECK_THROWS_WITH(read_waveform(CASES + "no_such_edge.toml"), ContainsSubstring("no_such_edge.toml: no such file"));
  CHECK_THROWS_WITH(read_waveform(CASES + "edge_not_increasing.toml"),
                    ContainsSubstring("edge_not_increasing.toml: the edge is not increasing at stop 3"));
  CHECK_THROWS_WITH(read_waveform(CASES + "edge_not_from_0.toml"),
                    ContainsSubstring("edge_not_from_0.toml: the edge does not start at a share of 0"));
  CHECK_THROWS_WITH(read_waveform(CASES + "edge_not_to_1.toml"),
                    ContainsSubstring("edge_not_to_1.toml: the edge does not end at a share of 1"));
  CHECK_THROWS_WITH(read_waveform(CASES + "edge_no_table.toml"),
                    ContainsSubstring("edge_no_table.toml has no [models] waveform"));
  CHECK_THROWS_WITH(read_waveform(CASES + "edge_garbled.toml"), ContainsSubstring("edge_garbled.toml"));
  CHECK_THROWS_WITH(read_waveform(CASES + "edge_three_numbers.toml"),
                    ContainsSubstring("each stop of [models] waveform is [time, share of the swing]"));
}

// the generator's measurement of a sampled edge

TEST_CASE("an edge's stops come from its last crossing below 50% and first above") {
  // a ramp from 0 to 1 over t = 10 to 20, with a dip below 0 before it and an overshoot after
  std::vector<double> t, s;
  for (int i = 0; i <= 300; ++i) {
    double x = i * 0.1;
    t.push_back(x);
    double v = x < 10 ? 0 : x < 20 ? (x - 10) / 10 : 1;
    if (x > 8 && x < 9.5) v = -0.05;  // the input's kick through the Miller capacitance
    s.push_back(v);
  }
  auto e = measure_edge(t, s, "the test edge");
  CHECK(e.t20_80 == Approx(6.0));
  CHECK(e.t50_99 == Approx(4.9));
  // normalised by 6 from the 0.2% point at t = 10.02
  CHECK(e.normalised.stops.front().first == 0);
  CHECK(e.normalised.stops.front().second == 0);
  CHECK(e.normalised.stops.back().second == 1);
  CHECK(e.normalised.time_at(0.5) == Approx((15 - 10.02) / 6));
  CHECK(e.normalised.stops.back().first == Approx((19.98 - 10.02) / 6));
}

TEST_CASE("an edge that never passes 50% or never settles is refused") {
  std::vector<double> t = {0, 1, 2, 3}, low = {0, 0.2, 0.4, 0.45}, short_of_top = {0, 0.3, 0.7, 0.98};
  CHECK_THROWS_WITH(measure_edge(t, low, "the test edge"), ContainsSubstring("never passes 50%"));
  CHECK_THROWS_WITH(measure_edge(t, short_of_top, "the test edge"), ContainsSubstring("never reaches 99%"));
  CHECK_THROWS_WITH((measure_edge({}, {}, "the test edge")), ContainsSubstring("no samples"));
}

// the edge in a ratioed library's index and in the Liberty

TEST_CASE("a ratioed library's index is scaled by the edge's time between the thresholds") {
  LibertyHeader h;
  h.name = "t";
  h.voltage = 1.2;
  h.kit_attributes = {{"slew_lower_threshold_pct_rise", "20"}, {"slew_upper_threshold_pct_rise", "80"},
                      {"slew_lower_threshold_pct_fall", "20"}, {"slew_upper_threshold_pct_fall", "80"}};
  h.index_1 = {0.1, 1.0};
  h.index_2 = {0.001, 0.1};
  // by hand: 20% to 80% takes 1 unit and 40% to 55% takes 0.25 of the unit from 0.2 to 0.8
  Waveform w{{{0, 0}, {1, 0.2}, {2, 0.8}, {4, 1}}};
  auto scaled = with_slew_thresholds(h, 40, 55, w);
  CHECK(scaled.index_1[0] == Approx(0.025));
  CHECK(scaled.index_1[1] == Approx(0.25));
  // a ramp keeps the ratio of the thresholds, 0.15 over 0.6
  CHECK(with_slew_thresholds(h, 40, 55).index_1[1] == Approx(0.25));
  // an edge that is quicker between 40% and 55% than a ramp of the same 20%-to-80% time
  Waveform steep{{{0, 0}, {1, 0.2}, {1.4, 0.4}, {1.5, 0.55}, {2, 0.8}, {3, 1}}};
  CHECK(with_slew_thresholds(h, 40, 55, steep).index_1[1] == Approx(0.1));
}

TEST_CASE("the Liberty states its input edge in a comment") {
  LibertyHeader h;
  h.name = "t";
  h.voltage = 1.2;
  h.kit_attributes = {{"slew_lower_threshold_pct_rise", "20"}, {"slew_upper_threshold_pct_rise", "80"},
                      {"output_threshold_pct_rise", "50"}};
  h.index_1 = {0.1, 1.0};
  h.index_2 = {0.001, 0.1};
  h.input_edge = "Input edge: [[0, 0], [1, 1]]";
  LibertyCell c;
  c.name = "x";
  c.area = 1;
  c.leakage = {{"!A", 1.0}};
  auto text = write_liberty(h, {c}, "test");
  CHECK(text.rfind("/* Generated by test; do not edit. */\n/* Input edge: [[0, 0], [1, 1]] */\n", 0) == 0);
  h.input_edge = "a */ b";
  CHECK_THROWS_WITH((write_liberty(h, {c}, "test")), ContainsSubstring("holds */"));
}
