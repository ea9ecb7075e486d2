// The run folders of one study document, each folder and each cell and corner taken once
#pragma once
#include <map>
#include <string>

namespace hr {

class DocRuns {
 public:
  explicit DocRuns(std::string writer) : writer_(std::move(writer)) {}
  // throws when run names a folder given before, under any spelling
  void add_folder(const std::string &run);
  // throws when subject ("hr_chk1of4_x1 at typ_1p20V_25C") came from another run before
  void add_subject(const std::string &subject, const std::string &run);

 private:
  std::string writer_;
  std::map<std::string, std::string> folders_, subjects_;
};

}  // namespace hr
