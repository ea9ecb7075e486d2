// GDSII stream writer: database unit 1 nm, user unit 1 um
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "geom/geom.hpp"
#include "geom/layers.hpp"

namespace hr {

// GDS 8-byte real (excess-64, base 16)
std::uint64_t gds_real8(double value);
double gds_real8_decode(std::uint64_t bits);

std::vector<std::uint8_t> gds_stream(const std::vector<const Cell *> &cells, const LayerMap &layers,
                                     const std::string &library);
// writes through a temporary file so that a failed run leaves nothing behind
void write_gds(const std::string &path, const std::vector<const Cell *> &cells, const LayerMap &layers,
               const std::string &library);
void write_file_atomic(const std::string &path, const std::string &content);

}  // namespace hr
