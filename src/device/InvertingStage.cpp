#include "device/InvertingStage.h"

#include <cctype>
#include <cmath>
#include <set>

#include "util/Error.h"

namespace js {

namespace {


std::string upper(std::string s) {
  for (char& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

bool isRole(const CellModel& cell, const std::string& net, bool power) {
  const Pin* p = nullptr;
  for (const auto& pin : cell.pins)
    if (upper(pin.name) == upper(net)) p = &pin;
  if (!p || !p->isPg()) return false;
  bool isGround = p->role == PinRole::PrimaryGround || p->role == PinRole::PWell;
  return power ? !isGround : isGround;
}

bool isSupply(const CellModel& cell, const std::string& net) {
  return isRole(cell, net, true) || isRole(cell, net, false);
}

}  // namespace

std::string InvertingStage::label() const {
  const std::string p = "sky130_fd_sc_hd__";
  std::string s = (cell.rfind(p, 0) == 0 ? cell.substr(p.size()) : cell) + " " + input + "->" + output;
  std::string side;
  for (const auto& kv : sideInputs) side += (side.empty() ? "" : ",") + kv.first + "=" + (kv.second ? "1" : "0");
  return side.empty() ? s : s + " (" + side + ")";
}

std::vector<const Transistor*> StageFinder::stageOf(const CellModel& cell, const std::string& net) {
  std::vector<const Transistor*> out;
  std::set<std::string> nets = {upper(net)}, done;
  std::vector<std::string> todo = {upper(net)};
  std::set<const Transistor*> taken;
  while (!todo.empty()) {
    std::string n = todo.back();
    todo.pop_back();
    if (!done.insert(n).second) continue;
    for (const auto& t : cell.netlist.transistors) {
      std::string d = upper(t.drain), s = upper(t.source);
      if (d != n && s != n) continue;
      if (taken.insert(&t).second) out.push_back(&t);
      for (const std::string& other : {d, s})
        if (!isSupply(cell, other) && !done.count(other)) todo.push_back(other);
    }
  }
  return out;
}

std::vector<InvertingStage> StageFinder::find(const CellModel& cell) {
  std::vector<InvertingStage> stages;
  for (const auto& arc : cell.arcs) {
    if (arc.timingType != "combinational" || arc.timingSense != "negative_unate") continue;
    auto group = stageOf(cell, arc.pin);
    bool gated = false;
    for (const Transistor* t : group) gated = gated || upper(t->gate) == upper(arc.relatedPin);
    if (!gated) continue;
    InvertingStage st;
    st.cell = cell.name;
    st.input = arc.relatedPin;
    st.output = arc.pin;
    st.sideInputs = arc.sideInputs;
    st.sideInputs.erase(arc.relatedPin);
    bool plain = !group.empty();
    for (const Transistor* t : group) {
      bool toOut = upper(t->drain) == upper(arc.pin) || upper(t->source) == upper(arc.pin);
      std::string rail = upper(t->drain) == upper(arc.pin) ? t->source : t->drain;
      plain = plain && toOut && upper(t->gate) == upper(arc.relatedPin) &&
              isRole(cell, rail, t->isPmos());
    }
    if (plain) {
      for (const Transistor* t : group) {
        std::string& model = t->isPmos() ? st.pmosModel : st.nmosModel;
        double& unitW = t->isPmos() ? st.unitWp : st.unitWn;
        double& len = t->isPmos() ? st.lp : st.ln;
        if (!model.empty() && (model != t->model || std::fabs(unitW - t->w) > 1e-12 || std::fabs(len - t->l) > 1e-12))
          throw FlowError(1130, cell.name, "inverter " + arc.relatedPin + "->" + arc.pin +
                                                         " mixes transistor sizes or models");
        model = t->model;
        unitW = t->w;
        len = t->l;
        (t->isPmos() ? st.wp : st.wn) += t->w;
      }
      plain = !st.pmosModel.empty() && !st.nmosModel.empty();
    }
    st.plainInverter = plain;
    stages.push_back(st);
  }
  return stages;
}

}  // namespace js
