#include "char/char.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <iomanip>
#include <map>
#include <nlohmann/json.hpp>
#include <ostream>
#include <regex>
#include <set>
#include <sstream>

#include "cells/description.hpp"
#include "geom/gds.hpp"
#include "geom/geom.hpp"
#include "netlist/cdl.hpp"
#include "netlist/spice.hpp"
#include "sizing/sizing.hpp"
#include "spice/ngspice.hpp"
#include "views/lef.hpp"

namespace fs = std::filesystem;

namespace hr {

std::vector<std::size_t> slowest_states(const std::vector<std::vector<PointResult>> &screens) {
  if (screens.empty()) throw Error("no side states to choose from");
  const std::size_t points = screens[0].size();
  if (points == 0) throw Error("side states were screened at no point");
  for (const auto &s : screens)
    if (s.size() != points) throw Error("side states were screened at unequal numbers of points");
  std::set<std::size_t> picked;
  for (std::size_t p = 0; p < points; ++p) {
    std::size_t rise = 0, fall = 0;
    for (std::size_t s = 1; s < screens.size(); ++s) {
      if (screens[s][p].delay_rise > screens[rise][p].delay_rise) rise = s;
      if (screens[s][p].delay_fall > screens[fall][p].delay_fall) fall = s;
    }
    picked.insert(rise);
    picked.insert(fall);
  }
  return {picked.begin(), picked.end()};
}

std::size_t worst_leakage(const std::vector<LeakageState> &states) {
  if (states.empty()) throw Error("no leakage states");
  std::size_t worst = 0;
  for (std::size_t i = 1; i < states.size(); ++i)
    if (states[i].power_pw > states[worst].power_pw) worst = i;
  return worst;
}

std::vector<TablePoint> table_points(const std::vector<double> &index_1, const std::vector<double> &index_2) {
  std::vector<TablePoint> points;
  for (double transition : index_1)
    for (std::size_t j = 0; j < index_2.size(); ++j) points.push_back({transition, index_2[j], j == 0});
  return points;
}

namespace {

std::string join(const std::vector<double> &values, double scale) {
  std::ostringstream s;
  s << std::setprecision(10);
  for (double v : values) s << " " << v * scale;
  return s.str();
}

std::string point_text(const TablePoint &p) {
  std::ostringstream s;
  s << "transition " << p.transition << " ns, load " << p.load << " pF";
  return s.str();
}

}  // namespace

std::string arc_deck(const ArcDeck &a, const std::vector<TablePoint> &points) {
  if (points.empty()) throw Error("arc " + a.title + " has no points to run");
  if (!(a.vdd > 0)) throw Error("arc " + a.title + " has no supply voltage");
  a.waveform.check("arc " + a.title + ": its input edge");
  // The edge's length over its time between the slew thresholds, and the share of its length at
  // each stop and at the delay threshold. The falling edge is the rising one upside down, so it
  // passes the thresholds at the other shares: with thresholds of 40% and 55% of VDD, a rising
  // input takes the transition from share 0.40 to 0.55 and a falling one from 0.45 to 0.60, as in
  // signoff's arcs check.
  const double length_rise = a.waveform.length_over(a.slew_low, a.slew_high);
  const double length_fall = a.waveform.length_over(1 - a.slew_high, 1 - a.slew_low);
  const double first = a.waveform.stops.front().first, span = a.waveform.stops.back().first - first;
  const double at_delay_rise = (a.waveform.time_at(a.delay_at) - first) / span;
  const double at_delay_fall = (a.waveform.time_at(1 - a.delay_at) - first) / span;
  // the share of its length at which the edge is within 1% of its end; the output's settling time
  // is counted from there, since a kit inverter's edge spends a third of its length in its last 1%
  const double at_99 = (a.waveform.time_at(0.99) - first) / span;
  // The time step resolves the input's 20%-to-80% time in twelve steps, and the output's edge
  // between the slew thresholds through its own cap below. With the ratioed library's thresholds
  // of 40% and 55%, the input's 20%-to-80% time is 4.2 transitions of the kit inverter's edge;
  // twelve steps across the transition itself put every delay and slew of the ratioed library at
  // typ_1p20V_25C within 2.9% of the arcs check's allowance (5% or 2 ps) of this cap, in 6% more
  // time on two cores.
  const double steep = (a.waveform.time_at(0.8) - a.waveform.time_at(0.2)) /
                       (a.waveform.time_at(a.slew_high) - a.waveform.time_at(a.slew_low));
  std::vector<double> slews, loads, starts;
  for (const auto &p : points) {
    slews.push_back(p.transition);
    loads.push_back(p.load);
    if (p.own_step && !p.starts_row) throw Error("arc " + a.title + ": a point with its own time step must start a row");
    starts.push_back(p.own_step ? 2 : p.starts_row ? 1 : 0);
  }
  // ngspice makes a one-element compose a scalar, which cannot be indexed, so a lone point is
  // listed twice and run once
  if (points.size() == 1) {
    slews.push_back(slews[0]);
    loads.push_back(loads[0]);
    starts.push_back(starts[0]);
  }
  const double vdd = a.vdd, mid = a.delay_at * vdd, low = a.slew_low * vdd, high = a.slew_high * vdd;
  if (!(0 < a.vil && a.vil < mid && mid < a.vih && a.vih < vdd))
    throw Error("arc " + a.title + " needs the flop's band around the delay threshold, VIL below and VIH above");
  // the output edge that follows the input's rising and falling edge
  const char *after_rise = a.positive ? "rise" : "fall";
  const char *after_fall = a.positive ? "fall" : "rise";

  std::ostringstream d;
  d << std::setprecision(10);
  d << "* " << a.title << "\n"
    << ".include \"" << a.header << "\"\n"
    << ".include \"" << a.netlist << "\"\n"
    << ".param ramp=0.05 rampf=0.05 half=2 cl=1f\n"
    << "Vdd vdd 0 " << vdd << "\n"
    << "Vin in 0 PWL(0 0";
  for (const auto &[t, share] : a.waveform.stops)
    d << " '0.1n+ramp*" << deck_number((t - first) / span) << "*1n' " << deck_number(vdd * share);
  for (const auto &[t, share] : a.waveform.stops)
    d << " 'half*1n+rampf*" << deck_number((t - first) / span) << "*1n' " << deck_number(vdd * (1 - share));
  d << ")\n";
  for (const auto &[name, value] : a.side) d << "Vside_" << name << " side_" << name << " 0 " << (value ? vdd : 0) << "\n";
  d << "Cload out 0 'cl'\nXcell";
  for (const auto &node : a.instance) d << " " << node;
  d << " " << a.cell << "\n";

  // Twelve steps across the quickest edge of a comparable point kept every delay and slew of a
  // hr_chk2of4_x1 table within 3% of the 2 ps allowance of the same table at 25 steps, in 2/3 of
  // its time.
  const int steps = 12;

  // Each point starts where the last left off: the time step follows the quickest edge of the
  // point before it at the smaller load, and the hold time its slowest edge. A row starts with a
  // hold sized from its load alone and the time step of the last row start, which had a smaller
  // input transition and load and so a quicker output. The first point runs at 1 ps.
  d << ".control\nset num_threads=1\n"
    << "compose transitions values" << join(slews, 1) << "\n"
    << "compose loads values" << join(loads, 1) << "\n"
    << "compose starts values" << join(starts, 1) << "\n"
    << "let k = 0\nlet settle = 1\nlet tmax = 1e-12\nlet start_quickest = 0\n"
    << "while k < " << points.size() << "\n"
    << "  echo \"hrcells point $&k\"\n"
    << "  if starts[k] > 0\n    let settle = 2 + 25 * loads[k]\n    let tmax = 1e-12\n"
    << "    if start_quickest > 0\n      let tmax = start_quickest / " << steps << "\n"
    << "      if transitions[k] * " << deck_number(steep) << "e-9 / " << steps << " < tmax\n        let tmax = transitions[k] * "
    << deck_number(steep) << "e-9 / " << steps
    << "\n      end\n"
    << "      if tmax < 1e-12\n        let tmax = 1e-12\n      end\n    end\n  end\n"
    << "  if starts[k] > 1.5\n    let tmax = transitions[k] * " << deck_number(steep) << "e-9 / " << steps << "\n"
    << "    if tmax < 1e-12\n      let tmax = 1e-12\n    end\n  end\n"
    << "  let r = transitions[k] * " << deck_number(length_rise) << "\n"
    << "  let rf = transitions[k] * " << deck_number(length_fall) << "\n"
    << "  let rm = transitions[k] * " << deck_number(std::max(length_rise, length_fall)) << "\n"
    // whole tens of picoseconds keep the second edge's breakpoints off the odd float that once
    // stopped a session with "Timestep too small" at the edge
    << "  let h = 0.1 + rm\n"
    << "  if 0.1 + rm * " << deck_number(at_99) << " + settle > h\n    let h = 0.1 + rm * " << deck_number(at_99)
    << " + settle\n  end\n"
    << "  let h = ceil(h * 100) / 100\n"
    << "  let c = loads[k] * 1e-12\n"
    << "  alterparam ramp = $&r\n  alterparam rampf = $&rf\n  alterparam half = $&h\n  alterparam cl = $&c\n  reset\n"
    << "  let t1 = 0.1e-9\n  let t2 = h * 1e-9\n  let t3 = 2 * h * 1e-9\n"
    << "  let quiet = 0.2 * settle * 1e-9\n  let q2 = t2 - quiet\n  let q3 = t3 - quiet\n"
    << "  tran 1e-12 $&t3 0 $&tmax\n"
    // each edge is measured inside its own half, so a crossing of the other half is never counted
    << "  meas tran d_first trig v(in) val=" << mid << " td=$&t1 rise=1 targ v(out) val=" << mid << " td=$&t1 "
    << after_rise << "=1\n"
    << "  meas tran d_second trig v(in) val=" << mid << " td=$&t2 fall=1 targ v(out) val=" << mid << " td=$&t2 "
    << after_fall << "=1\n"
    << "  meas tran s_first trig v(out) val=" << (a.positive ? low : high) << " td=$&t1 " << after_rise
    << "=1 targ v(out) val=" << (a.positive ? high : low) << " td=$&t1 " << after_rise << "=1\n"
    << "  meas tran s_second trig v(out) val=" << (a.positive ? high : low) << " td=$&t2 " << after_fall
    << "=1 targ v(out) val=" << (a.positive ? low : high) << " td=$&t2 " << after_fall << "=1\n"
    << "  meas tran b_first trig v(out) val=" << mid << " td=$&t1 " << after_rise << "=1 targ v(out) val="
    << (a.positive ? a.vih : a.vil) << " td=$&t1 " << after_rise << "=1\n"
    << "  meas tran b_second trig v(out) val=" << mid << " td=$&t2 " << after_fall << "=1 targ v(out) val="
    << (a.positive ? a.vil : a.vih) << " td=$&t2 " << after_fall << "=1\n"
    << "  meas tran q_first integ i(Vdd) from=$&t1 to=$&t2\n"
    << "  meas tran q_second integ i(Vdd) from=$&t2 to=$&t3\n"
    << "  meas tran i_first avg i(Vdd) from=$&q2 to=$&t2\n"
    << "  meas tran i_second avg i(Vdd) from=$&q3 to=$&t3\n"
    << "  meas tran in_first integ i(Vin) from=$&t1 to=$&t2\n"
    << "  meas tran in_second integ i(Vin) from=$&t2 to=$&t3\n"
    // Supply energy of each half, less the static current of the state before the input's 50%
    // crossing and of the state after it, and less the load's CV2 where the output rose. A ratioed
    // cell draws a static current of a milliampere in some states, so both states count.
    // The state before the first edge is the one that the second half ends in.
    << "  let m1 = t1 + r * " << deck_number(at_delay_rise) << "e-9\n  let m2 = t2 + rf * " << deck_number(at_delay_fall)
    << "e-9\n"
    << "  let e_first = " << vdd << " * (i_second * (m1 - t1) + i_first * (t2 - m1) - q_first)"
    << (a.positive ? " - c * " : " - 0 * c * ") << vdd * vdd << "\n"
    << "  let e_second = " << vdd << " * (i_first * (m2 - t2) + i_second * (t3 - m2) - q_second)"
    << (a.positive ? " - 0 * c * " : " - c * ") << vdd * vdd << "\n"
    << "  let charge_rise = -in_first\n  let charge_fall = in_second\n";
  for (const char *figure : {"d", "s", "e", "b"})
    d << "  let " << figure << "_up = " << figure << (a.positive ? "_first" : "_second") << "\n  let " << figure
      << "_down = " << figure << (a.positive ? "_second" : "_first") << "\n";
  d << "  echo \"$&k $&d_up $&d_down $&s_up $&s_down $&e_up $&e_down $&charge_rise $&charge_fall $&b_up $&b_down\""
    << " >> points.txt\n"
    << "  let slowest = s_up\n  if s_down > s_up\n    let slowest = s_down\n  end\n"
    << "  let quickest = s_up\n  if s_down < s_up\n    let quickest = s_down\n  end\n"
    << "  if starts[k] > 0\n    let start_quickest = quickest\n  end\n"
    << "  let settle = 10 * slowest * 1e9 + 3 * (abs(d_up) + abs(d_down)) * 1e9\n"
    << "  if settle < 1\n    let settle = 1\n  end\n"
    << "  let tmax = quickest / " << steps << "\n"
    << "  if transitions[k] * " << deck_number(steep) << "e-9 / " << steps << " < tmax\n    let tmax = transitions[k] * "
    << deck_number(steep) << "e-9 / " << steps
    << "\n  end\n"
    << "  if tmax < 1e-12\n    let tmax = 1e-12\n  end\n"
    << "  let k = k + 1\nend\n.endc\n.end\n";
  return d.str();
}

std::vector<PointResult> read_points(const std::string &path, const std::vector<TablePoint> &points,
                                     const std::string &arc) {
  auto describe = [&](std::size_t k) { return point_text(points[k]); };
  auto rows = read_rows(path, points.size(), 10, arc, describe);
  std::vector<PointResult> results;
  for (std::size_t k = 0; k < rows.size(); ++k) {
    const auto &v = rows[k];
    PointResult r{v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9]};
    // A delay may be negative: a ratioed output can pass 50% before a slow input does. A slew or a
    // time from 50% to the band cannot.
    for (double t : {r.slew_rise, r.slew_fall, r.band_rise, r.band_fall})
      if (!(t > 0)) throw Error(arc + ": a slew or band time that is not positive at " + describe(k) + " in " + path);
    results.push_back(r);
  }
  return results;
}

namespace {

struct CellWork {
  Description description;
  Function function = Function::parse("Z = A");
  std::vector<PinArcs> arcs;
  std::vector<std::string> ports;  // the subcircuit's order
  std::string netlist;
  double area = 0;
};

std::string expand(const std::string &pattern, const std::string &cell) {
  std::string out = pattern;
  for (auto at = out.find("{cell}"); at != std::string::npos; at = out.find("{cell}")) out.replace(at, 6, cell);
  return out;
}

std::string arc_name(const std::string &cell, const std::string &pin, const std::string &output, const SideState &s) {
  return cell + " " + pin + "->" + output + (s.others.empty() ? "" : " when " + s.when());
}

// the point that a failed session was running at its first error, from its log
std::string failed_point(const JobError &e, const std::vector<TablePoint> &points) {
  std::ifstream log(fs::path(e.folder) / "ngspice.log");
  static const std::regex marker(R"(^hrcells point (\d+))");
  static const std::regex trouble(R"((^|\s)(Error|error:|ERROR)|failed!|Timestep too small|aborted)");
  std::string line;
  long last = -1;
  while (std::getline(log, line)) {
    std::smatch m;
    if (std::regex_search(line, m, marker)) last = std::stol(m[1].str());
    else if (std::regex_search(line, trouble)) break;
  }
  if (last < 0 || static_cast<std::size_t>(last) >= points.size()) return "before its first point";
  return "at " + point_text(points[last]);
}

// A kit cell as char needs it, from the kit's own files: the function and pin directions of its
// Liberty, and the port order of its CDL, where VDD and VSS are the supplies.
Description kit_description(const LibertyGroup &library, const std::string &lib_file, const Subckt &schematic) {
  const auto &cell = library.child("cell", schematic.name);
  Description d;
  d.name = schematic.name;
  std::string output;
  for (const auto &port : schematic.ports) {
    if (port == "VDD" || port == "VSS") {
      d.ports.push_back({port, port == "VDD" ? "power" : "ground"});
      continue;
    }
    const auto &pin = cell.child("pin", port);
    const std::string *direction = pin.value("direction");
    if (!direction) throw Error(lib_file + ": pin " + port + " of " + d.name + " has no direction");
    std::string dir = *direction;
    dir.erase(std::remove(dir.begin(), dir.end(), '"'), dir.end());
    if (dir != "input" && dir != "output") throw Error(lib_file + ": pin " + port + " of " + d.name + " is " + dir);
    d.ports.push_back({port, dir});
    if (dir != "output") continue;
    if (!output.empty()) throw Error("kit cell " + d.name + " has more than one output, which char does not handle");
    const std::string *function = pin.value("function");
    if (!function) throw Error(lib_file + ": output " + port + " of " + d.name + " has no function");
    output = port;
    std::string text = *function;
    text.erase(std::remove(text.begin(), text.end(), '"'), text.end());
    // Liberty's * and + are our & and |
    std::replace(text.begin(), text.end(), '*', '&');
    std::replace(text.begin(), text.end(), '+', '|');
    d.function = port + " = " + text;
  }
  if (output.empty()) throw Error("kit cell " + d.name + " has no output in " + lib_file);
  return d;
}

}  // namespace

// Every real number of a record to the digits that the Liberty prints, because the record is a
// committed view and a digit below ngspice's own precision would make it differ between hosts.
static nlohmann::json significant(const nlohmann::json &value, int digits) {
  if (value.is_number_float()) {
    char text[40];
    std::snprintf(text, sizeof text, "%.*g", digits, value.get<double>());
    return std::strtod(text, nullptr);
  }
  if (!value.is_structured()) return value;
  nlohmann::json copy = value;
  for (auto &item : copy) item = significant(item, digits);
  return copy;
}

int run_char(const CharOptions &o, std::ostream &out, std::ostream &err) {
  const auto started = std::chrono::steady_clock::now();
  if (o.cells.empty()) throw Error("char needs at least one --cell");
  if (o.out.empty()) throw Error("char needs --out");
  check_output_path(o.out);
  check_output_path(fs::path(o.out).replace_extension(".json").string());
  SpiceKit kit{o.kit_root};
  kit.require_files();
  const Corner corner = find_corner(read_corners(o.spec), o.corner);

  // the kit's Liberty of the same corner gives units, thresholds and the table index
  const std::string kit_lib =
      (fs::path(o.kit_root) / "libs.ref" / "sg13g2_stdcell" / "lib" / ("sg13g2_stdcell_" + corner.name + ".lib")).string();
  if (!fs::is_regular_file(kit_lib)) throw Error("the kit has no Liberty for corner " + corner.name + ": " + kit_lib);
  const LibertyGroup kit_library = read_liberty(kit_lib);
  auto header = kit_header(kit_library, fs::path(o.out).stem().string());
  if (std::fabs(header.voltage - corner.vdd) > 1e-9 || std::fabs(header.temperature - corner.temp) > 1e-9)
    throw Error(kit_lib + " is at " + std::to_string(header.voltage) + " V and " + std::to_string(header.temperature) +
                " C, corner " + corner.name + " at " + std::to_string(corner.vdd) + " V and " +
                std::to_string(corner.temp) + " C");
  // the kit's grid is kept whole, so each of its points can be compared with the kit's tables
  auto add_points = [](std::vector<double> &index, const std::vector<double> &added, const std::string &what) {
    for (double v : added) {
      if (!(v > index.front() && v < index.back()) ||
          std::find_if(index.begin(), index.end(), [&](double x) { return std::fabs(x - v) < 1e-9; }) != index.end()) {
        std::ostringstream why;
        why << "an added " << what << " point, " << v << ", must lie strictly inside the kit's index (" << index.front()
            << " to " << index.back() << ") and off its points";
        throw Error(why.str());
      }
      index.insert(std::upper_bound(index.begin(), index.end(), v), v);
    }
  };
  add_points(header.index_1, o.add_transitions, "transition");
  add_points(header.index_2, o.add_loads, "load");
  const Waveform edge = read_waveform(o.waveform);
  if (o.slew_low_pct > 0 || o.slew_high_pct > 0)
    header = with_slew_thresholds(header, o.slew_low_pct, o.slew_high_pct, edge);
  header.input_edge = "Input edge of every table point: [models] waveform of " + o.waveform + ", " + edge.text() +
                      " (time, share of the swing), stretched so that it takes the point's input transition from "
                      "the lower to the upper slew threshold; the falling edge is its mirror.";
  const double slew_low = header_share(header, "slew_lower_threshold_pct_rise");
  const double slew_high = header_share(header, "slew_upper_threshold_pct_rise");
  const double delay_at = header_share(header, "input_threshold_pct_rise");
  for (const std::string key : {"slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                                "output_threshold_pct_rise", "output_threshold_pct_fall", "input_threshold_pct_fall"}) {
    double expected = key.find("lower") != std::string::npos ? slew_low
                      : key.find("upper") != std::string::npos ? slew_high
                                                                 : delay_at;
    if (std::fabs(header_share(header, key) - expected) > 1e-12)
      throw Error("the library has unequal rise and fall thresholds (" + key + "), which char does not handle");
  }

  const std::string header_file = kit.write_header(corner, (fs::path(o.run_dir) / corner.name).string());

  // cells and their arcs
  std::vector<CellWork> work;
  const std::string kit_cdl =
      (fs::path(o.kit_root) / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl").string();
  for (const auto &name : o.cells) {
    CellWork w;
    const fs::path source = fs::path(o.cells_dir) / name;
    const std::string schematic_file = o.kit_cells ? kit_cdl : (source / (name + ".cdl")).string();
    // a kit cell's CDL is read for its ports only: its devices are the kit's, not drawn by our rules
    Subckt schematic;
    if (o.kit_cells) schematic = {name, subckt_ports(schematic_file, name), {}};
    else schematic = read_subckt(schematic_file, name);
    w.description = o.kit_cells ? kit_description(kit_library, kit_lib, schematic)
                                : Description::from_toml((source / (name + ".toml")).string());
    if (!work.empty() && w.description.ratioed != work[0].description.ratioed)
      throw Error("cells " + work[0].description.name + " and " + name +
                  " differ in kind; ratioed and full-swing cells go into libraries of their own");
    if (w.description.ratioed && o.slew_low_pct <= 0)
      throw Error("cell " + name + " is ratioed and never reaches the kit's slew thresholds; give --slew-low-pct "
                  "and --slew-high-pct inside its swing");
    w.function = Function::parse(w.description.function);
    const auto &output = w.description.port(w.function.output());
    if (output.direction != "output") throw Error("cell " + name + ": " + output.name + " is not an output");
    for (const auto &input : w.function.inputs())
      if (w.description.port(input).direction != "input")
        throw Error("cell " + name + ": " + input + " in its function is not an input");
    for (const auto &port : w.description.ports)
      if (port.direction == "input" &&
          std::find(w.function.inputs().begin(), w.function.inputs().end(), port.name) == w.function.inputs().end())
        throw Error("cell " + name + ": input " + port.name + " does not appear in its function");
    w.arcs = arcs_of(w.function);
    w.netlist = fs::absolute(expand(o.netlist, name)).string();
    check_ports(w.netlist, name, schematic.ports);
    check_values(w.netlist, name, read_device_ranges(o.devices));
    w.ports = schematic.ports;
    w.area = lef_area(expand(o.lef, name), name);
    work.push_back(w);
  }

  const auto full = table_points(header.index_1, header.index_2);
  const std::vector<TablePoint> screen = {full.front(), {full.back().transition, full.back().load, true, true}};
  const std::string runs = (fs::absolute(o.run_dir) / corner.name).string();
  const int workers = workers_for(o.jobs);
  std::size_t sessions = 0, transients = 0;

  // Runs the sessions and reads each one's points, naming the arc and point of any failure. A
  // session with no points (leakage) is run and left for its own reader.
  struct Session {
    std::string arc;
    std::vector<TablePoint> points;
  };
  auto run_sessions = [&](const std::vector<Job> &jobs, const std::vector<Session> &meta) {
    try {
      run_jobs(kit, jobs, runs, workers);
    } catch (const JobError &e) {
      for (std::size_t i = 0; i < jobs.size(); ++i)
        if (jobs[i].name == e.job)
          throw Error(meta[i].arc + " at " + corner.name + ": the ngspice session failed " +
                      (meta[i].points.empty() ? std::string() : failed_point(e, meta[i].points) + " ") + "(" +
                      e.what() + ")");
      throw;
    }
    sessions += jobs.size();
    std::vector<std::vector<PointResult>> results;
    for (std::size_t i = 0; i < jobs.size(); ++i) {
      if (meta[i].points.empty()) continue;
      results.push_back(read_points((fs::path(runs) / jobs[i].name / "points.txt").string(), meta[i].points,
                                    meta[i].arc + " at " + corner.name));
      transients += meta[i].points.size();
    }
    return results;
  };
  auto add_session = [&](std::vector<Job> &jobs, std::vector<Session> &meta, const std::string &name,
                         const ArcDeck &deck, const std::vector<TablePoint> &points, const std::string &arc) {
    if (!o.per_point) {
      jobs.push_back({name, arc_deck(deck, points), {"points.txt"}});
      meta.push_back({arc, points});
      return;
    }
    for (std::size_t k = 0; k < points.size(); ++k) {
      TablePoint single = points[k];
      single.starts_row = true;
      jobs.push_back({name + "_p" + std::to_string(k), arc_deck(deck, {single}), {"points.txt"}});
      meta.push_back({arc, {single}});
    }
  };

  // the sampling flop's D-input band at this corner, as hrcells size measures it
  run_sessions({flop_job(kit, corner, "flop_band")}, {{"sg13g2_dfrbp_1 D-input band", {}}});
  const Band band = read_flop_band((fs::path(runs) / "flop_band").string());

  auto deck_for = [&](const CellWork &w, const PinArcs &pin, const SideState &state) {
    ArcDeck a;
    a.title = "hrcells char: " + arc_name(w.description.name, pin.pin, w.function.output(), state) + ", " + corner.name;
    a.header = header_file;
    a.netlist = w.netlist;
    a.cell = w.description.name;
    a.pin = pin.pin;
    a.positive = state.positive;
    a.vdd = corner.vdd;
    a.slew_low = slew_low;
    a.slew_high = slew_high;
    a.delay_at = delay_at;
    a.waveform = edge;
    a.vil = band.vil;
    a.vih = band.vih;
    for (const auto &port : w.ports) {
      const auto &info = w.description.port(port);
      if (port == pin.pin) a.instance.push_back("in");
      else if (port == w.function.output()) a.instance.push_back("out");
      else if (info.direction == "power") a.instance.push_back("vdd");
      else if (info.direction == "ground") a.instance.push_back("0");
      else if (info.direction == "input") a.instance.push_back("side_" + port);
      else throw Error("cell " + w.description.name + ": char cannot drive port " + port);
    }
    for (const auto &[name, value] : state.others) a.side.emplace_back(name, value);
    return a;
  };

  // screen every side state at two table points
  struct PinWork {
    std::size_t cell;
    PinArcs pin;
    std::vector<std::vector<PointResult>> screens;
    std::vector<std::size_t> chosen;
    std::vector<std::vector<PointResult>> tables;
  };
  std::vector<PinWork> pins;
  for (std::size_t c = 0; c < work.size(); ++c)
    for (const auto &pin : work[c].arcs)
      if (o.only_pin.empty() || pin.pin == o.only_pin) pins.push_back({c, pin, {}, {}, {}});
  if (pins.empty()) throw Error("no arc to characterise" + (o.only_pin.empty() ? "" : " on pin " + o.only_pin));

  std::vector<Job> jobs;
  std::vector<Session> meta;
  std::vector<std::pair<std::size_t, std::size_t>> owner;  // pin, state of each session
  for (std::size_t p = 0; p < pins.size(); ++p) {
    const auto &w = work[pins[p].cell];
    if (pins[p].pin.states.size() == 1) continue;
    for (std::size_t s = 0; s < pins[p].pin.states.size(); ++s) {
      const auto &state = pins[p].pin.states[s];
      std::string name = w.description.name + "_" + pins[p].pin.pin + "_s" + std::to_string(s) + "_screen";
      std::size_t before = jobs.size();
      add_session(jobs, meta, name, deck_for(w, pins[p].pin, state), screen,
                  arc_name(w.description.name, pins[p].pin.pin, w.function.output(), state) + " screen");
      for (std::size_t j = before; j < jobs.size(); ++j) owner.emplace_back(p, s);
    }
  }
  auto screened = run_sessions(jobs, meta);
  for (auto &pw : pins) pw.screens.assign(pw.pin.states.size(), {});
  for (std::size_t i = 0; i < screened.size(); ++i)
    for (const auto &r : screened[i]) pins[owner[i].first].screens[owner[i].second].push_back(r);
  for (auto &pw : pins) pw.chosen = pw.pin.states.size() == 1 ? std::vector<std::size_t>{0} : slowest_states(pw.screens);

  // the full table of each chosen state
  jobs.clear();
  meta.clear();
  owner.clear();
  for (std::size_t p = 0; p < pins.size(); ++p) {
    const auto &w = work[pins[p].cell];
    for (std::size_t s : pins[p].chosen) {
      const auto &state = pins[p].pin.states[s];
      std::string name = w.description.name + "_" + pins[p].pin.pin + "_s" + std::to_string(s) + "_table";
      std::size_t before = jobs.size();
      add_session(jobs, meta, name, deck_for(w, pins[p].pin, state), full,
                  arc_name(w.description.name, pins[p].pin.pin, w.function.output(), state));
      for (std::size_t j = before; j < jobs.size(); ++j) owner.emplace_back(p, s);
    }
  }

  // leakage in every input state, one session per cell
  std::vector<std::vector<std::map<std::string, bool>>> leak_states(work.size());
  std::vector<Job> leak_jobs;
  for (std::size_t c = 0; c < work.size(); ++c) {
    const auto &w = work[c];
    const auto &inputs = w.function.inputs();
    std::ostringstream d;
    d << "* hrcells char: leakage of " << w.description.name << ", " << corner.name << "\n"
      << ".include \"" << header_file << "\"\n.include \"" << w.netlist << "\"\nVdd vdd 0 " << corner.vdd << "\n";
    for (const auto &name : inputs) d << "Vin_" << name << " in_" << name << " 0 0\n";
    d << "Xcell";
    for (const auto &port : w.ports) {
      const auto &info = w.description.port(port);
      d << " " << (info.direction == "input" ? "in_" + port : info.direction == "power" ? std::string("vdd")
                                                            : info.direction == "ground" ? std::string("0")
                                                                                         : "open_" + port);
    }
    d << " " << w.description.name << "\n.control\nset num_threads=1\n";
    // static power from every source, the inputs held high included, since their gate current
    // is dissipated in the cell too
    for (unsigned mask = 0; mask < (1u << inputs.size()); ++mask) {
      std::map<std::string, bool> state;
      std::string power = "-(" + std::to_string(corner.vdd) + " * i(Vdd)";
      for (std::size_t i = 0; i < inputs.size(); ++i) {
        bool on = (mask >> (inputs.size() - 1 - i)) & 1;
        state[inputs[i]] = on;
        d << "alter Vin_" << inputs[i] << " dc = " << (on ? corner.vdd : 0) << "\n";
        if (on) power += " + " + std::to_string(corner.vdd) + " * i(Vin_" + inputs[i] + ")";
      }
      d << "op\nlet power = " << power << ")\necho \"" << mask << " $&power\" >> leakage.txt\n";
      leak_states[c].push_back(state);
    }
    d << ".endc\n.end\n";
    leak_jobs.push_back({w.description.name + "_leakage", d.str(), {"leakage.txt"}});
  }
  for (std::size_t c = 0; c < leak_jobs.size(); ++c) {
    jobs.push_back(leak_jobs[c]);
    meta.push_back({work[c].description.name + " leakage", {}});
  }
  auto tables = run_sessions(jobs, meta);
  for (auto &pw : pins) pw.tables.assign(pw.pin.states.size(), {});
  for (std::size_t i = 0; i < tables.size(); ++i)
    for (const auto &r : tables[i]) pins[owner[i].first].tables[owner[i].second].push_back(r);

  // Liberty cells
  std::vector<LibertyCell> cells;
  nlohmann::json record = nlohmann::json::array();
  for (std::size_t c = 0; c < work.size(); ++c) {
    const auto &w = work[c];
    LibertyCell cell;
    cell.name = w.description.name;
    cell.area = w.area;
    if (w.description.ratioed) {
      cell.swing_low = w.description.threshold.swing_low;
      cell.swing_high = w.description.threshold.swing_high;
    }

    // leakage
    const std::string leak_file = (fs::path(runs) / leak_jobs[c].name / "leakage.txt").string();
    auto state_text = [&](std::size_t k) { return "input state " + std::to_string(k); };
    auto powers = read_rows(leak_file, leak_states[c].size(), 1, cell.name + " leakage at " + corner.name, state_text);
    for (std::size_t k = 0; k < powers.size(); ++k) {
      std::string when;
      for (const auto &[name, value] : leak_states[c][k])
        when += (when.empty() ? "" : "&") + std::string(value ? "" : "!") + name;
      // pW, the kit's leakage_power_unit
      cell.leakage.push_back({when, powers[k][0] * 1e12});
    }

    LibertyOutput output;
    output.name = w.function.output();
    output.function = w.function.liberty();
    output.min_capacitance = header.index_2.front();
    output.max_capacitance = header.index_2.back();
    std::map<std::string, LibertyInput> inputs;
    nlohmann::json cell_record = {{"cell", cell.name}, {"corner", corner.name}, {"arcs", nlohmann::json::array()}};
    for (const auto &pw : pins) {
      if (pw.cell != c) continue;
      TimingArc arc;
      arc.related_pin = pw.pin.pin;
      arc.sense = pw.pin.sense();
      for (Table *t : {&arc.cell_rise, &arc.rise_transition, &arc.cell_fall, &arc.fall_transition, &arc.rise_power,
                       &arc.fall_power}) {
        t->index_1 = header.index_1;
        t->index_2 = header.index_2;
        t->values.assign(header.index_1.size(), std::vector<double>(header.index_2.size(), 0));
      }
      // each point takes the slowest chosen state for each output edge, with its slew and energy
      std::vector<std::vector<double>> to_vih(header.index_1.size(), std::vector<double>(header.index_2.size())),
          to_vil = to_vih;
      for (std::size_t k = 0; k < full.size(); ++k) {
        std::size_t i = k / header.index_2.size(), j = k % header.index_2.size();
        std::size_t rise = pw.chosen[0], fall = pw.chosen[0];
        for (std::size_t s : pw.chosen) {
          if (pw.tables[s][k].delay_rise > pw.tables[rise][k].delay_rise) rise = s;
          if (pw.tables[s][k].delay_fall > pw.tables[fall][k].delay_fall) fall = s;
        }
        const auto &r = pw.tables[rise][k], &f = pw.tables[fall][k];
        arc.cell_rise.values[i][j] = r.delay_rise * 1e9;
        arc.rise_transition.values[i][j] = r.slew_rise * 1e9;
        arc.rise_power.values[i][j] = r.energy_rise * 1e12;
        arc.cell_fall.values[i][j] = f.delay_fall * 1e9;
        arc.fall_transition.values[i][j] = f.slew_fall * 1e9;
        arc.fall_power.values[i][j] = f.energy_fall * 1e12;
        to_vih[i][j] = r.band_rise * 1e9;
        to_vil[i][j] = f.band_fall * 1e9;
      }
      // pin capacitance as charge over swing, at a mid transition and the least load, in the
      // chosen state with the slowest rising output there
      const std::size_t k_cap = (header.index_1.size() / 2) * header.index_2.size();
      std::size_t cap_state = pw.chosen[0];
      for (std::size_t s : pw.chosen)
        if (pw.tables[s][k_cap].delay_rise > pw.tables[cap_state][k_cap].delay_rise) cap_state = s;
      const auto &cap = pw.tables[cap_state][k_cap];
      inputs[pw.pin.pin] = {pw.pin.pin, cap.charge_rise / corner.vdd * 1e12, cap.charge_fall / corner.vdd * 1e12,
                            header.index_1.back()};
      output.arcs.push_back(arc);

      nlohmann::json states = nlohmann::json::array();
      for (std::size_t s = 0; s < pw.pin.states.size(); ++s) {
        nlohmann::json entry = {{"when", pw.pin.states[s].when()}, {"positive", pw.pin.states[s].positive},
                                {"chosen", std::count(pw.chosen.begin(), pw.chosen.end(), s) > 0}};
        if (!pw.screens[s].empty()) {
          entry["screen_delay_rise_ns"] = {pw.screens[s][0].delay_rise * 1e9, pw.screens[s][1].delay_rise * 1e9};
          entry["screen_delay_fall_ns"] = {pw.screens[s][0].delay_fall * 1e9, pw.screens[s][1].delay_fall * 1e9};
        }
        states.push_back(entry);
      }
      cell_record["arcs"].push_back({{"related_pin", arc.related_pin}, {"sense", arc.sense}, {"states", states},
                                     {"rise_50_to_vih_ns", to_vih}, {"fall_50_to_vil_ns", to_vil}});
    }
    for (const auto &name : w.function.inputs()) {
      if (!o.only_pin.empty() && name != o.only_pin) continue;
      auto it = inputs.find(name);
      if (it == inputs.end()) throw Error("cell " + cell.name + ": input " + name + " has no arc, so no capacitance");
      cell.inputs.push_back(it->second);
      if (!(it->second.rise_capacitance > 0 && it->second.fall_capacitance > 0))
        throw Error("cell " + cell.name + ": input " + name + " measured no capacitance at " + corner.name);
    }
    cell.outputs.push_back(output);
    const auto worst = worst_leakage(cell.leakage);
    cell_record["leakage_pw"] = nlohmann::json::object();
    for (const auto &s : cell.leakage) cell_record["leakage_pw"][s.when] = s.power_pw;
    cell_record["worst_leakage"] = {{"when", cell.leakage[worst].when}, {"power_pw", cell.leakage[worst].power_pw}};
    record.push_back(cell_record);
    cells.push_back(cell);
  }

  // The record beside the Liberty gives, for each arc and point, the time from the output's 50%
  // crossing to the flop's VIH or VIL, which the block adds to a ratioed output's arrival.
  if (o.only_pin.empty() && !o.per_point) {
    nlohmann::json beside = {{"generator", "hrcells char"}, {"library", header.name}, {"corner", corner.name},
                             {"process", corner.process}, {"vdd", corner.vdd}, {"temperature", corner.temp},
                             {"flop", "sg13g2_dfrbp_1"},
                             {"vil", band.vil}, {"vih", band.vih}, {"index_1_ns", header.index_1},
                             {"index_2_pf", header.index_2}, {"cells", record}};
    StagedFiles files;
    files.stage(o.out, write_liberty(header, cells, "hrcells char at " + corner.name));
    files.stage(fs::path(o.out).replace_extension(".json").string(), significant(beside, 6).dump(1) + "\n");
    files.commit();
  }
  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  out << "hrcells char " << corner.name << ": " << cells.size() << " cells, " << sessions << " ngspice sessions, "
      << transients << " transients, " << std::fixed << std::setprecision(1) << seconds << " s, "
      << std::setprecision(1) << transients / seconds << " transients per second\n";
  for (const auto &c : cells) {
    const auto worst = worst_leakage(c.leakage);
    err << std::fixed << "  " << c.name << ": " << c.outputs[0].arcs.size() << " related pins, worst leakage "
        << std::setprecision(1) << c.leakage[worst].power_pw << " pW when " << c.leakage[worst].when << "\n";
  }
  return 0;
}

}  // namespace hr
