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

std::string bracket_text(double low_ohms, double high_ohms) {
  char text[64];
  std::snprintf(text, sizeof text, "[%.4g, %.4g] Ohm", low_ohms, high_ohms);
  return text;
}

double bracket_ratio(int steps) { return std::pow(10.0, std::ldexp(1.0, -steps)); }

std::string resolution_text(int steps) {
  const double percent = (bracket_ratio(steps) - 1) * 100;
  char text[64];
  std::snprintf(text, sizeof text, percent >= 10 ? "10^(1/%.0f) (%.0f%%)" : "10^(1/%.0f) (%.2g%%)",
                std::ldexp(1.0, steps), percent);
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
  if (steps < resolution_steps)
    throw Error("bridge sweep: " + std::to_string(steps) + " bisection steps leave brackets of " +
                resolution_text(std::max(steps, 0)) + ", coarser than the resolution of " +
                resolution_text(resolution_steps) + ", which takes at least " + std::to_string(resolution_steps));
  if (steps > most_steps)
    throw Error("bridge sweep: " + std::to_string(steps) + " bisection steps, more than the limit of " +
                std::to_string(most_steps));
  points_ = sorted_points(grid);
  closed_decades_ = std::ldexp(1.0, -steps);

  // Each round halves every open bracket in log R, so the widest one fixes the rounds needed.
  double widest = closed_decades_;
  for (std::size_t i = 1; i < points_.size(); ++i) widest = std::max(widest, std::log10(points_[i].ohms / points_[i - 1].ohms));
  round_limit_ = static_cast<int>(std::ceil(std::log2(widest / closed_decades_) - 1e-9));
}

std::vector<double> Bisection::open_midpoints() const {
  std::vector<double> midpoints;
  for (std::size_t i = 1; i < points_.size(); ++i) {
    const SweepPoint &low = points_[i - 1], &high = points_[i];
    if (low.fault_class != high.fault_class && std::log10(high.ohms / low.ohms) > closed_decades_ * (1 + 1e-9))
      midpoints.push_back(std::sqrt(low.ohms * high.ohms));
  }
  return midpoints;
}

std::vector<double> Bisection::next() const {
  const auto midpoints = open_midpoints();
  if (!midpoints.empty() && rounds_ >= round_limit_)
    throw Error("bridge sweep: " + std::to_string(midpoints.size()) + " brackets are still open after " +
                std::to_string(rounds_) + " rounds, the limit");
  return midpoints;
}

bool Bisection::done() const { return open_midpoints().empty(); }

void Bisection::update(const std::vector<SweepPoint> &results) {
  const auto asked = next();
  if (asked.empty()) throw Error("bridge sweep: the bisection is done and takes no result");
  const auto given = sorted_points(results);
  for (const auto &p : given)
    if (!std::binary_search(asked.begin(), asked.end(), p.ohms))
      throw Error("bridge sweep: result for " + ohms_text(p.ohms) + ", which this round did not ask for");
  for (double ohms : asked)
    if (std::none_of(given.begin(), given.end(), [&](const SweepPoint &p) { return p.ohms == ohms; }))
      throw Error("bridge sweep: no result for " + ohms_text(ohms) + " of this round");
  auto merged = points_;
  merged.insert(merged.end(), given.begin(), given.end());
  points_ = sorted_points(std::move(merged));
  ++rounds_;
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

  // edges and changes of detection
  int changes = 0;
  for (std::size_t i = 1; i < sorted.size(); ++i) {
    if (sorted[i].fault_class == sorted[i - 1].fault_class) continue;
    summary.edges.push_back({sorted[i - 1].fault_class, sorted[i].fault_class, sorted[i - 1].ohms, sorted[i].ohms});
    if (detected(sorted[i]) != detected(sorted[i - 1])) ++changes;
  }
  summary.monotonic = changes <= 1;

  // escape ranges
  for (std::size_t i = 0; i < sorted.size(); ++i) {
    if (sorted[i].fault_class != FaultClass::escape) continue;
    std::size_t last = i;
    while (last + 1 < sorted.size() && sorted[last + 1].fault_class == FaultClass::escape) ++last;
    EscapeRange range;
    range.low_ohms = sorted[i].ohms;
    range.high_ohms = sorted[last].ohms;
    if (i > 0) range.from = Edge{sorted[i - 1].fault_class, FaultClass::escape, sorted[i - 1].ohms, sorted[i].ohms};
    if (last + 1 < sorted.size())
      range.to = Edge{FaultClass::escape, sorted[last + 1].fault_class, sorted[last].ohms, sorted[last + 1].ohms};
    summary.escapes.push_back(range);
    i = last;
  }
  return summary;
}

std::string edge_text(const Edge &edge) {
  return class_name(edge.below) + " to " + class_name(edge.above) + " in " + bracket_text(edge.low_ohms, edge.high_ohms);
}

std::string escape_text(const EscapeRange &range) {
  return "escape from " +
         (range.from ? bracket_text(range.from->low_ohms, range.from->high_ohms)
                     : ohms_text(range.low_ohms) + " (the lowest point)") +
         " to " +
         (range.to ? bracket_text(range.to->low_ohms, range.to->high_ohms)
                   : ohms_text(range.high_ohms) + " (the highest point)");
}

}  // namespace hr
