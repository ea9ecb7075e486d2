#include "study/report.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <limits>
#include <map>
#include <optional>
#include <sstream>
#include <toml++/toml.hpp>

#include "geom/geom.hpp"
#include "geom/rules.hpp"
#include "study/bridge_doc.hpp"
#include "study/faults_doc.hpp"
#include "study/measure.hpp"
#include "study/qcrit_doc.hpp"
#include "study/strike.hpp"
#include "study/sweep.hpp"

namespace fs = std::filesystem;

namespace hr {

namespace {

const std::vector<std::string> default_cells = {"hr_maj3_x1", "hr_thr2of3_x1", "hr_chk1of4_x1", "hr_chk2of4_x1"};
const std::vector<std::string> default_corners = {"typ_1p20V_25C", "slow_1p08V_125C"};

struct Known {
  std::string cell, group, role, text;
};

const std::vector<Known> known_cells = {
    {"hr_maj3_x1", "Majority of three", "voter", "hr_maj3_x1 is our static mirror majority, Y = MAJ(A,B,C)."},
    {"hr_thr2of3_x1", "Majority of three", "voter",
     "hr_thr2of3_x1 is the clocked 2-of-3 threshold voter. Its Liberty function takes CLK as an input and its output "
     "is inverted, and its composition computes exactly that function."},
    {"hr_chk1of4_x1", "1-out-of-4 checker", "checker",
     "hr_chk1of4_x1 is the single-output checker of the 1-out-of-4 code, and CLK is an input of its Liberty function "
     "and of its composition."},
    {"hr_chk2of4_x1", "2-out-of-4 checker", "checker",
     "hr_chk2of4_x1 is the single-output checker of the 2-out-of-4 code, and CLK is an input of its Liberty function "
     "and of its composition."},
};

// record fields

const nlohmann::json &member(const nlohmann::json &record, const std::string &key, const std::string &path) {
  const nlohmann::json *node = &record;
  std::size_t start = 0;
  while (true) {
    const auto dot = key.find('.', start);
    const auto part = key.substr(start, dot == std::string::npos ? std::string::npos : dot - start);
    if (!node->is_object() || !node->contains(part)) throw Error(path + ": " + key + " is missing");
    node = &node->at(part);
    if (dot == std::string::npos) return *node;
    start = dot + 1;
  }
}

std::string text_field(const nlohmann::json &record, const std::string &key, const std::string &path) {
  const auto &value = member(record, key, path);
  if (!value.is_string()) throw Error(path + ": " + key + " is not a string");
  return value.get<std::string>();
}

bool flag_field(const nlohmann::json &record, const std::string &key, const std::string &path) {
  const auto &value = member(record, key, path);
  if (!value.is_boolean()) throw Error(path + ": " + key + " is not true or false");
  return value.get<bool>();
}

double positive_field(const nlohmann::json &record, const std::string &key, const std::string &path) {
  const double value = record_figure(record, key, path);
  if (!(value > 0)) throw Error(path + ": " + key + " is not above 0");
  return value;
}

int count_field(const nlohmann::json &record, const std::string &key, const std::string &path) {
  const double value = record_figure(record, key, path);
  if (value < 0 || value != std::floor(value) || value > std::numeric_limits<int>::max())
    throw Error(path + ": " + key + " is not a whole number");
  return static_cast<int>(value);
}

const nlohmann::json &array_field(const nlohmann::json &record, const std::string &key, const std::string &path) {
  const auto &value = member(record, key, path);
  if (!value.is_array()) throw Error(path + ": " + key + " is not a list");
  return value;
}

void expect_text(const nlohmann::json &record, const std::string &key, const std::string &wanted,
                 const std::string &path) {
  const auto value = text_field(record, key, path);
  if (value != wanted) throw Error(path + ": " + key + " is " + value + ", not " + wanted);
}

std::string need_file(const fs::path &path, const std::string &writer) {
  if (!fs::is_regular_file(path)) throw Error("missing record " + path.string() + " (" + writer + " writes it)");
  return path.string();
}

// numbers in tables and sentences

std::string format(const char *pattern, double value) {
  char text[64];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

std::string ps(double value) { return format("%.1f ps", value); }
std::string fj(double value) { return format("%.1f fJ", value); }
std::string um2(double value) { return format("%.2f um2", value); }
std::string fc(double value) { return charge_text(value * 1e-15); }

std::string amps(double microamps) {
  const double size = std::fabs(microamps);
  if (size >= 1e3) return format("%.3g mA", microamps / 1e3);
  if (size >= 1 || size == 0) return format("%.3g uA", microamps);
  if (size >= 1e-3) return format("%.3g nA", microamps * 1e3);
  return format("%.3g pA", microamps * 1e6);
}

std::string ratio_text(double ratio) {
  if (ratio >= 1e4) {
    const int exponent = static_cast<int>(std::floor(std::log10(ratio)));
    return format("%.1f", ratio / std::pow(10.0, exponent)) + "e" + std::to_string(exponent);
  }
  if (ratio >= 100) return format("%.0f", ratio);
  if (ratio >= 10) return format("%.1f", ratio);
  if (ratio >= 0.01) return format("%.2f", ratio);
  return format("%.2g", ratio);
}

std::string percent(double value) { return format("%.0f%%", value); }

// a sentence's first letter, unless it starts with an identifier such as a cell's name
std::string capital(std::string text) {
  const auto word = text.substr(0, text.find(' '));
  if (!text.empty() && word.find('_') == std::string::npos)
    text[0] = static_cast<char>(std::toupper(static_cast<unsigned char>(text[0])));
  return text;
}

std::string corners_phrase(const std::vector<std::string> &corners) {
  if (corners.size() == 1) return "at " + corners[0];
  return corners.size() == 2 ? "at both corners" : "at every corner";
}

// records

struct Measure {
  nlohmann::json record;
  std::string path, command, load, worst_arc, band_arc, worst_state;
  bool ratioed = false;
  bool has_band = false;  // the output drives the flop, so the bench timed it to the band too
  int sessions = 0, transients = 0, operating_points = 0;
  double area_um2 = 0, transistors = 0, instances = 0, transition_ps = 0, load_ff = 0;
  double delay_ps = 0, band_ps = 0, per_transition_fj = 0, per_operation_fj = 0, period_ns = 0;
  double mean_ua = 0, worst_ua = 0;
};

// the record of STUDY/FOLDER/CELL_SUBJECT_CORNER, where FOLDER is measure or path
Measure read_measure(const fs::path &study, const std::string &folder, const std::string &cell,
                     const std::string &subject, const std::string &corner) {
  Measure m;
  m.path = need_file(study / folder / (cell + "_" + subject + "_" + corner) / "measure.json", "hrcells measure");
  m.record = read_json_file(m.path, "measure record", "cannot read " + m.path);
  const auto &r = m.record;
  const auto &p = m.path;
  expect_text(r, "generator", "hrcells measure", p);
  expect_text(r, "cell", cell, p);
  expect_text(r, "subject", subject, p);
  expect_text(r, "corner", corner, p);
  text_field(r, "name", p);
  m.command = text_field(r, "command", p);
  positive_field(r, "vdd", p);
  m.ratioed = flag_field(r, "ratioed", p);
  if (subject == "composition" && m.ratioed) throw Error(p + ": ratioed is true for a composition");
  m.area_um2 = positive_field(r, "area_um2", p);
  m.transistors = count_field(r, "transistors", p);
  m.instances = count_field(r, "instances", p);
  m.transition_ps = positive_field(r, "input_transition_ps", p);
  m.load = text_field(r, "load", p);
  m.load_ff = record_figure(r, "load_ff", p);
  m.delay_ps = positive_field(r, "delay.worst_ps", p);
  m.worst_arc = text_field(r, "delay.worst_arc", p);
  // every subject of a ratioed function drives the flop; a ratioed cell must give its band time
  m.has_band = m.ratioed || (r.contains("delay") && r["delay"].is_object() && r["delay"].contains("band_worst_ps"));
  if (m.has_band) {
    m.band_ps = positive_field(r, "delay.band_worst_ps", p);
    m.band_arc = text_field(r, "delay.band_arc", p);
  }
  m.per_transition_fj = record_figure(r, "energy.per_transition_fj", p);
  m.per_operation_fj = record_figure(r, "energy.per_operation_fj", p);
  m.period_ns = positive_field(r, "energy.period_ns", p);
  m.mean_ua = record_figure(r, "static.mean_ua", p);
  m.worst_ua = record_figure(r, "static.worst_ua", p);
  m.worst_state = text_field(r, "static.worst_state", p);
  m.sessions = count_field(r, "sessions", p);
  m.transients = count_field(r, "transients", p);
  m.operating_points = count_field(r, "operating_points", p);
  return m;
}

// the slowest arc of one input pin and edge, whichever way the output goes
struct PinArc {
  std::string state, output_edge;
  double delay_ps = 0;
};

PinArc slowest_pin_arc(const Measure &m, const std::string &pin, const std::string &edge) {
  const auto &arcs = array_field(m.record, "delay.arcs", m.path);
  std::optional<PinArc> slowest;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const std::string where = m.path + " delay.arcs[" + std::to_string(k) + "]";
    if (text_field(arcs[k], "pin", where) != pin || text_field(arcs[k], "input_edge", where) != edge) continue;
    PinArc arc{text_field(arcs[k], "state", where), text_field(arcs[k], "output_edge", where),
               record_figure(arcs[k], "delay_ps", where)};
    if (!slowest || arc.delay_ps > slowest->delay_ps) slowest = arc;
  }
  if (!slowest) throw Error(m.path + ": delay.arcs has no arc from pin " + pin + " " + edge);
  return *slowest;
}

struct Composed {
  std::string path, command, chosen, sha256;
  std::size_t instances = 0;
  std::vector<std::string> cells;
};

Composed read_composed(const fs::path &study, const std::string &cell) {
  Composed c;
  c.path = need_file(study / "compose" / cell / "composition.json", "hrcells compose");
  const auto tag = composition_tag(c.path);
  c.sha256 = tag.sha256;
  const auto r = read_json_file(c.path, "composition record", "cannot read " + c.path);
  if (composition_tag(c.path).sha256 != c.sha256) throw Error(c.path + " changed while the report read it");
  expect_text(r, "generator", "hrcells compose", c.path);
  expect_text(r, "cell", cell, c.path);
  c.command = text_field(r, "command", c.path);
  c.chosen = text_field(r, "chosen", c.path);
  positive_field(r, "area_um2", c.path);
  c.instances = array_field(r, "instances", c.path).size();
  if (c.instances == 0) throw Error(c.path + ": instances is empty");
  for (const auto &name : array_field(r, "cells", c.path)) {
    if (!name.is_string()) throw Error(c.path + ": cells holds an entry that is not a string");
    c.cells.push_back(name.get<std::string>());
  }
  if (c.cells.empty()) throw Error(c.path + ": cells is empty");
  return c;
}

std::string cells_text(const std::vector<std::string> &cells) {
  std::string text;
  for (const auto &cell : cells) text += (text.empty() ? "" : ", ") + cell;
  return text;
}

// a record of a composition must have run the composition.json that the report reads
void expect_composition(const nlohmann::json &record, const std::string &path, const Composed &composed) {
  const std::string digest = text_field(record, "composition.sha256", path);
  const bool hex = digest.size() == 64 && std::all_of(digest.begin(), digest.end(), [](char c) {
                     return (c >= '0' && c <= '9') || (c >= 'a' && c <= 'f');
                   });
  if (!hex) throw Error(path + ": composition.sha256 '" + digest + "' is not 64 lowercase hex digits");
  std::vector<std::string> cells;
  for (const auto &name : array_field(record, "composition.cells", path)) {
    if (!name.is_string()) throw Error(path + ": composition.cells holds an entry that is not a string");
    cells.push_back(name.get<std::string>());
  }
  if (digest != composed.sha256 || cells != composed.cells)
    throw Error(path + " ran the composition of sha256 " + digest + " (" + cells_text(cells) + "), but " +
                composed.path + " has sha256 " + composed.sha256 + " (" + cells_text(composed.cells) +
                "); run it again on that composition");
}

struct Charge {
  nlohmann::json record;
  std::string path, command, text, figure;  // text names the node and state
  ChargeRange range;
  bool exact = false;
  double critical_fc = 0;
  int strikes = 0, transients = 0, sessions = 0, unpruned = -1;
};

Charge read_charge(const fs::path &study, const std::string &cell, const std::string &corner, bool composition) {
  const fs::path folder = study / "qcrit" / (cell + (composition ? "_composition_" : "_") + corner);
  Charge c;
  c.path = need_file(folder / "qcrit.json", composition ? "hrcells qcrit --composition" : "hrcells qcrit");
  c.record = read_qcrit_record(folder.string());
  const auto &r = c.record;
  const auto &p = c.path;
  expect_text(r, "cell", cell, p);
  expect_text(r, "corner", corner, p);
  if (composition)
    expect_text(r, "subject", "composition", p);
  else if (r.contains("subject"))
    expect_text(r, "subject", "cell", p);
  c.command = text_field(r, "command", p);
  const double floor_fc = positive_field(r, "floor_fc", p), ceiling_fc = positive_field(r, "ceiling_fc", p);
  const auto &half = member(r, "cell_least.half", p);
  c.range = charge_range(half, floor_fc, ceiling_fc, p);
  const auto outcome = text_field(half, "outcome", p + " cell_least.half");
  c.exact = outcome == "critical";
  if (c.exact) {
    c.critical_fc = c.range.low_fc;
    c.figure = fc(c.critical_fc);
    c.text = c.figure + ", " + text_field(half, "node", p + " cell_least.half") + " in " +
             text_field(half, "state", p + " cell_least.half");
  } else if (outcome == "not upset") {
    c.figure = c.text = "not upset up to " + fc(ceiling_fc);
  } else {
    c.figure = "upset at the floor of " + fc(floor_fc);
    c.text = c.figure + ", " + text_field(half, "node", p + " cell_least.half") + " in " +
             text_field(half, "state", p + " cell_least.half");
  }
  c.strikes = static_cast<int>(array_field(r, "strikes", p).size());
  c.transients = count_field(r, "transients", p);
  c.sessions = count_field(r, "sessions", p);
  if (composition) c.unpruned = count_field(r, "strikes_unpruned", p);
  return c;
}

struct FaultSummary {
  std::string path, command;
  int matched = 0, total = 0, escapes = 0, pmm_on = 0, noncode_as_code = 0, code_not_safe = 0;
  double agreement_pct = 0;
};

FaultSummary read_fault_summary(const fs::path &study, const std::string &cell, const std::string &corner) {
  const fs::path folder = study / "faults" / (cell + "_" + corner);
  FaultSummary f;
  f.path = need_file(folder / "faults.json", "hrcells faults");
  const auto r = read_faults_summary(folder.string());
  expect_text(r, "cell", cell, f.path);
  expect_text(r, "corner", corner, f.path);
  f.command = text_field(r, "command", f.path);
  f.matched = count_field(r, "agreement.matched", f.path);
  f.total = count_field(r, "agreement.total", f.path);
  f.agreement_pct = record_figure(r, "figures.agreement_pct", f.path);
  f.escapes = count_field(r, "figures.escapes", f.path);
  f.pmm_on = count_field(r, "figures.pmm_on_code_disjoint", f.path);
  f.noncode_as_code = count_field(r, "figures.noncode_as_code", f.path);
  f.code_not_safe = count_field(r, "figures.code_not_safe", f.path);
  return f;
}

struct BridgeSummary {
  std::string path, command, least_pair;
  double least_ohms = 0, least_above_ohms = 0;  // the least threshold's bracket
  int swept = 0, left_out = 0, thresholds = 0, not_at_one = 0, to_the_top = 0, escaping = 0, not_monotonic = 0;
};

BridgeSummary read_bridge_summary(const fs::path &study, const std::string &cell, const std::string &corner) {
  const fs::path folder = study / "bridge" / (cell + "_" + corner);
  BridgeSummary b;
  b.path = need_file(folder / "bridge.json", "hrcells bridge");
  const auto r = read_bridge_record(folder.string());
  expect_text(r, "cell", cell, b.path);
  expect_text(r, "corner", corner, b.path);
  b.command = text_field(r, "command", b.path);
  const auto &pairs = array_field(r, "pairs", b.path);
  if (pairs.empty()) throw Error(b.path + ": pairs is empty");
  for (std::size_t i = 0; i < pairs.size(); ++i) {
    const auto &pair = pairs[i];
    const std::string where = b.path + " pairs[" + std::to_string(i) + "]";
    const std::string name = text_field(pair, "a", where) + " to " + text_field(pair, "b", where);
    if (pair.contains("left_out")) {
      text_field(pair, "left_out", where);
      ++b.left_out;
      continue;
    }
    ++b.swept;
    const auto outcome = text_field(pair, "outcome", where);
    if (outcome == "threshold") {
      const double ohms = positive_field(pair, "threshold_ohms", where);
      double above = 0;
      for (const auto &edge : array_field(pair, "edges", where))
        if (text_field(edge, "below", where + " edges") == "detected" &&
            positive_field(edge, "low_ohms", where + " edges") == ohms) {
          above = positive_field(edge, "high_ohms", where + " edges");
          break;
        }
      if (!(above > ohms)) throw Error(where + ": no edge from detected starts at the threshold " + ohms_text(ohms));
      if (b.thresholds == 0 || ohms < b.least_ohms) {
        b.least_ohms = ohms;
        b.least_above_ohms = above;
        b.least_pair = name;
      }
      ++b.thresholds;
    } else if (outcome == "not detected at 1 Ohm") {
      ++b.not_at_one;
    } else if (outcome == "detected to the top") {
      ++b.to_the_top;
    } else {
      throw Error(where + ": outcome '" + outcome + "' is not one that hrcells bridge writes");
    }
    if (!array_field(pair, "escapes", where).empty()) ++b.escaping;
    if (!flag_field(pair, "monotonic", where)) ++b.not_monotonic;
  }
  return b;
}

struct PaperRow {
  std::string checker;
  double area = 0, delay = 0, power = 0;
  bool delay_noted = false;
};

struct PaperTable {
  std::string compared_with, delay_note;
  std::vector<PaperRow> rows;
};

PaperTable read_table3(const std::string &path) {
  if (!fs::is_regular_file(path)) throw Error("missing fixture " + path + " (Table III of the paper)");
  toml::table doc;
  try {
    doc = toml::parse_file(path);
  } catch (const toml::parse_error &e) {
    throw Error("cannot read " + path + ": " + std::string(e.description()));
  }
  PaperTable table;
  for (const auto &[key, value] : doc)
    if (key.str() != "compared_with" && key.str() != "delay_note" && key.str() != "row")
      throw Error(path + ": unknown key " + std::string(key.str()));
  const auto compared = doc["compared_with"].value<std::string>(), note = doc["delay_note"].value<std::string>();
  if (!compared) throw Error(path + ": compared_with is missing or not a string");
  if (!note) throw Error(path + ": delay_note is missing or not a string");
  table.compared_with = *compared;
  table.delay_note = *note;
  auto *rows = doc["row"].as_array();
  if (!rows || rows->empty()) throw Error(path + " has no [[row]] entries");
  for (auto &node : *rows) {
    auto *row = node.as_table();
    if (!row) throw Error(path + ": a [[row]] entry is not a table");
    for (const auto &[key, value] : *row)
      if (key.str() != "checker" && key.str() != "area_reduction_pct" && key.str() != "delay_reduction_pct" &&
          key.str() != "power_reduction_pct" && key.str() != "delay_noted")
        throw Error(path + ": a row has an unknown key " + std::string(key.str()));
    PaperRow r;
    const auto checker = (*row)["checker"].value<std::string>();
    if (!checker) throw Error(path + ": a row has no checker");
    r.checker = *checker;
    auto number = [&](const char *key) {
      const auto value = (*row)[key].value<double>();
      if (!value || !std::isfinite(*value)) throw Error(path + ": row " + r.checker + " has no number " + key);
      return *value;
    };
    r.area = number("area_reduction_pct");
    r.delay = number("delay_reduction_pct");
    r.power = number("power_reduction_pct");
    const auto noted = (*row)["delay_noted"].value<bool>();
    if (!noted) throw Error(path + ": row " + r.checker + " has no delay_noted");
    r.delay_noted = *noted;
    table.rows.push_back(r);
  }
  return table;
}

// one cell at one corner, with its composition

struct Subject {
  Measure measure;
  Charge charge;
};

struct Column {
  std::string cell, corner;
  Subject ours, kit;
  const Composed *composed = nullptr;
};

std::optional<double> ratio(double ours, double kit) {
  if (ours > 0 && kit > 0) return ours / kit;
  return std::nullopt;
}

// A criterion on which two subjects are ranked at each corner. better() picks and detail() gives
// "(winner's figure against loser's, and by how much)".
struct Criterion {
  std::string word, than, tie;
  std::function<Pick(const Subject &, const Subject &)> pick;
  std::function<std::string(const Subject &, const Subject &)> detail;
};

std::string less_by(double winner, double loser) {
  return loser > 0 && winner < loser ? ", " + percent((1 - winner / loser) * 100) + " less" : std::string();
}

std::vector<Criterion> criteria() {
  std::vector<Criterion> list;
  list.push_back({"area", "is smaller than", "are equally large",
                  [](const Subject &a, const Subject &b) { return better(a.measure.area_um2, b.measure.area_um2); },
                  [](const Subject &w, const Subject &l) {
                    return um2(w.measure.area_um2) + " against " + um2(l.measure.area_um2) +
                           less_by(w.measure.area_um2, l.measure.area_um2);
                  }});
  list.push_back({"delay", "is faster than", "are equally fast",
                  [](const Subject &a, const Subject &b) { return better(a.measure.delay_ps, b.measure.delay_ps); },
                  [](const Subject &w, const Subject &l) {
                    return ps(w.measure.delay_ps) + " against " + ps(l.measure.delay_ps) +
                           less_by(w.measure.delay_ps, l.measure.delay_ps);
                  }});
  list.push_back({"static current", "draws less static current than", "draw the same static current",
                  [](const Subject &a, const Subject &b) { return better(a.measure.mean_ua, b.measure.mean_ua); },
                  [](const Subject &w, const Subject &l) {
                    std::string text = amps(w.measure.mean_ua) + " against " + amps(l.measure.mean_ua) + " mean";
                    if (w.measure.mean_ua > 0 && l.measure.mean_ua > w.measure.mean_ua)
                      text += ", a factor of " + ratio_text(l.measure.mean_ua / w.measure.mean_ua);
                    return text;
                  }});
  list.push_back({"least critical charge", "has a larger least critical charge than",
                  "cannot be ranked by least critical charge",
                  [](const Subject &a, const Subject &b) { return larger_charge(a.charge.range, b.charge.range); },
                  [](const Subject &w, const Subject &l) { return w.charge.figure + " against " + l.charge.figure; }});
  return list;
}

Criterion energy_criterion() {
  return {"energy per operation", "spends less energy per operation at the block's period than",
          "spend the same energy per operation at the block's period",
          [](const Subject &a, const Subject &b) {
            return better(a.measure.per_operation_fj, b.measure.per_operation_fj);
          },
          [](const Subject &w, const Subject &l) {
            return fj(w.measure.per_operation_fj) + " against " + fj(l.measure.per_operation_fj);
          }};
}

// each subject counted to the flop's band where its bench timed that, else to 50%
Criterion band_criterion() {
  return {"delay to the flop's band", "is faster than", "are equally fast",
          [](const Subject &a, const Subject &b) {
            const double first = a.measure.has_band ? a.measure.band_ps : a.measure.delay_ps;
            const double second = b.measure.has_band ? b.measure.band_ps : b.measure.delay_ps;
            return better(first, second);
          },
          [](const Subject &w, const Subject &l) {
            const double first = w.measure.has_band ? w.measure.band_ps : w.measure.delay_ps;
            const double second = l.measure.has_band ? l.measure.band_ps : l.measure.delay_ps;
            return ps(first) + " against " + ps(second);
          }};
}

// One side of a comparison in the answer: a name and its subject at each corner.
struct Side {
  std::string name;
  std::vector<const Subject *> at;
};

// first or second is better at every corner, level at none, mixed otherwise
enum class Standing { first, second, level, mixed };

// the sentences that rank a against b on one criterion over the corners, the first one after lead
Standing rank(const Side &a, const Side &b, const Criterion &criterion, const std::vector<std::string> &corners,
              std::ostream &out, const std::string &lead = "") {
  std::vector<Pick> picks;
  for (std::size_t k = 0; k < corners.size(); ++k) picks.push_back(criterion.pick(*a.at[k], *b.at[k]));
  const bool same = std::all_of(picks.begin(), picks.end(), [&](Pick p) { return p == picks[0]; });
  if (same && picks[0] != Pick::neither) {
    const bool first = picks[0] == Pick::first;
    const Side &w = first ? a : b, &l = first ? b : a;
    out << (lead.empty() ? capital(w.name) : lead + ", " + w.name) << " " << criterion.than << " " << l.name << " "
        << corners_phrase(corners) << " (";
    std::vector<std::string> details;
    for (std::size_t k = 0; k < corners.size(); ++k) details.push_back(criterion.detail(*w.at[k], *l.at[k]));
    if (std::all_of(details.begin(), details.end(), [&](const std::string &t) { return t == details[0]; })) {
      out << details[0];
    } else {
      for (std::size_t k = 0; k < corners.size(); ++k)
        out << (k == 0 ? "" : k + 1 == corners.size() ? " and " : ", ") << details[k] << " at " << corners[k];
    }
    out << "). ";
    return first ? Standing::first : Standing::second;
  }
  for (std::size_t k = 0; k < corners.size(); ++k) {
    out << (k == 0 && !lead.empty() ? lead + ", at " : std::string("At ")) << corners[k] << ", ";
    if (picks[k] == Pick::neither) {
      out << a.name << " and " << b.name << " " << criterion.tie << " (" << criterion.detail(*a.at[k], *b.at[k])
          << "). ";
      continue;
    }
    const bool first = picks[k] == Pick::first;
    const Side &w = first ? a : b, &l = first ? b : a;
    out << w.name << " " << criterion.than << " " << l.name << " (" << criterion.detail(*w.at[k], *l.at[k]) << "). ";
  }
  return same ? Standing::level : Standing::mixed;
}

std::string ratio_cell(std::optional<double> value) { return value ? ratio_text(*value) : ""; }

std::string runs_text(const Measure &m) {
  return std::to_string(m.transients) + " transients and " + std::to_string(m.operating_points) +
         " operating points in " + std::to_string(m.sessions) + (m.sessions == 1 ? " session" : " sessions");
}

}  // namespace

double record_figure(const nlohmann::json &record, const std::string &key, const std::string &path) {
  const auto &value = member(record, key, path);
  if (!value.is_number()) throw Error(path + ": " + key + " is not a number");
  const double number = value.get<double>();
  if (!std::isfinite(number)) throw Error(path + ": " + key + " is not finite");
  return number;
}

Pick better(double first, double second) {
  if (first == second) return Pick::neither;
  return first < second ? Pick::first : Pick::second;
}

ChargeRange charge_range(const nlohmann::json &least, double floor_fc, double ceiling_fc, const std::string &path) {
  const std::string where = path + " cell_least.half";
  const auto outcome = text_field(least, "outcome", where);
  if (outcome == "critical") {
    const double charge = positive_field(least, "critical_fc", where);
    return {charge, charge};
  }
  if (outcome == "not upset") return {ceiling_fc, std::numeric_limits<double>::infinity()};
  if (outcome == "upset at the floor") return {0, floor_fc};
  throw Error(where + ": outcome '" + outcome + "' is not one that hrcells qcrit writes");
}

Pick larger_charge(const ChargeRange &first, const ChargeRange &second) {
  if (first.low_fc > second.high_fc) return Pick::first;
  if (second.low_fc > first.high_fc) return Pick::second;
  return Pick::neither;
}

std::string comparison_report(const ReportOptions &options) {
  const auto cells = options.cells.empty() ? default_cells : options.cells;
  const auto corners = options.corners.empty() ? default_corners : options.corners;
  const fs::path study = options.study;

  // groups of the cells, in the order given
  std::vector<std::string> groups;
  std::map<std::string, std::vector<std::string>> members;
  std::map<std::string, std::string> role;
  for (const auto &cell : cells) {
    auto found = std::find_if(known_cells.begin(), known_cells.end(), [&](const Known &k) { return k.cell == cell; });
    if (found == known_cells.end()) throw Error("the report has no function group for cell " + cell);
    if (role.count(cell)) throw Error("cell " + cell + " is given twice");
    role[cell] = found->role;
    if (!members.count(found->group)) groups.push_back(found->group);
    members[found->group].push_back(cell);
  }
  for (std::size_t i = 0; i < corners.size(); ++i)
    for (std::size_t j = 0; j < i; ++j)
      if (corners[i] == corners[j]) throw Error("corner " + corners[i] + " is given twice");
  const bool on_path = !options.path_cell.empty();
  if (!on_path && !(options.path_corner + options.path_pin + options.path_edge).empty())
    throw Error("--path-corner, --path-pin and --path-edge need --path-cell");
  if (on_path) {
    if (options.path_corner.empty() || options.path_pin.empty() || options.path_edge.empty())
      throw Error("--path-cell needs --path-corner, --path-pin and --path-edge");
    if (!role.count(options.path_cell)) throw Error("--path-cell " + options.path_cell + " is not a cell of the report");
    if (options.path_edge != "rise" && options.path_edge != "fall")
      throw Error("--path-edge is " + options.path_edge + ", not rise or fall");
  }

  // every record, before a line is written
  std::map<std::string, Composed> composed;
  std::map<std::pair<std::string, std::string>, Column> columns;
  std::map<std::pair<std::string, std::string>, FaultSummary> faults;
  std::map<std::pair<std::string, std::string>, BridgeSummary> bridges;
  for (const auto &cell : cells) {
    composed[cell] = read_composed(study, cell);
    for (const auto &corner : corners) {
      Column c{cell, corner, {}, {}, &composed[cell]};
      c.ours = {read_measure(study, "measure", cell, "cell", corner), read_charge(study, cell, corner, false)};
      c.kit = {read_measure(study, "measure", cell, "composition", corner), read_charge(study, cell, corner, true)};
      expect_composition(c.kit.measure.record, c.kit.measure.path, composed[cell]);
      expect_composition(c.kit.charge.record, c.kit.charge.path, composed[cell]);
      if (c.kit.measure.instances != static_cast<double>(composed[cell].instances))
        throw Error(c.kit.measure.path + ": instances is " + format("%.0f", c.kit.measure.instances) + ", but " +
                    composed[cell].path + " has " + std::to_string(composed[cell].instances));
      if (corner != corners[0] && c.ours.measure.ratioed != columns.at({cell, corners[0]}).ours.measure.ratioed)
        throw Error(c.ours.measure.path + " and " + columns.at({cell, corners[0]}).ours.measure.path +
                    " disagree on whether " + cell + " is ratioed");
      columns[{cell, corner}] = c;
      if (role[cell] == "checker") {
        faults[{cell, corner}] = read_fault_summary(study, cell, corner);
        bridges[{cell, corner}] = read_bridge_summary(study, cell, corner);
      }
    }
  }

  // both subjects at the point of the block's path
  Measure path_ours, path_kit;
  PinArc arc_ours, arc_kit;
  std::string path_output;
  if (on_path) {
    const auto &cell = options.path_cell, &corner = options.path_corner;
    const auto &kit_composition = composed.at(cell);
    path_ours = read_measure(study, "path", cell, "cell", corner);
    path_kit = read_measure(study, "path", cell, "composition", corner);
    expect_composition(path_kit.record, path_kit.path, kit_composition);
    if (path_kit.instances != static_cast<double>(kit_composition.instances))
      throw Error(path_kit.path + ": instances is " + format("%.0f", path_kit.instances) + ", but " +
                  kit_composition.path + " has " + std::to_string(kit_composition.instances));
    if (path_kit.transition_ps != path_ours.transition_ps)
      throw Error(path_kit.path + ": input_transition_ps is " + format("%.10g", path_kit.transition_ps) + ", but " +
                  path_ours.path + " has " + format("%.10g", path_ours.transition_ps) + "; both must run at the path's point");
    if (path_kit.load_ff != path_ours.load_ff)
      throw Error(path_kit.path + ": load_ff is " + format("%.10g", path_kit.load_ff) + ", but " + path_ours.path +
                  " has " + format("%.10g", path_ours.load_ff) + "; both must run at the path's point");
    arc_ours = slowest_pin_arc(path_ours, options.path_pin, options.path_edge);
    arc_kit = slowest_pin_arc(path_kit, options.path_pin, options.path_edge);
    path_output = text_field(read_json_file(kit_composition.path, "composition record", "cannot read " + kit_composition.path),
                             "output", kit_composition.path);
  }
  const auto paper = read_table3(options.table3);
  auto column = [&](const std::string &cell, const std::string &corner) -> const Column & {
    return columns.at({cell, corner});
  };

  std::ostringstream d;
  d << "<!-- Generated by hrcells report from the records of hrcells measure, compose, qcrit, faults and bridge; "
       "do not edit. -->\n"
    << "# Ratioed threshold cells against kit compositions\n\n"
    << "![Worst delay and static power against area, for each of our cells and its kit composition at both corners]("
    << options.picture << ")\n\n"
    << "We set each of our cells beside the kit composition of its own Liberty function, the least-area mapping of "
       "that function onto sg13g2_stdcell that Yosys and ABC find (hrcells compose). Both are simulated in ngspice "
       "on extracted netlists, ours from `signoff extract` and the composition from the kit cells that it extracts. "
       "The load and input transition of each are given under its table. The delay is the worst 50% to 50% delay "
       "over every arc. A ratioed cell does not swing rail to rail, so the sampling flop needs its output past the "
       "far edge of the flop's D-input band, and the time to that edge is given as well. The energy per transition "
       "is the supply energy per input change over a Gray sequence of every input word, less the static current "
       "of the held words and less the load's CV^2. The energy per operation adds the mean static current over "
       "one period of the block, because a ratioed cell draws current whenever an input is high. A ratioed cell's "
       "switching energy is smaller than the error of taking its static current out, since an input ramp draws "
       "less than the mean of the currents on either side, so its energy per transition can come out below zero "
       "and only its energy per operation should be compared. The static current is taken in every input and "
       "clock state. The least critical charge is "
       "the least charge of a double-exponential pulse at any node, in any state, that carries the output across "
       "50% of VDD (doc/qcrit.md). The last column of each pair is our figure divided by the composition's.\n";

  // the comparison tables
  for (const auto &group : groups) {
    const auto &names = members[group];
    std::string about;
    for (const auto &cell : names)
      for (const auto &k : known_cells)
        if (k.cell == cell) about += (about.empty() ? "" : " ") + k.text;
    d << "\n## " << group << "\n\n" << about << "\n";
    for (const auto &corner : corners) {
      std::vector<const Column *> shown;
      for (const auto &cell : names) shown.push_back(&column(cell, corner));
      bool any_ratioed = false, one_period = true;
      for (const auto *c : shown) {
        any_ratioed = any_ratioed || c->ours.measure.ratioed;
        one_period = one_period && c->ours.measure.period_ns == shown[0]->ours.measure.period_ns &&
                     c->kit.measure.period_ns == shown[0]->ours.measure.period_ns;
      }
      d << "\n### " << corner << "\n\n| figure |";
      for (const auto *c : shown) d << " " << c->cell << " | kit composition | ours / kit |";
      d << "\n|---|";
      for (std::size_t i = 0; i < shown.size(); ++i) d << "---|---|---|";
      d << "\n";

      using Text = std::function<std::string(const Subject &)>;
      using Ratio = std::function<std::optional<double>(const Column &)>;
      auto row = [&](const std::string &label, const Text &text, const Ratio &divide) {
        d << "| " << label << " |";
        for (const auto *c : shown)
          d << " " << text(c->ours) << " | " << text(c->kit) << " | " << ratio_cell(divide(*c)) << " |";
        d << "\n";
      };
      auto measured = [](double Measure::*field) {
        return [field](const Column &c) { return ratio(c.ours.measure.*field, c.kit.measure.*field); };
      };
      row("delay, worst 50% to 50%", [](const Subject &s) { return ps(s.measure.delay_ps); },
          measured(&Measure::delay_ps));
      if (any_ratioed)
        row("delay to the flop's band",
            [](const Subject &s) { return s.measure.has_band ? ps(s.measure.band_ps) : std::string("no flop in its load"); },
            [](const Column &) { return std::optional<double>(); });
      row("energy per transition", [](const Subject &s) { return fj(s.measure.per_transition_fj); },
          measured(&Measure::per_transition_fj));
      if (one_period)
        row("energy per operation at " + format("%.3g ns", shown[0]->ours.measure.period_ns),
            [](const Subject &s) { return fj(s.measure.per_operation_fj); }, measured(&Measure::per_operation_fj));
      else
        row("energy per operation at the block's period",
            [](const Subject &s) {
              return fj(s.measure.per_operation_fj) + " at " + format("%.3g ns", s.measure.period_ns);
            },
            measured(&Measure::per_operation_fj));
      row("static current, mean", [](const Subject &s) { return amps(s.measure.mean_ua); },
          measured(&Measure::mean_ua));
      row("static current, worst", [](const Subject &s) { return amps(s.measure.worst_ua); },
          measured(&Measure::worst_ua));
      row("area", [](const Subject &s) { return um2(s.measure.area_um2); }, measured(&Measure::area_um2));
      row("transistors", [](const Subject &s) { return format("%.0f", s.measure.transistors); },
          measured(&Measure::transistors));
      d << "| kit cells |";
      for (const auto *c : shown)
        d << " none | " << c->composed->instances << " instances of " << c->composed->cells.size() << " cells | |";
      d << "\n";
      row("least critical charge, 50%", [](const Subject &s) { return s.charge.text; },
          [](const Column &c) {
            return c.ours.charge.exact && c.kit.charge.exact
                       ? std::optional<double>(c.ours.charge.critical_fc / c.kit.charge.critical_fc)
                       : std::nullopt;
          });

      d << "\nRuns at " << corner << ":\n\n";
      for (const auto *c : shown) {
        const auto &o = c->ours.measure, &k = c->kit.measure;
        d << "- " << c->cell << ": `" << o.command << "` (" << runs_text(o) << ") and `" << c->ours.charge.command
          << "`. The worst arc is " << o.worst_arc;
        if (o.has_band) d << ", and to the band " << o.band_arc;
        d << ". The most static current is drawn in " << o.worst_state << ".\n"
          << "- Kit composition of " << c->cell << ": `" << c->composed->command << "` chose the script \""
          << c->composed->chosen << "\", " << c->composed->instances << " instances of " << joined(c->composed->cells)
          << ". It is measured by `" << k.command << "` (" << runs_text(k) << ") and `" << c->kit.charge.command
          << "`. The worst arc is " << k.worst_arc
          << ". The most static current is drawn in " << k.worst_state << ".\n";
        if (o.load == k.load && o.load_ff == k.load_ff && o.transition_ps == k.transition_ps)
          d << "- Both drive " << o.load << " (" << format("%.3g fF", o.load_ff) << ") from inputs of "
            << ps(o.transition_ps) << " transition.\n";
        else
          d << "- " << c->cell << " drives " << o.load << " (" << format("%.3g fF", o.load_ff) << ") from inputs of "
            << ps(o.transition_ps) << " transition, its composition " << k.load << " ("
            << format("%.3g fF", k.load_ff) << ") from inputs of " << ps(k.transition_ps) << ".\n";
      }
    }

    // the arc of the block's path
    if (on_path && std::find(names.begin(), names.end(), options.path_cell) != names.end()) {
      const auto &cell = options.path_cell;
      const auto &o = path_ours, &k = path_kit;
      const std::string arc = options.path_pin + " " + options.path_edge + " to " + path_output;
      d << "\n### On a mapped path\n\n"
        << "`make example` maps " << cell << " into the gcd design of ORFS, and the worst setup path of the routed "
        << "design at " << options.path_corner << " passes the arc " << arc << " of " << cell << " at an input transition of "
        << ps(o.transition_ps) << " and a load of " << format("%.3g fF", o.load_ff) << ". We measure " << cell
        << " and its kit composition again at that point, with a capacitor added to the bench's load. The delay of "
           "the arc is the worst over the states of the other inputs, and the state is named beside it.\n\n"
        << "| figure | " << cell << " | kit composition | ours / kit |\n|---|---|---|---|\n"
        << "| delay, " << arc << " | " << ps(arc_ours.delay_ps) << ", " << path_output << " " << arc_ours.output_edge
        << " in " << arc_ours.state << " | " << ps(arc_kit.delay_ps) << ", " << path_output << " "
        << arc_kit.output_edge << " in " << arc_kit.state << " | "
        << ratio_cell(ratio(arc_ours.delay_ps, arc_kit.delay_ps)) << " |\n"
        << "| delay, worst over every arc | " << ps(o.delay_ps) << ", " << o.worst_arc << " | " << ps(k.delay_ps) << ", "
        << k.worst_arc << " | " << ratio_cell(ratio(o.delay_ps, k.delay_ps)) << " |\n"
        << "| load | " << format("%.3g fF", o.load_ff) << " | " << format("%.3g fF", k.load_ff) << " | "
        << ratio_cell(ratio(o.load_ff, k.load_ff)) << " |\n"
        << "| input transition | " << ps(o.transition_ps) << " | " << ps(k.transition_ps) << " | "
        << ratio_cell(ratio(o.transition_ps, k.transition_ps)) << " |\n\n";
      if (o.load == k.load)
        d << "Both drive " << o.load << ".\n";
      else
        d << cell << " drives " << o.load << ", its composition " << k.load << ".\n";
      d << "\nRuns at " << options.path_corner << ":\n\n"
        << "- " << cell << ": `" << o.command << "`.\n"
        << "- Kit composition of " << cell << ": `" << k.command << "`.\n";
    }
  }

  // fault classification
  std::vector<std::string> checkers;
  for (const auto &cell : cells)
    if (role[cell] == "checker") checkers.push_back(cell);
  if (!checkers.empty()) {
    d << "\n## Fault classification of the checkers\n\n"
      << "The paper's faults are injected into each checker's extracted netlist and each is classified as "
         "detected, undetected but code-disjoint, or escape (doc/faults.md). The compositions are not put through "
         "this study.\n\n"
      << "| checker | corner | agreement with the paper | escapes | pmm stuck-on undetected but code-disjoint | "
         "fault-free non-code words read as code | fault-free code words not read safely |\n"
      << "|---|---|---|---|---|---|---|\n";
    for (const auto &cell : checkers)
      for (const auto &corner : corners) {
        const auto &f = faults.at({cell, corner});
        d << "| " << cell << " | " << corner << " | " << f.matched << " of " << f.total << ", "
          << format("%.1f%%", f.agreement_pct) << " | " << f.escapes << " | " << (f.pmm_on ? "yes" : "no") << " | "
          << f.noncode_as_code << " | " << f.code_not_safe << " |\n";
      }
    d << "\nRuns:\n\n";
    for (const auto &cell : checkers)
      for (const auto &corner : corners)
        d << "- " << cell << " at " << corner << ": `" << faults.at({cell, corner}).command << "`.\n";

    d << "\n## Resistive bridging of the checkers\n\n"
      << "Each distinct net pair of a checker is bridged and swept from 1 Ohm to 1 MOhm with the inputs driven "
         "through sg13g2_inv_1 (doc/bridging.md). A pair's threshold is the bracket where its bridge stops being "
         "detected, from the last resistance detected to the first one that is not, so the least threshold names the "
         "pair whose bridges are lost first as the resistance rises.\n\n"
      << "| checker | corner | net pairs swept | least threshold | not detected at 1 Ohm | detected up to 1 MOhm | "
         "with an escape range | not monotonic | left out |\n"
      << "|---|---|---|---|---|---|---|---|---|\n";
    for (const auto &cell : checkers)
      for (const auto &corner : corners) {
        const auto &b = bridges.at({cell, corner});
        d << "| " << cell << " | " << corner << " | " << b.swept << " | "
          << (b.thresholds ? ohms_text(b.least_ohms) + " to " + ohms_text(b.least_above_ohms) + ", " + b.least_pair
                         : std::string("none")) << " | "
          << b.not_at_one << " | " << b.to_the_top << " | " << b.escaping << " | " << b.not_monotonic << " | "
          << b.left_out << " |\n";
      }
    d << "\nRuns:\n\n";
    for (const auto &cell : checkers)
      for (const auto &corner : corners)
        d << "- " << cell << " at " << corner << ": `" << bridges.at({cell, corner}).command << "`.\n";
  }

  // critical charge
  d << "\n## Critical charge\n\n"
    << "Every node of our cell is struck in every state. A composition's node is struck only in the input words "
       "where its flip reaches the output, one word per pin state of the struck kit cell, so its strike count is "
       "given beside the count before that pruning.\n\n"
    << "| cell | corner | ours | kit composition | the larger | strikes, ours | strikes, kit (of unpruned) | "
       "transients, ours and kit |\n|---|---|---|---|---|---|---|---|\n";
  for (const auto &cell : cells)
    for (const auto &corner : corners) {
      const auto &c = column(cell, corner);
      const auto pick = larger_charge(c.ours.charge.range, c.kit.charge.range);
      d << "| " << cell << " | " << corner << " | " << c.ours.charge.text << " | " << c.kit.charge.text << " | "
        << (pick == Pick::first ? "ours" : pick == Pick::second ? "kit composition" : "neither") << " | "
        << c.ours.charge.strikes << " | " << c.kit.charge.strikes << " (of " << c.kit.charge.unpruned << ") | "
        << c.ours.charge.transients << " and " << c.kit.charge.transients << " |\n";
    }
  d << "\nRuns:\n\n";
  for (const auto &cell : cells)
    for (const auto &corner : corners) {
      const auto &c = column(cell, corner);
      d << "- " << cell << " at " << corner << ": `" << c.ours.charge.command << "` and `" << c.kit.charge.command
        << "`.\n";
    }

  // the paper's figures
  d << "\n## The paper's Table III\n\n"
    << "Table III of \"TSC checkers for m-out-of-n codes under a realistic fault model\" (Section IV) gives the "
       "reductions of the paper's checkers against " << paper.compared_with << ". They come from another process "
       "and other cells than ours, so they are quoted as context only and are never compared with our figures.\n\n"
    << "| checker | area reduction | delay reduction | average power reduction |\n|---|---|---|---|\n";
  bool noted = false;
  for (const auto &r : paper.rows) {
    d << "| " << r.checker << " | " << percent(r.area) << " | " << percent(r.delay) << (r.delay_noted ? "*" : "")
      << " | " << percent(r.power) << " |\n";
    noted = noted || r.delay_noted;
  }
  if (noted) d << "\n\\* With " << paper.delay_note << ".\n";

  // the answer
  const auto list = criteria();
  auto side = [&](const std::string &name, const std::string &cell, bool kit) {
    Side s{name, {}};
    for (const auto &corner : corners) s.at.push_back(kit ? &column(cell, corner).kit : &column(cell, corner).ours);
    return s;
  };
  auto verdict = [&](const Side &a, const Side &b, const std::string &as, const std::vector<Standing> &standings) {
    std::vector<std::string> wins, losses, level, mixed;
    for (std::size_t i = 0; i < list.size(); ++i) {
      const auto s = standings[i];
      (s == Standing::first ? wins : s == Standing::second ? losses : s == Standing::level ? level : mixed)
          .push_back(list[i].word);
    }
    std::string text;
    if (!wins.empty() && losses.empty())
      text = "On these figures " + a.name + " is the better " + as + " " + corners_phrase(corners) + ".";
    else if (wins.empty() && !losses.empty())
      text = "On these figures " + b.name + " is the better " + as + " " + corners_phrase(corners) + ".";
    else if (!wins.empty())
      text = "So " + a.name + " is the better " + as + " where " + joined(wins) + " count for more than " +
             joined(losses) + ".";
    else
      text = "Neither is the better " + as + " on these figures.";
    if (!level.empty()) text += " The two are level on " + joined(level) + ".";
    if (!mixed.empty())
      text += " On " + joined(mixed) + " the two do not rank the same " + corners_phrase(corners) + ".";
    return capital(text);
  };
  auto compare = [&](const Side &a, const Side &b, const std::string &as, bool ratioed_first) {
    std::ostringstream p;
    std::vector<Standing> standings;
    for (const auto &criterion : list) standings.push_back(rank(a, b, criterion, corners, p));
    if (ratioed_first) {
      const bool both = std::all_of(b.at.begin(), b.at.end(), [](const Subject *x) { return x->measure.has_band; });
      rank(a, b, band_criterion(), corners, p,
           both ? "Counted to the flop's band for both"
                : "Counted to the flop's band for " + a.name + " and to 50% for " + b.name);
      rank(a, b, energy_criterion(), corners, p);
    }
    p << verdict(a, b, as, standings);
    return p.str();
  };

  d << "\n## Answer\n\n"
    << "Each figure here is taken from the table of its function and corner above, which names the run that made "
       "it. Our cells are compared on area, worst 50% to 50% delay, mean static current and least critical charge.\n";
  std::vector<std::string> voters;
  for (const auto &cell : cells)
    if (role[cell] == "voter") voters.push_back(cell);
  auto ratioed = [&](const std::string &cell) { return column(cell, corners[0]).ours.measure.ratioed; };

  // our ratioed cells against their compositions, counted over cells and corners
  std::vector<std::string> threshold_cells;
  for (const auto &cell : cells)
    if (ratioed(cell)) threshold_cells.push_back(cell);
  if (!threshold_cells.empty()) {
    const std::size_t pairs = threshold_cells.size() * corners.size();
    std::vector<std::size_t> ours(list.size()), theirs(list.size());
    std::vector<double> current_ratios;
    for (const auto &cell : threshold_cells)
      for (const auto &corner : corners) {
        const auto &c = column(cell, corner);
        for (std::size_t i = 0; i < list.size(); ++i) {
          const auto pick = list[i].pick(c.ours, c.kit);
          ours[i] += pick == Pick::first;
          theirs[i] += pick == Pick::second;
        }
        if (const auto r = ratio(c.ours.measure.mean_ua, c.kit.measure.mean_ua)) current_ratios.push_back(*r);
      }
    const std::vector<std::string> better_phrases = {"is the smaller", "is the faster", "draws less static current",
                                                     "has the larger least critical charge"};
    std::vector<std::string> counts;
    for (std::size_t i = 0; i < list.size(); ++i)
      counts.push_back(better_phrases[i] + " in " + std::to_string(ours[i]) + " (the composition in " +
                       std::to_string(theirs[i]) + ")");
    d << "\nWe compare our ratioed " << (threshold_cells.size() == 1 ? "cell " : "cells ") << joined(threshold_cells)
      << " with " << (threshold_cells.size() == 1 ? "its kit composition" : "their kit compositions") << " "
      << corners_phrase(corners) << ", " << pairs << (pairs == 1 ? " pair" : " pairs") << " in all. Ours "
      << joined(counts) << ".";
    if (!current_ratios.empty()) {
      const auto [least, most] = std::minmax_element(current_ratios.begin(), current_ratios.end());
      d << " Our mean static current is "
        << (*least == *most ? ratio_text(*least) : "between " + ratio_text(*least) + " and " + ratio_text(*most))
        << " times the composition's.";
    }
    d << "\n";
  }
  if (!voters.empty()) {
    d << "\n### As a voter\n\n"
      << "A voter masks an upset on one of its inputs but not one inside itself, so its own least critical charge "
         "counts as much as its size and speed.\n";
    for (const auto &cell : voters) {
      d << "\n" << compare(side(cell, cell, false), side("its kit composition", cell, true), "voter", ratioed(cell))
        << "\n";
      if (!ratioed(cell)) continue;
      for (const auto &other : voters)
        if (!ratioed(other))
          d << "\nWe also set " << cell << " beside our static " << other << ", which votes without a clock. "
            << compare(side(cell, cell, false), side(other, other, false), "voter", true) << "\n";
    }
  }
  if (!checkers.empty()) {
    d << "\n### As a checker\n\n"
      << "A checker must flag every fault of its list before it can be trusted, so the fault study comes first "
         "and the figures of the comparison second.\n";
    for (const auto &cell : checkers) {
      std::vector<std::string> agreement;
      int escapes = 0;
      bool pmm_on = true;
      for (const auto &corner : corners) {
        const auto &f = faults.at({cell, corner});
        agreement.push_back(format("%.1f%%", f.agreement_pct) + (agreement.empty() ? " of the records" : "") + " at " +
                            corner);
        escapes += f.escapes;
        pmm_on = pmm_on && f.pmm_on;
      }
      d << "\n" << cell << " agrees with the paper's fault classes for " << joined(agreement) << ", with " << escapes
        << (escapes == 1 ? " escape" : " escapes") << " in all, and pmm stuck-on is "
        << (pmm_on ? "undetected but code-disjoint " + corners_phrase(corners)
                   : std::string("not code-disjoint at every corner"))
        << ". " << compare(side(cell, cell, false), side("its kit composition", cell, true), "checker", ratioed(cell))
        << "\n";
    }
  }
  return d.str();
}

}  // namespace hr
