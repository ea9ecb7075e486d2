#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <filesystem>
#include <fstream>

#include "char/char.hpp"
#include "geom/geom.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;

static PointResult delays(double rise, double fall) {
  PointResult r;
  r.delay_rise = rise;
  r.delay_fall = fall;
  return r;
}

// the slowest side state, picked per output edge and screened point

TEST_CASE("the slowest side state is picked whichever comes first") {
  std::vector<std::vector<PointResult>> screens = {{delays(1.0, 1.0), delays(5.0, 5.0)},
                                                   {delays(1.2, 1.1), delays(5.5, 5.2)}};
  CHECK(slowest_states(screens) == std::vector<std::size_t>{1});
  std::swap(screens[0], screens[1]);
  CHECK(slowest_states(screens) == std::vector<std::size_t>{0});
}

TEST_CASE("states slowest on different edges or points are both run") {
  // state 0 is slower rising, state 1 slower falling
  std::vector<std::vector<PointResult>> edges = {{delays(2.0, 1.0), delays(6.0, 4.0)},
                                                 {delays(1.0, 2.0), delays(5.0, 5.0)}};
  CHECK(slowest_states(edges) == std::vector<std::size_t>{0, 1});
  // state 2 is the slowest only at the second point
  std::vector<std::vector<PointResult>> points = {{delays(2.0, 2.0), delays(5.0, 5.0)},
                                                  {delays(1.0, 1.0), delays(4.0, 4.0)},
                                                  {delays(1.5, 1.5), delays(7.0, 7.0)}};
  CHECK(slowest_states(points) == std::vector<std::size_t>{0, 2});
}

TEST_CASE("screens that are empty or uneven are refused") {
  CHECK_THROWS_WITH(slowest_states({}), ContainsSubstring("no side states"));
  CHECK_THROWS_WITH(slowest_states({{}, {}}), ContainsSubstring("no point"));
  CHECK_THROWS_WITH(slowest_states({{delays(1, 1)}, {delays(1, 1), delays(2, 2)}}), ContainsSubstring("unequal"));
}

TEST_CASE("the worst leakage state is the largest, in both orders") {
  std::vector<LeakageState> states = {{"!A", 10.0}, {"A", 30.0}};
  CHECK(worst_leakage(states) == 1);
  std::swap(states[0], states[1]);
  CHECK(worst_leakage(states) == 0);
  CHECK_THROWS_WITH(worst_leakage({}), ContainsSubstring("no leakage states"));
}

// decks and their output

static ArcDeck maj3_arc(bool positive) {
  ArcDeck a;
  a.title = "test arc";
  a.header = "header.spice";
  a.netlist = "cell.spice";
  a.cell = "hr_maj3_x1";
  a.instance = {"in", "side_B", "side_C", "out", "vdd", "0"};
  a.pin = "A";
  a.side = {{"B", true}, {"C", false}};
  a.positive = positive;
  a.vdd = 1.2;
  a.vil = 0.5;
  a.vih = 0.65;
  return a;
}

TEST_CASE("a table session runs 49 points in rows of rising load") {
  auto points = table_points({0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074},
                             {0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3});
  REQUIRE(points.size() == 49);
  CHECK(points[0].starts_row);
  CHECK_FALSE(points[1].starts_row);
  CHECK(points[7].starts_row);
  CHECK(points[48].transition == 2.5074);
  CHECK(points[48].load == 0.3);
  auto deck = arc_deck(maj3_arc(true), points);
  CHECK(deck.rfind("* test arc\n", 0) == 0);
  CHECK_THAT(deck, ContainsSubstring("while k < 49"));
  CHECK_THAT(deck, ContainsSubstring("Vside_B side_B 0 1.2"));
  CHECK_THAT(deck, ContainsSubstring("Vside_C side_C 0 0"));
  CHECK_THAT(deck, ContainsSubstring("Xcell in side_B side_C out vdd 0 hr_maj3_x1"));
  CHECK_THAT(deck, ContainsSubstring("set num_threads=1"));
}

TEST_CASE("a negative state measures the output falling on the input's rise") {
  std::vector<TablePoint> one = {{0.1, 0.01, true}};
  auto positive = arc_deck(maj3_arc(true), one), negative = arc_deck(maj3_arc(false), one);
  CHECK_THAT(positive, ContainsSubstring("d_first trig v(in) val=0.6 td=$&t1 rise=1 targ v(out) val=0.6 td=$&t1 rise=1"));
  CHECK_THAT(negative, ContainsSubstring("d_first trig v(in) val=0.6 td=$&t1 rise=1 targ v(out) val=0.6 td=$&t1 fall=1"));
  CHECK_THAT(negative, ContainsSubstring("let d_up = d_second"));
  CHECK_THAT(negative, ContainsSubstring("let b_up = b_second"));
  // a lone point is listed twice, because ngspice cannot index a one-element vector
  CHECK_THAT(positive, ContainsSubstring("compose transitions values 0.1 0.1\n"));
  CHECK_THAT(positive, ContainsSubstring("while k < 1\n"));
  CHECK_THROWS_WITH(arc_deck(maj3_arc(true), {}), ContainsSubstring("no points"));
  // the flop's band must lie around the delay threshold, or the 50%-to-band times mean nothing
  auto no_band = maj3_arc(true);
  no_band.vih = 0.55;
  CHECK_THROWS_WITH(arc_deck(no_band, one), ContainsSubstring("flop's band"));
  CHECK_THAT(positive, ContainsSubstring("b_first trig v(out) val=0.6 td=$&t1 rise=1 targ v(out) val=0.65 td=$&t1 rise=1"));
  CHECK_THAT(positive, ContainsSubstring("b_second trig v(out) val=0.6 td=$&t2 fall=1 targ v(out) val=0.5 td=$&t2 fall=1"));
}

// the input edge in a deck: stretched per edge between the slew thresholds

TEST_CASE("a table session drives the input with the edge, stretched to each transition") {
  auto a = maj3_arc(true);
  a.waveform = Waveform{{{0, 0}, {1, 0.2}, {2, 0.8}, {4, 1}}};
  auto deck = arc_deck(a, {{0.1, 0.01, true}});
  // 20% to 80% takes 1 of 4 units, so the edge is 4 transitions long, and 50% is at 1.5 of 4
  CHECK_THAT(deck, ContainsSubstring("let r = transitions[k] * 4\n"));
  CHECK_THAT(deck, ContainsSubstring("let rf = transitions[k] * 4\n"));
  CHECK_THAT(deck, ContainsSubstring("let m1 = t1 + r * 0.375e-9\n  let m2 = t2 + rf * 0.375e-9"));
  // the output settles from the input's 99% point, at t = 2 + 0.19 / 0.2 * 2 = 3.9 of 4, and the hold
  // still covers the whole edge
  CHECK_THAT(deck, ContainsSubstring("  let h = 0.1 + rm\n  if 0.1 + rm * 0.975 + settle > h\n"
                                     "    let h = 0.1 + rm * 0.975 + settle\n  end\n  let h = ceil(h * 100) / 100\n"));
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
  // twelve steps across the input's 20%-to-80% time, which is 4 transitions of this edge
  CHECK_THAT(ratioed, ContainsSubstring("let tmax = transitions[k] * 4e-9 / 12\n"));
  CHECK_THAT(deck, ContainsSubstring("let tmax = transitions[k] * 1e-9 / 12\n"));
  // the screen's second point starts a row with a time step of its own input's
  std::vector<TablePoint> screen = {{0.0186, 0.001, true}, {2.5074, 0.3, true, true}};
  auto screened = arc_deck(maj3_arc(true), screen);
  CHECK_THAT(screened, ContainsSubstring("compose starts values 1 2\n"));
  CHECK_THAT(screened, ContainsSubstring("  if starts[k] > 1.5\n    let tmax = transitions[k] * 1e-9 / 12\n"));
  std::vector<TablePoint> not_a_start = {{0.0186, 0.001, true}, {2.5074, 0.3, false, true}};
  CHECK_THROWS_WITH(arc_deck(maj3_arc(true), not_a_start), ContainsSubstring("must start a row"));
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

static std::string write_points(const std::string &name, const std::string &text) {
  auto path = std::filesystem::temp_directory_path() / name;
  std::ofstream(path) << text;
  return path.string();
}

TEST_CASE("point lines read strictly, naming the arc and the point") {
  std::vector<TablePoint> points = {{0.0186, 0.001, true}, {0.0186, 0.0234, false}};
  const std::string good = "0 1e-10 1.1e-10 2e-11 2.1e-11 3e-15 1.4e-14 7e-15 6.9e-15 4e-12 5e-12\n"
                           "1 2e-10 2.1e-10 1e-10 1.1e-10 3e-15 1.4e-14 7e-15 6.9e-15 4.5e-11 5.5e-11\n";
  auto read = read_points(write_points("hrcells_points_good.txt", good), points, "arc A");
  REQUIRE(read.size() == 2);
  CHECK(read[1].delay_rise == 2e-10);
  CHECK(read[1].slew_fall == 1.1e-10);
  CHECK(read[0].energy_fall == 1.4e-14);
  CHECK(read[0].charge_fall == 6.9e-15);
  CHECK(read[1].band_rise == 4.5e-11);
  CHECK(read[1].band_fall == 5.5e-11);

  auto missing = write_points("hrcells_points_missing.txt", good.substr(0, good.find('\n') + 1));
  CHECK_THROWS_WITH(read_points(missing, points, "arc A"),
                    ContainsSubstring("arc A: no measurement at transition 0.0186 ns, load 0.0234 pF"));
  // a failed .meas leaves its field empty
  auto empty_field = write_points("hrcells_points_empty.txt", "0 1e-10  2e-11 2.1e-11 3e-15 1.4e-14 7e-15 6.9e-15 4e-12 5e-12\n");
  CHECK_THROWS_WITH(read_points(empty_field, points, "arc A"),
                    ContainsSubstring("arc A") && ContainsSubstring("at transition 0.0186 ns, load 0.001 pF"));
  auto garbled = write_points("hrcells_points_garbled.txt", "1 2e-10 2.1e-10 1e-10 nan 3e-15 1.4e-14 7e-15 6.9e-15 4e-12 5e-12\n");
  CHECK_THROWS_WITH(read_points(garbled, points, "arc A"), ContainsSubstring("load 0.0234 pF"));
  auto twice = write_points("hrcells_points_twice.txt", good + good);
  CHECK_THROWS_WITH(read_points(twice, points, "arc A"), ContainsSubstring("transition 0.0186 ns, load 0.001 pF twice"));
  auto zero = write_points("hrcells_points_zero.txt", "0 1e-10 1.1e-10 0 2.1e-11 3e-15 1.4e-14 7e-15 6.9e-15 4e-12 5e-12\n" +
                                                          good.substr(good.find('\n') + 1));
  CHECK_THROWS_WITH(read_points(zero, points, "arc A"), ContainsSubstring("not positive"));
  CHECK_THROWS_WITH(read_points("/nonexistent/points.txt", points, "arc A"), ContainsSubstring("cannot read"));
}

TEST_CASE("a negative delay reads, as a ratioed output can pass 50% before its input") {
  std::vector<TablePoint> points = {{0.0186, 0.001, true}};
  auto negative = write_points("hrcells_points_negative.txt", "0 -3e-13 1.1e-10 2e-11 2.1e-11 3e-15 1.4e-14 7e-15 6.9e-15 4e-12 5e-12\n");
  CHECK(read_points(negative, points, "arc A")[0].delay_rise == -3e-13);
  auto band = write_points("hrcells_points_band.txt", "0 1e-10 1.1e-10 2e-11 2.1e-11 3e-15 1.4e-14 7e-15 6.9e-15 -4e-12 5e-12\n");
  CHECK_THROWS_WITH(read_points(band, points, "arc A"), ContainsSubstring("band time that is not positive"));
}
