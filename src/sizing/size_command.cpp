#include "sizing/size_command.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <iomanip>
#include <nlohmann/json.hpp>
#include <ostream>

#include "geom/gds.hpp"
#include "geom/geom.hpp"
#include "sizing/sizing.hpp"

namespace fs = std::filesystem;

namespace hr {

namespace {

struct CornerResult {
  Corner corner;
  DeviceFit nmos, pmos;
  Band band;
  double voh = 0, vol = 0;
  SquareLaw law;
  Window pmm, total;
  std::vector<Read> reads;
};

double snap_um(double um) { return std::round(um * 200.0) / 200.0; }  // 5 nm

// width for an aspect ratio at the given length, lengthening the device under the least width
void width_for(double ratio, double length, double least, double &w, double &l) {
  w = ratio * length;
  l = length;
  if (w < least) {
    l = length * least / w;
    w = least;
  }
  w = snap_um(w);
  l = snap_um(l);
}

nlohmann::json window_json(const Window &w) { return {{"low", w.low}, {"high", w.high}, {"empty", w.empty()}}; }

}  // namespace

int run_size(const SizeOptions &o, std::ostream &out, std::ostream &err) {
  if (o.m < 1 || o.n < o.m) throw Error("size needs 1 <= m <= n");
  SpiceKit kit{o.kit_root};
  kit.require_files();
  auto all = read_corners(o.spec);
  std::vector<Corner> corners;
  if (o.corners.empty()) corners = all;
  for (const auto &name : o.corners) corners.push_back(find_corner(all, name));
  const std::string label = o.label.empty() ? "m" + std::to_string(o.m) + "n" + std::to_string(o.n) : o.label;
  const std::string runs = (fs::path(o.out_dir) / "runs" / label).string();
  int workers = workers_for(o.jobs);

  // device fits and the flop's band, every corner at once
  std::vector<Job> jobs;
  for (const auto &c : corners) {
    jobs.push_back(device_job(kit, c, false, o.wn, o.ln, 0.05, c.name + "_nmos"));
    jobs.push_back(device_job(kit, c, true, o.wn, o.lp, 0.05, c.name + "_pmos"));
    jobs.push_back(flop_job(kit, c, c.name + "_flop"));
  }
  run_jobs(kit, jobs, runs, workers);

  std::vector<CornerResult> results;
  for (const auto &c : corners) {
    CornerResult r;
    r.corner = c;
    r.nmos = fit_extrapolation(read_device_sweep(runs + "/" + c.name + "_nmos", o.wn, o.ln, 0.05));
    r.pmos = fit_extrapolation(read_device_sweep(runs + "/" + c.name + "_pmos", o.wn, o.lp, 0.05));
    r.band = read_flop_band(runs + "/" + c.name + "_flop");
    r.voh = r.band.vih + o.margin_mv * 1e-3;
    r.vol = r.band.vil - o.margin_mv * 1e-3;
    r.law = {c.vdd, r.nmos.vt, -r.pmos.vt, r.nmos.kp, r.pmos.kp};
    r.pmm = ratio_window(r.law, o.m - 1, r.voh, r.vol);
    r.total = ratio_window(r.law, o.m, r.voh, r.vol);
    results.push_back(r);
  }

  // one set of sizes for every corner: the middle of the windows' overlap
  Window pmm{0, 1e9}, total{0, 1e9};
  for (const auto &r : results) {
    pmm = {std::max(pmm.low, r.pmm.low), std::min(pmm.high, r.pmm.high)};
    total = {std::max(total.low, r.total.low), std::min(total.high, r.total.high)};
  }
  StageSizes sizes{o.m, o.n, o.wn, o.ln, o.wpmm, o.lpmm > 0 ? o.lpmm : o.lp, o.wpm1, o.lpm1 > 0 ? o.lpm1 : o.lp,
                   o.pmm_fingers, o.pm1_fingers};
  const double least = 0.15;
  if (o.wpmm <= 0 || o.wpm1 <= 0) {
    double ratio_pmm = (pmm.low + pmm.high) / 2;
    double ratio_pm1 = (total.low + total.high) / 2 - ratio_pmm;
    if (pmm.empty() || total.empty() || ratio_pm1 <= 0)
      throw Error("the square-law windows of relations (6) and (7) leave no common size over the corners; "
                  "give --wpmm and --wpm1 to simulate chosen sizes");
    if (o.wpmm <= 0) width_for(ratio_pmm * o.wn / o.ln, sizes.lpmm, least, sizes.wpmm, sizes.lpmm);
    if (o.wpm1 <= 0) width_for(ratio_pm1 * o.wn / o.ln, sizes.lpm1, least, sizes.wpm1, sizes.lpm1);
  }

  jobs.clear();
  for (const auto &r : results) jobs.push_back(stage_job(kit, r.corner, sizes, r.corner.name + "_stage"));
  run_jobs(kit, jobs, runs, workers);

  int status = 0;
  StagedFiles files;
  out << std::fixed << std::setprecision(3);
  out << "m/(m+1) stage " << label << ": m = " << o.m << ", n = " << o.n << ", nm " << sizes.wn << "/" << sizes.ln
      << " um, pmm " << sizes.wpmm << "/" << sizes.lpmm << " um in " << sizes.pmm_fingers << ", pm1 " << sizes.wpm1
      << "/" << sizes.lpm1 << " um in " << sizes.pm1_fingers << ", margin " << std::setprecision(0) << o.margin_mv << " mV\n";
  for (auto &r : results) {
    r.reads = stage_reads(sizes);
    read_stage(runs + "/" + r.corner.name + "_stage", r.band, r.reads);
    const Read &worst = worst_read(r.reads);
    out << std::setprecision(3) << "\n" << r.corner.name << "\n"
        << "  sg13_lv_nmos  KP " << r.nmos.kp * 1e6 << " uA/V2  Vt " << r.nmos.vt << " V\n"
        << "  sg13_lv_pmos  KP " << r.pmos.kp * 1e6 << " uA/V2  Vt " << -r.pmos.vt << " V\n"
        << "  sg13g2_dfrbp_1 D  VIL " << r.band.vil << " V  VIH " << r.band.vih << " V  (VOLMAX " << r.vol
        << ", VOHMIN " << r.voh << ")\n"
        << "  relation (6), pmm:       " << r.pmm.low << " <= (W/L)pmm/(W/L)nm <= " << r.pmm.high
        << (r.pmm.empty() ? "  EMPTY" : "") << "\n"
        << "  relation (7), pmm + pm1: " << r.total.low << " <= ((W/L)pmm + (W/L)pm1)/(W/L)nm <= " << r.total.high
        << (r.total.empty() ? "  EMPTY" : "") << "\n"
        << "  simulated   CLK  k  reads  Vout V  margin mV\n";
    for (const auto &read : r.reads)
      out << "              " << (read.clk_high ? "1  " : "0  ") << std::setw(2) << read.k << "  "
          << (read.expect_one ? "1    " : "0    ") << std::setw(7) << read.vout << "  " << std::setprecision(0)
          << std::setw(7) << read.margin * 1e3 << std::setprecision(3) << "\n";
    out << "  least margin " << std::setprecision(0) << worst.margin * 1e3 << " mV (CLK " << worst.clk_high
        << ", k = " << worst.k << ")\n";
    if (r.pmm.empty() || r.total.empty()) {
      err << "hrcells: window empty: relation " << (r.pmm.empty() ? "(6)" : "(7)") << " has no aspect ratio at "
          << r.corner.name << "\n";
      status = 1;
    }
    if (worst.margin < 0) {
      err << "hrcells: window empty: the simulated stage reads " << worst.vout << " V at " << r.corner.name
          << " with CLK " << worst.clk_high << " and " << worst.k << " inputs on, inside or past the band "
          << r.band.vil << " to " << r.band.vih << " V\n";
      status = 1;
    }

    nlohmann::json record = {
        {"cell", label}, {"corner", r.corner.name}, {"process", r.corner.process}, {"vdd", r.corner.vdd},
        {"temp", r.corner.temp}, {"m", o.m}, {"n", o.n}, {"margin_mv", o.margin_mv},
        {"method", "Vt and KP by linear extrapolation at the largest gm of Id(Vgs), |Vds| = 0.05 V"},
        {"nmos", {{"w_um", o.wn}, {"l_um", o.ln}, {"kp", r.nmos.kp}, {"vt", r.nmos.vt}}},
        {"pmos", {{"w_um", o.wn}, {"l_um", o.lp}, {"kp", r.pmos.kp}, {"vt", -r.pmos.vt}}},
        {"flop", {{"vil", r.band.vil}, {"vih", r.band.vih}}}, {"vol_max", r.vol}, {"voh_min", r.voh},
        {"relation6_pmm", window_json(r.pmm)}, {"relation7_pmm_pm1", window_json(r.total)},
        {"sizes", {{"wn", sizes.wn}, {"ln", sizes.ln}, {"wpmm", sizes.wpmm}, {"lpmm", sizes.lpmm},
                   {"wpm1", sizes.wpm1}, {"lpm1", sizes.lpm1},
                   {"pmm_fingers", sizes.pmm_fingers}, {"pm1_fingers", sizes.pm1_fingers}}},
        {"reads", nlohmann::json::array()}, {"least_margin_mv", worst.margin * 1e3}};
    for (const auto &read : r.reads)
      record["reads"].push_back(
          {{"clk", read.clk_high ? 1 : 0}, {"k", read.k}, {"reads_one", read.expect_one}, {"vout", read.vout},
           {"margin_mv", read.margin * 1e3}});
    files.stage((fs::path(o.out_dir) / (label + "_" + r.corner.name + ".json")).string(), record.dump(1) + "\n");
  }
  files.commit();
  return status;
}

}  // namespace hr
