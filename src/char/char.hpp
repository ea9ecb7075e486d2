// hrcells char: NLDM Liberty of full-swing cells from ngspice runs on the extracted netlists
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

#include "cells/function.hpp"
#include "char/edge.hpp"
#include "views/liberty.hpp"

namespace hr {

struct CharOptions {
  std::vector<std::string> cells;
  std::string corner;
  std::string spec = "signoff/hrcells.limits.toml";
  std::string kit_root;
  std::string devices;  // the kit's device limits, sg13g2_tech.json
  std::string cells_dir = "cells";
  std::string netlist = "build/extracted/{cell}.spice";
  std::string lef = "build/lef/{cell}.lef";
  std::string out;
  std::string run_dir = "build/char";
  // slew thresholds of the library in percent of VDD; 0 takes the kit's, which ratioed cells never reach
  double slew_low_pct = 0, slew_high_pct = 0;
  int jobs = 0;
  std::string waveform = "signoff/driver_edge.toml";  // the input edge, [models] waveform
  bool kit_cells = false;
  // points added to the kit's transition (ns) and load (pF) index, inside its range
  std::vector<double> add_transitions, add_loads;  // the kit's own cells, described by its Liberty and CDL
  std::string only_pin;    // one related pin, for the benchmark
  bool per_point = false;  // one ngspice process per table point, for the benchmark
};

int run_char(const CharOptions &options, std::ostream &out, std::ostream &err);

// one table point of one side state, as measured
struct PointResult {
  double delay_rise = 0, delay_fall = 0;    // output edges, s
  double slew_rise = 0, slew_fall = 0;      // output edges, s
  double energy_rise = 0, energy_fall = 0;  // internal energy of the output edges, J
  double charge_rise = 0, charge_fall = 0;  // charge into the related input on its rising and falling edge, C
  // output from 50% of VDD to the sampling flop's VIH when it rises, and to its VIL when it falls, s
  double band_rise = 0, band_fall = 0;
};

// The side states whose full tables are run: for each output edge and each screened point, the
// state with the largest delay there. screens[state][point]; the result is sorted and unique.
std::vector<std::size_t> slowest_states(const std::vector<std::vector<PointResult>> &screens);

// the state of the largest leakage
std::size_t worst_leakage(const std::vector<LeakageState> &states);

// table points in the order the session runs them: rows of input transition, loads rising
struct TablePoint {
  double transition = 0, load = 0;  // ns, pF
  bool starts_row = false;           // no earlier point at the same input transition
  // a row start whose time step follows its own input edge only, not the quickest output of the
  // last row start: the screen's point at the largest transition and load, whose output is far
  // slower than that of the point before it
  bool own_step = false;
};
std::vector<TablePoint> table_points(const std::vector<double> &index_1, const std::vector<double> &index_2);

struct ArcDeck {
  std::string title;            // the deck's title line, without the star
  std::string header, netlist;  // files to include
  std::string cell;
  std::vector<std::string> instance;  // node of each port, in the subcircuit's order
  std::string pin;                    // related input, driven on node "in"
  std::vector<std::pair<std::string, bool>> side;  // node side_NAME held at each value
  bool positive = true;
  double vdd = 0;
  double slew_low = 0.2, slew_high = 0.8, delay_at = 0.5;  // thresholds, shares of vdd
  // the input edge, stretched so that it takes each point's transition from slew_low to slew_high
  Waveform waveform = Waveform::ramp();
  double vil = 0, vih = 0;  // the sampling flop's D-input band, V
};
// A session that runs each point as one transient with the input rising and then falling, and
// writes one line per point to points.txt.
std::string arc_deck(const ArcDeck &deck, const std::vector<TablePoint> &points);
// points.txt: exactly one line per point, else an error naming the arc and the point
std::vector<PointResult> read_points(const std::string &path, const std::vector<TablePoint> &points,
                                     const std::string &arc);

}  // namespace hr
