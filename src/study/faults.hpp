// hrcells faults: the paper's faults injected into an extracted single-output checker, read
// against the sampling flop's band, classified and compared with Section III.1
#pragma once
#include <functional>
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "cells/description.hpp"
#include "spice/ngspice.hpp"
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
  // The largest time step. ngspice otherwise takes the 5 ps print step as its largest, which
  // costs five times the run time and moves no read by more than 0.02 mV.
  double max_step_ps = 50;
  double read_low_ns(std::size_t k) const { return period_ns * (k + 0.45); }
  double read_high_ns(std::size_t k) const { return period_ns * (k + 0.95); }
};

// A single-output checker on its bench: the cell as extracted, its roles, and the session
// settings that every fault and bridge shares
struct CheckerBench {
  FaultOptions options;
  Description description;
  ExtractedCell cell;
  Roles roles;
  std::string corner, header, netlist, stdcell, dir, command;
  RunFolder folder;  // dir is its path(); commit() once the records are written
  double vdd = 0;
  std::vector<Word> words;  // as applied_words gives them
  BenchTiming timing;
  bool inverter_drivers = false;  // inputs and CLK through sg13g2_inv_1, as the paper drove its checker
};

// reads the description, header or corner, netlist and roles; subcommand names the command line
CheckerBench prepare_checker(const FaultOptions &options, const std::string &subcommand);

// One ngspice session of the bench. The cell carries the fault's edits, extra holds more
// top-level elements (nets in, out, vdd and 0), and each run is a list of control lines
// (alter ...) followed by one transient; run r writes rows "r * words + k low high" to
// reads.txt. with_band also sweeps a second flop's D input into transfer.txt.
std::string checker_deck(const CheckerBench &bench, const FaultCase &fault, const std::vector<std::string> &extra,
                         const std::vector<std::vector<std::string>> &runs, bool with_band, const std::string &title);
// the bench net of a port: in_NAME, out, vdd or 0
std::string bench_net(const CheckerBench &bench, const std::string &port);
// the reads of one session, by run and then by word; describe(run) names a run in errors
std::vector<std::vector<WordReads>> read_session(const CheckerBench &bench, const std::string &folder,
                                                 std::size_t runs, const std::string &owner,
                                                 const std::function<std::string(std::size_t)> &describe);

int run_faults(const FaultOptions &options, std::ostream &out, std::ostream &err);

}  // namespace hr
