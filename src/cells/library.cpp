#include "cells/library.hpp"

#include <algorithm>
#include <filesystem>

#include "cells/function.hpp"
#include "cells/recipes.hpp"

namespace fs = std::filesystem;

namespace hr {

Kit load_kit(const Paths &paths) {
  if (paths.pdk_root.empty()) throw Error("no PDK root: set PDK_ROOT or pass --pdk-root");
  fs::path root = fs::path(paths.pdk_root) / paths.kit;
  if (!fs::is_directory(root)) throw Error("kit root " + root.string() + " does not exist");
  fs::path klayout = root / "libs.tech" / "klayout" / "tech";
  std::string rule_table = paths.rules.empty()
                               ? (klayout / "drc" / "rule_decks" / "sg13g2_tech_default.json").string()
                               : paths.rules;
  std::string device_table = paths.devices.empty() ? kit_device_table(root.string()) : paths.devices;
  Kit kit{root.string(), LayerMap::from_lyp((klayout / "sg13g2.lyp").string()), Rules::from_json(rule_table),
          RowTemplate::from_toml(paths.tech), read_device_ranges(device_table)};
  kit.rules.grid();  // the grid is needed by every recipe
  return kit;
}

BuiltCell build_cell(const Paths &paths, const Kit &kit, const std::string &name) {
  fs::path folder = fs::path(paths.cells) / name;
  if (!fs::is_directory(folder)) throw Error("no cell " + name + " under " + paths.cells);
  auto desc = Description::from_toml((folder / (name + ".toml")).string());
  if (desc.name != name) throw Error("description in " + folder.string() + " names cell " + desc.name);
  try {
    Function::parse(desc.function);
  } catch (const Error &e) {
    throw Error("cell description " + (folder / (name + ".toml")).string() + ": " + e.what());
  }
  auto schematic = read_subckt((folder / (name + ".cdl")).string(), name);
  check_device_sizes(schematic, kit.devices);

  for (const auto &port : desc.port_names())
    if (std::find(schematic.ports.begin(), schematic.ports.end(), port) == schematic.ports.end())
      throw Error("cell " + name + ": port " + port + " of the description is not a port of the schematic");
  for (const auto &port : schematic.ports)
    if (std::find_if(desc.ports.begin(), desc.ports.end(), [&](const PortInfo &p) { return p.name == port; }) ==
        desc.ports.end())
      throw Error("cell " + name + ": schematic port " + port + " is missing from the description");

  Cell cell;
  if (desc.recipe == "maj3")
    cell = draw_maj3(desc, schematic, kit.rules, kit.row);
  else if (desc.recipe == "threshold")
    cell = draw_threshold(desc, schematic, kit.rules, kit.row);
  else
    throw Error("cell " + name + " asks for unknown recipe " + desc.recipe);

  for (const auto &s : cell.shapes) {
    kit.layers.at(s.layer);
    for (const auto &p : s.points) {
      kit.rules.require_on_grid(p.x, name + " shape on " + s.layer);
      kit.rules.require_on_grid(p.y, name + " shape on " + s.layer);
    }
  }
  return {desc, schematic, cell};
}

nlohmann::json dump_cell(const Cell &cell, const LayerMap &layers) {
  nlohmann::json out;
  out["cell"] = cell.name;
  out["dbu_um"] = 0.001;
  out["dbu_m"] = 1e-9;
  out["shapes"] = nlohmann::json::array();
  for (const auto &s : cell.shapes) {
    auto gl = layers.at(s.layer);
    nlohmann::json points = nlohmann::json::array();
    for (const auto &p : s.points) points.push_back({p.x, p.y});
    out["shapes"].push_back({{"layer", s.layer}, {"gds", {gl.layer, gl.datatype}}, {"net", s.net}, {"points", points}});
  }
  out["labels"] = nlohmann::json::array();
  for (const auto &l : cell.labels) {
    auto gl = layers.at(l.layer);
    out["labels"].push_back(
        {{"layer", l.layer}, {"gds", {gl.layer, gl.datatype}}, {"text", l.text}, {"x", l.at.x}, {"y", l.at.y}});
  }
  return out;
}

}  // namespace hr
