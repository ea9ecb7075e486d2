// Geometry core: integer nanometres, shapes that carry their net
#pragma once
#include <cstdint>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace hr {

using Coord = std::int64_t;

struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

struct Point {
  Coord x = 0, y = 0;
  bool operator==(const Point &o) const { return x == o.x && y == o.y; }
};

struct Rect {
  Coord x0 = 0, y0 = 0, x1 = 0, y1 = 0;
  Coord width() const { return x1 - x0; }
  Coord height() const { return y1 - y0; }
  Coord cx() const { return (x0 + x1) / 2; }
  Coord cy() const { return (y0 + y1) / 2; }
  bool valid() const { return x1 > x0 && y1 > y0; }
  bool operator==(const Rect &o) const {
    return x0 == o.x0 && y0 == o.y0 && x1 == o.x1 && y1 == o.y1;
  }
};

Rect rect_centered(Coord cx, Coord cy, Coord width, Coord height);
Rect grow(const Rect &r, Coord dx, Coord dy);
Rect bounding(const Rect &a, const Rect &b);
bool overlaps(const Rect &a, const Rect &b);
// Euclidean gap between two rectangles, 0 when they touch or overlap
double gap(const Rect &a, const Rect &b);

// Layer keys are the kit's names: "Metal1" is the drawing purpose,
// other purposes are written "Metal1.pin", "Metal1.text", "prBoundary.boundary".
struct Shape {
  std::string layer;
  std::string net;
  std::vector<Point> points;  // closed polygon, first point not repeated
  static Shape box(const std::string &layer, const std::string &net, const Rect &r);
  Rect bbox() const;
};

struct Label {
  std::string layer;
  std::string text;
  Point at;
};

struct Instance {
  std::string cell;
  Point origin;
  bool mirror_x = false;  // reflection about the x axis before rotation
  int angle = 0;          // degrees, multiple of 90
};

struct Cell {
  std::string name;
  Rect boundary;
  std::vector<Shape> shapes;
  std::vector<Label> labels;
  std::vector<Instance> instances;

  void add(const std::string &layer, const std::string &net, const Rect &r);
  void label(const std::string &layer, const std::string &text, Point at);
  std::vector<Rect> merged(const std::string &layer, const std::string &net) const;
  std::vector<Rect> merged_layer(const std::string &layer) const;
  std::vector<std::string> nets(const std::string &layer) const;
};

// Merge rectilinear polygons with Boost.Polygon and cut the result into rectangles
std::vector<Rect> merge_rects(const std::vector<Rect> &rects);
std::vector<Rect> merge_shapes(const std::vector<const Shape *> &shapes);
double area_um2(const std::vector<Rect> &merged);

std::string fmt_um(Coord nm);
// a level in messages and tables, "0.535 V"
std::string volts_text(double volts);
std::string lowercase(std::string text);
// a list in prose, "a, b and c"
std::string joined(const std::vector<std::string> &items);

// The finite number that all of text spells, or none
std::optional<double> strict_number(const std::string &text);
// The same, or an Error "WHAT: 'TEXT' is not a number"
double parse_number(const std::string &text, const std::string &what);

}  // namespace hr
