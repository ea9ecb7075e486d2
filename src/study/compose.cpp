#include "study/compose.hpp"

#include <algorithm>
#include <cctype>
#include <cstring>
#include <functional>
#include <nlohmann/json.hpp>
#include <ostream>
#include <set>
#include <sstream>

#include "geom/geom.hpp"
#include "geom/rules.hpp"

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

  bool chosen = false;
  const auto &scripts = field(record, "scripts", path);
  if (!scripts.is_array() || scripts.empty()) throw Error(path + ": scripts is not a list of scripts");
  for (const auto &script : scripts) {
    chosen = chosen || text_field(script, "name", path) == record.at("chosen");
    if (!field(script, "abc", path).is_string()) throw Error(path + ": abc of a script is not text");
    area_field(script, "area_um2", path);
    const auto &count = field(script, "instances", path);
    if (!count.is_number_integer() || count.get<int>() < 1) throw Error(path + ": instances of a script is not a count");
  }
  if (!chosen) throw Error(path + ": chosen names no script of scripts");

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

  check_structure(composition, path);
  check_function(composition, function, path);
  return composition;
}

}  // namespace hr
