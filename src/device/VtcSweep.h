// DC voltage-transfer sweeps of an inverting stage: the looping deck
// (decks/vtc.sp, every VDD and temperature in one session) and the direct
// one-point deck (decks/vtc_point.sp) it is checked against.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "device/InvertingStage.h"
#include "sim/WrdataReader.h"

namespace js {

struct VtcGrid {
  std::vector<double> vdds;
  std::vector<double> temps{-40, 0, 25, 85, 125};
  int steps = 1000;   // DC points per sweep: VDD / steps
};

struct VtcPoint {
  double vdd = 0, temp = 0;
  double vm = 0;        // V; meaningful only when status == "ok"
  double gain = 0;      // peak |dVout/dVin|
  double voutLowIn = 0, voutHighIn = 0;   // output at Vin = 0 and Vin = VDD
  std::string status;   // ok | no_crossing | gain_below_1 | no_full_swing
  bool ok() const { return status == "ok"; }
};

class VtcSweep {
public:
  static constexpr const char* resultFile = "vtc.txt";
  static constexpr const char* pointFile = "vtc_point.txt";
  // A working inverter: peak gain >= 1 and the output within this fraction
  // of VDD of each rail at the ends of the sweep.
  static constexpr double kSwingTolerance = 0.1;

  static std::string writeDeck(const CellModel& cell, const InvertingStage& stage,
                               const VtcGrid& grid, const std::string& modelLib,
                               const std::string& process = "tt");
  static std::string writePointDeck(const CellModel& cell, const InvertingStage& stage, double vdd,
                                    double temp, int steps, const std::string& modelLib,
                                    const std::string& process = "tt");
  // FlowError 1131 when the table does not hold the grid's points in order.
  static std::vector<VtcPoint> read(const WrdataTable& table, const VtcGrid& grid,
                                    const std::string& nameForErrors);
  // The same for any deck that writes one row per (VDD, T) sweep; the Monte
  // Carlo deck loops over temperature outside VDD.
  enum class RowOrder { VddOuter, TempOuter };
  static std::vector<VtcPoint> readSweeps(const WrdataTable& table, const std::vector<double>& vdds,
                                          const std::vector<double>& temps, RowOrder order,
                                          const std::string& nameForErrors);
  // V_M of a curve (linear interpolation of the first Vout - Vin sign change).
  // FlowError 1132 if the curve never crosses.
  static double crossing(const std::vector<double>& vin, const std::vector<double>& vout);
  // Sets status from the raw numbers (vm > 1e29 means the meas failed).
  static void classify(VtcPoint& p);
};

}  // namespace js
