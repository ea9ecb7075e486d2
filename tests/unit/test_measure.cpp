#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>
#include <algorithm>
#include <filesystem>
#include <fstream>

#include "geom/geom.hpp"
#include "study/measure.hpp"
#include "views/lef.hpp"

using namespace hr;
using Catch::Approx;
using Catch::Matchers::ContainsSubstring;
namespace fs = std::filesystem;

TEST_CASE("the Gray sequence visits every word once and flips one input per step, around the cycle") {
  for (int bits : {1, 3, 5}) {
    const auto words = gray_sequence(bits);
    REQUIRE(words.size() == (1u << bits));
    std::vector<unsigned> sorted = words;
    std::sort(sorted.begin(), sorted.end());
    for (unsigned k = 0; k < sorted.size(); ++k) CHECK(sorted[k] == k);
    for (std::size_t k = 1; k <= words.size(); ++k) {
      const unsigned change = words[k % words.size()] ^ words[k - 1];
      CHECK(change != 0);
      CHECK((change & (change - 1)) == 0);
    }
  }
  CHECK_THROWS_WITH(gray_sequence(0), ContainsSubstring("1 to 12 bits"));
  CHECK_THROWS_WITH(gray_sequence(13), ContainsSubstring("1 to 12 bits"));
}

TEST_CASE("the worst arc is the slowest, in either order") {
  ArcFigure quick{"A", "B=1", "rise", "fall", 20e-12, 90e-12};
  ArcFigure slow{"B", "A=1", "fall", "rise", 30e-12, 40e-12};
  CHECK(worst_arc({quick, slow}, false) == 1);
  CHECK(worst_arc({slow, quick}, false) == 0);
  CHECK(worst_arc({quick, slow}, true) == 0);
  CHECK(worst_arc({slow, quick}, true) == 1);
  CHECK(worst_arc({}, false) == -1);
}

TEST_CASE("energy per transition takes out the held words' static energy and the load's rises") {
  // Two words, 1 uA then 3 uA, 1.2 V, 2 ns each: static 2.4 fJ + 7.2 fJ. The output rises once
  // from 0.2 V to 1.2 V into 10 fF: 10 fF x 1.2 V x 1.0 V = 12 fJ. Supply 41.6 fJ leaves 20 fJ
  // over two transitions.
  const auto e = energy_figures(41.6e-15, {1e-6, 3e-6}, {0.2, 1.2}, 2e-9, 10e-15, 1.2);
  CHECK(e.transitions == 2);
  CHECK(e.static_j == Approx(9.6e-15));
  CHECK(e.load_j == Approx(12e-15));
  CHECK(e.per_transition() == Approx(10e-15));
  // the mean static current of 2 uA over 1.6 ns at 1.2 V adds 3.84 fJ
  CHECK(e.per_operation(2e-6, 1.2, 1.6e-9) == Approx(13.84e-15));
  // the same output falling instead of rising charges nothing from the supply
  const auto falling = energy_figures(41.6e-15, {1e-6, 3e-6}, {1.2, 0.2}, 2e-9, 10e-15, 1.2);
  CHECK(falling.load_j == Approx(12e-15));
  const auto flat = energy_figures(41.6e-15, {1e-6, 3e-6}, {0.2, 0.2}, 2e-9, 10e-15, 1.2);
  CHECK(flat.load_j == 0);
  CHECK_THROWS_WITH(energy_figures(1e-15, {1e-6}, {0.2, 1.2}, 1e-9, 1e-15, 1.2), ContainsSubstring("every word"));
  CHECK_THROWS_WITH(energy_figures(1e-15, {}, {}, 1e-9, 1e-15, 1.2), ContainsSubstring("every word"));
  CHECK_THROWS_WITH(e.per_operation(2e-6, 1.2, 0), ContainsSubstring("period above 0"));
}

TEST_CASE("the area of a LEF macro is its own SIZE, not that of a longer name") {
  const fs::path lef = fs::temp_directory_path() / "hr_test_measure.lef";
  {
    std::ofstream out(lef);
    out << "MACRO sg13g2_inv_16\n  SIZE 5.76 BY 3.78 ;\nEND sg13g2_inv_16\n"
        << "MACRO sg13g2_inv_1\n  SIZE 1.44 BY 3.78 ;\nEND sg13g2_inv_1\n"
        << "MACRO broken\n  SIZE 1.44 BY ;\nEND broken\n";
  }
  CHECK(lef_area(lef.string(), "sg13g2_inv_1") == Approx(1.44 * 3.78));
  CHECK(lef_area(lef.string(), "sg13g2_inv_16") == Approx(5.76 * 3.78));
  CHECK_THROWS_WITH(lef_area(lef.string(), "broken"), ContainsSubstring("cannot read the SIZE of broken"));
  CHECK_THROWS_WITH(lef_area(lef.string(), "sg13g2_inv_2"), ContainsSubstring("no SIZE for macro sg13g2_inv_2"));
  CHECK_THROWS_WITH(lef_area((lef.string() + ".missing"), "sg13g2_inv_1"), ContainsSubstring("cannot read LEF"));
  fs::remove(lef);
}
