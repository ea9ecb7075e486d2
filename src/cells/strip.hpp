// Drawing helpers shared by the recipes: row frame, diffusion strips, contacts, vias and gates
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "cells/row_template.hpp"
#include "geom/geom.hpp"
#include "geom/rules.hpp"
#include "netlist/cdl.hpp"

namespace hr {

struct Drawer {
  Cell &cell;
  const Rules &rules;
  const RowTemplate &row;

  // rails, NWell, pSD and boundary of a row cell of the given width
  void frame(Coord width, const std::string &power, const std::string &ground);

  // Activ strip cut at each gate (left and right edges, in order along the strip): one piece per
  // diffusion region with its net, and a piece with no net under each gate, since the channel
  // belongs to no net
  void strip(const Rect &extent, const std::vector<std::pair<Coord, Coord>> &gates,
             const std::vector<std::string> &nets);

  // a column of contacts on Activ between y0 and y1, stacked from the given end
  std::vector<Rect> contacts(Coord x, Coord y0, Coord y1, const std::string &net, bool from_top);
  // Metal1 over a column of contacts, with the endcap rule at both ends
  Rect contact_metal(const std::vector<Rect> &cuts, const std::string &net);
  // contact on GatPoly with its poly pad and Metal1 pad; vertical puts the Metal1 endcaps up and down
  Rect poly_contact(Coord x, Coord y, const std::string &net, bool vertical);
  // Via1 with its Metal1 and Metal2 landings; returns the Metal1 landing
  Rect via1(Coord x, Coord y, const std::string &net, bool horizontal_endcaps);
  Rect via1_metal1(Coord x, Coord y, bool horizontal_endcaps) const;
  void pin(const std::string &net, Point label_at);
};

// a device of the subcircuit found by its gate and the two nets of its channel
const Device &find_device(const Subckt &subckt, const std::string &gate, const std::string &a,
                          const std::string &b, bool pmos);

}  // namespace hr
