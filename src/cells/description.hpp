// Cell description: ports, function and the recipe that draws the cell
#pragma once
#include <string>
#include <vector>

namespace hr {

struct PortInfo {
  std::string name;
  std::string direction;  // input, output, power, ground
};

struct Description {
  std::string name;
  std::string recipe;
  int sites = 0;
  std::vector<PortInfo> ports;
  std::string function;
  std::string sizing;

  static Description from_toml(const std::string &path);
  const PortInfo &port(const std::string &name) const;
  std::vector<std::string> port_names() const;
};

}  // namespace hr
