// hrcells window: read levels of a ratioed cell against the sg13g2_dfrbp_1 D-input band, one sample per run
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

#include "cells/description.hpp"
#include "netlist/spice.hpp"
#include "sizing/sizing.hpp"

namespace hr {

// empty fields come from SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD
struct WindowOptions {
  std::string cell;
  std::string cells_dir = "cells";
  std::string kit_root;
  std::string devices;  // the kit's device limits, sg13g2_tech.json
  std::string header, netlist, dir, vdd;
};

// one input word of a read weight, with its inputs in the order of the description
struct WindowRead {
  Read read;
  std::vector<bool> on;
};

// every input word, 2^n of them, in both CLK phases
std::vector<WindowRead> window_reads(const Threshold &threshold);

struct WindowFigures {
  double margin_mv = 0, vol_v = 0, voh_v = 0, vil_v = 0, vih_v = 0;
  std::size_t worst = 0;  // index of the read with the least margin
};

// fills each read's margin and picks the least margin, the highest 0-read and the lowest 1-read
WindowFigures window_figures(std::vector<WindowRead> &reads, const Band &band);


// "N value" lines, one for each read N from 0 to count - 1
std::vector<double> read_levels(const std::string &path, std::size_t count);

int run_window(const WindowOptions &options, std::ostream &out, std::ostream &err);

}  // namespace hr
