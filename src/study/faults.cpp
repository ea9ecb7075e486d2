#include "study/faults.hpp"

#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <iomanip>
#include <nlohmann/json.hpp>
#include <ostream>
#include <set>
#include <sstream>

#include "geom/gds.hpp"
#include "geom/geom.hpp"
#include "netlist/cdl.hpp"
#include "netlist/spice.hpp"
#include "sizing/sizing.hpp"
#include "spice/ngspice.hpp"

namespace fs = std::filesystem;

namespace hr {

namespace {

std::string finger_names(const ExtractedCell &cell, const std::vector<std::size_t> &fingers) {
  std::string names;
  for (auto f : fingers) names += (names.empty() ? "" : ", ") + cell.transistors.at(f).name;
  return names;
}

// a piecewise-linear source through a list of levels, one per period, changing at offset
std::string pwl(const std::vector<bool> &levels, double vdd, const BenchTiming &timing, double offset_ns) {
  std::ostringstream s;
  s << "PWL(0 " << (levels.at(0) ? vdd : 0);
  for (std::size_t k = 1; k < levels.size(); ++k) {
    if (levels[k] == levels[k - 1]) continue;
    const double at = timing.period_ns * k + offset_ns;
    s << " " << at << "n " << (levels[k - 1] ? vdd : 0) << " " << at + timing.edge_ns << "n " << (levels[k] ? vdd : 0);
  }
  s << ")";
  return s.str();
}

// low in the first half of each period and high in the second, or the inverse for a driver
std::string clock_pwl(std::size_t periods, double vdd, const BenchTiming &timing, bool inverted) {
  const double low = inverted ? vdd : 0, high = inverted ? 0 : vdd;
  std::ostringstream s;
  s << "PWL(0 " << low;
  for (std::size_t k = 0; k < periods; ++k) {
    const double rise = timing.period_ns * (k + 0.5), fall = timing.period_ns * (k + 1);
    s << " " << rise << "n " << low << " " << rise + timing.edge_ns << "n " << high;
    if (k + 1 < periods) s << " " << fall << "n " << high << " " << fall + timing.edge_ns << "n " << low;
  }
  s << ")";
  return s.str();
}

std::string job_name(std::size_t index, const std::string &fault) {
  std::ostringstream s;
  s << std::setw(2) << std::setfill('0') << index << "_";
  for (char c : fault) s << (std::isalnum(static_cast<unsigned char>(c)) ? c : '_');
  return s.str();
}

nlohmann::json reads_json(const std::vector<WordReads> &reads, int m, const std::vector<Word> &tests,
                          const Band &band) {
  nlohmann::json list = nlohmann::json::array();
  for (const auto &r : reads) {
    const bool test = std::find(tests.begin(), tests.end(), r.word) != tests.end();
    list.push_back({{"word", word_text(r.word)},
                    {"weight", weight(r.word)},
                    {"code", weight(r.word) == m},
                    {"test", test},
                    {"clk_low_v", r.clk_low_v},
                    {"clk_high_v", r.clk_high_v},
                    {"levels", std::string(1, level_char(read_level(r.clk_low_v, band))) + "," +
                                   level_char(read_level(r.clk_high_v, band))}});
  }
  return list;
}

}  // namespace

std::vector<Word> applied_words(int n, int m) {
  auto words = test_set(n, m);
  for (const auto &word : every_word(n))
    if (std::find(words.begin(), words.end(), word) == words.end()) words.push_back(word);
  return words;
}

std::vector<FaultCase> fault_cases(const Threshold &th, const ExtractedCell &cell, const Roles &roles) {
  if (roles.modules.size() != 1) throw Error("cell " + cell.name + " is not a single-output checker");
  const Module &module = roles.modules[0];
  const std::string output = th.output;
  auto open = [&](const std::vector<std::size_t> &fingers) { return Edit{Edit::Kind::open, fingers, output}; };
  auto gate = [](const std::vector<std::size_t> &fingers, const std::string &net) {
    return Edit{Edit::Kind::gate_to, fingers, net};
  };

  std::vector<FaultCase> cases;
  cases.push_back({"fault-free", "no fault", false, {}, -1, {}});
  for (std::size_t i = 0; i < th.inputs.size(); ++i) {
    const std::string &input = th.inputs[i], nm = "nm" + std::to_string(i + 1);
    const auto &fingers = module.inputs.at(i);
    const std::string devices = finger_names(cell, fingers);
    cases.push_back({input + " stuck-at 0", input + " held at VSS", true, {{input, 0}}, -1, {}});
    cases.push_back({nm + " stuck-open", nm + " (" + devices + ") drain on " + output + " moved to a node of its own",
                     true, {}, -1, {open(fingers)}});
    cases.push_back({input + " stuck-at 1", input + " held at VDD", true, {{input, 1}}, -1, {}});
    cases.push_back({nm + " stuck-on", nm + " (" + devices + ") gate moved to VDD", true, {}, -1, {gate(fingers, "VDD")}});
  }
  const std::string pm1 = finger_names(cell, module.pm1), pmm = finger_names(cell, module.pmm);
  cases.push_back({th.clock + " stuck-at 0", th.clock + " held at VSS", true, {{th.clock, 0}}, -1, {}});
  cases.push_back({"pm1 stuck-on", "pm1 (" + pm1 + ") gate moved to VSS", true, {}, -1, {gate(module.pm1, "VSS")}});
  cases.push_back({th.clock + " stuck-at 1", th.clock + " held at VDD", true, {{th.clock, 1}}, -1, {}});
  cases.push_back({"pm1 stuck-open", "pm1 (" + pm1 + ") drain on " + output + " moved to a node of its own", true, {}, -1,
                   {open(module.pm1)}});
  cases.push_back({"pmm stuck-on", "pmm (" + pmm + ") gate moved to VSS, where it already is", true, {}, -1,
                   {gate(module.pmm, "VSS")}});
  cases.push_back({"pmm stuck-open", "pmm (" + pmm + ") drain on " + output + " moved to a node of its own", true, {},
                   -1, {open(module.pmm)}});
  cases.push_back({output + " stuck-at 0", output + " tied to VSS through 10 Ohm", true, {}, 0, {}});
  cases.push_back({output + " stuck-at 1", output + " tied to VDD through 10 Ohm", true, {}, 1, {}});

  // a role of several fingers also fails one finger at a time, as our own records
  for (const auto &[role, fingers, off] : {std::tuple{std::string("pm1"), module.pm1, std::string("VDD")},
                                           std::tuple{std::string("pmm"), module.pmm, std::string("VDD")}}) {
    if (fingers.size() < 2) continue;
    for (auto f : fingers) {
      const std::string name = cell.transistors.at(f).name;
      cases.push_back({role + " finger " + name + " stuck-open", role + " finger " + name + " drain on " + output +
                       " moved to a node of its own", false, {}, -1, {open({f})}});
      cases.push_back({role + " finger " + name + " stuck-on", role + " finger " + name + " gate moved to VSS", false,
                       {}, -1, {gate({f}, "VSS")}});
    }
  }
  return cases;
}

std::string bench_net(const CheckerBench &bench, const std::string &port) {
  const Threshold &th = bench.description.threshold;
  if (std::find(th.inputs.begin(), th.inputs.end(), port) != th.inputs.end() || port == th.clock)
    return "in_" + lowercase(port);
  if (port == th.output) return "out";
  const auto &info = bench.description.port(port);
  if (info.direction == "power") return "vdd";
  if (info.direction == "ground") return "0";
  throw Error("cell " + bench.cell.name + " has port " + port + " that the bench cannot drive");
}

CheckerBench prepare_checker(const FaultOptions &o, const std::string &subcommand) {
  CheckerBench bench;
  bench.options = o;
  const fs::path source = fs::path(o.cells_dir) / o.cell;
  bench.description = Description::from_toml((source / (o.cell + ".toml")).string());
  if (!bench.description.ratioed) throw Error("cell " + o.cell + " has no [threshold] table, so it is no checker");
  const Threshold &th = bench.description.threshold;
  if (!(th.m < th.n)) throw Error("cell " + o.cell + " has m = n, so it has no non-code word above the code");
  bench.folder = bench_folder(o.dir);
  bench.dir = bench.folder.path();

  // header and supply: signoff's, or those of a corner of the specification
  SpiceKit kit{o.kit_root};
  if (!o.corner.empty()) {
    if (!o.header.empty() || !o.vdd.empty()) throw Error("give --corner or --header and --vdd, not both");
    const auto corners = read_corners(o.spec);
    const Corner &corner = find_corner(corners, o.corner);
    bench.corner = corner.name;
    bench.header = kit.write_header(corner, bench.dir);
    bench.vdd = corner.vdd;
  } else {
    bench.header = fs::absolute(bench_input(o.header, "SIGNOFF_HEADER", "--header")).string();
    bench.vdd = parse_vdd(bench_input(o.vdd, "SIGNOFF_VDD", "--vdd"));
    const char *corner = std::getenv("SIGNOFF_CORNER");
    bench.corner = corner && *corner ? corner : "no corner named";
  }
  const std::string netlist_given = bench_input(o.netlist, "SIGNOFF_NETLIST", "--netlist");
  bench.netlist = fs::absolute(netlist_given).string();
  bench.command = "hrcells " + subcommand + " --cell " + o.cell +
                  (o.corner.empty() ? " in signoff's bench at " + bench.corner : " --corner " + o.corner) +
                  " --netlist " + netlist_given;
  for (const auto &f : {bench.header, bench.netlist})
    if (!fs::is_regular_file(f)) throw Error("file " + f + " does not exist");

  // the cell as extracted and its roles
  auto schematic = read_subckt((source / (o.cell + ".cdl")).string(), o.cell);
  check_ports(bench.netlist, o.cell, schematic.ports);
  check_values(bench.netlist, o.cell, read_device_ranges(o.devices));
  bench.cell = read_extracted(bench.netlist, o.cell);
  bench.roles = find_single_roles(bench.cell, th.inputs, th.clock, th.output);
  bench.words = applied_words(th.n, th.m);
  if (!defines_subckt(bench.header, "sg13g2_dfrbp_1") && !defines_subckt(bench.netlist, "sg13g2_dfrbp_1"))
    bench.stdcell = kit.stdcell_spice();
  check_bench_ports({bench.header, bench.netlist, bench.stdcell}, "sg13g2_dfrbp_1", flop_ports());
  return bench;
}

std::string checker_deck(const CheckerBench &bench, const FaultCase &fault, const std::vector<std::string> &extra,
                         const std::vector<std::vector<std::string>> &runs, bool with_band, const std::string &title) {
  if (runs.empty()) throw Error("a session of " + title + " needs at least one run");
  const Threshold &th = bench.description.threshold;
  const std::string faulty = bench.cell.name + "_fault";
  std::ostringstream d;
  d << "* " << title << ", " << bench.corner << "\n"
    << ".include \"" << bench.header << "\"\n"
    << ".include \"" << bench.netlist << "\"\n";
  if (!bench.stdcell.empty()) d << ".include \"" << bench.stdcell << "\"\n";
  d << "* " << fault.model << "\n" << edited_subckt(bench.cell, faulty, fault.edits) << "\n";

  // Each input is an ideal source, or an sg13g2_inv_1 fed the inverse level by one, so that a
  // bridge to the input meets a real driver.
  d << "Vdd vdd 0 " << bench.vdd << "\n";
  auto source = [&](const std::string &port, const std::string &wave) {
    const std::string net = "in_" + lowercase(port);
    if (!bench.inverter_drivers) {
      d << "V" << net << " " << net << " 0 " << wave << "\n";
      return;
    }
    d << "Vsrc_" << lowercase(port) << " src_" << lowercase(port) << " 0 " << wave << "\n"
      << "Xdrv_" << lowercase(port) << " " << net << " src_" << lowercase(port) << " vdd 0 sg13g2_inv_1\n";
  };
  auto level = [&](bool one) { return std::to_string(one != bench.inverter_drivers ? bench.vdd : 0.0); };
  for (std::size_t i = 0; i < th.inputs.size(); ++i) {
    const std::string &port = th.inputs[i];
    if (auto held = fault.held.find(port); held != fault.held.end()) {
      source(port, level(held->second));
      continue;
    }
    std::vector<bool> levels;
    for (const auto &word : bench.words) levels.push_back(word[i] != bench.inverter_drivers);
    source(port, pwl(levels, bench.vdd, bench.timing, 0));
  }
  if (auto held = fault.held.find(th.clock); held != fault.held.end())
    source(th.clock, level(held->second));
  else
    source(th.clock, clock_pwl(bench.words.size(), bench.vdd, bench.timing, bench.inverter_drivers));
  d << "Xcell";
  for (const auto &port : bench.cell.ports) d << " " << bench_net(bench, port);
  d << " " << faulty << "\n";
  if (fault.tied >= 0) d << "Rtied out " << (fault.tied ? "vdd" : "0") << " 10\n";
  for (const auto &line : extra) d << line << "\n";

  // The output drives the D input of a flop whose master is transparent, as the sampler sees it.
  d << sampler_lines("load", "out", bench.vdd);
  if (with_band)
    d << "Vband_d band_d 0 0\nXband band_q band_qn flop_clk band_d flop_rb vdd 0 sg13g2_dfrbp_1\n";

  const double stop = bench.timing.period_ns * bench.words.size();
  const std::size_t count = bench.words.size();
  d << ".control\nset num_threads=1\n";
  for (std::size_t r = 0; r < runs.size(); ++r) {
    for (const auto &line : runs[r]) d << line << "\n";
    d << "tran 5p " << stop << "n 0 " << bench.timing.max_step_ps << "p\n";
    for (std::size_t k = 0; k < count; ++k) {
      const std::size_t row = r * count + k;
      d << "meas tran low_" << row << " find v(out) at=" << bench.timing.read_low_ns(k) << "n\n"
        << "meas tran high_" << row << " find v(out) at=" << bench.timing.read_high_ns(k) << "n\n"
        << "echo \"" << row << " $&low_" << row << " $&high_" << row << "\" >> reads.txt\n";
    }
    if (r + 1 < runs.size()) d << "destroy all\n";
  }
  if (with_band)
    d << "dc Vband_d 0 " << bench.vdd << " 0.001\nwrdata transfer.txt v(band_d) v(xband.db)\n";
  d << ".endc\n.end\n";
  return d.str();
}

std::vector<std::vector<WordReads>> read_session(const CheckerBench &bench, const std::string &folder,
                                                 std::size_t runs, const std::string &owner,
                                                 const std::function<std::string(std::size_t)> &describe) {
  const std::size_t count = bench.words.size();
  std::vector<std::vector<double>> rows;
  try {
    rows = read_rows((fs::path(folder) / "reads.txt").string(), runs * count, 2, owner, [&](std::size_t row) {
      const std::string run = describe(row / count);
      return (run.empty() ? "" : run + ", ") + "word " + word_text(bench.words[row % count]);
    });
  } catch (const Error &e) {
    throw Error(e.what() + std::string(", see ") + folder);
  }
  std::vector<std::vector<WordReads>> reads(runs);
  for (std::size_t row = 0; row < rows.size(); ++row)
    reads[row / count].push_back({bench.words[row % count], rows[row][0], rows[row][1]});
  return reads;
}

int run_faults(const FaultOptions &o, std::ostream &out, std::ostream &err) {
  if (!fs::is_regular_file(o.fixture)) throw Error("fixture " + o.fixture + " does not exist");
  CheckerBench bench = prepare_checker(o, "faults");
  const Threshold &th = bench.description.threshold;
  const std::string &dir = bench.dir;
  const std::string &command = bench.command;
  const ExtractedCell &cell = bench.cell;
  SpiceKit kit{o.kit_root};

  auto records = paper_records(o.fixture, "single", th.inputs, th.output, th.clock);
  auto cases = fault_cases(th, cell, bench.roles);
  for (const auto &record : records)
    if (std::none_of(cases.begin(), cases.end(), [&](const FaultCase &c) { return c.name == record.fault; }))
      err << "fault " << record.fault << " of the paper has no model here, so it is a miss\n";

  // one session per fault, the flop's band swept in the fault-free one
  std::vector<Job> jobs;
  for (std::size_t i = 0; i < cases.size(); ++i)
    jobs.push_back({job_name(i, cases[i].name),
                    checker_deck(bench, cases[i], {}, {{}}, i == 0, "fault bench, " + o.cell + ", " + cases[i].name),
                    i == 0 ? std::vector<std::string>{"reads.txt", "transfer.txt"} : std::vector<std::string>{"reads.txt"}});
  const fs::path runs = fs::path(dir) / "runs";
  std::vector<JobResult> results;
  try {
    results = run_jobs(kit, jobs, runs.string(), workers_for(o.jobs));
  } catch (const JobError &e) {
    throw Error("fault " + cases.at(std::stoul(e.job.substr(0, 2))).name + ": " + e.what());
  }

  auto transfer = read_wrdata((fs::path(results[0].folder) / "transfer.txt").string(), 4);
  const Band band = unity_gain_band(transfer[1], transfer[3]);
  const auto tests = test_set(th.n, th.m);

  std::map<std::string, Verdict> paper_verdicts;
  std::map<std::string, std::size_t> counts;
  nlohmann::json summary_faults = nlohmann::json::array();
  int noncode = 0, code_unsafe = 0, pmm_on = 0, escapes = 0, finger_escapes = 0;
  const fs::path record_dir = fs::path(dir) / "records";
  StagedFiles files;
  for (std::size_t i = 0; i < cases.size(); ++i) {
    const FaultCase &fault = cases[i];
    const auto reads = read_session(bench, results[i].folder, 1, "fault " + fault.name,
                                    [](std::size_t) { return std::string(); })
                           .at(0);
    Verdict verdict = classify_single(reads, th.m, tests, band);
    nlohmann::json record = {{"cell", o.cell},
                             {"corner", bench.corner},
                             {"fault", fault.name},
                             {"model", fault.model},
                             {"paper", fault.paper},
                             {"deck", (fs::path(results[i].folder) / "deck.sp").string()},
                             {"band", {{"vil", band.vil}, {"vih", band.vih}}},
                             {"reads", reads_json(reads, th.m, tests, band)},
                             {"class", class_name(verdict.fault_class)},
                             {"pattern", verdict.pattern},
                             {"reasons", verdict.reasons}};
    if (i == 0) {
      noncode = noncode_as_code(reads, th.m, band);
      code_unsafe = code_not_safe(reads, th.m, band);
      record["noncode_as_code"] = noncode;
      record["code_not_safe"] = code_unsafe;
    } else if (fault.paper) {
      paper_verdicts[fault.name] = verdict;
      ++counts[class_name(verdict.fault_class)];
      if (verdict.fault_class == FaultClass::escape) ++escapes;
      if (fault.name == "pmm stuck-on") pmm_on = verdict.fault_class == FaultClass::code_disjoint;
    } else if (verdict.fault_class == FaultClass::escape) {
      ++finger_escapes;
    }
    files.stage((record_dir / (jobs[i].name + ".json")).string(), record.dump(1) + "\n");
    summary_faults.push_back(record);
  }
  if (!paper_verdicts.count("pmm stuck-on")) throw Error("cell " + o.cell + ": pmm stuck-on was not injected");
  const Agreement agreed = agreement(records, paper_verdicts);

  nlohmann::json summary = {{"generator", "hrcells faults"},
                            {"cell", o.cell},
                            {"corner", bench.corner},
                            {"command", command},
                            {"vdd", bench.vdd},
                            {"m", th.m},
                            {"n", th.n},
                            {"band", {{"vil", band.vil}, {"vih", band.vih}}},
                            {"period_ns", bench.timing.period_ns},
                            {"test_set", nlohmann::json::array()},
                            {"agreement", {{"matched", agreed.matched}, {"total", agreed.total}, {"misses", agreed.misses}}},
                            {"figures",
                             {{"agreement_pct", agreed.percent()},
                              {"escapes", escapes},
                              {"pmm_on_code_disjoint", pmm_on},
                              {"noncode_as_code", noncode},
                              {"code_not_safe", code_unsafe}}},
                            {"paper_records", nlohmann::json::array()},
                            {"faults", summary_faults}};
  for (const auto &word : tests) summary["test_set"].push_back(word_text(word));
  for (const auto &record : records)
    summary["paper_records"].push_back({{"item", record.item}, {"fault", record.fault},
                                        {"class", class_name(record.expected)}, {"pattern", record.pattern}});
  files.stage((fs::path(dir) / "faults.json").string(), summary.dump(1) + "\n");
  files.commit();
  bench.folder.commit();

  // human table
  err << "faults " << o.cell << " " << bench.corner << ": band VIL " << std::fixed << std::setprecision(4) << band.vil
      << " V, VIH " << band.vih << " V, test set";
  for (const auto &word : tests) err << " " << word_text(word);
  err << "\n";
  for (const auto &f : summary_faults)
    err << "  " << std::left << std::setw(34) << f["fault"].get<std::string>() << std::setw(30)
        << f["class"].get<std::string>() << f["pattern"].get<std::string>()
        << (f["paper"].get<bool>() || f["fault"] == "fault-free" ? "" : "  (single finger, not in the agreement)")
        << "\n";
  for (const auto &miss : agreed.misses) err << "  miss: " << miss << "\n";

  out << std::fixed << std::setprecision(2) << "agreement_pct = " << agreed.percent() << "\n"
      << "escapes = " << escapes << "\npmm_on_code_disjoint = " << pmm_on << "\nnoncode_as_code = " << noncode
      << "\ncode_not_safe = " << code_unsafe << "\ndetected = " << counts["detected"]
      << "\nundetected_code_disjoint = " << counts["undetected but code-disjoint"]
      << "\nescaped = " << counts["escape"] << "\nfinger_escapes = " << finger_escapes
      << "\nsessions = " << jobs.size() << "\ntransients = " << jobs.size() << "\n";
  return 0;
}

}  // namespace hr
