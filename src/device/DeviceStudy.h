// The device part of issue 6: sweep every transistor size of the cells
// (DeviceSweep, cached runs) and extract per size and temperature S, eta,
// V_T, I_off, I_o (Eq. 1) and kappa, n (Eq. 8/9); per supply voltage too.
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "flow/FlowPaths.h"
#include "device/DeviceSweep.h"
#include "fit/AlphaPowerFit.h"

namespace js {

using MaybeValue = std::optional<double>;   // empty: extraction failed (see failures)

struct DeviceParameters {
  DeviceSize size;
  double temp = 0;
  MaybeValue sLin, sSat;      // V/decade at |Vds| = low and 1.8 V
  MaybeValue eta;             // V/V, low -> 1.8 V
  MaybeValue vt;              // V, max-gm extrapolation at |Vds| = low
  MaybeValue ioff;            // A, channel current at Vgs = 0, |Vds| = 1.8 V
  MaybeValue ioffDrain;       // A, drain current there
  MaybeValue io;              // A/m, Eq. 1: I_d(Vgs = V_T, |Vds| = 1.8 V) / W
  MaybeValue kappa, n, vtAp, fitRms;   // Eq. 8/9 fit at |Vds| = 1.8 V
  std::vector<std::string> failures;   // JS-11xx lines lines
};

struct DeviceVddParameters {
  DeviceSize size;
  double temp = 0, vdd = 0;
  MaybeValue s;               // at |Vds| = vdd
  MaybeValue eta;             // low -> vdd
  MaybeValue ioff, ioffDrain; // at |Vds| = vdd
  MaybeValue io;              // A/m at |Vds| = vdd
  std::vector<std::string> failures;
};

struct DeviceStudyResult {
  DeviceGrid grid;
  std::vector<double> vdds;
  std::vector<DeviceSize> sizes;
  std::vector<std::vector<DeviceCurves>> curves;   // [size][temp]
  std::vector<DeviceParameters> parameters;        // size-major, then temperature
  std::vector<DeviceVddParameters> vddParameters;  // size, temperature, vdd
  size_t decks = 0, cacheHits = 0;
  double ngspiceSeconds = 0;

  const DeviceParameters& find(const std::string& model, double w, double l, double temp) const;
  const DeviceVddParameters& find(const std::string& model, double w, double l, double temp,
                                  double vdd) const;
  const DeviceCurves& curvesOf(const std::string& model, double w, double l, double temp) const;
};

class DeviceStudy {
public:
  static constexpr double kHighVds = 1.8;       // V, the summary row's |Vds|
  static constexpr double kIdFloor = 1e-20;     // A, below this a current is not used
  static constexpr double kFitAboveVt = 0.1;    // V, the Eq. 8 fit starts at V_T + this
  static const std::vector<std::string>& labCells();
  static std::vector<double> defaultVdds();     // 0.1, 0.15, 0.2 .. 1.8 V

  static DeviceStudyResult run(const FlowPaths& paths, const DeviceGrid& grid,
                               const std::vector<double>& vdds, unsigned jobs);
  // Extraction alone, on curves already read (the unit under test).
  static DeviceParameters extract(const DeviceSize& size, double temp, const DeviceCurves& c,
                                  const DeviceGrid& grid);
  static DeviceVddParameters extractAtVdd(const DeviceSize& size, double temp, double vdd,
                                          const DeviceCurves& c, const DeviceGrid& grid);
  // The points of the Eq. 8 fit: |Vds| = 1.8 V, Vgs from V_T + kFitAboveVt up.
  static PowerLawData powerLawData(const DeviceSize& size, const DeviceCurves& c,
                                   const DeviceGrid& grid, double vt);

  static std::string parametersCsv(const std::vector<DeviceParameters>& rows);
  static std::string vddCsv(const std::vector<DeviceVddParameters>& rows);
};

}  // namespace js
