// What missed an accuracy gate is not written.  reports/unmet.md's section
// "## Left out" names each such cell, arc, corner or model region with the gate
// it missed and its measured error; every writer of a library or model reads
// that table and leaves the item out.  An item stays there until its gate is
// run again and passes.
//
// The item (first column, in backquotes) is one of
//   liberty CORNER                       every cell at that corner
//   liberty CORNER CELL                  one cell
//   liberty CORNER CELL RELATED PIN      one timing arc (both edges)
//   vt-model CELL REGION                 the V/T model's Liberty in a VDD region
//   pocv CORNER                          the POCV (ocv_sigma) library of a corner
// CORNER is a corner's name, with "@NETLIST" for a netlist other than the kit's
// (ss_n40C_1v28@extracted); CELL is the short name (nand2_1) or the full one.
#pragma once
#include <string>
#include <vector>

#include "corner/Corner.h"

namespace js {

// The V/T model's supply regions (its held-out gate is judged per region).
std::string vtRegion(double vdd);
const std::vector<std::string>& vtRegions();

struct LeftOutItem {
  std::string product;              // liberty | vt-model | pocv
  std::string corner, cell;         // cell: full name, "" = every cell
  std::string relatedPin, pin;      // an arc; "" = the whole cell
  std::string region;               // vt-model
  std::string gate;                 // the figure it missed
  std::string measured;             // as the table gives it
  std::string where;                // reports/unmet.md:LINE
  // "liberty ff_n40C_1v76 nand2_1 B Y": the item as the table writes it (short cell name)
  std::string text() const;
  // "liberty ff_n40C_1v76 nand2_1 B Y (direct-worst-delay-error 7.00 %, reports/unmet.md:40)"
  std::string describe() const;
  // A report's plain line for the item, never read as a figure:
  // "- `liberty ff_n40C_1v76 nand2_1 B Y` (`direct-worst-delay-error`, 7.00 % when listed, reports/unmet.md:40): WHAT\n"
  std::string reportLine(const std::string& what) const;
};

class LeftOutList {
public:
  // The table of the "## Left out" section; a row that does not parse is a
  // FlowError (3601-3608, 3615-3617) naming its line.  No section: an empty list.
  static LeftOutList parse(const std::string& markdown, const std::string& path);
  // FlowError 3600 when the file cannot be read: a list that cannot be read
  // never means "nothing is left out".
  static LeftOutList read(const std::string& path);
  // reports/unmet.md of the source tree this binary was built from.
  static std::string defaultPath();
  static LeftOutList readDefault() { return read(defaultPath()); }

  // How a corner is named in an item: its name, "@netlist" unless the kit's.
  static std::string cornerId(const Corner& corner);

  // The row that leaves this cell out at this corner (whole corner or the cell), or null.
  const LeftOutItem* cell(const Corner& corner, const std::string& cell) const;
  // The row that leaves this arc out (not the whole cell), or null.
  const LeftOutItem* arc(const Corner& corner, const std::string& cell, const std::string& relatedPin,
                         const std::string& pin) const;
  const LeftOutItem* vtModel(const std::string& cell, double vdd) const;
  const LeftOutItem* vtModelRegion(const std::string& cell, const std::string& region) const;
  // Every row that leaves this corner's POCV library out (one per gate it missed).
  std::vector<LeftOutItem> pocv(const Corner& corner) const;

  const std::vector<LeftOutItem>& items() const { return items_; }
  // The rows that missed one of these gates.  A gate judges the items left out
  // for other gates like any other: leaving an item out for one gate never
  // makes another gate laxer.
  LeftOutList forGates(const std::vector<std::string>& gates) const;

private:
  std::vector<LeftOutItem> items_;
};

}  // namespace js
