// hrcells bridge: resistive bridges between the nets of an extracted single-output checker,
// swept from 1 Ohm to 1 MOhm with the inputs driven by kit inverters
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

#include "study/faults.hpp"
#include "study/sweep.hpp"

namespace hr {

struct BridgeOptions {
  FaultOptions checker;  // cell, corner or header and supply, netlist, run folder, jobs
  int steps = resolution_steps;  // bisection steps of every edge
  std::string pair;      // "NET,NET": this pair alone
  double ohms = 0;       // with pair: this resistance alone, in place of the sweep
  bool ohms_given = false;  // --ohms was on the command line, so 0 is refused, not read as absent
  bool ideal_drivers = false;  // inputs from ideal sources, to show what they hide
};

// one distinct pair of nets and the transistor terminals that stand for it
struct NetPair {
  std::string a, b;                 // ports, in the order of the cell's ports
  std::vector<std::string> sites;   // "nm2 gate-drain", "inputs X1 and X3"
  std::vector<std::string> rows;    // Table II rows, "nm gate-drain"
  std::string left_out;             // the reason when the pair is not swept
};

// every terminal pair of every role and every pair of inputs (the clock among them), reduced to
// distinct net pairs, in a fixed order
std::vector<NetPair> bridge_pairs(const CheckerBench &bench);

int run_bridge(const BridgeOptions &options, std::ostream &out, std::ostream &err);

}  // namespace hr
