// doc/comparison.md: our cells beside their kit compositions, from the records of the study
#pragma once
#include <string>
#include <vector>

#include <nlohmann/json.hpp>

namespace hr {

struct ReportOptions {
  std::string study = "build/study";
  std::vector<std::string> cells;    // empty: the four cells of the study
  std::vector<std::string> corners;  // empty: typ_1p20V_25C and slow_1p08V_125C
  std::string table3 = "tests/fixtures/paper_table3.toml";
  std::string picture = "../build/doc/comparison.png";
  std::string out;
  // One arc of a cell at the input transition and load where a block's path passes it, from the
  // records under STUDY/path. Empty: no such section.
  std::string path_cell, path_corner, path_pin, path_edge;
};

// the finite number at a dotted key ("delay.worst_ps"); throws naming the record and the key
double record_figure(const nlohmann::json &record, const std::string &key, const std::string &path);

enum class Pick { first, second, neither };

// the better of two figures, the smaller one
Pick better(double first, double second);

// A least critical charge as the range it is known to lie in. A critical charge is exact, "not
// upset" lies at or above the ceiling and "upset at the floor" at or below the floor.
struct ChargeRange {
  double low_fc = 0, high_fc = 0;
};
ChargeRange charge_range(const nlohmann::json &least, double floor_fc, double ceiling_fc, const std::string &path);
// neither when the ranges overlap
Pick larger_charge(const ChargeRange &first, const ChargeRange &second);

std::string comparison_report(const ReportOptions &options);

}  // namespace hr
