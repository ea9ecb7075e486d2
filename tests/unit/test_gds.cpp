#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include "geom/gds.hpp"
#include "unit/common.hpp"

using namespace hr;

TEST_CASE("GDS reals match the stream format") {
  // 1e-3 and 1e-9 as every GDS writer puts them in UNITS
  CHECK(gds_real8(1e-3) == 0x3E4189374BC6A7F0ULL);
  CHECK(gds_real8(1e-9) == 0x3944B82FA09B5A54ULL);
  CHECK(gds_real8(1.0) == 0x4110000000000000ULL);
  CHECK(gds_real8(-2.5) == 0xC128000000000000ULL);
  CHECK(gds_real8(0.0) == 0);
  for (double v : {1e-3, 1e-9, 90.0, 0.0625, -270.0})
    CHECK(gds_real8_decode(gds_real8(v)) == Catch::Approx(v).epsilon(1e-15));
}

static std::uint16_t word(const std::vector<std::uint8_t> &b, std::size_t at) {
  return static_cast<std::uint16_t>((b.at(at) << 8) | b.at(at + 1));
}

TEST_CASE("stream holds header, units, one boundary and one text") {
  Cell cell;
  cell.name = "probe";
  cell.add("Metal1", "A", {0, 0, 160, 300});
  cell.label("Metal1.text", "A", {80, 150});
  auto bytes = gds_stream({&cell}, test_kit().layers, "lib");

  // HEADER, version 600
  CHECK(word(bytes, 0) == 6);
  CHECK(word(bytes, 2) == 0x0002);
  CHECK(word(bytes, 4) == 600);
  // walk the records and count the kinds
  std::map<std::uint16_t, int> kinds;
  std::size_t at = 0;
  while (at < bytes.size()) {
    std::uint16_t length = word(bytes, at), type = word(bytes, at + 2);
    REQUIRE(length >= 4);
    ++kinds[type];
    at += length;
  }
  CHECK(at == bytes.size());
  CHECK(kinds[0x0800] == 1);  // BOUNDARY
  CHECK(kinds[0x0C00] == 1);  // TEXT
  CHECK(kinds[0x1003] == 2);  // XY
  CHECK(kinds[0x0400] == 1);  // ENDLIB
}

TEST_CASE("a layer missing from the kit's map stops the writer") {
  Cell cell;
  cell.name = "probe";
  cell.add("NoSuchLayer", "", {0, 0, 10, 10});
  CHECK_THROWS_AS(gds_stream({&cell}, test_kit().layers, "lib"), Error);
}

namespace {

std::string contents(const std::filesystem::path &path) {
  std::ifstream in(path, std::ios::binary);
  std::stringstream text;
  text << in.rdbuf();
  return text.str();
}

std::vector<std::string> files_in(const std::filesystem::path &folder) {
  std::vector<std::string> names;
  for (const auto &entry : std::filesystem::recursive_directory_iterator(folder))
    if (entry.is_regular_file()) names.push_back(entry.path().filename().string());
  std::sort(names.begin(), names.end());
  return names;
}

std::filesystem::path fresh_folder(const std::string &name) {
  auto folder = std::filesystem::temp_directory_path() / ("hrcells_staged_" + name);
  std::filesystem::remove_all(folder);
  std::filesystem::create_directories(folder);
  return folder;
}

}  // namespace

TEST_CASE("staged outputs land together on commit") {
  auto folder = fresh_folder("commit");
  std::ofstream(folder / "a.lib") << "old";
  {
    hr::StagedFiles files;
    files.stage((folder / "a.lib").string(), "new library");
    files.stage((folder / "sub" / "a.json").string(), "new record");
    CHECK(contents(folder / "a.lib") == "old");
    files.commit();
  }
  CHECK(contents(folder / "a.lib") == "new library");
  CHECK(contents(folder / "sub" / "a.json") == "new record");
  CHECK(files_in(folder) == std::vector<std::string>{"a.json", "a.lib"});
}

TEST_CASE("a second output that cannot be written leaves the first untouched and no partial") {
  auto folder = fresh_folder("second");
  std::ofstream(folder / "a.lib") << "old";
  std::filesystem::create_directories(folder / "a.json");
  {
    hr::StagedFiles files;
    files.stage((folder / "a.lib").string(), "new library");
    CHECK_THROWS_WITH(files.stage((folder / "a.json").string(), "new record"),
                      Catch::Matchers::ContainsSubstring("a.json exists and is not a file"));
  }
  CHECK(contents(folder / "a.lib") == "old");
  CHECK(files_in(folder) == std::vector<std::string>{"a.lib"});
}

TEST_CASE("a target that became a folder after staging stops the commit before any rename") {
  auto folder = fresh_folder("late");
  std::ofstream(folder / "a.lib") << "old";
  {
    hr::StagedFiles files;
    files.stage((folder / "a.lib").string(), "new library");
    files.stage((folder / "a.json").string(), "new record");
    std::filesystem::create_directories(folder / "a.json");
    CHECK_THROWS_WITH(files.commit(), Catch::Matchers::ContainsSubstring("a.json exists and is not a file"));
  }
  CHECK(contents(folder / "a.lib") == "old");
  CHECK(files_in(folder) == std::vector<std::string>{"a.lib"});
}

TEST_CASE("an empty output path, a folder name and one path twice are refused") {
  auto folder = fresh_folder("paths");
  hr::StagedFiles files;
  CHECK_THROWS_WITH(files.stage("", "x"), Catch::Matchers::ContainsSubstring("output path is empty"));
  CHECK_THROWS_WITH(files.stage((folder / "").string(), "x"), Catch::Matchers::ContainsSubstring("names a folder"));
  files.stage((folder / "a.lib").string(), "x");
  CHECK_THROWS_WITH(files.stage((folder / "." / "a.lib").string(), "y"), Catch::Matchers::ContainsSubstring("given twice"));
}
