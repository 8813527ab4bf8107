// The flow for one cell at one corner: netlist -> cell model -> function deck
// -> arcs -> timing deck -> ngspice (cached) -> measurements CSV.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "deck/ConstraintDeck.h"
#include "deck/Corner.h"
#include "deck/DeckWriter.h"
#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"

namespace js {

struct FlowPaths {
  std::string pdkRoot;     // $PDK_ROOT or /opt/pdk
  std::string cacheDir;    // run cache
  std::string netlistFile; // "" = the kit's; else another netlist (a study copy, a planted fault)
  std::string netlist() const;    // sky130_fd_sc_hd.spice
  std::string modelLib() const;   // combined/sky130.lib.spice
  std::string modelDir() const;   // combined/
  std::string kitLiberty(const std::string& kitCorner) const;
  // PDK_ROOT from the environment; FlowError 901 if sky130A is not there.
  static FlowPaths fromEnvironment(const std::string& cacheDir);
};

struct CharacterisationResult {
  CellModel cell;
  Deck deck;
  std::vector<Measurement> rows;
  bool functionCacheHit = false, timingCacheHit = false;
  double ngspiceSeconds = 0.0;
  size_t failedRows() const;
};

class Characteriser {
public:
  explicit Characteriser(FlowPaths paths);
  // Cell model with functions and arcs from SPICE (function deck, cached).
  CellModel cellModel(const std::string& cellName);
  CharacterisationResult characterise(const std::string& cellName, const Corner& corner);
  // Setup, hold and min_pulse_width of a latch over the kit's constraint grid.
  std::vector<ConstraintRow> constraints(const std::string& cellName, const Corner& corner, bool& cacheHit);
  // Reads the slew/load grid and thresholds from the kit's Liberty.
  static void kitGrid(const std::string& kitLiberty, const CellModel& cell, CharGrid& grid,
                      Thresholds& thresholds);
  // The same from a kit Liberty already read.
  static void kitGrid(const KitLibrary& kit, const CellModel& cell, CharGrid& grid, Thresholds& thresholds);

private:
  // cellModel(cellName), or with the corner's `netlist = extracted` the same
  // functions and arcs on the cell's layout-extracted, LVS-checked subckt.
  CellModel modelFor(const std::string& cellName, const Corner& corner);
  FlowPaths paths_;
  std::string modelIdentity_;
};

}  // namespace js
