// Pin roles and supplies of a kit cell, derived from names and transistor
// connections only (no simulation).
#include "cell/CellModel.h"

#include <algorithm>
#include <cctype>
#include <set>

#include "util/Error.h"

namespace js {

namespace {


std::string upper(std::string s) {
  for (char& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

// SPICE node names are case-insensitive, so compare nodes upper-cased.
bool sameNode(const std::string& a, const std::string& b) { return upper(a) == upper(b); }

std::optional<PinRole> pgRoleByName(const std::string& pin) {
  const std::string n = upper(pin);
  if (n == "VPWR" || n == "LOWLVPWR" || n == "VPWRIN") return PinRole::PrimaryPower;
  if (n == "VGND") return PinRole::PrimaryGround;
  if (n == "VPB") return PinRole::NWell;
  if (n == "VNB") return PinRole::PWell;
  if (n == "KAPWR") return PinRole::BackupPower;
  return std::nullopt;
}

}  // namespace

const char* pgTypeName(PinRole role) {
  switch (role) {
    case PinRole::PrimaryPower: return "primary_power";
    case PinRole::PrimaryGround: return "primary_ground";
    case PinRole::NWell: return "nwell";
    case PinRole::PWell: return "pwell";
    case PinRole::BackupPower: return "backup_power";
    case PinRole::Input:
    case PinRole::Output: return "";
  }
  return "";
}

bool CellModel::hasPin(const std::string& pinName) const { return findPin(pinName) != nullptr; }

const Pin* CellModel::findPin(const std::string& pinName) const {
  for (const Pin& p : pins)
    if (p.name == pinName) return &p;
  return nullptr;
}

std::string CellModel::relatedPowerPin() const {
  if (!hasPin("KAPWR")) return "VPWR";
  // The kapwr cells power their output stage from KAPWR; look at the PMOS
  // devices whose drain or source is an output pin.
  for (const Transistor& t : netlist.transistors) {
    if (!t.isPmos()) continue;
    for (const std::string& out : outputs) {
      if ((sameNode(t.drain, out) && sameNode(t.source, "KAPWR")) ||
          (sameNode(t.source, out) && sameNode(t.drain, "KAPWR")))
        return "KAPWR";
    }
  }
  return "VPWR";
}

std::string CellModel::relatedGroundPin() const { return "VGND"; }

std::string CellModel::inputRailPin() const {
  for (const char* rail : {"LOWLVPWR", "VPWRIN"})
    if (hasPin(rail)) return rail;
  return "";
}

CellModel makeCellModel(const Subckt& netlist) {
  CellModel cell;
  cell.name = netlist.name;
  cell.netlist = netlist;
  if (netlist.pins.empty())
    throw FlowError(111, netlist.name, "subckt " + netlist.name + " has no pins");

  std::set<std::string> gates;
  for (const Transistor& t : netlist.transistors) gates.insert(upper(t.gate));

  std::set<std::string> seen;
  for (const std::string& name : netlist.pins) {
    if (!seen.insert(upper(name)).second)
      throw FlowError(110, netlist.name,
                      "pin " + name + " appears twice in subckt " + netlist.name);
    Pin pin;
    pin.name = name;
    if (auto role = pgRoleByName(name)) {
      pin.role = *role;
    } else if (gates.count(upper(name))) {
      pin.role = PinRole::Input;
      cell.inputs.push_back(name);
    } else {
      pin.role = PinRole::Output;
      cell.outputs.push_back(name);
    }
    cell.pins.push_back(pin);
  }

  // Wells take the supply of their rail.  Deliberately simple: VPB->VPWR even
  // on the kapwr cells (no KAPWR-well detection).
  for (const Pin& p : cell.pins) {
    if (!p.isPg()) continue;
    if (p.role == PinRole::NWell)
      cell.pgSupply[p.name] = cell.hasPin("VPWR") ? "VPWR" : p.name;
    else if (p.role == PinRole::PWell)
      cell.pgSupply[p.name] = cell.hasPin("VGND") ? "VGND" : p.name;
    else
      cell.pgSupply[p.name] = p.name;
  }
  return cell;
}

}  // namespace js
