// Cell description: ports, function and the recipe that draws the cell
#pragma once
#include <string>
#include <vector>

namespace hr {

struct PortInfo {
  std::string name;
  std::string direction;  // input, output, power, ground
};

// the m/(m+1) stage of a ratioed cell
struct Threshold {
  int m = 0, n = 0;
  std::vector<std::string> inputs;
  std::string clock, output;
  double margin_mv = 0;  // VOHMIN above VIH and VOLMAX below VIL
  double swing_low = 0, swing_high = 0;  // highest 0 and lowest 1 over the corners, V
};

struct Description {
  std::string name;
  std::string recipe;
  int sites = 0;
  std::vector<PortInfo> ports;
  std::string function;
  std::string sizing;
  bool ratioed = false;
  Threshold threshold;

  static Description from_toml(const std::string &path);
  const PortInfo &port(const std::string &name) const;
  std::vector<std::string> port_names() const;
};

}  // namespace hr
