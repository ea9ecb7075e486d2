#include "geom/geom.hpp"

#include <algorithm>
#include <boost/polygon/polygon.hpp>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <set>

namespace bp = boost::polygon;

namespace hr {

Rect rect_centered(Coord cx, Coord cy, Coord width, Coord height) {
  if (width % 2 || height % 2)
    throw Error("centred rectangle of odd size " + std::to_string(width) + " x " +
                std::to_string(height) + " nm would leave the 1 nm grid");
  return {cx - width / 2, cy - height / 2, cx + width / 2, cy + height / 2};
}

Rect grow(const Rect &r, Coord dx, Coord dy) { return {r.x0 - dx, r.y0 - dy, r.x1 + dx, r.y1 + dy}; }

Rect bounding(const Rect &a, const Rect &b) {
  return {std::min(a.x0, b.x0), std::min(a.y0, b.y0), std::max(a.x1, b.x1), std::max(a.y1, b.y1)};
}

bool overlaps(const Rect &a, const Rect &b) {
  return a.x0 < b.x1 && b.x0 < a.x1 && a.y0 < b.y1 && b.y0 < a.y1;
}

double gap(const Rect &a, const Rect &b) {
  Coord dx = std::max<Coord>({0, b.x0 - a.x1, a.x0 - b.x1});
  Coord dy = std::max<Coord>({0, b.y0 - a.y1, a.y0 - b.y1});
  return std::hypot(double(dx), double(dy));
}

Shape Shape::box(const std::string &layer, const std::string &net, const Rect &r) {
  if (!r.valid()) throw Error("empty rectangle on " + layer + " for net " + net);
  return Shape{layer, net, {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}}};
}

Rect Shape::bbox() const {
  Rect r{points.at(0).x, points.at(0).y, points.at(0).x, points.at(0).y};
  for (const auto &p : points) {
    r.x0 = std::min(r.x0, p.x);
    r.y0 = std::min(r.y0, p.y);
    r.x1 = std::max(r.x1, p.x);
    r.y1 = std::max(r.y1, p.y);
  }
  return r;
}

void Cell::add(const std::string &layer, const std::string &net, const Rect &r) {
  shapes.push_back(Shape::box(layer, net, r));
}

void Cell::label(const std::string &layer, const std::string &text, Point at) {
  labels.push_back({layer, text, at});
}

std::vector<Rect> Cell::merged(const std::string &layer, const std::string &net) const {
  std::vector<const Shape *> picked;
  for (const auto &s : shapes)
    if (s.layer == layer && s.net == net) picked.push_back(&s);
  return merge_shapes(picked);
}

std::vector<Rect> Cell::merged_layer(const std::string &layer) const {
  std::vector<const Shape *> picked;
  for (const auto &s : shapes)
    if (s.layer == layer) picked.push_back(&s);
  return merge_shapes(picked);
}

std::vector<std::string> Cell::nets(const std::string &layer) const {
  std::set<std::string> found;
  for (const auto &s : shapes)
    if (s.layer == layer) found.insert(s.net);
  return {found.begin(), found.end()};
}

static void add_polygon(bp::polygon_90_set_data<Coord> &set, const std::vector<Point> &points) {
  std::vector<bp::point_data<Coord>> pts;
  for (const auto &p : points) pts.emplace_back(p.x, p.y);
  bp::polygon_90_data<Coord> poly;
  poly.set(pts.begin(), pts.end());
  set.insert(poly);
}

static std::vector<Rect> to_rects(const bp::polygon_90_set_data<Coord> &set) {
  std::vector<bp::rectangle_data<Coord>> boxes;
  set.get_rectangles(boxes);
  std::vector<Rect> out;
  for (const auto &b : boxes)
    out.push_back({bp::xl(b), bp::yl(b), bp::xh(b), bp::yh(b)});
  std::sort(out.begin(), out.end(), [](const Rect &a, const Rect &b) {
    return std::tie(a.y0, a.x0, a.y1, a.x1) < std::tie(b.y0, b.x0, b.y1, b.x1);
  });
  return out;
}

std::vector<Rect> merge_rects(const std::vector<Rect> &rects) {
  bp::polygon_90_set_data<Coord> set;
  for (const auto &r : rects) add_polygon(set, {{r.x0, r.y0}, {r.x1, r.y0}, {r.x1, r.y1}, {r.x0, r.y1}});
  return to_rects(set);
}

std::vector<Rect> merge_shapes(const std::vector<const Shape *> &shapes) {
  bp::polygon_90_set_data<Coord> set;
  for (const auto *s : shapes) add_polygon(set, s->points);
  return to_rects(set);
}

double area_um2(const std::vector<Rect> &merged) {
  double sum = 0;
  for (const auto &r : merged) sum += double(r.width()) * double(r.height());
  return sum * 1e-6;
}

std::string lowercase(std::string text) {
  std::transform(text.begin(), text.end(), text.begin(), [](unsigned char c) { return std::tolower(c); });
  return text;
}

std::string joined(const std::vector<std::string> &items) {
  std::string text;
  for (std::size_t i = 0; i < items.size(); ++i)
    text += (i == 0 ? "" : i + 1 == items.size() ? " and " : ", ") + items[i];
  return text;
}

std::optional<double> strict_number(const std::string &text) {
  std::size_t used = 0;
  double value = 0;
  try {
    value = std::stod(text, &used);
  } catch (const std::exception &) {
    return std::nullopt;
  }
  if (used != text.size() || !std::isfinite(value)) return std::nullopt;
  return value;
}

double parse_number(const std::string &text, const std::string &what) {
  const auto value = strict_number(text);
  if (!value) throw Error(what + ": '" + text + "' is not a number");
  return *value;
}

std::string volts_text(double volts) {
  char text[32];
  std::snprintf(text, sizeof text, "%.3f V", volts);
  return text;
}

std::string fmt_um(Coord nm) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.3f", double(nm) / 1000.0);
  std::string s(buf);
  while (s.size() > 1 && s.back() == '0') s.pop_back();
  if (s.back() == '.') s.pop_back();
  if (s == "-0") s = "0";
  return s;
}

}  // namespace hr
