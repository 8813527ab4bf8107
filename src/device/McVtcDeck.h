// Monte Carlo samples of a plain inverting stage (issue 15): one deck per
// sample (decks/mc_vtc.sp) with `.option seed=<seed>` ahead of the model
// library, so sample i draws the same agauss values on every run.  Each deck
// sweeps the stage's VTC at every (temperature, VDD) and the Id-Vgs of its
// NMOS and PMOS fingers (in parallel as in the cell, and one finger alone)
// at a low |V_ds| for V_T.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "device/InvertingStage.h"
#include "device/VtcSweep.h"
#include "sim/WrdataReader.h"

namespace js {

struct McVtcGrid {
  std::vector<double> vdds;
  std::vector<double> temps{-40, 25, 125};
  int steps = 1000;
  double vdsLow = 0.05, vgsStep = 0.005, vgsStop = 1.8;
};

// V_T (max-gm extrapolation) of the four device groups at one temperature.
struct McThresholds {
  double temp = 0;
  double vtnGroup = 0, vtpGroup = 0, vtnOne = 0, vtpOne = 0;   // V, magnitudes
  double vtnTwin = 0;   // a second NMOS finger identical to vtnOne's (zero spread without mismatch)
  std::string failure;   // non-empty: extraction failed (JS-11xx line), values unset
};

struct McVtcSample {
  unsigned seed = 0;
  std::vector<VtcPoint> points;          // temperature-major, then VDD
  std::vector<McThresholds> thresholds;  // one per temperature
  bool hit = false;
  double seconds = 0;
};

class McVtcDeck {
public:
  static constexpr const char* resultFile = "mc_vtc.txt";
  static constexpr const char* ivPrefix = "mc_iv_t";
  static std::string ivFile(double temp);
  static std::vector<std::string> outputFiles(const McVtcGrid& grid);

  // process: a section of combined/sky130.lib.spice (tt_mm for mismatch).
  // FlowError 2200 when the stage is not a plain inverter, 2203 on an empty grid, 2204 when a side input has no level.
  static std::string write(const CellModel& cell, const InvertingStage& stage, const McVtcGrid& grid,
                           const std::string& modelLib, const std::string& process, unsigned seed,
                           int sampleIndex);
  // FlowError 1134-1136 (see VtcSweep::readSweeps), 2206 (Id-Vgs row count) when a table is not the deck's grid.
  static std::vector<VtcPoint> readVtc(const WrdataTable& table, const McVtcGrid& grid, const std::string& name);
  static McThresholds readThresholds(const WrdataTable& table, const McVtcGrid& grid, double temp,
                                     const std::string& name);
};

}  // namespace js
