#pragma once
#include <algorithm>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <functional>
#include <regex>
#include <sstream>
#include <string>
#include <utility>
#include <vector>

#include "cells/library.hpp"

inline hr::Paths test_paths() {
  hr::Paths paths;
  const char *root = std::getenv("PDK_ROOT");
  paths.pdk_root = root ? root : "/opt/pdk";
  paths.tech = std::string(HRCELLS_SOURCE_DIR) + "/tech/sg13g2_row.toml";
  paths.cells = std::string(HRCELLS_SOURCE_DIR) + "/cells";
  return paths;
}

inline const hr::Kit &test_kit() {
  static hr::Kit kit = hr::load_kit(test_paths());
  return kit;
}

using Edits = std::vector<std::pair<std::string, std::string>>;

// a copy of a cell's sources with edits to one file, for the tests that change them
inline hr::Paths edited_copy(const std::string &cell, const std::string &file, const Edits &edits) {
  namespace fs = std::filesystem;
  std::string key = cell + file;
  for (const auto &[from, to] : edits) key += from + "\n" + to;
  auto root = fs::temp_directory_path() / ("hrcells_edit_" + std::to_string(std::hash<std::string>{}(key)));
  fs::remove_all(root);
  fs::create_directories(root / cell);
  for (const std::string ext : {".cdl", ".toml"}) {
    std::ifstream in(std::string(HRCELLS_SOURCE_DIR) + "/cells/" + cell + "/" + cell + ext);
    std::stringstream text;
    text << in.rdbuf();
    std::string body = text.str();
    if (cell + ext == file)
      for (const auto &[from, to] : edits) {
        std::string edited = std::regex_replace(body, std::regex(from), to);
        if (edited == body) throw hr::Error("edited_copy: " + from + " is not in " + file);
        body = edited;
      }
    std::ofstream(root / cell / (cell + ext)) << body;
  }
  hr::Paths paths = test_paths();
  paths.cells = root.string();
  return paths;
}

// whether a pin's Metal1 covers a whole Via1 landing centred on a pin-grid crossing
inline bool has_grid_landing(const hr::Cell &cell, const std::string &pin) {
  const auto &row = test_kit().row;
  const auto &rules = test_kit().rules;
  const hr::Coord half_long = rules.nm("V1_a") / 2 + rules.nm("V1_c1");
  const hr::Coord half_short = rules.nm("V1_a") / 2 + rules.nm("V1_c");
  auto metal = cell.merged("Metal1", pin);
  for (hr::Coord x = 0; x <= cell.boundary.x1; x += row.pin_x_pitch)
    for (hr::Coord y = 0; y <= cell.boundary.y1; y += row.pin_y_pitch)
      for (bool horizontal : {true, false}) {
        hr::Rect landing = horizontal ? hr::rect_centered(x, y, 2 * half_long, 2 * half_short)
                                      : hr::rect_centered(x, y, 2 * half_short, 2 * half_long);
        // merged metal is cut into rectangles, so test coverage by area
        double covered = 0;
        for (const auto &r : metal) {
          hr::Rect cut{std::max(r.x0, landing.x0), std::max(r.y0, landing.y0), std::min(r.x1, landing.x1),
                       std::min(r.y1, landing.y1)};
          if (cut.valid()) covered += double(cut.width()) * cut.height();
        }
        if (covered == double(landing.width()) * landing.height()) return true;
      }
  return false;
}
