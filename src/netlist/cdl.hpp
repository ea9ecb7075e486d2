// CDL and SPICE subcircuit reader for the cells' schematics, which are written as CDL in cells/, not generated
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace hr {

struct Device {
  std::string name;
  std::string drain, gate, source, bulk;
  std::string model;
  Coord w = 0, l = 0;  // nm
  std::string where;   // file and line of its card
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

// A number in SI units with at most one SPICE scale factor (0.82u, 1.5meg, 6.9e-17) and nothing
// after it. ngspice itself stops at the first character it cannot use, so it reads 0.1#3u as 0.1.
std::optional<double> spice_number(const std::string &text);
Coord parse_length(const std::string &text, const std::string &where);

// sizes the kit allows for one model, nm
struct SizeRange {
  Coord w_min = 0, w_max = 0, l_min = 0, l_max = 0;
};
using DeviceRanges = std::map<std::string, SizeRange>;

// the PCell library's sg13g2_tech.json under a kit folder
std::string kit_device_table(const std::string &kit_root);
// the kit's device limits (nmos_minW and so on in the PCell library's sg13g2_tech.json), by model
DeviceRanges read_device_ranges(const std::string &tech_json);
// throws for the first device whose W or L lies outside its model's range, naming it and its line
void check_device_sizes(const Subckt &subckt, const DeviceRanges &ranges);
std::vector<Subckt> read_cdl(const std::string &path);
Subckt read_subckt(const std::string &path, const std::string &name);

}  // namespace hr
