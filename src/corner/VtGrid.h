// A voltage-temperature grid (corners/*.grid): one process, a list of
// temperatures and VDD bands.  Each band is a corner of its own (its VDDs,
// its slew/load scaling: the axes span what the cell produces there) and is
// one ngspice session per cell; the grid's points are every (VDD, T) of
// every band.  Syntax: corner keys at the top (shared), then sections
//   [band NAME]
//   vdd = ...           and any other corner key not given at the top
#pragma once
#include <string>
#include <vector>

#include "corner/Corner.h"

namespace js {

struct VtGrid {
  std::string name;             // lab-vt
  std::string sourcePath;
  std::vector<Corner> bands;    // each named as the grid (its points are the grid's)
  std::vector<std::string> bandNames;   // the [band NAME] of each
  // Every VDD of the grid, ascending, and every temperature.
  std::vector<double> vdds() const;
  std::vector<double> temps() const;
  // Every (VDD, T) as a one-point corner named <grid>__<tag>, VDD ascending then T.
  std::vector<Corner> points() const;
  // The band holding vdd (FlowError 2406 when none does).
  const Corner& bandOf(double vdd) const;
  std::string bandNameOf(double vdd) const;
  // A point by its tag (tt_1p30V_n40C); FlowError 2407 when the grid has none.
  Corner point(const std::string& tag) const;
  // The grid step around vdd: the smaller distance to a neighbouring grid VDD.
  double stepAt(double vdd) const;
  // The grid VDD nearest to `want` (of two equally near, the lower).
  double nearestVdd(double want) const;
  bool extrapolated() const;
};

class VtGridReader {
public:
  static VtGrid read(const std::string& path);
  static VtGrid parse(const std::string& text, const std::string& path);
};

// A corner as corner-file text (CornerReader::parse reads it back the same).
std::string cornerFileText(const Corner& c);

}  // namespace js
