// Smallest legal case and one just past the limit for each rule the recipes use
#pragma once
#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "geom/rules.hpp"

namespace hr {

struct RuleCase {
  std::string name;
  std::string rule;
  std::string kind;  // width, space, space2, enclosure, extension, area
  std::vector<std::string> layers;
  Coord value = 0;        // nm, or nm^2 for area
  bool legal = true;
  Cell cell;
};

struct RuleUse {
  std::string rule, kind;
  std::vector<std::string> layers;
};

const std::vector<RuleUse> &rules_used();
std::vector<RuleCase> rule_cases(const Rules &rules);
// the case's figure measured from its shapes: nm, or nm^2 for area
Coord measure(const RuleCase &c);
// the recipe guard for the case's rule, throwing when the figure is under the rule
void guard(const Rules &rules, const RuleCase &c, Coord figure);

}  // namespace hr
