#include "deck/FunctionDeck.h"

#include <sstream>

#include "deck/DeckCards.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {
std::string num(double v) { return formatDouble(v, 10); }
std::string sampleName(const std::string& out, size_t pair) {
  return "s_" + out + "_" + std::to_string(pair);
}
}  // namespace

std::string FunctionDeck::write(const CellModel& cell, const std::string& modelLib) {
  const size_t n = cell.inputs.size();
  const size_t vectors = size_t(1) << n;
  const size_t pairs = vectors * vectors;
  TemplateText tDeck = TemplateText::load("function.sp");
  TemplateText tSample = TemplateText::load("function_sample.sp");

  // every power pin at vdd: no corner overrides for the function deck
  SupplyCards supplies = supplyCards(cell, Corner{}, vdd);
  std::ostringstream stimulus, loads, measures, collect;
  // Phase 2k applies u = k / vectors, phase 2k+1 applies v = k % vectors.
  for (size_t i = 0; i < n; ++i) {
    stimulus << "V_" << cell.inputs[i] << " " << cell.inputs[i] << " 0 PWL(";
    double t = 0.0;
    int prev = -1;
    for (size_t k = 0; k < 2 * pairs; ++k) {
      size_t vec = (k % 2 == 0) ? (k / 2) / vectors : (k / 2) % vectors;
      int level = (vec >> i) & 1;
      if (prev < 0) stimulus << "0 " << num(level * vdd);
      else if (level != prev) stimulus << " " << num(t) << " " << num(prev * vdd) << " " << num(t + ramp) << " " << num(level * vdd);
      prev = level;
      t += hold;
    }
    stimulus << ")\n";
  }
  std::string columns = "pair_index";
  for (const auto& out : cell.outputs) {
    loads << "C_" << out << " " << out << " 0 " << num(load) << "\n";
    collect << "let lv_" << out << " = vector(" << pairs << ")*0\n";
    columns += " lv_" + out;
    for (size_t pr = 0; pr < pairs; ++pr) {
      double at = (2 * pr + 2) * hold - 0.05 * hold;
      measures << tSample.fill({{"NAME", sampleName(out, pr)}, {"PIN", out}, {"AT", num(at)}});
      collect << "let lv_" << out << "[" << pr << "] = {$tplot}." << sampleName(out, pr) << "\n";
    }
  }
  std::string subckt = cell.netlist.text;
  return tDeck.fill({{"CELL", cell.name},
                     {"HOLD", num(hold)},
                     {"MODEL_LIB", modelLib},
                     {"SUBCKT", chop(subckt)},
                     {"SUPPLIES", chop(supplies.sources)},
                     {"STIMULUS", chop(stimulus.str())},
                     {"DUT", dutCard(cell)},
                     {"LOADS", chop(loads.str())},
                     {"TSTEP", num(hold / 200)},
                     {"TSTOP", num(2 * pairs * hold)},
                     {"MEASURES", chop(measures.str())},
                     {"NPAIRS", std::to_string(pairs)},
                     {"COLLECT", chop(collect.str())},
                     {"RESULT_FILE", resultFile},
                     {"RESULT_COLUMNS", columns}});
}

SettledOutputs FunctionDeck::read(const CellModel& cell, const WrdataTable& table) {
  const size_t vectors = size_t(1) << cell.inputs.size();
  SettledOutputs s;
  s.inputs = cell.inputs;
  s.outputs = cell.outputs;
  for (const auto& out : cell.outputs) {
    const auto& col = table.column("lv_" + out);
    if (col.size() != vectors * vectors)
      throw FlowError(805, cell.name, "function result has " + std::to_string(col.size()) + " samples");
    auto& lv = s.level[out];
    lv.assign(vectors, std::vector<int>(vectors, -1));
    for (size_t pr = 0; pr < col.size(); ++pr) {
      double v = col[pr];
      int level = v >= 0.9 * vdd ? 1 : (v <= 0.1 * vdd ? 0 : -1);
      lv[pr / vectors][pr % vectors] = level;
    }
  }
  return s;
}

}  // namespace js
