// A cell's Liberty at a (VDD, T) that was never simulated, from its V/T model
// (docs/vt-model.md, "Liberty at any (VDD, T)"): the model evaluated on the
// model's own index (the kit's, slew axis x the model's scale at that point,
// each interval split in two) and handed to the same table assembler and
// Liberty writer as measured rows.  Pin capacitance and leakage come from the
// model's side fits.  No ngspice.  A VDD region where the cell's model missed
// its held-out gate (reports/unmet.md, Left out: `vt-model CELL REGION`) gets
// no Liberty.
#pragma once
#include <string>

#include "corner/Corner.h"
#include "corner/LeftOut.h"
#include "fit/VtModel.h"

namespace js {

struct VtModelLibertyText {
  Corner corner;      // the one-point corner (for `joulescale direct --corner`)
  std::string text;   // the Liberty library
};

class VtModelLiberty {
public:
  // Each index interval split in two, as at lab-nominal: OpenSTA's bilinear
  // interpolation on the 7 x 7 put clkinvkapwr_2's transitions 6 % off direct
  // runs at 0.875 V, 50 C where the model itself was within 3.6 %.
  static constexpr int kRefine = 2;
  // The model's own design (chosen on its selection points).  FlowError 3660
  // when `leftOut` names the cell's model in vdd's region, 3585 when the
  // model has no design chosen, 3521 where the model gives no value at an index point, 3522 where no
  // measured point reaches a side quantity; `source` names the model file.
  static VtModelLibertyText write(const VtCellModel& m, double vdd, double temp, const std::string& source,
                                  const LeftOutList& leftOut);
};

}  // namespace js
