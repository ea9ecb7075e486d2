#include "study/bridge_doc.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <nlohmann/json.hpp>
#include <set>
#include <sstream>
#include <toml++/toml.hpp>

#include "geom/geom.hpp"
#include "geom/rules.hpp"
#include "study/doc_runs.hpp"
#include "study/sweep.hpp"

namespace fs = std::filesystem;

namespace hr {

namespace {

std::string kilohms(double ohms) {
  char text[32];
  if (ohms >= 1e6)
    std::snprintf(text, sizeof text, "%.3g MOhm", ohms / 1e6);
  else if (ohms >= 1e3)
    std::snprintf(text, sizeof text, "%.3g kOhm", ohms / 1e3);
  else
    std::snprintf(text, sizeof text, "%.3g Ohm", ohms);
  return text;
}

// "3.4 to 3.65 kOhm", one unit when both ends share it
std::string bracket_kilohms(double low, double high) {
  const std::string a = kilohms(low), b = kilohms(high);
  const auto unit = [](const std::string &text) { return text.substr(text.find(' ')); };
  if (unit(a) == unit(b)) return a.substr(0, a.find(' ')) + " to " + b;
  return a + " to " + b;
}

// fields of a record, each refused with the record and the key when missing or garbled
const nlohmann::json &field(const nlohmann::json &entry, const std::string &key, const std::string &where) {
  if (!entry.is_object() || !entry.contains(key)) throw Error(where + " has no " + key);
  return entry.at(key);
}

std::string text_field(const nlohmann::json &entry, const std::string &key, const std::string &where) {
  const auto &value = field(entry, key, where);
  if (!value.is_string()) throw Error(where + ": " + key + " is not text");
  return value.get<std::string>();
}

double ohms_field(const nlohmann::json &entry, const std::string &key, const std::string &where) {
  const auto &value = field(entry, key, where);
  if (!value.is_number() || !std::isfinite(value.get<double>()) || !(value.get<double>() > 0))
    throw Error(where + ": " + key + " is not a resistance above 0");
  return value.get<double>();
}

FaultClass class_field(const nlohmann::json &entry, const std::string &key, const std::string &where) {
  const std::string name = text_field(entry, key, where);
  try {
    return parse_class(name);
  } catch (const Error &) {
    throw Error(where + ": " + key + " '" + name + "' is no fault class");
  }
}

// an edge of the record, no wider than the record's bracket ratio
Edge edge_field(const nlohmann::json &entry, const std::string &where, double ratio) {
  if (!entry.is_object()) throw Error(where + " is not an edge");
  Edge edge{class_field(entry, "below", where), class_field(entry, "above", where), ohms_field(entry, "low_ohms", where),
            ohms_field(entry, "high_ohms", where)};
  if (edge.below == edge.above) throw Error(where + " has the same class on both sides");
  if (!(edge.low_ohms < edge.high_ohms)) throw Error(where + ": low_ohms is not below high_ohms");
  if (edge.high_ohms / edge.low_ohms > ratio * (1 + 1e-9))
    throw Error(where + ": bracket " + bracket_text(edge.low_ohms, edge.high_ohms) +
                " is wider than the record's bracket ratio of " + std::to_string(ratio));
  return edge;
}

std::optional<Edge> end_field(const nlohmann::json &range, const std::string &key, const std::string &where,
                              double ratio) {
  const auto &value = field(range, key, where);
  if (value.is_null()) return std::nullopt;
  return edge_field(value, where + "." + key, ratio);
}

struct Resolution {
  int steps = 0;
  double ratio = 0;
};

// the resolution a record states; refuses one coarser than the stated resolution
Resolution resolution_field(const nlohmann::json &record, const std::string &where) {
  const auto &entry = field(record, "resolution", where);
  const auto &steps = field(entry, "steps", where + " resolution");
  if (!steps.is_number_integer()) throw Error(where + ": resolution.steps is not a whole number");
  Resolution resolution{steps.get<int>(), 0};
  if (resolution.steps < resolution_steps || resolution.steps > most_steps)
    throw Error(where + ": resolution.steps is " + std::to_string(resolution.steps) + ", outside " +
                std::to_string(resolution_steps) + " to " + std::to_string(most_steps));
  const auto &ratio = field(entry, "bracket_ratio", where + " resolution");
  if (!ratio.is_number() || std::abs(ratio.get<double>() / bracket_ratio(resolution.steps) - 1) > 1e-9)
    throw Error(where + ": resolution.bracket_ratio is not 10^(2^-steps)");
  resolution.ratio = ratio.get<double>();
  return resolution;
}

// "10^(1/32) times the lower one (7.5% above it)"
std::string ratio_words(int steps) {
  char text[96];
  std::snprintf(text, sizeof text, "10^(1/%.0f) times the lower one (%.2g%% above it)", std::ldexp(1.0, steps),
                (bracket_ratio(steps) - 1) * 100);
  return text;
}

std::string range_start(const EscapeRange &range) {
  return range.from ? bracket_kilohms(range.from->low_ohms, range.from->high_ohms)
                    : "at " + kilohms(range.low_ohms) + ", the lowest point";
}

std::string range_end(const EscapeRange &range) {
  return range.to ? bracket_kilohms(range.to->low_ohms, range.to->high_ohms)
                  : "still at " + kilohms(range.high_ohms) + ", the highest point";
}

}  // namespace

nlohmann::json read_bridge_record(const std::string &run) {
  const std::string path = (fs::path(run) / "bridge.json").string();
  nlohmann::json record =
      read_json_file(path, "bridge record", "no bridge.json in " + run + "; run hrcells bridge there first");
  for (const char *key : {"cell", "corner", "command", "drivers", "band", "steps", "pairs"})
    if (!record.contains(key)) throw Error(path + " has no " + key);
  return record;
}

std::map<std::string, double> paper_rmax(const std::string &fixture) {
  toml::table doc;
  try {
    doc = toml::parse_file(fixture);
  } catch (const toml::parse_error &e) {
    throw Error("cannot read " + fixture + ": " + std::string(e.description()));
  }
  auto *rows = doc["row"].as_array();
  if (!rows || rows->empty()) throw Error(fixture + " has no [[row]] entries");
  std::map<std::string, double> rmax;
  for (auto &node : *rows) {
    auto *row = node.as_table();
    if (!row) throw Error(fixture + ": a [[row]] entry is not a table");
    for (const auto &[key, value] : *row)
      if (!std::set<std::string>{"row", "rmax_ohms", "single_output_rmax_ohms"}.count(std::string(key.str())))
        throw Error(fixture + ": a row has an unknown key " + std::string(key.str()));
    const auto name = (*row)["row"].value<std::string>();
    const auto ohms = (*row)["single_output_rmax_ohms"].value<double>() ? (*row)["single_output_rmax_ohms"].value<double>()
                                                                       : (*row)["rmax_ohms"].value<double>();
    if (!name || !ohms || !(*ohms > 0)) throw Error(fixture + ": a row lacks its name or a positive rmax_ohms");
    if (!rmax.emplace(*name, *ohms).second) throw Error(fixture + ": row " + *name + " is given twice");
  }
  return rmax;
}

std::string bridging_doc(const std::vector<std::string> &runs, const std::string &fixture) {
  if (runs.empty()) throw Error("bridging-doc needs at least one --run");

  DocRuns taken("bridging-doc");
  for (const auto &run : runs) taken.add_folder(run);
  std::vector<nlohmann::json> records;
  Resolution coarsest;
  for (const auto &run : runs) {
    records.push_back(read_bridge_record(run));
    const std::string where = (fs::path(run) / "bridge.json").string();
    const std::string subject =
        text_field(records.back(), "cell", where) + " at " + text_field(records.back(), "corner", where);
    taken.add_subject(subject, run);
    const Resolution resolution = resolution_field(records.back(), where);
    if (resolution.ratio > coarsest.ratio) coarsest = resolution;
  }

  const auto rmax = paper_rmax(fixture);
  std::ostringstream d;
  d << "<!-- Generated by hrcells bridging-doc from the records of hrcells bridge; do not edit. -->\n"
    << "# Resistive bridging\n\n"
    << "A resistor is placed between two nets of the extracted checker and swept from 1 Ohm to 1 MOhm, one point "
       "per decade. Wherever the class changes between two neighbouring resistances, the interval between them is "
       "bisected at its geometric midpoint, and a midpoint of a third class splits the interval in two. At each resistance the cell runs "
       "every input word for one clock period and is classified as for a transistor fault (doc/faults.md). The "
       "inputs and CLK are driven through sg13g2_inv_1 cells, because an ideal source would hold an input against "
       "any bridge to it. Every transistor terminal pair and every pair of inputs that lands on the same two nets "
       "is swept once, and the Table II rows it stands for are listed beside it.\n\n"
    << "Every change of class is given as a bracket, from the last resistance simulated in the class below to the "
       "first one in the class above. The bisection stops when the upper end is at most "
    << ratio_words(coarsest.steps) << ", which takes " << coarsest.steps
    << " steps from a decade. The threshold is the bracket where detection first stops. Above it the table gives "
       "the class of the first point that is not detected, and the brackets where a range of escaping resistances "
       "starts and ends, which is the dangerous case. Table II of \"TSC checkers for m-out-of-n codes under a "
       "realistic fault model\" (Section III.3) is set beside our figures for context only. Its checker was built "
       "in a 1 um process with inputs from larger inverters, and it counted a level as 0 or 1 where we count a "
       "read inside the sampling flop's band as unsafe, so our thresholds are expected to differ.\n";

  for (std::size_t r = 0; r < runs.size(); ++r) {
    const auto &record = records[r];
    const std::string path = (fs::path(runs[r]) / "bridge.json").string();
    const double ratio = resolution_field(record, path).ratio;
    d << "\n## " << record.at("cell").get<std::string>() << " at " << record.at("corner").get<std::string>() << "\n\n"
      << "Run: `" << text_field(record, "command", path) << "`, inputs through " << text_field(record, "drivers", path)
      << ".\n\n"
      << "| net pair | Table II rows | paper's Rmax | threshold | above it | escape starts | escape ends |\n"
      << "|---|---|---|---|---|---|---|\n";
    std::vector<std::string> notes;
    const auto &pairs = field(record, "pairs", path);
    if (!pairs.is_array()) throw Error(path + ": pairs is not a list");
    for (std::size_t i = 0; i < pairs.size(); ++i) {
      const auto &pair = pairs[i];
      const std::string where = path + " pairs[" + std::to_string(i) + "]";
      const std::string name = text_field(pair, "a", where) + " to " + text_field(pair, "b", where);
      std::string rows, paper;
      for (const auto &row : field(pair, "rows", where)) {
        if (!row.is_string()) throw Error(where + ": a row is not text");
        const std::string text = row.get<std::string>();
        rows += (rows.empty() ? "" : ", ") + text;
        auto found = rmax.find(text);
        paper += (paper.empty() ? "" : ", ") + (found == rmax.end() ? std::string("none") : kilohms(found->second));
      }
      if (rows.empty()) {
        rows = "inputs";
        paper = "none";
      }
      d << "| " << name << " | " << rows << " | " << paper << " | ";
      if (pair.contains("left_out")) {
        d << "left out | | | |\n";
        notes.push_back(name + " is left out: " + text_field(pair, "left_out", where) + ".");
        continue;
      }

      // edges and escape ranges
      std::vector<Edge> edges;
      const auto &edge_list = field(pair, "edges", where);
      if (!edge_list.is_array()) throw Error(where + ": edges is not a list");
      for (std::size_t e = 0; e < edge_list.size(); ++e)
        edges.push_back(edge_field(edge_list[e], where + " edges[" + std::to_string(e) + "]", ratio));
      std::vector<EscapeRange> escapes;
      const auto &escape_list = field(pair, "escapes", where);
      if (!escape_list.is_array()) throw Error(where + ": escapes is not a list");
      for (std::size_t e = 0; e < escape_list.size(); ++e) {
        const std::string at = where + " escapes[" + std::to_string(e) + "]";
        EscapeRange range;
        range.from = end_field(escape_list[e], "from", at, ratio);
        range.to = end_field(escape_list[e], "to", at, ratio);
        range.low_ohms = ohms_field(escape_list[e], "low_ohms", at);
        range.high_ohms = ohms_field(escape_list[e], "high_ohms", at);
        if ((range.from && range.from->above != FaultClass::escape) ||
            (range.to && range.to->below != FaultClass::escape))
          throw Error(at + ": an end is no edge of an escape range");
        escapes.push_back(range);
      }

      const std::string outcome = text_field(pair, "outcome", where);
      const auto &points = field(pair, "points", where);
      if (outcome == "threshold") {
        if (edges.empty() || edges.front().below != FaultClass::detected)
          throw Error(where + ": the outcome is a threshold, but the first edge does not start from detected");
        d << bracket_kilohms(edges.front().low_ohms, edges.front().high_ohms) << " | " << class_name(edges.front().above);
      } else if (outcome == "not detected at 1 Ohm") {
        if (!points.is_array() || points.empty()) throw Error(where + " has no points");
        d << outcome << " | " << text_field(points.at(0), "class", where + " points[0]") << " at 1 Ohm";
      } else if (outcome == "detected to the top") {
        d << outcome << " | ";
      } else {
        throw Error(where + ": outcome '" + outcome + "' is not one that hrcells bridge writes");
      }
      d << " | ";
      if (!escapes.empty()) d << range_start(escapes.front()) << " | " << range_end(escapes.front());
      else d << " | ";
      d << " |\n";

      for (std::size_t e = 1; e < escapes.size(); ++e)
        notes.push_back(name + " also escapes from " + range_start(escapes[e]) + " up to " + range_end(escapes[e]) + ".");
      const auto &monotonic = field(pair, "monotonic", where);
      if (!monotonic.is_boolean()) throw Error(where + ": monotonic is not true or false");
      if (!monotonic.get<bool>()) {
        std::string list;
        for (std::size_t e = 0; e < edges.size(); ++e)
          list += std::string(e == 0 ? "" : e + 1 == edges.size() ? " and " : ", ") + class_name(edges[e].below) +
                  " to " + class_name(edges[e].above) + " at " + bracket_kilohms(edges[e].low_ohms, edges[e].high_ohms);
        notes.push_back(name + " is not monotonic, because detection changes more than once along R. Its edges are " +
                        list + ".");
      }
    }
    if (!notes.empty()) {
      d << "\n";
      for (const auto &note : notes) d << "- " << note << "\n";
    }
  }
  return d.str();
}

}  // namespace hr
