// The ring-oscillator proof (requirements, "Proof"; delay and power variations in 90nm CMOS, Eq. 6,
// f = 1/(2 N d)): a ring of N inverters (lpflow_clkinvkapwr_2, N even) closed
// through a nand2_1 whose other input is the enable, so N + 1 inverting
// stages.
//  - ngspice: the whole ring at transistor level from the kit netlist
//    (decks/ring.sp, one run through the run cache); the period is the mean
//    over several periods at n0 after start-up, and every stage's rise and
//    fall delay is read from the same waveform.
//  - OpenSTA: the loop delay from our Liberty (tcl/ring_loop.tcl), the ring
//    opened at the NAND's loop input with that pin's load kept, the input
//    transition iterated until it equals the loop's own output transition.
//    d = loop delay / (N + 1) with loop delay the mean of the rise and fall
//    passes, f = 1 / (2 (N + 1) d).
//  - The gate: each corner's |error| <= 10 % (kBound), judged at every corner
//    that runs, whatever its label.  A corner where a ring cell or loop arc
//    is left out (reports/unmet.md, Left out) is not run: its Liberty is not
//    written, and the report names the item instead of a figure.
#pragma once
#include <string>
#include <vector>

#include "corner/Corner.h"
#include "corner/LeftOut.h"

namespace js {

struct RingSpice {
  double period = 0, frequency = 0;    // s, Hz
  int periods = 0;                     // periods averaged
  std::vector<double> stageRise, stageFall;   // s, 50 %-50 % delay of stage k's output rise / fall
  double stageDelay = 0;               // s, period / (2 (N + 1))
  bool cacheHit = false;
  double seconds = 0;                  // ngspice wall time
  std::string runDir;
};

struct RingSta {
  double loopRise = 0, loopFall = 0;   // s, arrival at the loop output for a rising / falling loop input
  double slewRise = 0, slewFall = 0;   // s, the self-consistent transition at the loop input
  std::vector<double> stageRise, stageFall;   // s, per stage, the stage output edge's own delay
  int passes = 0;
  double stageDelay = 0, frequency = 0;   // d = mean loop delay / (N + 1); f = 1 / (2 (N + 1) d)
};

struct RingResult {
  std::string corner;                  // the corner's name (the gate id comes from it)
  std::string label;                   // the report's row name; "" = the corner's name
  double vdd = 0, temp = 0;
  int inverters = 0;
  RingSpice spice;
  RingSta sta;
  double error = 0;                    // (f_sta - f_spice) / f_spice
};

class RingOscillator {
public:
  static constexpr const char* kInverter = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  static constexpr const char* kNand = "sky130_fd_sc_hd__nand2_1";
  static constexpr int kSkipPeriods = 3;      // start-up periods not counted
  static constexpr int kCountPeriods = 8;     // periods averaged
  static constexpr int kStepsPerStage = 40;   // time step = estimated stage delay / 40
  static constexpr double kBound = 0.10;      // |f_sta - f_spice| / f_spice (requirements, Proof: a whole timed path)

  // netlist: the kit's sky130_fd_sc_hd.spice; modelLib: combined/sky130.lib.spice.
  RingOscillator(std::string netlist, std::string modelLib, std::string cacheDir, std::string modelIdentity,
                 int inverters = 4);

  // OpenSTA on the given Liberty files (they must hold both cells).
  // FlowError 2060 for an odd or too short ring (constructor), 2063 a
  // Liberty file that is not there, 2064/2065 a loop report without both
  // paths / with the wrong stage count; StaSession errors pass through.
  RingSta sta(const std::vector<std::string>& liberty, const std::string& workDir) const;
  // ngspice; `estimate` (s) is a stage delay guess that sizes the window and
  // step (the STA stage delay).  FlowError 2061 when the ring does not
  // oscillate over the window (named with the corner and what was seen),
  // 2062 for a corner with more than one vdd or temperature.
  RingSpice spice(const Corner& corner, double estimate) const;
  RingResult run(const Corner& corner, const std::vector<std::string>& liberty, const std::string& workDir) const;

  // Before any run: the files hold both ring cells with their loop arc (A -> Y,
  // rise and fall delay and transition).  LibertyLibrary's errors for a file
  // that is missing or not Liberty; FlowError 3620 a ring cell in none of
  // them, 3621 a cell without its loop arc.  `where`: the corner, for the message.
  static void checkLiberty(const std::vector<std::string>& liberty, const std::string& where);
  // The Left out rows that keep the ring from running at this corner: a ring
  // cell (or the whole corner) or one of the loop arcs; empty = it runs.
  static std::vector<const LeftOutItem*> leftOut(const LeftOutList& list, const Corner& corner);

  // FlowError 2066 when a cell has a signal pin the ring does not use.
  std::string deck(const Corner& corner, double tstep, double tstop, double tEnable) const;
  std::string openVerilog(const std::string& top) const;
  int inverters() const { return inverters_; }
  // Node names: n0 the NAND output, n1..nN the inverters' outputs.
  static std::string node(int k) { return "n" + std::to_string(k); }

  // Rising (+1) / falling (-1) crossings of `level` by a sampled waveform (linear between samples).
  static std::vector<std::pair<double, int>> crossings(const std::vector<double>& t, const std::vector<double>& v,
                                                       double level);

private:
  std::string netlist_, modelLib_, cacheDir_, modelIdentity_;
  int inverters_;
};

// One --corner of the ring command: run (leftOut empty) or not.
struct RingRow {
  RingResult result;                   // corner, label, vdd, temp always; the rest when it ran
  std::vector<LeftOutItem> leftOut;    // the Left out rows that kept it from running
  bool ran() const { return leftOut.empty(); }
};

// "ring-error-ss-n40c-1v28": from the corner's name alone (never its label).
std::string ringGateId(const std::string& cornerName);
// The corners that ran and miss the bound, as "ss_n40C_1v28 +10.80 %"; empty = the gate passes.
std::vector<std::string> ringMisses(const std::vector<RingRow>& rows);

// reports/ring-oscillator.md: the table and per-stage delays of the corners
// that ran, one Gate line each, and for a corner that did not run one
// "not checked, not written" Left out line per item that kept it out.
std::string ringReport(const std::vector<RingRow>& rows, const std::vector<std::string>& notes,
                       const std::string& command);

}  // namespace js
