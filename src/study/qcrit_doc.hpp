// doc/qcrit.md from the records of hrcells qcrit and hrcells spacing
#pragma once
#include <map>
#include <set>
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace hr {

// the states in which each node is upset past 50% by a charge up to the ceiling, from a qcrit record
std::map<std::string, std::set<std::string>> sensitive_states(const nlohmann::json &record);

// the states in which both nodes are sensitive
std::set<std::string> both_sensitive(const std::map<std::string, std::set<std::string>> &sensitive,
                                     const std::string &a, const std::string &b);

// qcrit.json of a run folder, checked as qcrit-doc checks it; throws naming the file
nlohmann::json read_qcrit_record(const std::string &run);

// runs are qcrit run folders (qcrit.json in each), spacing the records of hrcells spacing
std::string qcrit_doc(const std::vector<std::string> &runs, const std::vector<std::string> &spacing);

}  // namespace hr
