// Resistance sweep of one bridge: a grid of one point per decade, then bisection inside the
// bracket where detection stops, and the summary of every point
#pragma once
#include <string>
#include <vector>

#include "study/classify.hpp"

namespace hr {

// a resistance in messages and lines: four significant digits, "2371 Ohm"
std::string ohms_text(double ohms);

// 1 Ohm to 1 MOhm, one point per decade
std::vector<double> grid_ohms();

// one simulated resistance and its class
struct SweepPoint {
  double ohms = 0;
  FaultClass fault_class = FaultClass::escape;
};

// Bisection between a detected resistance and the next one that is not, geometric midpoints,
// a fixed count of steps. It starts from the first change from detected to not detected along
// the points given, lowest resistance first; done() at once when there is no such change.
class Bisection {
 public:
  Bisection(const std::vector<SweepPoint> &grid, int steps);
  bool done() const;
  double next() const;           // the resistance to simulate; throws when done
  void update(const SweepPoint &point);  // the result of next(); throws for another resistance
  int steps_left() const { return steps_left_; }

 private:
  double detected_ = 0, undetected_ = 0;
  int steps_left_ = 0;
};

struct SweepSummary {
  // "threshold", "detected to the top" (every point detected), "not detected at 1 Ohm"
  std::string outcome;
  double threshold_ohms = 0;      // the largest resistance still detected; 0 when none is
  FaultClass above = FaultClass::detected;  // the class at the first undetected point above the threshold
  bool monotonic = true;          // at most one change between detected and not detected
  double escape_low = 0, escape_high = 0;  // the least and largest resistance that escaped; 0 when none did
  std::vector<SweepPoint> points;  // every point, lowest resistance first
};

// every point of the grid and the bisection together; throws on no point, a resistance given
// twice, or one not above 0
SweepSummary summarize(std::vector<SweepPoint> points);

}  // namespace hr
