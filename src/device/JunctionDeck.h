// What the layout's junction areas change (issue 17): the kit netlists give
// transistors no ad/as/pd/ps, so BSIM4 takes a fixed junction saturation
// current; the Magic-extracted netlist carries them.  One deck
// (decks/junction_iv.sp) reads each transistor's off-state drain and source
// current both ways at every temperature.
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "cell/Netlist.h"
#include "device/VtcSweep.h"
#include "sim/WrdataReader.h"

namespace js {

// One transistor of the extracted subckt, oriented with its drain at `drainNet`.
struct JunctionDevice {
  std::string name, model;   // X0, sky130_fd_pr__nfet_01v8
  double w = 0, l = 0;       // um
  double ad = 0, pd = 0, as = 0, ps = 0;   // um^2, um (the extracted card's, drain = drainNet)
  bool pmos = false;
};

struct JunctionCurrents {
  double temp = 0;
  double drainPlain = 0, sourcePlain = 0;       // A, magnitudes: no ad/as/pd/ps
  double drainExtracted = 0, sourceExtracted = 0;
};

class JunctionDeck {
public:
  static constexpr const char* resultFile = "junction.txt";
  // The transistors of `extractedText` (subckt `cell`) with one terminal on
  // `drainNet`, oriented so.  FlowError 3202 if a card lacks ad/as/pd/ps,
  // 3203 if none touches drainNet.
  static std::vector<JunctionDevice> devicesAt(const std::string& extractedText, const std::string& cell,
                                               const std::string& drainNet);
  static std::string write(const std::string& cell, const std::vector<JunctionDevice>& devices,
                           const std::vector<double>& temps, double vds, const std::string& modelLib,
                           const std::string& process = "tt");
  // result[device][temperature].  FlowError 3204 if the table is not the deck's.
  static std::vector<std::vector<JunctionCurrents>> read(const WrdataTable& table, size_t devices,
                                                         const std::vector<double>& temps,
                                                         const std::string& nameForErrors);
  // The junction report's largest |extracted - kit| V_M, mV, over the points
  // (same order in both) where both are working inverters: first at -40 C
  // and VDD <= 0.6 V, second above 0 C.
  static std::pair<double, double> largestVmShifts(const std::vector<VtcPoint>& kit,
                                                   const std::vector<VtcPoint>& extracted);
  // Lowest and highest drain I_off extracted / kit netlist over the devices
  // at temperature index t (a device without a kit current is skipped).
  static std::pair<double, double> drainRatioRange(const std::vector<std::vector<JunctionCurrents>>& currents,
                                                   size_t t);
};

}  // namespace js
