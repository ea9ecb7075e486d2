// hrcells pathsim: the block's worst setup path in ngspice at the signed-off period
#pragma once
#include <iosfwd>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "cells/description.hpp"

namespace hr {

// empty fields come from SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, SIGNOFF_VDD and SIGNOFF_CORNER
struct PathSimOptions {
  std::string cell;
  std::string cells_dir = "cells";
  std::string kit_root;
  std::string devices;  // the kit's device limits, sg13g2_tech.json
  std::string block_dir = "build/block";
  std::string paths;  // default BLOCK_DIR/paths_CORNER.csv
  std::string sdc = "block/hr_block.sdc";
  double period_ns = std::numeric_limits<double>::quiet_NaN();  // default: the SDC's clk_period
  double clock_edge_ns = 0.1;
  std::string header, netlist, dir, vdd, corner;
};

// one row of block/sta.tcl's CSV
struct StaPath {
  std::string sampler, instance, pin, edge;
  double slack_ns = 0;
};

// the row of least slack_ns; the first of equal ones
StaPath worst_sta_path(const std::string &csv);

// "set clk_period X", on exactly one line
double sdc_period(const std::string &sdc);

// total capacitance of each net of a SPEF file whose pins carry no capacitance, pF
std::map<std::string, double> spef_wire_caps(const std::string &spef);

// one instance of a flat structural Verilog netlist
struct NetlistInstance {
  std::string master;
  std::map<std::string, std::string> pins;  // pin -> net
};
NetlistInstance find_instance(const std::string &verilog, const std::string &name);

// Input words of one period each: every word of the data inputs in binary order, twice. The
// expected output is held for both halves of each period, CLK high first.
struct PathCycle {
  std::map<std::string, bool> word;
  bool clk_high_value = false, clk_low_value = false;
};
std::vector<PathCycle> path_cycles(const Description &description);

// whether the outputs change on the rising and on the falling edge somewhere in the sequence
void require_both_edges(const std::vector<PathCycle> &cycles, bool sampled_on_fall, const std::string &cell);

int run_pathsim(const PathSimOptions &options, std::ostream &out, std::ostream &err);

}  // namespace hr
