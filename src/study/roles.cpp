#include "study/roles.hpp"

#include <algorithm>
#include <fstream>
#include <map>
#include <set>

#include "geom/geom.hpp"

namespace hr {

namespace {

const std::vector<std::string> kit_mos = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"};

bool same(const std::string &a, const std::string &b) { return lowercase(a) == lowercase(b); }

struct Token {
  std::size_t at = 0;
  std::string text;
};

std::vector<Token> tokens_of(const std::string &line) {
  std::vector<Token> tokens;
  std::size_t at = 0;
  while (true) {
    at = line.find_first_not_of(" \t", at);
    if (at == std::string::npos) break;
    std::size_t end = line.find_first_of(" \t", at);
    if (end == std::string::npos) end = line.size();
    tokens.push_back({at, line.substr(at, end - at)});
    at = end;
  }
  return tokens;
}

std::string join(const std::vector<std::string> &items, const std::string &between) {
  std::string text;
  for (const auto &item : items) text += (text.empty() ? "" : between) + item;
  return text;
}

// logical line of a netlist with the file line it starts on
struct Card {
  int number = 0;
  std::string text;
};

std::vector<Card> read_cards(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read netlist " + path);
  std::vector<Card> cards;
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.find('\0') != std::string::npos) throw Error(path + ":" + std::to_string(number) + ": not a text line");
    for (const char *mark : {";", " $", "\t$"}) {
      auto at = line.find(mark);
      if (at != std::string::npos) line.erase(at);
    }
    line.erase(line.find_last_not_of(" \t\r") + 1);
    auto first = line.find_first_not_of(" \t");
    if (first == std::string::npos || line[first] == '*') continue;
    if (line[first] == '+') {
      if (cards.empty()) throw Error(path + ":" + std::to_string(number) + ": continuation with nothing before it");
      auto rest = line.find_first_not_of(" \t", first + 1);
      if (rest != std::string::npos) cards.back().text += " " + line.substr(rest);
      continue;
    }
    cards.push_back({number, line});
  }
  return cards;
}

// a MOS card: name, drain, gate, source, bulk, model, then parameters
Transistor read_transistor(const std::vector<Token> &tokens, const std::string &where) {
  std::size_t params = 1;
  while (params < tokens.size() && tokens[params].text.find('=') == std::string::npos) ++params;
  if (params < 2) throw Error(where + ": " + tokens[0].text + " has no model");
  const std::string model = tokens[params - 1].text;
  if (std::find(kit_mos.begin(), kit_mos.end(), lowercase(model)) == kit_mos.end())
    throw Error(where + ": model '" + model + "' of " + tokens[0].text + " is not a kit MOS (" + join(kit_mos, ", ") +
                ")");
  const std::size_t nets = params - 2;
  if (nets != 4)
    throw Error(where + ": " + tokens[0].text + " has " + std::to_string(nets) +
                " nets, a MOS takes drain, gate, source and bulk");
  Transistor t;
  t.name = tokens[0].text;
  t.drain = tokens[1].text;
  t.gate = tokens[2].text;
  t.source = tokens[3].text;
  t.bulk = tokens[4].text;
  t.model = model;
  t.pmos = lowercase(model).find("pmos") != std::string::npos;
  return t;
}

std::string describe(const Transistor &t) {
  return t.name + " (" + (t.pmos ? "PMOS" : "NMOS") + ", gate " + t.gate + ", diffusions " + t.drain + " and " +
         t.source + ")";
}

// one diffusion on a, the other on b, either way round
bool between(const Transistor &t, const std::string &a, const std::string &b) {
  return (same(t.drain, a) && same(t.source, b)) || (same(t.drain, b) && same(t.source, a));
}

// the diffusion that is not on rail, or "" when neither or both are
std::string other_diffusion(const Transistor &t, const std::string &rail) {
  bool drain = same(t.drain, rail), source = same(t.source, rail);
  if (drain == source) return "";
  return drain ? t.source : t.drain;
}

void stop_unless_empty(const ExtractedCell &cell, const std::vector<std::string> &problems) {
  if (!problems.empty()) throw Error("cell " + cell.name + " in " + cell.netlist + ": " + join(problems, ", "));
}

}  // namespace

ExtractedCell read_extracted(const std::string &netlist, const std::string &cell) {
  ExtractedCell result;
  result.name = cell;
  result.netlist = netlist;
  bool found = false, open = false;
  int opened_at = 0;
  for (const auto &card : read_cards(netlist)) {
    const std::string where = netlist + ":" + std::to_string(card.number);
    const auto tokens = tokens_of(card.text);
    const std::string head = lowercase(tokens[0].text);

    if (head == ".subckt") {
      if (tokens.size() < 2) throw Error(where + ": .subckt without a name");
      if (open) throw Error(where + ": .subckt inside subcircuit " + cell + " opened on line " +
                            std::to_string(opened_at));
      if (!same(tokens[1].text, cell)) continue;
      if (found) throw Error(where + ": subcircuit " + cell + " is defined twice");
      found = open = true;
      opened_at = card.number;
      for (std::size_t i = 2; i < tokens.size(); ++i) {
        if (tokens[i].text.find('=') != std::string::npos || lowercase(tokens[i].text) == "params:") break;
        result.ports.push_back(tokens[i].text);
      }
      continue;
    }
    if (!open) continue;
    if (head == ".ends") {
      open = false;
      continue;
    }

    result.body.push_back(card.text);
    if (head[0] == 'x' || head[0] == 'm') {
      Transistor t = read_transistor(tokens, where);
      t.line = result.body.size() - 1;
      result.transistors.push_back(t);
    }
  }
  if (!found) throw Error("netlist " + netlist + " has no subcircuit " + cell);
  if (open)
    throw Error("netlist " + netlist + ": subcircuit " + cell + " opened on line " + std::to_string(opened_at) +
                " has no .ends");
  return result;
}

Roles find_single_roles(const ExtractedCell &cell, const std::vector<std::string> &inputs, const std::string &clock,
                        const std::string &output, const std::string &vdd, const std::string &vss) {
  if (inputs.empty()) throw Error("cell " + cell.name + ": no inputs given to find its roles");
  Module module;
  module.output = output;
  module.load_gate = clock;
  module.inputs.resize(inputs.size());
  std::vector<std::string> problems;

  for (std::size_t k = 0; k < cell.transistors.size(); ++k) {
    const Transistor &t = cell.transistors[k];
    if (!t.pmos && between(t, output, vss)) {
      auto input = std::find_if(inputs.begin(), inputs.end(), [&](const std::string &x) { return same(x, t.gate); });
      if (input != inputs.end()) {
        module.inputs[input - inputs.begin()].push_back(k);
        continue;
      }
    } else if (t.pmos && between(t, output, vdd)) {
      if (same(t.gate, vss)) {
        module.pmm.push_back(k);
        continue;
      }
      if (same(t.gate, clock)) {
        module.pm1.push_back(k);
        continue;
      }
    }
    problems.push_back(describe(t) + " has no role");
  }

  // missing roles
  for (std::size_t i = 0; i < inputs.size(); ++i)
    if (module.inputs[i].empty())
      problems.push_back("no nm for input " + inputs[i] + " (NMOS with gate " + inputs[i] + " between " + output +
                         " and " + vss + ")");
  if (module.pmm.empty())
    problems.push_back("no pmm (PMOS with gate " + vss + " between " + output + " and " + vdd + ")");
  if (module.pm1.empty())
    problems.push_back("no pm1 (PMOS with gate " + clock + " between " + output + " and " + vdd + ")");
  stop_unless_empty(cell, problems);

  Roles roles;
  roles.modules.push_back(module);
  return roles;
}

Roles find_double_roles(const ExtractedCell &cell, const std::vector<std::string> &inputs, const std::string &line_i,
                        const std::vector<std::string> &outputs, const std::string &vdd, const std::string &vss) {
  if (inputs.empty()) throw Error("cell " + cell.name + ": no inputs given to find its roles");
  if (outputs.size() != 2)
    throw Error("cell " + cell.name + ": a double-output checker has two outputs, " + std::to_string(outputs.size()) +
                " given");
  auto is_named = [&](const std::string &net) {
    return same(net, vdd) || same(net, vss) || same(net, outputs[0]) || same(net, outputs[1]);
  };
  std::vector<std::string> problems;
  Roles roles;

  // inverter output from the devices with gate I that drive an inner net
  std::map<std::string, std::string> nmos_nets, pmos_nets;  // lowercase to as written
  for (const auto &t : cell.transistors) {
    if (!same(t.gate, line_i)) continue;
    std::string net = other_diffusion(t, t.pmos ? vdd : vss);
    if (net.empty() || is_named(net)) continue;
    (t.pmos ? pmos_nets : nmos_nets).emplace(lowercase(net), net);
  }
  if (nmos_nets.empty())
    problems.push_back("no inverter NMOS (gate " + line_i + " between an inner net and " + vss + ")");
  if (pmos_nets.empty())
    problems.push_back("no inverter PMOS (gate " + line_i + " between an inner net and " + vdd + ")");
  if (nmos_nets.size() > 1 || pmos_nets.size() > 1 ||
      (nmos_nets.size() == 1 && pmos_nets.size() == 1 && nmos_nets.begin()->first != pmos_nets.begin()->first)) {
    std::vector<std::string> nets;
    for (const auto *found : {&nmos_nets, &pmos_nets})
      for (const auto &[key, net] : *found) nets.push_back(net);
    problems.push_back("the devices with gate " + line_i + " drive more than one inner net (" + join(nets, ", ") +
                       ")");
  } else if (nmos_nets.size() == 1 && pmos_nets.size() == 1) {
    roles.inverse = nmos_nets.begin()->second;
  }
  const bool have_inverse = !roles.inverse.empty();

  // modules by output net
  roles.modules.resize(2);
  std::vector<std::set<std::string>> load_gates(2);
  for (std::size_t m = 0; m < 2; ++m) {
    roles.modules[m].output = outputs[m];
    roles.modules[m].inputs.resize(inputs.size());
  }
  for (std::size_t k = 0; k < cell.transistors.size(); ++k) {
    const Transistor &t = cell.transistors[k];
    bool placed = false;
    if (have_inverse && same(t.gate, line_i) && between(t, roles.inverse, t.pmos ? vdd : vss)) {
      (t.pmos ? roles.inverter_pmos : roles.inverter_nmos).push_back(k);
      placed = true;
    }
    for (std::size_t m = 0; m < 2 && !placed; ++m) {
      Module &module = roles.modules[m];
      if (!t.pmos && between(t, module.output, vss)) {
        auto input =
            std::find_if(inputs.begin(), inputs.end(), [&](const std::string &x) { return same(x, t.gate); });
        if (input != inputs.end()) {
          module.inputs[input - inputs.begin()].push_back(k);
          placed = true;
        }
      } else if (t.pmos && between(t, module.output, vdd)) {
        if (same(t.gate, vss)) {
          module.pmm.push_back(k);
          placed = true;
        } else if (same(t.gate, line_i) || (have_inverse && same(t.gate, roles.inverse))) {
          module.pm1.push_back(k);
          load_gates[m].insert(same(t.gate, line_i) ? line_i : roles.inverse);
          placed = true;
        }
      }
    }
    if (!placed) problems.push_back(describe(t) + " has no role");
  }

  // missing roles per module
  const std::string load_nets = line_i + (have_inverse ? " or " + roles.inverse : "");
  for (auto &module : roles.modules) {
    const std::string &q = module.output;
    for (std::size_t i = 0; i < inputs.size(); ++i)
      if (module.inputs[i].empty())
        problems.push_back("no nm for input " + inputs[i] + " at " + q + " (NMOS with gate " + inputs[i] +
                           " between " + q + " and " + vss + ")");
    if (module.pmm.empty())
      problems.push_back("no pmm at " + q + " (PMOS with gate " + vss + " between " + q + " and " + vdd + ")");
    if (module.pm1.empty())
      problems.push_back("no pm1 at " + q + " (PMOS with gate " + load_nets + " between " + q + " and " + vdd + ")");
  }
  for (std::size_t m = 0; m < 2; ++m) {
    if (load_gates[m].size() > 1)
      problems.push_back("pm1 at " + outputs[m] + " has fingers on both " + line_i + " and " + roles.inverse);
    else if (load_gates[m].size() == 1)
      roles.modules[m].load_gate = *load_gates[m].begin();
  }
  if (load_gates[0].size() == 1 && load_gates[1].size() == 1 && load_gates[0] == load_gates[1])
    problems.push_back("pm1 at " + outputs[0] + " and at " + outputs[1] + " both have gate " +
                       *load_gates[0].begin() + ", one must be on " + line_i + " and the other on " + roles.inverse);
  stop_unless_empty(cell, problems);
  return roles;
}

std::string edited_subckt(const ExtractedCell &cell, const std::string &new_name, const std::vector<Edit> &edits,
                          const std::string &vss) {
  const std::string what = "edit of cell " + cell.name + " in " + cell.netlist;
  if (new_name.empty()) throw Error(what + ": the edited subcircuit has no name");

  // every name in use, so a new node or resistor cannot clash
  std::set<std::string> used;
  for (const auto &port : cell.ports) used.insert(lowercase(port));
  for (const auto &line : cell.body)
    for (const auto &token : tokens_of(line)) used.insert(lowercase(token.text));
  auto unused = [&](const std::string &base) {
    std::string node = base;
    for (int suffix = 1; used.count(lowercase(node)) || used.count(lowercase("R" + node)); ++suffix)
      node = base + "_" + std::to_string(suffix);
    used.insert(lowercase(node));
    used.insert(lowercase("R" + node));
    return node;
  };

  // terminal edits on working copies of the touched lines
  std::map<std::size_t, std::vector<Token>> touched;
  std::vector<std::string> resistors;
  for (const auto &edit : edits) {
    if (edit.transistors.empty()) throw Error(what + ": an edit lists no transistors");
    if (edit.net.empty()) throw Error(what + ": an edit has no net");
    for (std::size_t k : edit.transistors) {
      if (k >= cell.transistors.size())
        throw Error(what + ": transistor index " + std::to_string(k) + " is out of range, the cell has " +
                    std::to_string(cell.transistors.size()));
      const Transistor &t = cell.transistors[k];
      auto found = touched.find(t.line);
      if (found == touched.end()) found = touched.emplace(t.line, tokens_of(cell.body[t.line])).first;
      auto &tokens = found->second;

      if (edit.kind == Edit::Kind::gate_to) {
        tokens[2].text = edit.net;
        continue;
      }
      const bool drain = same(tokens[1].text, edit.net), source = same(tokens[3].text, edit.net);
      if (!drain && !source)
        throw Error(what + ": cannot open " + t.name + " at " + edit.net + ", its diffusions are on " +
                    tokens[1].text + " and " + tokens[3].text);
      if (drain && source)
        throw Error(what + ": cannot open " + t.name + " at " + edit.net + ", both its diffusions are on it");
      std::string node = unused("open_" + t.name);
      tokens[drain ? 1 : 3].text = node;
      resistors.push_back("R" + node + " " + node + " " + vss + " 1T");
    }
  }

  std::string text = ".subckt " + new_name;
  for (const auto &port : cell.ports) text += " " + port;
  text += "\n";
  for (std::size_t i = 0; i < cell.body.size(); ++i) {
    auto found = touched.find(i);
    if (found == touched.end()) {
      text += cell.body[i] + "\n";
      continue;
    }
    // splice the changed nets into the line, right to left so earlier offsets hold
    std::string line = cell.body[i];
    const auto original = tokens_of(line);
    for (std::size_t j = original.size(); j-- > 0;)
      if (found->second[j].text != original[j].text)
        line.replace(original[j].at, original[j].text.size(), found->second[j].text);
    text += line + "\n";
  }
  for (const auto &resistor : resistors) text += resistor + "\n";
  text += ".ends " + new_name + "\n";
  return text;
}

}  // namespace hr
