// hrcells qcrit: the critical charge of every diffusion node of an extracted cell in every state
// it can hold, searched inside one ngspice session
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

#include "cells/description.hpp"
#include "study/strike.hpp"

namespace hr {

struct QcritOptions {
  std::string cell;
  std::string cells_dir = "cells";
  std::string kit_root;
  std::string devices;
  std::string corner, netlist, dir;
  std::string spec = "signoff/hrcells.limits.toml";
  // the composition of record composition.json is struck instead, from these kit netlists
  std::string composition;
  std::string kit_netlists = "build/study/compose/kit";
  int jobs = 0;
  int steps = 10;
  double floor_fc = 0.1, ceiling_fc = 1000;
  // these alone, when given
  std::string node, state;
  // with node and state: one transient at this charge, in place of the search
  double charge_fc = 0;
  bool charge_given = false;
};

// one state the cell can hold: the level of each input, in the order of the bench's inputs
struct CellState {
  std::string name;  // "101", or "w2_clk1" for a ratioed cell (inputs X1 to Xw high)
  std::string text;  // "A=1 B=0 C=1", "W=2 CLK=1"
  std::vector<bool> levels;
};

// every input word of a static cell; a ratioed cell's states by weight and CLK, since its stage
// is symmetric in its inputs
std::vector<CellState> cell_states(const std::vector<std::string> &inputs, int ratioed_inputs);

// The output levels that give a value: a 0 at or below low and a 1 at or above high
struct OutputSwing {
  double low = 0, high = 0;
  std::string name;
};
// a static cell or a composition, within 10% of VDD of the rail
OutputSwing full_swing(double vdd);
// our ratioed cell, its stated highest 0 and lowest 1
OutputSwing stated_swing(const Threshold &threshold);
// empty when level gives value inside swing, else why not
std::string level_fault(double level, bool value, const OutputSwing &swing);

// the result of one criterion of one strike
struct StrikeCriterion {
  std::string name;     // "50%" or "far band"
  double edge_v = 0;    // the output level that counts as upset once passed
  ChargeSearch::Outcome outcome = ChargeSearch::Outcome::not_upset;
  double critical_c = 0;  // with the outcome critical
  int runs = 0;
};

struct StrikeResult {
  std::string node, state;
  std::vector<StrikeCriterion> criteria;
};

// the strike of least critical charge by a criterion; strikes that are not upset are passed by,
// and none upset gives -1
int least_strike(const std::vector<StrikeResult> &strikes, std::size_t criterion);

int run_qcrit(const QcritOptions &options, std::ostream &out, std::ostream &err);

}  // namespace hr
