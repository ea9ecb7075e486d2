#include "study/doc_runs.hpp"

#include <filesystem>

#include "geom/geom.hpp"

namespace fs = std::filesystem;

namespace hr {

void DocRuns::add_folder(const std::string &run) {
  const std::string normal = fs::weakly_canonical(fs::absolute(run)).string();
  const auto [found, added] = folders_.emplace(normal, run);
  if (!added)
    throw Error(writer_ + ": run folder " + run + " is given twice" +
                (found->second == run ? std::string() : " (also as " + found->second + ")"));
}

void DocRuns::add_subject(const std::string &subject, const std::string &run) {
  const auto [found, added] = subjects_.emplace(subject, run);
  if (!added)
    throw Error(writer_ + ": runs " + found->second + " and " + run + " are both " + subject +
                ", so the document would hold that run twice");
}

}  // namespace hr
