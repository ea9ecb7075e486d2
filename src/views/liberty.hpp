// Liberty: a reader for the kit's libraries and our own, and the writer of hr_cells_CORNER.lib
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "cells/description.hpp"
#include "char/edge.hpp"

namespace hr {

// one group of a Liberty file, with its attributes and subgroups
struct LibertyGroup {
  std::string type;
  std::vector<std::string> names;
  std::vector<std::pair<std::string, std::string>> simple;               // key : value ;
  std::vector<std::pair<std::string, std::vector<std::string>>> complex;  // key (a, b) ;
  std::vector<LibertyGroup> groups;
  std::string where;  // file and line

  const std::string *value(const std::string &key) const;  // a simple attribute, or null
  const std::vector<std::string> *arguments(const std::string &key) const;
  std::vector<const LibertyGroup *> children(const std::string &type) const;
  // the one subgroup of a type and name; throws naming this group when there is none
  const LibertyGroup &child(const std::string &type, const std::string &name) const;
};

LibertyGroup parse_liberty(const std::string &text, const std::string &source);
LibertyGroup read_liberty(const std::string &path);

// The cell of the description in a Liberty, once the Liberty agrees with the description. Every
// pin is a signal port with the same direction, the output's function equals the description's
// over the same inputs, every related_pin is an input port, named once, and every input that the
// function depends on has a timing group. Anything else throws naming the Liberty's line and pin.
const LibertyGroup &described_cell(const LibertyGroup &library, const Description &description);

// numbers of a quoted list "0.1, 0.2"; throws naming what on anything else
std::vector<double> liberty_numbers(const std::string &list, const std::string &what);
// an index that is read from a template: at least two numbers, each larger than the one before
std::vector<double> increasing_index(const std::string &list, const std::string &what);

struct Table {
  std::vector<double> index_1, index_2;   // input transition ns, output load pF
  std::vector<std::vector<double>> values;  // [index_1][index_2]
};
// a table's values group as read from a Liberty timing or power group
Table read_table(const LibertyGroup &group, const std::string &what);
// bilinear lookup inside the table's range
double table_lookup(const Table &table, double transition, double load);

struct TimingArc {
  std::string related_pin, sense;
  Table cell_rise, rise_transition, cell_fall, fall_transition;
  Table rise_power, fall_power;  // internal energy, pJ
};

struct LibertyInput {
  std::string name;
  double rise_capacitance = 0, fall_capacitance = 0;  // pF
  double max_transition = 0;
};

struct LibertyOutput {
  std::string name, function;
  double max_capacitance = 0, min_capacitance = 0;
  std::vector<TimingArc> arcs;
};

struct LeakageState {
  std::string when;
  double power_pw = 0;
};

struct LibertyCell {
  std::string name;
  double area = 0;
  // stated swing of a ratioed output, V: highest 0 and lowest 1; 0 for a full-swing cell
  double swing_low = 0, swing_high = 0;
  std::vector<LeakageState> leakage;
  std::vector<LibertyInput> inputs;
  std::vector<LibertyOutput> outputs;
};

// the library header: corner and the kit's units and thresholds, copied from its Liberty
struct LibertyHeader {
  std::string name;
  double process = 1, voltage = 0, temperature = 0;
  std::vector<std::pair<std::string, std::string>> kit_attributes;
  std::vector<double> index_1, index_2;
  std::string input_edge;  // how the tables' input edge was made, written as a comment
};

// units, thresholds and the 7 by 7 delay template of a kit library
LibertyHeader kit_header(const LibertyGroup &kit_library, const std::string &name);
// a threshold of the header as a share of VDD, such as slew_lower_threshold_pct_rise
double header_share(const LibertyHeader &header, const std::string &key);
// The header with other slew thresholds, in percent, for both edges. The transition index is
// scaled by the time that the input edge takes between them, so each index point is the same
// input edge as before.
LibertyHeader with_slew_thresholds(const LibertyHeader &header, double lower_pct, double upper_pct,
                                   const Waveform &edge = Waveform::ramp());
// Writes the library; stops naming the cell and corner when a ratioed cell's swing does not hold
// the slew thresholds and the delay threshold strictly inside it.
std::string write_liberty(const LibertyHeader &header, const std::vector<LibertyCell> &cells,
                          const std::string &generator);

}  // namespace hr
