#include "views/lef.hpp"

#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>

namespace hr {

static void rects(std::ostringstream &out, const std::vector<Rect> &list, const char *indent) {
  for (const auto &r : list)
    out << indent << "RECT " << fmt_um(r.x0) << " " << fmt_um(r.y0) << " " << fmt_um(r.x1) << " " << fmt_um(r.y1)
        << " ;\n";
}

std::string lef_macro(const Cell &cell, const Description &desc, const Subckt &schematic, const std::string &site) {
  std::ostringstream out;
  const auto &b = cell.boundary;
  if (b.x0 != 0 || b.y0 != 0) throw Error("cell " + cell.name + " boundary does not start at the origin");
  out << "MACRO " << cell.name << "\n"
      << "  CLASS CORE ;\n"
      << "  ORIGIN 0 0 ;\n"
      << "  FOREIGN " << cell.name << " 0 0 ;\n"
      << "  SIZE " << fmt_um(b.x1) << " BY " << fmt_um(b.y1) << " ;\n"
      << "  SYMMETRY X Y ;\n"
      << "  SITE " << site << " ;\n";

  std::set<std::string> port_nets;
  for (const auto &port : desc.ports) {
    port_nets.insert(port.name);
    auto metal = cell.merged("Metal1", port.name);
    if (metal.empty()) throw Error("cell " + cell.name + " has no Metal1 on port " + port.name);
    out << "  PIN " << port.name << "\n";
    if (port.direction == "input") out << "    DIRECTION INPUT ;\n    USE SIGNAL ;\n";
    else if (port.direction == "output") out << "    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n";
    else if (port.direction == "power") out << "    DIRECTION INOUT ;\n    USE POWER ;\n    SHAPE ABUTMENT ;\n";
    else out << "    DIRECTION INOUT ;\n    USE GROUND ;\n    SHAPE ABUTMENT ;\n";
    if (port.direction == "input") {
      double gate_area = 0;
      for (const auto &d : schematic.devices)
        if (d.gate == port.name) gate_area += double(d.w) * double(d.l) * 1e-6;
      char buf[64];
      std::snprintf(buf, sizeof buf, "%.4f", gate_area);
      out << "    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA " << buf << " LAYER Metal1 ;\n";
    }
    out << "    PORT\n      LAYER Metal1 ;\n";
    rects(out, metal, "        ");
    out << "    END\n  END " << port.name << "\n";
  }

  // everything else, and port metal above Metal1, is obstruction
  std::ostringstream obs;
  for (const std::string layer : {"Metal1", "Metal2"}) {
    std::vector<const Shape *> picked;
    for (const auto &s : cell.shapes)
      if (s.layer == layer && (layer != "Metal1" || !port_nets.count(s.net))) picked.push_back(&s);
    if (picked.empty()) continue;
    obs << "    LAYER " << layer << " ;\n";
    rects(obs, merge_shapes(picked), "      ");
  }
  if (!obs.str().empty()) out << "  OBS\n" << obs.str() << "  END\n";
  out << "END " << cell.name << "\n";
  return out.str();
}

std::string lef_library(const std::string &macros) {
  return "VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\nUNITS\n  DATABASE MICRONS 1000 ;\nEND UNITS\n\n" +
         macros + "\nEND LIBRARY\n";
}

double lef_area(const std::string &lef, const std::string &macro) {
  // the macro's own SIZE: MACRO sg13g2_inv_1 is not MACRO sg13g2_inv_16
  std::ifstream in(lef);
  if (!in) throw Error("cannot read LEF " + lef);
  std::string line;
  int number = 0;
  bool inside = false;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::vector<std::string> w;
    for (std::string word; words >> word;) w.push_back(word);
    if (w.size() >= 2 && w[0] == "MACRO") inside = w[1] == macro;
    if (!inside || w.empty() || w[0] != "SIZE") continue;
    const auto width = w.size() >= 4 ? strict_number(w[1]) : std::nullopt;
    const auto height = w.size() >= 4 ? strict_number(w[3]) : std::nullopt;
    if (!width || !height || w[2] != "BY" || !(*width > 0) || !(*height > 0))
      throw Error(lef + ":" + std::to_string(number) + ": cannot read the SIZE of " + macro + ", '" + line + "'");
    return *width * *height;
  }
  throw Error(lef + " has no SIZE for macro " + macro);
}

}  // namespace hr
