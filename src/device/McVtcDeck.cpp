#include "device/McVtcDeck.h"

#include <cctype>
#include <cmath>
#include <sstream>

#include "deck/DeckCards.h"
#include "device/DeviceExtractor.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {


std::string num(double v) { return formatDouble(v, 10); }
std::string microns(double metres) { return formatDouble(metres * 1e6, 8); }
std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

// The four device groups: name, PMOS?, fingers.
struct Group {
  std::string name;
  bool pmos;
  int fingers;
};

std::vector<Group> groups(const InvertingStage& st) {
  int nf = int(std::lround(st.wn / st.unitWn)), pf = int(std::lround(st.wp / st.unitWp));
  // ntwin: a second single NMOS finger, so one sample holds two identical devices.
  return {{"ngrp", false, nf}, {"pgrp", true, pf}, {"none", false, 1}, {"pone", true, 1}, {"ntwin", false, 1}};
}

}  // namespace

std::string McVtcDeck::ivFile(double temp) { return ivPrefix + num(temp) + ".txt"; }

std::vector<std::string> McVtcDeck::outputFiles(const McVtcGrid& grid) {
  std::vector<std::string> out{resultFile};
  for (double t : grid.temps) out.push_back(ivFile(t));
  return out;
}

std::string McVtcDeck::write(const CellModel& cell, const InvertingStage& st, const McVtcGrid& grid,
                             const std::string& modelLib, const std::string& process, unsigned seed,
                             int sampleIndex) {
  if (!st.plainInverter) throw FlowError(2200, st.label(), "Monte Carlo V_M needs a plain inverter");
  if (grid.vdds.empty() || grid.temps.empty()) throw FlowError(2203, st.label(), "empty Monte Carlo grid");
  double vdd0 = grid.vdds.front();
  std::ostringstream supplies, side, alters;
  for (const auto& pin : cell.pins) {
    if (!pin.isPg()) continue;
    supplies << "V_" << pin.name << " " << pin.name << " 0 " << (pin.isGround() ? "0" : num(vdd0)) << "\n";
    if (!pin.isGround()) alters << "    alter v_" << lower(pin.name) << " dc = $vdd_v\n";
  }
  std::string sideText;
  for (const auto& in : cell.inputs) {
    if (in == st.input) continue;
    auto it = st.sideInputs.find(in);
    if (it == st.sideInputs.end()) throw FlowError(2204, st.label(), "no level for side input " + in);
    side << "V_" << in << " " << in << " 0 " << (it->second ? num(vdd0) : "0") << "\n";
    if (it->second) alters << "    alter v_" << lower(in) << " dc = $vdd_v\n";
    sideText += (sideText.empty() ? "" : ", ") + in + (it->second ? "=1" : "=0");
  }
  std::ostringstream devices, currents, copies;
  std::string columns;
  for (const auto& g : groups(st)) {
    const std::string& model = g.pmos ? st.pmosModel : st.nmosModel;
    double w = g.pmos ? st.unitWp : st.unitWn, l = g.pmos ? st.lp : st.ln;
    devices << "Vd_" << g.name << " " << (g.pmos ? "dmn" : "dm") << " d_" << g.name << " 0\n";
    for (int k = 0; k < g.fingers; ++k)
      devices << "X" << g.name << k << " d_" << g.name << " " << (g.pmos ? "gmn" : "gm") << " s_" << g.name
              << " 0 " << model << " w=" << microns(w) << " l=" << microns(l) << "\n";
    devices << "Vs_" << g.name << " s_" << g.name << " 0 0\n";
    currents << "  let i_" << g.name << " = abs(i(vs_" << g.name << "))\n";
    copies << "  let i_" << g.name << " = {$dcplot}.i_" << g.name << "\n";
    columns += (columns.empty() ? "" : " ") + std::string("i_") + g.name;
  }
  std::string sides = chop(side.str());
  return TemplateText::load("mc_vtc.sp")
      .fill({{"CELL", cell.name},
             {"INPUT", st.input},
             {"OUTPUT", st.output},
             {"SIDE", sideText.empty() ? "no side inputs" : "side inputs " + sideText},
             {"PROCESS", process},
             {"SAMPLE", std::to_string(sampleIndex)},
             {"SEED", std::to_string(seed)},
             {"MODEL_LIB", modelLib},
             {"SUBCKT", chop(cell.netlist.text)},
             {"SUPPLIES", chop(supplies.str())},
             {"SIDE_INPUTS", sides.empty() ? "* (none)" : sides},
             {"DUT", dutCard(cell)},
             {"VDS_LOW", num(grid.vdsLow)},
             {"DEVICES", chop(devices.str())},
             {"NPOINTS", std::to_string(grid.vdds.size() * grid.temps.size())},
             {"TEMP_LIST", joinNumbers(grid.temps)},
             {"VGS_STOP", num(grid.vgsStop)},
             {"VGS_STEP", num(grid.vgsStep)},
             {"CURRENTS", chop(currents.str())},
             {"COPIES", chop(copies.str())},
             {"IV_PREFIX", ivPrefix},
             {"IV_COLUMNS", columns},
             {"VDD_LIST", joinNumbers(grid.vdds)},
             {"ALTER_SUPPLIES", chop(alters.str())},
             {"NSTEPS", std::to_string(grid.steps)},
             {"RESULT_FILE", resultFile}});
}

std::vector<VtcPoint> McVtcDeck::readVtc(const WrdataTable& t, const McVtcGrid& grid, const std::string& name) {
  return VtcSweep::readSweeps(t, grid.vdds, grid.temps, VtcSweep::RowOrder::TempOuter, name);
}

McThresholds McVtcDeck::readThresholds(const WrdataTable& t, const McVtcGrid& grid, double temp,
                                       const std::string& name) {
  size_t n = size_t(std::llround(grid.vgsStop / grid.vgsStep)) + 1;
  if (t.rows() != n)
    throw FlowError(2206, name, "expected " + std::to_string(n) + " rows, found " + std::to_string(t.rows()));
  McThresholds out;
  out.temp = temp;
  auto vt = [&](const std::string& column) {
    IvCurve c;
    c.vds = grid.vdsLow;
    c.vgs = t.column("vgs");
    c.id = t.column(column);
    return DeviceExtractor::thresholdElr(c);
  };
  try {
    out.vtnGroup = vt("i_ngrp");
    out.vtpGroup = vt("i_pgrp");
    out.vtnOne = vt("i_none");
    out.vtpOne = vt("i_pone");
    out.vtnTwin = vt("i_ntwin");
  } catch (const FlowError& e) {
    out.failure = e.line();
  }
  return out;
}

}  // namespace js
