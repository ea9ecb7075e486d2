#include "views/liberty.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <iomanip>
#include <map>
#include <set>
#include <sstream>

#include "cells/function.hpp"
#include "geom/geom.hpp"

namespace hr {

// reading

const std::string *LibertyGroup::value(const std::string &key) const {
  for (const auto &[k, v] : simple)
    if (k == key) return &v;
  return nullptr;
}

const std::vector<std::string> *LibertyGroup::arguments(const std::string &key) const {
  for (const auto &[k, v] : complex)
    if (k == key) return &v;
  return nullptr;
}

std::vector<const LibertyGroup *> LibertyGroup::children(const std::string &wanted) const {
  std::vector<const LibertyGroup *> found;
  for (const auto &g : groups)
    if (g.type == wanted) found.push_back(&g);
  return found;
}

const LibertyGroup &LibertyGroup::child(const std::string &wanted, const std::string &name) const {
  for (const auto &g : groups)
    if (g.type == wanted && !g.names.empty() && g.names[0] == name) return g;
  throw Error(where + ": " + type + " has no " + wanted + " (" + name + ")");
}

namespace {

struct Token {
  enum Kind { word, text, mark, end } kind = end;
  std::string value;
  int line = 0;
};

class Lexer {
 public:
  Lexer(const std::string &text, const std::string &source) : text_(text), source_(source) {}

  Token next() {
    skip();
    Token t;
    t.line = line_;
    if (at_ >= text_.size()) return t;
    char c = text_[at_];
    if (c == '"') {
      std::size_t close = ++at_;
      std::string value;
      while (close < text_.size() && text_[close] != '"') {
        if (text_[close] == '\\' && close + 1 < text_.size() && (text_[close + 1] == '\n' || text_[close + 1] == '\r')) {
          close += text_[close + 1] == '\r' && close + 2 < text_.size() && text_[close + 2] == '\n' ? 3 : 2;
          ++line_;
          continue;
        }
        if (text_[close] == '\n') ++line_;
        value += text_[close++];
      }
      if (close >= text_.size()) fail("a quoted string is not closed", t.line);
      at_ = close + 1;
      t.kind = Token::text;
      t.value = value;
      return t;
    }
    if (std::string("(){}:;,").find(c) != std::string::npos) {
      ++at_;
      t.kind = Token::mark;
      t.value = std::string(1, c);
      return t;
    }
    std::size_t start = at_;
    while (at_ < text_.size()) {
      char d = text_[at_];
      if (std::isspace(static_cast<unsigned char>(d)) || std::string("(){}:;,\"").find(d) != std::string::npos) break;
      if (d == '\\') break;
      ++at_;
    }
    if (at_ == start) fail(std::string("unexpected '") + c + "'", t.line);
    t.kind = Token::word;
    t.value = text_.substr(start, at_ - start);
    return t;
  }

  [[noreturn]] void fail(const std::string &why, int line) const {
    throw Error(source_ + ":" + std::to_string(line) + ": " + why);
  }
  std::string where(int line) const { return source_ + ":" + std::to_string(line); }

 private:
  void skip() {
    while (at_ < text_.size()) {
      char c = text_[at_];
      if (c == '\n') {
        ++line_;
        ++at_;
      } else if (std::isspace(static_cast<unsigned char>(c))) {
        ++at_;
      } else if (c == '\\' && at_ + 1 < text_.size() && (text_[at_ + 1] == '\n' || text_[at_ + 1] == '\r')) {
        ++at_;
      } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '*') {
        auto close = text_.find("*/", at_ + 2);
        if (close == std::string::npos) fail("a comment is not closed", line_);
        line_ += static_cast<int>(std::count(text_.begin() + at_, text_.begin() + close, '\n'));
        at_ = close + 2;
      } else if (c == '/' && at_ + 1 < text_.size() && text_[at_ + 1] == '/') {
        while (at_ < text_.size() && text_[at_] != '\n') ++at_;
      } else {
        break;
      }
    }
  }

  const std::string &text_;
  std::string source_;
  std::size_t at_ = 0;
  int line_ = 1;
};

class Parser {
 public:
  Parser(const std::string &text, const std::string &source) : lex_(text, source) { look_ = lex_.next(); }

  LibertyGroup top() {
    if (look_.kind != Token::word) lex_.fail("no library group", look_.line);
    Token head = take();
    LibertyGroup g = group_after(head);
    if (look_.kind != Token::end) lex_.fail("text after the end of the library", look_.line);
    return g;
  }

 private:
  Token take() {
    Token t = look_;
    look_ = lex_.next();
    return t;
  }
  bool is_mark(const char *m) const { return look_.kind == Token::mark && look_.value == m; }
  void expect(const char *m) {
    if (!is_mark(m)) lex_.fail(std::string("expected '") + m + "'" + found(), look_.line);
    take();
  }
  std::string found() const {
    return look_.kind == Token::end ? ", found the end of the file" : ", found '" + look_.value + "'";
  }

  std::vector<std::string> argument_list() {
    expect("(");
    std::vector<std::string> args;
    while (!is_mark(")")) {
      if (look_.kind == Token::end) lex_.fail("a list is not closed", look_.line);
      if (look_.kind == Token::mark && look_.value != ",") lex_.fail("unexpected '" + look_.value + "' in a list", look_.line);
      Token t = take();
      if (t.kind != Token::mark) args.push_back(t.value);
    }
    take();
    return args;
  }

  LibertyGroup group_after(const Token &head) {
    LibertyGroup g;
    g.type = head.value;
    g.where = lex_.where(head.line);
    g.names = argument_list();
    expect("{");
    body_into(g);
    return g;
  }

  void body_into(LibertyGroup &g) {
    while (!is_mark("}")) {
      if (look_.kind != Token::word) lex_.fail("expected an attribute or a group" + found(), look_.line);
      Token key = take();
      if (is_mark(":")) {
        take();
        std::string value;
        while (!is_mark(";")) {
          if (look_.kind == Token::end || is_mark("}") || is_mark("{"))
            lex_.fail("attribute " + key.value + " has no ';'", key.line);
          value += (value.empty() ? "" : " ") + take().value;
        }
        take();
        g.simple.emplace_back(key.value, value);
      } else if (is_mark("(")) {
        // a group's head and a complex attribute start alike
        auto args = argument_list();
        if (is_mark("{")) {
          LibertyGroup sub;
          sub.type = key.value;
          sub.where = lex_.where(key.line);
          sub.names = args;
          take();
          body_into(sub);
          g.groups.push_back(std::move(sub));
        } else {
          expect(";");
          g.complex.emplace_back(key.value, args);
        }
      } else {
        lex_.fail("attribute " + key.value + " has neither ':' nor '('", key.line);
      }
    }
    take();
  }

  Lexer lex_;
  Token look_;
};

}  // namespace

LibertyGroup parse_liberty(const std::string &text, const std::string &source) { return Parser(text, source).top(); }

LibertyGroup read_liberty(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read Liberty file " + path);
  std::stringstream s;
  s << in.rdbuf();
  return parse_liberty(s.str(), path);
}

std::vector<double> liberty_numbers(const std::string &list, const std::string &what) {
  std::vector<double> numbers;
  std::stringstream in(list);
  std::string item;
  while (std::getline(in, item, ',')) {
    item.erase(0, item.find_first_not_of(" \t\r\n"));
    item.erase(item.find_last_not_of(" \t\r\n") + 1);
    const auto value = strict_number(item);
    if (!value) throw Error(what + ": cannot read '" + item + "' as a number");
    numbers.push_back(*value);
  }
  if (numbers.empty()) throw Error(what + " holds no numbers");
  return numbers;
}

std::vector<double> increasing_index(const std::string &list, const std::string &what) {
  auto index = liberty_numbers(list, what);
  if (index.size() < 2) throw Error(what + " needs two points or more");
  for (std::size_t i = 1; i < index.size(); ++i)
    if (!(index[i] > index[i - 1])) throw Error(what + " does not increase at point " + std::to_string(i + 1));
  if (index[0] <= 0) throw Error(what + " starts at " + std::to_string(index[0]) + ", not above 0");
  return index;
}

Table read_table(const LibertyGroup &group, const std::string &what) {
  Table t;
  auto *one = group.arguments("index_1");
  auto *two = group.arguments("index_2");
  auto *values = group.arguments("values");
  if (!one || one->size() != 1 || !two || two->size() != 1)
    throw Error(group.where + ": " + what + " has no index_1 and index_2 of its own");
  if (!values) throw Error(group.where + ": " + what + " has no values");
  t.index_1 = increasing_index((*one)[0], what + " index_1");
  t.index_2 = increasing_index((*two)[0], what + " index_2");
  if (values->size() != t.index_1.size())
    throw Error(group.where + ": " + what + " has " + std::to_string(values->size()) + " rows for " +
                std::to_string(t.index_1.size()) + " points of index_1");
  for (const auto &row : *values) {
    t.values.push_back(liberty_numbers(row, what + " values"));
    if (t.values.back().size() != t.index_2.size())
      throw Error(group.where + ": " + what + " has a row of " + std::to_string(t.values.back().size()) +
                  " values for " + std::to_string(t.index_2.size()) + " points of index_2");
  }
  return t;
}

double table_lookup(const Table &t, double transition, double load) {
  auto bracket = [](const std::vector<double> &index, double x, const char *name) {
    if (x < index.front() || x > index.back())
      throw Error(std::string(name) + " " + std::to_string(x) + " lies outside the table");
    std::size_t i = 0;
    while (i + 2 < index.size() && x > index[i + 1]) ++i;
    return std::make_pair(i, (x - index[i]) / (index[i + 1] - index[i]));
  };
  auto [i, u] = bracket(t.index_1, transition, "transition");
  auto [j, v] = bracket(t.index_2, load, "load");
  return (1 - u) * (1 - v) * t.values[i][j] + u * (1 - v) * t.values[i + 1][j] + (1 - u) * v * t.values[i][j + 1] +
         u * v * t.values[i + 1][j + 1];
}

// checking a cell against its description

namespace {

std::string listed(const std::set<std::string> &names) {
  std::string text;
  for (const auto &name : names) text += (text.empty() ? "" : ", ") + name;
  return text.empty() ? "none" : text;
}

std::map<std::string, bool> assignment(const std::vector<std::string> &inputs, unsigned mask) {
  std::map<std::string, bool> values;
  for (std::size_t i = 0; i < inputs.size(); ++i) values[inputs[i]] = (mask >> (inputs.size() - 1 - i)) & 1;
  return values;
}

std::string shown(const std::map<std::string, bool> &values) {
  std::string text;
  for (const auto &[name, value] : values) text += (text.empty() ? "" : " ") + name + "=" + (value ? "1" : "0");
  return text;
}

}  // namespace

const LibertyGroup &described_cell(const LibertyGroup &library, const Description &d) {
  const auto &cell = library.child("cell", d.name);
  const auto function = Function::parse(d.function);
  const auto &inputs = function.inputs();
  if (inputs.size() > 16) throw Error("function of " + d.name + " has more than 16 inputs");

  // pins against the signal ports
  std::set<std::string> pins;
  for (const auto *pin : cell.children("pin")) {
    const std::string name = pin->names.empty() ? "" : pin->names[0];
    auto *direction = pin->value("direction");
    const PortInfo *port = nullptr;
    for (const auto &p : d.ports)
      if (p.name == name && (p.direction == "input" || p.direction == "output")) port = &p;
    if (!port) throw Error(pin->where + ": pin " + name + " of " + d.name + " is no input or output of the cell");
    if (!direction || *direction != port->direction)
      throw Error(pin->where + ": pin " + name + " of " + d.name + " has direction " +
                  (direction ? *direction : std::string("none")) + ", the cell's port is an " + port->direction);
    if (!pins.insert(name).second) throw Error(pin->where + ": pin " + name + " of " + d.name + " is given twice");
  }
  for (const auto &p : d.ports)
    if ((p.direction == "input" || p.direction == "output") && !pins.count(p.name))
      throw Error(cell.where + ": " + d.name + " has no pin " + p.name);

  // the output's function, compared by truth table
  const auto &out = cell.child("pin", function.output());
  auto *text = out.value("function");
  if (!text) throw Error(out.where + ": pin " + function.output() + " of " + d.name + " states no function");
  Function stated;
  try {
    stated = Function::parse(function.output() + " = " + *text);
  } catch (const Error &e) {
    throw Error(out.where + ": cannot read the function of " + d.name + " pin " + function.output() + ": " + e.what());
  }
  const std::set<std::string> wanted(inputs.begin(), inputs.end());
  const std::set<std::string> given(stated.inputs().begin(), stated.inputs().end());
  if (given != wanted)
    throw Error(out.where + ": the function of " + d.name + " pin " + function.output() + " reads " + listed(given) +
                ", the cell's reads " + listed(wanted));
  for (unsigned mask = 0; mask < (1u << inputs.size()); ++mask) {
    const auto values = assignment(inputs, mask);
    if (stated.eval(values) != function.eval(values))
      throw Error(out.where + ": the function of " + d.name + " pin " + function.output() + " \"" + *text +
                  "\" differs from the cell's \"" + d.function + "\" at " + shown(values));
  }

  // timing arcs
  std::set<std::string> related;
  for (const auto *t : out.children("timing")) {
    auto *pin = t->value("related_pin");
    if (!pin) throw Error(t->where + ": a timing group of " + d.name + " has no related_pin");
    const PortInfo *port = nullptr;
    for (const auto &p : d.ports)
      if (p.name == *pin) port = &p;
    if (!port || port->direction != "input")
      throw Error(t->where + ": related_pin " + *pin + " of " + d.name + " is no input of the cell");
    if (!related.insert(*pin).second)
      throw Error(t->where + ": a second timing group of " + d.name + " from " + *pin);
  }
  for (const auto &name : inputs) {
    bool moves = false;
    for (unsigned mask = 0; mask < (1u << inputs.size()) && !moves; ++mask) {
      auto values = assignment(inputs, mask);
      const bool before = function.eval(values);
      values[name] = !values[name];
      moves = function.eval(values) != before;
    }
    if (moves && !related.count(name))
      throw Error(out.where + ": " + d.name + " pin " + function.output() + " depends on " + name +
                  " but has no timing group from it");
  }
  return cell;
}

// writing

LibertyHeader kit_header(const LibertyGroup &kit, const std::string &name) {
  if (kit.type != "library") throw Error(kit.where + ": not a library");
  LibertyHeader h;
  h.name = name;
  static const std::vector<std::string> copied = {
      "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit",
      "input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise", "output_threshold_pct_fall",
      "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_rise",
      "slew_upper_threshold_pct_fall", "slew_derate_from_library", "nom_process", "nom_temperature", "nom_voltage"};
  for (const auto &key : copied) {
    auto *v = kit.value(key);
    if (!v) throw Error(kit.where + ": the kit's library has no " + key);
    h.kit_attributes.emplace_back(key, *v);
  }
  auto *load_unit = kit.arguments("capacitive_load_unit");
  if (!load_unit || *load_unit != std::vector<std::string>{"1", "pf"})
    throw Error(kit.where + ": the kit's capacitive_load_unit is not (1, pf)");
  auto number = [&](const std::string &key) {
    return liberty_numbers(*kit.value(key), "the kit's " + key).at(0);
  };
  h.process = number("nom_process");
  h.voltage = number("nom_voltage");
  h.temperature = number("nom_temperature");
  const auto &delay = kit.child("lu_table_template", "TIMING_DELAY_7x7ds1");
  auto *v1 = delay.value("variable_1");
  auto *v2 = delay.value("variable_2");
  if (!v1 || *v1 != "input_net_transition" || !v2 || *v2 != "total_output_net_capacitance")
    throw Error(delay.where + ": TIMING_DELAY_7x7ds1 is not indexed by input transition and output load");
  auto *one = delay.arguments("index_1");
  auto *two = delay.arguments("index_2");
  if (!one || one->size() != 1) throw Error(delay.where + ": TIMING_DELAY_7x7ds1 has no index_1");
  if (!two || two->size() != 1) throw Error(delay.where + ": TIMING_DELAY_7x7ds1 has no index_2");
  h.index_1 = increasing_index((*one)[0], "index_1 of TIMING_DELAY_7x7ds1 in " + delay.where);
  h.index_2 = increasing_index((*two)[0], "index_2 of TIMING_DELAY_7x7ds1 in " + delay.where);
  return h;
}

double header_share(const LibertyHeader &h, const std::string &key) {
  for (const auto &[k, v] : h.kit_attributes)
    if (k == key) return liberty_numbers(v, "the library's " + key).at(0) / 100;
  throw Error("the library header has no " + key);
}

LibertyHeader with_slew_thresholds(const LibertyHeader &header, double lower_pct, double upper_pct,
                                   const Waveform &edge) {
  if (!(0 < lower_pct && lower_pct < upper_pct && upper_pct < 100))
    throw Error("slew thresholds must rise from above 0 to below 100%");
  edge.check("the input edge");
  const double before = edge.time_at(header_share(header, "slew_upper_threshold_pct_rise")) -
                        edge.time_at(header_share(header, "slew_lower_threshold_pct_rise"));
  const double after = edge.time_at(upper_pct / 100) - edge.time_at(lower_pct / 100);
  LibertyHeader h = header;
  for (auto &[key, value] : h.kit_attributes) {
    std::ostringstream text;
    text << std::setprecision(6) << (key.rfind("slew_lower_threshold_pct_", 0) == 0 ? lower_pct : upper_pct);
    if (key.rfind("slew_lower_threshold_pct_", 0) == 0 || key.rfind("slew_upper_threshold_pct_", 0) == 0)
      value = text.str();
  }
  for (auto &v : h.index_1) v = std::round(v * after / before * 1e6) / 1e6;
  return h;
}

namespace {

std::string number(double value) {
  std::ostringstream s;
  s << std::setprecision(6) << value;
  return s.str();
}

std::string list(const std::vector<double> &values) {
  std::string text;
  for (double v : values) text += (text.empty() ? "" : ", ") + number(v);
  return text;
}

void table(std::ostringstream &out, const char *kind, const char *templ, const Table &t, const std::string &indent) {
  out << indent << kind << " (" << templ << ") {\n"
      << indent << "  index_1 (\"" << list(t.index_1) << "\");\n"
      << indent << "  index_2 (\"" << list(t.index_2) << "\");\n"
      << indent << "  values ( \\\n";
  for (std::size_t i = 0; i < t.values.size(); ++i)
    out << indent << "    \"" << list(t.values[i]) << "\"" << (i + 1 < t.values.size() ? ", \\\n" : " \\\n");
  out << indent << "  );\n" << indent << "}\n";
}

}  // namespace

std::string write_liberty(const LibertyHeader &h, const std::vector<LibertyCell> &cells, const std::string &generator) {
  std::ostringstream out;
  out << "/* Generated by " << generator << "; do not edit. */\n";
  if (!h.input_edge.empty()) {
    if (h.input_edge.find("*/") != std::string::npos) throw Error("the input edge's note holds */");
    out << "/* " << h.input_edge << " */\n";
  }
  out
      << "library (" << h.name << ") {\n";
  for (const auto &[key, value] : h.kit_attributes) {
    bool quoted = key.find("unit") != std::string::npos && key != "capacitive_load_unit";
    out << "  " << key << " : " << (quoted ? "\"" + value + "\"" : value) << ";\n";
  }
  out << "  capacitive_load_unit (1,pf);\n"
      << "  default_cell_leakage_power : 0;\n  default_fanout_load : 1;\n  default_inout_pin_cap : 0;\n"
      << "  default_input_pin_cap : 0;\n  default_output_pin_cap : 0;\n"
      << "  default_max_transition : " << number(h.index_1.back()) << ";\n"
      << "  operating_conditions (" << h.name << ") {\n    process : " << number(h.process)
      << ";\n    temperature : " << number(h.temperature) << ";\n    voltage : " << number(h.voltage) << ";\n  }\n"
      << "  default_operating_conditions : " << h.name << ";\n"
      << "  lu_table_template (delay_template) {\n    variable_1 : input_net_transition;\n"
      << "    variable_2 : total_output_net_capacitance;\n    index_1 (\"" << list(h.index_1) << "\");\n"
      << "    index_2 (\"" << list(h.index_2) << "\");\n  }\n"
      << "  power_lut_template (energy_template) {\n    variable_1 : input_transition_time;\n"
      << "    variable_2 : total_output_net_capacitance;\n    index_1 (\"" << list(h.index_1) << "\");\n"
      << "    index_2 (\"" << list(h.index_2) << "\");\n  }\n";

  const double lower = header_share(h, "slew_lower_threshold_pct_rise") * h.voltage;
  const double upper = header_share(h, "slew_upper_threshold_pct_rise") * h.voltage;
  const double middle = header_share(h, "output_threshold_pct_rise") * h.voltage;
  for (const auto &c : cells) {
    if (c.leakage.empty()) throw Error("cell " + c.name + " has no leakage states");
    if (c.swing_high > 0 && !(c.swing_low < lower && upper < c.swing_high && c.swing_low < middle &&
                              middle < c.swing_high)) {
      std::ostringstream why;
      why << "cell " << c.name << " at " << h.name << ": its swing " << c.swing_low << " to " << c.swing_high
          << " V does not hold the slew thresholds " << lower << " and " << upper << " V and the delay threshold "
          << middle << " V";
      throw Error(why.str());
    }
  }
  for (const auto &c : cells) {
    double sum = 0;
    for (const auto &s : c.leakage) sum += s.power_pw;
    out << "  cell (" << c.name << ") {\n    area : " << number(c.area) << ";\n"
        << "    cell_leakage_power : " << number(sum / c.leakage.size()) << ";\n";
    for (const auto &s : c.leakage)
      out << "    leakage_power () {\n      value : " << number(s.power_pw) << ";\n      when : \"" << s.when
          << "\";\n    }\n";
    for (const auto &o : c.outputs) {
      out << "    pin (" << o.name << ") {\n      direction : output;\n      function : \"" << o.function << "\";\n"
          << "      min_capacitance : " << number(o.min_capacitance) << ";\n"
          << "      max_capacitance : " << number(o.max_capacitance) << ";\n";
      for (const auto &a : o.arcs) {
        out << "      timing () {\n        related_pin : \"" << a.related_pin << "\";\n        timing_sense : "
            << a.sense << ";\n        timing_type : combinational;\n";
        table(out, "cell_rise", "delay_template", a.cell_rise, "        ");
        table(out, "rise_transition", "delay_template", a.rise_transition, "        ");
        table(out, "cell_fall", "delay_template", a.cell_fall, "        ");
        table(out, "fall_transition", "delay_template", a.fall_transition, "        ");
        out << "      }\n";
      }
      for (const auto &a : o.arcs) {
        out << "      internal_power () {\n        related_pin : \"" << a.related_pin << "\";\n";
        table(out, "rise_power", "energy_template", a.rise_power, "        ");
        table(out, "fall_power", "energy_template", a.fall_power, "        ");
        out << "      }\n";
      }
      out << "    }\n";
    }
    for (const auto &i : c.inputs)
      out << "    pin (" << i.name << ") {\n      direction : input;\n      max_transition : "
          << number(i.max_transition) << ";\n      capacitance : "
          << number((i.rise_capacitance + i.fall_capacitance) / 2) << ";\n      rise_capacitance : "
          << number(i.rise_capacitance) << ";\n      fall_capacitance : " << number(i.fall_capacitance)
          << ";\n    }\n";
    out << "  }\n";
  }
  out << "}\n";
  return out.str();
}

}  // namespace hr
