#include "study/sweep.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <iterator>

#include "geom/geom.hpp"

namespace hr {

std::string ohms_text(double ohms) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g Ohm", ohms);
  return text;
}

namespace {

bool detected(const SweepPoint &point) { return point.fault_class == FaultClass::detected; }

// lowest resistance first, after checking every value
std::vector<SweepPoint> sorted_points(std::vector<SweepPoint> points) {
  for (const auto &p : points)
    if (!(p.ohms > 0) || std::isinf(p.ohms))
      throw Error("bridge sweep: resistance " + ohms_text(p.ohms) + " is not a finite resistance above 0");
  std::sort(points.begin(), points.end(),
            [](const SweepPoint &a, const SweepPoint &b) { return a.ohms < b.ohms; });
  for (std::size_t i = 1; i < points.size(); ++i)
    if (points[i].ohms == points[i - 1].ohms)
      throw Error("bridge sweep: resistance " + ohms_text(points[i].ohms) + " is given twice");
  return points;
}

}  // namespace

std::vector<double> grid_ohms() { return {1, 10, 100, 1e3, 1e4, 1e5, 1e6}; }

Bisection::Bisection(const std::vector<SweepPoint> &grid, int steps) {
  if (steps < 0) throw Error("bridge sweep: " + std::to_string(steps) + " bisection steps");
  auto points = sorted_points(grid);
  for (std::size_t i = 1; i < points.size(); ++i) {
    if (detected(points[i - 1]) && !detected(points[i])) {
      detected_ = points[i - 1].ohms;
      undetected_ = points[i].ohms;
      steps_left_ = steps;
      return;
    }
  }
}

bool Bisection::done() const { return steps_left_ == 0; }

double Bisection::next() const {
  if (done()) throw Error("bridge sweep: the bisection is done and has no resistance to simulate");
  return std::sqrt(detected_ * undetected_);
}

void Bisection::update(const SweepPoint &point) {
  const double ohms = next();
  if (point.ohms != ohms)
    throw Error("bridge sweep: result for " + ohms_text(point.ohms) + ", the bisection asked for " +
                ohms_text(ohms));
  (detected(point) ? detected_ : undetected_) = ohms;
  --steps_left_;
}

SweepSummary summarize(std::vector<SweepPoint> points) {
  if (points.empty()) throw Error("bridge sweep: no simulated resistance");
  SweepSummary summary;
  summary.points = sorted_points(std::move(points));
  const auto &sorted = summary.points;

  // threshold and the class above it
  auto first_undetected = std::find_if(sorted.begin(), sorted.end(), [](const SweepPoint &p) { return !detected(p); });
  if (first_undetected == sorted.end()) {
    summary.outcome = "detected to the top";
    summary.threshold_ohms = sorted.back().ohms;
  } else {
    summary.outcome = first_undetected == sorted.begin() ? "not detected at 1 Ohm" : "threshold";
    summary.threshold_ohms = first_undetected == sorted.begin() ? 0 : std::prev(first_undetected)->ohms;
    summary.above = first_undetected->fault_class;
  }

  // changes along R
  int changes = 0;
  for (std::size_t i = 1; i < sorted.size(); ++i)
    if (detected(sorted[i]) != detected(sorted[i - 1])) ++changes;
  summary.monotonic = changes <= 1;

  // escape range
  for (const auto &p : sorted) {
    if (p.fault_class != FaultClass::escape) continue;
    if (summary.escape_low == 0) summary.escape_low = p.ohms;
    summary.escape_high = p.ohms;
  }
  return summary;
}

}  // namespace hr
