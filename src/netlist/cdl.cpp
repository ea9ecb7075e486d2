#include "netlist/cdl.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <nlohmann/json.hpp>
#include <regex>
#include <sstream>

#include "geom/rules.hpp"

namespace hr {

const std::vector<std::string> &known_models() {
  static const std::vector<std::string> models = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos",
                                                  "sg13_hv_pmos"};
  return models;
}

bool Device::is_pmos() const { return model.find("pmos") != std::string::npos; }

const Device &Subckt::device(const std::string &wanted) const {
  for (const auto &d : devices)
    if (d.name == wanted) return d;
  throw Error("subcircuit " + name + " has no device " + wanted);
}

std::optional<double> spice_number(const std::string &text) {
  static const std::regex number(R"(([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*))");
  static const std::map<std::string, double> scales = {
      {"", 1},     {"t", 1e12}, {"g", 1e9},       {"meg", 1e6}, {"k", 1e3},     {"m", 1e-3},
      {"u", 1e-6}, {"n", 1e-9}, {"mil", 25.4e-6}, {"p", 1e-12}, {"f", 1e-15},   {"a", 1e-18}};
  std::smatch parts;
  if (!std::regex_match(text, parts, number)) return std::nullopt;
  auto scale = scales.find(lowercase(parts[2].str()));
  if (scale == scales.end()) return std::nullopt;
  double value = 0;
  try {
    value = std::stod(parts[1].str()) * scale->second;
  } catch (const std::out_of_range &) {
    return std::nullopt;
  }
  if (!std::isfinite(value)) return std::nullopt;
  return value;
}

Coord parse_length(const std::string &text, const std::string &where) {
  const auto metres = spice_number(text);
  if (!metres)
    throw Error(where + ": cannot read length '" + text + "' as a number with at most one SPICE scale factor");
  const double nm = *metres * 1e9;
  if (nm <= 0) throw Error(where + ": length '" + text + "' is not positive");
  return static_cast<Coord>(std::llround(nm));
}

std::string kit_device_table(const std::string &kit_root) {
  return kit_root + "/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json";
}

DeviceRanges read_device_ranges(const std::string &tech_json) {
  auto doc = read_kit_table(tech_json, "device table", "techParams");
  const auto &params = doc["techParams"];
  static const std::vector<std::pair<std::string, std::string>> prefixes = {
      {"sg13_lv_nmos", "nmos"}, {"sg13_lv_pmos", "pmos"}, {"sg13_hv_nmos", "nmosHV"}, {"sg13_hv_pmos", "pmosHV"}};
  DeviceRanges ranges;
  for (const auto &[model, prefix] : prefixes) {
    auto value = [&](const std::string &key) {
      const std::string name = prefix + "_" + key;
      if (!params.contains(name) || !params[name].is_string())
        throw Error("device table " + tech_json + " has no " + name + " for " + model);
      return parse_length(params[name].get<std::string>(), tech_json + ": " + name);
    };
    SizeRange r{value("minW"), value("maxW"), value("minL"), value("maxL")};
    if (!(r.w_min < r.w_max && r.l_min < r.l_max))
      throw Error("device table " + tech_json + " gives " + model + " an empty size range");
    ranges[model] = r;
  }
  return ranges;
}

void check_device_sizes(const Subckt &subckt, const DeviceRanges &ranges) {
  for (const auto &d : subckt.devices) {
    auto found = ranges.find(d.model);
    if (found == ranges.end()) throw Error(d.where + ": device " + d.name + " has model " + d.model + " with no size range");
    const SizeRange &r = found->second;
    auto check = [&](const char *what, Coord value, Coord least, Coord most) {
      if (value >= least && value <= most) return;
      throw Error(d.where + ": device " + d.name + " has " + what + " = " + fmt_um(value) + " um, outside the " +
                  fmt_um(least) + " to " + fmt_um(most) + " um that the kit allows for " + d.model +
                  " (a length without a unit is in metres)");
    };
    check("w", d.w, r.w_min, r.w_max);
    check("l", d.l, r.l_min, r.l_max);
  }
}

// joins '+' continuation lines and drops comments
static std::vector<std::pair<int, std::string>> logical_lines(std::istream &in) {
  std::vector<std::pair<int, std::string>> out;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    auto first = line.find_first_not_of(" \t");
    if (first == std::string::npos) continue;
    if (line[first] == '*') continue;
    if (line[first] == '+') {
      if (out.empty()) throw Error("line " + std::to_string(number) + ": continuation with nothing before it");
      out.back().second += " " + line.substr(first + 1);
      continue;
    }
    auto semicolon = line.find(';');
    if (semicolon != std::string::npos) line = line.substr(0, semicolon);
    out.emplace_back(number, line);
  }
  return out;
}

std::vector<Subckt> read_cdl(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read netlist " + path);
  std::vector<Subckt> result;
  Subckt *open = nullptr;

  for (auto &[number, text] : logical_lines(in)) {
    std::istringstream words(text);
    std::vector<std::string> tokens;
    for (std::string t; words >> t;) tokens.push_back(t);
    if (tokens.empty()) continue;
    const std::string where = path + ":" + std::to_string(number);
    const std::string head = lowercase(tokens[0]);

    if (head == ".subckt") {
      if (open) throw Error(where + ": .SUBCKT inside " + open->name);
      if (tokens.size() < 2) throw Error(where + ": .SUBCKT without a name");
      result.push_back({tokens[1], {tokens.begin() + 2, tokens.end()}, {}});
      open = &result.back();
    } else if (head == ".ends") {
      if (!open) throw Error(where + ": .ENDS without .SUBCKT");
      open = nullptr;
    } else if (head[0] == 'm') {
      if (!open) throw Error(where + ": device outside a subcircuit");
      if (tokens.size() < 6) throw Error(where + ": device " + tokens[0] + " needs four nets and a model");
      Device d{tokens[0], tokens[1], tokens[2], tokens[3], tokens[4], tokens[5], 0, 0, where};
      if (std::find(known_models().begin(), known_models().end(), d.model) == known_models().end())
        throw Error(where + ": device " + d.name + " has unknown model " + d.model);
      for (std::size_t i = 6; i < tokens.size(); ++i) {
        auto eq = tokens[i].find('=');
        if (eq == std::string::npos) throw Error(where + ": cannot read '" + tokens[i] + "'");
        std::string key = lowercase(tokens[i].substr(0, eq));
        std::string value = tokens[i].substr(eq + 1);
        if (key == "w") d.w = parse_length(value, where);
        else if (key == "l") d.l = parse_length(value, where);
        else if (key == "m" || key == "ng") {
          if (value != "1") throw Error(where + ": device " + d.name + " has " + key + "=" + value +
                                        "; draw each device as its own instance");
        } else if (key == "as" || key == "ad" || key == "ps" || key == "pd") {
          // diffusion figures come from the layout
        } else
          throw Error(where + ": device " + d.name + " has unknown parameter " + key);
      }
      if (d.w == 0) throw Error(where + ": device " + d.name + " has no w=");
      if (d.l == 0) throw Error(where + ": device " + d.name + " has no l=");
      for (const auto &other : open->devices)
        if (lowercase(other.name) == lowercase(d.name))
          throw Error(where + ": device " + d.name + " is already defined at " + other.where);
      open->devices.push_back(d);
    } else if (head[0] == '.') {
      if (head != ".global" && head != ".param" && head != ".end")
        throw Error(where + ": unsupported card " + tokens[0]);
    } else {
      throw Error(where + ": cannot read '" + tokens[0] + "'");
    }
  }
  if (open) throw Error(path + ": subcircuit " + open->name + " has no .ENDS");
  return result;
}

Subckt read_subckt(const std::string &path, const std::string &name) {
  for (auto &s : read_cdl(path))
    if (s.name == name) return s;
  throw Error("netlist " + path + " has no subcircuit " + name);
}

}  // namespace hr
