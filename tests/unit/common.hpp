#pragma once
#include <cstdlib>
#include <string>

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
