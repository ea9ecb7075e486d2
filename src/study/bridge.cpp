#include "study/bridge.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <map>
#include <nlohmann/json.hpp>
#include <ostream>
#include <sstream>

#include "geom/gds.hpp"
#include "geom/geom.hpp"
#include "netlist/spice.hpp"
#include "spice/ngspice.hpp"

namespace fs = std::filesystem;

namespace hr {

namespace {

std::string pair_text(const NetPair &pair) { return pair.a + " to " + pair.b; }

// one simulated point: the pair's index and its resistance
struct RunPoint {
  std::size_t pair = 0;
  double ohms = 0;
};

struct Session {
  std::vector<std::size_t> pairs;  // bridges in the deck
  std::vector<RunPoint> points;       // one run each
};

// sessions of one round: the points split over the workers by pair, so each deck holds few bridges
std::vector<Session> split(const std::vector<RunPoint> &points, int workers) {
  std::vector<std::size_t> pairs;
  for (const auto &p : points)
    if (std::find(pairs.begin(), pairs.end(), p.pair) == pairs.end()) pairs.push_back(p.pair);
  const std::size_t count = std::min<std::size_t>(std::max(workers, 1), pairs.size());
  std::vector<Session> sessions(count);
  for (std::size_t i = 0; i < pairs.size(); ++i) sessions[i % count].pairs.push_back(pairs[i]);
  for (auto &session : sessions)
    for (const auto &p : points)
      if (std::find(session.pairs.begin(), session.pairs.end(), p.pair) != session.pairs.end())
        session.points.push_back(p);
  return sessions;
}

nlohmann::json edge_record(const Edge &edge) {
  return {{"below", class_name(edge.below)}, {"above", class_name(edge.above)}, {"low_ohms", edge.low_ohms},
          {"high_ohms", edge.high_ohms}};
}

}  // namespace

std::vector<NetPair> bridge_pairs(const CheckerBench &bench) {
  const Threshold &th = bench.description.threshold;
  const Module &module = bench.roles.modules.at(0);
  std::vector<std::string> order = bench.cell.ports;
  auto rank = [&](const std::string &net) {
    for (std::size_t i = 0; i < order.size(); ++i)
      if (lowercase(order[i]) == lowercase(net)) return i;
    throw Error("cell " + bench.cell.name + ": net " + net + " is no port, so no bridge can reach it on the bench");
  };
  std::vector<NetPair> pairs;
  auto add = [&](std::string a, std::string b, const std::string &site, const std::string &row) {
    if (rank(a) > rank(b)) std::swap(a, b);
    a = order[rank(a)];
    b = order[rank(b)];
    if (a == b) throw Error("cell " + bench.cell.name + ": " + site + " has both terminals on " + a);
    auto found = std::find_if(pairs.begin(), pairs.end(), [&](const NetPair &p) { return p.a == a && p.b == b; });
    if (found == pairs.end()) {
      pairs.push_back({a, b, {}, {}, ""});
      found = pairs.end() - 1;
    }
    found->sites.push_back(site);
    if (!row.empty() && std::find(found->rows.begin(), found->rows.end(), row) == found->rows.end())
      found->rows.push_back(row);
  };

  // the drain is the diffusion on the output, the source the other one
  auto terminals = [&](const std::string &role, const std::string &table_role, std::size_t index) {
    const Transistor &t = bench.cell.transistors.at(index);
    const bool drain_first = lowercase(t.drain) == lowercase(th.output);
    const std::string drain = drain_first ? t.drain : t.source, source = drain_first ? t.source : t.drain;
    add(drain, source, role + " drain-source", table_role + " drain-source");
    add(t.gate, drain, role + " gate-drain", table_role + " gate-drain");
    add(t.gate, source, role + " gate-source", table_role + " gate-source");
  };
  for (std::size_t i = 0; i < module.inputs.size(); ++i) terminals("nm" + std::to_string(i + 1), "nm", module.inputs[i].at(0));
  terminals("pmm", "pmm", module.pmm.at(0));
  terminals("pm1", "pm1", module.pm1.at(0));

  std::vector<std::string> inputs = th.inputs;
  inputs.push_back(th.clock);
  for (std::size_t i = 0; i < inputs.size(); ++i)
    for (std::size_t j = i + 1; j < inputs.size(); ++j) add(inputs[i], inputs[j], "inputs " + inputs[i] + " and " + inputs[j], "");

  for (auto &pair : pairs) {
    const bool a_supply = bench.description.port(pair.a).direction == "power" ||
                          bench.description.port(pair.a).direction == "ground";
    const bool b_supply = bench.description.port(pair.b).direction == "power" ||
                          bench.description.port(pair.b).direction == "ground";
    if (a_supply && b_supply) pair.left_out = "a short between the supplies, which no checker can flag";
  }
  return pairs;
}

int run_bridge(const BridgeOptions &o, std::ostream &out, std::ostream &err) {
  const auto started = std::chrono::steady_clock::now();
  if (o.steps < resolution_steps || o.steps > most_steps)
    throw Error("--steps must lie from " + std::to_string(resolution_steps) + " to " + std::to_string(most_steps) +
                ", not " + std::to_string(o.steps) + ", because fewer than " + std::to_string(resolution_steps) +
                " leave the edges coarser than the resolution of " + resolution_text(resolution_steps));
  const bool single = o.ohms_given || o.ohms != 0;
  if (single && !(o.ohms > 0)) throw Error("--ohms must be above 0");
  if (single && o.pair.empty()) throw Error("--ohms needs the --pair it applies to");
  CheckerBench bench = prepare_checker(o.checker, "bridge");
  bench.inverter_drivers = !o.ideal_drivers;
  if (bench.inverter_drivers)
    check_bench_ports({bench.header, bench.netlist, bench.stdcell}, "sg13g2_inv_1", inverter_ports());
  const Threshold &th = bench.description.threshold;
  const auto tests = test_set(th.n, th.m);
  SpiceKit kit{o.checker.kit_root};
  const int workers = workers_for(o.checker.jobs);

  auto pairs = bridge_pairs(bench);
  std::vector<std::size_t> swept;
  if (!o.pair.empty()) {
    const auto comma = o.pair.find(',');
    if (comma == std::string::npos) throw Error("--pair takes two nets, NET,NET, not " + o.pair);
    const std::string a = lowercase(o.pair.substr(0, comma)), b = lowercase(o.pair.substr(comma + 1));
    for (std::size_t i = 0; i < pairs.size(); ++i)
      if ((lowercase(pairs[i].a) == a && lowercase(pairs[i].b) == b) ||
          (lowercase(pairs[i].a) == b && lowercase(pairs[i].b) == a))
        swept.push_back(i);
    if (swept.empty()) throw Error("cell " + o.checker.cell + " has no bridge site between " + o.pair);
    if (!pairs[swept[0]].left_out.empty()) throw Error(pair_text(pairs[swept[0]]) + " is left out: " + pairs[swept[0]].left_out);
  } else {
    for (std::size_t i = 0; i < pairs.size(); ++i)
      if (pairs[i].left_out.empty()) swept.push_back(i);
  }

  // the band and the bridge-free reads, with the same drivers
  const fs::path runs_dir = fs::path(bench.dir) / "runs";
  FaultCase none{"no bridge", "no bridge", false, {}, -1, {}};
  int sessions = 0, transients = 0;
  auto run = [&](std::vector<Job> &jobs) {
    sessions += static_cast<int>(jobs.size());
    try {
      return run_jobs(kit, jobs, runs_dir.string(), workers);
    } catch (const JobError &e) {
      throw Error("bridge session " + e.job + ": " + e.what());
    }
  };
  std::vector<Job> first{{"no_bridge", checker_deck(bench, none, {}, {{}}, true, "bridge bench, " + o.checker.cell + ", no bridge"),
                          {"reads.txt", "transfer.txt"}}};
  auto first_result = run(first).at(0);
  transients += 1;
  auto transfer = read_wrdata((fs::path(first_result.folder) / "transfer.txt").string(), 4);
  const Band band = unity_gain_band(transfer[1], transfer[3]);
  const auto clean = read_session(bench, first_result.folder, 1, "bridge bench without a bridge",
                                  [](std::size_t) { return std::string(); }).at(0);
  const Verdict clean_verdict = classify_single(clean, th.m, tests, band);

  // one round: every point simulated, sessions split by pair
  std::map<std::size_t, std::vector<SweepPoint>> results;
  std::map<std::pair<std::size_t, double>, Verdict> verdicts;
  int step_index = 0;
  auto simulate = [&](const std::vector<RunPoint> &points) {
    auto groups = split(points, workers);
    std::vector<Job> jobs;
    for (std::size_t g = 0; g < groups.size(); ++g) {
      std::vector<std::string> extra;
      for (auto k : groups[g].pairs)
        extra.push_back("Rbridge_" + std::to_string(k) + " " + bench_net(bench, pairs[k].a) + " " +
                        bench_net(bench, pairs[k].b) + " 1e12");
      std::vector<std::vector<std::string>> runs;
      for (const auto &p : groups[g].points) {
        std::vector<std::string> lines;
        for (auto k : groups[g].pairs) {
          std::ostringstream line;
          line << "alter rbridge_" << k << " = " << std::setprecision(10) << (k == p.pair ? p.ohms : 1e12);
          lines.push_back(line.str());
        }
        runs.push_back(lines);
      }
      jobs.push_back({"step" + std::to_string(step_index) + "_" + std::to_string(g),
                      checker_deck(bench, none, extra, runs, false, "bridge bench, " + o.checker.cell),
                      {"reads.txt"}});
    }
    auto done = run(jobs);
    ++step_index;
    for (std::size_t g = 0; g < groups.size(); ++g) {
      const auto &points_of = groups[g].points;
      auto reads = read_session(bench, done[g].folder, points_of.size(), "bridge bench", [&](std::size_t r) {
        return "pair " + pair_text(pairs[points_of[r].pair]) + " at " + ohms_text(points_of[r].ohms);
      });
      transients += static_cast<int>(points_of.size());
      for (std::size_t r = 0; r < points_of.size(); ++r) {
        Verdict verdict = classify_single(reads[r], th.m, tests, band);
        results[points_of[r].pair].push_back({points_of[r].ohms, verdict.fault_class});
        verdicts[{points_of[r].pair, points_of[r].ohms}] = verdict;
      }
    }
  };

  // one point alone
  if (single) {
    simulate({{swept[0], o.ohms}});
    const Verdict &verdict = verdicts.at({swept[0], o.ohms});
    out << "bridge " << pair_text(pairs[swept[0]]) << " at " << ohms_text(o.ohms) << " with "
        << (o.ideal_drivers ? "ideal sources" : "sg13g2_inv_1 drivers") << ": " << class_name(verdict.fault_class)
        << (verdict.pattern.empty() ? "" : " (" + verdict.pattern + ")") << "\n";
    for (const auto &reason : verdict.reasons) err << "  " << reason << "\n";
    bench.folder.commit();
    return 0;
  }

  // the grid, then rounds of bisection of every pair's edges
  std::vector<RunPoint> grid;
  for (auto k : swept)
    for (double ohms : grid_ohms()) grid.push_back({k, ohms});
  simulate(grid);
  std::map<std::size_t, Bisection> searches;
  for (auto k : swept) searches.emplace(k, Bisection(results[k], o.steps));
  // Bisection::next throws past its round limit, so the loop ends
  while (true) {
    std::vector<RunPoint> next;
    for (auto &[k, search] : searches)
      for (double ohms : search.next()) next.push_back({k, ohms});
    if (next.empty()) break;
    simulate(next);
    for (auto &[k, search] : searches) {
      std::vector<SweepPoint> round;
      for (const auto &p : next)
        if (p.pair == k) round.push_back({p.ohms, verdicts.at({k, p.ohms}).fault_class});
      if (!round.empty()) search.update(round);
    }
  }

  // records
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  nlohmann::json list = nlohmann::json::array();
  for (std::size_t k = 0; k < pairs.size(); ++k) {
    if (pairs[k].left_out.empty() && !results.count(k)) continue;
    nlohmann::json entry = {{"a", pairs[k].a}, {"b", pairs[k].b}, {"sites", pairs[k].sites}, {"rows", pairs[k].rows}};
    if (!pairs[k].left_out.empty()) {
      entry["left_out"] = pairs[k].left_out;
      list.push_back(entry);
      continue;
    }
    const SweepSummary summary = summarize(results.at(k));
    entry["outcome"] = summary.outcome;
    entry["threshold_ohms"] = summary.threshold_ohms;
    entry["above"] = class_name(summary.above);
    entry["monotonic"] = summary.monotonic;
    entry["edges"] = nlohmann::json::array();
    for (const auto &edge : summary.edges) entry["edges"].push_back(edge_record(edge));
    entry["escapes"] = nlohmann::json::array();
    for (const auto &range : summary.escapes)
      entry["escapes"].push_back({{"from", range.from ? edge_record(*range.from) : nlohmann::json()},
                                  {"to", range.to ? edge_record(*range.to) : nlohmann::json()},
                                  {"low_ohms", range.low_ohms},
                                  {"high_ohms", range.high_ohms}});
    entry["points"] = nlohmann::json::array();
    for (const auto &point : summary.points) {
      const Verdict &verdict = verdicts.at({k, point.ohms});
      entry["points"].push_back({{"ohms", point.ohms}, {"class", class_name(verdict.fault_class)},
                                 {"pattern", verdict.pattern}});
    }
    list.push_back(entry);
    out << "bridge " << std::left << std::setw(12) << pair_text(pairs[k]) << " " << summary.outcome;
    if (summary.outcome == "threshold")
      out << " " << bracket_text(summary.edges.front().low_ohms, summary.edges.front().high_ohms) << ", then "
          << class_name(summary.above);
    if (!summary.monotonic) out << ", not monotonic";
    for (const auto &range : summary.escapes) out << ", " << escape_text(range);
    out << "\n";
    for (const auto &edge : summary.edges) out << "  edge " << edge_text(edge) << "\n";
  }
  nlohmann::json record = {{"generator", "hrcells bridge"},
                           {"cell", o.checker.cell},
                           {"corner", bench.corner},
                           {"command", bench.command},
                           {"drivers", o.ideal_drivers ? "ideal sources" : "sg13g2_inv_1"},
                           {"band", {{"vil", band.vil}, {"vih", band.vih}}},
                           {"without_bridge", class_name(clean_verdict.fault_class)},
                           {"steps", o.steps},
                           {"resolution", {{"steps", o.steps}, {"bracket_ratio", bracket_ratio(o.steps)}}},
                           {"pairs", list}};
  write_file_atomic((fs::path(bench.dir) / "bridge.json").string(), record.dump(1) + "\n");
  bench.folder.commit();
  out << std::fixed << std::setprecision(1) << "pairs = " << swept.size() << "\nsessions = " << sessions
      << "\ntransients = " << transients << "\nseconds = " << seconds << "\n";
  return 0;
}

}  // namespace hr
