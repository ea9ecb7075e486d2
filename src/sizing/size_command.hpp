// hrcells size: fits, windows and simulated levels at each corner
#pragma once
#include <iosfwd>
#include <string>
#include <vector>

namespace hr {

struct SizeOptions {
  std::string kit_root;
  std::string spec = "signoff/hrcells.limits.toml";
  std::vector<std::string> corners;  // empty: every corner of the specification
  int m = 0, n = 0;
  double wn = 0.74, ln = 0.13, lp = 0.13;
  double wpmm = 0, wpm1 = 0, lpmm = 0, lpm1 = 0;  // 0: chosen from the windows
  int pmm_fingers = 1, pm1_fingers = 1;  // parallel devices of w / fingers each, as drawn
  double margin_mv = 0;
  std::string label;
  std::string out_dir = "build/sizing";
  int jobs = 0;
};

// returns the exit status: 0 when every window is open and every read clears the band
int run_size(const SizeOptions &options, std::ostream &out, std::ostream &err);

}  // namespace hr
