// hrcells spacing: least edge-to-edge distance between the diffusions of every pair of nets
#pragma once
#include <iosfwd>
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "geom/geom.hpp"

namespace hr {

struct DiffusionNet {
  std::string name;
  bool n = false, p = false;  // Activ outside and inside pSD
  double area_um2 = 0;
  std::vector<Rect> merged;
};

struct DiffusionPair {
  std::string a, b;
  double distance_um = 0;
  Rect from, to;  // the rectangles of a and b that give the distance
};

struct Spacing {
  std::string cell;
  std::vector<DiffusionNet> nets;
  std::vector<DiffusionPair> pairs;
};

// nets in the order of the ports, then the others by name
Spacing diffusion_spacing(const Cell &cell, const std::vector<std::string> &ports);
nlohmann::ordered_json spacing_record(const Spacing &spacing, const std::string &command);
void print_spacing(const Spacing &spacing, std::ostream &out);

}  // namespace hr
