#include "study/compose.hpp"

#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <nlohmann/json.hpp>
#include <ostream>
#include <regex>
#include <set>
#include <sstream>

#include "cells/description.hpp"
#include "spice/ngspice.hpp"
#include "geom/gds.hpp"
#include "geom/geom.hpp"
#include "geom/rules.hpp"
#include "views/liberty.hpp"

namespace fs = std::filesystem;

namespace hr {

// composition

const ComposedInstance &Composition::instance(const std::string &name) const {
  for (const auto &candidate : instances)
    if (candidate.name == name) return candidate;
  throw Error("the composition of " + cell + " has no instance " + name);
}

std::string Composition::driven_net(const ComposedInstance &instance) const {
  for (const auto &[pin, net] : instance.pins)
    if (pin == instance.output) return net;
  throw Error("instance " + instance.name + " of the composition of " + cell + " has no pin " + instance.output);
}

namespace {

// every net in one word, with the net that flipped drives inverted
std::map<std::string, bool> propagate(const Composition &composition, const std::map<std::string, bool> &inputs,
                                      const ComposedInstance *flipped) {
  const std::string owner = "the composition of " + composition.cell;
  std::map<std::string, bool> nets;
  for (const auto &name : composition.inputs) {
    const auto found = inputs.find(name);
    if (found == inputs.end()) throw Error(owner + " needs a value for input " + name);
    nets[name] = found->second;
  }
  for (const auto &given : inputs)
    if (!nets.count(given.first)) throw Error(owner + " has no input " + given.first);

  for (const auto &instance : composition.instances) {
    std::map<std::string, bool> pins;
    for (const auto &[pin, net] : instance.pins) {
      if (pin == instance.output) continue;
      const auto found = nets.find(net);
      if (found == nets.end()) throw Error(owner + ": " + instance.name + " reads net " + net + " before it is driven");
      pins[pin] = found->second;
    }
    const bool value = instance.function.eval(pins);
    nets[composition.driven_net(instance)] = &instance == flipped ? !value : value;
  }
  if (!nets.count(composition.output)) throw Error(owner + " does not drive its output " + composition.output);
  return nets;
}

std::map<std::string, bool> word_values(const std::vector<std::string> &inputs, std::size_t word) {
  std::map<std::string, bool> values;
  for (std::size_t i = 0; i < inputs.size(); ++i) values[inputs[i]] = (word >> (inputs.size() - 1 - i)) & 1;
  return values;
}

std::string word_text(const std::vector<std::string> &inputs, const std::map<std::string, bool> &values) {
  std::string text;
  for (const auto &name : inputs) text += (text.empty() ? "" : " ") + name + "=" + (values.at(name) ? "1" : "0");
  return text;
}

}  // namespace

std::map<std::string, bool> evaluate(const Composition &composition, const std::map<std::string, bool> &inputs) {
  return propagate(composition, inputs, nullptr);
}

bool observable(const Composition &composition, const std::string &instance, const std::map<std::string, bool> &inputs) {
  const auto &struck = composition.instance(instance);
  return propagate(composition, inputs, nullptr).at(composition.output) !=
         propagate(composition, inputs, &struck).at(composition.output);
}

// kit functions

namespace {

class KitFunctionReader {
 public:
  explicit KitFunctionReader(const std::string &text) : text_(text) {}

  std::string read() {
    const std::string result = any();
    skip();
    if (at_ != text_.size()) fail(std::string("unexpected '") + text_[at_] + "'");
    return result;
  }

 private:
  const std::string &text_;
  std::size_t at_ = 0;

  void skip() {
    while (at_ < text_.size() && std::isspace(static_cast<unsigned char>(text_[at_]))) ++at_;
  }
  bool take(const char *marks) {
    skip();
    if (at_ >= text_.size() || !std::strchr(marks, text_[at_])) return false;
    ++at_;
    return true;
  }
  [[noreturn]] void fail(const std::string &why) const {
    throw Error("kit function '" + text_ + "': " + why + " at column " + std::to_string(at_ + 1));
  }

  std::string any() {
    std::string result = exclusive();
    while (take("+|")) result += "|" + exclusive();
    return result;
  }
  std::string exclusive() {
    std::string result = both();
    while (take("^")) result += "^" + both();
    return result;
  }
  std::string both() {
    std::string result = unary();
    while (take("*&")) result += "&" + unary();
    return result;
  }
  // a postfix ' binds tighter than a leading !
  std::string unary() {
    if (take("!")) return "!" + unary();
    std::string result = primary();
    while (take("'")) result = "!" + result;
    return result;
  }
  std::string primary() {
    skip();
    if (at_ >= text_.size()) fail("expression ends early");
    if (take("(")) {
      const std::string inner = any();
      if (!take(")")) fail("missing ')'");
      return "(" + inner + ")";
    }
    const char c = text_[at_];
    if (!std::isalpha(static_cast<unsigned char>(c)) && c != '_') fail(std::string("unexpected '") + c + "'");
    const std::size_t start = at_;
    while (at_ < text_.size() && (std::isalnum(static_cast<unsigned char>(text_[at_])) || text_[at_] == '_')) ++at_;
    return text_.substr(start, at_ - start);
  }
};

}  // namespace

std::string kit_function(const std::string &liberty_function) { return KitFunctionReader(liberty_function).read(); }

// mapped Verilog

namespace {

struct VerilogToken {
  std::string text;
  int line = 0;
  bool name = false;
};

std::vector<VerilogToken> verilog_tokens(const std::string &text, const std::string &source) {
  std::vector<VerilogToken> tokens;
  int line = 1;
  std::size_t at = 0;
  auto is_name = [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'; };
  while (at < text.size()) {
    const char c = text[at];
    if (c == '\n') {
      ++line;
      ++at;
    } else if (std::isspace(static_cast<unsigned char>(c))) {
      ++at;
    } else if (text.compare(at, 2, "//") == 0) {
      at = text.find('\n', at);
      if (at == std::string::npos) at = text.size();
    } else if (text.compare(at, 2, "/*") == 0) {
      const std::size_t end = text.find("*/", at + 2);
      if (end == std::string::npos) throw Error(source + ":" + std::to_string(line) + ": a comment is not closed");
      line += static_cast<int>(std::count(text.begin() + at, text.begin() + end, '\n'));
      at = end + 2;
    } else if (c == '\\') {
      // an escaped name runs to the next white space
      std::size_t end = at + 1;
      while (end < text.size() && !std::isspace(static_cast<unsigned char>(text[end]))) ++end;
      tokens.push_back({text.substr(at + 1, end - at - 1), line, true});
      at = end;
    } else if (std::isalpha(static_cast<unsigned char>(c)) || c == '_') {
      std::size_t end = at;
      while (end < text.size() && is_name(text[end])) ++end;
      tokens.push_back({text.substr(at, end - at), line, true});
      at = end;
    } else if (std::isdigit(static_cast<unsigned char>(c)) || c == '\'') {
      std::size_t end = at;
      while (end < text.size() && (is_name(text[end]) || text[end] == '\'')) ++end;
      tokens.push_back({text.substr(at, end - at), line, false});
      at = end;
    } else if (std::strchr("(),;.=[]:", c)) {
      tokens.push_back({std::string(1, c), line, false});
      ++at;
    } else {
      throw Error(source + ":" + std::to_string(line) + ": unexpected '" + std::string(1, c) + "'");
    }
  }
  return tokens;
}

class MappedReader {
 public:
  MappedReader(const std::string &text, const std::string &source)
      : tokens_(verilog_tokens(text, source)), source_(source) {}

  MappedNetlist read();

 private:
  std::vector<VerilogToken> tokens_;
  std::string source_;
  std::size_t at_ = 0;

  [[noreturn]] void fail(int line, const std::string &why) const {
    throw Error(source_ + ":" + std::to_string(line) + ": " + why);
  }
  const VerilogToken &peek() const {
    if (at_ >= tokens_.size()) fail(tokens_.empty() ? 1 : tokens_.back().line, "the netlist ends before endmodule");
    return tokens_[at_];
  }
  const VerilogToken &next() {
    const auto &token = peek();
    ++at_;
    return token;
  }
  bool next_is(const std::string &text) const { return at_ < tokens_.size() && tokens_[at_].text == text && !tokens_[at_].name; }
  void expect(const std::string &text) {
    const auto &token = next();
    if (token.text != text) fail(token.line, "'" + text + "' expected, not '" + token.text + "'");
  }
  const VerilogToken &name() {
    const auto &token = next();
    if (!token.name) fail(token.line, "a name expected, not '" + token.text + "'");
    if (next_is("[")) fail(token.line, "bus " + token.text + " is not read, the composition has single nets");
    return token;
  }
};

MappedNetlist MappedReader::read() {
  MappedNetlist netlist;
  std::vector<std::string> ports;
  std::map<std::string, std::string> kinds;  // net: input, output or wire
  std::vector<std::string> declared;         // in the order written
  std::vector<std::pair<VerilogToken, VerilogToken>> assigns;
  std::vector<std::pair<int, MappedInstance>> instances;

  expect("module");
  netlist.module = name().text;
  expect("(");
  while (!next_is(")")) {
    ports.push_back(name().text);
    if (!next_is(")")) expect(",");
  }
  expect(")");
  expect(";");

  for (;;) {
    const auto &word = next();
    if (word.text == "endmodule") break;
    if (!word.name) fail(word.line, "unexpected '" + word.text + "'");
    if (word.text == "inout" || word.text == "reg")
      fail(word.line, word.text + " nets are not read, the composition is combinational with one output");
    if (word.text == "input" || word.text == "output" || word.text == "wire") {
      if (next_is("[")) fail(word.line, "a bus " + word.text + " is not read, the composition has single nets");
      for (;;) {
        const auto &net = name();
        auto &kind = kinds[net.text];
        if (kind.empty()) declared.push_back(net.text);
        if (word.text != "wire") {
          if (!kind.empty() && kind != "wire" && kind != word.text) fail(net.line, net.text + " is declared input and output");
          kind = word.text;
        } else if (kind.empty()) {
          kind = "wire";
        }
        if (!next_is(",")) break;
        next();
      }
      expect(";");
    } else if (word.text == "assign") {
      const auto &target = name();
      expect("=");
      const auto &from = next();
      if (!from.name) fail(from.line, "assign of constant " + from.text + " to " + target.text + " is not read");
      if (next_is("[")) fail(from.line, "bus " + from.text + " is not read, the composition has single nets");
      expect(";");
      assigns.emplace_back(target, from);
    } else {
      MappedInstance instance;
      instance.cell = word.text;
      instance.name = name().text;
      expect("(");
      while (!next_is(")")) {
        const int line = peek().line;
        if (!next_is(".")) fail(line, "instance " + instance.name + " connects a pin by position, not by name");
        expect(".");
        const std::string pin = name().text;
        expect("(");
        if (next_is(")")) fail(line, "pin " + pin + " of instance " + instance.name + " is left open");
        instance.pins.emplace_back(pin, name().text);
        expect(")");
        if (!next_is(")")) expect(",");
      }
      expect(")");
      expect(";");
      instances.emplace_back(word.line, instance);
    }
  }
  if (at_ != tokens_.size()) fail(tokens_[at_].line, "text after endmodule; the netlist must hold one module");

  // ports
  for (const auto &port : ports) {
    const auto found = kinds.find(port);
    if (found == kinds.end() || found->second == "wire") throw Error(source_ + ": port " + port + " has no direction");
    (found->second == "input" ? netlist.inputs : netlist.outputs).push_back(port);
  }
  for (const auto &net : declared)
    if (kinds[net] != "wire" && std::find(ports.begin(), ports.end(), net) == ports.end())
      throw Error(source_ + ": " + net + " is declared " + kinds[net] + " but is no port of " + netlist.module);

  // nets that assign joins carry one name
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string &)> root = [&](const std::string &net) {
    const auto found = parent.find(net);
    if (found == parent.end() || found->second == net) return net;
    return found->second = root(found->second);
  };
  auto require = [&](const VerilogToken &net) {
    if (!kinds.count(net.text)) fail(net.line, "net " + net.text + " is not declared");
  };
  for (const auto &[target, from] : assigns) {
    require(target);
    require(from);
    const auto a = root(target.text), b = root(from.text);
    if (a != b) parent[a] = b;
  }
  std::map<std::string, std::string> chosen;
  for (const auto &port : ports) {
    auto &name = chosen[root(port)];
    if (!name.empty()) throw Error(source_ + ": assign joins ports " + name + " and " + port);
    name = port;
  }
  for (const auto &net : declared) chosen.emplace(root(net), net);

  for (auto &[line, instance] : instances) {
    for (auto &[pin, net] : instance.pins) {
      if (!kinds.count(net)) fail(line, "net " + net + " of instance " + instance.name + " is not declared");
      net = chosen.at(root(net));
    }
    netlist.instances.push_back(instance);
  }
  return netlist;
}

}  // namespace

MappedNetlist read_mapped_verilog(const std::string &text, const std::string &source) {
  return MappedReader(text, source).read();
}

// structure and function of a composition

namespace {

// Every instance reads nets that are inputs or driven before it, drives a net of its own, and the
// output is driven. owner begins each error.
void check_structure(const Composition &composition, const std::string &owner) {
  if (composition.inputs.empty() || composition.inputs.size() > 16) throw Error(owner + ": 1 to 16 inputs are read");
  if (composition.instances.empty()) throw Error(owner + " holds no instance");
  std::set<std::string> nets(composition.inputs.begin(), composition.inputs.end()), names;
  if (nets.size() != composition.inputs.size()) throw Error(owner + " names an input twice");
  if (nets.count(composition.output)) throw Error(owner + ": output " + composition.output + " is also an input");
  for (const auto &instance : composition.instances) {
    if (!names.insert(instance.name).second) throw Error(owner + " names instance " + instance.name + " twice");
    std::set<std::string> pins;
    for (const auto &[pin, net] : instance.pins) {
      if (!pins.insert(pin).second) throw Error(owner + ": " + instance.name + " connects pin " + pin + " twice");
      if (pin != instance.output && !nets.count(net))
        throw Error(owner + ": " + instance.name + " reads net " + net + ", which no earlier instance drives");
    }
    if (!pins.count(instance.output)) throw Error(owner + ": " + instance.name + " has no output pin " + instance.output);
    if (instance.function.output() != instance.output)
      throw Error(owner + ": the function of " + instance.name + " drives " + instance.function.output() + ", not " +
                  instance.output);
    for (const auto &input : instance.function.inputs())
      if (input == instance.output || !pins.count(input))
        throw Error(owner + ": the function of " + instance.name + " reads " + input + ", which is no input pin");
    if (!nets.insert(composition.driven_net(instance)).second)
      throw Error(owner + ": net " + composition.driven_net(instance) + " is driven twice");
  }
  if (!nets.count(composition.output)) throw Error(owner + " does not drive its output " + composition.output);
}

// every input word against the function; a mismatch throws naming the word
void check_function(const Composition &composition, const Function &function, const std::string &owner) {
  for (std::size_t word = 0; word < (std::size_t(1) << composition.inputs.size()); ++word) {
    const auto values = word_values(composition.inputs, word);
    const bool composed = evaluate(composition, values).at(composition.output);
    if (composed != function.eval(values))
      throw Error(owner + " gives " + composition.output + "=" + (composed ? "1" : "0") + " in " +
                  word_text(composition.inputs, values) + ", where " + function.output() + " = " +
                  composition.function + " gives " + (composed ? "0" : "1"));
  }
}

// reading the record

const nlohmann::json &field(const nlohmann::json &record, const std::string &key, const std::string &path) {
  if (!record.is_object() || !record.contains(key)) throw Error(path + " has no " + key);
  return record.at(key);
}

std::string text_field(const nlohmann::json &record, const std::string &key, const std::string &path) {
  const auto &value = field(record, key, path);
  if (!value.is_string() || value.get<std::string>().empty()) throw Error(path + ": " + key + " is not a name or text");
  return value.get<std::string>();
}

double area_field(const nlohmann::json &record, const std::string &key, const std::string &path) {
  const auto &value = field(record, key, path);
  if (!value.is_number() || !(value.get<double>() > 0)) throw Error(path + ": " + key + " is not an area above 0");
  return value.get<double>();
}

std::vector<std::string> texts_field(const nlohmann::json &record, const std::string &key, const std::string &path) {
  const auto &value = field(record, key, path);
  if (!value.is_array()) throw Error(path + ": " + key + " is not a list");
  std::vector<std::string> texts;
  for (const auto &item : value) {
    if (!item.is_string() || item.get<std::string>().empty()) throw Error(path + ": " + key + " holds something other than names");
    texts.push_back(item.get<std::string>());
  }
  return texts;
}

Function function_field(const nlohmann::json &record, const std::string &key, const std::string &path,
                        const std::string &prefix) {
  const std::string text = text_field(record, key, path);
  try {
    return Function::parse(prefix + text);
  } catch (const Error &e) {
    throw Error(path + ": " + key + " cannot be read: " + e.what());
  }
}

std::string number_text(double value) {
  std::ostringstream text;
  text << std::setprecision(10) << value;
  return text.str();
}

}  // namespace

Composition read_composition(const std::string &path) {
  const auto record = read_json_file(path, "composition record", "no composition record " + path + "; run hrcells compose first");
  if (!record.is_object() || !record.contains("generator") || record.at("generator") != "hrcells compose")
    throw Error(path + " was not written by hrcells compose");

  Composition composition;
  composition.cell = text_field(record, "cell", path);
  composition.output = text_field(record, "output", path);
  composition.inputs = texts_field(record, "inputs", path);
  composition.function = text_field(record, "function", path);
  const Function function = function_field(record, "function", path, composition.output + " = ");
  composition.area_um2 = area_field(record, "area_um2", path);
  for (const char *key : {"liberty", "lef", "command", "chosen"}) text_field(record, key, path);
  const auto cells = texts_field(record, "cells", path);

  // every script, and the chosen one of the least area
  const auto &scripts = field(record, "scripts", path);
  if (!scripts.is_array() || scripts.empty()) throw Error(path + ": scripts is not a list of scripts");
  std::set<std::string> names;
  const nlohmann::json *chosen = nullptr;
  std::string least_name;
  double least = 0;
  for (const auto &script : scripts) {
    const std::string name = text_field(script, "name", path);
    if (!names.insert(name).second) throw Error(path + ": script " + name + " is listed twice");
    const std::string source = text_field(script, "source", path);
    if (source != "function" && source != "count")
      throw Error(path + ": source of script " + name + " is " + source + ", not function or count");
    text_field(script, "synth", path);
    if (!field(script, "abc", path).is_string()) throw Error(path + ": abc of a script is not text");
    const double area = area_field(script, "area_um2", path);
    const auto &count = field(script, "instances", path);
    if (!count.is_number_integer() || count.get<int>() < 1) throw Error(path + ": instances of a script is not a count");
    const auto &seconds = field(script, "seconds", path);
    if (!seconds.is_number() || !(seconds.get<double>() >= 0))
      throw Error(path + ": seconds of script " + name + " is not a time");
    if (name == record.at("chosen")) chosen = &script;
    if (least_name.empty() || area < least) {
      least_name = name;
      least = area;
    }
  }
  if (!chosen) throw Error(path + ": chosen names no script of scripts");
  const double chosen_area = chosen->at("area_um2").get<double>();
  if (std::abs(chosen_area - composition.area_um2) > 1e-6)
    throw Error(path + ": area_um2 " + number_text(composition.area_um2) + " is not the area of the chosen script " +
                chosen->at("name").get<std::string>() + ", " + number_text(chosen_area));
  if (composition.area_um2 > least + 1e-6)
    throw Error(path + ": area_um2 " + number_text(composition.area_um2) + " is above the least of its scripts, " +
                number_text(least) + " of " + least_name);

  const auto &instances = field(record, "instances", path);
  if (!instances.is_array()) throw Error(path + ": instances is not a list");
  double area = 0;
  std::set<std::string> distinct;
  for (const auto &entry : instances) {
    ComposedInstance instance;
    instance.name = text_field(entry, "name", path);
    instance.cell = text_field(entry, "cell", path);
    instance.output = text_field(entry, "output", path);
    instance.function = function_field(entry, "function", path, "");
    instance.area_um2 = area_field(entry, "area_um2", path);
    const auto &pins = field(entry, "pins", path);
    if (!pins.is_array()) throw Error(path + ": pins of " + instance.name + " is not a list");
    for (const auto &pair : pins) {
      if (!pair.is_array() || pair.size() != 2 || !pair[0].is_string() || !pair[1].is_string())
        throw Error(path + ": a pin of " + instance.name + " is not a pair of pin and net");
      instance.pins.emplace_back(pair[0].get<std::string>(), pair[1].get<std::string>());
    }
    area += instance.area_um2;
    distinct.insert(instance.cell);
    composition.instances.push_back(instance);
  }
  if (std::vector<std::string>(distinct.begin(), distinct.end()) != cells)
    throw Error(path + ": cells is not the sorted list of the instances' cells");
  if (std::abs(area - composition.area_um2) > 1e-4) throw Error(path + ": area_um2 is not the sum of the instances' areas");
  if (chosen->at("instances").get<std::size_t>() != composition.instances.size())
    throw Error(path + ": the chosen script " + chosen->at("name").get<std::string>() + " gives " +
                std::to_string(chosen->at("instances").get<std::size_t>()) + " instances, the record holds " +
                std::to_string(composition.instances.size()));

  check_structure(composition, path);
  check_function(composition, function, path);
  return composition;
}

// hrcells compose

namespace {

struct Script {
  std::string name, folder, abc;
};

double rounded_area(double um2) { return std::round(um2 * 1e6) / 1e6; }

std::string area_text(double um2) {
  std::ostringstream text;
  text << std::fixed << std::setprecision(2) << um2 << " um2";
  return text.str();
}

// ABC scripts, each run on every description and both Yosys front ends. &deepsyn stops after a
// count of steps without a smaller AIG (-J), because its default runs 100000 steps, and never on
// time (-T), so that a run gives the same mapping on any machine.
const std::vector<Script> &scripts() {
  static const std::vector<Script> list = {
      {"yosys default", "default", ""},
      {"dch map", "dch_map", "+strash;dch;map,-a;topo"},
      {"resyn2 dch map", "resyn2_dch_map",
       "+strash;balance;rewrite;refactor;balance;rewrite;rewrite,-z;balance;refactor,-z;rewrite,-z;balance;dch;map,-a"},
      {"sop fx dch map", "sop_fx_dch_map", "+strash;collapse;sop;fx;strash;dch,-f;map,-a"},
      {"dc2 dch map", "dc2_dch_map", "+strash;dc2;dch,-f;map,-a"},
      {"dch nf", "dch_nf", "+strash;&get,-n;&dch,-f;&nf,-R,1000;&put"},
      {"dch amap", "dch_amap", "+strash;dch,-f;amap"},
      {"deepsyn 1 dch map", "deepsyn_1_dch_map", "+strash;&get,-n;&deepsyn,-I,1,-J,100,-S,1;&put;dch,-f;map,-a"},
      {"deepsyn 2 dch map", "deepsyn_2_dch_map", "+strash;&get,-n;&deepsyn,-I,1,-J,100,-S,2;&put;dch,-f;map,-a"},
      {"deepsyn 3 dch map", "deepsyn_3_dch_map", "+strash;&get,-n;&deepsyn,-I,1,-J,100,-S,3;&put;dch,-f;map,-a"},
  };
  return list;
}

// Yosys's synth runs abc -fast of its own unless told -noabc, and the two give ABC different
// starting networks, so both are tried
struct FrontEnd {
  std::string name, folder, options;
};

const std::vector<FrontEnd> &front_ends() {
  static const std::vector<FrontEnd> list = {
      {"", "", " -flatten"},
      {", synth -noabc", "_noabc", " -flatten -noabc"},
  };
  return list;
}

// one description of the function, as a Verilog module
struct Source {
  std::string kind;  // function, count
  std::string name, folder;
  std::string text;
};

struct Run {
  std::string name, folder, source, synth, abc;
};

std::vector<Run> runs(const std::vector<Source> &sources, const std::string &cell) {
  std::vector<Run> list;
  for (const auto &source : sources)
    for (const auto &front : front_ends())
      for (const auto &script : scripts())
        list.push_back({script.name + source.name + front.name, script.folder + source.folder + front.folder,
                        source.kind, "synth -top " + cell + front.options, script.abc});
  return list;
}

struct KitCell {
  std::vector<std::string> pins;  // in the Liberty's order
  std::string output, function_text;
  Function function;
  double area_um2 = 0;
};

// SIZE of every macro of a LEF, um2
std::map<std::string, double> lef_sizes(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read LEF " + path);
  static const std::regex macro_re(R"(^\s*MACRO\s+(\S+))"), size_re(R"(^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;)"),
      end_re(R"(^\s*END\s+(\S+))");
  std::map<std::string, double> sizes;
  std::string macro, line;
  for (int number = 1; std::getline(in, line); ++number) {
    std::smatch m;
    if (std::regex_search(line, m, macro_re)) {
      macro = m[1];
    } else if (!macro.empty() && std::regex_search(line, m, size_re)) {
      sizes[macro] = parse_number(m[1], path + ":" + std::to_string(number)) * parse_number(m[2], path + ":" + std::to_string(number));
    } else if (std::regex_search(line, m, end_re) && m[1] == macro) {
      macro.clear();
    }
  }
  if (sizes.empty()) throw Error("LEF " + path + " gives the SIZE of no macro");
  return sizes;
}

class KitLibrary {
 public:
  KitLibrary(const std::string &liberty, const std::string &lef)
      : liberty_(liberty), lef_(lef), library_(read_liberty(liberty)), sizes_(lef_sizes(lef)) {}

  // a combinational sg13g2_ cell of one output that the Liberty and the LEF both hold
  const KitCell &cell(const std::string &name) {
    if (const auto found = cells_.find(name); found != cells_.end()) return found->second;
    const std::string used = "the mapping uses " + name;
    if (name.rfind("hr_", 0) == 0)
      throw Error(used + ", one of our own cells, and a composition holds kit cells alone; Liberty " + liberty_ +
                  " must not hold ours");
    if (name.rfind("sg13g2_", 0) != 0) throw Error(used + ", which is no sg13g2_ cell of the kit");
    const LibertyGroup *group = nullptr;
    for (const auto *candidate : library_.children("cell"))
      if (!candidate->names.empty() && candidate->names[0] == name) group = candidate;
    if (!group) throw Error(used + ", which Liberty " + liberty_ + " does not hold");
    const auto size = sizes_.find(name);
    if (size == sizes_.end()) throw Error(used + ", which LEF " + lef_ + " gives no SIZE for");
    for (const char *kind : {"ff", "latch", "ff_bank", "latch_bank", "statetable"})
      if (!group->children(kind).empty()) throw Error(used + ", a sequential cell (" + group->where + ")");

    KitCell cell;
    cell.area_um2 = rounded_area(size->second);
    std::vector<const LibertyGroup *> outputs;
    for (const auto *pin : group->children("pin")) {
      const auto *direction = pin->value("direction");
      for (const auto &pin_name : pin->names) {
        if (!direction || (*direction != "input" && *direction != "output"))
          throw Error(used + ", whose pin " + pin_name + " is no input or output (" + pin->where + ")");
        cell.pins.push_back(pin_name);
        if (*direction == "output") {
          cell.output = pin_name;
          outputs.push_back(pin);
        }
      }
    }
    if (outputs.size() != 1)
      throw Error(used + ", which has " + std::to_string(outputs.size()) + " outputs, and a composition reads cells of one");
    const auto *text = outputs[0]->value("function");
    if (!text) throw Error(used + ", whose output " + cell.output + " states no function (" + outputs[0]->where + ")");
    try {
      cell.function_text = kit_function(*text);
      cell.function = Function::parse(cell.output + " = " + cell.function_text);
    } catch (const Error &e) {
      throw Error(used + ", whose function cannot be read (" + outputs[0]->where + "): " + e.what());
    }
    for (const auto &input : cell.function.inputs())
      if (input == cell.output || std::find(cell.pins.begin(), cell.pins.end(), input) == cell.pins.end())
        throw Error(used + ", whose function reads " + input + ", which is no input pin");
    return cells_.emplace(name, cell).first->second;
  }

 private:
  std::string liberty_, lef_;
  LibertyGroup library_;
  std::map<std::string, double> sizes_;
  std::map<std::string, KitCell> cells_;
};

// The mapped netlist as a composition: instances in topological order, nets renamed n0, n1, ...
// in the order they are driven. function_texts gets the kit text of each instance's function.
Composition composed(const MappedNetlist &netlist, const Composition &base, KitLibrary &kit, const std::string &owner,
                     std::vector<std::string> &function_texts) {
  if (netlist.module != base.cell) throw Error(owner + ": the mapped module is " + netlist.module + ", not " + base.cell);
  if (std::set<std::string>(netlist.inputs.begin(), netlist.inputs.end()) !=
      std::set<std::string>(base.inputs.begin(), base.inputs.end()))
    throw Error(owner + ": the mapped module's inputs are not those of " + base.cell);
  if (netlist.outputs != std::vector<std::string>{base.output})
    throw Error(owner + ": the mapped module's outputs are not " + base.output + " alone");

  // pins in the kit's order, and the net each instance drives
  std::vector<MappedInstance> instances;
  std::set<std::string> driven;
  for (const auto &mapped : netlist.instances) {
    const auto &cell = kit.cell(mapped.cell);
    MappedInstance ordered{mapped.name, mapped.cell, {}};
    for (const auto &pin : cell.pins) {
      std::vector<std::string> nets;
      for (const auto &[name, net] : mapped.pins)
        if (name == pin) nets.push_back(net);
      if (nets.size() != 1)
        throw Error(owner + ": instance " + mapped.name + " of " + mapped.cell + " connects pin " + pin + " " +
                    std::to_string(nets.size()) + " times");
      ordered.pins.emplace_back(pin, nets[0]);
      if (pin != cell.output) continue;
      if (std::find(base.inputs.begin(), base.inputs.end(), nets[0]) != base.inputs.end())
        throw Error(owner + ": instance " + mapped.name + " drives input " + nets[0]);
      if (!driven.insert(nets[0]).second) throw Error(owner + ": net " + nets[0] + " is driven twice");
    }
    if (ordered.pins.size() != mapped.pins.size())
      throw Error(owner + ": instance " + mapped.name + " connects a pin that " + mapped.cell + " does not have");
    instances.push_back(ordered);
  }
  if (!driven.count(base.output)) throw Error(owner + ": no instance drives output " + base.output);

  // topological order, the earliest instance in the netlist first among the ready ones
  std::vector<std::size_t> order;
  std::vector<bool> placed(instances.size(), false);
  std::set<std::string> ready(base.inputs.begin(), base.inputs.end()), read;
  while (order.size() < instances.size()) {
    bool found = false;
    for (std::size_t k = 0; k < instances.size() && !found; ++k) {
      if (placed[k]) continue;
      const auto &cell = kit.cell(instances[k].cell);
      bool inputs_ready = true;
      for (const auto &[pin, net] : instances[k].pins) {
        if (pin == cell.output) continue;
        if (!ready.count(net) && !driven.count(net))
          throw Error(owner + ": net " + net + " of instance " + instances[k].name + " is driven by nothing");
        inputs_ready = inputs_ready && ready.count(net);
      }
      if (!inputs_ready) continue;
      for (const auto &[pin, net] : instances[k].pins) (pin == cell.output ? ready : read).insert(net);
      placed[k] = found = true;
      order.push_back(k);
    }
    if (!found) throw Error(owner + ": the mapped netlist has a loop");
  }

  // names
  std::map<std::string, std::string> renamed;
  for (const auto &input : base.inputs) renamed[input] = input;
  renamed[base.output] = base.output;
  int next_net = 0;
  for (const auto k : order) {
    const auto &cell = kit.cell(instances[k].cell);
    for (const auto &[pin, net] : instances[k].pins)
      if (pin == cell.output && net != base.output) {
        if (!read.count(net)) throw Error(owner + ": instance " + instances[k].name + " drives " + net + ", which nothing reads");
        renamed[net] = "n" + std::to_string(next_net++);
      }
  }

  Composition composition = base;
  composition.area_um2 = 0;
  function_texts.clear();
  for (const auto k : order) {
    const auto &cell = kit.cell(instances[k].cell);
    ComposedInstance instance;
    instance.name = "u" + std::to_string(composition.instances.size());
    instance.cell = instances[k].cell;
    for (const auto &[pin, net] : instances[k].pins) instance.pins.emplace_back(pin, renamed.at(net));
    instance.output = cell.output;
    instance.function = cell.function;
    instance.area_um2 = cell.area_um2;
    composition.area_um2 += cell.area_um2;
    composition.instances.push_back(instance);
    function_texts.push_back(cell.output + " = " + cell.function_text);
  }
  composition.area_um2 = rounded_area(composition.area_um2);
  check_structure(composition, owner);
  return composition;
}

std::string read_text(const std::string &path, const std::string &what) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + what + " " + path);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::string shell_quoted(const std::string &text) {
  std::string quoted = "'";
  for (const char c : text) quoted += c == '\'' ? std::string("'\\''") : std::string(1, c);
  return quoted + "'";
}

// a path inside a Yosys script, where it is double quoted
std::string script_path(const std::string &path) {
  const std::string absolute = fs::absolute(path).lexically_normal().string();
  if (absolute.find_first_of("\"\n") != std::string::npos) throw Error("path " + path + " cannot go into a Yosys script");
  return "\"" + absolute + "\"";
}

std::string log_tail(const std::string &path, std::size_t count) {
  std::ifstream in(path);
  std::vector<std::string> lines;
  for (std::string line; std::getline(in, line);)
    if (line.find_first_not_of(" \t\r") != std::string::npos) lines.push_back(line);
  if (lines.empty()) return "(the log is empty)";
  std::string tail;
  for (std::size_t k = lines.size() > count ? lines.size() - count : 0; k < lines.size(); ++k) tail += "\n  " + lines[k];
  return tail;
}

// one Yosys run in its own folder; returns the mapped Verilog
std::string run_yosys(const ComposeOptions &options, const Run &script, const std::string &module_text,
                      const std::string &liberty) {
  const fs::path folder = fs::path(options.dir) / "yosys" / script.folder;
  fs::remove_all(folder);
  fs::create_directories(folder);
  std::ofstream(folder / "function.v") << module_text;
  {
    const std::string lib = script_path(liberty);
    std::ofstream ys(folder / "script.ys");
    ys << "read_verilog function.v\n" << script.synth << "\nabc -liberty " << lib;
    if (!script.abc.empty()) ys << " -script \"" << script.abc << "\"";
    ys << "\nopt_clean\nwrite_verilog -noattr mapped.v\ntee -o stat.txt stat -liberty " << lib << "\n";
  }
  const std::string log = (folder / "yosys.log").string();
  const std::string command = "cd " + shell_quoted(folder.string()) + " && " + shell_quoted(options.yosys) +
                              " -s script.ys > yosys.log 2>&1";
  const int status = std::system(command.c_str());
  std::string failure;
  if (status == -1)
    failure = "could not be started";
  else if (WIFSIGNALED(status))
    failure = "was ended by signal " + std::to_string(WTERMSIG(status));
  else if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    failure = "exited with code " + std::to_string(WEXITSTATUS(status));
  else if (!fs::is_regular_file(folder / "mapped.v"))
    failure = "wrote no mapped.v";
  if (!failure.empty())
    throw Error("yosys run " + script.name + " of " + options.cell + " " + failure + ", see " + log + "; its log ends:" +
                log_tail(log, 12));
  return read_text((folder / "mapped.v").string(), "mapped netlist");
}

void require_file(const std::string &path, const std::string &what) {
  if (!fs::is_regular_file(path)) throw Error(what + " " + path + " does not exist");
}

struct Trial {
  const Run *script = nullptr;
  double seconds = 0;
  std::string mapped;
  Composition composition;
  std::vector<std::string> function_texts;
};

// The m/(m+1) stage of a ratioed cell as a count of its inputs at 1, over the ports of base. It
// throws in the first word where the count and the cell's Liberty function differ.
std::string count_module(const Description &description, const Function &function, const Composition &base) {
  const auto &threshold = description.threshold;
  const std::string owner = "the count description of " + description.name;
  if (threshold.m < 1 || threshold.inputs.empty() || threshold.clock.empty())
    throw Error(owner + " needs m of 1 or more, inputs and a clock");
  if (threshold.output != base.output) throw Error(owner + ": output " + threshold.output + ", the function's is " + base.output);
  auto counted = threshold.inputs;
  counted.push_back(threshold.clock);
  std::sort(counted.begin(), counted.end());
  auto inputs = base.inputs;
  std::sort(inputs.begin(), inputs.end());
  if (counted != inputs) throw Error(owner + ": its inputs and clock are not the inputs of the function");

  const int m = threshold.m;
  for (std::size_t word = 0; word < (std::size_t(1) << base.inputs.size()); ++word) {
    const auto values = word_values(base.inputs, word);
    int count = 0;
    for (const auto &input : threshold.inputs) count += values.at(input);
    const bool counted_value = !((values.at(threshold.clock) && count >= m) || count >= m + 1);
    if (counted_value != function.eval(values))
      throw Error(owner + " (m = " + std::to_string(m) + ") gives " + base.output + "=" + (counted_value ? "1" : "0") +
                  " in " + word_text(base.inputs, values) + ", where its Liberty function gives " +
                  (counted_value ? "0" : "1"));
  }

  int width = 1;
  while ((std::size_t(1) << width) <= threshold.inputs.size()) ++width;
  std::ostringstream text;
  text << "// hrcells compose: the function of " << description.name << " as a count of its inputs at 1, m = " << m
       << "\nmodule " << description.name << "(";
  for (const auto &input : base.inputs) text << input << ", ";
  text << base.output << ");\n";
  for (const auto &input : base.inputs) text << "  input " << input << ";\n";
  text << "  output " << base.output << ";\n  wire [" << width - 1 << ":0] count = ";
  for (std::size_t k = 0; k < threshold.inputs.size(); ++k) text << (k ? " + " : "") << threshold.inputs[k];
  text << ";\n  assign " << base.output << " = !((" << threshold.clock << " && count >= " << m << ") || count >= " << m + 1
       << ");\nendmodule\n";
  return text.str();
}

}  // namespace

int run_compose(const ComposeOptions &options, std::ostream &out, std::ostream &) {
  if (options.cell.empty()) throw Error("compose needs a cell (--cell)");
  if (options.dir.empty()) throw Error("compose needs a run folder (--dir)");
  const fs::path toml = fs::path(options.cells_dir) / options.cell / (options.cell + ".toml");
  if (!fs::is_regular_file(toml)) throw Error("unknown cell " + options.cell + ": there is no " + toml.string());
  const auto description = Description::from_toml(toml.string());
  if (description.name != options.cell) throw Error("description " + toml.string() + " names cell " + description.name);

  const fs::path stdcell = fs::path(options.kit_root) / "libs.ref" / "sg13g2_stdcell";
  const std::string liberty =
      options.liberty.empty() ? (stdcell / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib").string() : options.liberty;
  const std::string lef = options.lef.empty() ? (stdcell / "lef" / "sg13g2_stdcell.lef").string() : options.lef;
  const std::string from = !options.from.empty() ? options.from
                           : description.ratioed ? "build/lib/hr_cells_ratioed_typ_1p20V_25C.lib"
                                                 : "build/lib/hr_cells_typ_1p20V_25C.lib";
  require_file(from, "Liberty (--from)");
  require_file(liberty, "Liberty (--liberty)");
  require_file(lef, "LEF (--lef)");

  // our function, inputs in the cell's port order
  Composition base;
  base.cell = options.cell;
  const auto our_library = read_liberty(from);
  const auto &ours = described_cell(our_library, description);
  base.output = Function::parse(description.function).output();
  base.function = *ours.child("pin", base.output).value("function");
  const Function function = Function::parse(base.output + " = " + base.function);
  for (const auto &port : description.ports)
    if (port.direction == "input") base.inputs.push_back(port.name);

  std::ostringstream module_text;
  module_text << "// hrcells compose: the function of " << options.cell << " in " << from << "\nmodule " << options.cell
              << "(";
  for (const auto &input : base.inputs) module_text << input << ", ";
  module_text << base.output << ");\n";
  for (const auto &input : base.inputs) module_text << "  input " << input << ";\n";
  module_text << "  output " << base.output << ";\n  assign " << base.output << " = " << function.verilog()
              << ";\nendmodule\n";

  std::vector<Source> sources = {{"function", "", "", module_text.str()}};
  if (description.ratioed)
    sources.push_back({"count", ", from the count", "_count", count_module(description, function, base)});

  RunFolder run_folder(options.dir, true);
  ComposeOptions staged = options;
  staged.dir = run_folder.path();
  const fs::path dir(staged.dir);

  KitLibrary kit(liberty, lef);
  const auto list = runs(sources, options.cell);
  std::vector<Trial> trials;
  for (const auto &script : list) {
    const auto &source = *std::find_if(sources.begin(), sources.end(), [&](const Source &s) { return s.kind == script.source; });
    Trial trial;
    trial.script = &script;
    const auto start = std::chrono::steady_clock::now();
    trial.mapped = run_yosys(staged, script, source.text, liberty);
    trial.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    const std::string mapped_path = (dir / "yosys" / script.folder / "mapped.v").string();
    const std::string owner = "the " + script.name + " mapping of " + options.cell + " (" + mapped_path + ")";
    trial.composition = composed(read_mapped_verilog(trial.mapped, mapped_path), base, kit, owner, trial.function_texts);
    check_function(trial.composition, function, owner);
    trials.push_back(trial);
  }

  // the first of the least area
  const Trial *best = &trials[0];
  for (const auto &trial : trials)
    if (trial.composition.area_um2 < best->composition.area_um2 - 1e-6) best = &trial;
  const auto &chosen = best->composition;

  // records
  nlohmann::ordered_json script_list = nlohmann::ordered_json::array();
  for (const auto &trial : trials)
    script_list.push_back({{"name", trial.script->name},
                           {"source", trial.script->source},
                           {"synth", trial.script->synth},
                           {"abc", trial.script->abc},
                           {"area_um2", trial.composition.area_um2},
                           {"instances", trial.composition.instances.size()},
                           {"seconds", std::round(trial.seconds * 100) / 100}});
  nlohmann::ordered_json instance_list = nlohmann::ordered_json::array();
  std::set<std::string> cells;
  for (std::size_t k = 0; k < chosen.instances.size(); ++k) {
    const auto &instance = chosen.instances[k];
    nlohmann::ordered_json pins = nlohmann::ordered_json::array();
    for (const auto &[pin, net] : instance.pins) pins.push_back({pin, net});
    instance_list.push_back({{"name", instance.name},
                             {"cell", instance.cell},
                             {"pins", pins},
                             {"output", instance.output},
                             {"function", best->function_texts[k]},
                             {"area_um2", instance.area_um2}});
    cells.insert(instance.cell);
  }
  std::string command = "hrcells compose --cell " + options.cell + " --from " + from;
  if (!options.liberty.empty()) command += " --liberty " + options.liberty;
  if (!options.lef.empty()) command += " --lef " + options.lef;
  command += " --dir " + options.dir;
  const nlohmann::ordered_json record = {{"generator", "hrcells compose"},
                                 {"cell", options.cell},
                                 {"function", base.function},
                                 {"inputs", base.inputs},
                                 {"output", base.output},
                                 {"liberty", fs::absolute(liberty).lexically_normal().string()},
                                 {"lef", fs::absolute(lef).lexically_normal().string()},
                                 {"command", command},
                                 {"scripts", script_list},
                                 {"chosen", best->script->name},
                                 {"instances", instance_list},
                                 {"area_um2", chosen.area_um2},
                                 {"cells", cells}};
  std::string cell_lines;
  for (const auto &cell : cells) cell_lines += cell + "\n";
  StagedFiles files;
  files.stage((dir / "mapped.v").string(), best->mapped);
  files.stage((dir / "cells.txt").string(), cell_lines);
  files.stage((dir / "composition.json").string(), record.dump(1) + "\n");
  files.commit();
  run_folder.commit();

  // summary
  out << "compose " << options.cell << ": " << best->script->name << ", " << chosen.instances.size() << " kit cells, "
      << area_text(chosen.area_um2) << "\n";
  for (const auto &instance : chosen.instances) {
    out << instance.name << " " << instance.cell;
    for (const auto &[pin, net] : instance.pins) out << " " << pin << "=" << net;
    out << "\n";
  }
  double seconds = 0;
  for (const auto &trial : trials) {
    out << "script " << trial.script->name << ": " << area_text(trial.composition.area_um2) << ", "
        << trial.composition.instances.size() << " kit cells, " << std::fixed << std::setprecision(2) << trial.seconds
        << " s\n";
    seconds += trial.seconds;
  }
  out << trials.size() << " scripts in " << std::fixed << std::setprecision(1) << seconds << " s\n";
  return 0;
}

}  // namespace hr
