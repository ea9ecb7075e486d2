// doc/faults.md from the run folders of hrcells faults
#pragma once
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace hr {

struct FaultsDocOptions {
  std::vector<std::string> runs;  // folders that hold faults.json, in the document's order
  std::string out;
};

// faults.json of a run folder; throws naming the file when it is missing or lacks a section
nlohmann::json read_faults_summary(const std::string &run);

std::string faults_doc(const std::vector<std::string> &runs);
void write_faults_doc(const FaultsDocOptions &options);

}  // namespace hr
