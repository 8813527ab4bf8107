#include "app/Characteriser.h"

#include <cstdlib>
#include <filesystem>
#include <unistd.h>

#include "cell/FunctionExtractor.h"
#include "deck/FunctionDeck.h"
#include "extract/LayoutExtractor.h"
#include "liberty/KitLibrary.h"
#include "measure/WrdataReader.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

std::string FlowPaths::netlist() const {
  if (!netlistFile.empty()) return netlistFile;
  return pdkRoot + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}
std::string FlowPaths::modelDir() const { return pdkRoot + "/sky130A/libs.tech/combined"; }
std::string FlowPaths::modelLib() const { return modelDir() + "/sky130.lib.spice"; }
std::string FlowPaths::kitLiberty(const std::string& kitCorner) const {
  return kitLibertyPath(pdkRoot, kitCorner);
}

FlowPaths FlowPaths::fromEnvironment(const std::string& cacheDir) {
  FlowPaths p;
  const char* env = std::getenv("PDK_ROOT");
  p.pdkRoot = (env && *env) ? env : "/opt/pdk";
  p.cacheDir = cacheDir;
  if (!fileExists(p.pdkRoot + "/sky130A"))
    throw FlowError(901, "PDK_ROOT=" + p.pdkRoot, "no sky130A process kit there (set PDK_ROOT)");
  if (!fileExists(p.modelLib())) throw FlowError(901, p.modelLib(), "model library missing");
  return p;
}

size_t CharacterisationResult::failedRows() const {
  size_t n = 0;
  for (const auto& r : rows)
    if (r.status != "ok") ++n;
  return n;
}

Characteriser::Characteriser(FlowPaths paths) : paths_(std::move(paths)) {
  modelIdentity_ = RunCache::modelIdentity(paths_.modelDir());
}

CellModel Characteriser::cellModel(const std::string& cellName) {
  Subckt netlist = NetlistReader::readCell(paths_.netlist(), cellName);
  LayoutExtractor::collapseSubnodes(netlist);  // a --netlist extracted with extresist
  CellModel cell = makeCellModel(netlist);
  RunCache cache(paths_.cacheDir, modelIdentity_);
  std::string deckText = FunctionDeck::write(cell, paths_.modelLib());
  bool hit = false;
  double seconds = 0;
  std::string dir = cache.runOrReuse(deckText, {FunctionDeck::resultFile}, cellName + " function deck",
                                     hit, seconds);
  SettledOutputs settled =
      FunctionDeck::read(cell, WrdataTable::read(dir + "/" + FunctionDeck::resultFile));
  FunctionExtractor::classify(cell, settled);
  return cell;
}

CellModel Characteriser::modelFor(const std::string& cellName, const Corner& corner) {
  if (corner.netlist != "extracted" && corner.netlist != "extracted-rc") return cellModel(cellName);
  if (!paths_.netlistFile.empty())
    throw FlowError(2110, corner.sourcePath, "netlist = " + corner.netlist + " and --netlist " + paths_.netlistFile + " both given");
  // Functions and arcs from the kit's netlist: LVS has shown the layout is
  // that circuit, and in the function deck's simultaneous input edges the
  // extracted latch's slower enable loses the race to D (a hold violation,
  // not its logic).
  CellModel cell = cellModel(cellName);
  // One folder per run: make -j extracts the same cell for several corners at once.
  makeDirs(paths_.cacheDir + "/extracted");
  std::string dir = paths_.cacheDir + "/extracted/" + cellName + ".XXXXXX";
  if (!::mkdtemp(dir.data())) throw FlowError(2111, dir, "cannot create the extraction folder");
  Extraction ex = LayoutExtractor(paths_.pdkRoot).extract(cellName, dir, corner.netlist == "extracted-rc");
  cell.netlist = NetlistReader::readCell(ex.netlistPath, cellName);
  LayoutExtractor::collapseSubnodes(cell.netlist);
  std::filesystem::remove_all(dir);
  return cell;
}

void Characteriser::kitGrid(const std::string& kitLiberty, const CellModel& cell, CharGrid& grid,
                            Thresholds& th) {
  kitGrid(KitLibrary::read(kitLiberty), cell, grid, th);
}

void Characteriser::kitGrid(const KitLibrary& kit, const CellModel& cell, CharGrid& grid, Thresholds& th) {
  const std::string& kitLiberty = kit.path();
  auto pct = [&](const char* name) {
    std::string v = kit.headerValue(name);
    if (v.empty()) throw FlowError(902, kitLiberty, std::string("header has no ") + name);
    return std::atof(v.c_str()) / 100.0;
  };
  th.inputRise = pct("input_threshold_pct_rise");
  th.inputFall = pct("input_threshold_pct_fall");
  th.outputRise = pct("output_threshold_pct_rise");
  th.outputFall = pct("output_threshold_pct_fall");
  th.slewLower = pct("slew_lower_threshold_pct_rise");
  th.slewUpper = pct("slew_upper_threshold_pct_rise");
  th.slewDerate = std::atof(kit.headerValue("slew_derate_from_library").c_str());
  if (th.inputRise != th.inputFall || th.outputRise != th.outputFall ||
      th.slewLower != pct("slew_lower_threshold_pct_fall") ||
      th.slewUpper != pct("slew_upper_threshold_pct_fall") || th.slewDerate <= 0)
    throw FlowError(902, kitLiberty, "rise and fall thresholds differ; the decks assume one set");
  if (!kit.hasCell(cell.name)) throw FlowError(903, kitLiberty, "kit has no cell " + cell.name);
  if (cell.arcs.empty()) throw FlowError(904, cell.name, "no arcs");
  IndexGrid g = kit.delayGrid(cell.name, cell.arcs.front().pin, cell.arcs.front().relatedPin);
  grid.slews = g.inputNetTransition;
  grid.loads = g.totalOutputNetCapacitance;
  if (grid.slews.empty() || grid.loads.empty())
    throw FlowError(904, kitLiberty, "no index grid for " + cell.name);
}

CharacterisationResult Characteriser::characterise(const std::string& cellName, const Corner& corner) {
  CharacterisationResult result;
  result.cell = modelFor(cellName, corner);
  CharGrid grid;
  Thresholds th;
  kitGrid(paths_.kitLiberty(corner.kitCorner), result.cell, grid, th);
  grid = corner.scaleGrid(grid);  // far from the kit (e.g. 0.60 V) the axes are stretched
  result.deck = DeckWriter::write(result.cell, corner, grid, th, paths_.modelLib());
  RunCache cache(paths_.cacheDir, modelIdentity_);
  std::string dir = cache.runOrReuse(result.deck.text, Deck::outputFiles(),
                                     cellName + " at " + corner.name, result.timingCacheHit,
                                     result.ngspiceSeconds);
  result.rows = MeasurementSet::fromRunDir(result.deck, dir);
  return result;
}

}  // namespace js

namespace js {

std::vector<ConstraintRow> Characteriser::constraints(const std::string& cellName, const Corner& corner,
                                                      bool& cacheHit) {
  CellModel cell = modelFor(cellName, corner);
  const OutputFunction* latchOut = nullptr;
  for (const auto& f : cell.functions)
    if (f.latch) latchOut = &f;
  if (!latchOut) throw FlowError(905, cellName, "not a latch: it has no setup or hold to measure");
  std::string kitPath = paths_.kitLiberty(corner.kitCorner);
  CharGrid delayGrid;
  Thresholds th;
  KitLibrary kit = KitLibrary::read(kitPath);
  kitGrid(kit, cell, delayGrid, th);
  KitTable t;
  std::string timingType = ConstraintDeck::specs(*latchOut->latch).front().timingType;
  if (!kit.table(cellName, latchOut->latch->dataIn, latchOut->latch->enablePin, timingType, "rise_constraint", t))
    throw FlowError(906, kitPath, "no " + timingType + " table for " + cellName + " to take the grid from");
  ConstraintGrid grid{t.index1, t.index2};
  // The output load during the constraint runs: the smallest of the cell's delay grid.
  double load = delayGrid.loads.front();
  ConstraintDeckText deck = ConstraintDeck::write(cell, corner, grid, th, load, paths_.modelLib());
  RunCache cache(paths_.cacheDir, modelIdentity_);
  double seconds = 0;
  std::string dir = cache.runOrReuse(deck.text, {ConstraintDeckText::resultFile, ConstraintDeckText::widthFile},
                                     cellName + " constraints at " + corner.name, cacheHit, seconds);
  return ConstraintDeck::read(cell, corner, grid, th, deck,
                              WrdataTable::read(dir + "/" + ConstraintDeckText::resultFile),
                              WrdataTable::read(dir + "/" + ConstraintDeckText::widthFile));
}

}  // namespace js
