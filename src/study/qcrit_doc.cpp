#include "study/qcrit_doc.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <sstream>

#include "geom/geom.hpp"
#include "geom/rules.hpp"
#include "study/doc_runs.hpp"
#include "study/strike.hpp"

namespace fs = std::filesystem;

namespace hr {

namespace {

std::string fc(double charge_fc) { return charge_text(charge_fc * 1e-15); }

// a field that must be there, named with its file in the error
const nlohmann::json &field(const nlohmann::json &record, const std::string &key, const std::string &path) {
  if (!record.is_object() || !record.contains(key)) throw Error(path + " has no " + key);
  return record.at(key);
}

template <typename T>
T get(const nlohmann::json &record, const std::string &key, const std::string &path) {
  try {
    return field(record, key, path).get<T>();
  } catch (const nlohmann::json::exception &) {
    throw Error(path + ": " + key + " is not what hrcells writes there");
  }
}

struct Run {
  std::string path;
  nlohmann::json record;
};

Run read_run(const std::string &folder) {
  const std::string path = (fs::path(folder) / "qcrit.json").string();
  Run run{path, read_json_file(path, "qcrit record", "no qcrit.json in " + folder + "; run hrcells qcrit there first")};
  if (get<std::string>(run.record, "generator", path) != "hrcells qcrit")
    throw Error(path + " was not written by hrcells qcrit");
  for (const char *key : {"cell", "corner", "command", "pulse", "load", "floor_fc", "ceiling_fc", "steps", "nodes",
                          "strikes", "least", "cell_least", "sessions", "transients", "ratioed"})
    field(run.record, key, path);
  for (const auto &strike : run.record.at("strikes")) {
    for (const char *key : {"node", "state", "state_text", "polarity", "criteria"}) field(strike, key, path);
    for (const auto &c : strike.at("criteria")) {
      const auto outcome = get<std::string>(c, "outcome", path);
      if (outcome != "critical" && outcome != "not upset" && outcome != "upset at the floor" &&
          outcome != above_least_outcome && outcome != not_struck_outcome)
        throw Error(path + ": outcome '" + outcome + "' is not one that hrcells qcrit writes");
      if (outcome == above_least_outcome && !(get<double>(c, "ceiling_fc", path) > 0))
        throw Error(path + ": a strike above the node's least gives no ceiling above 0");
      if (outcome == "critical" && !(get<double>(c, "critical_fc", path) > 0))
        throw Error(path + ": a critical charge is not above 0");
      get<std::string>(c, "name", path);
    }
  }
  return run;
}

// a criterion's result as a table cell
std::string result_text(const nlohmann::json &criterion, const std::string &path) {
  const auto outcome = get<std::string>(criterion, "outcome", path);
  if (outcome == "critical") return fc(get<double>(criterion, "critical_fc", path));
  return outcome;
}

const nlohmann::json *find_criterion(const nlohmann::json &strike, const std::string &name) {
  for (const auto &c : strike.at("criteria"))
    if (c.at("name") == name) return &c;
  return nullptr;
}

// with_node names the node as well as the state
std::string least_text(const nlohmann::json &least, const std::string &path, bool with_node = false) {
  if (!least.contains("critical_fc")) return get<std::string>(least, "outcome", path);
  return fc(least.at("critical_fc").get<double>()) + ", " +
         (with_node ? get<std::string>(least, "node", path) + " in " : std::string("in ")) +
         get<std::string>(least, "state", path);
}

// a strike that no diffusion of the node collects cannot come from a particle
std::string collected(const nlohmann::json &strike, const std::map<std::string, std::string> &kinds,
                      const std::string &path) {
  const bool up = get<std::string>(strike, "polarity", path) == "up";
  const auto found = kinds.find(get<std::string>(strike, "node", path));
  if (found == kinds.end()) throw Error(path + ": node " + strike.at("node").get<std::string>() + " is not among its nodes");
  const std::string wanted = up ? "p" : "n";
  if (found->second.find(wanted) != std::string::npos) return "";
  return " (no " + wanted + " diffusion)";
}

}  // namespace

nlohmann::json read_qcrit_record(const std::string &run) { return read_run(run).record; }

std::map<std::string, std::set<std::string>> sensitive_states(const nlohmann::json &record) {
  std::map<std::string, std::set<std::string>> sensitive;
  for (const auto &strike : record.at("strikes")) {
    const auto *half = find_criterion(strike, "50%");
    if (!half) throw Error("a strike of " + record.at("cell").get<std::string>() + " has no 50% criterion");
    // a bounded strike of a composition says nothing of the charges up to the ceiling
    if (half->at("outcome") == "critical" || half->at("outcome") == "upset at the floor")
      sensitive[strike.at("node").get<std::string>()].insert(strike.at("state").get<std::string>());
  }
  return sensitive;
}

std::set<std::string> both_sensitive(const std::map<std::string, std::set<std::string>> &sensitive,
                                     const std::string &a, const std::string &b) {
  std::set<std::string> both;
  auto x = sensitive.find(a), y = sensitive.find(b);
  if (x == sensitive.end() || y == sensitive.end()) return both;
  std::set_intersection(x->second.begin(), x->second.end(), y->second.begin(), y->second.end(),
                        std::inserter(both, both.begin()));
  return both;
}

std::string qcrit_doc(const std::vector<std::string> &run_folders, const std::vector<std::string> &spacing_files) {
  if (run_folders.empty()) throw Error("qcrit-doc needs at least one --run");
  std::vector<Run> runs;
  DocRuns taken("qcrit-doc");
  for (const auto &folder : run_folders) taken.add_folder(folder);
  for (const auto &folder : run_folders) {
    runs.push_back(read_run(folder));
    const auto &r = runs.back().record;
    taken.add_subject(get<std::string>(r, "cell", runs.back().path) + " at " +
                          get<std::string>(r, "corner", runs.back().path) +
                          (r.value("subject", "cell") == "composition" ? ", composition" : ""),
                      folder);
  }
  std::map<std::string, Run> spacing;
  for (const auto &path : spacing_files) {
    Run s{path, read_json_file(path, "spacing record", "no spacing record " + path + "; run hrcells spacing first")};
    if (get<std::string>(s.record, "generator", path) != "hrcells spacing")
      throw Error(path + " was not written by hrcells spacing");
    for (const char *key : {"cell", "command", "nets", "pairs"}) field(s.record, key, path);
    const auto cell = get<std::string>(s.record, "cell", path);
    if (!spacing.emplace(cell, s).second) throw Error("two spacing records of " + cell);
  }

  // cells in the order of their first run
  std::vector<std::string> cells;
  for (const auto &run : runs) {
    const auto cell = get<std::string>(run.record, "cell", run.path);
    if (std::find(cells.begin(), cells.end(), cell) == cells.end()) cells.push_back(cell);
    if (!spacing.count(cell)) throw Error("no spacing record of " + cell + " among the --spacing files");
  }
  for (const auto &[cell, s] : spacing)
    if (std::find(cells.begin(), cells.end(), cell) == cells.end())
      throw Error(s.path + " is the spacing of " + cell + ", which has no qcrit run");

  const auto &first = runs[0].record;
  const auto &pulse = field(first, "pulse", runs[0].path);
  for (const auto &run : runs)
    if (run.record.at("pulse") != pulse || run.record.at("floor_fc") != first.at("floor_fc") ||
        run.record.at("ceiling_fc") != first.at("ceiling_fc") || run.record.at("steps") != first.at("steps"))
      throw Error(run.path + " has another pulse or search than " + runs[0].path + ", so one document cannot hold both");
  const double rise = get<double>(pulse, "rise_ps", runs[0].path), fall = get<double>(pulse, "fall_ps", runs[0].path);
  const double delay = get<double>(pulse, "delay_ps", runs[0].path);
  const double floor_fc = get<double>(first, "floor_fc", runs[0].path), ceiling_fc = get<double>(first, "ceiling_fc", runs[0].path);
  const int steps = get<int>(first, "steps", runs[0].path);
  char resolution[32];
  std::snprintf(resolution, sizeof resolution, "%.2g%%", (std::pow(ceiling_fc / floor_fc, 1.0 / std::pow(2.0, steps)) - 1) * 100);

  std::ostringstream d;
  d << "<!-- Generated by hrcells qcrit-doc from the records of hrcells qcrit and hrcells spacing; do not edit. -->\n"
    << "# Critical charge and sensitive-node spacing\n\n"
    << "A particle strike is modelled as a double-exponential current pulse into one node of the extracted cell, "
       "with a rise time constant of " << rise << " ps and a fall time constant of " << fall << " ps (the defaults "
       "of ngspice's seegen code model). It starts " << delay << " ps into the transient and the transient runs six "
       "fall constants past it. The cell is held in one state by ideal sources at its inputs and drives four "
       "sg13g2_inv_1 inputs. A ratioed cell also drives the D input of sg13g2_dfrbp_1 with its master transparent, "
       "as the sampling flop sees it in the block.\n\n"
    << "Every node that owns a diffusion, other than the supplies, is struck in every state the cell can hold. For "
       "hr_maj3_x1 that is every input word. The threshold stage is symmetric in its inputs, so a ratioed cell's "
       "states are its input weights W (X1 to XW high) with CLK low and high. Each node is struck only in the "
       "polarity that moves it away from its level at the operating point. A pull-down strike is what an n "
       "diffusion collects and a pull-up strike what a p diffusion collects. A strike that no diffusion of the "
       "node collects is marked, because no particle can deliver it, but it is kept in the least charge.\n\n"
    << "The critical charge is the least charge that carries the output past 50% of VDD. It is found by bisection "
       "in log charge between " << fc(floor_fc) << " and " << fc(ceiling_fc) << ", with " << steps
    << " steps after a run at the ceiling, so each charge is known to within " << resolution
    << ". A strike that the ceiling does not carry past the edge is listed as not upset. Behind a ratioed cell "
       "the flop reads the band between VIL and VIH of its D input and not 50%, so the far-band charge beside it "
       "carries the output past the far edge of that band (VIL for a high output, VIH for a low one). Each search "
       "runs inside one ngspice session per cell and corner, after one session that finds the levels of every "
       "state and, for a ratioed cell, one that measures the flop's band.\n\n"
    << "The spacing is the least edge-to-edge distance between the diffusions of two nets, measured on the drawn "
       "cell. Two nodes that are both sensitive in one state are the pairs a single particle must not reach "
       "together, so those states are listed beside their distance.\n\n"
    << "## Summary\n\n"
    << "| cell | corner | least charge to 50% | least far-band charge | strikes | transients | sessions |\n"
    << "|---|---|---|---|---|---|---|\n";
  for (const auto &run : runs) {
    const auto &r = run.record;
    const auto &least = field(r, "cell_least", run.path);
    std::string half = least_text(field(least, "half", run.path), run.path, true);
    std::string far = least.contains("far_band") ? least_text(least.at("far_band"), run.path, true) : "(full swing)";
    d << "| " << r.at("cell").get<std::string>() << " | " << r.at("corner").get<std::string>() << " | " << half
      << " | " << far << " | " << r.at("strikes").size() << " | " << get<int>(r, "transients", run.path) << " | "
      << get<int>(r, "sessions", run.path) << " |\n";
  }

  for (const auto &cell : cells) {
    d << "\n## " << cell << "\n";
    std::vector<const Run *> of_cell;
    for (const auto &run : runs)
      if (run.record.at("cell") == cell) of_cell.push_back(&run);
    for (const Run *run : of_cell) {
      const auto &r = run->record;
      const bool ratioed = get<bool>(r, "ratioed", run->path);
      std::map<std::string, std::string> kinds;
      for (const auto &node : r.at("nodes")) {
        std::string text;
        for (const auto &k : field(node, "diffusion", run->path)) text += (text.empty() ? "" : " and ") + k.get<std::string>();
        kinds[get<std::string>(node, "name", run->path)] = text;
      }
      d << "\n### " << r.at("corner").get<std::string>() << "\n\n"
        << "Run: `" << r.at("command").get<std::string>() << "` in `make study`, " << r.at("strikes").size()
        << " strikes and " << get<int>(r, "transients", run->path) << " transients in " << get<int>(r, "sessions", run->path)
        << " sessions. Load: " << get<std::string>(r, "load", run->path) << ".";
      if (ratioed) {
        const auto &band = field(r, "band", run->path);
        d << " The flop's band is " << volts_text(get<double>(band, "vil", run->path)) << " to "
          << volts_text(get<double>(band, "vih", run->path)) << ".";
      }
      d << "\n\n| node | diffusion | least charge to 50% |" << (ratioed ? " least far-band charge |" : "") << "\n|---|---|---|"
        << (ratioed ? "---|" : "") << "\n";
      for (const auto &least : r.at("least")) {
        const auto node = get<std::string>(least, "node", run->path);
        d << "| " << node << " | " << kinds[node] << " | " << least_text(field(least, "half", run->path), run->path) << " |";
        if (ratioed) d << " " << least_text(field(least, "far_band", run->path), run->path) << " |";
        d << "\n";
      }
      d << "\n| node | state | node level | output level | strike | critical charge, 50% |"
        << (ratioed ? " far-band charge |" : "") << "\n|---|---|---|---|---|---|" << (ratioed ? "---|" : "") << "\n";
      for (const auto &strike : r.at("strikes")) {
        const auto *half = find_criterion(strike, "50%");
        if (!half) throw Error(run->path + ": a strike has no 50% criterion");
        d << "| " << strike.at("node").get<std::string>() << " | " << strike.at("state_text").get<std::string>() << " | "
          << volts_text(get<double>(strike, "node_level_v", run->path)) << " | "
          << volts_text(get<double>(strike, "output_level_v", run->path)) << " | pulls "
          << strike.at("polarity").get<std::string>() << collected(strike, kinds, run->path) << " | "
          << result_text(*half, run->path) << " |";
        if (ratioed) {
          const auto *far = find_criterion(strike, "far band");
          if (!far) throw Error(run->path + ": a strike of a ratioed cell has no far-band criterion");
          d << " " << result_text(*far, run->path) << " |";
        }
        d << "\n";
      }
    }

    // spacing, with the states in which both nets are sensitive at each corner
    const Run &s = spacing.at(cell);
    d << "\n### Spacing\n\nRun: `" << get<std::string>(s.record, "command", s.path) << "` in `make study`.\n\n"
      << "| nets | distance | both sensitive in |\n|---|---|---|\n";
    for (const auto &pair : s.record.at("pairs")) {
      const auto a = get<std::string>(pair, "a", s.path), b = get<std::string>(pair, "b", s.path);
      char distance[32];
      std::snprintf(distance, sizeof distance, "%.3f um", get<double>(pair, "distance_um", s.path));
      bool struck_a = false, struck_b = false;
      for (const Run *run : of_cell)
        for (const auto &node : run->record.at("nodes")) {
          struck_a = struck_a || node.at("name") == a;
          struck_b = struck_b || node.at("name") == b;
        }
      std::string states;
      if (!struck_a && !struck_b) states = "not struck (supplies)";
      else if (!struck_a || !struck_b) states = "not struck (" + (struck_a ? b : a) + " is a supply)";
      for (const Run *run : of_cell) {
        const auto both = both_sensitive(sensitive_states(run->record), a, b);
        if (both.empty()) continue;
        std::string list;
        for (const auto &state : both) list += (list.empty() ? "" : ", ") + state;
        states += (states.empty() ? "" : "; ") + run->record.at("corner").get<std::string>() + ": " + list;
      }
      d << "| " << a << " and " << b << " | " << distance << " | " << (states.empty() ? "none" : states) << " |\n";
    }
  }
  return d.str();
}

}  // namespace hr
