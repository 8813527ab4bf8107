#include "flow/Characteriser.h"

#include <cstdlib>
#include <filesystem>
#include <unistd.h>
#include <memory>

#include "cell/CellModelFile.h"
#include "cell/FunctionExtractor.h"
#include "deck/FunctionDeck.h"
#include "corner/IndexAxes.h"
#include "extract/LayoutExtractor.h"
#include "liberty/KitLibrary.h"
#include "sim/WrdataReader.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

size_t CharacterisationResult::failedRows() const {
  size_t n = 0;
  for (const auto& r : rows)
    if (r.status != "ok") ++n;
  return n;
}

std::string CharacterisationResult::write(const std::string& dir, const SlewPart& part) const {
  makeDirs(dir);
  std::string csv = dir + "/" + cell.name + (part.whole() ? "" : "." + part.tag()) + ".csv";
  // The sidecar first: a CSV is only ever seen beside the model it was measured from.
  writeFileAtomic(CellModelFile::pathBeside(csv), CellModelFile::toText(cell, MeasurementSet::extrapolatedNote(rows)));
  writeFileAtomic(csv, MeasurementSet::toCsv(rows));
  return csv;
}

namespace {

// Turns the deck's "JS_PROGRESS <kind> iv it i" lines into "what k/n" counts.
ProgressSink rowCounter(const ProgressSink& say, const std::string& what, size_t total, size_t pointsPerRow) {
  if (!say) return {};
  auto done = std::make_shared<size_t>(0);
  return [=](const std::string& line) {
    if (line.rfind("JS_PROGRESS", 0) != 0) {
      say(line);
      return;
    }
    ++*done;
    say(what + " " + std::to_string(*done) + "/" + std::to_string(total) +
        (pointsPerRow ? ", " + std::to_string(*done * pointsPerRow) + "/" + std::to_string(total * pointsPerRow) +
                            " points"
                      : ""));
  };
}

// A cell without outputs (decap, bleeder): the kit gives it no table and no
// grid.  Its input capacitance is measured with one ramp of the kit header's
// default_max_transition; the load axis only sizes the (empty) timing loop.
CharGrid arclessGrid(const KitLibrary& kit) {
  std::string t = kit.headerValue("default_max_transition");
  double slew = std::strtod(t.c_str(), nullptr) * kit.timeUnit();
  if (!(slew > 0)) throw FlowError(3300, kit.path(), "no default_max_transition in the header for a cell without arcs");
  return CharGrid{{slew}, {1e-15}};
}

CharGrid kitGrid(const KitLibrary& kit, const CellModel& cell) {
  return cell.outputs.empty() ? arclessGrid(kit) : kit.cellGrid(cell);
}

}  // namespace

Characteriser::Characteriser(FlowPaths paths) : paths_(std::move(paths)) {
  modelIdentity_ = RunCache::modelIdentity(paths_.modelDir());
  // Read now, not on first use: threads may share one Characteriser.
  if (fileExists(paths_.modelLibFor("discrete")))
    discreteIdentity_ = RunCache::modelIdentity(paths_.modelDirFor("discrete"));
}

CellModel Characteriser::cellModel(const std::string& cellName, const ProgressSink& say) {
  Subckt netlist = NetlistReader::readCell(paths_.netlist(), cellName);
  LayoutExtractor::collapseSubnodes(netlist);  // a --netlist extracted with extresist
  CellModel cell = makeCellModel(netlist);
  RunCache cache(paths_.cacheDir, modelIdentity_);
  std::string deckText = FunctionDeck::write(cell, paths_.modelLib());
  bool hit = false;
  double seconds = 0;
  std::string dir = cache.runOrReuse(deckText, {FunctionDeck::resultFile}, cellName + " function deck",
                                     hit, seconds, say);
  if (say) say(cellName + ": function and arcs " + (hit ? "from cache" : "simulated"));
  SettledOutputs settled =
      FunctionDeck::read(cell, WrdataTable::read(dir + "/" + FunctionDeck::resultFile));
  FunctionExtractor::classify(cell, settled);
  return cell;
}

CellModel Characteriser::modelFor(const std::string& cellName, const Corner& corner, const ProgressSink& say) {
  if (corner.netlist != "extracted" && corner.netlist != "extracted-rc") return cellModel(cellName, say);
  if (!paths_.netlistFile.empty())
    throw FlowError(910, corner.sourcePath,
                    "netlist = " + corner.netlist + " and --netlist " + paths_.netlistFile + " both given");
  // Functions and arcs from the kit's netlist: LVS has shown the layout is
  // that circuit, and in the function deck's simultaneous input edges the
  // extracted latch's slower enable loses the race to D (a hold violation,
  // not its logic).
  CellModel cell = cellModel(cellName, say);
  // One folder per run: make -j extracts the same cell for several corners at once.
  makeDirs(paths_.cacheDir + "/extracted");
  std::string dir = paths_.cacheDir + "/extracted/" + cellName + ".XXXXXX";
  if (!::mkdtemp(dir.data())) throw FlowError(911, dir, "cannot create the extraction folder");
  if (say) say(cellName + ": extracting the layout (Magic, Netgen LVS)");
  LayoutExtractor extractor(paths_.pdkRoot);
  Extraction ex = extractor.extract(cellName, dir, corner.netlist == "extracted-rc");
  cell.netlist = NetlistReader::readCell(ex.netlistPath, cellName);
  LayoutExtractor::collapseSubnodes(cell.netlist);
  // The run folder is removed below and differs per run: name the layout, so
  // that the parts of one cell (make's --part K/N sessions) write the same cell model.
  cell.netlist.sourcePath = extractor.magPath(cellName) + " (" + corner.netlist + ")";
  std::filesystem::remove_all(dir);
  return cell;
}

const std::string& Characteriser::identityFor(const std::string& models) const {
  if (models != "discrete") return modelIdentity_;
  if (discreteIdentity_.empty())
    throw FlowError(3201, paths_.modelLibFor(models), "models = discrete, but the kit has no such model library");
  return discreteIdentity_;
}

CharacterisationResult Characteriser::characterise(const std::string& cellName, const Corner& corner,
                                                  const ProgressSink& say, const SlewPart& part) {
  CellModel cell = cellModel(cellName);   // the grid needs only names and arcs (function deck, cached)
  KitLibrary kit = KitLibrary::read(paths_.kitLiberty(corner.kitCorner));
  // Chosen axes, else the kit grid (far from the kit, e.g. 0.60 V, stretched).
  return characteriseOn(cellName, corner, IndexAxes::gridFor(corner, cell.name, kitGrid(kit, cell)), say, part);
}

CharGrid Characteriser::gridFor(const std::string& cellName, const Corner& corner) {
  CellModel cell = cellModel(cellName);
  KitLibrary kit = KitLibrary::read(paths_.kitLiberty(corner.kitCorner));
  return IndexAxes::gridFor(corner, cell.name, kitGrid(kit, cell));
}

CharacterisationResult Characteriser::characteriseOn(const std::string& cellName, const Corner& corner,
                                                     const CharGrid& fullGrid, const ProgressSink& say,
                                                     const SlewPart& part) {
  CharacterisationResult result;
  result.cell = modelFor(cellName, corner, say);
  KitLibrary kit = KitLibrary::read(paths_.kitLiberty(corner.kitCorner));
  Thresholds th = kit.thresholds();
  CharGrid grid = part.subGrid(fullGrid);
  result.deck = DeckWriter::write(result.cell, corner, grid, th, paths_.modelLibFor(corner.models),
                                  part.holdsLeakage(fullGrid.slews.size()));
  RunCache cache(paths_.cacheDir, identityFor(corner.models));
  std::string dir = cache.runOrReuse(result.deck.text, Deck::outputFiles(),
                                     cellName + " at " + corner.name, result.timingCacheHit,
                                     result.ngspiceSeconds,
                                     rowCounter(say, cellName + ": slew row",
                                                corner.supplyPoints().size() * corner.temps.size() * grid.slews.size(),
                                                result.deck.kinds.size() * grid.loads.size()));
  result.rows = DeckWriter::read(result.deck, dir);
  return result;
}

}  // namespace js

namespace js {

std::vector<ConstraintRow> Characteriser::constraints(const std::string& cellName, const Corner& corner,
                                                      bool& cacheHit, const ProgressSink& say,
                                                      const SlewPart& part) {
  CellModel cell = modelFor(cellName, corner, say);
  const OutputFunction* latchOut = nullptr;
  for (const auto& f : cell.functions)
    if (f.latch) latchOut = &f;
  if (!latchOut) throw FlowError(905, cellName, "not a latch: it has no setup or hold to measure");
  std::string kitPath = paths_.kitLiberty(corner.kitCorner);
  KitLibrary kit = KitLibrary::read(kitPath);
  Thresholds th = kit.thresholds();
  CharGrid delayGrid = kit.cellGrid(cell);
  KitTable t;
  std::string timingType = ConstraintProcedure::specs(*latchOut->latch).front().timingType;
  if (!kit.table(cellName, latchOut->latch->dataIn, latchOut->latch->enablePin, timingType, "rise_constraint", t))
    throw FlowError(906, kitPath, "no " + timingType + " table for " + cellName + " to take the grid from");
  ConstraintGrid grid{{}, t.index2};
  for (size_t ir : part.rows(t.index1.size())) grid.relatedPinTransition.push_back(t.index1[ir]);
  // The output load during the constraint runs: the smallest of the cell's delay grid.
  double load = delayGrid.loads.front();
  ConstraintDeckText deck =
      ConstraintProcedure::write(cell, corner, grid, th, load, paths_.modelLibFor(corner.models));
  RunCache cache(paths_.cacheDir, identityFor(corner.models));
  double seconds = 0;
  std::string dir = cache.runOrReuse(deck.text, {ConstraintDeckText::resultFile, ConstraintDeckText::widthFile},
                                     cellName + " constraints at " + corner.name, cacheHit, seconds,
                                     rowCounter(say, cellName + ": constraint row",
                                                corner.vdds.size() * corner.temps.size() * grid.relatedPinTransition.size(),
                                                0));
  return ConstraintProcedure::read(cell, corner, grid, th, deck,
                              WrdataTable::read(dir + "/" + ConstraintDeckText::resultFile),
                              WrdataTable::read(dir + "/" + ConstraintDeckText::widthFile));
}

}  // namespace js
