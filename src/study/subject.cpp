#include "study/subject.hpp"

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include "geom/gds.hpp"
#include "geom/geom.hpp"
#include "netlist/spice.hpp"
#include "study/roles.hpp"
#include "views/lef.hpp"

namespace fs = std::filesystem;

namespace hr {

namespace {

bool same(const std::string &a, const std::string &b) { return lowercase(a) == lowercase(b); }

// inputs in the order the benches name states: a ratioed cell's stage inputs, then its clock
std::vector<std::string> bench_inputs(const Description &d) {
  std::vector<std::string> inputs;
  if (d.ratioed) {
    inputs = d.threshold.inputs;
    inputs.push_back(d.threshold.clock);
    return inputs;
  }
  for (const auto &port : d.ports)
    if (port.direction == "input") inputs.push_back(port.name);
  return inputs;
}

std::string single_output(const Description &d) {
  std::string output;
  for (const auto &port : d.ports)
    if (port.direction == "output") {
      if (!output.empty()) throw Error("cell " + d.name + " has two outputs, and the study benches read one");
      output = port.name;
    }
  if (output.empty()) throw Error("cell " + d.name + " has no output");
  return output;
}

bool is_supply(const Description &d, const std::string &net) {
  for (const auto &port : d.ports)
    if (same(port.name, net)) return port.direction == "power" || port.direction == "ground";
  return false;
}

void add_diffusion(std::vector<DiffusionNode> &nodes, const DiffusionNode &node, bool pmos) {
  auto found = std::find_if(nodes.begin(), nodes.end(), [&](const DiffusionNode &n) { return n.net == node.net; });
  if (found == nodes.end()) {
    nodes.push_back(node);
    found = nodes.end() - 1;
  }
  const std::string kind = pmos ? "p" : "n";
  if (std::find(found->diffusion.begin(), found->diffusion.end(), kind) == found->diffusion.end())
    found->diffusion.push_back(kind);
}

std::string kit_netlist(const std::string &folder, const std::string &cell) {
  const fs::path path = fs::path(folder) / (cell + ".spice");
  if (!fs::is_regular_file(path))
    throw Error("kit cell " + cell + " has no extracted netlist " + path.string() + " (signoff extract writes it)");
  return path.string();
}

}  // namespace

void check_instance_ports(const std::string &instance, const std::string &cell, const std::string &netlist,
                          const std::vector<std::string> &ports, const std::vector<std::string> &pins,
                          const std::vector<std::string> &supplies) {
  const std::string subckt = "subcircuit " + cell + " in " + netlist;
  auto listed = [](const std::vector<std::string> &names, const std::string &name) {
    return std::count_if(names.begin(), names.end(), [&](const std::string &n) { return same(n, name); });
  };
  std::string port_list;
  for (const auto &port : ports) port_list += (port_list.empty() ? "" : " ") + port;
  if (port_list.empty()) port_list = "none";

  for (const auto &port : ports) {
    if (listed(ports, port) > 1) throw Error(subckt + " lists port " + port + " twice");
    if (listed(pins, port) + listed(supplies, port) == 0)
      throw Error(instance + " (" + cell + ") leaves port " + port + " of " + subckt +
                  " open: it is no pin of the instance and no supply");
  }
  for (const auto &pin : pins) {
    if (listed(pins, pin) > 1) throw Error(instance + " (" + cell + ") connects pin " + pin + " twice");
    if (listed(supplies, pin)) throw Error(instance + " (" + cell + ") connects supply " + pin + " as a pin");
    if (!listed(ports, pin))
      throw Error(instance + " (" + cell + ") connects pin " + pin + ", which is missing from the ports of " + subckt +
                  " (" + port_list + ")");
  }
  for (const auto &supply : supplies)
    if (!listed(ports, supply))
      throw Error(instance + " (" + cell + ") needs supply " + supply + ", which is missing from the ports of " + subckt +
                  " (" + port_list + ")");
}

Subject cell_subject(const std::string &cells_dir, const std::string &cell, const std::string &netlist,
                     const std::string &lef, const DeviceRanges &ranges) {
  Subject s;
  s.cell = s.name = s.subckt = cell;
  const fs::path source = fs::path(cells_dir) / cell;
  s.description = Description::from_toml((source / (cell + ".toml")).string());
  if (!fs::is_regular_file(netlist)) throw Error("cell " + cell + ": netlist " + netlist + " does not exist");
  s.netlist = fs::absolute(netlist).string();
  const auto schematic = read_subckt((source / (cell + ".cdl")).string(), cell);
  check_ports(s.netlist, cell, schematic.ports);
  check_values(s.netlist, cell, ranges);
  const auto extracted = read_extracted(s.netlist, cell);
  s.ports = extracted.ports;
  s.transistors = extracted.transistors.size();
  s.inputs = bench_inputs(s.description);
  s.output = single_output(s.description);
  s.function = Function::parse(s.description.function);
  if (!lef.empty()) s.area_um2 = lef_area(lef, cell);
  return s;
}

Subject composition_subject(const std::string &cells_dir, const std::string &cell, const std::string &composition_json,
                            const std::string &kit_netlists, const std::string &dir, const DeviceRanges &ranges) {
  Subject s;
  s.cell = cell;
  s.composition = true;
  s.parts = read_composition(composition_json);
  if (s.parts.cell != cell)
    throw Error(composition_json + " is the composition of " + s.parts.cell + ", not of " + cell);
  const fs::path source = fs::path(cells_dir) / cell;
  s.description = Description::from_toml((source / (cell + ".toml")).string());
  s.ports = read_subckt((source / (cell + ".cdl")).string(), cell).ports;
  s.inputs = bench_inputs(s.description);
  s.output = single_output(s.description);
  s.function = Function::parse(s.description.function);
  if (s.parts.output != s.output) throw Error(composition_json + ": output " + s.parts.output + ", the cell's is " + s.output);
  {
    auto wanted = s.inputs, given = s.parts.inputs;
    std::sort(wanted.begin(), wanted.end());
    std::sort(given.begin(), given.end());
    if (wanted != given) throw Error(composition_json + ": its inputs are not the inputs of " + cell);
  }
  s.instances = s.parts.instances.size();
  s.area_um2 = s.parts.area_um2;
  s.subckt = cell + "_composition";
  s.name = "composition of " + cell + " (" + std::to_string(s.instances) + " kit cells)";

  // each kit cell once, renamed, then the composition over the cell's ports
  std::ostringstream d;
  d << "* " << s.name << ", written by hrcells from " << composition_json << " and the kit cells extracted into "
    << kit_netlists << "\n";
  std::map<std::string, ExtractedCell> kit_cells;
  for (const auto &instance : s.parts.instances) {
    if (kit_cells.count(instance.cell)) continue;
    const std::string path = kit_netlist(kit_netlists, instance.cell);
    check_values(path, instance.cell, ranges);
    const auto &kit = kit_cells.emplace(instance.cell, read_extracted(path, instance.cell)).first->second;
    d << "\n.subckt " << instance.cell << "_extracted";
    for (const auto &port : kit.ports) d << " " << port;
    d << "\n";
    for (const auto &line : kit.body) d << line << "\n";
    d << ".ends " << instance.cell << "_extracted\n";
  }
  d << "\n.subckt " << s.subckt;
  for (const auto &port : s.ports) d << " " << port;
  d << "\n";
  std::vector<std::string> supplies;
  for (const auto &port : s.description.ports)
    if (port.direction == "power" || port.direction == "ground") supplies.push_back(port.name);
  for (const auto &instance : s.parts.instances) {
    const auto &kit = kit_cells.at(instance.cell);
    std::vector<std::string> pins;
    for (const auto &pin : instance.pins) pins.push_back(pin.first);
    check_instance_ports("instance " + instance.name + " of " + composition_json, instance.cell, kit.netlist, kit.ports,
                         pins, supplies);
    s.transistors += kit.transistors.size();
    d << "X" << instance.name;
    for (const auto &port : kit.ports) {
      const auto pin = std::find_if(instance.pins.begin(), instance.pins.end(),
                                    [&](const auto &p) { return same(p.first, port); });
      const auto supply = std::find_if(supplies.begin(), supplies.end(), [&](const auto &p) { return same(p, port); });
      d << " " << (pin != instance.pins.end() ? pin->second : *supply);
    }
    d << " " << instance.cell << "_extracted\n";
  }
  d << ".ends " << s.subckt << "\n";
  fs::create_directories(dir);
  s.netlist = fs::absolute(fs::path(dir) / "composition.spice").string();
  write_file_atomic(s.netlist, d.str());
  return s;
}

std::vector<DiffusionNode> diffusion_nodes(const Subject &s) {
  std::vector<DiffusionNode> nodes;
  auto is_input = [&](const std::string &net) {
    return std::any_of(s.inputs.begin(), s.inputs.end(), [&](const std::string &i) { return same(i, net); });
  };
  auto bench_net = [&](const std::string &net) { return same(net, s.output) ? std::string("out") : "xcell." + lowercase(net); };
  if (!s.composition) {
    const auto cell = read_extracted(s.netlist, s.subckt);
    for (const auto &t : cell.transistors)
      for (const auto &net : {t.drain, t.source}) {
        if (is_supply(s.description, net)) continue;
        if (is_input(net)) throw Error("cell " + s.cell + ": input " + net + " owns a diffusion, which the bench drives ideally");
        add_diffusion(nodes, {net, bench_net(net), {}, ""}, t.pmos);
      }
  } else {
    for (const auto &instance : s.parts.instances) {
      const auto kit = read_extracted(s.netlist, instance.cell + "_extracted");
      for (const auto &t : kit.transistors)
        for (const auto &net : {t.drain, t.source}) {
          auto pin = std::find_if(instance.pins.begin(), instance.pins.end(),
                                  [&](const auto &p) { return same(p.first, net); });
          const bool port = std::find_if(kit.ports.begin(), kit.ports.end(),
                                         [&](const std::string &p) { return same(p, net); }) != kit.ports.end();
          if (port && pin == instance.pins.end()) continue;  // a supply
          if (!port) {
            add_diffusion(nodes, {instance.name + "." + net, "xcell.x" + lowercase(instance.name) + "." + lowercase(net), {},
                                  instance.name},
                          t.pmos);
            continue;
          }
          const std::string &composed = pin->second;
          if (is_input(composed))
            throw Error(s.name + ": input " + composed + " owns a diffusion of " + instance.name + " (" + instance.cell +
                        "), which the bench drives ideally");
          if (s.parts.driven_net(instance) != composed)
            throw Error(s.name + ": net " + composed + " owns a diffusion of " + instance.name + " (" + instance.cell +
                        "), which does not drive it");
          add_diffusion(nodes, {composed, bench_net(composed), {}, instance.name}, t.pmos);
        }
    }
  }
  std::stable_sort(nodes.begin(), nodes.end(), [&](const DiffusionNode &x, const DiffusionNode &y) {
    const bool xo = x.net == "out", yo = y.net == "out";
    return xo != yo ? xo : x.name < y.name;
  });
  if (nodes.empty()) throw Error(s.name + " has no node that owns a diffusion");
  for (auto &node : nodes) std::sort(node.diffusion.begin(), node.diffusion.end());
  return nodes;
}

}  // namespace hr
