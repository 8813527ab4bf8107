// The direct reference: one transistor-level transient per point and per
// ngspice process (decks/direct_point.sp, decks/direct_chain.sp), with
// `.temp`, fixed supplies and a fixed load.  Nothing here uses the
// characterisation decks or their loop code; runs go through RunCache.
#pragma once
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/CharGrid.h"
#include "corner/Thresholds.h"
#include "corner/Corner.h"
#include "verify/DirectPoints.h"

namespace js {

// One direct run (or chain edge).  delay/transition are valid only when
// status is "ok": the other statuses are failures and carry no number.
struct DirectResult {
  std::string status = "not_run";   // ok | no_switch | not_settled | not_converged | meas_failed | run_failed
  std::string detail;               // why, for the report
  int outputEdge = 0;               // +1 output rose, -1 fell, 0 unknown
  double delay = 0;                 // s, input 50 % to output 50 % (may be negative)
  double transition = 0;            // s, Liberty output transition (20-80 % / slew_derate)
  double window = 0;                // s simulated after the measured edge (last try)
  int tries = 0;                    // decks run (a longer window per retry)
  bool cacheHit = false;            // last try served from the run cache
  double seconds = 0;               // ngspice wall time of the tries that ran
  std::string runDir;               // cache entry of the last try
  bool ok() const { return status == "ok"; }
};

// One stage of a chain: the cell, the pin the path enters and leaves by, and
// the levels the other inputs are tied to (non-controlling).
struct ChainStage {
  std::string cell;      // full kit name
  std::string inPin, outPin;
  PinLevels ties;
};

struct ChainSpec {
  std::string name;
  std::vector<ChainStage> stages;
  // inputiso0p_1 -> inputiso1n_1 -> isobufsrc_4 -> clkbufkapwr_8 ->
  // clkinvkapwr_2 -> nand2_1: six different cells of the lab set.
  static ChainSpec labChain();
  // Net after stage k (0-based): n1, n2, ...; the last is "out", the input "in".
  static std::string netAfter(const ChainSpec& chain, size_t k);
};

struct ChainDirectResult {
  DirectResult path;                 // in -> out (delay, transition, output edge)
  std::vector<double> stageArrival;  // s at each stage output (valid when path ok)
  std::vector<int> stageEdge;        // +1/-1 per stage output
};

class DirectDeck {
public:
  // netlist: SPICE file the subckts come from (default: the kit's
  // sky130_fd_sc_hd.spice); modelLib: combined/sky130.lib.spice.
  DirectDeck(std::string netlist, std::string modelLib, std::string cacheDir, std::string modelIdentity);

  static constexpr double kSettle = 0.05;     // output within 5 % of a rail before the edge and at the end
  // window x4 per retry; near threshold (0.60 V) a heavy load needs ~1000x the 1.80 V window
  static constexpr int kMaxTries = 8;
  static constexpr int kStepsPerWindow = 5000;
  static constexpr double kPrePhase = 2e-9;   // latch set-up phases: at least 2 ns plus the ramp each
  // Start of the measured (last) input edge.  A latch's set-up phases (close,
  // move the data) last as long as the measured window, at least kPrePhase,
  // plus the ramp: at 0.60 V, -40 C its data path takes microseconds to
  // settle, and an opening edge 2 ns after the data moved was measured up to
  // 35 % fast against the tables (reports/direct-agreement.md).
  static double measuredEdge(size_t phases, double ramp, double window);
  static constexpr double kTEdge = 0.2e-9;    // first input edge
  static constexpr const char* resultFile = "direct.txt";

  // Deck text for one point with a given post-edge window (for tests and inspection).
  std::string pointDeck(const CellModel& cell, const DirectPoint& point, const Corner& corner, const Thresholds& th,
                        double window) const;
  // Runs one point, retrying with a 4x longer window while the output has
  // not settled.  Never throws for a failed simulation: the status says it.
  DirectResult runPoint(const CellModel& cell, const DirectPoint& point, const Corner& corner,
                        const Thresholds& th) const;

  std::string chainDeck(const ChainSpec& chain, bool inputRises, double slew, double load, const Corner& corner,
                        const Thresholds& th, double window) const;
  ChainDirectResult runChain(const ChainSpec& chain, bool inputRises, double slew, double load, const Corner& corner,
                             const Thresholds& th) const;

  // First window tried: ramps plus a crude 30 kOhm x load settling bound.
  static double firstWindow(double ramp, double load);
  // Single vdd and temperature of a corner (FlowError 1302 otherwise).
  static void pvt(const Corner& corner, double& vdd, double& temp);

  // Pin roles of each stage's cell, from the netlist.
  std::vector<CellModel> chainModels(const ChainSpec& chain) const;
  const std::string& netlist() const { return netlist_; }
  // Monte Carlo (issue 15): a non-zero seed puts `.option seed=<seed>` ahead
  // of the model cards of every deck (the whole section), so the kit's agauss
  // draws repeat.
  void setSeed(unsigned seed) { seed_ = seed; }

private:
  std::string netlist_, modelLib_, cacheDir_, modelIdentity_;
  unsigned seed_ = 0;
  // The model cards for the devices of these subcircuits (verify/DirectModelCards).
  std::string modelCards(const std::vector<const Subckt*>& subckts, const std::string& section) const;
};

}  // namespace js
