// The voltage-temperature model of a cell (issue 22, docs/vt-model.md).
//
// Per arc and output edge a chain of stages is simulated with the device law
// of "β-ratio modulation for UDVS" (fit/StageModel.h), the input being the real ramp; the device
// laws and each chain's widths and capacitances are fitted to the cell's
// own tables at the fit points of its plan (corners/lab-vt.plan).  What the
// simulation leaves is corrected per arc, table and index entry by the
// spline of the residual over (ln VDD, T) through the fit points.
//
// The index entries are the kit's, scaled per fit point by the cell's own
// speed there (fit/SlewReference.h): an entry is the same ramp relative to
// the cell over the whole plane.  At a query the input slew is placed on
// that relative axis (and clamped to it: beyond its ends the residual is
// held, the simulation carries the ramp).
//
// Four designs are kept side by side: the simulation alone, the simulation
// corrected, the correction blended with the tables between slew entries,
// and the table interpolation alone (the same splines over the measured
// values, no physics).  `joulescale vt-model` chooses one per cell on the
// plan's selection points and records it in the model file; the held-out
// points (the test set) judge that one and choose nothing.
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "corner/Thresholds.h"
#include "fit/CubicSpline.h"
#include "fit/SlewReference.h"
#include "fit/StageFit.h"
#include "fit/StageModel.h"

namespace js {

enum class VtDesign { Stage, StageCorrected, StageBlended, Interpolated };
// stage | stage+correction | stage+correction+blend | interpolation
const char* designName(VtDesign d);
const std::vector<VtDesign>& allDesigns();
// The design of a name designName() gives; false for any other text.
bool designNamed(const std::string& name, VtDesign& design);

struct VtTable {
  std::string pin, relatedPin, timingType, timingSense, when, table;
  bool outputRises = false;
  size_t chain = 0;      // the stage chain of this arc and output edge
  size_t partner = 0;    // a delay table's transition table of the same edge (itself for a transition)
  bool isDelay() const { return table == "cell_rise" || table == "cell_fall"; }
  std::string key() const;   // "A->Y cell_fall" (+ " when ...")
  // Per fit point (j * fitVdds.size() + i): the kit-index entries, slew-major;
  // empty where the table is not complete (a point that did not switch is
  // never given a value; it is listed in `excluded`).
  std::vector<std::vector<double>> measured, stage;
  std::vector<std::string> excluded;
};

// Pin capacitance and leakage over the plane (not judged by the proof):
// the same ragged spline over (ln VDD, T) of the fit points' values (leakage: of ln P).
struct VtSideModel {
  std::string kind;   // rise_capacitance | fall_capacitance | leakage_power
  std::string pin, when;
  std::vector<double> values;   // per fit point, NaN where not measured
};

struct VtPrediction {
  bool ok = false;          // false: the stage did not switch at the query
  bool corrected = false;   // the residual spline reached the query (else: the stage alone)
  bool interpolated = false;   // blended design where the chain does not switch: the interpolation design's value
  double value = 0;
};

struct VtCellModel {
  std::string cell, plan, kitCorner, process = "tt";
  std::vector<double> fitVdds, fitTemps, selectVdds, selectTemps, heldOutVdds, heldOutTemps;
  std::vector<double> kitSlews, kitLoads;   // the kit's index (slew x the scale at each point)
  // The design chosen on the selection points (VtModelReport::chooseDesign);
  // none in a model that `joulescale vt-model --fit-only` wrote: it writes no Liberty.
  std::optional<VtDesign> design;
  Thresholds th;
  SlewReference slewRef;
  DeviceLaw nmos, pmos;                     // fitted to the tables
  DeviceLaw nmosSweep, pmosSweep;           // fitted to the device sweeps (the start)
  FitSummary nmosSweepFit, pmosSweepFit, stageFit;
  std::vector<StageChain> chains;
  std::vector<VtTable> tables;
  std::vector<VtSideModel> side;
  std::string cellModelText;                // the characterise sidecar (CellModelFile)

  // How far (degC) the residual spline may continue past the fit
  // temperatures that reach a query (at the lowest VDDs the coldest ones do
  // not switch): linearly, from the end value and slope.
  static constexpr double kTemperatureReach = SlewReference::kTemperatureReach;
  static double inverseTemperature(double tempC);   // -1000/T in 1/K: the residual spline's temperature axis
  size_t pointIndex(size_t i, size_t j) const { return j * fitVdds.size() + i; }
  // The fit point at (vdd, temp) (each within 1e-6 V or degC), or false when it is not one.
  bool fitPointAt(double vdd, double temp, size_t& point) const;
  const VtTable* find(const std::string& relatedPin, const std::string& pin, const std::string& table) const;
  VtPrediction predict(const VtTable& t, double vdd, double temp, double slew, double load, VtDesign design) const;
  // Delay and transition of one edge together (many queries at one (VDD, T): VtEdgeModel).
  void predictEdge(const VtTable& delay, double vdd, double temp, double slew, double load, VtDesign design,
                   VtPrediction& d, VtPrediction& tr) const;
  double sideAt(const VtSideModel& s, double vdd, double temp) const;   // NaN outside the measured points
  double slewScaleAt(double vdd, double temp) const { return slewRef.scaleAt(vdd, temp); }
  bool extrapolated(double vdd, double temp) const;
  std::string rangeNote(double vdd, double temp) const;   // "" or ", EXTRAPOLATED (...)"
  size_t parameterCount() const;   // fitted numbers of the physical part
  // Recomputes `stage` at every complete fit entry (after a fit or a read).
  void simulateFitEntries(unsigned jobs);
};

// One arc's edge at one (VDD, T): what every query there shares, worked out
// once: the slew scale, the residual spline's weights over the fit points and
// (blended design) the stage simulated at the index entries, as first asked.
// Holds references to the model; not for use by two threads at once.
class VtEdgeModel {
public:
  VtEdgeModel(const VtCellModel& m, const VtTable& delay, double vdd, double temp);
  void predict(double slew, double load, VtDesign design, VtPrediction& d, VtPrediction& tr) const;

private:
  const VtCellModel& m_;
  const VtTable& delay_;
  const VtTable& trans_;
  double vdd_, temp_, scale_ = 0;
  bool covered_ = false;
  // Residual weights over the fit points: [0] where the measured tables are
  // complete (interpolation), [1] where the stage's are too; empty: none reaches.
  std::vector<double> wPoint_[2];
  CubicSpline slewSpline_, loadSpline_;   // over the index's ln slew, ln load
  mutable std::vector<StageResult> entry_;   // the stage at each index entry, once simulated
  mutable std::vector<bool> simulated_;
  const StageResult& entryStage(size_t p, size_t q) const;
  // Delay residual (share of the transition) and ln transition residual of entry e.
  void residual(size_t e, bool stageForm, double& rd, double& rt) const;
};

class VtModelFile {
public:
  static std::string toText(const VtCellModel& m);
  static VtCellModel parse(const std::string& text, const std::string& where);   // FlowError naming file:line
  static VtCellModel read(const std::string& path);                               // FlowError when unreadable
};

}  // namespace js
