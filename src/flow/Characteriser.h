// The flow for one cell at one corner: netlist -> cell model -> function deck
// -> arcs -> timing deck -> ngspice (cached) -> measurements CSV.
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "deck/ConstraintProcedure.h"
#include "corner/Corner.h"
#include "deck/DeckWriter.h"
#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"
#include "flow/FlowPaths.h"
#include "flow/SlewPart.h"

namespace js {

struct CharacterisationResult {
  CellModel cell;
  Deck deck;
  std::vector<Measurement> rows;
  bool functionCacheHit = false, timingCacheHit = false;
  double ngspiceSeconds = 0.0;
  size_t failedRows() const;
  // <dir>/<cell>.csv and the cell-model sidecar <dir>/<cell>.cell; returns the CSV path.
  // A part of a split session: <dir>/<cell>.part-K-of-N.csv (and .cell).
  std::string write(const std::string& dir, const SlewPart& part = {}) const;
};

// Progress lines of a run ("slew row 3/13, 120/507 points"); empty = silent.
using ProgressSink = std::function<void(const std::string&)>;

class Characteriser {
public:
  explicit Characteriser(FlowPaths paths);
  // Cell model with functions and arcs from SPICE (function deck, cached).
  CellModel cellModel(const std::string& cellName, const ProgressSink& say = {});
  // part: only its slew rows (and leakage if it holds the slowest row).
  CharacterisationResult characterise(const std::string& cellName, const Corner& corner,
                                      const ProgressSink& say = {}, const SlewPart& part = {});
  // The same session on a given grid (the grid choice's dense and probe grids).
  CharacterisationResult characteriseOn(const std::string& cellName, const Corner& corner, const CharGrid& fullGrid,
                                        const ProgressSink& say = {}, const SlewPart& part = {});
  // The grid characterise() measures: the corner's chosen axes for the cell
  // (corner/IndexAxes.h), else the kit grid scaled and refined.
  CharGrid gridFor(const std::string& cellName, const Corner& corner);
  // Setup, hold and min_pulse_width of a latch over the kit's constraint grid.
  // part: only its rows of the related-pin (enable) transition axis; each
  // point's bisection starts afresh, so a part measures what the whole does.
  std::vector<ConstraintRow> constraints(const std::string& cellName, const Corner& corner, bool& cacheHit,
                                         const ProgressSink& say = {}, const SlewPart& part = {});

private:
  // cellModel(cellName), or with the corner's `netlist = extracted` the same
  // functions and arcs on the cell's layout-extracted, LVS-checked subckt.
  CellModel modelFor(const std::string& cellName, const Corner& corner, const ProgressSink& say);
  // The run cache's model identity for a corner's `models`.
  const std::string& identityFor(const std::string& models) const;
  FlowPaths paths_;
  std::string modelIdentity_;
  std::string discreteIdentity_;
};

}  // namespace js
