// A cell as the characteriser sees it: pins with roles, supplies, functions, arcs.
#pragma once
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "cell/Netlist.h"

namespace js {

enum class PinRole { Input, Output, PrimaryPower, PrimaryGround, NWell, PWell, BackupPower };
const char* pgTypeName(PinRole role);  // Liberty pg_type: primary_power, ..., backup_power

struct Pin {
  std::string name;
  PinRole role = PinRole::Input;
  bool isPg() const { return role != PinRole::Input && role != PinRole::Output; }
  bool isGround() const { return role == PinRole::PrimaryGround || role == PinRole::PWell; }
};

// An input vector assignment: pin name -> logic level.
using PinLevels = std::map<std::string, bool>;

struct TimingArc {
  std::string pin;          // output pin (Liberty pin group)
  std::string relatedPin;   // input pin
  std::string timingType;   // combinational | rising_edge | falling_edge
  std::string timingSense;  // positive_unate | negative_unate | non_unate
  std::string when;         // Liberty when string, "" if the arc needs none
  PinLevels sideInputs;     // levels of the other inputs that sensitise the arc
};

struct LatchInfo {
  std::string dataIn;       // D
  std::string enable;       // SLEEP_B (Liberty enable expression, e.g. "SLEEP_B" or "!GATE")
  std::string enablePin;    // SLEEP_B
  bool enableActiveHigh = true;
};

struct OutputFunction {
  std::string pin;
  std::string function;     // Liberty function string, e.g. "(A&!SLEEP)", or "IQ" for the latch
  // Combinational truth table over the cell's input order: index bit i = input i.
  std::vector<int> truth;   // 0/1 per vector; empty for a latch output
  std::optional<LatchInfo> latch;
};

struct CellModel {
  std::string name;
  Subckt netlist;
  std::vector<Pin> pins;                    // subckt order
  std::vector<std::string> inputs;          // signal inputs, subckt order
  std::vector<std::string> outputs;
  std::vector<OutputFunction> functions;    // one per output
  std::vector<TimingArc> arcs;

  // pg pin -> supply it sits on (VPWR, VGND, KAPWR...); VPB->VPWR (or KAPWR
  // when the PMOS body sits on the KAPWR rail), VNB->VGND.
  std::map<std::string, std::string> pgSupply;
  // The power pin the signal pins are related to (KAPWR on the kapwr cells).
  std::string relatedPowerPin() const;
  std::string relatedGroundPin() const;
  // A level shifter's input domain: LOWLVPWR or VPWRIN when the cell has one
  // (its inputs swing to that rail, its output to VPWR); "" otherwise.
  std::string inputRailPin() const;
  bool hasPin(const std::string& name) const;
  const Pin* findPin(const std::string& name) const;
};

// Pin roles from names and transistor connections.  pg names: VPWR, VGND,
// VPB, VNB, KAPWR, LOWLVPWR, VPWRIN.  Outputs: signal pins driven by a
// drain/source of both an NMOS and a PMOS and not connected to any gate of a
// transistor whose other terminals... (see CellModel.cpp).
CellModel makeCellModel(const Subckt& netlist);

}  // namespace js
