// Datasheet of a cell in Markdown, from its description, schematic, LEF area, Liberty and char records
#pragma once
#include <nlohmann/json.hpp>
#include <string>
#include <vector>

#include "cells/description.hpp"
#include "netlist/cdl.hpp"
#include "spice/ngspice.hpp"
#include "views/liberty.hpp"

namespace hr {

struct DatasheetCorner {
  std::string corner;
  std::string liberty_path;  // as the datasheet names it
  LibertyGroup library;
  nlohmann::json record;  // the file that hrcells char writes beside the Liberty
};

// summary is the cell's one-line purpose; picture the layout image, relative to the datasheet
std::string write_datasheet(const Description &description, const Subckt &schematic, const std::string &summary,
                            double area_um2, const std::vector<DatasheetCorner> &corners, const std::string &picture,
                            const std::string &generator);

// A Liberty and the char record beside it, read from record_path. The record must name the
// Liberty's library and a corner of the specification, and its vdd and temperature must equal
// the Liberty's nom_voltage and nom_temperature and the corner's own.
DatasheetCorner datasheet_corner(const std::string &liberty_path, LibertyGroup library, const nlohmann::json &record,
                                 const std::string &record_path, const std::vector<Corner> &specification);
// every corner of the specification exactly once
void require_every_corner(const std::vector<DatasheetCorner> &corners, const std::vector<Corner> &specification,
                          const std::string &spec_path);

struct DatasheetOptions {
  std::string cell;
  std::string cells_dir = "cells";
  std::vector<std::string> libs;  // a Liberty of each corner, with char's record beside it
  std::string lef, picture, out;
  std::string spec = "signoff/hrcells.limits.toml";
};

int run_datasheet(const DatasheetOptions &options);

}  // namespace hr
