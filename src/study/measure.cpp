#include "study/measure.hpp"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdint>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <map>
#include <nlohmann/json.hpp>
#include <ostream>
#include <sstream>

#include "geom/gds.hpp"
#include "geom/geom.hpp"
#include "netlist/cdl.hpp"
#include "netlist/spice.hpp"
#include "sizing/sizing.hpp"
#include "spice/ngspice.hpp"
#include "study/qcrit.hpp"
#include "study/subject.hpp"
#include "views/liberty.hpp"

namespace fs = std::filesystem;

namespace hr {

std::vector<unsigned> gray_sequence(int bits) {
  if (bits < 1 || bits > 12) throw Error("a Gray sequence needs 1 to 12 bits");
  std::vector<unsigned> words;
  for (unsigned k = 0; k < (1u << bits); ++k) words.push_back(k ^ (k >> 1));
  return words;
}

int worst_arc(const std::vector<ArcFigure> &arcs, bool band) {
  int worst = -1;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const double value = band ? arcs[k].band_s : arcs[k].delay_s;
    if (worst < 0 || value > (band ? arcs[worst].band_s : arcs[worst].delay_s)) worst = static_cast<int>(k);
  }
  return worst;
}

int least_arc(const std::vector<ArcFigure> &arcs, bool band) {
  int least = -1;
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const double value = band ? arcs[k].band_s : arcs[k].delay_s;
    if (least < 0 || value < (band ? arcs[least].band_s : arcs[least].delay_s)) least = static_cast<int>(k);
  }
  return least;
}

int implausible_arc(const std::vector<ArcFigure> &arcs, bool band, double floor_s) {
  const int least = least_arc(arcs, band);
  if (least < 0) return -1;
  const double value = band ? arcs[least].band_s : arcs[least].delay_s;
  return value > floor_s ? -1 : least;
}

double EnergyFigures::per_transition() const {
  if (transitions < 1) throw Error("an energy per transition needs at least one transition");
  return (supply_j - static_j - load_j) / transitions;
}

double EnergyFigures::per_operation(double mean_static_a, double vdd, double period_s) const {
  if (!(period_s > 0)) throw Error("the energy per operation needs a period above 0");
  return per_transition() + mean_static_a * vdd * period_s;
}

EnergyFigures energy_figures(double supply_j, const std::vector<double> &static_a, const std::vector<double> &output_v,
                             double hold_s, double load_f, double vdd) {
  if (static_a.empty() || static_a.size() != output_v.size())
    throw Error("the energy sequence needs a static current and an output level for every word");
  EnergyFigures e;
  e.supply_j = supply_j;
  e.transitions = static_cast<int>(static_a.size());
  const std::size_t n = static_a.size();
  for (std::size_t k = 1; k <= n; ++k) {
    e.static_j += static_a[k % n] * vdd * hold_s;
    const double rise = output_v[k % n] - output_v[k - 1];
    if (rise > 0) e.load_j += load_f * vdd * rise;
  }
  return e;
}

std::string energy_fault(const EnergyFigures &e, bool full_swing) {
  std::ostringstream why;
  why << std::fixed << std::setprecision(3);
  // adding 0 prints the supply's -0 from a zero charge as 0
  if (!(e.supply_j > 0))
    why << "the supply delivers " << e.supply_j * 1e15 + 0.0 << " fJ over the sequence, where a cell can only draw energy";
  else if (full_swing && !(e.per_transition() > 0))
    why << "the energy per transition is " << e.per_transition() * 1e15
        << " fJ, where a full-swing output dissipates energy on every transition";
  return why.str();
}

// SHA-256 as FIPS 180-4 gives it
std::string sha256_hex(const std::string &bytes) {
  static const std::uint32_t round_constants[64] = {
      0x428a2f98, 0x71374491, 0xb5c0fbcf, 0xe9b5dba5, 0x3956c25b, 0x59f111f1, 0x923f82a4, 0xab1c5ed5,
      0xd807aa98, 0x12835b01, 0x243185be, 0x550c7dc3, 0x72be5d74, 0x80deb1fe, 0x9bdc06a7, 0xc19bf174,
      0xe49b69c1, 0xefbe4786, 0x0fc19dc6, 0x240ca1cc, 0x2de92c6f, 0x4a7484aa, 0x5cb0a9dc, 0x76f988da,
      0x983e5152, 0xa831c66d, 0xb00327c8, 0xbf597fc7, 0xc6e00bf3, 0xd5a79147, 0x06ca6351, 0x14292967,
      0x27b70a85, 0x2e1b2138, 0x4d2c6dfc, 0x53380d13, 0x650a7354, 0x766a0abb, 0x81c2c92e, 0x92722c85,
      0xa2bfe8a1, 0xa81a664b, 0xc24b8b70, 0xc76c51a3, 0xd192e819, 0xd6990624, 0xf40e3585, 0x106aa070,
      0x19a4c116, 0x1e376c08, 0x2748774c, 0x34b0bcb5, 0x391c0cb3, 0x4ed8aa4a, 0x5b9cca4f, 0x682e6ff3,
      0x748f82ee, 0x78a5636f, 0x84c87814, 0x8cc70208, 0x90befffa, 0xa4506ceb, 0xbef9a3f7, 0xc67178f2};
  std::uint32_t state[8] = {0x6a09e667, 0xbb67ae85, 0x3c6ef372, 0xa54ff53a,
                            0x510e527f, 0x9b05688c, 0x1f83d9ab, 0x5be0cd19};
  auto rotate = [](std::uint32_t x, int n) { return (x >> n) | (x << (32 - n)); };

  // padding: a one bit, zeros, then the length in bits as 64 bits big-endian
  std::string message = bytes;
  const std::uint64_t bits = static_cast<std::uint64_t>(bytes.size()) * 8;
  message.push_back(static_cast<char>(0x80));
  while (message.size() % 64 != 56) message.push_back('\0');
  for (int shift = 56; shift >= 0; shift -= 8) message.push_back(static_cast<char>((bits >> shift) & 0xff));

  for (std::size_t block = 0; block < message.size(); block += 64) {
    std::uint32_t w[64];
    for (int t = 0; t < 16; ++t) {
      w[t] = 0;
      for (int i = 0; i < 4; ++i) w[t] = (w[t] << 8) | static_cast<unsigned char>(message[block + 4 * t + i]);
    }
    for (int t = 16; t < 64; ++t) {
      const std::uint32_t s0 = rotate(w[t - 15], 7) ^ rotate(w[t - 15], 18) ^ (w[t - 15] >> 3);
      const std::uint32_t s1 = rotate(w[t - 2], 17) ^ rotate(w[t - 2], 19) ^ (w[t - 2] >> 10);
      w[t] = w[t - 16] + s0 + w[t - 7] + s1;
    }
    std::uint32_t a = state[0], b = state[1], c = state[2], d = state[3], e = state[4], f = state[5], g = state[6],
                  h = state[7];
    for (int t = 0; t < 64; ++t) {
      const std::uint32_t t1 = h + (rotate(e, 6) ^ rotate(e, 11) ^ rotate(e, 25)) + ((e & f) ^ (~e & g)) +
                               round_constants[t] + w[t];
      const std::uint32_t t2 = (rotate(a, 2) ^ rotate(a, 13) ^ rotate(a, 22)) + ((a & b) ^ (a & c) ^ (b & c));
      h = g;
      g = f;
      f = e;
      e = d + t1;
      d = c;
      c = b;
      b = a;
      a = t1 + t2;
    }
    state[0] += a;
    state[1] += b;
    state[2] += c;
    state[3] += d;
    state[4] += e;
    state[5] += f;
    state[6] += g;
    state[7] += h;
  }

  std::ostringstream hex;
  hex << std::hex << std::setfill('0');
  for (auto word : state) hex << std::setw(8) << word;
  return hex.str();
}

CompositionTag composition_tag(const std::string &composition_json) {
  std::ifstream in(composition_json, std::ios::binary);
  if (!in) throw Error("no composition record " + composition_json + "; run hrcells compose first");
  std::ostringstream bytes;
  bytes << in.rdbuf();
  if (in.bad()) throw Error("cannot read " + composition_json);
  CompositionTag tag;
  tag.file = composition_json;
  tag.sha256 = sha256_hex(bytes.str());
  nlohmann::json record;
  try {
    record = nlohmann::json::parse(bytes.str());
  } catch (const nlohmann::json::exception &e) {
    throw Error("composition record " + composition_json + " is not valid JSON: " + e.what());
  }
  if (!record.is_object() || !record.contains("cells") || !record["cells"].is_array() || record["cells"].empty())
    throw Error(composition_json + ": cells is not a list of kit cells");
  for (const auto &cell : record["cells"]) {
    if (!cell.is_string()) throw Error(composition_json + ": cells holds an entry that is not a string");
    tag.cells.push_back(cell.get<std::string>());
  }
  return tag;
}

namespace {

struct Bench {
  Subject subject;
  Corner corner;
  std::string header, stdcell;
  double ramp_s = 0;   // rail to rail
  double load_f = 0;   // total, pins and capacitor
  double capacitor_f = 0;
  std::vector<std::string> state_text;  // of every word
};

std::string input_source(const std::string &input) { return "Vin_" + lowercase(input); }
std::string input_net(const std::string &input) { return "in_" + lowercase(input); }

bool bit(unsigned word, std::size_t input, std::size_t inputs) { return (word >> (inputs - 1 - input)) & 1u; }

std::string bench_port(const Bench &b, const std::string &port) {
  const auto &s = b.subject;
  for (const auto &input : s.inputs)
    if (lowercase(input) == lowercase(port)) return input_net(input);
  if (lowercase(port) == lowercase(s.output)) return "out";
  const auto &info = s.description.port(port);
  if (info.direction == "power") return "vdd";
  if (info.direction == "ground") return "0";
  throw Error(s.name + " has port " + port + " that the measure bench cannot drive");
}

// the subject on vdd, its loads on vddl so that their current stays apart, and the sources
std::string circuit(const Bench &b, const std::vector<std::string> &sources) {
  std::ostringstream d;
  d << ".include \"" << b.header << "\"\n.include \"" << b.subject.netlist << "\"\n.include \"" << b.stdcell << "\"\n"
    << "Vdd vdd 0 " << b.corner.vdd << "\nVddl vddl 0 " << b.corner.vdd << "\n";
  for (std::size_t i = 0; i < b.subject.inputs.size(); ++i)
    d << input_source(b.subject.inputs[i]) << " " << input_net(b.subject.inputs[i]) << " 0 " << sources[i] << "\n";
  d << "Xcell";
  for (const auto &port : b.subject.ports) d << " " << bench_port(b, port);
  d << " " << b.subject.subckt << "\n";
  for (int k = 1; k <= 4; ++k) d << "Xload_" << k << " load_" << k << " out vddl 0 sg13g2_inv_1\n";
  if (b.subject.description.ratioed) d << sampler_lines("flop", "out", b.corner.vdd, "vddl");
  if (b.capacitor_f > 0) d << "Cload out 0 " << deck_number(b.capacitor_f) << "\n";
  return d.str();
}

std::string levels_deck(const Bench &b) {
  const auto &s = b.subject;
  std::ostringstream d;
  d << "* measure levels, " << s.name << ", " << b.corner.name << "\n"
    << circuit(b, std::vector<std::string>(s.inputs.size(), "dc 0")) << ".control\nset num_threads=1\n";
  for (unsigned word = 0; word < (1u << s.inputs.size()); ++word) {
    for (std::size_t i = 0; i < s.inputs.size(); ++i)
      d << "alter " << input_source(s.inputs[i]) << " dc = " << (bit(word, i, s.inputs.size()) ? b.corner.vdd : 0.0) << "\n";
    d << "op\necho \"" << word << " $&vdd#branch $&v(out)\" >> levels.txt\ndestroy all\n";
  }
  d << ".endc\n.end\n";
  return d.str();
}

struct ArcPlan {
  std::size_t pin = 0;
  unsigned word = 0;  // with the pin low
  bool positive = true;
};

std::string pulse(double low, double high, double delay, double ramp, double width, double period) {
  return "[ " + deck_number(low) + " " + deck_number(high) + " " + deck_number(delay) + " " + deck_number(ramp) + " " + deck_number(ramp) + " " +
         deck_number(width) + " " + deck_number(period) + " ]";
}

// Each arc holds the other inputs and takes the pin up at t1 and down at t2, so one transient gives
// both edges. Rows "k rise fall" in arcs.txt, and the band times after them for a ratioed cell.
std::string arcs_deck(const Bench &b, const std::vector<ArcPlan> &arcs, double hold_s, const Band *band) {
  const auto &s = b.subject;
  const double t1 = 0.1e-9, t2 = t1 + hold_s, stop = t1 + 2 * hold_s, mid = b.corner.vdd / 2;
  std::ostringstream d;
  d << "* measure arcs, " << s.name << ", " << b.corner.name << "\n"
    << circuit(b, std::vector<std::string>(s.inputs.size(), "PULSE(0 0 0 1p 1p 1n 2n)"))
    << ".control\nset num_threads=1\n";
  for (std::size_t k = 0; k < arcs.size(); ++k) {
    const ArcPlan &a = arcs[k];
    for (std::size_t i = 0; i < s.inputs.size(); ++i) {
      const double level = bit(a.word, i, s.inputs.size()) ? b.corner.vdd : 0.0;
      d << "alter @" << lowercase(input_source(s.inputs[i])) << "[pulse] = "
        << (i == a.pin ? pulse(0, b.corner.vdd, t1, b.ramp_s, hold_s - b.ramp_s, 4 * hold_s)
                       : pulse(level, level, 0, b.ramp_s, hold_s, 4 * hold_s))
        << "\n";
    }
    const std::string pin = "v(" + input_net(s.inputs[a.pin]) + ")";
    const std::string first = a.positive ? "rise" : "fall", second = a.positive ? "fall" : "rise";
    d << "tran 1p " << deck_number(stop) << " 0 " << deck_number(b.ramp_s / 12) << "\n"
      << "meas tran d_up trig " << pin << " val=" << deck_number(mid) << " rise=1 targ v(out) val=" << deck_number(mid) << " "
      << first << "=1\n"
      << "meas tran d_down trig " << pin << " val=" << deck_number(mid) << " td=" << deck_number(t2) << " fall=1 targ v(out) val="
      << deck_number(mid) << " td=" << deck_number(t2) << " " << second << "=1\n";
    std::string row = std::to_string(k) + " $&d_up $&d_down";
    if (band) {
      const double up_edge = a.positive ? band->vih : band->vil, down_edge = a.positive ? band->vil : band->vih;
      d << "meas tran b_up trig " << pin << " val=" << deck_number(mid) << " rise=1 targ v(out) val=" << deck_number(up_edge) << " "
        << first << "=1\n"
        << "meas tran b_down trig " << pin << " val=" << deck_number(mid) << " td=" << deck_number(t2)
        << " fall=1 targ v(out) val=" << deck_number(down_edge) << " td=" << deck_number(t2) << " " << second << "=1\n";
      row += " $&b_up $&b_down";
    }
    d << "echo \"" << row << "\" >> arcs.txt\ndestroy all\n";
  }
  d << ".endc\n.end\n";
  return d.str();
}

// The Gray sequence as one PWL source per input: word 0 until t1, then one word each hold.
std::string energy_deck(const Bench &b, const std::vector<unsigned> &sequence, double t1, double hold_s) {
  const auto &s = b.subject;
  const std::size_t n = s.inputs.size();
  std::vector<std::string> sources;
  for (std::size_t i = 0; i < n; ++i) {
    std::ostringstream p;
    bool level = bit(sequence[0], i, n);
    p << "PWL(0 " << (level ? b.corner.vdd : 0.0);
    for (std::size_t k = 1; k <= sequence.size(); ++k) {
      const bool next = bit(sequence[k % sequence.size()], i, n);
      if (next == level) continue;
      const double at = t1 + (k - 1) * hold_s;
      p << " " << deck_number(at) << " " << (level ? b.corner.vdd : 0.0) << " " << deck_number(at + b.ramp_s) << " "
        << (next ? b.corner.vdd : 0.0);
      level = next;
    }
    p << ")";
    sources.push_back(p.str());
  }
  const double stop = t1 + sequence.size() * hold_s;
  std::ostringstream d;
  d << "* measure energy, " << s.name << ", " << b.corner.name << "\n" << circuit(b, sources)
    << ".control\nset num_threads=1\n"
    << "tran 1p " << deck_number(stop) << " 0 " << deck_number(b.ramp_s / 12) << "\n"
    << "meas tran charge integ vdd#branch from=" << deck_number(t1) << " to=" << deck_number(stop) << "\n"
    << "echo \"0 $&charge\" >> energy.txt\n";
  // The settled current of each word is its mean over the last quarter of its hold, because the
  // trapezoidal rule rings by a few uA around a flat supply current.
  for (std::size_t k = 0; k < sequence.size(); ++k) {
    const double end = k == 0 ? stop : t1 + k * hold_s;
    d << "meas tran settled avg vdd#branch from=" << deck_number(end - hold_s / 4) << " to=" << deck_number(end) << "\necho \"" << k
      << " $&settled\" >> settled.txt\n";
  }
  d << ".endc\n.end\n";
  return d.str();
}

double kit_share(const LibertyGroup &library, const std::string &key, const std::string &lib) {
  const std::string *text = library.value(key);
  const auto value = text ? strict_number(*text) : std::nullopt;
  if (!value || !(*value > 0) || !(*value < 100)) throw Error(lib + " states no " + key + " between 0 and 100");
  return *value / 100;
}

double pin_capacitance_f(const LibertyGroup &library, const std::string &cell, const std::string &pin,
                         const std::string &lib) {
  const std::string *text = library.child("cell", cell).child("pin", pin).value("capacitance");
  const auto value = text ? strict_number(*text) : std::nullopt;
  if (!value || !(*value > 0)) throw Error(lib + ": pin " + pin + " of " + cell + " states no capacitance above 0");
  return *value * 1e-12;
}

std::string fixed(double value, int digits) {
  std::ostringstream s;
  s << std::fixed << std::setprecision(digits) << value;
  return s.str();
}

std::string format_general(double value, int digits) {
  std::ostringstream s;
  s << std::setprecision(digits) << value;
  return s.str();
}

}  // namespace

int run_measure(const MeasureOptions &o, std::ostream &out, std::ostream &err) {
  const auto started = std::chrono::steady_clock::now();
  if (o.dir.empty()) throw Error("measure needs a run folder (--dir)");
  if (!(o.period_ns > 0)) throw Error("measure needs the block's period above 0 ns (--period)");
  if (!(o.transition_ps > 0)) throw Error("--transition must be above 0 ps");
  if (!(o.hold_ns > 0)) throw Error("--hold must be above 0 ns");
  if (o.load_ff && !(std::isfinite(*o.load_ff) && *o.load_ff > 0))
    throw Error("--load-ff must be a finite number above 0 fF, not " + deck_number(*o.load_ff));

  Bench b;
  b.corner = find_corner(read_corners(o.spec), o.corner);
  RunFolder folder(o.dir, true);
  const std::string &dir = folder.path();
  SpiceKit kit{o.kit_root};
  kit.require_files();
  b.header = kit.write_header(b.corner, dir);
  b.stdcell = kit.stdcell_spice();
  for (const auto &[cell, ports] : {std::pair{"sg13g2_inv_1", inverter_ports()}, std::pair{"sg13g2_dfrbp_1", flop_ports()}})
    check_bench_ports({b.header, b.stdcell}, cell, ports);
  const auto ranges = read_device_ranges(o.devices);
  CompositionTag tag;
  if (!o.composition.empty()) tag = composition_tag(o.composition);
  b.subject = o.composition.empty()
                  ? cell_subject(o.cells_dir, o.cell, o.netlist, o.lef, ranges)
                  : composition_subject(o.cells_dir, o.cell, o.composition, o.kit_netlists, dir, ranges);
  if (!o.composition.empty() && composition_tag(o.composition).sha256 != tag.sha256)
    throw Error(o.composition + " changed while measure read it");
  const Subject &s = b.subject;
  const bool full_swing = !s.description.ratioed || s.composition;
  const std::size_t n = s.inputs.size();
  if (n < 1 || n > 10) throw Error(s.name + " has " + std::to_string(n) + " inputs; measure takes 1 to 10");
  const double hold_ns = o.hold_ns;
  const double hold_s = hold_ns * 1e-9;

  // thresholds, ramp and load from the kit's Liberty at the corner
  const std::string kit_lib =
      (fs::path(o.kit_root) / "libs.ref" / "sg13g2_stdcell" / "lib" / ("sg13g2_stdcell_" + b.corner.name + ".lib")).string();
  if (!fs::is_regular_file(kit_lib)) throw Error("the kit has no Liberty for corner " + b.corner.name + ": " + kit_lib);
  const auto library = read_liberty(kit_lib);
  const auto *unit = library.arguments("capacitive_load_unit");
  if (!unit || unit->size() != 2 || lowercase((*unit)[1]) != "pf" || strict_number((*unit)[0]).value_or(0) != 1)
    throw Error(kit_lib + " does not state its capacitance in pF");
  const double share = kit_share(library, "slew_upper_threshold_pct_rise", kit_lib) -
                       kit_share(library, "slew_lower_threshold_pct_rise", kit_lib);
  if (!(share > 0)) throw Error(kit_lib + ": the slew thresholds are not in order");
  b.ramp_s = o.transition_ps * 1e-12 / share;
  if (!(2 * b.ramp_s < hold_s)) throw Error("--hold must be more than two input ramps");
  b.load_f = 4 * pin_capacitance_f(library, "sg13g2_inv_1", "A", kit_lib);
  if (s.description.ratioed) b.load_f += pin_capacitance_f(library, "sg13g2_dfrbp_1", "D", kit_lib);
  std::vector<std::string> load_parts{"four sg13g2_inv_1 inputs"};
  if (s.description.ratioed) load_parts.push_back("one sg13g2_dfrbp_1 D input");
  double load_ff = b.load_f * 1e15;

  // The capacitor makes up the rest of --load-ff. A load within a part in a billion of the pins'
  // own is taken as theirs, so that rounding alone never refuses it or adds a vanishing capacitor.
  if (o.load_ff) {
    const double pins_ff = load_ff, extra_ff = *o.load_ff - pins_ff;
    if (extra_ff < -1e-9 * pins_ff)
      throw Error("--load-ff " + deck_number(*o.load_ff) + " fF is below the " + fixed(pins_ff, 3) + " fF of the " +
                  joined(load_parts) + " that the bench already puts on the output");
    if (extra_ff > 1e-9 * pins_ff) {
      b.capacitor_f = extra_ff * 1e-15;
      b.load_f = *o.load_ff * 1e-15;
      load_ff = *o.load_ff;
      load_parts.push_back("a capacitor of " + format_general(extra_ff, 3) + " fF");
    }
  }

  auto state_text = [&](unsigned word, std::size_t skip) {
    std::string text;
    for (std::size_t i = 0; i < n; ++i)
      if (i != skip) text += (text.empty() ? "" : " ") + s.inputs[i] + "=" + (bit(word, i, n) ? "1" : "0");
    return text;
  };
  auto expected = [&](unsigned word) {
    std::map<std::string, bool> values;
    for (std::size_t i = 0; i < n; ++i) values[s.inputs[i]] = bit(word, i, n);
    return s.function.eval(values);
  };

  // levels of every word and the flop's band, with the energy sequence beside them
  const fs::path runs = fs::path(dir) / "runs";
  const int workers = workers_for(o.jobs);
  const auto sequence = gray_sequence(static_cast<int>(n));
  const double t1 = 0.5e-9;
  std::vector<Job> first{{"levels", levels_deck(b), {"levels.txt"}},
                         {"energy", energy_deck(b, sequence, t1, hold_s), {"energy.txt", "settled.txt"}}};
  if (s.description.ratioed) first.push_back(flop_job(kit, b.corner, "flop"));
  std::vector<JobResult> done;
  try {
    done = run_jobs(kit, first, runs.string(), workers);
  } catch (const JobError &e) {
    throw Error("measure " + s.name + " " + b.corner.name + ", session " + e.job + ": " + e.what());
  }
  int sessions = static_cast<int>(first.size()), transients = 1;
  const int operating_points = 1 << n;
  const auto levels = read_rows((fs::path(done[0].folder) / "levels.txt").string(), 1u << n, 2,
                                "measure levels of " + s.name, [&](std::size_t w) { return state_text(w, n); });
  const double supply_charge = read_rows((fs::path(done[1].folder) / "energy.txt").string(), 1, 1,
                                         "measure energy of " + s.name, [&](std::size_t) { return "the sequence"; })[0][0];
  const auto settled = read_rows((fs::path(done[1].folder) / "settled.txt").string(), sequence.size(), 1,
                                 "measure energy of " + s.name, [&](std::size_t k) { return state_text(sequence[k], n); });
  Band band;
  if (s.description.ratioed) {
    band = read_flop_band(done[2].folder);
    if (!(band.vil < b.corner.vdd / 2 && b.corner.vdd / 2 < band.vih))
      throw Error("measure " + s.name + ": 50% of VDD lies outside the flop's band");
  }

  // static current, and the function read in every word
  const OutputSwing swing = full_swing ? hr::full_swing(b.corner.vdd) : stated_swing(s.description.threshold);
  nlohmann::ordered_json states = nlohmann::ordered_json::array();
  double sum_a = 0, worst_a = 0;
  unsigned worst_word = 0;
  for (unsigned w = 0; w < (1u << n); ++w) {
    const double current = -levels[w][0], output = levels[w][1];
    const bool high = output > b.corner.vdd / 2;
    if (high != expected(w))
      throw Error("measure " + s.name + " " + b.corner.name + ": the output is " + fixed(output, 3) + " V in " +
                  state_text(w, n) + ", where the function gives " + (expected(w) ? "1" : "0"));
    if (const auto why = level_fault(output, expected(w), swing); !why.empty())
      throw Error("measure " + s.name + " " + b.corner.name + ": the output is " + why + ", in " + state_text(w, n));
    if (!full_swing && (expected(w) ? output <= band.vih : output >= band.vil))
      throw Error("measure " + s.name + " " + b.corner.name + ": the output is " + fixed(output, 3) + " V in " +
                  state_text(w, n) + ", inside the flop's band from " + fixed(band.vil, 3) + " V to " +
                  fixed(band.vih, 3) + " V");
    sum_a += current;
    if (w == 0 || current > worst_a) {
      worst_a = current;
      worst_word = w;
    }
    states.push_back({{"state", state_text(w, n)}, {"current_ua", current * 1e6}, {"output_v", output},
                      {"expected", expected(w) ? 1 : 0}});
  }
  const double mean_a = sum_a / (1u << n);

  // every arc: a pin and a word of the other inputs in which the output follows it
  std::vector<ArcPlan> plans;
  for (std::size_t i = 0; i < n; ++i)
    for (unsigned w = 0; w < (1u << n); ++w) {
      if (bit(w, i, n)) continue;
      const unsigned up = w | (1u << (n - 1 - i));
      if (expected(w) == expected(up)) continue;
      plans.push_back({i, w, expected(up)});
    }
  if (plans.empty()) throw Error(s.name + ": no input moves the output");
  std::vector<Job> second{{"arcs", arcs_deck(b, plans, hold_s, s.description.ratioed ? &band : nullptr), {"arcs.txt"}}};
  try {
    done = run_jobs(kit, second, runs.string(), workers);
  } catch (const JobError &e) {
    throw Error("measure " + s.name + " " + b.corner.name + ", session " + e.job + ": " + e.what());
  }
  ++sessions;
  transients += static_cast<int>(plans.size());
  const auto rows = read_rows((fs::path(done[0].folder) / "arcs.txt").string(), plans.size(),
                              s.description.ratioed ? 4 : 2, "measure arcs of " + s.name,
                              [&](std::size_t k) { return "pin " + s.inputs[plans[k].pin] + " in " + state_text(plans[k].word, plans[k].pin); });
  std::vector<ArcFigure> arcs;
  for (std::size_t k = 0; k < plans.size(); ++k) {
    const ArcPlan &p = plans[k];
    const std::string pin = s.inputs[p.pin], state = state_text(p.word, p.pin);
    const std::string up = p.positive ? "rise" : "fall", down = p.positive ? "fall" : "rise";
    arcs.push_back({pin, state, "rise", up, rows[k][0], s.description.ratioed ? rows[k][2] : 0});
    arcs.push_back({pin, state, "fall", down, rows[k][1], s.description.ratioed ? rows[k][3] : 0});
  }
  auto arc_text = [&](const ArcFigure &a) {
    return a.pin + " " + a.input_edge + " to " + s.output + " " + a.output_edge + " in " + a.state;
  };
  // no arc may cross before it can
  const double floor_s = full_swing ? 0 : -b.ramp_s / 2;
  for (bool band : {false, true}) {
    if (band && !s.description.ratioed) continue;
    const int least = implausible_arc(arcs, band, floor_s);
    if (least < 0) continue;
    const double value = band ? arcs[least].band_s : arcs[least].delay_s;
    throw Error("measure " + s.name + " " + b.corner.name + ": the " + (band ? "band time" : "delay") + " of " +
                arc_text(arcs[least]) + " is " + fixed(value * 1e12, 2) + " ps, not above " + fixed(floor_s * 1e12, 2) +
                " ps" + (full_swing ? "" : ", where the input starts to move"));
  }
  const int worst = worst_arc(arcs, false);
  const int worst_band = s.description.ratioed ? worst_arc(arcs, true) : -1;

  // energy over the sequence
  // The static part is the operating point's current. The transient's current at the end of each
  // hold must agree with it within 0.5% or 0.5 fJ over the hold, since a word that has not settled
  // would leave switching energy out of the sequence.
  std::vector<double> sequence_static, sequence_output;
  for (std::size_t k = 0; k < sequence.size(); ++k) {
    const double op = -levels[sequence[k]][0], held = -settled[k][0];
    if (std::abs(held - op) > 0.005 * std::abs(op) && std::abs(held - op) * b.corner.vdd * hold_s > 0.5e-15)
      throw Error("measure " + s.name + " " + b.corner.name + ": in " + state_text(sequence[k], n) + " the supply draws " +
                  fixed(held * 1e6, 4) + " uA at the end of its hold and " + fixed(op * 1e6, 4) +
                  " uA at the operating point; the word has not settled in " + deck_number(hold_ns) + " ns");
    sequence_static.push_back(op);
    sequence_output.push_back(levels[sequence[k]][1]);
  }
  const double supply_j = -supply_charge * b.corner.vdd;
  const auto energy = energy_figures(supply_j, sequence_static, sequence_output, hold_s, b.load_f, b.corner.vdd);
  if (const auto why = energy_fault(energy, full_swing); !why.empty())
    throw Error("measure " + s.name + " " + b.corner.name + ": " + why);
  const double period_s = o.period_ns * 1e-9;

  const double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
  std::string command = "hrcells measure --cell " + o.cell + " --corner " + o.corner;
  if (!o.composition.empty()) command += " --composition " + o.composition;
  if (o.transition_ps != MeasureOptions{}.transition_ps) command += " --transition " + deck_number(o.transition_ps);
  if (o.load_ff) command += " --load-ff " + deck_number(*o.load_ff);
  nlohmann::ordered_json arc_list = nlohmann::ordered_json::array();
  for (const auto &a : arcs) {
    nlohmann::ordered_json entry = {{"pin", a.pin}, {"state", a.state}, {"input_edge", a.input_edge},
                                    {"output_edge", a.output_edge}, {"delay_ps", a.delay_s * 1e12}};
    if (s.description.ratioed) entry["band_ps"] = a.band_s * 1e12;
    arc_list.push_back(entry);
  }
  nlohmann::ordered_json delay = {{"worst_ps", arcs[worst].delay_s * 1e12}, {"worst_arc", arc_text(arcs[worst])}};
  if (worst_band >= 0) {
    delay["band_worst_ps"] = arcs[worst_band].band_s * 1e12;
    delay["band_arc"] = arc_text(arcs[worst_band]);
  }
  delay["arcs"] = arc_list;
  nlohmann::ordered_json record = {
      {"generator", "hrcells measure"},
      {"cell", o.cell},
      {"subject", s.composition ? "composition" : "cell"},
      {"name", s.name},
      {"corner", b.corner.name},
      {"vdd", b.corner.vdd},
      {"ratioed", s.description.ratioed && !s.composition},
      {"command", command},
      {"area_um2", s.area_um2},
      {"transistors", s.transistors},
      {"instances", s.instances},
      {"input_transition_ps", o.transition_ps},
      {"load", joined(load_parts)},
      {"load_ff", load_ff},
      {"delay", delay},
      {"energy",
       {{"words", sequence.size()},
        {"transitions", energy.transitions},
        {"hold_ns", hold_ns},
        {"supply_fj", energy.supply_j * 1e15},
        {"static_fj", energy.static_j * 1e15},
        {"load_fj", energy.load_j * 1e15},
        {"per_transition_fj", energy.per_transition() * 1e15},
        {"period_ns", o.period_ns},
        {"per_operation_fj", energy.per_operation(mean_a, b.corner.vdd, period_s) * 1e15}}},
      {"static",
       {{"mean_ua", mean_a * 1e6}, {"worst_ua", worst_a * 1e6}, {"worst_state", state_text(worst_word, n)}, {"states", states}}},
      {"sessions", sessions},
      {"transients", transients},
      {"operating_points", operating_points},
      {"seconds", seconds}};
  if (s.description.ratioed) record["band"] = {{"vil", band.vil}, {"vih", band.vih}};
  if (s.composition) record["composition"] = {{"file", tag.file}, {"cells", tag.cells}, {"sha256", tag.sha256}};
  write_file_atomic((fs::path(dir) / "measure.json").string(), record.dump(1) + "\n");
  folder.commit();

  err << "measure " << s.name << " " << b.corner.name << ": input ramp " << fixed(b.ramp_s * 1e12, 1) << " ps rail to rail, load "
      << fixed(b.load_f * 1e15, 3) << " fF\n";
  for (const auto &a : arcs) {
    err << "  " << std::left << std::setw(40) << arc_text(a) << " " << fixed(a.delay_s * 1e12, 2) << " ps";
    if (s.description.ratioed) err << ", band " << fixed(a.band_s * 1e12, 2) << " ps";
    err << "\n";
  }
  out << s.name << "\n"
      << "delay_ps = " << fixed(arcs[worst].delay_s * 1e12, 2) << "  (" << arc_text(arcs[worst]) << ")\n";
  if (worst_band >= 0)
    out << "band_delay_ps = " << fixed(arcs[worst_band].band_s * 1e12, 2) << "  (" << arc_text(arcs[worst_band]) << ")\n";
  out << "energy_per_transition_fj = " << fixed(energy.per_transition() * 1e15, 3) << "\n"
      << "energy_per_operation_fj = " << fixed(energy.per_operation(mean_a, b.corner.vdd, period_s) * 1e15, 3)
      << "  (at " << o.period_ns << " ns)\n"
      << "static_mean_ua = " << std::setprecision(4) << mean_a * 1e6 << "\nstatic_worst_ua = " << worst_a * 1e6 << "  ("
      << state_text(worst_word, n) << ")\n"
      << "area_um2 = " << fixed(s.area_um2, 3) << "\ntransistors = " << s.transistors << "\n"
      << "sessions = " << sessions << "\ntransients = " << transients << "\noperating_points = " << operating_points
      << "\nseconds = " << fixed(seconds, 1) << "\n";
  return 0;
}

}  // namespace hr
