// Layout-extracted netlists: Magic extracts a kit cell's .mag (devices with
// ad/as/pd/ps, parasitic capacitances, resistance networks), Netgen compares
// the devices with the kit's netlist of the same cell (LVS), and the
// extracted subckt is written with the kit's pin order.  Stage: above cell
// (reads kit subckts), below deck; run from app (Characteriser, extract).
#pragma once
#include <string>
#include <vector>

#include "cell/Netlist.h"

namespace js {

struct Extraction {
  std::string cell;          // sky130_fd_sc_hd__lpflow_clkinvkapwr_2
  std::string netlistPath;   // DIR/<cell>.spice: the subckt the flow reads
  std::string lvsReport;     // DIR/lvs.out
  size_t transistors = 0, capacitors = 0, resistors = 0;
  double magicSeconds = 0, netgenSeconds = 0;
};

class LayoutExtractor {
public:
  explicit LayoutExtractor(std::string pdkRoot);

  // Extracts `cell` (full name) into `dir` and runs LVS; the netlist is
  // written only when LVS matches.  `resistance`: Magic's extresist networks
  // in the netlist; off by default, capacitances only: with them the delays
  // overshoot the kit's (reports/kit-agreement.md).  FlowError 2101..2108.
  Extraction extract(const std::string& cell, const std::string& dir, bool resistance = false) const;

  std::string magPath(const std::string& cell) const;   // libs.ref/.../mag/<cell>.mag
  std::string kitNetlist() const;                       // the kit's plain SPICE
  // The netlist LVS compares with and the pin order is taken from: the kit's.
  std::string reference() const { return kitNetlist(); }
  std::string lvsSetup() const;                         // libs.tech/netgen/sky130A_setup.tcl
  std::string magicRc() const;                          // libs.tech/magic/sky130A.magicrc

  // "" when Netgen's report says the circuits match uniquely without
  // property errors; else the first reason, for the error line.
  static std::string lvsVerdict(const std::string& lvsReport);
  // The .subckt card of `text` rewritten with `pins` in this order (the kit's);
  // false if the two pin sets differ.
  static bool reorderPins(std::string& text, const std::string& cell, const std::vector<std::string>& pins);
  // extresist splits a net into subnodes `net.t3` (device terminals) and
  // `net.n5` (inner nodes).  The transistors' terminals are renamed to their
  // net so the cell model sees which pins drive gates; the subckt text (what
  // ngspice simulates) keeps the subnodes.  No-op on the kit's netlists.
  static void collapseSubnodes(Subckt& subckt);
  // Magic writes the parasitic elements in hash-table order, which changes
  // from run to run; the run cache keys on the deck text.  Transistors keep
  // their order; C and R cards are sorted (a capacitor's two nodes in name
  // order) and renumbered.  Text outside the element cards is kept.
  static std::string canonicalElements(const std::string& subcktText);
  static std::string netOfSubnode(const std::string& node);

  // The Tcl script for Magic: the source tree's tcl/extract_cell.tcl.
  static std::string scriptTemplatePath();

private:
  std::string pdkRoot_;
};

}  // namespace js
