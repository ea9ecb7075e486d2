// Reads of a single-output checker against the sampling flop's band, fault classes and the
// agreement with the threshold-checker paper
#pragma once
#include <map>
#include <string>
#include <vector>

#include "sizing/sizing.hpp"
#include "study/testset.hpp"

namespace hr {

enum class Level { zero, one, unsafe };
// zero strictly below VIL, one strictly above VIH, unsafe from VIL to VIH
Level read_level(double volts, const Band &band);
char level_char(Level level);  // '0', '1' or 'u'

// one input word held for one clock period, read near the end of the CLK-low half and of the CLK-high half
struct WordReads {
  Word word;
  double clk_low_v = 0, clk_high_v = 0;
};

enum class FaultClass { detected, code_disjoint, escape };
std::string class_name(FaultClass fault_class);  // "detected", "undetected but code-disjoint", "escape"
FaultClass parse_class(const std::string &name);  // the inverse; throws on anything else

struct Verdict {
  FaultClass fault_class = FaultClass::escape;
  // The pair read on the detecting test words, "1,1" or "0,0" (CLK low first), "mixed" when they
  // differ, and empty when no test word detects the fault.
  std::string pattern;
  std::vector<std::string> reasons;  // the words that decided, in plain words
};

// Single-output checker of weight m. A pair is a safe code pair when it reads (1,0) or (0,1), a
// safe non-code pair when it reads (0,0) or (1,1), and a non-code word reads as code unless it
// reads a safe non-code pair, because a flop resolves an unsafe read either way and (0,1) is a
// code pair as much as (1,0) (R5 and R15 of the design review).
Verdict classify_single(const std::vector<WordReads> &reads, int m, const std::vector<Word> &tests, const Band &band);
// fault-free figures: non-code words that read as code, and code words that do not read a safe (1,0)
int noncode_as_code(const std::vector<WordReads> &reads, int m, const Band &band);
int code_not_safe(const std::vector<WordReads> &reads, int m, const Band &band);

// One record of the paper's testability analysis, expanded for one cell. fault is the name our
// decks carry, such as "X2 stuck-at 0", "nm2 stuck-open", "pm1 stuck-on" or "Q stuck-at 1".
struct PaperRecord {
  std::string item;   // the paper's item, such as "III.1 a"
  std::string fault;
  FaultClass expected = FaultClass::detected;
  std::string pattern;  // "1,1", "0,0", or empty for an undetected class
};

// records of one section of tests/fixtures/paper_fault_classes.toml for a cell with these inputs;
// throws naming the file and the record on anything it cannot read. A fault is written with
// {input} and {i} (expanded over the inputs in order), {clock} and {output}.
std::vector<PaperRecord> paper_records(const std::string &fixture, const std::string &section,
                                       const std::vector<std::string> &inputs, const std::string &output,
                                       const std::string &clock);

struct Agreement {
  int matched = 0, total = 0;
  std::vector<std::string> misses;  // "fault: paper CLASS PATTERN, simulated CLASS PATTERN" or "fault: not injected"
  double percent() const;           // throws when total is 0
};
// Matched records over every record; a record that no verdict serves is a miss named "not injected".
Agreement agreement(const std::vector<PaperRecord> &records, const std::map<std::string, Verdict> &simulated);

}  // namespace hr
