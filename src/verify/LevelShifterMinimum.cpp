#include "verify/LevelShifterMinimum.h"

#include <cmath>

#include "cell/CellModel.h"
#include "cell/Netlist.h"
#include "deck/DeckCards.h"
#include "sim/RunCache.h"
#include "sim/WrdataReader.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {
const char* const kResultFile = "ls_minimum.txt";
std::string num(double v) { return formatDouble(v, 10); }
}  // namespace

LevelShifterMinimum::LevelShifterMinimum(std::string modelLib, std::string cacheDir, std::string modelIdentity)
    : modelLib_(std::move(modelLib)), cacheDir_(std::move(cacheDir)), modelIdentity_(std::move(modelIdentity)) {}

std::vector<LevelShifterMinimumRow> LevelShifterMinimum::run(const std::string& cellName, const std::string& netlist,
                                                             const std::string& process, double vpwr,
                                                             const std::vector<double>& temps) const {
  CellModel cell = makeCellModel(NetlistReader::readCell(netlist, cellName));
  const std::string rail = cell.inputRailPin();
  if (rail.empty()) throw FlowError(3301, cellName, "not a level shifter: no LOWLVPWR or VPWRIN pin");
  if (cell.inputs.size() != 1 || cell.outputs.size() != 1)
    throw FlowError(3302, cellName, "the search drives one input and watches one output");
  if (temps.empty()) throw FlowError(3303, cellName, "no temperature to search at");
  Corner corner;   // every power pin at VPWR; the deck alters the input rail
  corner.vdds = {vpwr};
  SupplyCards supplies = supplyCards(cell, corner, vpwr);
  const double tstop = 3 * kWindow + 2 * kRamp;
  TemplateText t = TemplateText::load("ls_minimum.sp");
  std::string text = t.fill({{"CELL", cell.name},
                             {"PROCESS", process},
                             {"VDD", num(vpwr)},
                             {"RAIL", rail},
                             {"RAMP", num(kRamp)},
                             {"WINDOW", num(kWindow)},
                             {"SWING_TOLERANCE", num(kSwingTolerance)},
                             {"MODEL_LIB", modelLib_},
                             {"SUBCKT", chop(cell.netlist.text)},
                             {"SUPPLIES", chop(supplies.sources)},
                             {"INPUT", cell.inputs[0]},
                             {"OUTPUT", cell.outputs[0]},
                             {"DUT", dutCard(cell)},
                             {"LOAD", num(kLoad)},
                             {"NTEMP", std::to_string(temps.size())},
                             {"TEMP_LIST", joinNumbers(temps)},
                             {"V_LOW", num(kLow)},
                             {"STEPS", std::to_string(kSteps)},
                             {"TSTEP", num(kWindow / 2000)},
                             {"TSTOP", num(tstop)},
                             // just before each input edge, and at the end
                             {"T_CHECK0", num(0.99 * kWindow)},
                             {"T_CHECK1", num(1.99 * kWindow + kRamp)},
                             {"T_CHECK2", num(tstop - 0.01 * kWindow)},
                             {"RESULT_FILE", kResultFile}});
  RunCache cache(cacheDir_, modelIdentity_);
  bool hit = false;
  double seconds = 0;
  std::string dir = cache.runOrReuse(text, {kResultFile}, cellName + " input-rail minimum", hit, seconds);
  WrdataTable w = WrdataTable::read(dir + "/" + kResultFile);
  if (w.rows() != temps.size())
    throw FlowError(3304, dir + "/" + kResultFile,
                    std::to_string(w.rows()) + " rows, " + std::to_string(temps.size()) + " temperatures asked");
  std::vector<LevelShifterMinimumRow> rows;
  for (size_t i = 0; i < temps.size(); ++i) {
    LevelShifterMinimumRow r;
    r.cell = cell.name;
    r.rail = rail;
    r.temp = temps[i];
    r.vpwr = vpwr;
    r.worksAtVpwr = std::lround(w.column("top_ok")[i]) == 1;
    r.railMin = w.column("rail_min")[i];
    r.resolution = (vpwr - kLow) / std::pow(2.0, kSteps);
    rows.push_back(r);
  }
  return rows;
}

}  // namespace js
