#include "study/strike.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

#include "geom/geom.hpp"

namespace hr {

double Pulse::amplitude(double charge_c) const {
  if (!(fall_s > rise_s) || !(rise_s > 0)) throw Error("a strike needs 0 < rise < fall");
  return charge_c / (fall_s - rise_s);
}

std::string strike_source(const std::string &name, const std::string &node, const Pulse &pulse) {
  std::ostringstream s;
  s << "Istrike_" << name << " 0 " << node << " EXP(0 0 " << pulse.delay_s << " " << pulse.rise_s << " "
    << pulse.delay_s << " " << pulse.fall_s << ")";
  return s.str();
}

std::string strike_alter(const std::string &name, const std::string &amplitude, const Pulse &pulse) {
  std::ostringstream s;
  s << "alter @istrike_" << lowercase(name) << "[exp] = [ 0 " << amplitude << " " << pulse.delay_s << " "
    << pulse.rise_s << " " << pulse.delay_s << " " << pulse.fall_s << " ]";
  return s.str();
}

bool within_resolution(double safe_c, double upset_c) {
  if (!(safe_c > 0) || !(upset_c >= safe_c) || std::isinf(upset_c)) return false;
  return std::round((upset_c / safe_c - 1) * 1000) <= resolution_pct * 10;
}

int steps_for_resolution(double floor_c, double ceiling_c) {
  if (!(floor_c > 0) || !(ceiling_c > floor_c) || std::isinf(ceiling_c))
    throw Error("charge search: the floor must lie above 0 and below a finite ceiling");
  const double span = std::log(ceiling_c / floor_c);
  for (int steps = 0; steps <= 60; ++steps)
    if (within_resolution(floor_c, floor_c * std::exp(std::ldexp(span, -steps)))) return steps;
  throw Error("charge search: no count of steps reaches the resolution");
}

ChargeSearch::ChargeSearch(double floor_c, double ceiling_c, int steps, double known_safe_c, Upset ceiling)
    : floor_(floor_c), ceiling_(ceiling_c), safe_(floor_c), upset_(ceiling_c), steps_left_(steps),
      ceiling_state_(ceiling) {
  if (!(floor_c > 0) || !(ceiling_c > floor_c) || std::isinf(ceiling_c))
    throw Error("charge search: the floor must lie above 0 and below a finite ceiling");
  if (steps < 0) throw Error("charge search: " + std::to_string(steps) + " bisection steps");
  if (known_safe_c != 0) {
    if (!(known_safe_c >= floor_c && known_safe_c < ceiling_c))
      throw Error("charge search: the safe charge " + charge_text(known_safe_c) + " lies outside the floor and ceiling");
    safe_ = known_safe_c;
    seen_ = true;
  }
}

bool ChargeSearch::done() const {
  if (ceiling_state_ == Upset::no) return true;
  if (ceiling_state_ == Upset::unknown) return false;
  if (steps_left_ > 0) return false;
  return seen_ || floor_tried_;
}

double ChargeSearch::next() const {
  if (done()) throw Error("charge search: the search is done and has no charge to simulate");
  if (ceiling_state_ == Upset::unknown) return ceiling_;
  if (steps_left_ > 0) return std::sqrt(safe_ * upset_);
  return floor_;
}

void ChargeSearch::update(double charge_c, bool upset) {
  const double wanted = next();
  if (charge_c != wanted)
    throw Error("charge search: result for " + charge_text(charge_c) + ", the search asked for " + charge_text(wanted));
  ++runs_;
  if (ceiling_state_ == Upset::unknown) {
    ceiling_state_ = upset ? Upset::yes : Upset::no;
    return;
  }
  if (steps_left_ > 0) {
    --steps_left_;
    if (upset) {
      upset_ = charge_c;
    } else {
      safe_ = charge_c;
      seen_ = true;
    }
    return;
  }
  floor_tried_ = true;
  floor_upset_ = upset;
  if (upset) upset_ = charge_c;
}

ChargeSearch::Outcome ChargeSearch::outcome() const {
  if (!done()) throw Error("charge search: the search is not done");
  if (ceiling_state_ == Upset::no) return Outcome::not_upset;
  if (floor_tried_ && floor_upset_) return Outcome::at_floor;
  return Outcome::critical;
}

double ChargeSearch::critical() const {
  if (outcome() != Outcome::critical)
    throw Error("charge search: the outcome is " + outcome_name(outcome()) + ", which has no critical charge");
  if (!within_resolution(safe_, upset_))
    throw Error("charge search: the critical charge lies between " + charge_text(safe_) + " and " +
                charge_text(upset_) + ", wider than the stated " + resolution_text() + " resolution");
  return upset_;
}

const char *const above_least_outcome = "above the node's least";
const char *const not_struck_outcome = "not struck, the node is upset at the floor";

std::string outcome_name(ChargeSearch::Outcome outcome) {
  switch (outcome) {
    case ChargeSearch::Outcome::not_upset: return "not upset";
    case ChargeSearch::Outcome::critical: return "critical";
    case ChargeSearch::Outcome::at_floor: return "upset at the floor";
  }
  return "";
}

std::string resolution_text() {
  char text[16];
  std::snprintf(text, sizeof text, "%.1f%%", resolution_pct);
  return text;
}

std::string charge_text(double charge_c) {
  char text[32];
  std::snprintf(text, sizeof text, "%.4g fC", charge_c * 1e15);
  return text;
}

}  // namespace hr
