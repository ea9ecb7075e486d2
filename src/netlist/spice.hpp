// Subcircuits of a SPICE netlist, such as the one that signoff extracts
#pragma once
#include <string>
#include <vector>

#include "netlist/cdl.hpp"

namespace hr {

// ports of .subckt name in a SPICE netlist; throws when it is missing or not closed by .ends
std::vector<std::string> subckt_ports(const std::string &netlist, const std::string &name);
// throws unless the netlist's subcircuit has exactly these ports in this order
void check_ports(const std::string &netlist, const std::string &name, const std::vector<std::string> &ports);
// Throws for the first value in .subckt name that ngspice would read otherwise than written: any
// element value or parameter that is not a SPICE number, and any MOS of a kit model whose w or l
// is missing or outside the kit's range. Element kinds other than M, X, R, C and L are refused.
void check_values(const std::string &netlist, const std::string &name, const DeviceRanges &ranges);
bool defines_subckt(const std::string &path, const std::string &name);
// A kit cell that a bench connects by position: the first of files that defines it must give it
// exactly these ports in this order. Empty names in files are skipped.
void check_bench_ports(const std::vector<std::string> &files, const std::string &name,
                       const std::vector<std::string> &ports);
// the port orders that the benches' sg13g2_inv_1 and sg13g2_dfrbp_1 lines assume
const std::vector<std::string> &inverter_ports();
const std::vector<std::string> &flop_ports();

}  // namespace hr
