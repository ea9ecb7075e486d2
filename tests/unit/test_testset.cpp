#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <functional>

#include "geom/geom.hpp"
#include "study/testset.hpp"

using namespace hr;
using Catch::Matchers::ContainsSubstring;

// words as bit masks, input i at bit i

static bool covers(const std::vector<unsigned> &words, int n) {
  unsigned ones = 0, zeros = 0, all = (1u << n) - 1;
  for (unsigned w : words) {
    ones |= w;
    zeros |= ~w & all;
  }
  return ones == all && zeros == all;
}

// least number of weight-m words in which every input takes both values, by trying every subset
// of each size in turn
static int least_size(int n, int m) {
  std::vector<unsigned> code;
  for (unsigned w = 0; w < (1u << n); ++w)
    if (__builtin_popcount(w) == m) code.push_back(w);

  for (int size = 1; size <= static_cast<int>(code.size()); ++size) {
    std::vector<unsigned> chosen;
    std::function<bool(std::size_t)> pick = [&](std::size_t from) {
      if (static_cast<int>(chosen.size()) == size) return covers(chosen, n);
      for (std::size_t k = from; k < code.size(); ++k) {
        chosen.push_back(code[k]);
        if (pick(k + 1)) return true;
        chosen.pop_back();
      }
      return false;
    };
    if (pick(0)) return size;
  }
  return -1;
}

static void check_set(int n, int m, const std::vector<Word> &words) {
  for (const auto &word : words) {
    REQUIRE(static_cast<int>(word.size()) == n);
    CHECK(weight(word) == m);
  }
  for (int i = 0; i < n; ++i) {
    INFO("input " << i + 1);
    bool one = false, zero = false;
    for (const auto &word : words) (word[i] ? one : zero) = true;
    CHECK(one);
    CHECK(zero);
  }
}

TEST_CASE("test set is the least set of code words that gives every input both values, n = 2 to 8") {
  for (int n = 2; n <= 8; ++n)
    for (int m = 1; m < n; ++m) {
      INFO("n = " << n << ", m = " << m);
      auto words = test_set(n, m);
      CHECK(static_cast<int>(words.size()) == least_size(n, m));
      CHECK(test_set_size(n, m) == least_size(n, m));
      check_set(n, m, words);
    }
}

TEST_CASE("test set keeps its size and coverage up to 16 inputs") {
  for (int n = 9; n <= 16; ++n)
    for (int m = 1; m < n; ++m) {
      INFO("n = " << n << ", m = " << m);
      auto words = test_set(n, m);
      CHECK(static_cast<int>(words.size()) == test_set_size(n, m));
      check_set(n, m, words);
    }
}

TEST_CASE("test set sizes of the library's checkers") {
  CHECK(test_set_size(4, 1) == 4);
  CHECK(test_set_size(4, 2) == 2);
  CHECK(test_set_size(6, 3) == 2);
  CHECK(test_set_size(3, 2) == 3);
  CHECK(test_set(4, 2) == std::vector<Word>{{1, 1, 0, 0}, {0, 0, 1, 1}});
  CHECK(test_set(4, 3) == std::vector<Word>{{0, 1, 1, 1}, {1, 0, 1, 1}, {1, 1, 0, 1}, {1, 1, 1, 0}});
}

TEST_CASE("test set is refused outside 1 <= m < n") {
  CHECK_THROWS_WITH(test_set(4, 0), ContainsSubstring("1 <= m < n") && ContainsSubstring("m = 0, n = 4"));
  CHECK_THROWS_WITH(test_set(4, 4), ContainsSubstring("m = 4, n = 4"));
  CHECK_THROWS_WITH(test_set(4, 5), ContainsSubstring("m = 5, n = 4"));
  CHECK_THROWS_WITH(test_set(1, 1), ContainsSubstring("m = 1, n = 1"));
  CHECK_THROWS_AS(test_set_size(3, -1), Error);
}

TEST_CASE("every word in ascending order with the first input most significant") {
  auto words = every_word(3);
  REQUIRE(words.size() == 8);
  CHECK(words[0] == Word{0, 0, 0});
  CHECK(words[1] == Word{0, 0, 1});
  CHECK(words[4] == Word{1, 0, 0});
  CHECK(words[6] == Word{1, 1, 0});
  CHECK(words[7] == Word{1, 1, 1});
  CHECK(every_word(1) == std::vector<Word>{{0}, {1}});
  CHECK(every_word(8).size() == 256);
  CHECK_THROWS_AS(every_word(0), Error);
  CHECK_THROWS_AS(every_word(21), Error);
}

TEST_CASE("weight counts the inputs at 1") {
  CHECK(weight({}) == 0);
  CHECK(weight({0, 0, 0}) == 0);
  CHECK(weight({1, 0, 1, 1}) == 3);
}
