#include "spice/ngspice.hpp"

#include <algorithm>
#include <atomic>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iomanip>
#include <mutex>
#include <optional>
#include <regex>
#include <sched.h>
#include <sstream>
#include <sys/wait.h>
#include <thread>
#include <toml++/toml.hpp>

#include "geom/gds.hpp"
#include "geom/geom.hpp"

namespace fs = std::filesystem;

namespace hr {

std::string bench_input(const std::string &given, const char *variable, const char *option) {
  if (!given.empty()) return given;
  const char *value = std::getenv(variable);
  if (!value || !*value) throw Error(std::string("no ") + variable + " in the environment and no " + option + " given");
  return value;
}

RunFolder::RunFolder(const std::string &target, bool staged) : staged_(staged) {
  if (target.empty()) throw Error("a run needs a folder");
  fs::path clean = fs::path(target).lexically_normal();
  if (clean.has_filename() == false && clean.has_parent_path()) clean = clean.parent_path();
  if (clean.empty() || clean == "." || clean == ".." || clean == "/")
    throw Error("run folder " + target + " names no folder of its own");
  target_ = clean.string();
  if (fs::exists(clean) && !fs::is_directory(clean)) throw Error("run folder " + target_ + " is a file");
  if (!staged_) {
    fs::create_directories(clean);
    path_ = target_;
    return;
  }
  path_ = target_ + ".partial";
  std::error_code error;
  fs::remove_all(path_, error);
  if (error) throw Error("cannot clear " + path_ + ", left by an earlier run: " + error.message());
  fs::create_directories(path_);
}

void RunFolder::commit() {
  if (!staged_) return;
  const std::string old = target_ + ".old";
  fs::remove_all(old);
  if (fs::exists(target_)) fs::rename(target_, old);
  fs::rename(path_, target_);
  fs::remove_all(old);
}

RunFolder bench_folder(const std::string &given) {
  if (!given.empty()) return RunFolder(given, true);
  return RunFolder(bench_input(given, "SIGNOFF_DIR", "--dir"), false);
}

std::string deck_number(double value) {
  std::ostringstream s;
  s << std::setprecision(10) << value;
  return s.str();
}

double parse_vdd(const std::string &text) {
  const auto value = strict_number(text);
  if (!value || !(*value > 0 && *value < 5)) throw Error("cannot read supply voltage '" + text + "'");
  return *value;
}

std::vector<Corner> read_corners(const std::string &limits_toml) {
  toml::table doc;
  try {
    doc = toml::parse_file(limits_toml);
  } catch (const toml::parse_error &e) {
    throw Error("cannot read corners from " + limits_toml + ": " + std::string(e.description()));
  }
  std::vector<Corner> corners;
  auto *list = doc["corner"].as_array();
  if (!list || list->empty()) throw Error(limits_toml + " has no [[corner]] entries");
  for (auto &node : *list) {
    auto *t = node.as_table();
    if (!t) throw Error(limits_toml + ": a [[corner]] entry is not a table");
    Corner c{(*t)["name"].value_or(std::string()), (*t)["process"].value_or(std::string()),
             (*t)["vdd"].value_or(0.0), (*t)["temp"].value_or(-1000.0)};
    if (c.name.empty() || c.process.empty() || c.vdd <= 0 || c.temp < -273)
      throw Error(limits_toml + ": corner '" + c.name + "' lacks a name, process, vdd or temp");
    corners.push_back(c);
  }
  return corners;
}

const Corner &find_corner(const std::vector<Corner> &corners, const std::string &name) {
  std::string known;
  for (const auto &c : corners) {
    if (c.name == name) return c;
    known += (known.empty() ? "" : ", ") + c.name;
  }
  throw Error("unknown corner " + name + " (the specification has " + known + ")");
}

std::string SpiceKit::mos_lv_lib() const { return root + "/libs.tech/ngspice/models/cornerMOSlv.lib"; }
std::string SpiceKit::stdcell_spice() const { return root + "/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"; }
std::vector<std::string> SpiceKit::osdi() const { return {root + "/libs.tech/ngspice/osdi/psp103.osdi"}; }

void SpiceKit::require_files() const {
  if (!fs::is_directory(root)) throw Error("kit root " + root + " does not exist");
  for (const auto &f : {mos_lv_lib(), stdcell_spice()})
    if (!fs::is_regular_file(f)) throw Error("model file " + f + " does not exist");
  for (const auto &f : osdi())
    if (!fs::is_regular_file(f)) throw Error("model file " + f + " does not exist");
}

std::string SpiceKit::header(const Corner &corner) const {
  static const std::map<std::string, std::string> sections = {
      {"tt", "mos_tt"}, {"ss", "mos_ss"}, {"ff", "mos_ff"}, {"sf", "mos_sf"}, {"fs", "mos_fs"}};
  auto it = sections.find(corner.process);
  if (it == sections.end()) throw Error("corner " + corner.name + " has unknown process " + corner.process);
  std::ostringstream out;
  out << ".lib \"" << mos_lv_lib() << "\" " << it->second << "\n"
      << ".temp " << corner.temp << "\n"
      << ".options tnom=" << corner.temp << "\n";
  return out.str();
}

std::string SpiceKit::write_header(const Corner &corner, const std::string &folder) const {
  fs::create_directories(folder);
  const std::string path = (fs::absolute(folder) / "header.spice").string();
  write_file_atomic(path, header(corner));
  return path;
}

static std::string slurp(const std::string &path) {
  std::ifstream in(path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

// first line of an ngspice log that reports an error, cut to a readable length
static std::optional<std::string> first_error(const std::string &log) {
  // ngspice reports some bad cards and failed analyses without the word Error at a line start
  static const std::regex bad(
      R"(^\s*(Error|error:|ERROR)|could not find|failed!|Simulation interrupted|no simulations run|)"
      R"(no such command|is not a valid|Undefined parameter|Unable to open|Too (few|many) (parameters|nodes)|)"
      R"(unknown subckt|Timestep too small|singular matrix|[Ff]atal|aborted)");
  std::istringstream lines(log);
  for (std::string line; std::getline(lines, line);) {
    if (!std::regex_search(line, bad)) continue;
    line = line.substr(line.find_first_not_of(" \t"));
    while (!line.empty() && std::isspace(static_cast<unsigned char>(line.back()))) line.pop_back();
    if (line.size() > 240) line = line.substr(0, 240) + " ...";
    return line;
  }
  return std::nullopt;
}

static void run_one(const SpiceKit &kit, const Job &job, const std::string &folder) {
  fs::remove_all(folder);
  fs::create_directories(folder);
  {
    std::ofstream init(fs::path(folder) / ".spiceinit");
    for (const auto &f : kit.osdi()) init << "osdi '" << f << "'\n";
    init << "set num_threads=1\n";
  }
  std::ofstream(fs::path(folder) / "deck.sp") << job.deck;
  // ngspice reads .spiceinit from the working folder; HOME is pointed there so none other is read
  std::string command = "cd '" + folder + "' && HOME='" + fs::absolute(folder).string() +
                        "' ngspice -b deck.sp > ngspice.log 2>&1";
  const int status = std::system(command.c_str());
  const std::string log_path = (fs::path(folder) / "ngspice.log").string();
  const auto error = first_error(slurp(log_path));
  const std::string cause = " (" + error.value_or("its log names no error") + "), see " + log_path;
  if (status == -1) throw Error("ngspice run " + job.name + " could not be started, see " + folder);
  if (WIFSIGNALED(status))
    throw Error("ngspice run " + job.name + " was ended by signal " + std::to_string(WTERMSIG(status)) + cause);
  if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
    throw Error("ngspice run " + job.name + " exited with code " + std::to_string(WEXITSTATUS(status)) + cause);
  if (error) throw Error("ngspice run " + job.name + " reported an error" + cause);
  for (const auto &out : job.outputs)
    if (!fs::is_regular_file(fs::path(folder) / out))
      throw Error("ngspice run " + job.name + " did not write " + out + ", see " + folder);
}

int workers_for(int jobs) {
  if (jobs > 0) return jobs;
  cpu_set_t allowed;
  CPU_ZERO(&allowed);
  if (sched_getaffinity(0, sizeof allowed, &allowed) == 0 && CPU_COUNT(&allowed) > 0) return CPU_COUNT(&allowed);
  return static_cast<int>(std::max(1u, std::thread::hardware_concurrency()));
}

std::vector<JobResult> run_jobs(const SpiceKit &kit, const std::vector<Job> &jobs, const std::string &base,
                                int workers) {
  kit.require_files();
  if (workers < 1) workers = 1;
  std::vector<JobResult> results(jobs.size());
  std::vector<std::string> errors(jobs.size()), folders(jobs.size());
  std::atomic<std::size_t> next{0};
  auto worker = [&]() {
    for (std::size_t i = next++; i < jobs.size(); i = next++) {
      std::string folder = (fs::absolute(base) / jobs[i].name).string();
      folders[i] = folder;
      try {
        run_one(kit, jobs[i], folder);
        results[i] = {jobs[i].name, folder, (fs::path(folder) / "ngspice.log").string()};
      } catch (const std::exception &e) {
        errors[i] = e.what();
      }
    }
  };
  std::vector<std::thread> pool;
  for (int i = 0; i < std::min<int>(workers, static_cast<int>(jobs.size())); ++i) pool.emplace_back(worker);
  for (auto &t : pool) t.join();
  for (std::size_t i = 0; i < jobs.size(); ++i)
    if (!errors[i].empty()) throw JobError(errors[i], jobs[i].name, folders[i]);
  return results;
}

std::vector<std::vector<double>> read_wrdata(const std::string &path, std::size_t columns) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read simulation output " + path);
  std::vector<std::vector<double>> out(columns);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream words(line);
    std::vector<double> values;
    std::string word;
    while (words >> word) {
      const auto value = strict_number(word);
      if (!value) throw Error(path + ":" + std::to_string(number) + ": cannot read '" + word + "'");
      values.push_back(*value);
    }
    if (values.empty()) continue;
    if (values.size() != columns)
      throw Error(path + ":" + std::to_string(number) + ": " + std::to_string(values.size()) + " columns, expected " +
                  std::to_string(columns));
    for (std::size_t i = 0; i < columns; ++i) out[i].push_back(values[i]);
  }
  if (out[0].empty()) throw Error("simulation output " + path + " is empty");
  return out;
}

std::map<std::string, double> read_values(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read " + path);
  std::map<std::string, double> values;
  static const std::regex line_re(R"(^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*([-+0-9.eE]+)\s*$)");
  std::string line;
  while (std::getline(in, line)) {
    std::smatch m;
    if (std::regex_match(line, m, line_re)) values[m[1].str()] = std::stod(m[2].str());
  }
  return values;
}

std::vector<std::vector<double>> read_rows(const std::string &path, std::size_t count, std::size_t columns,
                                           const std::string &owner,
                                           const std::function<std::string(std::size_t)> &describe) {
  std::ifstream in(path);
  if (!in) throw Error(owner + ": cannot read " + path);
  std::vector<std::vector<double>> rows(count);
  std::vector<bool> seen(count, false);
  std::string line;
  int number = 0;
  while (std::getline(in, line)) {
    ++number;
    if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
    std::istringstream words(line);
    std::vector<std::string> fields;
    for (std::string w; words >> w;) fields.push_back(w);
    std::vector<double> values;
    for (const auto &f : fields) {
      const auto v = strict_number(f);
      if (!v) break;
      values.push_back(*v);
    }
    std::size_t k = values.empty() || values[0] < 0 ? count : static_cast<std::size_t>(values[0]);
    const std::string where = owner + ": " + path + ":" + std::to_string(number);
    if (values.size() != columns + 1 || fields.size() != columns + 1 || values[0] != std::floor(values[0]) ||
        k >= count)
      throw Error(where + ": cannot read '" + line + "'" + (k < count ? " at " + describe(k) : std::string()));
    if (seen[k]) throw Error(where + ": " + describe(k) + " twice");
    seen[k] = true;
    rows[k].assign(values.begin() + 1, values.end());
  }
  for (std::size_t k = 0; k < count; ++k)
    if (!seen[k]) throw Error(owner + ": no measurement at " + describe(k) + " in " + path);
  return rows;
}

}  // namespace hr
