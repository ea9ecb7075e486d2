// Resistance sweep of one bridge: a grid of one point per decade, then bisection of every change
// of class between neighbouring points, and the summary of every point
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "study/classify.hpp"

namespace hr {

// a resistance in messages and lines: four significant digits, "2371 Ohm"
std::string ohms_text(double ohms);
// a bracket of two resistances, "[3401, 3652] Ohm"
std::string bracket_text(double low_ohms, double high_ohms);

// 1 Ohm to 1 MOhm, one point per decade
std::vector<double> grid_ohms();

// Five halvings of a decade in log R give the stated resolution, a bracket ratio of 10^(1/32)
// (7.5%). Fewer steps are refused, more are allowed up to the limit.
constexpr int resolution_steps = 5;
constexpr int most_steps = 20;
double bracket_ratio(int steps);  // 10^(2^-steps)
std::string resolution_text(int steps);  // "10^(1/32) (7.5%)"

// one simulated resistance and its class
struct SweepPoint {
  double ohms = 0;
  FaultClass fault_class = FaultClass::escape;
};

// Bisection of every change of class between neighbouring points, geometric midpoints, in rounds.
// Each round asks for the midpoint of every bracket whose ratio is still above bracket_ratio(steps),
// so the one-decade brackets of the grid all close after exactly steps rounds. A midpoint of a third
// class splits its bracket in two, and each part closes in the same round as the others.
class Bisection {
 public:
  // throws on a step count outside resolution_steps to most_steps and on a bad point
  Bisection(const std::vector<SweepPoint> &grid, int steps);
  bool done() const;
  // the midpoints of this round, lowest first; throws when done or past the round limit
  std::vector<double> next() const;
  // the results of next() in any order; throws on a missing, extra or repeated resistance
  void update(const std::vector<SweepPoint> &results);
  int rounds() const { return rounds_; }
  int round_limit() const { return round_limit_; }
  const std::vector<SweepPoint> &points() const { return points_; }

 private:
  std::vector<SweepPoint> points_;  // lowest resistance first
  double closed_decades_ = 0;       // log10 of the bracket ratio that closes a bracket
  int rounds_ = 0, round_limit_ = 0;
  std::vector<double> open_midpoints() const;  // of every bracket not yet closed
};

// A change of class between neighbouring points. low_ohms is the last point of the class below,
// high_ohms the first of the class above, so the change lies between them.
struct Edge {
  FaultClass below = FaultClass::detected, above = FaultClass::detected;
  double low_ohms = 0, high_ohms = 0;
};

// A run of escaping points and the edges that bound it. No edge below means the range starts at
// the lowest point of the sweep, and none above that it reaches the highest.
struct EscapeRange {
  std::optional<Edge> from, to;
  double low_ohms = 0, high_ohms = 0;  // the least and largest escaping point
};

struct SweepSummary {
  // "threshold", "detected to the top" (every point detected), "not detected at 1 Ohm"
  std::string outcome;
  double threshold_ohms = 0;      // the largest resistance still detected below the first edge; 0 when none is
  FaultClass above = FaultClass::detected;  // the class at the first undetected point above the threshold
  bool monotonic = true;          // at most one change between detected and not detected
  std::vector<Edge> edges;        // every change of class, lowest first
  std::vector<EscapeRange> escapes;  // lowest first
  std::vector<SweepPoint> points;  // every point, lowest resistance first
};

// every point of the grid and the bisection together; throws on no point, a resistance given
// twice, or one not above 0
SweepSummary summarize(std::vector<SweepPoint> points);

// "detected to escape in [3401, 3652] Ohm"
std::string edge_text(const Edge &edge);
// "escape from [3401, 3652] Ohm to [5109, 5490] Ohm", with "1 Ohm (the lowest point)" or
// "1e+06 Ohm (the highest point)" for an open end
std::string escape_text(const EscapeRange &range);

}  // namespace hr
