#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <algorithm>
#include <cmath>
#include <functional>

#include "geom/geom.hpp"
#include "study/classify.hpp"

using namespace hr;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;

static const std::string fixture = std::string(HRCELLS_SOURCE_DIR) + "/tests/fixtures/paper_fault_classes.toml";
static const std::string cases = std::string(HRCELLS_SOURCE_DIR) + "/tests/cases/faults/";
static const std::vector<std::string> inputs4 = {"X1", "X2", "X3", "X4"};
static const Band band{0.45, 0.60};
static const double high = 0.9, low = 0.2;

static Word word_of(const std::string &text) {
  Word word;
  for (char c : text) word.push_back(c == '1');
  return word;
}

// fault-free reads of every word: (1,0) for a code word, (1,1) below m and (0,0) above
static std::vector<WordReads> fault_free(int n, int m) {
  std::vector<WordReads> reads;
  for (const auto &word : every_word(n)) {
    int w = weight(word);
    reads.push_back({word, w > m ? low : high, w < m ? high : low});
  }
  return reads;
}

static WordReads &at(std::vector<WordReads> &reads, const std::string &text) {
  auto found = std::find_if(reads.begin(), reads.end(), [&](const WordReads &r) { return r.word == word_of(text); });
  if (found == reads.end()) throw Error("no word " + text);
  return *found;
}

static void set(std::vector<WordReads> &reads, const std::string &text, double clk_low_v, double clk_high_v) {
  at(reads, text).clk_low_v = clk_low_v;
  at(reads, text).clk_high_v = clk_high_v;
}

static std::vector<WordReads> without(std::vector<WordReads> reads, const std::string &text) {
  reads.erase(std::remove_if(reads.begin(), reads.end(), [&](const WordReads &r) { return r.word == word_of(text); }),
              reads.end());
  return reads;
}

// test set of the 2-of-4 checker: 1100 and 0011
static const std::vector<Word> tests2of4 = test_set(4, 2);

// levels and names

TEST_CASE("a read is safe only strictly outside the flop band") {
  CHECK(read_level(0.449, band) == Level::zero);
  CHECK(read_level(0.450, band) == Level::unsafe);
  CHECK(read_level(0.451, band) == Level::unsafe);
  CHECK(read_level(0.599, band) == Level::unsafe);
  CHECK(read_level(0.600, band) == Level::unsafe);
  CHECK(read_level(0.601, band) == Level::one);
  CHECK(read_level(-0.05, band) == Level::zero);
  CHECK(read_level(1.3, band) == Level::one);
  CHECK_THROWS_AS(read_level(std::nan(""), band), Error);
  CHECK_THROWS_AS(read_level(INFINITY, band), Error);
  CHECK_THROWS_AS(read_level(0.3, Band{0.6, 0.45}), Error);
  CHECK_THROWS_AS(read_level(0.3, Band{std::nan(""), 0.45}), Error);
  CHECK(level_char(Level::zero) == '0');
  CHECK(level_char(Level::one) == '1');
  CHECK(level_char(Level::unsafe) == 'u');
}

TEST_CASE("fault class names read back, and nothing else does") {
  for (auto c : {FaultClass::detected, FaultClass::code_disjoint, FaultClass::escape})
    CHECK(parse_class(class_name(c)) == c);
  CHECK(class_name(FaultClass::code_disjoint) == "undetected but code-disjoint");
  CHECK_THROWS_WITH(parse_class("undetected"), ContainsSubstring("'undetected' is not a fault class"));
  CHECK_THROWS_AS(parse_class(""), Error);
  CHECK_THROWS_AS(parse_class("Detected"), Error);
}

// fault-free figures

TEST_CASE("fault-free reads give no non-code word read as code and no unsafe code word") {
  for (int m : {1, 2, 3}) {
    INFO("m = " << m);
    auto reads = fault_free(4, m);
    CHECK(noncode_as_code(reads, m, band) == 0);
    CHECK(code_not_safe(reads, m, band) == 0);
  }
}

TEST_CASE("R5: a non-code word read 0.55 V and 0.28 V counts as read as code, in both orders") {
  auto reads = fault_free(4, 2);
  set(reads, "1000", 0.55, 0.28);
  CHECK(noncode_as_code(reads, 2, band) == 1);
  set(reads, "1000", 0.28, 0.55);
  CHECK(noncode_as_code(reads, 2, band) == 1);
  set(reads, "1110", 0.55, 0.28);
  CHECK(noncode_as_code(reads, 2, band) == 2);
  CHECK(code_not_safe(reads, 2, band) == 0);
}

TEST_CASE("R15: a safe (0,1) reads as code on a non-code word and is a wrong code pair on a code word") {
  auto reads = fault_free(4, 2);
  set(reads, "0000", 0.2, 0.9);
  CHECK(noncode_as_code(reads, 2, band) == 1);
  CHECK(code_not_safe(reads, 2, band) == 0);

  // on a code word outside the test set
  reads = fault_free(4, 2);
  set(reads, "1010", 0.2, 0.9);
  CHECK(noncode_as_code(reads, 2, band) == 0);
  CHECK(code_not_safe(reads, 2, band) == 1);
  auto verdict = classify_single(reads, 2, tests2of4, band);
  CHECK(verdict.fault_class == FaultClass::escape);
  CHECK(verdict.pattern.empty());
  CHECK_THAT(verdict.reasons.back(), ContainsSubstring("word 1010 reads (0,1): 0.200 V, 0.900 V"));

  // on a test word
  reads = fault_free(4, 2);
  set(reads, "0011", 0.2, 0.9);
  CHECK(classify_single(reads, 2, tests2of4, band).fault_class == FaultClass::escape);
}

TEST_CASE("a read 1 mV past each band edge on each side") {
  // non-code word 1000 of the 2-of-4 checker
  const std::vector<std::pair<double, int>> cases_as_code = {{0.449, 0}, {0.451, 1}, {0.599, 1}, {0.601, 0}};
  for (auto [volts, count] : cases_as_code) {
    INFO(volts << " V");
    auto reads = fault_free(4, 2);
    set(reads, "1000", volts, volts);
    CHECK(noncode_as_code(reads, 2, band) == count);
  }

  // code word 1100 read near VIH with CLK low and near VIL with CLK high
  const std::vector<std::tuple<double, double, int>> cases_code = {
      {0.601, 0.449, 0}, {0.599, 0.449, 1}, {0.601, 0.451, 1}, {0.599, 0.451, 1}};
  for (auto [clk_low_v, clk_high_v, count] : cases_code) {
    INFO(clk_low_v << " V, " << clk_high_v << " V");
    auto reads = fault_free(4, 2);
    set(reads, "1100", clk_low_v, clk_high_v);
    CHECK(code_not_safe(reads, 2, band) == count);
  }

  // a test word detects only with both reads safe
  auto reads = fault_free(4, 2);
  set(reads, "1100", 0.601, 0.601);
  CHECK(classify_single(reads, 2, tests2of4, band).pattern == "1,1");
  set(reads, "1100", 0.601, 0.599);
  CHECK(classify_single(reads, 2, tests2of4, band).fault_class == FaultClass::code_disjoint);
  set(reads, "1100", 0.449, 0.449);
  CHECK(classify_single(reads, 2, tests2of4, band).pattern == "0,0");
  set(reads, "1100", 0.451, 0.449);
  CHECK(classify_single(reads, 2, tests2of4, band).fault_class == FaultClass::code_disjoint);
}

// single-output classes

TEST_CASE("one detecting test word gives its pattern, whichever word it is and wherever it is read") {
  for (const std::string detecting : {"1100", "0011"})
    for (bool reversed : {false, true}) {
      INFO(detecting << (reversed ? ", reads reversed" : ""));
      auto reads = fault_free(4, 2);
      set(reads, detecting, 0.812, 0.795);
      if (reversed) std::reverse(reads.begin(), reads.end());
      auto verdict = classify_single(reads, 2, tests2of4, band);
      CHECK(verdict.fault_class == FaultClass::detected);
      CHECK(verdict.pattern == "1,1");
      REQUIRE(verdict.reasons.size() == 1);
      CHECK(verdict.reasons[0] == "word " + detecting + " reads (1,1): 0.812 V, 0.795 V");
    }
}

TEST_CASE("test words that detect with different pairs give mixed, in both orders") {
  for (bool swapped : {false, true})
    for (bool reversed : {false, true}) {
      INFO((swapped ? "1100 reads (0,0)" : "1100 reads (1,1)") << (reversed ? ", reads reversed" : ""));
      auto reads = fault_free(4, 2);
      set(reads, "1100", swapped ? low : high, swapped ? low : high);
      set(reads, "0011", swapped ? high : low, swapped ? high : low);
      if (reversed) std::reverse(reads.begin(), reads.end());
      auto tests = tests2of4;
      if (reversed) std::reverse(tests.begin(), tests.end());
      auto verdict = classify_single(reads, 2, tests, band);
      CHECK(verdict.fault_class == FaultClass::detected);
      CHECK(verdict.pattern == "mixed");
      CHECK(verdict.reasons.size() == 2);
    }
}

TEST_CASE("test words that detect with the same pair give that pair") {
  auto reads = fault_free(4, 2);
  set(reads, "1100", low, low);
  set(reads, "0011", low, low);
  auto verdict = classify_single(reads, 2, tests2of4, band);
  CHECK(verdict.pattern == "0,0");
  CHECK(verdict.reasons.size() == 2);
}

TEST_CASE("a detecting test word wins over a wrong code pair and a non-code word read as code") {
  auto reads = fault_free(4, 2);
  set(reads, "1100", high, high);
  set(reads, "1010", low, high);
  set(reads, "0000", high, low);
  auto verdict = classify_single(reads, 2, tests2of4, band);
  CHECK(verdict.fault_class == FaultClass::detected);
  CHECK(verdict.pattern == "1,1");
}

TEST_CASE("pmm stuck-on with fault-free reads is undetected but code-disjoint") {
  for (int m : {1, 2, 3}) {
    INFO("m = " << m);
    auto verdict = classify_single(fault_free(4, m), m, test_set(4, m), band);
    CHECK(verdict.fault_class == FaultClass::code_disjoint);
    CHECK(verdict.pattern.empty());
    CHECK_THAT(verdict.reasons.back(), ContainsSubstring("non-code words read (0,0) or (1,1)"));
  }
}

TEST_CASE("a non-code word that reads a code pair or an unsafe read makes an escape") {
  for (auto [clk_low_v, clk_high_v] : std::vector<std::pair<double, double>>{
           {high, low}, {low, high}, {0.55, low}, {low, 0.55}, {0.55, 0.55}, {high, 0.55}, {0.55, high}}) {
    INFO(clk_low_v << " V, " << clk_high_v << " V");
    auto reads = fault_free(4, 2);
    set(reads, "1110", clk_low_v, clk_high_v);
    auto verdict = classify_single(reads, 2, tests2of4, band);
    CHECK(verdict.fault_class == FaultClass::escape);
    CHECK(verdict.pattern.empty());
    REQUIRE(verdict.reasons.size() == 2);
    CHECK_THAT(verdict.reasons[1], ContainsSubstring("word 1110 reads"));
  }
}

TEST_CASE("a code word outside the test set that does not read (1,0) decides nothing unless it reads (0,1)") {
  auto reads = fault_free(4, 2);
  set(reads, "1010", high, high);
  CHECK(classify_single(reads, 2, tests2of4, band).fault_class == FaultClass::code_disjoint);
  set(reads, "1010", 0.55, low);
  CHECK(classify_single(reads, 2, tests2of4, band).fault_class == FaultClass::code_disjoint);
}

TEST_CASE("code words outside the test set need no reads") {
  auto reads = fault_free(4, 2);
  for (const std::string word : {"1010", "1001", "0110", "0101"}) reads = without(reads, word);
  CHECK(classify_single(reads, 2, tests2of4, band).fault_class == FaultClass::code_disjoint);
  CHECK_THROWS_WITH(code_not_safe(reads, 2, band), ContainsSubstring("word 0101 has no reads"));
}

// undecided inputs

TEST_CASE("a missing, repeated, short or unreadable word is refused with its name") {
  auto reads = fault_free(4, 2);
  CHECK_THROWS_WITH(classify_single(without(reads, "0011"), 2, tests2of4, band),
                    ContainsSubstring("word 0011 has no reads"));
  CHECK_THROWS_WITH(classify_single(without(reads, "0111"), 2, tests2of4, band),
                    ContainsSubstring("word 0111 has no reads"));
  CHECK_THROWS_WITH(noncode_as_code(without(reads, "0000"), 2, band), ContainsSubstring("word 0000 has no reads"));

  auto twice = reads;
  twice.push_back({word_of("0100"), high, high});
  CHECK_THROWS_WITH(classify_single(twice, 2, tests2of4, band), ContainsSubstring("word 0100 is read twice"));
  CHECK_THROWS_WITH(noncode_as_code(twice, 2, band), ContainsSubstring("word 0100 is read twice"));
  CHECK_THROWS_WITH(code_not_safe(twice, 2, band), ContainsSubstring("word 0100 is read twice"));

  auto short_word = reads;
  short_word.push_back({word_of("010"), high, high});
  CHECK_THROWS_WITH(classify_single(short_word, 2, tests2of4, band),
                    ContainsSubstring("word 010 has 3 inputs, the checker 4"));
  CHECK_THROWS_WITH(noncode_as_code(short_word, 2, band), ContainsSubstring("word 010 has 3 inputs"));

  auto nan_low = reads;
  set(nan_low, "1000", std::nan(""), high);
  CHECK_THROWS_WITH(classify_single(nan_low, 2, tests2of4, band),
                    ContainsSubstring("word 1000 has a CLK-low read that is not a number"));
  CHECK_THROWS_WITH(noncode_as_code(nan_low, 2, band), ContainsSubstring("word 1000"));
  auto nan_high = reads;
  set(nan_high, "1100", high, std::nan(""));
  CHECK_THROWS_WITH(classify_single(nan_high, 2, tests2of4, band),
                    ContainsSubstring("word 1100 has a CLK-high read that is not a number"));
  CHECK_THROWS_WITH(code_not_safe(nan_high, 2, band), ContainsSubstring("word 1100"));
}

TEST_CASE("a test set or weight that does not fit the checker is refused") {
  auto reads = fault_free(4, 2);
  CHECK_THROWS_WITH(classify_single(reads, 2, {}, band), ContainsSubstring("test set is empty"));
  CHECK_THROWS_WITH(classify_single(reads, 2, {word_of("1110"), word_of("0011")}, band),
                    ContainsSubstring("test word 1110 is not a code word"));
  CHECK_THROWS_WITH(classify_single(reads, 2, {word_of("1100"), word_of("1100")}, band),
                    ContainsSubstring("test word 1100 is in the test set twice"));
  CHECK_THROWS_AS(classify_single(reads, 4, {word_of("1111")}, band), Error);
  CHECK_THROWS_AS(noncode_as_code(reads, 0, band), Error);
  CHECK_THROWS_AS(code_not_safe(reads, 4, band), Error);
  CHECK_THROWS_WITH(noncode_as_code({}, 2, band), ContainsSubstring("no word was read"));
  CHECK_THROWS_AS(classify_single(reads, 2, tests2of4, Band{0.6, 0.45}), Error);
}

// paper records

static std::vector<std::string> faults_of(const std::vector<PaperRecord> &records) {
  std::vector<std::string> faults;
  for (const auto &r : records) faults.push_back(r.fault);
  return faults;
}

TEST_CASE("the paper fixture expands to 24 single-output records for four inputs") {
  auto records = paper_records(fixture, "single", inputs4, "Q", "CLK");
  REQUIRE(records.size() == 24);
  CHECK(faults_of(records) == std::vector<std::string>{
                                  "X1 stuck-at 0",  "X2 stuck-at 0",   "X3 stuck-at 0",   "X4 stuck-at 0",
                                  "nm1 stuck-open", "nm2 stuck-open",  "nm3 stuck-open",  "nm4 stuck-open",
                                  "X1 stuck-at 1",  "X2 stuck-at 1",   "X3 stuck-at 1",   "X4 stuck-at 1",
                                  "nm1 stuck-on",   "nm2 stuck-on",    "nm3 stuck-on",    "nm4 stuck-on",
                                  "CLK stuck-at 0", "pm1 stuck-on",    "CLK stuck-at 1",  "pm1 stuck-open",
                                  "pmm stuck-on",   "pmm stuck-open",  "Q stuck-at 0",    "Q stuck-at 1"});
  auto count = [&](const std::string &item, FaultClass c, const std::string &pattern) {
    return std::count_if(records.begin(), records.end(), [&](const PaperRecord &r) {
      return r.item == item && r.expected == c && r.pattern == pattern;
    });
  };
  CHECK(count("III.1 a", FaultClass::detected, "1,1") == 8);
  CHECK(count("III.1 b", FaultClass::detected, "0,0") == 8);
  CHECK(count("III.1 c", FaultClass::detected, "1,1") == 2);
  CHECK(count("III.1 d", FaultClass::detected, "0,0") == 2);
  CHECK(count("III.1 e", FaultClass::code_disjoint, "") == 1);
  CHECK(count("III.1 f", FaultClass::detected, "0,0") == 1);
  CHECK(count("III.1 g", FaultClass::detected, "0,0") == 1);
  CHECK(count("III.1 h", FaultClass::detected, "1,1") == 1);
}

TEST_CASE("the paper fixture expands to 4n + 8 records and names the cell's own ports") {
  for (int n = 2; n <= 8; ++n) {
    std::vector<std::string> inputs;
    for (int i = 1; i <= n; ++i) inputs.push_back("A" + std::to_string(i));
    CHECK(paper_records(fixture, "single", inputs, "Y", "CK").size() == static_cast<std::size_t>(4 * n + 8));
  }
  auto faults = faults_of(paper_records(fixture, "single", {"A", "B", "C"}, "Y", "CK"));
  for (const std::string name : {"A stuck-at 0", "C stuck-at 1", "nm3 stuck-on", "CK stuck-at 1", "Y stuck-at 0"})
    CHECK(std::count(faults.begin(), faults.end(), name) == 1);
}

TEST_CASE("a fixture that cannot be read is refused naming the file and record") {
  auto refused = [](const std::string &file, const std::string &section, const std::string &what) {
    INFO(file);
    CHECK_THROWS_WITH(paper_records(file, section, inputs4, "Q", "CLK"),
                      ContainsSubstring(file) && ContainsSubstring(what));
  };
  refused(cases + "no_such_fixture.toml", "single", "does not exist");
  refused(cases + "unknown_key.toml", "single", "single record 1 (III.1 a) has an unknown key weight");
  refused(cases + "bad_class.toml", "single", "single record 2 (III.1 e): 'undetected' is not a fault class");
  refused(cases + "bad_pattern.toml", "single", "single record 1 (III.1 d): pattern '1,0'");
  refused(cases + "missing_field.toml", "single", "single record 1 (III.1 f) has no faults");
  refused(cases + "unknown_field.toml", "single", "single record 1 (III.1 a): fault '{port} stuck-at 0'");
  refused(cases + "undetected_with_pattern.toml", "single", "single record 1 (III.1 e): an undetected record");
  refused(cases + "unknown_section.toml", "single", "unknown section triple");
  refused(fixture, "triple", "unknown section triple");
  refused(fixture, "double", "has no section double");
  CHECK_THROWS_AS(paper_records(fixture, "single", {}, "Q", "CLK"), Error);
}

// agreement

static std::map<std::string, Verdict> as_paper(const std::vector<PaperRecord> &records) {
  std::map<std::string, Verdict> verdicts;
  for (const auto &r : records) verdicts[r.fault] = Verdict{r.expected, r.pattern, {}};
  return verdicts;
}

TEST_CASE("agreement counts a record that no verdict serves as not injected") {
  auto records = paper_records(fixture, "single", inputs4, "Q", "CLK");
  auto verdicts = as_paper(records);
  CHECK(agreement(records, verdicts).matched == 24);
  CHECK(agreement(records, verdicts).percent() == Approx(100));

  verdicts.erase("pmm stuck-open");
  verdicts["pm1 stuck-open (finger MPM1A)"] = Verdict{FaultClass::code_disjoint, "", {}};
  auto result = agreement(records, verdicts);
  CHECK(result.matched == 23);
  CHECK(result.total == 24);
  CHECK(result.misses == std::vector<std::string>{"pmm stuck-open: not injected"});
  CHECK(result.percent() == Approx(100.0 * 23 / 24));
}

TEST_CASE("agreement counts a class mismatch and a pattern mismatch as misses") {
  auto records = paper_records(fixture, "single", inputs4, "Q", "CLK");
  auto verdicts = as_paper(records);
  verdicts["pmm stuck-on"] = Verdict{FaultClass::escape, "", {}};
  verdicts["Q stuck-at 1"] = Verdict{FaultClass::detected, "0,0", {}};
  verdicts["X3 stuck-at 0"] = Verdict{FaultClass::detected, "mixed", {}};
  verdicts["CLK stuck-at 1"] = Verdict{FaultClass::code_disjoint, "", {}};
  auto result = agreement(records, verdicts);
  CHECK(result.matched == 20);
  CHECK(result.total == 24);
  CHECK(result.misses == std::vector<std::string>{
                             "X3 stuck-at 0: paper detected 1,1, simulated detected mixed",
                             "CLK stuck-at 1: paper detected 0,0, simulated undetected but code-disjoint",
                             "pmm stuck-on: paper undetected but code-disjoint, simulated escape",
                             "Q stuck-at 1: paper detected 1,1, simulated detected 0,0"});
}

TEST_CASE("agreement over no records has no percentage") {
  auto result = agreement({}, {});
  CHECK(result.total == 0);
  CHECK_THROWS_AS(result.percent(), Error);
  CHECK_THROWS_AS(Agreement{}.percent(), Error);
}
