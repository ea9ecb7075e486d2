#include "study/classify.hpp"

#include <cmath>
#include <cstdio>
#include <filesystem>
#include <set>
#include <toml++/toml.hpp>

#include "geom/geom.hpp"

namespace hr {

namespace {

struct Pair {
  const WordReads *reads = nullptr;
  Level low = Level::unsafe, high = Level::unsafe;

  bool safe() const { return low != Level::unsafe && high != Level::unsafe; }
  bool noncode() const { return safe() && low == high; }
  bool is(Level clk_low, Level clk_high) const { return low == clk_low && high == clk_high; }
  std::string levels() const { return std::string(1, level_char(low)) + "," + level_char(high); }
  std::string describe() const {
    return "word " + word_text(reads->word) + " reads (" + levels() + "): " + volts_text(reads->clk_low_v) + ", " +
           volts_text(reads->clk_high_v);
  }
};

void check_band(const Band &band) {
  if (!(std::isfinite(band.vil) && std::isfinite(band.vih) && band.vil <= band.vih))
    throw Error("flop band " + std::to_string(band.vil) + " V to " + std::to_string(band.vih) +
                " V is not a band");
}

void check_weight(int n, int m) {
  if (!(1 <= m && m < n))
    throw Error("an m-out-of-n checker needs 1 <= m < n, not m = " + std::to_string(m) + ", n = " + std::to_string(n));
}

// every read by its word, after checking lengths, numbers and duplicates
std::map<Word, Pair> index_reads(const std::vector<WordReads> &reads, std::size_t n, const Band &band) {
  check_band(band);
  std::map<Word, Pair> pairs;
  for (const auto &r : reads) {
    const std::string name = "word " + word_text(r.word);
    if (r.word.size() != n)
      throw Error(name + " has " + std::to_string(r.word.size()) + " inputs, the checker " + std::to_string(n));
    if (std::isnan(r.clk_low_v) || std::isinf(r.clk_low_v))
      throw Error(name + " has a CLK-low read that is not a number");
    if (std::isnan(r.clk_high_v) || std::isinf(r.clk_high_v))
      throw Error(name + " has a CLK-high read that is not a number");
    Pair pair{&r, read_level(r.clk_low_v, band), read_level(r.clk_high_v, band)};
    if (!pairs.emplace(r.word, pair).second) throw Error(name + " is read twice");
  }
  return pairs;
}

const Pair &find_pair(const std::map<Word, Pair> &pairs, const Word &word) {
  auto found = pairs.find(word);
  if (found == pairs.end()) throw Error("word " + word_text(word) + " has no reads");
  return found->second;
}

std::size_t width_of(const std::vector<WordReads> &reads) {
  if (reads.empty()) throw Error("no word was read");
  return reads.front().word.size();
}

}  // namespace

Level read_level(double volts, const Band &band) {
  check_band(band);
  if (std::isnan(volts) || std::isinf(volts)) throw Error("a read of the checker output is not a number");
  if (volts < band.vil) return Level::zero;
  if (volts > band.vih) return Level::one;
  return Level::unsafe;
}

char level_char(Level level) {
  switch (level) {
    case Level::zero: return '0';
    case Level::one: return '1';
    case Level::unsafe: return 'u';
  }
  throw Error("level out of range");
}

std::string class_name(FaultClass fault_class) {
  switch (fault_class) {
    case FaultClass::detected: return "detected";
    case FaultClass::code_disjoint: return "undetected but code-disjoint";
    case FaultClass::escape: return "escape";
  }
  throw Error("fault class out of range");
}

FaultClass parse_class(const std::string &name) {
  for (auto fault_class : {FaultClass::detected, FaultClass::code_disjoint, FaultClass::escape})
    if (class_name(fault_class) == name) return fault_class;
  throw Error("'" + name + "' is not a fault class (detected, undetected but code-disjoint, escape)");
}

Verdict classify_single(const std::vector<WordReads> &reads, int m, const std::vector<Word> &tests, const Band &band) {
  if (tests.empty()) throw Error("the test set is empty");
  const std::size_t n = tests.front().size();
  check_weight(static_cast<int>(n), m);
  std::set<Word> test_words;
  for (const auto &word : tests) {
    if (word.size() != n || weight(word) != m)
      throw Error("test word " + word_text(word) + " is not a code word of " + std::to_string(m) + "-out-of-" +
                  std::to_string(n));
    if (!test_words.insert(word).second) throw Error("test word " + word_text(word) + " is in the test set twice");
  }

  // every test word and every non-code word must be read
  auto pairs = index_reads(reads, n, band);
  for (const auto &word : tests) find_pair(pairs, word);
  for (const auto &word : every_word(static_cast<int>(n)))
    if (weight(word) != m) find_pair(pairs, word);

  Verdict verdict;

  // detected on the test set
  std::set<std::string> patterns;
  for (const auto &word : tests) {
    const Pair &pair = pairs.at(word);
    if (!pair.noncode()) continue;
    patterns.insert(pair.levels());
    verdict.reasons.push_back(pair.describe());
  }
  if (!patterns.empty()) {
    verdict.fault_class = FaultClass::detected;
    verdict.pattern = patterns.size() == 1 ? *patterns.begin() : "mixed";
    return verdict;
  }

  // a wrong code pair on any code word
  for (const auto &[word, pair] : pairs)
    if (weight(word) == m && pair.is(Level::zero, Level::one))
      verdict.reasons.push_back(pair.describe() + ", the wrong code pair");
  if (!verdict.reasons.empty()) {
    verdict.fault_class = FaultClass::escape;
    verdict.reasons.insert(verdict.reasons.begin(), "no test word reads (0,0) or (1,1)");
    return verdict;
  }

  // code-disjointness over the non-code words
  int noncode_words = 0;
  for (const auto &[word, pair] : pairs) {
    if (weight(word) == m) continue;
    ++noncode_words;
    if (!pair.noncode()) verdict.reasons.push_back(pair.describe() + ", which a flop can take as code");
  }
  verdict.reasons.insert(verdict.reasons.begin(), "no test word reads (0,0) or (1,1)");
  if (verdict.reasons.size() > 1) {
    verdict.fault_class = FaultClass::escape;
    return verdict;
  }
  verdict.fault_class = FaultClass::code_disjoint;
  verdict.reasons.push_back("all " + std::to_string(noncode_words) + " non-code words read (0,0) or (1,1)");
  return verdict;
}

int noncode_as_code(const std::vector<WordReads> &reads, int m, const Band &band) {
  const std::size_t n = width_of(reads);
  check_weight(static_cast<int>(n), m);
  auto pairs = index_reads(reads, n, band);
  int count = 0;
  for (const auto &word : every_word(static_cast<int>(n)))
    if (weight(word) != m && !find_pair(pairs, word).noncode()) ++count;
  return count;
}

int code_not_safe(const std::vector<WordReads> &reads, int m, const Band &band) {
  const std::size_t n = width_of(reads);
  check_weight(static_cast<int>(n), m);
  auto pairs = index_reads(reads, n, band);
  int count = 0;
  for (const auto &word : every_word(static_cast<int>(n)))
    if (weight(word) == m && !find_pair(pairs, word).is(Level::one, Level::zero)) ++count;
  return count;
}

// paper fixture

namespace {

// "{input}", "{i}", "{clock}" and "{output}" filled in; throws on any other brace
std::string fill(const std::string &pattern, const std::string &input, int index, const std::string &clock,
                 const std::string &output) {
  std::string text;
  for (std::size_t at = 0; at < pattern.size();) {
    if (pattern[at] == '}') throw Error("fault '" + pattern + "' has a stray '}'");
    if (pattern[at] != '{') {
      text += pattern[at++];
      continue;
    }
    auto close = pattern.find('}', at);
    if (close == std::string::npos) throw Error("fault '" + pattern + "' has an unclosed '{'");
    std::string name = pattern.substr(at + 1, close - at - 1);
    if (name == "input") text += input;
    else if (name == "i") text += std::to_string(index);
    else if (name == "clock") text += clock;
    else if (name == "output") text += output;
    else throw Error("fault '" + pattern + "' has an unknown field {" + name + "}");
    at = close + 1;
  }
  return text;
}

bool per_input(const std::string &pattern) {
  return pattern.find("{input}") != std::string::npos || pattern.find("{i}") != std::string::npos;
}

}  // namespace

std::vector<PaperRecord> paper_records(const std::string &fixture, const std::string &section,
                                       const std::vector<std::string> &inputs, const std::string &output,
                                       const std::string &clock) {
  const std::string where = "paper fixture " + fixture;
  if (inputs.empty() || output.empty() || clock.empty())
    throw Error(where + ": records need the cell's inputs, clock and output");
  if (!std::filesystem::is_regular_file(fixture)) throw Error(where + " does not exist");

  toml::table doc;
  try {
    doc = toml::parse_file(fixture);
  } catch (const toml::parse_error &e) {
    throw Error(where + " line " + std::to_string(e.source().begin.line) + ": " + std::string(e.description()));
  }

  static const std::set<std::string> sections = {"single", "double"};
  for (const auto &[key, value] : doc) {
    std::string name(key.str());
    if (!sections.count(name)) throw Error(where + ": unknown section " + name + " (single, double)");
    if (!value.is_array_of_tables()) throw Error(where + ": " + name + " must be an array of [[" + name + "]] records");
  }
  if (!sections.count(section)) throw Error(where + ": unknown section " + section + " (single, double)");
  auto *records = doc[section].as_array();
  if (!records) throw Error(where + " has no section " + section);

  static const std::set<std::string> keys = {"item", "faults", "class", "pattern", "condition"};
  std::vector<PaperRecord> expanded;
  std::set<std::string> seen;
  int number = 0;
  for (auto &node : *records) {
    ++number;
    const auto &entry = *node.as_table();
    std::string item = entry["item"].value_or(std::string());
    std::string record = where + ": " + section + " record " + std::to_string(number) +
                         (item.empty() ? std::string() : " (" + item + ")");

    for (const auto &[key, value] : entry)
      if (!keys.count(std::string(key.str()))) throw Error(record + " has an unknown key " + std::string(key.str()));
    auto text = [&](const char *key) {
      auto value = entry[key].value<std::string>();
      if (!value || value->empty()) throw Error(record + " needs " + key + " as text");
      return *value;
    };
    text("item");
    text("condition");

    PaperRecord base;
    base.item = item;
    try {
      base.expected = parse_class(text("class"));
    } catch (const Error &e) {
      throw Error(record + ": " + e.what());
    }
    if (base.expected == FaultClass::escape) throw Error(record + ": the paper has no escape class");

    if (base.expected == FaultClass::detected) {
      base.pattern = text("pattern");
      if (base.pattern != "1,1" && base.pattern != "0,0")
        throw Error(record + ": pattern '" + base.pattern + "' is neither \"1,1\" nor \"0,0\"");
    } else if (entry.contains("pattern")) {
      throw Error(record + ": an undetected record has no pattern");
    }

    auto *faults = entry["faults"].as_array();
    if (!faults || faults->empty()) throw Error(record + " has no faults");
    for (auto &fault : *faults) {
      auto pattern = fault.value<std::string>();
      if (!pattern || pattern->empty()) throw Error(record + ": every fault must be a name");
      std::vector<std::string> names;
      try {
        if (per_input(*pattern))
          for (std::size_t i = 0; i < inputs.size(); ++i)
            names.push_back(fill(*pattern, inputs[i], static_cast<int>(i + 1), clock, output));
        else
          names.push_back(fill(*pattern, "", 0, clock, output));
      } catch (const Error &e) {
        throw Error(record + ": " + e.what());
      }
      for (const auto &name : names) {
        if (!seen.insert(name).second) throw Error(record + ": fault " + name + " is listed twice");
        PaperRecord one = base;
        one.fault = name;
        expanded.push_back(one);
      }
    }
  }
  if (expanded.empty()) throw Error(where + ": section " + section + " has no records");
  return expanded;
}

double Agreement::percent() const {
  if (total <= 0) throw Error("agreement over no records");
  return 100.0 * matched / total;
}

Agreement agreement(const std::vector<PaperRecord> &records, const std::map<std::string, Verdict> &simulated) {
  auto label = [](FaultClass fault_class, const std::string &pattern) {
    return class_name(fault_class) + (pattern.empty() ? "" : " " + pattern);
  };

  Agreement result;
  std::set<std::string> seen;
  for (const auto &record : records) {
    if (!seen.insert(record.fault).second) throw Error("paper record " + record.fault + " is listed twice");
    ++result.total;
    auto found = simulated.find(record.fault);
    if (found == simulated.end()) {
      result.misses.push_back(record.fault + ": not injected");
      continue;
    }
    const Verdict &verdict = found->second;
    bool same = verdict.fault_class == record.expected &&
                (record.expected != FaultClass::detected || verdict.pattern == record.pattern);
    if (same)
      ++result.matched;
    else
      result.misses.push_back(record.fault + ": paper " + label(record.expected, record.pattern) + ", simulated " +
                              label(verdict.fault_class, verdict.pattern));
  }
  return result;
}

}  // namespace hr
