// doc/bridging.md from the run folders of hrcells bridge and the paper's Table II
#pragma once
#include <map>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace hr {

// Rmax of each Table II row for a single-output checker, Ohm, read from the fixture
std::map<std::string, double> paper_rmax(const std::string &fixture);

// bridge.json of a run folder; throws naming the file when it is missing or lacks a section
nlohmann::json read_bridge_record(const std::string &run);

std::string bridging_doc(const std::vector<std::string> &runs, const std::string &fixture);

}  // namespace hr
