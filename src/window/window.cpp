#include "window/window.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <ostream>
#include <regex>
#include <sstream>

#include "geom/geom.hpp"
#include "netlist/cdl.hpp"
#include "netlist/spice.hpp"
#include "sizing/sizing.hpp"
#include "spice/ngspice.hpp"

namespace fs = std::filesystem;

namespace hr {

namespace {

std::string word_text(const Threshold &threshold, const WindowRead &r) {
  std::ostringstream s;
  s << threshold.clock << " " << r.read.clk_high;
  for (std::size_t i = 0; i < r.on.size(); ++i) s << ", " << threshold.inputs[i] << " " << r.on[i];
  return s.str();
}

}  // namespace

std::vector<WindowRead> window_reads(const Threshold &threshold) {
  const int n = threshold.n;
  if (n < 1 || n > 16 || static_cast<int>(threshold.inputs.size()) != n)
    throw Error("a window bench needs 1 to 16 inputs, each named");
  if (threshold.m < 1 || threshold.m > n) throw Error("a window bench needs 1 <= m <= n");
  std::vector<WindowRead> reads;
  for (bool clk_high : {true, false}) {
    // CLK high: m-weight, CLK low: (m + 1)-weight
    const int weight = clk_high ? threshold.m : threshold.m + 1;
    for (int k = 0; k <= n; ++k)
      for (int mask = (1 << n) - 1; mask >= 0; --mask) {
        std::vector<bool> on(n);
        int count = 0;
        for (int i = 0; i < n; ++i) {
          on[i] = (mask >> (n - 1 - i)) & 1;
          count += on[i];
        }
        if (count == k) reads.push_back({{clk_high, k, k < weight, 0, 0}, on});
      }
  }
  return reads;
}

WindowFigures window_figures(std::vector<WindowRead> &reads, const Band &band) {
  if (reads.empty()) throw Error("no reads to judge");
  if (!(band.vil < band.vih)) throw Error("flop band has VIL at or above VIH");
  WindowFigures f;
  f.vil_v = band.vil;
  f.vih_v = band.vih;
  bool any_zero = false, any_one = false;
  for (std::size_t i = 0; i < reads.size(); ++i) {
    Read &r = reads[i].read;
    r.margin = r.expect_one ? r.vout - band.vih : band.vil - r.vout;
    if (r.margin < reads[f.worst].read.margin) f.worst = i;
    if (r.expect_one) {
      f.voh_v = any_one ? std::min(f.voh_v, r.vout) : r.vout;
      any_one = true;
    } else {
      f.vol_v = any_zero ? std::max(f.vol_v, r.vout) : r.vout;
      any_zero = true;
    }
  }
  if (!any_zero || !any_one) throw Error("a window needs reads that must be 0 and reads that must be 1");
  f.margin_mv = reads[f.worst].read.margin * 1000;
  return f;
}

std::vector<double> read_levels(const std::string &path, std::size_t count) {
  auto rows = read_rows(path, count, 1, "window levels", [](std::size_t k) { return "read " + std::to_string(k); });
  std::vector<double> levels;
  for (const auto &row : rows) levels.push_back(row[0]);
  return levels;
}

int run_window(const WindowOptions &o, std::ostream &out, std::ostream &err) {
  const std::string header = fs::absolute(bench_input(o.header, "SIGNOFF_HEADER", "--header")).string();
  const std::string netlist = fs::absolute(bench_input(o.netlist, "SIGNOFF_NETLIST", "--netlist")).string();
  const std::string dir = bench_input(o.dir, "SIGNOFF_DIR", "--dir");
  const double vdd = parse_vdd(bench_input(o.vdd, "SIGNOFF_VDD", "--vdd"));
  const char *corner_env = std::getenv("SIGNOFF_CORNER");
  const std::string corner = corner_env && *corner_env ? corner_env : "no corner named";
  for (const auto &f : {header, netlist})
    if (!fs::is_regular_file(f)) throw Error("file " + f + " does not exist");

  // cell, its CDL ports and the netlist under test
  const fs::path source = fs::path(o.cells_dir) / o.cell;
  auto description = Description::from_toml((source / (o.cell + ".toml")).string());
  if (!description.ratioed) throw Error("cell " + o.cell + " has no [threshold] table, so it has no window");
  const Threshold &th = description.threshold;
  auto schematic = read_subckt((source / (o.cell + ".cdl")).string(), o.cell);
  check_ports(netlist, o.cell, schematic.ports);
  check_values(netlist, o.cell, read_device_ranges(o.devices));

  std::vector<std::string> nets;
  for (const auto &port : schematic.ports) {
    const auto &info = description.port(port);
    if (std::find(th.inputs.begin(), th.inputs.end(), port) != th.inputs.end() || port == th.clock)
      nets.push_back("in_" + lowercase(port));
    else if (port == th.output)
      nets.push_back("out");
    else if (info.direction == "power")
      nets.push_back("vdd");
    else if (info.direction == "ground")
      nets.push_back("0");
    else
      throw Error("cell " + o.cell + " has port " + port + " that the window bench cannot drive");
  }

  SpiceKit kit{o.kit_root};
  auto reads = window_reads(th);

  // One session holds the cell and the flop, so the band and the reads come from the same mismatch
  // sample. The kit's stdcell netlist is included only when neither input file already defines the flop.
  std::ostringstream d;
  d << "* window bench, " << o.cell << ", " << corner << "\n"
    << ".include \"" << header << "\"\n"
    << ".include \"" << netlist << "\"\n";
  if (!defines_subckt(header, "sg13g2_dfrbp_1") && !defines_subckt(netlist, "sg13g2_dfrbp_1"))
    d << ".include \"" << kit.stdcell_spice() << "\"\n";
  d << "Vdd vdd 0 " << vdd << "\n";
  for (const auto &name : th.inputs) d << "Vin_" << lowercase(name) << " in_" << lowercase(name) << " 0 0\n";
  d << "Vin_" << lowercase(th.clock) << " in_" << lowercase(th.clock) << " 0 0\nXcell";
  for (const auto &net : nets) d << " " << net;
  d << " " << o.cell << "\n";

  // flop with CLK low, so the master is transparent and D sees its loaded first stage
  d << sampler_lines("flop", "flop_d", vdd) << "Vflop_d flop_d 0 0\n";

  d << ".control\nset num_threads=1\n";
  for (std::size_t r = 0; r < reads.size(); ++r) {
    d << "alter Vin_" << lowercase(th.clock) << " dc = " << (reads[r].read.clk_high ? vdd : 0) << "\n";
    for (int i = 0; i < th.n; ++i) d << "alter Vin_" << lowercase(th.inputs[i]) << " dc = " << (reads[r].on[i] ? vdd : 0) << "\n";
    d << "op\nlet level = v(out)\necho \"" << r << " $&level\" >> levels.txt\n";
  }
  d << "dc Vflop_d 0 " << vdd << " 0.001\nwrdata transfer.txt v(flop_d) v(xflop.db)\n.endc\n.end\n";

  Job job{"window", d.str(), {"levels.txt", "transfer.txt"}};
  auto results = run_jobs(kit, {job}, dir, 1);
  const fs::path folder = results.at(0).folder;

  auto levels = read_levels((folder / "levels.txt").string(), reads.size());
  for (std::size_t r = 0; r < reads.size(); ++r) reads[r].read.vout = levels[r];
  auto transfer = read_wrdata((folder / "transfer.txt").string(), 4);
  Band band = unity_gain_band(transfer[1], transfer[3]);
  auto figures = window_figures(reads, band);

  // human table
  err << "window " << o.cell << " " << corner << "\n"
      << std::fixed << std::setprecision(4) << "sg13g2_dfrbp_1 D band: VIL " << band.vil << " V, VIH " << band.vih
      << " V\n"
      << std::setw(static_cast<int>(th.clock.size())) << th.clock;
  for (const auto &name : th.inputs) err << " " << name;
  err << "  reads  Y (V)   margin (mV)\n";
  for (const auto &r : reads) {
    err << std::setw(static_cast<int>(th.clock.size())) << r.read.clk_high;
    for (int i = 0; i < th.n; ++i) err << " " << std::setw(static_cast<int>(th.inputs[i].size())) << r.on[i];
    err << "  " << std::setw(5) << r.read.expect_one << "  " << std::setprecision(4) << r.read.vout << "  "
        << std::setw(10) << std::setprecision(1) << r.read.margin * 1000 << "\n";
  }
  err << std::setprecision(1) << "least margin " << figures.margin_mv << " mV at "
      << word_text(th, reads[figures.worst]) << "\n";

  out << std::fixed << std::setprecision(3) << "margin_mv = " << figures.margin_mv << "\n"
      << std::setprecision(5) << "vol_v = " << figures.vol_v << "\nvoh_v = " << figures.voh_v << "\nvil_v = "
      << figures.vil_v << "\nvih_v = " << figures.vih_v << "\n";
  return 0;
}

}  // namespace hr
