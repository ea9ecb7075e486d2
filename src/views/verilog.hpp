// Verilog model of a cell: its function, with specify delays read from its Liberty
#pragma once
#include <optional>
#include <string>

#include "cells/description.hpp"
#include "views/liberty.hpp"

namespace hr {

// Delays are the cell_rise and cell_fall of each timing arc at the given input transition (ns)
// and load (pF). A value that is not given takes the second point of the table's index, and a
// given one must be above 0 and inside the table.
std::string write_verilog(const Description &description, const LibertyGroup &library,
                          std::optional<double> transition, std::optional<double> load, const std::string &generator);

}  // namespace hr
