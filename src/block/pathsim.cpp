#include "block/pathsim.hpp"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <ostream>
#include <regex>
#include <sstream>

#include "cells/function.hpp"
#include "geom/geom.hpp"
#include "netlist/spice.hpp"
#include "spice/ngspice.hpp"

namespace fs = std::filesystem;

namespace hr {

namespace {

std::string read_text(const std::string &path, const std::string &what) {
  std::ifstream in(path);
  if (!in) throw Error(what + " " + path + " cannot be read");
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::vector<std::string> split_csv(const std::string &line) {
  std::vector<std::string> fields;
  std::stringstream s(line);
  std::string field;
  while (std::getline(s, field, ',')) fields.push_back(field);
  if (!line.empty() && line.back() == ',') fields.emplace_back();
  return fields;
}

// Verilog and SPEF escape: "\dut[0].u_thr " and "launch_q\[6\]" both name dut[0].u_thr and launch_q[6]
std::string unescape(std::string name) {
  if (!name.empty() && name.front() == '\\' && name.find("\\[") == std::string::npos) return name.substr(1);
  std::string plain;
  for (std::size_t i = 0; i < name.size(); ++i)
    if (name[i] != '\\') plain += name[i];
  return plain;
}

std::string spice_name(const std::string &net) {
  std::string name;
  for (char c : net) name += std::isalnum(static_cast<unsigned char>(c)) ? static_cast<char>(std::tolower(c)) : '_';
  return name;
}

double value_at(const std::vector<double> &time, const std::vector<double> &value, double t) {
  auto upper = std::lower_bound(time.begin(), time.end(), t);
  if (upper == time.begin() || upper == time.end()) throw Error("pathsim: no waveform point around " + std::to_string(t * 1e9) + " ns");
  const std::size_t i = static_cast<std::size_t>(upper - time.begin());
  const double u = (t - time[i - 1]) / (time[i] - time[i - 1]);
  return value[i - 1] + u * (value[i] - value[i - 1]);
}

}  // namespace

StaPath worst_sta_path(const std::string &csv) {
  std::istringstream in(read_text(csv, "path table"));
  std::string line;
  if (!std::getline(in, line)) throw Error("path table " + csv + " is empty");
  const auto header = split_csv(line);
  std::map<std::string, std::size_t> column;
  for (std::size_t i = 0; i < header.size(); ++i) column[header[i]] = i;
  for (const char *name : {"sampler", "cell", "pin", "edge", "slack_ns"})
    if (!column.count(name)) throw Error("path table " + csv + " has no column " + name);

  StaPath worst;
  bool found = false;
  int number = 1;
  while (std::getline(in, line)) {
    ++number;
    if (line.empty()) continue;
    const auto fields = split_csv(line);
    if (fields.size() != header.size())
      throw Error("path table " + csv + " line " + std::to_string(number) + " has " + std::to_string(fields.size()) +
                  " fields, not " + std::to_string(header.size()));
    StaPath row{fields[column["sampler"]], fields[column["cell"]], fields[column["pin"]], fields[column["edge"]], 0};
    row.slack_ns = parse_number(fields[column["slack_ns"]], "path table " + csv + " line " + std::to_string(number));
    if (row.edge != "rise" && row.edge != "fall")
      throw Error("path table " + csv + " line " + std::to_string(number) + " has edge '" + row.edge + "'");
    if (!found || row.slack_ns < worst.slack_ns) worst = row;
    found = true;
  }
  if (!found) throw Error("path table " + csv + " has no path");
  return worst;
}

double sdc_period(const std::string &sdc) {
  static const std::regex line_re(R"(^set clk_period\s+(\S+)\s*$)");
  std::istringstream in(read_text(sdc, "SDC"));
  std::string line;
  std::vector<double> found;
  while (std::getline(in, line)) {
    std::smatch m;
    if (std::regex_match(line, m, line_re)) found.push_back(parse_number(m[1], "SDC " + sdc + " clk_period"));
  }
  if (found.size() != 1) throw Error("SDC " + sdc + " must set clk_period on exactly one line");
  if (!(found[0] > 0)) throw Error("SDC " + sdc + " sets clk_period to " + std::to_string(found[0]));
  return found[0];
}

std::map<std::string, double> spef_wire_caps(const std::string &spef) {
  std::istringstream in(read_text(spef, "SPEF"));
  std::string line;
  std::map<std::string, std::string> names;
  std::map<std::string, double> caps;
  double unit_pf = 0;
  bool pin_cap_none = false, in_map = false;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::string key;
    words >> key;
    if (key == "*DESIGN_FLOW") pin_cap_none = line.find("\"PIN_CAP NONE\"") != std::string::npos;
    if (key == "*C_UNIT") {
      double scale = 0;
      std::string unit;
      words >> scale >> unit;
      if (unit == "PF") unit_pf = scale;
      else if (unit == "FF") unit_pf = scale * 1e-3;
      else throw Error("SPEF " + spef + " line " + std::to_string(number) + ": unknown capacitance unit '" + unit + "'");
    }
    if (key == "*NAME_MAP") {
      in_map = true;
      continue;
    }
    if (in_map) {
      if (key.size() > 1 && key[0] == '*' && std::isdigit(static_cast<unsigned char>(key[1]))) {
        std::string name;
        words >> name;
        names[key] = unescape(name);
        continue;
      }
      if (!key.empty()) in_map = false;
    }
    if (key == "*D_NET") {
      std::string net, total;
      words >> net >> total;
      if (unit_pf == 0) throw Error("SPEF " + spef + " has a net before its *C_UNIT");
      auto mapped = names.find(net);
      const std::string name = mapped != names.end() ? mapped->second : unescape(net);
      caps[name] = parse_number(total, "SPEF " + spef + " line " + std::to_string(number)) * unit_pf;
    }
  }
  if (!pin_cap_none)
    throw Error("SPEF " + spef + " does not say \"PIN_CAP NONE\", so its net totals may hold pin capacitance");
  if (caps.empty()) throw Error("SPEF " + spef + " has no *D_NET");
  return caps;
}

NetlistInstance find_instance(const std::string &verilog, const std::string &name) {
  static const std::regex statement_re(R"(^\s*(\w+)\s+(\\\S+|\w+)\s*\(([\s\S]*)\)\s*$)");
  static const std::regex pin_re(R"(\.(\w+)\s*\(\s*(\\\S+|[^\s)]*)\s*\))");
  std::istringstream in(read_text(verilog, "netlist"));
  std::string statement;
  while (std::getline(in, statement, ';')) {
    std::smatch m;
    if (!std::regex_match(statement, m, statement_re) || unescape(m[2]) != name) continue;
    NetlistInstance instance{m[1], {}};
    const std::string pins = m[3];
    for (std::sregex_iterator it(pins.begin(), pins.end(), pin_re), end; it != end; ++it)
      instance.pins[(*it)[1]] = unescape((*it)[2]);
    return instance;
  }
  throw Error("netlist " + verilog + " has no instance " + name);
}

std::vector<PathCycle> path_cycles(const Description &description) {
  const Function function = Function::parse(description.function);
  const std::string clock = description.ratioed ? description.threshold.clock : "";
  std::vector<std::string> inputs;
  for (const auto &port : description.ports)
    if (port.direction == "input" && port.name != clock) inputs.push_back(port.name);
  if (inputs.empty() || inputs.size() > 8)
    throw Error("cell " + description.name + " has " + std::to_string(inputs.size()) + " data inputs; pathsim takes 1 to 8");

  const std::size_t words = std::size_t{1} << inputs.size();
  std::vector<PathCycle> cycles;
  for (std::size_t k = 0; k < words + 2; ++k) {
    const std::size_t word = k % words;
    PathCycle cycle;
    for (std::size_t i = 0; i < inputs.size(); ++i) cycle.word[inputs[i]] = (word >> (inputs.size() - 1 - i)) & 1;
    auto values = cycle.word;
    if (!clock.empty()) values[clock] = true;
    cycle.clk_high_value = function.eval(values);
    if (!clock.empty()) values[clock] = false;
    cycle.clk_low_value = function.eval(values);
    cycles.push_back(cycle);
  }
  return cycles;
}

void require_both_edges(const std::vector<PathCycle> &cycles, bool sampled_on_fall, const std::string &cell) {
  bool on_rise = false, on_fall = false;
  for (std::size_t k = 0; k < cycles.size(); ++k) {
    if (k > 0 && cycles[k].clk_high_value != cycles[k - 1].clk_low_value) on_rise = true;
    if (cycles[k].clk_high_value != cycles[k].clk_low_value) on_fall = true;
  }
  if (!on_rise) throw Error("the sequence never changes the output of " + cell + " on a rising edge");
  if (sampled_on_fall && !on_fall) throw Error("the sequence never changes the output of " + cell + " on a falling edge");
}

int run_pathsim(const PathSimOptions &o, std::ostream &out, std::ostream &err) {
  const std::string header = fs::absolute(bench_input(o.header, "SIGNOFF_HEADER", "--header")).string();
  const std::string netlist = fs::absolute(bench_input(o.netlist, "SIGNOFF_NETLIST", "--netlist")).string();
  const std::string dir = bench_input(o.dir, "SIGNOFF_DIR", "--dir");
  const double vdd = parse_vdd(bench_input(o.vdd, "SIGNOFF_VDD", "--vdd"));
  const std::string corner = bench_input(o.corner, "SIGNOFF_CORNER", "--corner");
  for (const auto &f : {header, netlist})
    if (!fs::is_regular_file(f)) throw Error("file " + f + " does not exist");

  // worst path and its cell in the routed netlist
  const std::string paths = o.paths.empty() ? o.block_dir + "/paths_" + corner + ".csv" : o.paths;
  const StaPath worst = worst_sta_path(paths);
  const NetlistInstance instance = find_instance(o.block_dir + "/6_final.v", worst.instance);
  if (instance.master != o.cell)
    throw Error("the worst path of " + paths + " runs through " + worst.instance + ", a " + instance.master +
                ", not a " + o.cell + "; set the bench's cell to " + instance.master);
  const auto caps = spef_wire_caps(o.block_dir + "/6_final.spef");
  if (!std::isnan(o.period_ns) && !(o.period_ns > 0)) throw Error("period " + std::to_string(o.period_ns) + " ns is not above 0");
  const double period = std::isnan(o.period_ns) ? sdc_period(o.sdc) : o.period_ns;
  if (!(o.clock_edge_ns > 0 && o.clock_edge_ns < period / 4)) throw Error("clock edge must lie between 0 and T/4");

  const fs::path source = fs::path(o.cells_dir) / o.cell;
  auto description = Description::from_toml((source / (o.cell + ".toml")).string());
  const auto ports = subckt_ports(netlist, o.cell);
  check_values(netlist, o.cell, read_device_ranges(o.devices));
  const std::string clock = description.ratioed ? description.threshold.clock : "";
  const bool sampled_on_fall = description.ratioed;
  auto cycles = path_cycles(description);
  require_both_edges(cycles, sampled_on_fall, o.cell);

  auto wire_cap = [&](const std::string &pin) {
    auto net = instance.pins.find(pin);
    if (net == instance.pins.end()) throw Error("instance " + worst.instance + " has no pin " + pin + " in the netlist");
    auto cap = caps.find(net->second);
    if (cap == caps.end()) throw Error("SPEF has no net " + net->second + " of " + worst.instance + "/" + pin);
    return cap->second;
  };

  // Ideal clock, equal at every clock pin: edges at k T and k T + T/2, each 50% crossing centred
  // on its ramp. Launch flops take word k on edge k + 1, so each word is held for one period.
  const double t = period * 1e-9, edge = o.clock_edge_ns * 1e-9, d_edge = 50e-12;
  const std::size_t count = cycles.size();
  auto rising = [&](std::size_t k) { return static_cast<double>(k + 1) * t; };
  const double stop = rising(count + 1) + 0.05 * t;

  std::ostringstream d;
  d << "* pathsim, " << o.cell << " " << worst.instance << ", " << corner << ", T = " << period << " ns\n"
    << ".include \"" << header << "\"\n"
    << ".include \"" << netlist << "\"\n";
  SpiceKit kit{o.kit_root};
  if (!defines_subckt(header, "sg13g2_dfrbp_1") && !defines_subckt(netlist, "sg13g2_dfrbp_1"))
    d << ".include \"" << kit.stdcell_spice() << "\"\n";
  d << std::setprecision(12) << "Vdd vdd 0 " << vdd << "\n"
    << "Vclk clk 0 PULSE(0 " << vdd << " " << t - edge / 2 << " " << edge << " " << edge << " " << t / 2 - edge << " "
    << t << ")\n"
    << "Vrb rb 0 PWL(0 0 " << t / 2 << " 0 " << t / 2 + d_edge << " " << vdd << ")\n"
    << "Xclk_n clk_n clk vdd 0 sg13g2_inv_1\n";

  // launch flops, one for each data input, with the routed wire on Q
  for (const auto &[pin, value] : cycles[0].word) {
    const std::string name = spice_name(pin);
    d << "Vd_" << name << " d_" << name << " 0 PWL(0 " << (value ? vdd : 0.0);
    for (std::size_t k = 1; k < count; ++k) {
      const double level = cycles[k].word.at(pin) ? vdd : 0.0;
      const double change = rising(k) - t / 2;
      d << " " << change << " " << (cycles[k - 1].word.at(pin) ? vdd : 0.0) << " " << change + d_edge << " " << level;
    }
    d << ")\n"
      << "Xlaunch_" << name << " in_" << name << " in_" << name << "_n clk d_" << name << " rb vdd 0 sg13g2_dfrbp_1\n"
      << "Cwire_" << name << " in_" << name << " 0 " << wire_cap(pin) * 1e-12 << "\n";
  }

  // the cell, its routed output wire and the samplers
  std::string output;
  d << "Xcell";
  for (const auto &port : ports) {
    const auto &info = description.port(port);
    if (info.direction == "power") d << " vdd";
    else if (info.direction == "ground") d << " 0";
    else if (port == clock) d << " clk";
    else if (info.direction == "output") {
      d << " out";
      output = port;
    } else if (info.direction == "input") d << " in_" << spice_name(port);
    else throw Error("cell " + o.cell + " has port " + port + " that pathsim cannot connect");
  }
  d << " " << o.cell << "\n";
  if (output.empty()) throw Error("cell " + o.cell + " has no output port");
  d << "Cwire_out out 0 " << wire_cap(output) * 1e-12 << "\n"
    << "Xrise q_rise q_rise_n clk out rb vdd 0 sg13g2_dfrbp_1\n"
    << "Xfall q_fall q_fall_n clk_n out rb vdd 0 sg13g2_dfrbp_1\n"
    << ".control\nset num_threads=1\n"
    << "tran 2p " << stop << " 0 10p\n"
    << "wrdata path.txt v(q_rise) v(q_fall) v(out)\n.endc\n.end\n";

  Job job{"pathsim", d.str(), {"path.txt"}};
  auto results = run_jobs(kit, {job}, dir, 1);
  auto wave = read_wrdata((fs::path(results.at(0).folder) / "path.txt").string(), 6);

  // Each sampler is read just before its next capture edge. A level between 20% and 80% of VDD
  // is neither value and counts as wrong.
  const double before = 0.05 * t;
  int samples = 0, wrong = 0;
  err << "pathsim " << o.cell << " " << worst.instance << " " << corner << ", T = " << period
      << " ns, worst path from " << worst.pin << " (" << worst.edge << ") to " << worst.sampler << "\n"
      << "cycle  word  CLK-high expect read  CLK-low expect read\n";
  auto judge = [&](const std::vector<double> &column, double at, bool expected, std::string &text) {
    const double level = value_at(wave[0], column, at);
    const bool clean = level < 0.2 * vdd || level > 0.8 * vdd;
    const bool right = clean && (level > 0.5 * vdd) == expected;
    ++samples;
    if (!right) ++wrong;
    std::ostringstream s;
    s << std::fixed << std::setprecision(3) << expected << " " << level << (right ? "" : " wrong");
    text = s.str();
  };
  for (std::size_t k = 0; k < count; ++k) {
    std::string word, high = "-", low;
    for (const auto &[pin, value] : cycles[k].word) word += value ? '1' : '0';
    if (sampled_on_fall) judge(wave[3], rising(k + 1) + t / 2 - before, cycles[k].clk_high_value, high);
    judge(wave[1], rising(k + 2) - before, cycles[k].clk_low_value, low);
    err << std::setw(5) << k << "  " << word << "  " << high << "  " << low << "\n";
  }

  out << "samples = " << samples << "\nwrong_samples = " << wrong << "\nsampled_ok = " << (wrong == 0 ? 1 : 0)
      << "\n" << std::fixed << std::setprecision(4) << "period_ns = " << period << "\n";
  return 0;
}

}  // namespace hr
