#include "geom/rules.hpp"

#include <cmath>
#include <fstream>
#include <nlohmann/json.hpp>

namespace hr {

nlohmann::json read_json_file(const std::string &path, const std::string &what, const std::string &missing) {
  std::ifstream in(path);
  if (!in) throw Error(missing);
  nlohmann::json doc;
  try {
    in >> doc;
  } catch (const nlohmann::json::exception &e) {
    throw Error(what + " " + path + " is not valid JSON: " + e.what());
  }
  return doc;
}

nlohmann::json read_kit_table(const std::string &path, const std::string &what, const std::string &key) {
  nlohmann::json doc = read_json_file(path, what, "cannot read the kit's " + what + " " + path);
  if (!doc.is_object() || !doc.contains(key) || !doc[key].is_object())
    throw Error(what + " " + path + " has no " + key + " object");
  return doc;
}

Rules Rules::from_json(const std::string &path) {
  auto doc = read_kit_table(path, "rule table", "drc_rules");
  Rules rules;
  rules.source_ = path;
  for (auto &[name, value] : doc["drc_rules"].items())
    if (value.is_number()) rules.values_[name] = value.get<double>();
  return rules;
}

Rules Rules::from_values(const std::map<std::string, double> &um) {
  Rules rules;
  rules.values_ = um;
  rules.source_ = "(given values)";
  return rules;
}

Coord Rules::nm(const std::string &rule) const {
  auto it = values_.find(rule);
  if (it == values_.end()) throw Error("rule " + rule + " is missing from the rule table " + source_);
  return static_cast<Coord>(std::llround(it->second * 1000.0));
}

double Rules::um2(const std::string &rule) const {
  auto it = values_.find(rule);
  if (it == values_.end()) throw Error("rule " + rule + " is missing from the rule table " + source_);
  return it->second;
}

void Rules::require_min(const std::string &rule, Coord value, const std::string &what) const {
  if (value < nm(rule))
    throw Error(what + " is " + fmt_um(value) + " um, under rule " + rule + " (" + fmt_um(nm(rule)) + " um)");
}

void Rules::require_exact(const std::string &rule, Coord value, const std::string &what) const {
  if (value != nm(rule))
    throw Error(what + " is " + fmt_um(value) + " um, rule " + rule + " fixes it at " + fmt_um(nm(rule)) + " um");
}

void Rules::require_area(const std::string &rule, double area, const std::string &what) const {
  // compare in nm^2 to stay exact
  if (std::llround(area * 1e6) < std::llround(um2(rule) * 1e6))
    throw Error(what + " has area " + std::to_string(area) + " um2, under rule " + rule);
}

void Rules::require_on_grid(Coord value, const std::string &what) const {
  if (value % grid() != 0) throw Error(what + " at " + fmt_um(value) + " um is off the " + fmt_um(grid()) + " um grid");
}

}  // namespace hr
