#include "char/edge.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <nlohmann/json.hpp>
#include <optional>
#include <ostream>
#include <sstream>
#include <toml++/toml.hpp>

#include "geom/gds.hpp"
#include "geom/geom.hpp"
#include "spice/ngspice.hpp"

namespace fs = std::filesystem;

namespace hr {

void Waveform::check(const std::string &where) const {
  if (stops.size() < 2) throw Error(where + ": an edge needs at least two stops, time and share of the swing");
  if (stops.front().second != 0) throw Error(where + ": the edge does not start at a share of 0");
  if (stops.back().second != 1) throw Error(where + ": the edge does not end at a share of 1");
  for (std::size_t i = 1; i < stops.size(); ++i) {
    const auto &a = stops[i - 1], &b = stops[i];
    if (!std::isfinite(b.first) || !std::isfinite(b.second) || !(b.first > a.first) || !(b.second > a.second)) {
      std::ostringstream why;
      why << where << ": the edge is not increasing at stop " << i + 1 << " ([" << b.first << ", " << b.second
          << "] after [" << a.first << ", " << a.second << "])";
      throw Error(why.str());
    }
  }
}

double Waveform::time_at(double share) const {
  if (!(share >= 0 && share <= 1)) throw Error("a share of the swing must lie from 0 to 1");
  for (std::size_t i = 1; i < stops.size(); ++i) {
    const auto &a = stops[i - 1], &b = stops[i];
    if (share <= b.second) return a.first + (b.first - a.first) * (share - a.second) / (b.second - a.second);
  }
  return stops.back().first;
}

double Waveform::length_over(double low, double high) const {
  const double span = time_at(high) - time_at(low);
  if (!(span > 0)) throw Error("the edge takes no time from its lower to its upper threshold");
  return (stops.back().first - stops.front().first) / span;
}

std::string Waveform::text() const {
  std::string out = "[";
  for (std::size_t i = 0; i < stops.size(); ++i) {
    char item[64];
    std::snprintf(item, sizeof item, "%s[%.6g, %.6g]", i ? ", " : "", stops[i].first, stops[i].second);
    out += item;
  }
  return out + "]";
}

Waveform read_waveform(const std::string &path) {
  if (!fs::is_regular_file(path)) throw Error("cannot read the input edge " + path + ": no such file");
  toml::table doc;
  try {
    doc = toml::parse_file(path);
  } catch (const toml::parse_error &e) {
    throw Error("cannot read the input edge " + path + ": " + std::string(e.description()));
  }
  const auto *list = doc["models"]["waveform"].as_array();
  if (!list) throw Error(path + " has no [models] waveform, the input edge");
  Waveform w;
  for (const auto &node : *list) {
    const auto *pair = node.as_array();
    std::optional<double> t, s;
    if (pair && pair->size() == 2) {
      t = (*pair)[0].value<double>();
      s = (*pair)[1].value<double>();
    }
    if (!t || !s) throw Error(path + ": each stop of [models] waveform is [time, share of the swing]");
    w.stops.emplace_back(*t, *s);
  }
  w.check(path);
  return w;
}

const std::vector<double> &edge_shares() {
  // dense where a cell's input switches, and out to 99.8% for the inverter's long tail
  static const std::vector<double> shares = {0.002, 0.01, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5,
                                             0.6,   0.7,  0.8,  0.9,  0.95, 0.98, 0.99, 0.998};
  return shares;
}

MeasuredEdge measure_edge(const std::vector<double> &time, const std::vector<double> &share,
                          const std::string &what) {
  if (time.size() != share.size() || time.size() < 2) throw Error(what + ": no samples of the edge");
  std::size_t mid = 0;
  for (std::size_t i = 1; i < share.size(); ++i)
    if (share[i - 1] < 0.5 && share[i] >= 0.5) {
      mid = i;
      break;
    }
  if (mid == 0) throw Error(what + ": the edge never passes 50% of the swing");
  auto at = [&](std::size_t j, double level) {
    return time[j] + (time[j + 1] - time[j]) * (level - share[j]) / (share[j + 1] - share[j]);
  };
  auto crossing = [&](double level) {
    if (level == 0.5) return at(mid - 1, level);
    if (level < 0.5) {
      for (std::size_t j = mid; j-- > 0;)
        if (share[j] <= level && share[j + 1] > level) return at(j, level);
    } else {
      for (std::size_t j = mid - 1; j + 1 < share.size(); ++j)
        if (share[j] < level && share[j + 1] >= level) return at(j, level);
    }
    std::ostringstream why;
    why << what << ": the edge never reaches " << level * 100 << "% of the swing";
    throw Error(why.str());
  };
  MeasuredEdge e;
  e.t20_80 = crossing(0.8) - crossing(0.2);
  e.t50_99 = crossing(0.99) - crossing(0.5);
  if (!(e.t20_80 > 0)) throw Error(what + ": the edge takes no time from 20% to 80%");
  const auto &levels = edge_shares();
  const double start = crossing(levels.front());
  for (std::size_t k = 0; k < levels.size(); ++k) {
    const double s = k == 0 ? 0.0 : k + 1 == levels.size() ? 1.0 : levels[k];
    e.normalised.stops.emplace_back((crossing(levels[k]) - start) / e.t20_80, s);
  }
  e.normalised.check(what);
  return e;
}

namespace {

// a kit inverter driven by another and loaded by a third, which drives a fourth
Job edge_job(const SpiceKit &kit, const Corner &corner) {
  std::ostringstream d;
  const std::string vdd = deck_number(corner.vdd);
  d << "* hrcells edge: sg13g2_inv_1 driven by sg13g2_inv_1, " << corner.name << "\n"
    << kit.header(corner) << ".include \"" << kit.stdcell_spice() << "\"\n"
    << "Vdd vdd 0 " << vdd << "\n"
    << "Vin in 0 PWL(0 0 1n 0 1.05n " << vdd << " 3n " << vdd << " 3.05n 0)\n"
    << "X1 n1 in vdd 0 sg13g2_inv_1\nX2 drive n1 vdd 0 sg13g2_inv_1\n"
    << "X3 n3 drive vdd 0 sg13g2_inv_1\nX4 n4 n3 vdd 0 sg13g2_inv_1\n"
    << ".control\nset num_threads=1\ntran 0.1p 5n 0 0.1p\nwrdata edge.txt v(drive)\n.endc\n.end\n";
  return {"edge_" + corner.name, d.str(), {"edge.txt"}};
}

double rounded(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g", value);
  return std::strtod(text, nullptr);
}

nlohmann::json stops_json(const Waveform &w) {
  nlohmann::json out = nlohmann::json::array();
  for (const auto &[t, s] : w.stops) out.push_back({rounded(t), rounded(s)});
  return out;
}

}  // namespace

int run_edge(const EdgeOptions &o, std::ostream &out) {
  if (o.out.empty() || o.record.empty()) throw Error("edge needs --out and --record");
  check_output_path(o.out);
  check_output_path(o.record);
  SpiceKit kit{o.kit_root};
  kit.require_files();
  const auto corners = read_corners(o.spec);
  std::vector<Job> jobs;
  for (const auto &c : corners) jobs.push_back(edge_job(kit, c));
  const std::string runs = fs::absolute(o.run_dir).string();
  run_jobs(kit, jobs, runs, workers_for(o.jobs));

  nlohmann::json record = {{"generator", "hrcells edge"}, {"driver", "sg13g2_inv_1"},
                           {"driven_by", "sg13g2_inv_1"}, {"load", "sg13g2_inv_1, which drives another"},
                           {"corners", nlohmann::json::array()}};
  std::vector<MeasuredEdge> falls;
  std::size_t measured = 0;
  std::string names;
  for (std::size_t c = 0; c < corners.size(); ++c) {
    const auto columns = read_wrdata((fs::path(runs) / jobs[c].name / "edge.txt").string(), 2);
    std::vector<double> rise_t, rise_s, fall_t, fall_s;
    for (std::size_t i = 0; i < columns[0].size(); ++i) {
      const double t = columns[0][i], share = columns[1][i] / corners[c].vdd;
      if (t < 2e-9) {
        rise_t.push_back(t);
        rise_s.push_back(share);
      } else {
        fall_t.push_back(t);
        fall_s.push_back(1 - share);
      }
    }
    nlohmann::json entry = {{"corner", corners[c].name}, {"vdd", corners[c].vdd}, {"temperature", corners[c].temp}};
    for (const char *edge : {"rise", "fall"}) {
      const bool rise = std::string(edge) == "rise";
      auto e = measure_edge(rise ? rise_t : fall_t, rise ? rise_s : fall_s,
                            std::string("the ") + edge + " of sg13g2_inv_1 at " + corners[c].name);
      entry[edge] = {{"t20_80_ps", rounded(e.t20_80 * 1e12)}, {"t50_99_ps", rounded(e.t50_99 * 1e12)},
                     {"t50_99_over_t20_80", rounded(e.t50_99 / e.t20_80)}, {"stops", stops_json(e.normalised)}};
      if (!rise) falls.push_back(e);
      ++measured;
    }
    record["corners"].push_back(entry);
    names += (names.empty() ? "" : " and ") + corners[c].name;
  }

  // The mean over the corners of the time at which the falling edge reaches each share. The
  // rising edge has a longer tail (50% to 99% in 3.2 of its 20%-to-80% times against 2.6), and
  // the mean of both put 78 to 132 slew entries of the kit's own cells more than 8% over the
  // kit's Liberty, against 12 to 31 with the falling edge (README, "The input edge").
  Waveform mean = falls[0].normalised;
  for (std::size_t k = 0; k < mean.stops.size(); ++k) {
    double sum = 0;
    for (const auto &e : falls) sum += e.normalised.stops[k].first;
    mean.stops[k].first = rounded(sum / falls.size());
  }
  mean.check("the mean edge");
  const double ratio = (mean.time_at(0.99) - mean.time_at(0.5)) / (mean.time_at(0.8) - mean.time_at(0.2));
  record["mean"] = {{"of", "the falling edges"}, {"stops", stops_json(mean)}, {"t50_99_over_t20_80", rounded(ratio)}};

  std::ostringstream table;
  table << "# Generated by hrcells edge (make edge) from ngspice runs of the kit's sg13g2_inv_1 at " << names
        << "; do not edit.\n"
        << "# The input edge of hrcells char and of signoff's arcs check: the falling output edge of a kit\n"
        << "# sg13g2_inv_1 driven by another and loading a third, turned to rise, normalised at each corner and\n"
        << "# averaged over the corners. Time is in units of the edge's own 20%-to-80% time from its 0.2% point,\n"
        << "# and char and signoff stretch it so that the time between the library's slew thresholds is the\n"
        << "# table's transition. Every edge measured, rising ones too, is in views/driver_edge.json.\n"
        << "[models]\nwaveform = " << mean.text() << "\n";
  StagedFiles files;
  files.stage(o.out, table.str());
  files.stage(o.record, record.dump(1) + "\n");
  files.commit();
  out << "hrcells edge: " << measured << " edges at " << names << "; the mean falling edge takes " << std::fixed;
  out.precision(3);
  out << ratio << " of its 20%-to-80% time from 50% to 99%\n";
  return 0;
}

}  // namespace hr
