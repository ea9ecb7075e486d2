#include "geom/layers.hpp"

#include <fstream>
#include <regex>
#include <sstream>

#include "geom/geom.hpp"

namespace hr {

LayerMap LayerMap::from_lyp(const std::string &path) {
  std::ifstream in(path);
  if (!in) throw Error("cannot read the kit's layer properties " + path);
  std::stringstream buffer;
  buffer << in.rdbuf();
  const std::string text = buffer.str();

  LayerMap map;
  static const std::regex entry(
      R"(<name>([A-Za-z0-9_]+\.[A-Za-z0-9_]+)</name>\s*<source>(\d+)/(\d+)(@\d+)?</source>)");
  for (auto it = std::sregex_iterator(text.begin(), text.end(), entry); it != std::sregex_iterator(); ++it) {
    const auto &m = *it;
    map.layers_[m[1].str()] = {std::stoi(m[2].str()), std::stoi(m[3].str())};
  }
  if (map.layers_.empty()) throw Error("no layer entries found in " + path);
  return map;
}

std::string LayerMap::full_name(const std::string &key) {
  return key.find('.') == std::string::npos ? key + ".drawing" : key;
}

bool LayerMap::has(const std::string &key) const { return layers_.count(full_name(key)) > 0; }

GdsLayer LayerMap::at(const std::string &key) const {
  auto it = layers_.find(full_name(key));
  if (it == layers_.end()) throw Error("layer " + full_name(key) + " is not in the kit's layer map");
  return it->second;
}

}  // namespace hr
