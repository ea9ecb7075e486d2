#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <cmath>
#include <filesystem>
#include <unistd.h>

#include "geom/geom.hpp"
#include "sizing/sizing.hpp"
#include "unit/common.hpp"

using namespace hr;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

static const std::string cases = std::string(HRCELLS_SOURCE_DIR) + "/tests/cases/sizing/";

static SquareLaw hand_law() { return {1.2, 0.5, -0.45, 300e-6, 100e-6}; }

static SpiceKit test_spice_kit() { return {test_paths().pdk_root + "/ihp-sg13g2"}; }

static std::vector<Corner> spec_corners() {
  return read_corners(std::string(HRCELLS_SOURCE_DIR) + "/signoff/hrcells.limits.toml");
}

// square-law windows

TEST_CASE("ratio windows match a hand calculation at m = 2") {
  // Vdd - Vtn = 0.7, Vdd + Vtp = 0.75 (squared 0.5625), KPn/KPp = 3
  //   f(0.65) = (1.4 * 0.65 - 0.4225) / 0.5625 = 0.4875 / 0.5625 = 13/15
  //   f(0.45) = (1.4 * 0.45 - 0.2025) / 0.5625 = 0.4275 / 0.5625 = 0.76
  // relation (6), k_one = 1: low = 1 * 3 * 13/15 = 2.6, high = 2 * 3 * 0.76 = 4.56
  // relation (7), k_one = 2: low = 2 * 3 * 13/15 = 5.2, high = 3 * 3 * 0.76 = 6.84
  auto law = hand_law();
  CHECK(law.f(0.65) == Approx(13.0 / 15).epsilon(1e-9));
  CHECK(law.f(0.45) == Approx(0.76).epsilon(1e-9));

  auto pmm = ratio_window(law, 1, 0.65, 0.45);
  CHECK(pmm.low == Approx(2.6).epsilon(1e-9));
  CHECK(pmm.high == Approx(4.56).epsilon(1e-9));
  CHECK_FALSE(pmm.empty());

  auto total = ratio_window(law, 2, 0.65, 0.45);
  CHECK(total.low == Approx(5.2).epsilon(1e-9));
  CHECK(total.high == Approx(6.84).epsilon(1e-9));
  CHECK_FALSE(total.empty());
}

TEST_CASE("a window with VOH and VOL swapped is refused") {
  CHECK_THROWS_WITH(ratio_window(hand_law(), 1, 0.45, 0.65), ContainsSubstring("VOHMIN"));
  CHECK_THROWS_WITH(ratio_window(hand_law(), 1, 0.5, 0.5), ContainsSubstring("VOHMIN"));
}

TEST_CASE("f is held at its peak once the inputs saturate") {
  auto law = hand_law();
  CHECK(law.f(0.8) == Approx(law.f(0.7)).epsilon(1e-12));
  CHECK(law.f(1.2) == Approx(law.f(0.7)).epsilon(1e-12));
  CHECK(law.f(0.7) == Approx(0.49 / 0.5625).epsilon(1e-9));
  CHECK(law.f(0.69) < law.f(0.7));
}

TEST_CASE("a window just past the limit is empty and one just inside is not") {
  // relation (7) at m = 2: empty once 2 f(VOH) > 3 f(VOL). With VOL = 0.25,
  // 3 f(VOL) h^2 = 3 (1.4 * 0.25 - 0.0625) = 0.8625, so the edge is at
  // 2 (1.4 V - V^2) = 0.8625, V = 0.7 - sqrt(0.49 - 0.43125) = 0.45762...
  auto law = hand_law();
  const double vol = 0.25;
  const double h2 = 0.75 * 0.75;
  auto voh_for = [&](double scale) { return 0.7 - std::sqrt(0.49 - scale * 1.5 * law.f(vol) * h2); };
  CHECK(voh_for(1) == Approx(0.7 - std::sqrt(0.49 - 0.43125)).epsilon(1e-12));

  auto past = ratio_window(law, 2, voh_for(1 + 1e-6), vol);
  CHECK(past.low / past.high - 1 == Approx(1e-6).epsilon(1e-3));
  CHECK(past.empty());

  auto inside = ratio_window(law, 2, voh_for(1 - 1e-6), vol);
  CHECK(1 - inside.low / inside.high == Approx(1e-6).epsilon(1e-3));
  CHECK_FALSE(inside.empty());
}

// device fits

TEST_CASE("extrapolation takes the tangent at the largest gm") {
  // linear-region model with a smooth onset and mobility reduction, so gm peaks inside the sweep:
  //   Veff = phi ln(1 + exp((Vgs - Vt - Vds/2) / phi)),  Id = KP W/L Vds Veff / (1 + theta Veff)
  //   gm = KP W/L Vds sigmoid((Vgs - Vt - Vds/2) / phi) / (1 + theta Veff)^2
  const double kp = 300e-6, vt = 0.45, w_over_l = 0.74 / 0.13, vds = 0.05, phi = 0.04, theta = 0.3;
  auto veff = [&](double v) { return phi * std::log1p(std::exp((v - vt - vds / 2) / phi)); };
  auto id = [&](double v) { return kp * w_over_l * vds * veff(v) / (1 + theta * veff(v)); };
  auto gm = [&](double v) {
    double x = (v - vt - vds / 2) / phi;
    return kp * w_over_l * vds / (1 + std::exp(-x)) / std::pow(1 + theta * veff(v), 2);
  };

  Sweep sweep;
  sweep.vds = vds;
  sweep.w_over_l = w_over_l;
  for (int i = 0; i <= 240; ++i) {
    sweep.vgs.push_back(i * 0.005);
    sweep.id.push_back(id(i * 0.005));
  }

  // tangent at the analytic gm peak, found on a 10 uV grid
  double peak = 0;
  for (double v = 0.3; v < 0.9; v += 1e-5)
    if (gm(v) > gm(peak)) peak = v;
  REQUIRE(peak > 0.4);
  REQUIRE(peak < 0.8);
  const double vt_tangent = peak - id(peak) / gm(peak) - vds / 2;
  const double kp_tangent = gm(peak) / (w_over_l * vds);

  auto fit = fit_extrapolation(sweep);
  CHECK(fit.vgs_at == Approx(peak).margin(0.005));
  CHECK(fit.vt == Approx(vt_tangent).margin(1e-3));
  CHECK(fit.kp == Approx(kp_tangent).epsilon(0.005));

  // the peak sits 0.176 V above Vt, where mobility reduction has taken about 11 % off KP and the
  // onset's tail has moved the tangent's Vt about 12 mV below the model's
  CHECK(peak == Approx(0.62597).margin(1e-4));
  CHECK(kp_tangent / kp == Approx(0.8942).margin(1e-3));
  CHECK(vt_tangent - vt == Approx(-0.0115).margin(1e-3));
}

TEST_CASE("extrapolation and least squares agree on a real sg13_lv_nmos sweep") {
  auto kit = test_spice_kit();
  auto corner = find_corner(spec_corners(), "typ_1p20V_25C");
  // one folder per process, because other checkouts may run this test at the same time
  auto base = fs::temp_directory_path() / ("hrcells_sizing_fit_" + std::to_string(::getpid()));
  fs::remove_all(base);

  std::vector<Job> jobs = {device_job(kit, corner, false, 0.74, 0.13, 0.05, "nmos"),
                           device_job(kit, corner, true, 0.74, 0.13, 0.05, "pmos")};
  run_jobs(kit, jobs, base.string(), 2);
  auto nmos_sweep = read_device_sweep((base / "nmos").string(), 0.74, 0.13, 0.05);
  auto pmos_sweep = read_device_sweep((base / "pmos").string(), 0.74, 0.13, 0.05);
  REQUIRE(nmos_sweep.vgs.size() == 241);

  auto tangent = fit_extrapolation(nmos_sweep);
  auto line = fit_least_squares(nmos_sweep, 0.9);
  CHECK(tangent.vt == Approx(line.vt).margin(0.030));
  CHECK(tangent.kp == Approx(line.kp).epsilon(0.10));

  auto pmos = fit_extrapolation(pmos_sweep);
  for (double v : {tangent.vt, line.vt, pmos.vt}) {
    CHECK(v > 0.3);
    CHECK(v < 0.7);
  }
  CHECK(pmos.kp > 0);
  CHECK(pmos.kp < tangent.kp);
  fs::remove_all(base);
}

// flop input band

TEST_CASE("the unity-gain band of a tanh inverter") {
  // vout = vdd/2 (1 - tanh(g (vin - vdd/2))), slope = -vdd g/2 sech^2(g (vin - vdd/2)).
  // Slope -1 where cosh(g (vin - vdd/2)) = sqrt(vdd g/2). With vdd = 1.2, g = 10:
  // acosh(sqrt(6)) = ln(sqrt(6) + sqrt(5)) = 1.544485, so vin = 0.6 -+ 0.1544485.
  auto curve = [](double g, std::vector<double> &vin, std::vector<double> &vout) {
    for (int i = 0; i <= 1200; ++i) {
      vin.push_back(i * 0.001);
      vout.push_back(0.6 * (1 - std::tanh(g * (i * 0.001 - 0.6))));
    }
  };
  std::vector<double> vin, vout;
  curve(10, vin, vout);
  const double offset = std::log(std::sqrt(6.0) + std::sqrt(5.0)) / 10;
  CHECK(offset == Approx(0.1544485).margin(1e-6));

  auto band = unity_gain_band(vin, vout);
  CHECK(band.vil == Approx(0.6 - offset).margin(0.002));
  CHECK(band.vih == Approx(0.6 + offset).margin(0.002));

  // g = 1.5 peaks at a gain of 0.9
  std::vector<double> flat_in, flat_out;
  curve(1.5, flat_in, flat_out);
  CHECK_THROWS_WITH(unity_gain_band(flat_in, flat_out), ContainsSubstring("0 times"));
}

// stage reads

TEST_CASE("the worst read is the least margin in either order") {
  Read high{true, 1, true, 0.894, 0.235};
  Read low{false, 3, false, 0.467, -0.002};
  for (const auto &reads : {std::vector<Read>{high, low}, std::vector<Read>{low, high}}) {
    const Read &worst = worst_read(reads);
    CHECK(worst.margin == -0.002);
    CHECK_FALSE(worst.clk_high);
    CHECK(worst.k == 3);
  }
  CHECK_THROWS_WITH(worst_read({}), ContainsSubstring("no reads"));
}

TEST_CASE("stage reads cover k = m - 1 to m + 1 in both CLK phases") {
  StageSizes sizes;
  sizes.m = 2;
  sizes.n = 3;
  auto reads = stage_reads(sizes);
  REQUIRE(reads.size() == 6);
  int index = 0;
  for (bool clk_high : {true, false})
    for (int k = 1; k <= 3; ++k) {
      const auto &read = reads[index++];
      CHECK(read.clk_high == clk_high);
      CHECK(read.k == k);
      // CLK high is 2-weight, CLK low 3-weight
      CHECK(read.expect_one == (clk_high ? k == 1 : k <= 2));
    }

  sizes.m = 1;
  sizes.n = 1;
  reads = stage_reads(sizes);
  REQUIRE(reads.size() == 4);
  for (const auto &read : reads) CHECK(read.k <= 1);

  sizes.m = 0;
  CHECK_THROWS_WITH(stage_reads(sizes), ContainsSubstring("1 <= m <= n"));
  sizes.m = 3;
  sizes.n = 2;
  CHECK_THROWS_WITH(stage_reads(sizes), ContainsSubstring("1 <= m <= n"));
}

// bad inputs

TEST_CASE("corner lookups name what is missing") {
  CHECK_THROWS_WITH(read_corners(cases + "no_limits.toml"), ContainsSubstring("no_limits.toml"));
  CHECK_THROWS_WITH(read_corners(cases + "garbled_limits.toml"),
                    ContainsSubstring("cannot read corners from") && ContainsSubstring("garbled_limits.toml"));
  CHECK_THROWS_WITH(find_corner(spec_corners(), "nokit_corner"),
                    ContainsSubstring("unknown corner nokit_corner") && ContainsSubstring("typ_1p20V_25C"));

  SpiceKit nokit{test_paths().pdk_root + "/nokit"};
  CHECK_THROWS_WITH(nokit.require_files(), ContainsSubstring(test_paths().pdk_root + "/nokit"));
}

TEST_CASE("simulation outputs that cannot be read are refused") {
  CHECK_THROWS_WITH(read_wrdata(cases + "no_sweep.txt", 4), ContainsSubstring("no_sweep.txt"));
  CHECK_THROWS_WITH(read_wrdata(cases + "wrdata_empty.txt", 4),
                    ContainsSubstring("wrdata_empty.txt") && ContainsSubstring("empty"));
  CHECK_THROWS_WITH(read_wrdata(cases + "wrdata_word.txt", 4),
                    ContainsSubstring("wrdata_word.txt:2") && ContainsSubstring("'v(x1.db)'"));
  CHECK_THROWS_WITH(read_wrdata(cases + "wrdata_columns.txt", 4),
                    ContainsSubstring("wrdata_columns.txt:2") && ContainsSubstring("3 columns, expected 4"));

  StageSizes sizes;
  sizes.m = 2;
  sizes.n = 3;
  auto reads = stage_reads(sizes);
  CHECK_THROWS_WITH(read_stage(cases + "levels_short", {0.5, 0.6}, reads), ContainsSubstring("no level o5"));
}

TEST_CASE("the stage deck splits each load into its drawn fingers") {
  StageSizes sizes;
  sizes.m = 2;
  sizes.n = 3;
  sizes.wn = 0.82;
  sizes.ln = 0.13;
  sizes.wpmm = 2.52;
  sizes.lpmm = 0.14;
  sizes.wpm1 = 1.68;
  sizes.lpm1 = 0.14;
  sizes.pmm_fingers = 3;
  sizes.pm1_fingers = 2;
  Corner typ{"typ_1p20V_25C", "tt", 1.2, 25};
  auto deck = stage_job(test_spice_kit(), typ, sizes, "fingers").deck;
  CHECK_THAT(deck, ContainsSubstring("Xpmm3 out vss vdd vdd sg13_lv_pmos w=0.84u l=0.14u"));
  CHECK_THAT(deck, !ContainsSubstring("Xpmm4"));
  CHECK_THAT(deck, ContainsSubstring("Xpm12 out clk vdd vdd sg13_lv_pmos w=0.84u l=0.14u"));
  CHECK_THAT(deck, !ContainsSubstring("Xpm13"));
  sizes.pm1_fingers = 0;
  CHECK_THROWS_WITH(stage_job(test_spice_kit(), typ, sizes, "none"), ContainsSubstring("at least one finger"));
}
