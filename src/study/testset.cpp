#include "study/testset.hpp"

#include <algorithm>
#include <string>

#include "geom/geom.hpp"

namespace hr {

std::string word_text(const Word &word) {
  std::string text;
  for (bool bit : word) text += bit ? '1' : '0';
  return text;
}

int weight(const Word &word) { return static_cast<int>(std::count(word.begin(), word.end(), true)); }

int test_set_size(int n, int m) {
  if (!(1 <= m && m < n))
    throw Error("a test set of an m-out-of-n checker needs 1 <= m < n, not m = " + std::to_string(m) +
                ", n = " + std::to_string(n));
  auto ceil_div = [](int a, int b) { return (a + b - 1) / b; };
  return std::max(ceil_div(n, m), ceil_div(n, n - m));
}

// Blocks of k = min(m, n - m) ones stepped by k around the inputs reach every input with the
// block and, because each gap of n - k inputs is at least k long, every input with a gap too.
// For m above n/2 the same words are built for n - m and inverted.
std::vector<Word> test_set(int n, int m) {
  const int size = test_set_size(n, m);
  const bool inverted = m > n - m;
  const int block = inverted ? n - m : m;

  std::vector<Word> words;
  for (int j = 0; j < size; ++j) {
    Word word(n, inverted);
    for (int t = 0; t < block; ++t) word[(j * block + t) % n] = !inverted;
    words.push_back(word);
  }
  return words;
}

std::vector<Word> every_word(int n) {
  if (n < 1 || n > 20) throw Error("every_word needs 1 to 20 inputs, not " + std::to_string(n));
  std::vector<Word> words;
  for (unsigned long code = 0; code < (1ul << n); ++code) {
    Word word(n);
    for (int i = 0; i < n; ++i) word[i] = (code >> (n - 1 - i)) & 1;
    words.push_back(word);
  }
  return words;
}

}  // namespace hr
