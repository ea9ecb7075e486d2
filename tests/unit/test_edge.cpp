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
  // by hand: 20% at t = 1, 80% at t = 1 + (0.8 - 0.7) / 0.3 * 2 = 1.6667, length 3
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

// the edge in char's decks and in a ratioed library's index

TEST_CASE("a table session drives the input with the edge, stretched to each transition") {
  ArcDeck a;
  a.title = "test arc";
  a.header = "header.spice";
  a.netlist = "cell.spice";
  a.cell = "hr_maj3_x1";
  a.instance = {"in", "side_B", "side_C", "out", "vdd", "0"};
  a.side = {{"B", true}, {"C", false}};
  a.vdd = 1.2;
  a.vil = 0.5;
  a.vih = 0.65;
  a.waveform = Waveform{{{0, 0}, {1, 0.2}, {2, 0.8}, {4, 1}}};
  auto deck = arc_deck(a, {{0.1, 0.01, true}});
  // 20% to 80% takes 1 of 4 units, so the edge is 4 transitions long, and 50% is at 1.5 of 4
  CHECK_THAT(deck, ContainsSubstring("let r = transitions[k] * 4\n"));
  CHECK_THAT(deck, ContainsSubstring("let rf = transitions[k] * 4\n"));
  CHECK_THAT(deck, ContainsSubstring("let m1 = t1 + r * 0.375e-9\n  let m2 = t2 + rf * 0.375e-9"));
  CHECK_THAT(deck, ContainsSubstring("Vin in 0 PWL(0 0 '0.1n+ramp*0*1n' 0 '0.1n+ramp*0.25*1n' 0.24 "
                                     "'0.1n+ramp*0.5*1n' 0.96 '0.1n+ramp*1*1n' 1.2 'half*1n+rampf*0*1n' 1.2 "
                                     "'half*1n+rampf*0.25*1n' 0.96 'half*1n+rampf*0.5*1n' 0.24 'half*1n+rampf*1*1n' 0)"));
  // By hand, thresholds of 40% and 55%: the rising input passes them at t = 1.33333 and 1.58333,
  // 0.25 units apart; the falling one at shares 0.45 and 0.60, t = 1.41667 and 1.66667, also 0.25
  // apart on this edge. 50% falls at share 0.5 either way.
  a.slew_low = 0.4;
  a.slew_high = 0.55;
  auto ratioed = arc_deck(a, {{0.1, 0.01, true}});
  CHECK_THAT(ratioed, ContainsSubstring("let r = transitions[k] * 16\n"));
  CHECK_THAT(ratioed, ContainsSubstring("let rf = transitions[k] * 16\n"));
  // an edge that is steeper above 50% than below: the falling input's thresholds lie in the steep part
  a.waveform = Waveform{{{0, 0}, {1, 0.4}, {2, 0.5}, {2.5, 0.6}, {4, 1}}};
  auto skewed = arc_deck(a, {{0.1, 0.01, true}});
  // rising: t(0.55) - t(0.40) = 2.25 - 1 = 1.25, length 4 / 1.25 = 3.2; falling: t(0.60) - t(0.45) = 2.5 - 1.5 = 1,
  // length 4; the second edge's 50% point is at t(0.5) = 2 of 4 either way
  CHECK_THAT(skewed, ContainsSubstring("let r = transitions[k] * 3.2\n"));
  CHECK_THAT(skewed, ContainsSubstring("let rf = transitions[k] * 4\n"));
  CHECK_THAT(skewed, ContainsSubstring("let rm = transitions[k] * 4\n"));
  a.slew_low = 0.2;
  a.slew_high = 0.8;
  // a ramp gives the deck of a straight ramp: 1/0.6 transitions long, 50% half way
  a.waveform = Waveform::ramp();
  auto ramp = arc_deck(a, {{0.1, 0.01, true}});
  CHECK_THAT(ramp, ContainsSubstring("let r = transitions[k] * 1.666666667\n"));
  CHECK_THAT(ramp, ContainsSubstring("let m1 = t1 + r * 0.5e-9"));
  a.waveform = Waveform{{{0, 0}, {1, 0.5}, {1, 1}}};
  CHECK_THROWS_WITH((arc_deck(a, {{0.1, 0.01, true}})), ContainsSubstring("its input edge: the edge is not increasing"));
}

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
