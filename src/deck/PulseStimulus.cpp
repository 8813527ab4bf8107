#include "deck/PulseStimulus.h"

#include <sstream>

#include "deck/DeckCards.h"
#include "util/Error.h"
#include "util/TemplateText.h"

namespace js {

std::string PulseStimulus::alterLines(const CellModel& cell, const std::vector<PinLevels>& phases,
                                      const std::string& where, const std::vector<std::string>& starts) {
  const TemplateText tPulse = TemplateText::load("stimulus_pulse.sp");
  std::string out;
  for (const auto& in : cell.inputs) {
    bool l0 = phases[0].at(in);
    size_t first = 0, back = 0;
    for (size_t k = 1; k < phases.size(); ++k) {
      bool l = phases[k].at(in);
      if (first == 0 && l != l0) first = k;
      else if (first != 0 && back == 0 && l == l0) back = k;
      else if (first != 0 && back != 0 && l != l0)
        throw FlowError(407, cell.name, where + ": input " + in + " changes more than twice");
    }
    bool l1 = first ? !l0 : l0;
    size_t offset = first ? first - 1 : 0;
    size_t span = first ? (back ? back - first : 1000) : 1;
    std::string start = std::to_string(offset) + "*win", spanTime = std::to_string(span) + "*win";
    if (!starts.empty()) {
      start = starts.at(offset);
      if (first && back) spanTime = "(" + starts.at(back - 1) + " - " + starts.at(first - 1) + ")";
      else if (!first) spanTime = "(" + starts.at(1) + " - " + starts.at(0) + ")";
    }
    out += tPulse.fill({{"PIN", in},
                        {"LEVEL_FROM", l0 ? "1" : "0"},
                        {"LEVEL_TO", l1 ? "1" : "0"},
                        {"EDGE_FIRST", std::to_string(first)},
                        {"EDGE_START", start},
                        {"EDGE_BACK", first && !back ? std::string("held to the end")
                                                     : "back after " + std::to_string(span) + " window(s)"},
                        {"EDGE_SPAN_TIME", spanTime},
                        {"LEVEL_VECTOR", inputLevelVector(cell)}});
  }
  return out;
}

std::string PulseStimulus::sources(const CellModel& cell) {
  std::ostringstream out;
  for (const auto& in : cell.inputs) out << "V_" << in << " " << in << " 0 PULSE(0 0 0 1p 1p 1n 2n)\n";
  return out.str();
}

}  // namespace js
