// ngspice sessions: corners, decks, run folders and a pool of workers
#pragma once
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "geom/geom.hpp"

namespace hr {

struct Corner {
  std::string name, process;
  double vdd = 0, temp = 0;
};

// corners of the locked specification
std::vector<Corner> read_corners(const std::string &limits_toml);
const Corner &find_corner(const std::vector<Corner> &corners, const std::string &name);

struct SpiceKit {
  std::string root;  // the kit folder under PDK_ROOT
  std::string mos_lv_lib() const;
  std::string stdcell_spice() const;
  std::vector<std::string> osdi() const;
  void require_files() const;
  // model include and temperature for a corner
  std::string header(const Corner &corner) const;
  // the header written as header.spice in folder, which is made; returns its absolute path
  std::string write_header(const Corner &corner, const std::string &folder) const;
};

// a bench's input: the option when given, else the variable that signoff sets
std::string bench_input(const std::string &given, const char *variable, const char *option);
// The run folder of a study command. A folder named by --dir is built whole in DIR.partial and
// takes DIR's place only at commit(), so a run that fails leaves DIR as it was and its sessions in
// DIR.partial. A folder from $SIGNOFF_DIR is signoff's, which empties it before each run and keeps
// its own log there, so the run writes in it directly.
class RunFolder {
 public:
  RunFolder() = default;
  RunFolder(const std::string &target, bool staged);
  const std::string &path() const { return path_; }      // where the run writes
  const std::string &target() const { return target_; }  // where its results end up
  bool staged() const { return staged_; }
  void commit();

 private:
  std::string target_, path_;
  bool staged_ = false;
};
// --dir when given and staged, else $SIGNOFF_DIR in place
RunFolder bench_folder(const std::string &given);

// a supply voltage as signoff passes it, above 0 and below 5 V
double parse_vdd(const std::string &text);
// a number as a deck writes it, with ten significant digits
std::string deck_number(double value);

struct Job {
  std::string name;    // also the run folder's name
  std::string deck;    // full deck text, title line first
  std::vector<std::string> outputs;  // files the deck must write
};

struct JobResult {
  std::string name, folder, log;
};

// a run that failed: its job and folder, for callers that name more of what it was doing
struct JobError : Error {
  JobError(const std::string &what, std::string job, std::string folder)
      : Error(what), job(std::move(job)), folder(std::move(folder)) {}
  std::string job, folder;
};

// --jobs when it is above 0, else the cores this process may run on (as nproc counts them)
int workers_for(int jobs);

// runs every job in its own folder under base, at most workers at a time, one thread each;
// any failed run throws a JobError naming the job
std::vector<JobResult> run_jobs(const SpiceKit &kit, const std::vector<Job> &jobs, const std::string &base,
                                int workers);

// a wrdata file: columns x0 y0 x1 y1 ...; returns the columns
std::vector<std::vector<double>> read_wrdata(const std::string &path, std::size_t columns);
// "name = value" lines
std::map<std::string, double> read_values(const std::string &path);

// Rows "k v1 ... vN" that a session echoes, each k from 0 to count - 1 exactly once. A failed
// measurement leaves its field empty, so a short row is an error like a garbled one. owner
// begins each error and describe(k) names row k in it.
std::vector<std::vector<double>> read_rows(const std::string &path, std::size_t count, std::size_t columns,
                                           const std::string &owner,
                                           const std::function<std::string(std::size_t)> &describe);

}  // namespace hr
