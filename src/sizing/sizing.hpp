// DC characteriser: KP and Vt, the square-law threshold windows, the flop's input band
// and the simulated levels of an m/(m+1) stage
#pragma once
#include <string>
#include <vector>

#include "spice/ngspice.hpp"

namespace hr {

// Id(Vgs) at a small |Vds|, magnitudes for both device types
struct Sweep {
  std::vector<double> vgs, id;
  double vds = 0.05;
  double w_over_l = 1;
};

struct DeviceFit {
  double kp = 0;  // A/V^2
  double vt = 0;  // V, magnitude
  double vgs_at = 0, gm_max = 0;
};

// linear-region extrapolation at the point of largest transconductance
DeviceFit fit_extrapolation(const Sweep &sweep);
// second method: least-squares line through the points whose gm is at least share * gm_max
DeviceFit fit_least_squares(const Sweep &sweep, double share);

Job device_job(const SpiceKit &kit, const Corner &corner, bool pmos, double w_um, double l_um, double vds,
               const std::string &name);
Sweep read_device_sweep(const std::string &folder, double w_um, double l_um, double vds);

// Relation (1) of the threshold-checker paper, f(V) = (2 (Vdd - Vtn) V - V^2) / (Vdd + Vtp)^2,
// with Vtp negative as in the paper. The paper takes V below Vdd - Vtn; above it the input
// devices saturate and f is held at its largest value, so a bound there only asks the load to
// out-drive the saturated inputs.
struct SquareLaw {
  double vdd = 0, vtn = 0, vtp = 0, kpn = 0, kpp = 0;  // vtp < 0
  double f(double v) const;
};

struct Window {
  double low = 0, high = 0;  // bounds on (W/L)p / (W/L)n
  bool empty() const { return !(low <= high); }
};

// Aspect-ratio window of a load against k_one inputs that must still read 1 and k_one + 1 that
// must read 0: k_one KPn/KPp f(VOHMIN) <= (W/L)p/(W/L)n <= (k_one + 1) KPn/KPp f(VOLMAX).
// Relation (5) and (6) use k_one = m - 1 (pmm alone), relation (7) k_one = m (pmm with pm1).
Window ratio_window(const SquareLaw &law, int k_one, double voh_min, double vol_max);

// flop input band from a DC transfer curve: the unity-gain points of an inverting stage
struct Band {
  double vil = 0, vih = 0;
};
Band unity_gain_band(const std::vector<double> &vin, const std::vector<double> &vout);
Job flop_job(const SpiceKit &kit, const Corner &corner, const std::string &name);
// The sampling sg13g2_dfrbp_1 behind a cell, with CLK low so that its master is transparent and D
// sees the loaded first stage: instance XNAME, outputs NAME_q and NAME_qn, and its CLK and RB sources.
// The flop runs from supply, so a bench can keep its current apart from the cell's.
std::string sampler_lines(const std::string &name, const std::string &d_net, double vdd,
                          const std::string &supply = "vdd");
Band read_flop_band(const std::string &folder);

// m/(m+1) stage: n parallel inputs, pmm with its gate on VSS, pm1 with its gate on CLK
struct StageSizes {
  int m = 0, n = 0;
  double wn = 0, ln = 0, wpmm = 0, lpmm = 0, wpm1 = 0, lpm1 = 0;  // um, whole widths
  int pmm_fingers = 1, pm1_fingers = 1;
};

struct Read {
  bool clk_high = false;
  int k = 0;          // inputs on
  bool expect_one = false;
  double vout = 0;
  double margin = 0;  // V past the band edge on the right side, negative when inside or wrong
};

std::vector<Read> stage_reads(const StageSizes &sizes);  // the reads to simulate, k = m - 1, m, m + 1
Job stage_job(const SpiceKit &kit, const Corner &corner, const StageSizes &sizes, const std::string &name);
// fills vout and margin of each read
void read_stage(const std::string &folder, const Band &band, std::vector<Read> &reads);
// the least margin and the read that has it
const Read &worst_read(const std::vector<Read> &reads);

}  // namespace hr
