#include "device/VtcSweep.h"

#include <cctype>
#include <cmath>
#include <sstream>

#include "deck/DeckCards.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {


std::string num(double v) { return formatDouble(v, 10); }


// Supplies, side inputs and the instance, shared by both decks; `level` is
// the value of a high level (the looping deck alters it per VDD).
std::map<std::string, std::string> circuitSlots(const CellModel& cell, const InvertingStage& st,
                                                const std::string& level, const std::string& modelLib,
                                                const std::string& process) {
  std::ostringstream supplies, side;
  for (const auto& pin : cell.pins) {
    if (!pin.isPg()) continue;
    supplies << "V_" << pin.name << " " << pin.name << " 0 " << (pin.isGround() ? "0" : level) << "\n";
  }
  std::string sideText;
  for (const auto& in : cell.inputs) {
    if (in == st.input) continue;
    auto it = st.sideInputs.find(in);
    if (it == st.sideInputs.end())
      throw FlowError(1131, cell.name, "no level for side input " + in + " of stage " + st.label());
    side << "V_" << in << " " << in << " 0 " << (it->second ? level : "0") << "\n";
    sideText += (sideText.empty() ? "" : ", ") + in + (it->second ? "=1" : "=0");
  }
  std::string sideInputs = chop(side.str());
  return {{"CELL", cell.name},
          {"INPUT", st.input},
          {"OUTPUT", st.output},
          {"SIDE", sideText.empty() ? "no side inputs" : "side inputs " + sideText},
          {"MODEL_LIB", modelLib},
          {"PROCESS", process},
          {"SUBCKT", chop(cell.netlist.text)},
          {"SUPPLIES", chop(supplies.str())},
          {"SIDE_INPUTS", sideInputs.empty() ? "* (none)" : sideInputs},
          {"DUT", dutCard(cell)}};
}


// The (lower-case) names of the sources whose value is VDD.
std::vector<std::string> sourcesAtVdd(const CellModel& cell, const InvertingStage& st) {
  std::vector<std::string> out;
  for (const auto& pin : cell.pins)
    if (pin.isPg() && !pin.isGround()) out.push_back("v_" + pin.name);
  for (const auto& kv : st.sideInputs)
    if (kv.second && kv.first != st.input) out.push_back("v_" + kv.first);
  for (auto& s : out)
    for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return out;
}


}  // namespace

std::string VtcSweep::writeDeck(const CellModel& cell, const InvertingStage& st, const VtcGrid& grid,
                                const std::string& modelLib, const std::string& process) {
  if (grid.vdds.empty() || grid.temps.empty()) throw FlowError(1133, cell.name, "empty VTC grid");
  auto slots = circuitSlots(cell, st, num(grid.vdds.front()), modelLib, process);
  std::string alters;
  for (const auto& source : sourcesAtVdd(cell, st))
    alters += (alters.empty() ? "" : "\n") + std::string("    alter ") + source + " dc = $vdd_v";
  slots["ALTER_SUPPLIES"] = alters;
  slots["NSTEPS"] = std::to_string(grid.steps);
  slots["NPOINTS"] = std::to_string(grid.vdds.size() * grid.temps.size());
  slots["VDD_LIST"] = joinNumbers(grid.vdds);
  slots["TEMP_LIST"] = joinNumbers(grid.temps);
  slots["RESULT_FILE"] = resultFile;
  return TemplateText::load("vtc.sp").fill(slots);
}

std::string VtcSweep::writePointDeck(const CellModel& cell, const InvertingStage& st, double vdd,
                                     double temp, int steps, const std::string& modelLib,
                                     const std::string& process) {
  auto slots = circuitSlots(cell, st, num(vdd), modelLib, process);
  slots["VDD"] = num(vdd);
  slots["TEMP"] = num(temp);
  slots["STEP"] = formatDouble(vdd / steps, 6);
  slots["RESULT_FILE"] = pointFile;
  return TemplateText::load("vtc_point.sp").fill(slots);
}

void VtcSweep::classify(VtcPoint& p) {
  bool swing = p.voutLowIn >= (1.0 - kSwingTolerance) * p.vdd && p.voutHighIn <= kSwingTolerance * p.vdd;
  if (p.vm > 1e29) p.status = "no_crossing";
  else if (!(p.gain >= 1.0)) p.status = "gain_below_1";
  else if (!swing) p.status = "no_full_swing";
  else p.status = "ok";
}

std::vector<VtcPoint> VtcSweep::read(const WrdataTable& t, const VtcGrid& grid, const std::string& name) {
  return readSweeps(t, grid.vdds, grid.temps, RowOrder::VddOuter, name);
}

std::vector<VtcPoint> VtcSweep::readSweeps(const WrdataTable& t, const std::vector<double>& vdds,
                                           const std::vector<double>& temps, RowOrder order,
                                           const std::string& name) {
  const size_t n = vdds.size() * temps.size();
  if (t.rows() != n)
    throw FlowError(1134, name, "expected " + std::to_string(n) + " rows, found " + std::to_string(t.rows()));
  const auto &vdd = t.column("vdd_pt"), &temp = t.column("temp_pt"), &vm = t.column("vm"),
             &gain = t.column("gain_pk"), &lo = t.column("vout_lo_in"), &hi = t.column("vout_hi_in"),
             &last = t.column("vin_last");
  std::vector<VtcPoint> out;
  for (size_t r = 0; r < n; ++r) {
    size_t iv = order == RowOrder::VddOuter ? r / temps.size() : r % vdds.size();
    size_t it = order == RowOrder::VddOuter ? r % temps.size() : r / vdds.size();
    double v = vdds[iv];
    if (std::fabs(vdd[r] - v) > 1e-9 || std::fabs(temp[r] - temps[it]) > 1e-9)
      throw FlowError(1135, name, "row " + std::to_string(r) + " is not at vdd=" + num(v) +
                                           " temp=" + num(temps[it]));
    // The sweep must end at VDD, else the high-input level is not the one read.
    if (std::fabs(last[r] - v) > 1e-3 * v)
      throw FlowError(1136, name, "sweep at vdd=" + num(v) + " ended at " + num(last[r]));
    VtcPoint p;
    p.vdd = v;
    p.temp = temps[it];
    p.vm = vm[r];
    p.gain = gain[r];
    p.voutLowIn = lo[r];
    p.voutHighIn = hi[r];
    classify(p);
    out.push_back(p);
  }
  return out;
}

double VtcSweep::crossing(const std::vector<double>& vin, const std::vector<double>& vout) {
  for (size_t k = 1; k < vin.size() && k < vout.size(); ++k) {
    double d0 = vout[k - 1] - vin[k - 1], d1 = vout[k] - vin[k];
    if (d0 == 0) return vin[k - 1];
    if ((d0 > 0) != (d1 > 0)) return vin[k - 1] + (vin[k] - vin[k - 1]) * d0 / (d0 - d1);
  }
  throw FlowError(1132, "voltage-transfer curve", "Vout never crosses Vin");
}

}  // namespace js
