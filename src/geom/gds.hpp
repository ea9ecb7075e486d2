// GDSII stream writer: database unit 1 nm, user unit 1 um
#pragma once
#include <cstdint>
#include <string>
#include <utility>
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
// throws unless path can name an output file: not empty, not a folder
void check_output_path(const std::string &path);

// Outputs of one run, written whole or not at all. Each file is staged as PATH.partial and the
// targets are renamed only by commit(), after every target has been checked; a run that throws
// before then removes every .partial it made.
class StagedFiles {
 public:
  StagedFiles() = default;
  StagedFiles(const StagedFiles &) = delete;
  StagedFiles &operator=(const StagedFiles &) = delete;
  ~StagedFiles();

  void stage(const std::string &path, const std::string &content);
  void commit();

 private:
  std::vector<std::pair<std::string, std::string>> staged_;  // partial, target
};

}  // namespace hr
