// doc/faults.md from the run folders of hrcells faults
#pragma once
#include <string>
#include <vector>

namespace hr {

struct FaultsDocOptions {
  std::vector<std::string> runs;  // folders that hold faults.json, in the document's order
  std::string out;
};

std::string faults_doc(const std::vector<std::string> &runs);
void write_faults_doc(const FaultsDocOptions &options);

}  // namespace hr
