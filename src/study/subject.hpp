// What a study bench drives: one of our extracted cells, or the composition of extracted kit
// cells that computes the same function
#pragma once
#include <string>
#include <vector>

#include "cells/description.hpp"
#include "cells/function.hpp"
#include "netlist/cdl.hpp"
#include "study/compose.hpp"

namespace hr {

struct Subject {
  std::string cell;  // our cell
  bool composition = false;
  std::string name;     // "hr_maj3_x1", or "composition of hr_maj3_x1 (3 kit cells)"
  std::string subckt;   // the subcircuit the bench instantiates
  std::string netlist;  // the file that defines it
  Description description;          // our cell's, for its ports and stage
  std::vector<std::string> ports;   // the subcircuit's, in order; a composition's equal our cell's
  std::vector<std::string> inputs;  // bench order: a ratioed cell's stage inputs, then its clock
  std::string output;
  Function function;  // the output over the inputs
  std::size_t transistors = 0;
  std::size_t instances = 1;  // kit cells of a composition
  double area_um2 = 0;
  Composition parts;  // of a composition
};

// One of our cells as signoff extracted it. lef gives the area, when it is given. The netlist must have the
// schematic's ports and values ngspice reads as written.
Subject cell_subject(const std::string &cells_dir, const std::string &cell, const std::string &netlist,
                     const std::string &lef, const DeviceRanges &ranges);

// The composition of record composition_json, assembled into dir/composition.spice from the kit
// cells that signoff extracted into kit_netlists. Each kit subcircuit is renamed there with the
// suffix _extracted, so the bench can include the kit's own netlist for its loads.
Subject composition_subject(const std::string &cells_dir, const std::string &cell, const std::string &composition_json,
                            const std::string &kit_netlists, const std::string &dir, const DeviceRanges &ranges);

// Throws unless the ports of a subcircuit read from netlist are exactly the instance's pins and the
// supplies, in any order and of any case, naming the instance, the cell and the port
void check_instance_ports(const std::string &instance, const std::string &cell, const std::string &netlist,
                          const std::vector<std::string> &ports, const std::vector<std::string> &pins,
                          const std::vector<std::string> &supplies);

// a node of a subject that owns a diffusion, as a bench inside instance Xcell reaches it
struct DiffusionNode {
  std::string name;      // Y, n1, or u2.net1 inside a composition's kit cell
  std::string net;       // bench net: out, xcell.n1, xcell.xu2.net1
  std::vector<std::string> diffusion;  // "n", "p"
  std::string instance;  // the kit cell that owns it, for a composition
};

// every node that owns a diffusion but the supplies, the output first, then by name; an input
// that owns a diffusion throws, because the bench drives it from an ideal source
std::vector<DiffusionNode> diffusion_nodes(const Subject &subject);

}  // namespace hr
