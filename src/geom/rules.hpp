// Rule values from the kit's rule table, looked up by name at run time
#pragma once
#include <map>
#include <nlohmann/json_fwd.hpp>
#include <string>

#include "geom/geom.hpp"

namespace hr {

// a JSON file; missing is the error when it cannot be read, what names the file when it does not parse
nlohmann::json read_json_file(const std::string &path, const std::string &what, const std::string &missing);
// a JSON table of the kit that must hold an object under key; what names the table in errors
nlohmann::json read_kit_table(const std::string &path, const std::string &what, const std::string &key);

class Rules {
 public:
  static Rules from_json(const std::string &path);
  static Rules from_values(const std::map<std::string, double> &um);

  // value in nanometres; stops with the rule's name when it is missing
  Coord nm(const std::string &rule) const;
  double um2(const std::string &rule) const;
  Coord grid() const { return nm("grid"); }
  const std::string &source() const { return source_; }

  // guards used by the recipes; each throws naming the rule
  void require_min(const std::string &rule, Coord value, const std::string &what) const;
  void require_exact(const std::string &rule, Coord value, const std::string &what) const;
  void require_area(const std::string &rule, double area_um2, const std::string &what) const;
  void require_on_grid(Coord value, const std::string &what) const;

 private:
  std::map<std::string, double> values_;
  std::string source_;
};

}  // namespace hr
