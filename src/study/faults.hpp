// hrcells faults: the paper's faults injected into an extracted single-output checker, read
// against the sampling flop's band, classified and compared with Section III.1
#pragma once
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "cells/description.hpp"
#include "study/classify.hpp"
#include "study/roles.hpp"

namespace hr {

// empty fields come from SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD; a corner
// given outside signoff makes the header and supply of that corner of the specification
struct FaultOptions {
  std::string cell;
  std::string cells_dir = "cells";
  std::string kit_root;
  std::string devices;  // the kit's device limits, sg13g2_tech.json
  std::string header, netlist, dir, vdd, corner;
  std::string spec = "signoff/hrcells.limits.toml";
  std::string fixture = "tests/fixtures/paper_fault_classes.toml";
  int jobs = 0;
};

// one fault and its model
struct FaultCase {
  std::string name;   // as the paper's records name it, "X1 stuck-at 0", or "pm1 finger X2 stuck-open"
  std::string model;  // plain words
  bool paper = true;  // counted against the paper; single fingers are our own records
  std::map<std::string, int> held;  // input or clock port held at 0 or 1
  int tied = -1;                    // output tied through 10 Ohm to VSS (0) or VDD (1)
  std::vector<Edit> edits;
};

// the fault-free case first, then classes a to h, then the faults of single fingers
std::vector<FaultCase> fault_cases(const Threshold &threshold, const ExtractedCell &cell, const Roles &roles);

// the words in the order they are applied: the test set, then every other word in binary order
std::vector<Word> applied_words(int n, int m);

// clock period of the bench, ns, and the read times of word k within it
struct BenchTiming {
  double period_ns = 2.0, edge_ns = 0.05;
  double read_low_ns(std::size_t k) const { return period_ns * (k + 0.45); }
  double read_high_ns(std::size_t k) const { return period_ns * (k + 0.95); }
};

int run_faults(const FaultOptions &options, std::ostream &out, std::ostream &err);

}  // namespace hr
