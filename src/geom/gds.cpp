#include "geom/gds.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>

namespace hr {

namespace {

enum Record : std::uint16_t {
  HEADER = 0x0002, BGNLIB = 0x0102, LIBNAME = 0x0206, UNITS = 0x0305, ENDLIB = 0x0400,
  BGNSTR = 0x0502, STRNAME = 0x0606, ENDSTR = 0x0700, BOUNDARY = 0x0800, SREF = 0x0A00,
  TEXT = 0x0C00, LAYER = 0x0D02, DATATYPE = 0x0E02, XY = 0x1003, ENDEL = 0x1100,
  SNAME = 0x1206, TEXTTYPE = 0x1602, STRING = 0x1906, STRANS = 0x1A01, ANGLE = 0x1C05,
};

class Stream {
 public:
  std::vector<std::uint8_t> bytes;

  void record(Record type, const std::vector<std::uint8_t> &body = {}) {
    std::size_t length = 4 + body.size();
    if (length > 0xFFFF) throw Error("GDS record too long");
    put16(static_cast<std::uint16_t>(length));
    put16(type);
    bytes.insert(bytes.end(), body.begin(), body.end());
  }
  void int16s(Record type, const std::vector<int> &values) {
    std::vector<std::uint8_t> body;
    for (int v : values) append16(body, static_cast<std::uint16_t>(static_cast<std::int16_t>(v)));
    record(type, body);
  }
  void int32s(Record type, const std::vector<std::int64_t> &values) {
    std::vector<std::uint8_t> body;
    for (auto v : values) {
      if (v > INT32_MAX || v < INT32_MIN) throw Error("coordinate out of GDS range");
      auto u = static_cast<std::uint32_t>(static_cast<std::int32_t>(v));
      for (int shift = 24; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>(u >> shift));
    }
    record(type, body);
  }
  void reals(Record type, const std::vector<double> &values) {
    std::vector<std::uint8_t> body;
    for (double v : values) {
      auto u = gds_real8(v);
      for (int shift = 56; shift >= 0; shift -= 8) body.push_back(static_cast<std::uint8_t>(u >> shift));
    }
    record(type, body);
  }
  void text(Record type, const std::string &s) {
    std::vector<std::uint8_t> body(s.begin(), s.end());
    if (body.size() % 2) body.push_back(0);
    record(type, body);
  }

 private:
  void put16(std::uint16_t v) { append16(bytes, v); }
  static void append16(std::vector<std::uint8_t> &out, std::uint16_t v) {
    out.push_back(static_cast<std::uint8_t>(v >> 8));
    out.push_back(static_cast<std::uint8_t>(v & 0xFF));
  }
};

}  // namespace

std::uint64_t gds_real8(double value) {
  if (value == 0.0) return 0;
  std::uint64_t sign = value < 0 ? 1 : 0;
  double magnitude = std::fabs(value);
  int exponent = 0;
  while (magnitude >= 1.0) {
    magnitude /= 16.0;
    ++exponent;
  }
  while (magnitude < 1.0 / 16.0) {
    magnitude *= 16.0;
    --exponent;
  }
  if (exponent + 64 < 0 || exponent + 64 > 127) throw Error("value out of GDS real range");
  auto mantissa = static_cast<std::uint64_t>(std::llround(std::ldexp(magnitude, 56)));
  if (mantissa >> 56) {  // rounding carried into a new hex digit
    mantissa >>= 4;
    ++exponent;
  }
  return (sign << 63) | (static_cast<std::uint64_t>(exponent + 64) << 56) | mantissa;
}

double gds_real8_decode(std::uint64_t bits) {
  double sign = (bits >> 63) ? -1.0 : 1.0;
  int exponent = static_cast<int>((bits >> 56) & 0x7F) - 64;
  double mantissa = std::ldexp(static_cast<double>(bits & 0x00FFFFFFFFFFFFFFULL), -56);
  return sign * mantissa * std::pow(16.0, exponent);
}

std::vector<std::uint8_t> gds_stream(const std::vector<const Cell *> &cells, const LayerMap &layers,
                                     const std::string &library) {
  // a fixed date keeps the stream reproducible
  const std::vector<int> date = {1970, 1, 1, 0, 0, 0, 1970, 1, 1, 0, 0, 0};
  Stream s;
  s.int16s(HEADER, {600});
  s.int16s(BGNLIB, date);
  s.text(LIBNAME, library);
  s.reals(UNITS, {1e-3, 1e-9});

  for (const Cell *cell : cells) {
    s.int16s(BGNSTR, date);
    s.text(STRNAME, cell->name);
    for (const auto &shape : cell->shapes) {
      if (shape.points.size() < 3 || shape.points.size() > 8190)
        throw Error("polygon on " + shape.layer + " has " + std::to_string(shape.points.size()) + " points");
      auto gl = layers.at(shape.layer);
      s.record(BOUNDARY);
      s.int16s(LAYER, {gl.layer});
      s.int16s(DATATYPE, {gl.datatype});
      std::vector<std::int64_t> xy;
      for (const auto &p : shape.points) {
        xy.push_back(p.x);
        xy.push_back(p.y);
      }
      xy.push_back(shape.points.front().x);
      xy.push_back(shape.points.front().y);
      s.int32s(XY, xy);
      s.record(ENDEL);
    }
    for (const auto &label : cell->labels) {
      auto gl = layers.at(label.layer);
      s.record(TEXT);
      s.int16s(LAYER, {gl.layer});
      s.int16s(TEXTTYPE, {gl.datatype});
      s.int32s(XY, {label.at.x, label.at.y});
      s.text(STRING, label.text);
      s.record(ENDEL);
    }
    for (const auto &inst : cell->instances) {
      s.record(SREF);
      s.text(SNAME, inst.cell);
      if (inst.mirror_x || inst.angle) {
        s.int16s(STRANS, {inst.mirror_x ? 0x8000 : 0});
        if (inst.angle) s.reals(ANGLE, {double(inst.angle)});
      }
      s.int32s(XY, {inst.origin.x, inst.origin.y});
      s.record(ENDEL);
    }
    s.record(ENDSTR);
  }
  s.record(ENDLIB);
  return s.bytes;
}

void write_file_atomic(const std::string &path, const std::string &content) {
  StagedFiles files;
  files.stage(path, content);
  files.commit();
}

void check_output_path(const std::string &path) {
  namespace fs = std::filesystem;
  if (path.empty()) throw Error("an output path is empty");
  fs::path target(path);
  if (!target.has_filename() || target.filename() == "." || target.filename() == "..")
    throw Error("output " + path + " names a folder, not a file");
  std::error_code status;
  if (fs::exists(target, status) && !fs::is_regular_file(target))
    throw Error("output " + path + " exists and is not a file");
}

StagedFiles::~StagedFiles() {
  std::error_code ignored;
  for (const auto &[partial, target] : staged_) std::filesystem::remove(partial, ignored);
}

void StagedFiles::stage(const std::string &path, const std::string &content) {
  namespace fs = std::filesystem;
  check_output_path(path);
  fs::path target(path);
  for (const auto &[partial, earlier] : staged_)
    if (fs::weakly_canonical(earlier) == fs::weakly_canonical(target)) throw Error("output " + path + " is given twice");
  std::error_code status;
  if (target.has_parent_path()) {
    fs::create_directories(target.parent_path(), status);
    if (status) throw Error("cannot make the folder of " + path + ": " + status.message());
  }
  fs::path temp = target;
  temp += ".partial";
  staged_.emplace_back(temp.string(), target.string());
  std::ofstream out(temp, std::ios::binary);
  if (!out) throw Error("cannot write " + temp.string());
  out.write(content.data(), static_cast<std::streamsize>(content.size()));
  out.close();
  if (!out) throw Error("short write to " + temp.string());
}

void StagedFiles::commit() {
  namespace fs = std::filesystem;
  for (const auto &[partial, target] : staged_)
    if (fs::exists(target) && !fs::is_regular_file(target)) throw Error("output " + target + " exists and is not a file");
  for (const auto &[partial, target] : staged_) {
    std::error_code status;
    fs::rename(partial, target, status);
    if (status) throw Error("cannot rename " + partial + " to " + target + ": " + status.message());
  }
  staged_.clear();
}

void write_gds(const std::string &path, const std::vector<const Cell *> &cells, const LayerMap &layers,
               const std::string &library) {
  auto bytes = gds_stream(cells, layers, library);
  write_file_atomic(path, std::string(bytes.begin(), bytes.end()));
}

}  // namespace hr
