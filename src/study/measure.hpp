// hrcells measure: delay, energy, static current, area and transistor count of one of our cells
// or of its kit composition, by the same benches at one corner
#pragma once
#include <iosfwd>
#include <optional>
#include <string>
#include <vector>

namespace hr {

struct MeasureOptions {
  std::string cell;
  std::string cells_dir = "cells";
  std::string kit_root;
  std::string devices;
  std::string corner, dir;
  std::string spec = "signoff/hrcells.limits.toml";
  std::string netlist;  // our cell's extracted netlist
  std::string lef;      // our cell's LEF
  // the composition of record composition.json is measured instead, from these kit netlists
  std::string composition;
  std::string kit_netlists = "build/study/compose/kit";
  double period_ns = 0;  // the block's clock period, for the energy per operation
  double transition_ps = 100;
  // total load on the output, fF: a capacitor to ground makes up what the bench's pins leave
  std::optional<double> load_ff;
  // Each word of the energy sequence and each edge of an arc. At slow_1p08V_125C the composition
  // of hr_chk1of4_x1 still draws 0.35 uA, a hundred times its static current, 1.6 ns after an edge.
  double hold_ns = 2.5;
  int jobs = 0;
};

// the words of a cyclic Gray code over bits inputs: word k flips one input of word k - 1, and the
// first word follows the last
std::vector<unsigned> gray_sequence(int bits);

struct ArcFigure {
  std::string pin, state, input_edge, output_edge;
  double delay_s = 0, band_s = 0;
};
// the arc of greatest delay (band: of greatest band time); -1 for none
int worst_arc(const std::vector<ArcFigure> &arcs, bool band);
// the arc of least delay (band: of least band time); -1 for none
int least_arc(const std::vector<ArcFigure> &arcs, bool band);
// The least arc when its delay (band: band time) lies at or below floor_s, else -1. A full-swing
// output must cross after its input, so floor_s is 0 there. A ratioed output can pass 50%, and
// nearly the far edge of the band, before a slow input reaches 50%, because pm1 conducts early. It
// cannot move before the input starts, so floor_s is minus half a ramp there.
int implausible_arc(const std::vector<ArcFigure> &arcs, bool band, double floor_s);

// Energy per input transition: the supply energy less the static current's over the held words and
// less the energy that charged the load on each rise of the output, over the transitions.
struct EnergyFigures {
  double supply_j = 0, static_j = 0, load_j = 0;
  int transitions = 0;
  double per_transition() const;
  // with the mean static current drawn over one period
  double per_operation(double mean_static_a, double vdd, double period_s) const;
};
// static_a and output_v of every word of the sequence in its order; load_f charged from vdd
EnergyFigures energy_figures(double supply_j, const std::vector<double> &static_a,
                             const std::vector<double> &output_v, double hold_s, double load_f, double vdd);

// Empty when the figures can be right, else why not. The supply must deliver energy over the
// sequence. A full-swing subject's energy per transition must lie above 0 too. A ratioed cell's
// switching energy is smaller than the error of taking its static current out, so its energy per
// transition can be negative and is not held to that.
std::string energy_fault(const EnergyFigures &energy, bool full_swing);

// SHA-256 of bytes, as 64 lowercase hex digits
std::string sha256_hex(const std::string &bytes);

// The composition a record ran, as measure and qcrit write it and report reads it back
struct CompositionTag {
  std::string file;                // composition.json as given
  std::vector<std::string> cells;  // its kit cells, sorted
  std::string sha256;              // of its bytes
};
// the tag of composition_json, whose cells field names the kit cells
CompositionTag composition_tag(const std::string &composition_json);

int run_measure(const MeasureOptions &options, std::ostream &out, std::ostream &err);

}  // namespace hr
