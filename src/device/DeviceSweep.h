// Id-Vgs sweeps of the kit's transistor models at the sizes the cells use:
// one deck per model (all its sizes side by side), one nested DC sweep
// (V_gs inner, |V_ds| outer) per temperature, all in one ngspice session.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "device/DeviceExtractor.h"
#include "sim/WrdataReader.h"

namespace js {

struct DeviceSize {
  std::string model;                 // sky130_fd_pr__nfet_01v8
  double w = 0, l = 0;               // metres
  std::vector<std::string> usedBy;   // cells with a transistor of this size (empty: comparison only)
  bool isPmos() const;
  std::string label() const;         // nfet_01v8 W=0.42 L=0.15
};

struct DeviceGrid {
  std::vector<double> temps{-40, 0, 25, 85, 125};   // degC
  double vgsStep = 0.005, vgsStop = 1.8;            // V
  double vdsStart = 0.05, vdsStep = 0.05, vdsStop = 1.8;
  size_t vgsPoints() const;
  size_t vdsPoints() const;
  double vds(size_t i) const { return vdsStart + vdsStep * double(i); }
  size_t vdsIndex(double vds) const;   // FlowError 1120 if vds is not on the grid
};

// The characteristics of one size at one temperature, one curve per |V_ds|.
struct DeviceCurves {
  std::vector<IvCurve> channel;   // source current
  std::vector<IvCurve> drain;     // drain current (adds junction and GIDL leakage)
};

class DeviceSweep {
public:
  static constexpr const char* resultPrefix = "iv_t";
  // Every (model, W, L) in the cells, in first-seen order, and the same
  // sizes again for each model in `alsoAt` keyed by the model they shadow
  // (pfet_01v8 at the pfet_01v8_hvt sizes).
  static std::vector<DeviceSize> sizesInCells(
      const std::string& netlistPath, const std::vector<std::string>& cells,
      const std::map<std::string, std::string>& alsoAt);
  static std::string writeDeck(const std::string& model, const std::vector<DeviceSize>& sizes,
                               const DeviceGrid& grid, const std::string& modelLib,
                               const std::string& process = "tt");
  static std::vector<std::string> resultFiles(const DeviceGrid& grid);
  static std::string resultFile(double temp);
  // curves[size index] from one temperature's result file.  FlowError 1120
  // if the table does not hold the grid the deck asked for.
  static std::vector<DeviceCurves> read(const WrdataTable& table, const std::vector<DeviceSize>& sizes,
                                        const DeviceGrid& grid, const std::string& nameForErrors);
};

}  // namespace js
