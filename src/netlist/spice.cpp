#include "netlist/spice.hpp"

#include <algorithm>
#include <cctype>
#include <fstream>
#include <map>
#include <regex>
#include <sstream>
#include <utility>

#include "geom/geom.hpp"

namespace hr {

namespace {

// logical lines of a SPICE file: continuations joined, comment lines and inline comments dropped
std::vector<std::pair<int, std::vector<std::string>>> spice_lines(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read netlist " + path);
  std::vector<std::pair<int, std::vector<std::string>>> lines;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.find('\0') != std::string::npos) throw Error(path + ":" + std::to_string(number) + ": not a text line");
    for (const char *mark : {";", " $"}) {
      auto at = line.find(mark);
      if (at != std::string::npos) line.erase(at);
    }
    std::istringstream words(line);
    std::vector<std::string> tokens;
    for (std::string t; words >> t;) tokens.push_back(t);
    if (tokens.empty() || tokens[0][0] == '*') continue;
    if (tokens[0][0] == '+') {
      if (lines.empty()) throw Error(path + ":" + std::to_string(number) + ": continuation with nothing before it");
      tokens[0].erase(0, 1);
      for (auto &t : tokens)
        if (!t.empty()) lines.back().second.push_back(t);
      continue;
    }
    lines.emplace_back(number, tokens);
  }
  return lines;
}

}  // namespace

std::vector<std::string> subckt_ports(const std::string &netlist, const std::string &name) {
  const std::string wanted = lowercase(name);
  std::vector<std::string> ports;
  bool found = false;
  int depth = 0, elements = 0, opened_at = 0;
  for (const auto &[number, tokens] : spice_lines(netlist)) {
    const std::string head = lowercase(tokens[0]);
    const std::string where = netlist + ":" + std::to_string(number);
    if (head == ".subckt") {
      if (tokens.size() < 2) throw Error(where + ": .subckt without a name");
      if (depth > 0) {
        ++depth;
        continue;
      }
      if (lowercase(tokens[1]) != wanted) continue;
      if (found) throw Error(where + ": subcircuit " + name + " is defined twice");
      found = true;
      depth = 1;
      opened_at = number;
      for (std::size_t i = 2; i < tokens.size(); ++i) {
        if (tokens[i].find('=') != std::string::npos || lowercase(tokens[i]) == "params:") break;
        ports.push_back(tokens[i]);
      }
    } else if (head == ".ends") {
      if (depth > 0) --depth;
    } else if (depth == 1 && std::isalpha(static_cast<unsigned char>(head[0]))) {
      ++elements;
    } else if (depth == 1 && head[0] != '.') {
      throw Error(where + ": cannot read '" + tokens[0] + "' in subcircuit " + name);
    }
  }
  if (!found) throw Error("netlist " + netlist + " has no subcircuit " + name);
  if (depth > 0)
    throw Error("netlist " + netlist + ": subcircuit " + name + " opened on line " + std::to_string(opened_at) +
                " has no .ends");
  if (elements == 0) throw Error("netlist " + netlist + ": subcircuit " + name + " holds no devices");
  return ports;
}

namespace {

std::string port_list(const std::vector<std::string> &list) {
  std::string s;
  for (const auto &p : list) s += (s.empty() ? "" : " ") + p;
  return s;
}

}  // namespace

void check_ports(const std::string &netlist, const std::string &name, const std::vector<std::string> &ports) {
  auto found = subckt_ports(netlist, name);
  bool same = found.size() == ports.size();
  for (std::size_t i = 0; same && i < ports.size(); ++i) same = lowercase(found[i]) == lowercase(ports[i]);
  if (!same)
    throw Error("netlist " + netlist + ": subcircuit " + name + " has ports (" + port_list(found) +
                "), the schematic has (" + port_list(ports) + ")");
}

namespace {

// "w = 1u" and "w= 1u" become "w=1u", so each parameter is one word
std::vector<std::string> join_assignments(const std::vector<std::string> &tokens) {
  std::string line;
  for (const auto &t : tokens) line += (line.empty() ? "" : " ") + t;
  static const std::regex spaced(R"(\s*=\s*)");
  std::istringstream words(std::regex_replace(line, spaced, "="));
  std::vector<std::string> joined;
  for (std::string t; words >> t;) joined.push_back(t);
  return joined;
}

void check_element(const std::vector<std::string> &tokens, const std::string &where, Subckt &mos) {
  const std::string &name = tokens[0];
  const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(name[0])));
  if (std::string("mxrcl").find(kind) == std::string::npos)
    throw Error(where + ": element " + name + " is of a kind that the value check does not read");

  // nodes, model and value, then parameters
  std::vector<std::string> positional;
  std::map<std::string, std::string> parameters;
  for (std::size_t i = 1; i < tokens.size(); ++i) {
    const std::string &t = tokens[i];
    const auto eq = t.find('=');
    if (eq == std::string::npos) {
      if (lowercase(t) != "params:") positional.push_back(t);
      continue;
    }
    const std::string key = lowercase(t.substr(0, eq)), value = t.substr(eq + 1);
    if (key.empty() || value.empty()) throw Error(where + ": element " + name + ": cannot read '" + t + "'");
    if (!spice_number(value))
      throw Error(where + ": element " + name + " has " + t +
                  ", which is not a number with at most one SPICE scale factor");
    if (!parameters.emplace(key, value).second)
      throw Error(where + ": element " + name + " gives " + key + " twice");
  }

  if (kind == 'r' || kind == 'c' || kind == 'l') {
    if (positional.size() < 3) throw Error(where + ": element " + name + " has no value");
    if (!spice_number(positional[2]))
      throw Error(where + ": element " + name + " has value " + positional[2] +
                  ", which is not a number with at most one SPICE scale factor");
    return;
  }

  // the kit's MOS models are subcircuits, so a MOS can be an M or an X card
  if (positional.empty()) throw Error(where + ": element " + name + " names no model");
  const std::string &model = positional.back();
  if (std::find(known_models().begin(), known_models().end(), model) == known_models().end()) return;
  auto length = [&](const std::string &key) {
    auto found = parameters.find(key);
    if (found == parameters.end()) throw Error(where + ": device " + name + " has no " + key + "=");
    return parse_length(found->second, where);
  };
  mos.devices.push_back({name, "", "", "", "", model, length("w"), length("l"), where});
}

}  // namespace

void check_values(const std::string &netlist, const std::string &name, const DeviceRanges &ranges) {
  const std::string wanted = lowercase(name);
  Subckt mos{name, {}, {}};
  std::map<std::string, int> elements;
  bool found = false;
  int depth = 0;
  for (const auto &[number, tokens] : spice_lines(netlist)) {
    const std::string head = lowercase(tokens[0]);
    const std::string where = netlist + ":" + std::to_string(number);
    if (head == ".subckt") {
      if (depth > 0 || (tokens.size() > 1 && lowercase(tokens[1]) == wanted)) ++depth;
      found = found || depth == 1;
    } else if (head == ".ends") {
      if (depth > 0) --depth;
    } else if (depth == 1 && head[0] != '.') {
      auto [first, fresh] = elements.emplace(head, number);
      if (!fresh)
        throw Error(where + ": element " + tokens[0] + " is already defined on line " + std::to_string(first->second));
      check_element(join_assignments(tokens), where, mos);
    }
  }
  if (!found) throw Error("netlist " + netlist + " has no subcircuit " + name);
  check_device_sizes(mos, ranges);
}

void check_bench_ports(const std::vector<std::string> &files, const std::string &name,
                       const std::vector<std::string> &ports) {
  std::vector<std::string> read;
  for (const auto &file : files) {
    if (file.empty()) continue;
    read.push_back(file);
    if (!defines_subckt(file, name)) continue;
    const auto found = subckt_ports(file, name);
    bool same = found.size() == ports.size();
    for (std::size_t i = 0; same && i < ports.size(); ++i) same = lowercase(found[i]) == lowercase(ports[i]);
    if (!same)
      throw Error("subcircuit " + name + " in " + file + " has ports (" + port_list(found) + "), where the bench connects (" +
                  port_list(ports) + ") by position");
    return;
  }
  throw Error("the bench instantiates " + name + ", which none of its netlists defines (" + port_list(read) + ")");
}

const std::vector<std::string> &inverter_ports() {
  static const std::vector<std::string> ports = {"Y", "A", "VDD", "VSS"};
  return ports;
}

const std::vector<std::string> &flop_ports() {
  static const std::vector<std::string> ports = {"Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"};
  return ports;
}

bool defines_subckt(const std::string &path, const std::string &name) {
  static const std::regex card(R"(^\s*\.subckt\s+(\S+))", std::regex::icase);
  std::ifstream in(path);
  std::string line;
  std::smatch m;
  while (std::getline(in, line))
    if (std::regex_search(line, m, card) && lowercase(m[1].str()) == lowercase(name)) return true;
  return false;
}

}  // namespace hr
