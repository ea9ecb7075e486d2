// The input edge of char and of signoff's arcs check: the normalised falling output edge of a kit
// sg13g2_inv_1 driven by another, read from a table or measured by hrcells edge
#pragma once
#include <iosfwd>
#include <string>
#include <utility>
#include <vector>

namespace hr {

// Stops of an edge, each a time (any unit) and a share of the swing. The share starts at 0 and
// ends at 1, and time and share both increase from stop to stop.
struct Waveform {
  std::vector<std::pair<double, double>> stops;

  static Waveform ramp() { return {{{0, 0}, {1, 1}}}; }
  // throws naming where on stops that break the rules above
  void check(const std::string &where) const;
  // time at which the edge reaches share, by linear interpolation; share in [0, 1]
  double time_at(double share) const;
  // the edge's whole length over its time from share low to share high
  double length_over(double low, double high) const;
  // "[[0, 0], [0.5, 0.2], ...]", as signoff's [models] waveform is written
  std::string text() const;
};

// [models] waveform of a signoff configuration file; a missing file, table, key or a table that
// breaks the rules stops with the file named
Waveform read_waveform(const std::string &path);

struct EdgeOptions {
  std::string spec = "signoff/hrcells.limits.toml";
  std::string kit_root;
  std::string out;     // the [models] table, signoff/driver_edge.toml
  std::string record;  // every edge measured, views/driver_edge.json
  std::string run_dir = "build/edge";
  int jobs = 0;
};

// one output edge of the driving inverter, as measured
struct MeasuredEdge {
  double t20_80 = 0, t50_99 = 0;  // s
  Waveform normalised;            // time in units of t20_80, from the first stop
};

// the stops of the output edge in samples (time, share of the swing), where share rises through
// 50% once: each share at or below 50% at its last crossing before the 50% point, each above at
// its first crossing after it
MeasuredEdge measure_edge(const std::vector<double> &time, const std::vector<double> &share,
                          const std::string &what);
// shares at which the table has a stop; the first and last are taken as 0 and 1
const std::vector<double> &edge_shares();

int run_edge(const EdgeOptions &options, std::ostream &out);

}  // namespace hr
