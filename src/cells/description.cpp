#include "cells/description.hpp"

#include <set>
#include <toml++/toml.hpp>

#include "geom/geom.hpp"

namespace hr {

Description Description::from_toml(const std::string &path) {
  toml::table doc;
  try {
    doc = toml::parse_file(path);
  } catch (const toml::parse_error &e) {
    throw Error("cannot read cell description " + path + ": " + std::string(e.description()));
  }
  // A misspelt key would otherwise drop its value without a word, so every key must be known.
  auto refuse_unknown = [&](const toml::table &table, const std::set<std::string> &known, const std::string &owner) {
    for (const auto &[key, value] : table)
      if (!known.count(std::string(key.str())))
        throw Error("cell description " + path + ":" + std::to_string(key.source().begin.line) + ": " + owner +
                    " has an unknown key " + std::string(key.str()));
  };
  refuse_unknown(doc, {"name", "recipe", "sites", "function", "sizing", "ports", "threshold"}, "the cell");

  Description d;
  auto text = [&](const char *key, bool required) {
    auto value = doc[key].value<std::string>();
    if (!value && required) throw Error("cell description " + path + " has no " + key);
    return value.value_or("");
  };
  d.name = text("name", true);
  d.recipe = text("recipe", true);
  d.function = text("function", true);
  d.sizing = text("sizing", false);
  d.sites = static_cast<int>(doc["sites"].value<std::int64_t>().value_or(0));
  if (d.sites <= 0) throw Error("cell description " + path + " needs a positive whole number of sites");

  auto *ports = doc["ports"].as_array();
  if (!ports || ports->empty()) throw Error("cell description " + path + " has no [[ports]] entries");
  static const std::set<std::string> directions = {"input", "output", "power", "ground"};
  std::set<std::string> seen;
  for (auto &node : *ports) {
    auto *entry = node.as_table();
    if (!entry) throw Error("cell description " + path + ": each ports entry must be a table");
    PortInfo p{(*entry)["name"].value_or(std::string()), (*entry)["direction"].value_or(std::string())};
    if (p.name.empty()) throw Error("cell description " + path + ": a port has no name");
    refuse_unknown(*entry, {"name", "direction"}, "port " + p.name);
    if (!directions.count(p.direction))
      throw Error("cell description " + path + ": port " + p.name + " has direction '" + p.direction + "'");
    if (!seen.insert(p.name).second) throw Error("cell description " + path + ": port " + p.name + " twice");
    d.ports.push_back(p);
  }
  if (auto *t = doc["threshold"].as_table()) {
    d.ratioed = true;
    auto &th = d.threshold;
    th.m = static_cast<int>((*t)["m"].value_or(std::int64_t(0)));
    th.n = static_cast<int>((*t)["n"].value_or(std::int64_t(0)));
    th.clock = (*t)["clock"].value_or(std::string());
    th.output = (*t)["output"].value_or(std::string());
    refuse_unknown(*t, {"m", "n", "inputs", "clock", "output", "margin_mv", "swing_v"}, "[threshold]");
    th.margin_mv = (*t)["margin_mv"].value_or(-1.0);
    if (th.margin_mv < 0) throw Error("cell description " + path + ": [threshold] needs margin_mv of 0 or more");
    auto *swing = (*t)["swing_v"].as_array();
    if (!swing || swing->size() != 2 || !(*swing)[0].is_number() || !(*swing)[1].is_number())
      throw Error("cell description " + path + ": [threshold] needs swing_v = [highest 0, lowest 1] in volts");
    th.swing_low = (*swing)[0].value_or(0.0);
    th.swing_high = (*swing)[1].value_or(0.0);
    if (!(0 < th.swing_low && th.swing_low < th.swing_high))
      throw Error("cell description " + path + ": [threshold] swing_v must rise from above 0");
    if (auto *inputs = (*t)["inputs"].as_array())
      for (auto &i : *inputs) th.inputs.push_back(i.value_or(std::string()));
    if (th.m < 1 || th.n < th.m || static_cast<int>(th.inputs.size()) != th.n || th.clock.empty() ||
        th.output.empty())
      throw Error("cell description " + path + ": [threshold] needs 1 <= m <= n, n inputs, a clock and an output");
    for (const auto &name : th.inputs) d.port(name);
    d.port(th.clock);
    d.port(th.output);
  }
  return d;
}

const PortInfo &Description::port(const std::string &wanted) const {
  for (const auto &p : ports)
    if (p.name == wanted) return p;
  throw Error("cell " + name + " has no port " + wanted);
}

std::vector<std::string> Description::port_names() const {
  std::vector<std::string> names;
  for (const auto &p : ports) names.push_back(p.name);
  return names;
}

}  // namespace hr
