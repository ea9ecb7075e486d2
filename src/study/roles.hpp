// Transistors of an extracted threshold cell by their role, and the netlist edits of the fault models
#pragma once
#include <string>
#include <vector>

namespace hr {

// one transistor of an extracted subcircuit: an instance of a kit MOS model, X or M line
struct Transistor {
  std::string name;
  std::string drain, gate, source, bulk;
  std::string model;
  bool pmos = false;
  std::size_t line = 0;  // index into ExtractedCell::body
};

// the subcircuit of one cell in an extracted netlist
struct ExtractedCell {
  std::string name, netlist;
  std::vector<std::string> ports;
  std::vector<std::string> body;  // element lines between .subckt and .ends, continuations joined
  std::vector<Transistor> transistors;
};
ExtractedCell read_extracted(const std::string &netlist, const std::string &cell);

// one m/(m+1) module, each role as its fingers (indices into ExtractedCell::transistors)
struct Module {
  std::string output;     // Q, or Q0 and Q1 of the double-output checker
  std::string load_gate;  // pm1's gate: CLK, or the line I or its inverse
  std::vector<std::vector<std::size_t>> inputs;  // nm_i fingers, by input in the order given
  std::vector<std::size_t> pmm, pm1;
};

struct Roles {
  std::vector<Module> modules;
  std::string inverse;  // double-output checker: the inverter's output net
  std::vector<std::size_t> inverter_nmos, inverter_pmos;
};

// Roles from gate and diffusion nets together. nm_i is an NMOS with gate inputs[i], the output on
// either diffusion terminal and VSS on the other; pmm a PMOS with gate VSS between the output and
// VDD; pm1 a PMOS with gate clock between the output and VDD. Stops naming the cell unless it finds
// every input, pmm and pm1, and every transistor of the cell has a role.
Roles find_single_roles(const ExtractedCell &cell, const std::vector<std::string> &inputs, const std::string &clock,
                        const std::string &output, const std::string &vdd = "VDD", const std::string &vss = "VSS");

// Double-output checker (modules L0 and L1 and the inverter INV): the inverter is the NMOS and
// PMOS pair with gate line_i, and each module's pm1 has its gate on line_i or on the inverter's
// output. outputs are the two module outputs (Q0, Q1).
Roles find_double_roles(const ExtractedCell &cell, const std::vector<std::string> &inputs, const std::string &line_i,
                        const std::vector<std::string> &outputs, const std::string &vdd = "VDD",
                        const std::string &vss = "VSS");

// one change to the netlist of a fault model
struct Edit {
  enum class Kind { open, gate_to };
  Kind kind = Kind::open;
  std::vector<std::size_t> transistors;  // every finger of a role, or one finger
  std::string net;  // open: the net whose terminal moves to a new node (the module output); gate_to: the gate's new net
};

// The subcircuit under a new name with the edits applied. An open moves each transistor's
// terminal on net to a node of its own, which gets 1 TOhm to vss so ngspice has a DC path.
// Every other line is kept as written.
std::string edited_subckt(const ExtractedCell &cell, const std::string &new_name, const std::vector<Edit> &edits,
                          const std::string &vss = "VSS");

}  // namespace hr
