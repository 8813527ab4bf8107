// The voltage-temperature model of a cell (issue 13, docs/vt-model.md).
// Per arc and table (cell_rise, cell_fall, rise_transition,
// fall_transition) a value over (VDD, T, input slew, load):
//
//   y = tau_d (p0 + p1 C) + p2 tau_o + slew (p3 + p4 sigma)
//       + p5 sqrt(slew tau_d (1 + C)) + p6 tau_o C
//       + V (p7 tau_d C + p8 tau_d + p9 slew)
//
//   tau_d = V / I_d(V, T, dV)   tau_o = V / I_o(V, T, dV)     (s per fF)
//   sigma = v_M(V, T, dV) - 1/2, signed so that it delays the output
//
// I_d is the on-current (OnCurrentModel: Eq. 1 below threshold, Eq. 9
// above, the stated bridge) of the device that drives the output edge
// (NMOS for a falling output, the hvt PMOS for a rising one), I_o the
// other one; v_M the switching point where the two currents balance
// (Eq. 4 below threshold and Eq. 9 above are its limits).  Shared across
// arcs: the two devices' parameters.  Per arc and table: dV (a threshold
// shift, scanned) and p0..p9 (linear least squares on relative error).
// C in fF, slew in s.
#pragma once
#include <string>
#include <vector>

#include "fit/OnCurrentModel.h"

namespace js {

// One measured (or direct) value.
struct VtSample {
  double vdd = 0, temp = 0, slew = 0, load = 0;   // V, degC, s, F
  double value = 0;                                // s
};

struct VtArcModel {
  std::string pin, relatedPin, timingType, timingSense, when, table;
  bool outputRises = false, inputRises = false;
  double shift = 0;                     // dV, V
  std::vector<double> p;                // kBasis coefficients
  // Fit summary.
  size_t points = 0;
  double rmsError = 0, worstError = 0;  // relative, over fitted points
  std::vector<std::string> excluded;    // points that did not switch: "0.3 V -40 C slew 1e-06 load 5e-16: no_switch"

  static constexpr int kBasis = 10;
  static constexpr int kParameters = kBasis + 1;
  std::string key() const;              // "A->Y cell_fall" (+ " when ...")
};

// Side quantities for a Liberty at any corner (not judged; docs/vt-model.md):
// pin capacitance and leakage as a + b V + c V^2 + d T + e V T (leakage: of ln P).
struct VtSideModel {
  std::string kind;        // rise_capacitance | fall_capacitance | leakage_power
  std::string pin, when;
  std::vector<double> c;   // 5 coefficients
  double at(double vdd, double temp) const;
};

struct VtCellModel {
  std::string cell;
  std::string fitGrid;                      // corners/vt-fit.grid
  std::string kitCorner;                    // header and index grids
  std::string process = "tt";
  double vddMin = 0, vddMax = 0;            // fitted range
  std::vector<double> fitTemps;             // degC
  std::vector<double> heldOutTemps;         // never fitted (reported)
  std::vector<double> heldOutVdds;
  OnCurrentModel nmos, pmos;                // shared across arcs
  double wn = 0, wp = 0;                    // m, output-stage widths (the v_M balance)
  std::vector<std::pair<double, double>> slewScale;   // (vdd, slew_scale) of the fit grid
  std::vector<VtArcModel> arcs;
  std::vector<VtSideModel> side;
  std::string cellModelText;                // the characterise sidecar (CellModelFile)

  const VtArcModel& arc(const std::string& key) const;   // FlowError 3503 when absent
  // s; the value of an arc's table.
  double predict(const VtArcModel& a, double vdd, double temp, double slew, double load) const;
  double tripFraction(double vdd, double temp, double shift) const;   // v_M / VDD
  double slewScaleAt(double vdd) const;     // geometric between grid VDDs
  bool extrapolated(double vdd, double temp) const;
  std::string rangeNote(double vdd, double temp) const;   // "" or ", EXTRAPOLATED (...)"
  size_t parameterCount() const;            // fitted numbers in the file (shared + per arc)
};

class VtModelFit {
public:
  // Basis row of one sample (the unit under test uses it to synthesise data).
  static std::vector<double> basis(const VtCellModel& m, const VtArcModel& a, double vdd, double temp,
                                   double slew, double load, double shift);
  // Fits shift and p of `a` to samples (already ok points only).  FlowError
  // 3504 with fewer points than parameters.
  static void fitArc(const VtCellModel& m, VtArcModel& a, const std::vector<VtSample>& samples);
  static constexpr double kShiftRange = 0.15;   // V, scanned both ways
};

class VtModelFile {
public:
  static std::string toText(const VtCellModel& m);
  static VtCellModel parse(const std::string& text, const std::string& where);   // FlowError 3505..3508
  static VtCellModel read(const std::string& path);                               // 3509 unreadable
};

}  // namespace js
