// The kit's layer names and GDS numbers, read from its KLayout layer properties
#pragma once
#include <map>
#include <string>

namespace hr {

struct GdsLayer {
  int layer = 0;
  int datatype = 0;
};

class LayerMap {
 public:
  static LayerMap from_lyp(const std::string &path);
  // "Metal1" means "Metal1.drawing"
  GdsLayer at(const std::string &key) const;
  bool has(const std::string &key) const;
  static std::string full_name(const std::string &key);
  const std::map<std::string, GdsLayer> &all() const { return layers_; }

 private:
  std::map<std::string, GdsLayer> layers_;
};

}  // namespace hr
