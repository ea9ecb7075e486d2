#include "sizing/sizing.hpp"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include "geom/geom.hpp"

namespace fs = std::filesystem;

namespace hr {

static std::vector<double> gradient(const std::vector<double> &x, const std::vector<double> &y) {
  if (x.size() != y.size() || x.size() < 3) throw Error("a sweep needs three points or more");
  std::vector<double> g(x.size());
  for (std::size_t i = 0; i < x.size(); ++i) {
    std::size_t a = i == 0 ? 0 : i - 1, b = i + 1 == x.size() ? i : i + 1;
    if (x[b] == x[a]) throw Error("sweep has two points at the same voltage");
    g[i] = (y[b] - y[a]) / (x[b] - x[a]);
  }
  return g;
}

DeviceFit fit_extrapolation(const Sweep &s) {
  auto gm = gradient(s.vgs, s.id);
  auto peak = std::max_element(gm.begin(), gm.end());
  if (*peak <= 0) throw Error("sweep has no positive transconductance");
  std::size_t i = static_cast<std::size_t>(peak - gm.begin());
  if (i == 0 || i + 1 == gm.size()) throw Error("transconductance peaks at the end of the sweep");
  DeviceFit fit;
  fit.gm_max = *peak;
  fit.vgs_at = s.vgs[i];
  fit.vt = s.vgs[i] - s.id[i] / *peak - s.vds / 2;
  fit.kp = *peak / (s.w_over_l * s.vds);
  return fit;
}

DeviceFit fit_least_squares(const Sweep &s, double share) {
  auto gm = gradient(s.vgs, s.id);
  double peak = *std::max_element(gm.begin(), gm.end());
  double sx = 0, sy = 0, sxx = 0, sxy = 0;
  int count = 0;
  for (std::size_t i = 0; i < gm.size(); ++i) {
    if (gm[i] < share * peak) continue;
    sx += s.vgs[i];
    sy += s.id[i];
    sxx += s.vgs[i] * s.vgs[i];
    sxy += s.vgs[i] * s.id[i];
    ++count;
  }
  if (count < 3) throw Error("too few points near the transconductance peak for a line fit");
  double slope = (count * sxy - sx * sy) / (count * sxx - sx * sx);
  double intercept = (sy - slope * sx) / count;
  DeviceFit fit;
  fit.gm_max = slope;
  fit.vt = -intercept / slope - s.vds / 2;
  fit.kp = slope / (s.w_over_l * s.vds);
  return fit;
}

Job device_job(const SpiceKit &kit, const Corner &corner, bool pmos, double w_um, double l_um, double vds,
               const std::string &name) {
  std::ostringstream d;
  d << "* " << (pmos ? "sg13_lv_pmos" : "sg13_lv_nmos") << " Id(Vgs) at |Vds| = " << vds << " V, " << corner.name
    << "\n"
    << kit.header(corner);
  double sign = pmos ? -1 : 1;
  d << "Vd d 0 " << sign * vds << "\nVg g 0 0\n"
    << "X1 d g 0 0 " << (pmos ? "sg13_lv_pmos" : "sg13_lv_nmos") << " w=" << w_um << "u l=" << l_um << "u\n"
    << ".control\nset num_threads=1\n"
    << "dc Vg 0 " << sign * corner.vdd << " " << sign * 0.005 << "\n"
    << "let vgs = " << (pmos ? "-v(g)" : "v(g)") << "\nlet id = " << (pmos ? "i(Vd)" : "-i(Vd)") << "\n"
    << "wrdata sweep.txt vgs id\n.endc\n.end\n";
  return {name, d.str(), {"sweep.txt"}};
}

Sweep read_device_sweep(const std::string &folder, double w_um, double l_um, double vds) {
  auto columns = read_wrdata((fs::path(folder) / "sweep.txt").string(), 4);
  Sweep s;
  s.vgs = columns[1];
  s.id = columns[3];
  s.vds = vds;
  s.w_over_l = w_um / l_um;
  return s;
}

double SquareLaw::f(double v) const {
  double headroom = vdd + vtp;
  if (headroom <= 0) throw Error("Vdd + Vtp is not positive");
  if (vdd <= vtn) throw Error("Vdd is not above Vtn");
  // above Vdd - Vtn the input devices saturate, so their current stops growing with V
  v = std::min(v, vdd - vtn);
  return (2 * (vdd - vtn) * v - v * v) / (headroom * headroom);
}

Window ratio_window(const SquareLaw &law, int k_one, double voh_min, double vol_max) {
  if (k_one < 0) throw Error("a window needs zero or more inputs that read 1");
  if (!(vol_max > 0) || !(voh_min > vol_max))
    throw Error("VOLMAX must be above 0 and below VOHMIN");
  double ratio = law.kpn / law.kpp;
  return {k_one * ratio * law.f(voh_min), (k_one + 1) * ratio * law.f(vol_max)};
}

Band unity_gain_band(const std::vector<double> &vin, const std::vector<double> &vout) {
  auto slope = gradient(vin, vout);
  // the input levels where the inverting stage's gain crosses -1, interpolated
  std::vector<double> crossings;
  for (std::size_t i = 1; i < slope.size(); ++i) {
    double a = slope[i - 1] + 1, b = slope[i] + 1;
    if ((a > 0) != (b > 0)) crossings.push_back(vin[i - 1] + (vin[i] - vin[i - 1]) * a / (a - b));
  }
  if (crossings.size() != 2)
    throw Error("transfer curve crosses unity gain " + std::to_string(crossings.size()) + " times, not twice");
  return {crossings[0], crossings[1]};
}

Job flop_job(const SpiceKit &kit, const Corner &corner, const std::string &name) {
  std::ostringstream d;
  // CLK low keeps the master transparent, so D sees its first stage loaded by the open
  // transmission gate, as in operation
  d << "* sg13g2_dfrbp_1 D-input transfer, " << corner.name << "\n"
    << kit.header(corner) << ".include \"" << kit.stdcell_spice() << "\"\n"
    << "Vdd vdd 0 " << corner.vdd << "\nVclk clk 0 0\nVrb rb 0 " << corner.vdd << "\nVd d 0 0\n"
    << "X1 q qn clk d rb vdd 0 sg13g2_dfrbp_1\n"
    << ".control\nset num_threads=1\ndc Vd 0 " << corner.vdd << " 0.001\n"
    << "wrdata transfer.txt v(d) v(x1.db)\n.endc\n.end\n";
  return {name, d.str(), {"transfer.txt"}};
}

std::string sampler_lines(const std::string &name, const std::string &d_net, double vdd, const std::string &supply) {
  std::ostringstream d;
  d << "Vflop_clk flop_clk 0 0\nVflop_rb flop_rb 0 " << vdd << "\n"
    << "X" << name << " " << name << "_q " << name << "_qn flop_clk " << d_net << " flop_rb " << supply
    << " 0 sg13g2_dfrbp_1\n";
  return d.str();
}

Band read_flop_band(const std::string &folder) {
  auto columns = read_wrdata((fs::path(folder) / "transfer.txt").string(), 4);
  return unity_gain_band(columns[1], columns[3]);
}

std::vector<Read> stage_reads(const StageSizes &s) {
  if (s.m < 1 || s.n < s.m) throw Error("a stage needs 1 <= m <= n");
  std::vector<Read> reads;
  for (bool clk_high : {true, false})
    for (int k = s.m - 1; k <= s.m + 1; ++k) {
      if (k > s.n) continue;
      // CLK high: m-weight, CLK low: (m + 1)-weight
      int weight = clk_high ? s.m : s.m + 1;
      reads.push_back({clk_high, k, k < weight, 0, 0});
    }
  return reads;
}

Job stage_job(const SpiceKit &kit, const Corner &corner, const StageSizes &s, const std::string &name) {
  auto reads = stage_reads(s);
  std::ostringstream d;
  d << "* m/(m+1) stage, m = " << s.m << ", n = " << s.n << ", " << corner.name << "\n" << kit.header(corner);
  d << ".subckt stage out clk";
  for (int i = 1; i <= s.n; ++i) d << " x" << i;
  d << " vdd vss\n";
  for (int i = 1; i <= s.n; ++i)
    d << "Xnm" << i << " out x" << i << " vss vss sg13_lv_nmos w=" << s.wn << "u l=" << s.ln << "u\n";
  // narrow fingers read differently from one wide device, so the loads are split as drawn
  if (s.pmm_fingers < 1 || s.pm1_fingers < 1) throw Error("a load needs at least one finger");
  for (int f = 1; f <= s.pmm_fingers; ++f)
    d << "Xpmm" << f << " out vss vdd vdd sg13_lv_pmos w=" << s.wpmm / s.pmm_fingers << "u l=" << s.lpmm << "u\n";
  for (int f = 1; f <= s.pm1_fingers; ++f)
    d << "Xpm1" << f << " out clk vdd vdd sg13_lv_pmos w=" << s.wpm1 / s.pm1_fingers << "u l=" << s.lpm1 << "u\n";
  d << ".ends\nVdd vdd 0 " << corner.vdd << "\n";
  for (std::size_t r = 0; r < reads.size(); ++r) {
    d << "Xs" << r << " o" << r << " " << (reads[r].clk_high ? "vdd" : "0");
    for (int i = 1; i <= s.n; ++i) d << " " << (i <= reads[r].k ? "vdd" : "0");
    d << " vdd 0 stage\n";
  }
  d << ".control\nset num_threads=1\nop\n";
  for (std::size_t r = 0; r < reads.size(); ++r)
    d << "let r" << r << " = v(o" << r << ")\necho \"o" << r << " = $&r" << r << "\" >> levels.txt\n";
  d << ".endc\n.end\n";
  return {name, d.str(), {"levels.txt"}};
}

void read_stage(const std::string &folder, const Band &band, std::vector<Read> &reads) {
  auto values = read_values((fs::path(folder) / "levels.txt").string());
  for (std::size_t r = 0; r < reads.size(); ++r) {
    auto it = values.find("o" + std::to_string(r));
    if (it == values.end()) throw Error("stage run in " + folder + " printed no level o" + std::to_string(r));
    reads[r].vout = it->second;
    reads[r].margin = reads[r].expect_one ? it->second - band.vih : band.vil - it->second;
  }
}

const Read &worst_read(const std::vector<Read> &reads) {
  if (reads.empty()) throw Error("no reads to judge");
  return *std::min_element(reads.begin(), reads.end(), [](const Read &a, const Read &b) { return a.margin < b.margin; });
}

}  // namespace hr
