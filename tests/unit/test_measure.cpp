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

TEST_CASE("the least arc is the quickest, in either order") {
  ArcFigure quick{"A", "B=1", "rise", "fall", 20e-12, 90e-12};
  ArcFigure slow{"B", "A=1", "fall", "rise", 30e-12, 40e-12};
  CHECK(least_arc({quick, slow}, false) == 0);
  CHECK(least_arc({slow, quick}, false) == 1);
  CHECK(least_arc({quick, slow}, true) == 1);
  CHECK(least_arc({slow, quick}, true) == 0);
  CHECK(least_arc({}, false) == -1);
}

TEST_CASE("an arc at or below its floor is named, the least one first, in either order") {
  ArcFigure zero{"A", "B=1", "rise", "fall", 0, 15e-12};
  ArcFigure early{"B", "A=1", "fall", "rise", -27e-12, 0.9e-12};
  ArcFigure late{"C", "A=1", "rise", "fall", 75e-12, 91e-12};
  CHECK(implausible_arc({zero, late}, false, 0) == 0);
  CHECK(implausible_arc({late, zero}, false, 0) == 1);
  CHECK(implausible_arc({zero, early, late}, false, 0) == 1);
  CHECK(implausible_arc({late, early, zero}, false, 0) == 1);
  CHECK(implausible_arc({late}, false, 0) == -1);
  CHECK(implausible_arc({}, false, 0) == -1);
  // a ratioed output only cannot move before its input starts, half a ramp of 167 ps ahead
  CHECK(implausible_arc({early, late}, false, -83e-12) == -1);
  CHECK(implausible_arc({early, late}, false, -27e-12) == 0);
  CHECK(implausible_arc({early, zero}, true, -83e-12) == -1);
}

TEST_CASE("a supply that delivers nothing is refused for every cell, a negative energy per transition only at full swing") {
  EnergyFigures none;
  none.transitions = 8;
  CHECK(energy_fault(none, true) == "the supply delivers 0.000 fJ over the sequence, where a cell can only draw energy");
  CHECK(energy_fault(none, false) == energy_fault(none, true));

  // the static hr_maj3_x1 with its supply read as 0, where the load's rises still count
  const auto zeroed = energy_figures(0, std::vector<double>(8, 1e-10), {0, 0, 1.2, 0, 1.2, 1.2, 1.2, 0}, 2.5e-9, 11e-15, 1.2);
  CHECK(energy_fault(zeroed, true).find("supply delivers 0.000 fJ") != std::string::npos);

  // A ratioed cell as measured: 260 uA in 32 words of 2.5 ns is 24.96 pJ of static energy, 0.26 pJ
  // more than the supply's 24.7 pJ, so -8.125 fJ per transition.
  const auto ratioed = energy_figures(24.7e-12, std::vector<double>(32, 2.6e-4), std::vector<double>(32, 0.5), 2.5e-9,
                                      13e-15, 1.2);
  REQUIRE(ratioed.per_transition() == Approx(-8.125e-15));
  CHECK(energy_fault(ratioed, false).empty());
  CHECK(energy_fault(ratioed, true) ==
        "the energy per transition is -8.125 fJ, where a full-swing output dissipates energy on every transition");

  const auto healthy = energy_figures(41.6e-15, {1e-6, 3e-6}, {0.2, 1.2}, 2e-9, 10e-15, 1.2);
  CHECK(energy_fault(healthy, true).empty());
  CHECK(energy_fault(healthy, false).empty());
}

TEST_CASE("SHA-256 gives the known digests of FIPS 180-4") {
  CHECK(sha256_hex("") == "e3b0c44298fc1c149afbf4c8996fb92427ae41e4649b934ca495991b7852b855");
  CHECK(sha256_hex("abc") == "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad");
  // 56 bytes, so the padding takes a second block
  CHECK(sha256_hex("abcdbcdecdefdefgefghfghighijhijkijkljklmklmnlmnomnopnopq") ==
        "248d6a61d20638b8e5c026930c3e6039a33ce45964ff2167f6ecedd419db06c1");
  CHECK(sha256_hex(std::string(1000000, 'a')) == "cdc76e5c9914fb9281a1c7e284d73e67f1809a48a497200e046d39ccc7112cd0");
}

TEST_CASE("a composition's tag holds its kit cells and the digest of its bytes") {
  const fs::path file = fs::temp_directory_path() / "hr_test_measure_composition.json";
  const std::string text = "{\"generator\": \"hrcells compose\", \"cells\": [\"sg13g2_inv_1\", \"sg13g2_nand2_1\"]}\n";
  std::ofstream(file, std::ios::binary) << text;
  const auto tag = composition_tag(file.string());
  CHECK(tag.file == file.string());
  CHECK(tag.cells == std::vector<std::string>{"sg13g2_inv_1", "sg13g2_nand2_1"});
  CHECK(tag.sha256 == sha256_hex(text));
  std::ofstream(file, std::ios::binary) << "{\"cells\": []}";
  CHECK_THROWS_WITH(composition_tag(file.string()), ContainsSubstring("cells is not a list of kit cells"));
  std::ofstream(file, std::ios::binary) << "{\"cells\": [\"sg13g2";
  CHECK_THROWS_WITH(composition_tag(file.string()), ContainsSubstring("is not valid JSON"));
  fs::remove(file);
  CHECK_THROWS_WITH(composition_tag(file.string()), ContainsSubstring("run hrcells compose first"));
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
