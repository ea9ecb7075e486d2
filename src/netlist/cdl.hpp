// CDL and SPICE subcircuit reader for the cells' hand-written schematics
#pragma once
#include <map>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace hr {

struct Device {
  std::string name;
  std::string drain, gate, source, bulk;
  std::string model;
  Coord w = 0, l = 0;  // nm
  bool is_pmos() const;
};

struct Subckt {
  std::string name;
  std::vector<std::string> ports;
  std::vector<Device> devices;
  const Device &device(const std::string &name) const;
};

// models the recipes can draw
const std::vector<std::string> &known_models();

Coord parse_length(const std::string &text, const std::string &where);
std::vector<Subckt> read_cdl(const std::string &path);
Subckt read_subckt(const std::string &path, const std::string &name);

}  // namespace hr
