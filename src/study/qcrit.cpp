#include "study/qcrit.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <nlohmann/json.hpp>
#include <ostream>
#include <set>
#include <sstream>

#include "cells/description.hpp"
#include "geom/gds.hpp"
#include "geom/geom.hpp"
#include "netlist/cdl.hpp"
#include "netlist/spice.hpp"
#include "sizing/sizing.hpp"
#include "spice/ngspice.hpp"
#include "study/measure.hpp"
#include "study/roles.hpp"
#include "study/subject.hpp"

namespace fs = std::filesystem;

namespace hr {

std::vector<CellState> cell_states(const std::vector<std::string> &inputs, int ratioed_inputs) {
  std::vector<CellState> states;
  if (ratioed_inputs > 0) {
    if (inputs.size() != static_cast<std::size_t>(ratioed_inputs) + 1)
      throw Error("a ratioed cell's states need its inputs and then its clock");
    for (int clk : {0, 1})
      for (int w = 0; w <= ratioed_inputs; ++w) {
        CellState s;
        s.name = "w" + std::to_string(w) + "_clk" + std::to_string(clk);
        s.text = "W=" + std::to_string(w) + " " + inputs.back() + "=" + std::to_string(clk);
        for (int i = 0; i < ratioed_inputs; ++i) s.levels.push_back(i < w);
        s.levels.push_back(clk == 1);
        states.push_back(s);
      }
    return states;
  }
  if (inputs.empty() || inputs.size() > 12) throw Error("a static cell's states need 1 to 12 inputs");
  for (std::size_t word = 0; word < (std::size_t(1) << inputs.size()); ++word) {
    CellState s;
    for (std::size_t i = 0; i < inputs.size(); ++i) {
      const bool one = (word >> (inputs.size() - 1 - i)) & 1;
      s.levels.push_back(one);
      s.name += one ? '1' : '0';
      s.text += (i ? " " : "") + inputs[i] + "=" + (one ? "1" : "0");
    }
    states.push_back(s);
  }
  return states;
}

OutputSwing full_swing(double vdd) { return {0.1 * vdd, 0.9 * vdd, "full swing"}; }

OutputSwing stated_swing(const Threshold &threshold) {
  return {threshold.swing_low, threshold.swing_high, "the stated swing"};
}

std::string level_fault(double level, bool value, const OutputSwing &swing) {
  if (value ? level >= swing.high : level <= swing.low) return "";
  std::ostringstream why;
  why << std::fixed << std::setprecision(3) << level << " V, where the function gives " << (value ? 1 : 0) << " and "
      << swing.name << " puts it " << (value ? "at or above " : "at or below ") << (value ? swing.high : swing.low)
      << " V";
  return why.str();
}

int least_strike(const std::vector<StrikeResult> &strikes, std::size_t criterion) {
  int best = -1;
  double best_charge = 0;
  for (std::size_t k = 0; k < strikes.size(); ++k) {
    const auto &c = strikes[k].criteria.at(criterion);
    if (c.outcome == ChargeSearch::Outcome::not_upset) continue;
    const double charge = c.outcome == ChargeSearch::Outcome::at_floor ? 0 : c.critical_c;
    if (best < 0 || charge < best_charge) {
      best = static_cast<int>(k);
      best_charge = charge;
    }
  }
  return best;
}

namespace {

// one node of the cell, as the bench reaches it
struct Node {
  std::string name;      // as the extracted netlist spells it
  std::string net;       // bench net: out, or xcell.NAME
  std::vector<std::string> diffusion;  // "n", "p"
};

// one strike as planned from the levels
struct Plan {
  std::size_t node = 0, state = 0;
  bool pull_up = false;
  bool output_high = false;
  double node_level = 0, output_level = 0;
  std::vector<double> edges;  // 50%, then the far band edge of a ratioed cell
};

struct Bench {
  Description description;
  ExtractedCell cell;
  Corner corner;
  std::string header, netlist, stdcell, dir, command;
  std::vector<std::string> inputs;  // bench order: inputs, then the clock of a ratioed cell
  std::string output;
  std::vector<Node> nodes;
  std::vector<CellState> states;
  Pulse pulse;
};

std::string bench_port(const Bench &b, const std::string &port) {
  if (std::find(b.inputs.begin(), b.inputs.end(), port) != b.inputs.end()) return "in_" + lowercase(port);
  if (port == b.output) return "out";
  const auto &info = b.description.port(port);
  if (info.direction == "power") return "vdd";
  if (info.direction == "ground") return "0";
  throw Error("cell " + b.cell.name + " has port " + port + " that the qcrit bench cannot drive");
}

// cell, loads, sources at their first state and one strike source per node
std::string circuit(const Bench &b, bool strikes) {
  std::ostringstream d;
  d << ".include \"" << b.header << "\"\n.include \"" << b.netlist << "\"\n";
  if (!b.stdcell.empty()) d << ".include \"" << b.stdcell << "\"\n";
  d << "Vdd vdd 0 " << b.corner.vdd << "\n";
  for (const auto &input : b.inputs) d << "Vin_" << lowercase(input) << " in_" << lowercase(input) << " 0 dc 0\n";
  d << "Xcell";
  for (const auto &port : b.cell.ports) d << " " << bench_port(b, port);
  d << " " << b.cell.name << "\n";

  // four inverter inputs, and the sampling flop's D input behind a ratioed cell
  for (int k = 1; k <= 4; ++k) d << "Xload_" << k << " load_" << k << " out vdd 0 sg13g2_inv_1\n";
  if (b.description.ratioed)
    d << sampler_lines("flop", "out", b.corner.vdd);
  if (strikes)
    for (std::size_t k = 0; k < b.nodes.size(); ++k) d << strike_source(std::to_string(k), b.nodes[k].net, b.pulse) << "\n";
  return d.str();
}

std::string state_lines(const Bench &b, const CellState &state) {
  std::ostringstream d;
  for (std::size_t i = 0; i < b.inputs.size(); ++i)
    d << "alter Vin_" << lowercase(b.inputs[i]) << " dc = " << (state.levels[i] ? b.corner.vdd : 0.0) << "\n";
  return d.str();
}

std::string levels_deck(const Bench &b) {
  std::ostringstream d;
  d << "* qcrit levels, " << b.cell.name << ", " << b.corner.name << "\n" << circuit(b, false) << ".control\nset num_threads=1\n";
  for (std::size_t s = 0; s < b.states.size(); ++s) {
    d << state_lines(b, b.states[s]) << "op\necho \"" << s << " $&v(out)";
    for (const auto &node : b.nodes) d << " $&v(" << node.net << ")";
    d << "\" >> levels.txt\ndestroy all\n";
  }
  d << ".endc\n.end\n";
  return d.str();
}

// the upset test of a criterion: the output's extreme past the edge, away from its level
std::string past(const Plan &p, const std::string &value, double edge) {
  return value + (p.output_high ? " < " : " > ") + deck_number(edge);
}

// One transient at charge q: its row "strike criterion run q extreme upset" goes to strikes.txt and
// the extreme stays in v. The row carries ngspice's own verdict against the criterion's edge, since
// the printed extreme has six digits and a search ends with extremes close to the edge. delivered
// also writes the source's charge over the transient to charge.txt.
std::string run_lines(const Bench &b, const Plan &p, std::size_t k, std::size_t criterion, bool delivered = false) {
  std::ostringstream d;
  const std::string source = "@istrike_" + std::to_string(p.node) + "[current]";
  d << "let amp = " << (p.pull_up ? "" : "-1 * ") << "q / " << deck_number(b.pulse.fall_s - b.pulse.rise_s) << "\n"
    << strike_alter(std::to_string(p.node), "$&amp", b.pulse) << "\n";
  if (delivered) d << "save all " << source << "\n";
  d << "tran 5p " << deck_number(b.pulse.stop_s()) << " 0 20p\n"
    << "meas tran extreme " << (p.output_high ? "min" : "max") << " v(out) from=" << deck_number(b.pulse.delay_s)
    << " to=" << deck_number(b.pulse.stop_s()) << "\n"
    << "let up = 0\nif " << past(p, "extreme", p.edges[criterion]) << "\nlet up = 1\nend\n"
    << "echo \"" << k << " " << criterion << " $&run $&q $&extreme $&up\" >> strikes.txt\n";
  if (delivered)
    d << "meas tran delivered integ " << source << " from=0 to=" << deck_number(b.pulse.stop_s()) << "\n"
      << "echo \"0 $&delivered\" >> charge.txt\n";
  d << "let v = extreme\nlet run = run + 1\ndestroy all\n";
  return d.str();
}

// The search of one criterion, as ChargeSearch runs it. top holds the extreme at the ceiling.
std::string search_lines(const Bench &b, const Plan &p, std::size_t k, std::size_t criterion, int steps, double floor_c,
                         const std::string &ceiling, bool keep_safe) {
  const double edge = p.edges[criterion];
  std::ostringstream d;
  d << "if " << past(p, "top", edge) << "\n";
  if (!keep_safe) d << "let lo = " << deck_number(floor_c) << "\nlet seen = 0\n";
  d << "let hi = " << ceiling << "\n";
  if (steps > 0) {
    d << "repeat " << steps << "\nlet q = sqrt(lo * hi)\n" << run_lines(b, p, k, criterion)
      << "if " << past(p, "v", edge) << "\nlet hi = q\nelse\nlet lo = q\nlet seen = 1\nend\nend\n";
  }
  d << "if seen = 0\nlet q = " << deck_number(floor_c) << "\n" << run_lines(b, p, k, criterion) << "end\nend\n";
  return d.str();
}

// With bounded, each node's least charge so far (best_N, 0 for none) is the ceiling of its next
// strike, and a node already upset at the floor is struck no more.
std::string strikes_deck(const Bench &b, const std::vector<Plan> &plans, int steps, double floor_c, double ceiling_c,
                         bool bounded) {
  std::ostringstream d;
  d << "* qcrit strikes, " << b.cell.name << ", " << b.corner.name << "\n" << circuit(b, true)
    << ".control\nset num_threads=1\n";
  // every vector the searches use lives in the constant plot, so destroy all keeps it
  d << "let q = 0\nlet amp = 0\nlet v = 0\nlet up = 0\nlet top = 0\nlet lo = 0\nlet hi = 0\nlet seen = 0\nlet run = 0\n"
    << "let qtop = " << deck_number(ceiling_c) << "\nlet skip = 0\n";
  if (bounded)
    for (std::size_t n = 0; n < b.nodes.size(); ++n) d << "let best_" << n << " = 0\n";
  for (std::size_t k = 0; k < plans.size(); ++k) {
    const Plan &p = plans[k];
    const Node &node = b.nodes[p.node];
    const std::string best = "best_" + std::to_string(p.node);
    d << "* strike " << k << ": " << node.name << " in " << b.states[p.state].text << ", pulled "
      << (p.pull_up ? "up" : "down") << "\n";
    if (bounded)
      d << "let skip = 0\nlet qtop = " << deck_number(ceiling_c) << "\nif " << best << " > 0\nif " << best << " > "
        << deck_number(floor_c) << "\nlet qtop = " << best << "\nelse\nlet skip = 1\nend\nend\nif skip = 0\n";
    d << state_lines(b, b.states[p.state]) << "let run = 0\nlet q = qtop\n"
      << run_lines(b, p, k, 0) << "let top = v\nlet lo = " << deck_number(floor_c) << "\nlet seen = 0\n";
    for (std::size_t c = 0; c < p.edges.size(); ++c) {
      // the far band lies past 50%, so the search keeps the charge found safe at 50%
      const bool keep = c > 0 && (p.output_high ? p.edges[c] <= p.edges[0] : p.edges[c] >= p.edges[0]);
      d << search_lines(b, p, k, c, steps, floor_c, "qtop", keep || c == 0);
    }
    if (bounded)
      d << "if " << past(p, "top", p.edges[0]) << "\nlet " << best << " = hi\nif seen = 0\nif " << past(p, "v", p.edges[0])
        << "\nlet " << best << " = " << deck_number(floor_c) << "\nend\nend\nend\nend\n";
    d << strike_alter(std::to_string(p.node), "0", b.pulse) << "\n";
  }
  d << ".endc\n.end\n";
  return d.str();
}

// rows of strikes.txt in the order the session wrote them
struct Row {
  std::size_t strike = 0, criterion = 0;
  int run = 0;
  double charge = 0, extreme = 0;
  bool upset = false;  // past the edge of the row's criterion, as ngspice judged it
};

class RowReader {
 public:
  RowReader(const std::string &path, std::string owner) : path_(path), owner_(std::move(owner)), in_(path) {
    if (!in_) throw Error(owner_ + ": cannot read " + path);
  }
  // the next row, which must belong to strike k and criterion c; where names them in errors
  Row next(std::size_t k, std::size_t c, int run, const std::string &where) {
    std::string line;
    while (std::getline(in_, line)) {
      ++number_;
      if (line.find_first_not_of(" \t\r") != std::string::npos) break;
      line.clear();
    }
    const std::string at = owner_ + ", " + where + ": " + path_ + ":" + std::to_string(number_);
    if (line.empty()) throw Error(at + ": the session stopped before run " + std::to_string(run));
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string w; words >> w;) fields.push_back(w);
    std::vector<double> values;
    for (const auto &f : fields)
      if (auto v = strict_number(f)) values.push_back(*v);
    if (fields.size() != 6 || values.size() != 6 || values[0] < 0 || values[1] < 0 || values[2] < 0 ||
        values[0] != std::floor(values[0]) || values[1] != std::floor(values[1]) || values[2] != std::floor(values[2]) ||
        (values[5] != 0 && values[5] != 1))
      throw Error(at + ": cannot read '" + line + "'");
    Row row{static_cast<std::size_t>(values[0]), static_cast<std::size_t>(values[1]), static_cast<int>(values[2]),
            values[3], values[4], values[5] == 1};
    if (row.strike != k || row.criterion != c || row.run != run)
      throw Error(at + ": '" + line + "' is not run " + std::to_string(run) + " of criterion " + std::to_string(c));
    return row;
  }
  void finish() {
    std::string line;
    while (std::getline(in_, line)) {
      ++number_;
      if (line.find_first_not_of(" \t\r") != std::string::npos)
        throw Error(owner_ + ": " + path_ + ":" + std::to_string(number_) + ": a row after the last strike, '" + line + "'");
    }
  }

 private:
  std::string path_, owner_;
  std::ifstream in_;
  int number_ = 0;
};

bool upset(const Plan &p, double extreme, double edge) { return p.output_high ? extreme < edge : extreme > edge; }

// ngspice prints the charge with six digits
bool same_charge(double printed, double wanted) { return std::abs(printed - wanted) <= 1e-5 * wanted; }

}  // namespace

int run_qcrit(const QcritOptions &o, std::ostream &out, std::ostream &err) {
  const auto started = std::chrono::steady_clock::now();
  if (o.steps < 0 || o.steps > 30) throw Error("--steps must lie from 0 to 30, not " + std::to_string(o.steps));
  if (!(o.floor_fc > 0) || !(o.ceiling_fc > o.floor_fc)) throw Error("the charge floor must lie above 0 and below the ceiling");
  if (const int needed = steps_for_resolution(o.floor_fc * 1e-15, o.ceiling_fc * 1e-15); !o.charge_given && o.steps < needed)
    throw Error("--steps " + std::to_string(o.steps) + " cannot bring a critical charge between " +
                charge_text(o.floor_fc * 1e-15) + " and " + charge_text(o.ceiling_fc * 1e-15) + " within the stated " +
                resolution_text() + " resolution; it takes " + std::to_string(needed) + " steps or more");
  if (o.charge_given && !(o.charge_fc > 0)) throw Error("--charge must be above 0 fC");
  if (o.charge_given && (o.node.empty() || o.state.empty())) throw Error("--charge needs the --node and --state it applies to");
  if (o.dir.empty()) throw Error("qcrit needs a run folder (--dir)");

  Bench b;
  b.corner = find_corner(read_corners(o.spec), o.corner);
  RunFolder folder(o.dir, true);
  b.dir = folder.path();
  SpiceKit kit{o.kit_root};
  b.header = kit.write_header(b.corner, b.dir);
  const auto ranges = read_device_ranges(o.devices);
  CompositionTag tag;
  if (!o.composition.empty()) tag = composition_tag(o.composition);
  const Subject subject =
      o.composition.empty()
          ? cell_subject(o.cells_dir, o.cell, o.netlist, "", ranges)
          : composition_subject(o.cells_dir, o.cell, o.composition, o.kit_netlists, b.dir, ranges);
  if (!o.composition.empty() && composition_tag(o.composition).sha256 != tag.sha256)
    throw Error(o.composition + " changed while qcrit read it");
  b.description = subject.description;
  b.netlist = subject.netlist;
  b.cell.name = subject.subckt;
  b.cell.ports = subject.ports;
  b.command = "hrcells qcrit --cell " + o.cell + " --corner " + o.corner +
              (subject.composition ? " --composition " + o.composition : " --netlist " + o.netlist);
  b.stdcell = kit.stdcell_spice();
  for (const auto &[cell, ports] : {std::pair{"sg13g2_inv_1", inverter_ports()}, std::pair{"sg13g2_dfrbp_1", flop_ports()}})
    check_bench_ports({b.header, b.netlist, b.stdcell}, cell, ports);
  b.inputs = subject.inputs;
  b.output = subject.output;

  // A composition's words are every word of its inputs, pruned below by the logic pass; our ratioed
  // cells' states go by weight and CLK.
  b.states = cell_states(b.inputs, subject.description.ratioed && !subject.composition ? subject.description.threshold.n : 0);
  std::vector<std::string> owners;
  for (const auto &node : diffusion_nodes(subject)) {
    b.nodes.push_back({node.name, node.net, node.diffusion});
    owners.push_back(node.instance);
  }

  // what was asked for
  std::vector<std::size_t> node_set, state_set;
  for (std::size_t k = 0; k < b.nodes.size(); ++k)
    if (o.node.empty() || lowercase(b.nodes[k].name) == lowercase(o.node)) node_set.push_back(k);
  for (std::size_t s = 0; s < b.states.size(); ++s)
    if (o.state.empty() || b.states[s].name == o.state) state_set.push_back(s);
  if (node_set.empty()) throw Error("cell " + o.cell + " has no diffusion node " + o.node);
  if (state_set.empty()) {
    std::string names;
    for (const auto &s : b.states) names += " " + s.name;
    throw Error("cell " + o.cell + " has no state " + o.state + "; its states are" + names);
  }

  // levels in every state, and the flop's band behind a ratioed cell
  const fs::path runs = fs::path(b.dir) / "runs";
  const int workers = workers_for(o.jobs);
  int sessions = 0, transients = 0;
  std::vector<Job> first{{"levels", levels_deck(b), {"levels.txt"}}};
  // The far band is a figure of our ratioed outputs, whose swing sits near it; a composition swings
  // rail to rail and is searched to 50% alone, though the flop stays in its load.
  const bool far_band = b.description.ratioed && !subject.composition;
  if (far_band) first.push_back(flop_job(kit, b.corner, "flop"));
  std::vector<JobResult> done;
  try {
    done = run_jobs(kit, first, runs.string(), workers);
  } catch (const JobError &e) {
    throw Error("qcrit " + o.cell + " " + b.corner.name + ", session " + e.job + ": " + e.what());
  }
  sessions += static_cast<int>(first.size());
  const auto levels = read_rows((fs::path(done[0].folder) / "levels.txt").string(), b.states.size(),
                                1 + b.nodes.size(), "qcrit levels of " + o.cell,
                                [&](std::size_t s) { return "state " + b.states[s].text; });
  Band band;
  if (far_band) {
    band = read_flop_band(done[1].folder);
    if (!(band.vil < b.corner.vdd / 2 && b.corner.vdd / 2 < band.vih))
      throw Error("qcrit " + o.cell + ": 50% of VDD lies outside the flop's band");
  }

  // the function in every state, at the output's swing and past the flop's band
  std::vector<OutputSwing> swings;
  if (far_band) {
    swings.push_back(stated_swing(b.description.threshold));
    swings.push_back({band.vil, band.vih, "the flop's band"});
  } else {
    swings.push_back(full_swing(b.corner.vdd));
  }
  for (std::size_t s = 0; s < b.states.size(); ++s) {
    std::map<std::string, bool> word;
    for (std::size_t i = 0; i < b.inputs.size(); ++i) word[b.inputs[i]] = b.states[s].levels[i];
    const bool value = subject.function.eval(word);
    for (const auto &swing : swings)
      if (const auto why = level_fault(levels[s][0], value, swing); !why.empty())
        throw Error("qcrit " + o.cell + " " + b.corner.name + ": output " + b.output + " of " + subject.name +
                    " is " + why + ", in state " + b.states[s].text + " (" + b.states[s].name + ")");
  }

  // R16: a node of a composition is struck only in words where flipping the net of its kit cell
  // reaches the output, and of those in the first word of each state of that kit cell's pins
  int words_observable = 0;
  std::set<std::pair<std::size_t, std::size_t>> struck;
  if (subject.composition) {
    std::map<std::string, std::set<std::vector<bool>>> seen;
    std::map<std::string, std::vector<std::size_t>> chosen;
    for (const auto &instance : subject.parts.instances)
      for (std::size_t w = 0; w < b.states.size(); ++w) {
        std::map<std::string, bool> word;
        for (std::size_t i = 0; i < b.inputs.size(); ++i) word[b.inputs[i]] = b.states[w].levels[i];
        if (!observable(subject.parts, instance.name, word)) continue;
        ++words_observable;
        const auto nets = evaluate(subject.parts, word);
        std::vector<bool> pins;
        for (const auto &pin : instance.pins)
          if (pin.first != instance.output) pins.push_back(nets.at(pin.second));
        if (seen[instance.name].insert(pins).second) chosen[instance.name].push_back(w);
      }
    for (std::size_t k = 0; k < b.nodes.size(); ++k)
      for (auto w : chosen[owners[k]]) struck.insert({k, w});
  }

  std::vector<Plan> plans;
  for (auto s : state_set)
    for (auto k : node_set) {
      if (subject.composition && !struck.count({k, s})) continue;
      Plan p;
      p.node = k;
      p.state = s;
      p.output_level = levels[s][0];
      p.node_level = levels[s][1 + k];
      p.output_high = p.output_level > b.corner.vdd / 2;
      p.pull_up = !(p.node_level > b.corner.vdd / 2);
      p.edges.push_back(b.corner.vdd / 2);
      if (far_band) p.edges.push_back(p.output_high ? band.vil : band.vih);
      plans.push_back(p);
    }
  if (plans.empty())
    throw Error(subject.name + ": no strike asked for can reach the output, by the logic of its kit cells");
  auto describe = [&](const Plan &p) {
    return "node " + b.nodes[p.node].name + " in state " + b.states[p.state].text + " (" + b.states[p.state].name +
           "), pulled " + (p.pull_up ? "up" : "down");
  };
  const std::vector<std::string> criterion_names = {"50%", "far band"};
  const double floor_c = o.floor_fc * 1e-15, ceiling_c = o.ceiling_fc * 1e-15;

  // one strike at one charge, as a plain transient
  if (o.charge_given) {
    const Plan &p = plans.at(0);
    std::ostringstream d;
    d << "* qcrit single strike, " << o.cell << ", " << b.corner.name << "\n" << circuit(b, true)
      << ".control\nset num_threads=1\nlet q = " << deck_number(o.charge_fc * 1e-15)
      << "\nlet amp = 0\nlet v = 0\nlet up = 0\nlet run = 0\n" << state_lines(b, b.states[p.state])
      << run_lines(b, p, 0, 0, true) << ".endc\n.end\n";
    std::vector<Job> single{{"single", d.str(), {"strikes.txt", "charge.txt"}}};
    try {
      done = run_jobs(kit, single, runs.string(), 1);
    } catch (const JobError &e) {
      throw Error("qcrit " + o.cell + ", " + describe(p) + ": " + e.what());
    }
    RowReader reader((fs::path(done[0].folder) / "strikes.txt").string(), "qcrit " + o.cell);
    const Row row = reader.next(0, 0, 0, describe(p));
    reader.finish();
    const double delivered = read_rows((fs::path(done[0].folder) / "charge.txt").string(), 1, 1,
                                       "qcrit " + o.cell, [&](std::size_t) { return describe(p); })[0][0];
    out << "strike " << describe(p) << ", " << charge_text(o.charge_fc * 1e-15) << ": output extreme "
        << std::fixed << std::setprecision(4) << row.extreme << " V\n";
    for (std::size_t c = 0; c < p.edges.size(); ++c)
      out << "upset_" << (c == 0 ? "50" : "band") << " = " << ((c == 0 ? row.upset : upset(p, row.extreme, p.edges[c])) ? 1 : 0)
          << "\n";
    out << "extreme_v = " << row.extreme << "\ndelivered_fc = " << delivered * 1e15 << "\n";
    folder.commit();
    return 0;
  }

  // the searches, in one session
  // A composition's node keeps its least charge alone: each later state of the node is run first
  // at the least found so far, and searched below it only when that upsets.
  const bool bounded = subject.composition;
  std::vector<Job> strikes{{"strikes", strikes_deck(b, plans, o.steps, floor_c, ceiling_c, bounded), {"strikes.txt"}}};
  try {
    done = run_jobs(kit, strikes, runs.string(), 1);
  } catch (const JobError &e) {
    throw Error("qcrit " + o.cell + " " + b.corner.name + ", strike session: " + e.what());
  }
  ++sessions;

  // replay every search on the rows, so the record holds what the session did
  RowReader reader((fs::path(done[0].folder) / "strikes.txt").string(), "qcrit " + o.cell + " " + b.corner.name);
  std::vector<StrikeResult> results;
  nlohmann::json strike_list = nlohmann::json::array();
  std::vector<double> node_best(b.nodes.size(), 0);
  int above_least = 0, skipped = 0;
  for (std::size_t k = 0; k < plans.size(); ++k) {
    const Plan &p = plans[k];
    StrikeResult result{b.nodes[p.node].name, b.states[p.state].name, {}};
    double top_c = ceiling_c;
    bool capped = false;
    if (bounded && node_best[p.node] > 0) {
      if (!(node_best[p.node] > floor_c)) {
        // the node is upset at the floor already, so no state of it can have less
        ++skipped;
        result.criteria.push_back({criterion_names[0], p.edges[0], ChargeSearch::Outcome::not_upset, 0, 0});
        results.push_back(result);
        strike_list.push_back({{"node", result.node},
                               {"state", result.state},
                               {"state_text", b.states[p.state].text},
                               {"polarity", p.pull_up ? "up" : "down"},
                               {"node_level_v", p.node_level},
                               {"output_level_v", p.output_level},
                               {"criteria", nlohmann::json::array({{{"name", criterion_names[0]},
                                                                    {"edge_v", p.edges[0]},
                                                                    {"outcome", not_struck_outcome},
                                                                    {"runs", 0}}})}});
        continue;
      }
      top_c = node_best[p.node];
      capped = true;
    }
    nlohmann::json entry = {{"node", result.node},
                            {"state", result.state},
                            {"state_text", b.states[p.state].text},
                            {"polarity", p.pull_up ? "up" : "down"},
                            {"node_level_v", p.node_level},
                            {"output_level_v", p.output_level},
                            {"criteria", nlohmann::json::array()}};
    int run = 0;
    auto read = [&](std::size_t c, double charge) {
      const Row row = reader.next(k, c, run, describe(p) + ", " + criterion_names[c]);
      if (!same_charge(row.charge, charge))
        throw Error("qcrit " + o.cell + ", " + describe(p) + ": run " + std::to_string(run) + " simulated " +
                    charge_text(row.charge) + " where the search asked for " + charge_text(charge));
      ++run;
      return row;
    };
    const Row top = read(0, top_c);
    std::vector<ChargeSearch> searches;
    for (std::size_t c = 0; c < p.edges.size(); ++c) {
      const Upset at_ceiling = (c == 0 ? top.upset : upset(p, top.extreme, p.edges[c])) ? Upset::yes : Upset::no;
      const bool keep = c > 0 && (p.output_high ? p.edges[c] <= p.edges[0] : p.edges[c] >= p.edges[0]) &&
                        searches[0].safe_seen();
      ChargeSearch search(floor_c, top_c, o.steps, keep ? searches[0].safe() : 0, at_ceiling);
      nlohmann::json points = nlohmann::json::array();
      points.push_back({{"charge_fc", top.charge * 1e15}, {"extreme_v", top.extreme}});
      while (!search.done()) {
        const double charge = search.next();
        const Row row = read(c, charge);
        search.update(charge, row.upset);
        points.push_back({{"charge_fc", charge * 1e15}, {"extreme_v", row.extreme}});
      }
      StrikeCriterion criterion{criterion_names[c], p.edges[c], search.outcome(), 0, search.runs() + (c == 0 ? 1 : 0)};
      if (criterion.outcome == ChargeSearch::Outcome::critical) criterion.critical_c = search.critical();
      const bool above = capped && criterion.outcome == ChargeSearch::Outcome::not_upset;
      nlohmann::json record = {{"name", criterion.name},
                               {"edge_v", criterion.edge_v},
                               {"outcome", above ? std::string(above_least_outcome) : outcome_name(criterion.outcome)},
                               {"runs", criterion.runs},
                               {"points", points}};
      if (capped) record["ceiling_fc"] = top_c * 1e15;
      if (criterion.outcome == ChargeSearch::Outcome::critical) record["critical_fc"] = criterion.critical_c * 1e15;
      if (above) ++above_least;
      if (bounded && c == 0 && criterion.outcome == ChargeSearch::Outcome::critical) node_best[p.node] = criterion.critical_c;
      if (bounded && c == 0 && criterion.outcome == ChargeSearch::Outcome::at_floor) node_best[p.node] = floor_c;
      entry["criteria"].push_back(record);
      result.criteria.push_back(criterion);
      searches.push_back(search);
    }
    transients += run;
    results.push_back(result);
    strike_list.push_back(entry);
  }
  reader.finish();

  // least charge of each node over its states, and of the cell
  nlohmann::json least = nlohmann::json::array();
  auto least_entry = [&](const std::vector<std::size_t> &indices, const std::string &node) {
    std::vector<StrikeResult> subset;
    for (auto k : indices) subset.push_back(results[k]);
    nlohmann::json entry = {{"node", node}};
    for (std::size_t c = 0; c < criterion_names.size() && c < subset.at(0).criteria.size(); ++c) {
      const int best = least_strike(subset, c);
      const std::string key = c == 0 ? "half" : "far_band";
      if (best < 0) {
        entry[key] = {{"outcome", "not upset"}};
        continue;
      }
      const auto &criterion = subset[best].criteria[c];
      entry[key] = {{"outcome", outcome_name(criterion.outcome)}, {"node", subset[best].node}, {"state", subset[best].state}};
      if (criterion.outcome == ChargeSearch::Outcome::critical) entry[key]["critical_fc"] = criterion.critical_c * 1e15;
    }
    return entry;
  };
  for (auto k : node_set) {
    std::vector<std::size_t> indices;
    for (std::size_t i = 0; i < plans.size(); ++i)
      if (plans[i].node == k) indices.push_back(i);
    least.push_back(least_entry(indices, b.nodes[k].name));
  }
  std::vector<std::size_t> every(plans.size());
  for (std::size_t i = 0; i < every.size(); ++i) every[i] = i;
  const nlohmann::json cell_least = least_entry(every, "");

  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  nlohmann::json record = {{"generator", "hrcells qcrit"},
                           {"cell", o.cell},
                           {"subject", subject.composition ? "composition" : "cell"},
                           {"name", subject.name},
                           {"corner", b.corner.name},
                           {"command", b.command},
                           {"vdd", b.corner.vdd},
                           {"output", b.output},
                           {"ratioed", far_band},
                           {"pulse", {{"rise_ps", b.pulse.rise_s * 1e12}, {"fall_ps", b.pulse.fall_s * 1e12},
                                      {"delay_ps", b.pulse.delay_s * 1e12}}},
                           {"load", b.description.ratioed ? "four sg13g2_inv_1 inputs and one sg13g2_dfrbp_1 D input"
                                                          : "four sg13g2_inv_1 inputs"},
                           {"floor_fc", o.floor_fc},
                           {"ceiling_fc", o.ceiling_fc},
                           {"steps", o.steps},
                           {"nodes", nlohmann::json::array()},
                           {"states", nlohmann::json::array()},
                           {"strikes", strike_list},
                           {"least", least},
                           {"cell_least", cell_least},
                           {"sessions", sessions},
                           {"transients", transients}};
  if (far_band) record["band"] = {{"vil", band.vil}, {"vih", band.vih}};
  if (subject.composition) {
    record["composition"] = {{"file", tag.file}, {"cells", tag.cells}, {"sha256", tag.sha256}};
    record["words_observable"] = words_observable;
    record["strikes_unpruned"] = node_set.size() * state_set.size();
    record["strikes_above_least"] = above_least;
    record["strikes_not_struck"] = skipped;
  }
  for (const auto &node : b.nodes) record["nodes"].push_back({{"name", node.name}, {"diffusion", node.diffusion}});
  for (const auto &state : b.states) record["states"].push_back({{"name", state.name}, {"text", state.text}});
  write_file_atomic((fs::path(b.dir) / "qcrit.json").string(), record.dump(1) + "\n");
  folder.commit();

  // lines
  err << "qcrit " << o.cell << " " << b.corner.name << ": pulse rise " << b.pulse.rise_s * 1e12 << " ps, fall "
      << b.pulse.fall_s * 1e12 << " ps, charge from " << charge_text(floor_c) << " to " << charge_text(ceiling_c) << " in "
      << o.steps << " steps\n";
  for (std::size_t k = 0; k < results.size(); ++k) {
    err << "  " << std::left << std::setw(44) << describe(plans[k]);
    for (const auto &c : results[k].criteria)
      err << "  " << c.name << " "
          << (c.outcome == ChargeSearch::Outcome::critical ? charge_text(c.critical_c) : outcome_name(c.outcome));
    err << "\n";
  }
  for (const auto &entry : least) {
    out << "node " << entry["node"].get<std::string>();
    for (const auto &key : {"half", "far_band"}) {
      if (!entry.contains(key)) continue;
      const auto &l = entry[key];
      out << (std::string(key) == "half" ? "  50% " : "  far band ");
      if (l.contains("critical_fc"))
        out << charge_text(l["critical_fc"].get<double>() * 1e-15) << " in " << l["state"].get<std::string>();
      else
        out << l["outcome"].get<std::string>();
    }
    out << "\n";
  }
  if (subject.composition)
    out << "strikes_unpruned = " << node_set.size() * state_set.size() << "\nstrikes_above_least = " << above_least
        << "\nstrikes_not_struck = " << skipped << "\n";
  out << std::fixed << std::setprecision(1) << "strikes = " << plans.size() << "\nsessions = " << sessions
      << "\ntransients = " << transients << "\nseconds = " << seconds << "\n";
  return 0;
}

}  // namespace hr
