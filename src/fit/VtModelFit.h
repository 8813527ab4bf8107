// Builds a cell's V/T model (fit/VtModel.h) from its plan's measurements:
// the device laws from the device sweeps (the starting values), the stage
// chains and device laws fitted to the cell's own tables, then the fit
// entries simulated for the residual spline.
#pragma once
#include <functional>
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/VtPlan.h"
#include "fit/VtModel.h"
#include "measure/Measurement.h"

namespace js {

struct VtFitInput {
  VtPlan plan;
  SlewReference slewRef;
  std::vector<Measurement> rows;        // every fit point's CSV rows
  CellModel cell;
  std::string cellModelText;
  std::vector<double> kitSlews, kitLoads;
  Thresholds th;
  std::vector<DeviceSample> nmosSweep, pmosSweep;   // per metre of width, the cell's device models
};

class VtModelFit {
public:
  // Positions of n the stage fit samples: every `every`-th and the last
  // (the index axes every third: 0, 3, 6 of the kit's 7; the fit VDDs every
  // second); the residual spline uses all.
  static std::vector<size_t> sampledIndices(size_t n, size_t every);
  static VtCellModel fit(const VtFitInput& in, unsigned jobs, const std::function<void(const std::string&)>& say);
  // The chains of a cell: one per arc and output edge (docs/vt-model.md).
  static std::vector<StageChain> chainsOf(const CellModel& cell);
  // Starting values of a device law for a fit to sweeps.
  static DeviceLaw startLaw(bool pmos, const std::vector<DeviceSample>& sweep);
};

}  // namespace js
