// hrcells compose: a cell's Liberty function mapped onto the kit's library by Yosys and ABC, and
// the logic of the mapped netlist
#pragma once
#include <iosfwd>
#include <map>
#include <string>
#include <vector>

#include "cells/function.hpp"

namespace hr {

struct ComposeOptions {
  std::string cell;
  std::string cells_dir = "cells";
  std::string kit_root;
  // our Liberty that holds the cell's function; default: build/lib/hr_cells_typ_1p20V_25C.lib, or
  // hr_cells_ratioed_typ_1p20V_25C.lib for a ratioed cell
  std::string from;
  std::string liberty;  // default: the kit's sg13g2_stdcell Liberty at typ_1p20V_25C
  std::string lef;      // default: the kit's sg13g2_stdcell LEF
  std::string dir;      // mapped.v, cells.txt, composition.json and each script's run under yosys/
  std::string yosys = "yosys";
};

// one kit cell of the composition; pins in the order of the kit cell's Liberty
struct ComposedInstance {
  std::string name;  // u0, u1, ... in the order from the inputs to the output
  std::string cell;  // sg13g2_nand2_1
  std::vector<std::pair<std::string, std::string>> pins;  // pin, composition net
  std::string output;  // the kit cell's output pin
  Function function;   // "Y = !(A&B)", over the kit cell's pins
  double area_um2 = 0;  // SIZE from the kit's LEF
};

struct Composition {
  std::string cell;      // our cell whose Liberty function the composition computes
  std::string function;  // that function, as our Liberty states it
  std::vector<std::string> inputs;  // in our cell's port order; CLK of a ratioed cell is one of them
  std::string output;
  std::vector<ComposedInstance> instances;  // every input net of an instance is driven before it
  double area_um2 = 0;

  const ComposedInstance &instance(const std::string &name) const;  // throws naming the composition
  // the net the instance drives
  std::string driven_net(const ComposedInstance &instance) const;
};

// one instance of Yosys's write_verilog -noattr output, connections in the order written
struct MappedInstance {
  std::string name, cell;
  std::vector<std::pair<std::string, std::string>> pins;  // pin, net
};

// The one module of a mapped netlist. Nets joined by assign statements carry one name, the port's
// when the group holds one; an assign from a constant, or one that joins two ports, throws.
struct MappedNetlist {
  std::string module;
  std::vector<std::string> inputs, outputs;  // in the module's port order
  std::vector<MappedInstance> instances;
};

MappedNetlist read_mapped_verilog(const std::string &text, const std::string &source);

// A kit Liberty function in our syntax: * and + become & and |, and a postfix ' becomes a leading
// !, so "!((A1*A2)+B1)" reads "!((A1&A2)|B1)". Throws on anything else.
std::string kit_function(const std::string &liberty_function);

// Composition of record DIR/composition.json; throws naming the file on a missing or garbled one
Composition read_composition(const std::string &path);

// every net of the composition for one word of its inputs
std::map<std::string, bool> evaluate(const Composition &composition, const std::map<std::string, bool> &inputs);
// whether the output changes when the net that the instance drives is flipped in this word
bool observable(const Composition &composition, const std::string &instance, const std::map<std::string, bool> &inputs);

int run_compose(const ComposeOptions &options, std::ostream &out, std::ostream &err);

}  // namespace hr
