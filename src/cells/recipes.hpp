// Layout recipes, one per topology
#pragma once
#include "cells/description.hpp"
#include "cells/row_template.hpp"
#include "geom/geom.hpp"
#include "geom/rules.hpp"
#include "netlist/cdl.hpp"

namespace hr {

Cell draw_threshold(const Description &desc, const Subckt &subckt, const Rules &rules, const RowTemplate &row);
Cell draw_maj3(const Description &desc, const Subckt &subckt, const Rules &rules, const RowTemplate &row);

}  // namespace hr
