// A particle strike as a double-exponential current pulse at one node, and the search for the
// least charge that upsets a cell
#pragma once
#include <string>
#include <vector>

namespace hr {

// ngspice's EXP source with both delays equal: i(t) = A (exp(-t/fall) - exp(-t/rise)) after delay,
// which carries A (fall - rise). The time constants are the defaults of ngspice's seegen code
// model (tbeta 20 ps, talpha 500 ps).
struct Pulse {
  double rise_s = 20e-12;
  double fall_s = 500e-12;
  double delay_s = 100e-12;
  // the transient runs six fall constants past the strike, when 99.75% of the charge is in
  double stop_s() const { return delay_s + 6 * fall_s; }
  double amplitude(double charge_c) const;
};

// the source of a strike on node, off until it is set: "Istrike_NAME 0 node EXP(0 0 ...)"
std::string strike_source(const std::string &name, const std::string &node, const Pulse &pulse);
// the control line that sets it; amplitude is a number or a control-language substitution
// ("$&amp"), positive to pull the node up
std::string strike_alter(const std::string &name, const std::string &amplitude, const Pulse &pulse);

enum class Upset { unknown, no, yes };

// A critical charge is stated to 0.9%, which is the least charge seen to upset over the largest seen
// not to, less one, as a percentage to one decimal. Ten steps from 0.1 fC to 1000 fC leave 0.9035%,
// which rounds to it. Eleven would be needed for 0.9% to the last digit.
constexpr double resolution_pct = 0.9;
bool within_resolution(double safe_c, double upset_c);
// the fewest bisection steps that bring every search between floor and ceiling within it
int steps_for_resolution(double floor_c, double ceiling_c);

// Geometric bisection of the charge between a floor and a ceiling with a fixed count of steps.
// The ceiling is tried first and a cell it does not upset is "not upset". After the steps the
// floor is tried when no charge below the upper bound has been seen to leave the cell alone. A
// search can start from a charge already known safe and a ceiling already known to upset.
class ChargeSearch {
 public:
  ChargeSearch(double floor_c, double ceiling_c, int steps, double known_safe_c = 0,
               Upset ceiling = Upset::unknown);
  bool done() const;
  double next() const;  // throws when done
  void update(double charge_c, bool upset);  // throws for a charge other than next()

  enum class Outcome { not_upset, critical, at_floor };
  Outcome outcome() const;   // throws until done
  // the least charge seen to upset; throws unless the outcome is critical and the bracket below it
  // is within the resolution
  double critical() const;
  double safe() const { return safe_; }  // the largest charge seen not to upset, or the floor
  bool safe_seen() const { return seen_; }
  int runs() const { return runs_; }

 private:
  double floor_, ceiling_, safe_, upset_;
  int steps_left_;
  bool seen_ = false, floor_tried_ = false, floor_upset_ = false;
  Upset ceiling_state_;
  int runs_ = 0;
};

std::string outcome_name(ChargeSearch::Outcome outcome);
// Outcomes of a strike of a composition's node searched against the node's least so far: not
// upset at that least (the strike's ceiling_fc), or not struck since the node upsets at the floor.
extern const char *const above_least_outcome;
extern const char *const not_struck_outcome;
// a charge in lines and tables: four significant digits in fC, "12.34 fC"
std::string charge_text(double charge_c);
// "0.9%"
std::string resolution_text();

}  // namespace hr
