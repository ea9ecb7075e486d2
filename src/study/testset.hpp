// Test set of an m-out-of-n checker: code words in which every input takes both values
#pragma once
#include <string>
#include <vector>

namespace hr {

using Word = std::vector<bool>;  // one value per input, in the description's order

int weight(const Word &word);
// "1010", the first input first
std::string word_text(const Word &word);
// max{ceil(n/m), ceil(n/(n - m))}; throws unless 1 <= m < n
int test_set_size(int n, int m);
// test_set_size(n, m) code words of weight m in which every input is 1 in one word and 0 in another
std::vector<Word> test_set(int n, int m);
// every word of n inputs, in ascending binary order with the first input as the most significant bit
std::vector<Word> every_word(int n);

}  // namespace hr
