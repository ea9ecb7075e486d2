#include <CLI/CLI.hpp>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <iostream>

#include "block/pathsim.hpp"
#include "cells/library.hpp"
#include "cells/rulecases.hpp"
#include "char/char.hpp"
#include "char/edge.hpp"
#include "geom/gds.hpp"
#include "netlist/cdl.hpp"
#include "sizing/size_command.hpp"
#include "study/bridge.hpp"
#include "study/bridge_doc.hpp"
#include "study/compose.hpp"
#include "study/faults.hpp"
#include "study/faults_doc.hpp"
#include "study/qcrit.hpp"
#include "study/measure.hpp"
#include "study/qcrit_doc.hpp"
#include "study/report.hpp"
#include "study/spacing.hpp"
#include "views/datasheet.hpp"
#include "views/lef.hpp"
#include "views/verilog.hpp"
#include "window/window.hpp"

using namespace hr;
namespace fs = std::filesystem;

namespace {

// --jobs of every command: a count below 1 is refused, never read as every core
const CLI::Validator one_or_more(
    [](std::string &text) -> std::string {
      long value = 0;
      std::size_t used = 0;
      try {
        value = std::stol(text, &used);
      } catch (const std::exception &) {
        return "must be a count of 1 or more, not " + text;
      }
      if (used != text.size() || value < 1) return "must be a count of 1 or more, not " + text;
      return {};
    },
    "COUNT >= 1", "one or more");

}  // namespace

int main(int argc, char **argv) {
  CLI::App app{"hr_cells generator for IHP SG13G2"};
  app.require_subcommand(1);
  Paths paths;
  if (const char *env = std::getenv("PDK_ROOT")) paths.pdk_root = env;
  app.add_option("--pdk-root", paths.pdk_root, "process kits folder (default $PDK_ROOT)");
  app.add_option("--kit", paths.kit, "kit under the PDK root")->capture_default_str();
  app.add_option("--rules", paths.rules, "rule table (default: the kit's sg13g2_tech_default.json)");
  app.add_option("--devices", paths.devices, "device limits (default: the kit's sg13g2_tech.json)");
  app.add_option("--tech", paths.tech, "row template")->capture_default_str();
  app.add_option("--cells-dir", paths.cells, "folder of cell sources")->capture_default_str();

  std::string cell_name, out, dump;
  auto *gds = app.add_subcommand("gds", "draw a cell into a GDS file");
  gds->add_option("--cell", cell_name)->required();
  gds->add_option("--out", out)->required();
  gds->add_option("--dump", dump, "JSON of every shape and label");
  auto *lef = app.add_subcommand("lef", "write a cell's LEF abstract");
  lef->add_option("--cell", cell_name)->required();
  lef->add_option("--out", out)->required();
  auto *cases = app.add_subcommand("rulecases", "write the rule cases as GDS with their records");
  cases->add_option("--out", out)->required();
  auto *spacing = app.add_subcommand("spacing", "least distance between the diffusions of every pair of a cell's nets");
  spacing->add_option("--cell", cell_name)->required();
  spacing->add_option("--out", out, "JSON record")->required();

  SizeOptions sizing;
  auto *size = app.add_subcommand("size", "KP and Vt, the threshold windows and the simulated levels of a stage");
  size->add_option("--m", sizing.m, "inputs that pull the output low with CLK high")->required();
  size->add_option("--n", sizing.n, "inputs of the stage")->required();
  size->add_option("--corner", sizing.corners, "corner of the specification (default: every one)");
  size->add_option("--spec", sizing.spec, "specification with the corners")->capture_default_str();
  size->add_option("--wn", sizing.wn, "input NMOS width, um")->capture_default_str();
  size->add_option("--ln", sizing.ln, "input NMOS length, um")->capture_default_str();
  size->add_option("--lp", sizing.lp, "PMOS length, um")->capture_default_str();
  size->add_option("--wpmm", sizing.wpmm, "pmm width, um (default: from the windows)");
  size->add_option("--lpmm", sizing.lpmm, "pmm length, um");
  size->add_option("--wpm1", sizing.wpm1, "pm1 width, um (default: from the windows)");
  size->add_option("--lpm1", sizing.lpm1, "pm1 length, um");
  size->add_option("--pmm-fingers", sizing.pmm_fingers, "pmm drawn as this many equal fingers")->capture_default_str();
  size->add_option("--pm1-fingers", sizing.pm1_fingers, "pm1 drawn as this many equal fingers")->capture_default_str();
  size->add_option("--margin-mv", sizing.margin_mv, "VOHMIN above VIH and VOLMAX below VIL, mV")->capture_default_str();
  size->add_option("--label", sizing.label, "name of the records (default mMnN)");
  size->add_option("--out-dir", sizing.out_dir, "folder of the records and runs")->capture_default_str();
  size->add_option("--jobs", sizing.jobs, "ngspice sessions at once (default: the core count)")->check(one_or_more);

  WindowOptions window;
  auto *bench = app.add_subcommand("window", "read levels of a ratioed cell against the flop's D-input band");
  bench->add_option("--cell", window.cell)->required();
  bench->add_option("--header", window.header, "models, seed and temperature (default $SIGNOFF_HEADER)");
  bench->add_option("--netlist", window.netlist, "netlist that defines the cell (default $SIGNOFF_NETLIST)");
  bench->add_option("--dir", window.dir, "run folder (default $SIGNOFF_DIR)");
  bench->add_option("--vdd", window.vdd, "supply voltage, V (default $SIGNOFF_VDD)");

  PathSimOptions pathsim;
  auto *path = app.add_subcommand("pathsim", "the routed block's worst setup path in ngspice at the signed-off period");
  path->add_option("--cell", pathsim.cell, "cell of the worst path")->required();
  path->add_option("--block-dir", pathsim.block_dir, "folder of 6_final.v, 6_final.spef and paths_CORNER.csv")->capture_default_str();
  path->add_option("--paths", pathsim.paths, "path table of block/sta.tcl (default BLOCK_DIR/paths_CORNER.csv)");
  path->add_option("--sdc", pathsim.sdc, "SDC whose clk_period is the signed-off period")->capture_default_str();
  path->add_option("--period", pathsim.period_ns, "period, ns (default: the SDC's)");
  path->add_option("--header", pathsim.header, "models, seed and temperature (default $SIGNOFF_HEADER)");
  path->add_option("--netlist", pathsim.netlist, "netlist that defines the cell (default $SIGNOFF_NETLIST)");
  path->add_option("--dir", pathsim.dir, "run folder (default $SIGNOFF_DIR)");
  path->add_option("--vdd", pathsim.vdd, "supply voltage, V (default $SIGNOFF_VDD)");
  path->add_option("--corner", pathsim.corner, "corner (default $SIGNOFF_CORNER)");

  FaultOptions faults;
  auto *fault = app.add_subcommand("faults", "the paper's faults injected into an extracted checker, classified");
  fault->add_option("--cell", faults.cell)->required();
  fault->add_option("--header", faults.header, "models, seed and temperature (default $SIGNOFF_HEADER)");
  fault->add_option("--netlist", faults.netlist, "netlist that defines the cell (default $SIGNOFF_NETLIST)");
  fault->add_option("--dir", faults.dir, "run folder (default $SIGNOFF_DIR)");
  fault->add_option("--vdd", faults.vdd, "supply voltage, V (default $SIGNOFF_VDD)");
  fault->add_option("--corner", faults.corner, "corner of the specification, in place of --header and --vdd");
  fault->add_option("--spec", faults.spec, "specification with the corners")->capture_default_str();
  fault->add_option("--fixture", faults.fixture, "the paper's fault classes")->capture_default_str();
  fault->add_option("--jobs", faults.jobs, "ngspice sessions at once (default: the core count)")->check(one_or_more);

  BridgeOptions bridging;
  auto *bridge = app.add_subcommand("bridge", "resistive bridges of an extracted checker, swept from 1 Ohm to 1 MOhm");
  bridge->add_option("--cell", bridging.checker.cell)->required();
  bridge->add_option("--corner", bridging.checker.corner, "corner of the specification, in place of --header and --vdd");
  bridge->add_option("--header", bridging.checker.header, "models, seed and temperature (default $SIGNOFF_HEADER)");
  bridge->add_option("--vdd", bridging.checker.vdd, "supply voltage, V (default $SIGNOFF_VDD)");
  bridge->add_option("--netlist", bridging.checker.netlist, "extracted netlist of the cell")->required();
  bridge->add_option("--dir", bridging.checker.dir, "run folder")->required();
  bridge->add_option("--spec", bridging.checker.spec, "specification with the corners")->capture_default_str();
  bridge->add_option("--steps", bridging.steps, "bisection steps of every edge, from 5 (brackets of 10^(1/32)) to 20")
      ->capture_default_str();
  bridge->add_option("--pair", bridging.pair, "NET,NET: this pair alone");
  auto *bridge_ohms = bridge->add_option("--ohms", bridging.ohms, "with --pair: this resistance alone, in place of the sweep");
  bridge->add_flag("--ideal-drivers", bridging.ideal_drivers, "inputs from ideal sources in place of sg13g2_inv_1");
  bridge->add_option("--jobs", bridging.checker.jobs, "ngspice sessions at once (default: the core count)")->check(one_or_more);

  QcritOptions qcrit;
  auto *qcrit_command = app.add_subcommand("qcrit", "critical charge of every diffusion node of an extracted cell");
  qcrit_command->add_option("--cell", qcrit.cell)->required();
  qcrit_command->add_option("--corner", qcrit.corner, "corner of the specification")->required();
  auto *qcrit_netlist = qcrit_command->add_option("--netlist", qcrit.netlist, "extracted netlist (default build/extracted/CELL.spice)");
  qcrit_command->add_option("--dir", qcrit.dir, "run folder")->required();
  qcrit_command->add_option("--spec", qcrit.spec, "specification with the corners")->capture_default_str();
  qcrit_command->add_option("--steps", qcrit.steps, "bisection steps of each search")->capture_default_str();
  qcrit_command->add_option("--floor", qcrit.floor_fc, "least charge of a search, fC")->capture_default_str();
  qcrit_command->add_option("--ceiling", qcrit.ceiling_fc, "largest charge of a search, fC")->capture_default_str();
  qcrit_command->add_option("--node", qcrit.node, "this node alone");
  qcrit_command->add_option("--state", qcrit.state, "this state alone (101, or w2_clk1 for a ratioed cell)");
  auto *qcrit_charge = qcrit_command->add_option("--charge", qcrit.charge_fc,
                                                 "with --node and --state: one transient at this charge, fC");
  qcrit_command->add_option("--composition", qcrit.composition, "composition.json of hrcells compose: strike the composition");
  qcrit_command->add_option("--kit-netlists", qcrit.kit_netlists, "folder of the kit cells signoff extracted")->capture_default_str();
  qcrit_command->add_option("--jobs", qcrit.jobs, "ngspice sessions at once (default: the core count)")->check(one_or_more);

  MeasureOptions measuring;
  auto *measure_command = app.add_subcommand("measure", "delay, energy, static current and area of a cell or its kit composition");
  measure_command->add_option("--cell", measuring.cell)->required();
  measure_command->add_option("--corner", measuring.corner, "corner of the specification")->required();
  measure_command->add_option("--dir", measuring.dir, "run folder")->required();
  measure_command->add_option("--period", measuring.period_ns, "the block's clock period, ns")->required();
  auto *measure_netlist = measure_command->add_option("--netlist", measuring.netlist, "extracted netlist (default build/extracted/CELL.spice)");
  auto *measure_lef = measure_command->add_option("--lef", measuring.lef, "the cell's LEF (default build/lef/CELL.lef)");
  measure_command->add_option("--composition", measuring.composition, "composition.json of hrcells compose: measure the composition");
  measure_command->add_option("--kit-netlists", measuring.kit_netlists, "folder of the kit cells signoff extracted")->capture_default_str();
  measure_command->add_option("--spec", measuring.spec, "specification with the corners")->capture_default_str();
  measure_command->add_option("--transition", measuring.transition_ps, "input transition between the kit's slew thresholds, ps")->capture_default_str();
  double measure_load = 0;
  auto *measure_load_option = measure_command->add_option(
      "--load-ff", measure_load, "total load on the output, fF: a capacitor adds what the bench's pins leave");
  measure_command->add_option("--hold", measuring.hold_ns, "each word of the energy sequence and edge of an arc, ns")->capture_default_str();
  measure_command->add_option("--jobs", measuring.jobs, "ngspice sessions at once (default: the core count)")->check(one_or_more);

  ComposeOptions compose;
  auto *compose_command = app.add_subcommand("compose", "a cell's Liberty function mapped onto the kit's cells by Yosys and ABC");
  compose_command->add_option("--cell", compose.cell)->required();
  compose_command->add_option("--from", compose.from,
                              "our Liberty with the cell's function (default: build/lib/hr_cells_typ_1p20V_25C.lib, "
                              "or hr_cells_ratioed_typ_1p20V_25C.lib for a ratioed cell)");
  compose_command->add_option("--liberty", compose.liberty, "Liberty to map onto (default: the kit's sg13g2_stdcell at typ_1p20V_25C)");
  compose_command->add_option("--lef", compose.lef, "LEF of the areas (default: the kit's sg13g2_stdcell.lef)");
  compose_command->add_option("--dir", compose.dir, "run folder")->required();
  compose_command->add_option("--yosys", compose.yosys, "Yosys program")->capture_default_str();

  std::vector<std::string> qcrit_runs, spacing_records;
  auto *qcrit_doc_command = app.add_subcommand("qcrit-doc", "the critical-charge document from the records of qcrit and spacing");
  qcrit_doc_command->add_option("--run", qcrit_runs, "run folder of hrcells qcrit (repeat, in the document's order)")->required();
  qcrit_doc_command->add_option("--spacing", spacing_records, "record of hrcells spacing, one per cell (repeat)")->required();
  qcrit_doc_command->add_option("--out", out)->required();

  ReportOptions report;
  auto *report_command = app.add_subcommand("report", "our cells beside their kit compositions, from the study's records");
  report_command->add_option("--study", report.study, "folder of the study's records")->capture_default_str();
  report_command->add_option("--cell", report.cells, "cell to compare (repeat; default the four of the study)");
  report_command->add_option("--corner", report.corners, "corner (repeat; default typ_1p20V_25C and slow_1p08V_125C)");
  report_command->add_option("--table3", report.table3, "Table III of the paper")->capture_default_str();
  report_command->add_option("--picture", report.picture, "the picture, relative to the document")->capture_default_str();
  report_command->add_option("--out", report.out, "Markdown file to write")->required();
  report_command->add_option("--path-cell", report.path_cell, "cell on a block's path, measured under STUDY/path");
  report_command->add_option("--path-corner", report.path_corner, "corner of the path");
  report_command->add_option("--path-pin", report.path_pin, "input pin of the path's arc");
  report_command->add_option("--path-edge", report.path_edge, "edge of that pin on the path, rise or fall");

  std::vector<std::string> bridge_runs;
  std::string bridge_fixture = "tests/fixtures/paper_bridging.toml";
  auto *bridge_doc = app.add_subcommand("bridging-doc", "the bridging document from the records of hrcells bridge");
  bridge_doc->add_option("--run", bridge_runs, "run folder of hrcells bridge (repeat, in the document's order)")->required();
  bridge_doc->add_option("--fixture", bridge_fixture, "Table II of the paper")->capture_default_str();
  bridge_doc->add_option("--out", out)->required();

  FaultsDocOptions faults_doc;
  auto *fault_doc = app.add_subcommand("faults-doc", "the fault study's document from the records of hrcells faults");
  fault_doc->add_option("--run", faults_doc.runs, "run folder of hrcells faults (repeat, in the document's order)")->required();
  fault_doc->add_option("--out", faults_doc.out)->required();

  CharOptions characterise;
  auto *chr = app.add_subcommand("char", "NLDM Liberty of full-swing cells from ngspice runs on their extracted netlists");
  chr->add_option("--cell", characterise.cells, "cell to characterise (repeat for more)")->required();
  chr->add_option("--corner", characterise.corner, "corner of the specification")->required();
  chr->add_option("--out", characterise.out, "Liberty file to write")->required();
  chr->add_option("--spec", characterise.spec, "specification with the corners")->capture_default_str();
  chr->add_option("--netlist", characterise.netlist, "extracted netlist, {cell} for the cell's name")->capture_default_str();
  chr->add_option("--lef", characterise.lef, "LEF that gives the area, {cell} for the cell's name")->capture_default_str();
  chr->add_option("--run-dir", characterise.run_dir, "folder of the ngspice sessions")->capture_default_str();
  chr->add_option("--jobs", characterise.jobs, "ngspice sessions at once (default: the core count)")->check(one_or_more);
  chr->add_option("--pin", characterise.only_pin, "benchmark: one related pin, and no Liberty written");
  chr->add_flag("--per-point", characterise.per_point, "benchmark: one ngspice process per table point");
  chr->add_option("--slew-low-pct", characterise.slew_low_pct, "lower slew threshold, % of VDD (default: the kit's)");
  chr->add_option("--slew-high-pct", characterise.slew_high_pct, "upper slew threshold, % of VDD (default: the kit's)");
  chr->add_option("--waveform", characterise.waveform, "the input edge, [models] waveform of this file")
      ->capture_default_str();
  chr->add_option("--add-transition", characterise.add_transitions,
                  "an input transition added to the kit's index, ns (repeat for more)");
  chr->add_option("--add-load", characterise.add_loads, "a load added to the kit's index, pF (repeat for more)");
  chr->add_flag("--kit-cells", characterise.kit_cells,
                "the cells are the kit's: function and pins from its Liberty and CDL, no description of ours");

  EdgeOptions edge;
  auto *edge_command = app.add_subcommand("edge", "the input edge of char: a kit sg13g2_inv_1's output at each corner");
  edge_command->add_option("--out", edge.out, "the [models] table for char and signoff")->required();
  edge_command->add_option("--record", edge.record, "JSON of every edge measured")->required();
  edge_command->add_option("--spec", edge.spec, "specification with the corners")->capture_default_str();
  edge_command->add_option("--run-dir", edge.run_dir, "folder of the ngspice sessions")->capture_default_str();
  edge_command->add_option("--jobs", edge.jobs, "ngspice sessions at once (default: the core count)")->check(one_or_more);

  std::string liberty_file;
  double specify_transition = 0, specify_load = 0;
  auto *verilog = app.add_subcommand("verilog", "Verilog model with specify delays from the cell's Liberty");
  verilog->add_option("--cell", cell_name)->required();
  verilog->add_option("--lib", liberty_file, "Liberty that holds the cell")->required();
  verilog->add_option("--out", out)->required();
  auto *transition_option = verilog->add_option("--transition", specify_transition,
                                                "input transition of the delays, ns (default: the second index point)");
  auto *load_option =
      verilog->add_option("--load", specify_load, "output load of the delays, pF (default: the second index point)");

  DatasheetOptions datasheet;
  auto *sheet = app.add_subcommand("datasheet", "datasheet of a cell from its description, LEF, Liberty and char records");
  sheet->add_option("--cell", datasheet.cell)->required();
  sheet->add_option("--lib", datasheet.libs, "Liberty of each corner, with char's record beside it")->required();
  sheet->add_option("--lef", datasheet.lef, "LEF of the cell")->required();
  sheet->add_option("--picture", datasheet.picture, "layout picture, relative to the datasheet")->required();
  sheet->add_option("--out", out)->required();
  sheet->add_option("--spec", datasheet.spec, "specification with the corners");

  try {
    app.parse(argc, argv);
  } catch (const CLI::ParseError &e) {
    return app.exit(e);
  }

  try {
    for (auto *command : app.get_subcommands())
      for (const char *flag : {"--out", "--dump", "--out-dir"}) {
        const auto *option = command->get_option_no_throw(flag);
        if (option && option->count() && option->as<std::string>().empty())
          throw Error(command->get_name() + " " + flag + " is empty");
      }

    auto kit_root = [&] {
      if (paths.pdk_root.empty()) throw Error("no PDK root: set PDK_ROOT or pass --pdk-root");
      return (fs::path(paths.pdk_root) / paths.kit).string();
    };
    // the kit, its device limits and the cells folder of a command that simulates a netlist
    auto place_kit = [&](auto &options) {
      options.kit_root = kit_root();
      options.devices = paths.devices.empty() ? kit_device_table(options.kit_root) : paths.devices;
      options.cells_dir = paths.cells;
    };

    if (size->parsed()) {
      sizing.kit_root = kit_root();
      return run_size(sizing, std::cout, std::cerr);
    }
    if (edge_command->parsed()) {
      edge.kit_root = kit_root();
      return run_edge(edge, std::cout);
    }
    if (chr->parsed()) {
      place_kit(characterise);
      return run_char(characterise, std::cout, std::cerr);
    }
    if (fault->parsed()) {
      place_kit(faults);
      return run_faults(faults, std::cout, std::cerr);
    }
    if (bridge->parsed()) {
      place_kit(bridging.checker);
      bridging.ohms_given = bridge_ohms->count() > 0;
      return run_bridge(bridging, std::cout, std::cerr);
    }
    if (qcrit_command->parsed()) {
      place_kit(qcrit);
      qcrit.charge_given = qcrit_charge->count() > 0;
      if (!qcrit_netlist->count()) qcrit.netlist = "build/extracted/" + qcrit.cell + ".spice";
      return run_qcrit(qcrit, std::cout, std::cerr);
    }
    if (measure_command->parsed()) {
      place_kit(measuring);
      if (!measure_netlist->count()) measuring.netlist = "build/extracted/" + measuring.cell + ".spice";
      if (!measure_lef->count()) measuring.lef = "build/lef/" + measuring.cell + ".lef";
      if (measure_load_option->count()) measuring.load_ff = measure_load;
      return run_measure(measuring, std::cout, std::cerr);
    }
    if (compose_command->parsed()) {
      if (compose.liberty.empty() || compose.lef.empty()) compose.kit_root = kit_root();
      compose.cells_dir = paths.cells;
      return run_compose(compose, std::cout, std::cerr);
    }
    if (qcrit_doc_command->parsed()) {
      write_file_atomic(out, qcrit_doc(qcrit_runs, spacing_records));
      return 0;
    }
    if (report_command->parsed()) {
      write_file_atomic(report.out, comparison_report(report));
      return 0;
    }
    if (bridge_doc->parsed()) {
      write_file_atomic(out, bridging_doc(bridge_runs, bridge_fixture));
      return 0;
    }
    if (fault_doc->parsed()) {
      write_faults_doc(faults_doc);
      return 0;
    }
    if (bench->parsed()) {
      place_kit(window);
      return run_window(window, std::cout, std::cerr);
    }
    if (path->parsed()) {
      place_kit(pathsim);
      return run_pathsim(pathsim, std::cout, std::cerr);
    }
    if (verilog->parsed()) {
      auto description = Description::from_toml((fs::path(paths.cells) / cell_name / (cell_name + ".toml")).string());
      if (description.name != cell_name) throw Error("description of " + cell_name + " names cell " + description.name);
      std::optional<double> transition, load;
      if (transition_option->count()) transition = specify_transition;
      if (load_option->count()) load = specify_load;
      write_file_atomic(out, write_verilog(description, read_liberty(liberty_file), transition, load,
                                           "hrcells verilog from " + liberty_file));
      return 0;
    }
    if (sheet->parsed()) {
      datasheet.cells_dir = paths.cells;
      datasheet.out = out;
      return run_datasheet(datasheet);
    }
    Kit kit = load_kit(paths);
    if (gds->parsed()) {
      auto built = build_cell(paths, kit, cell_name);
      const auto bytes = gds_stream({&built.cell}, kit.layers, "hr_cells");
      StagedFiles files;
      files.stage(out, std::string(bytes.begin(), bytes.end()));
      if (gds->get_option("--dump")->count()) files.stage(dump, dump_cell(built.cell, kit.layers).dump(1) + "\n");
      files.commit();
    } else if (spacing->parsed()) {
      auto built = build_cell(paths, kit, cell_name);
      auto study = diffusion_spacing(built.cell, built.description.port_names());
      write_file_atomic(out, spacing_record(study, "hrcells spacing --cell " + cell_name + " --out " + out).dump(1) + "\n");
      print_spacing(study, std::cout);
    } else if (lef->parsed()) {
      auto built = build_cell(paths, kit, cell_name);
      write_file_atomic(out, lef_library(lef_macro(built.cell, built.description, built.schematic, kit.row.site)));
    } else if (cases->parsed()) {
      auto list = rule_cases(kit.rules);
      nlohmann::json index = nlohmann::json::array();
      StagedFiles files;
      for (const auto &c : list) {
        Coord figure = measure(c);
        if ((figure == c.value) != c.legal)
          throw Error("rule case " + c.name + " measures " + std::to_string(figure) + " against " +
                      std::to_string(c.value));
        nlohmann::json entry = {{"name", c.name}, {"rule", c.rule},       {"kind", c.kind},
                                {"layers", c.layers}, {"legal", c.legal}, {"gds", c.name + ".gds"},
                                {"dump", c.name + ".json"}};
        entry[c.kind == "area" ? "value_nm2" : "value_nm"] = c.value;
        index.push_back(entry);
        files.stage((fs::path(out) / (c.name + ".json")).string(), dump_cell(c.cell, kit.layers).dump(1) + "\n");
        const auto bytes = gds_stream({&c.cell}, kit.layers, "hr_rulecases");
        files.stage((fs::path(out) / (c.name + ".gds")).string(), std::string(bytes.begin(), bytes.end()));
      }
      files.stage((fs::path(out) / "cases.json").string(), index.dump(1) + "\n");
      files.commit();
    }
  } catch (const std::exception &e) {
    std::cerr << "hrcells: error: " << e.what() << "\n";
    return 1;
  }
  return 0;
}
