// What the direct (transistor-level) validation simulates: arcs with the
// input levels that exercise them, and off-grid (slew, load) points drawn by
// a fixed-seed generator.
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "cell/CellModel.h"
#include "corner/CharGrid.h"

namespace js {

// One input edge of one timing arc.  `phases` are the input levels before the
// first edge and after each edge; the last edge is the measured one and moves
// `relatedPin` (rising when inputRises).  Combinational arcs have two phases;
// the latch's enable arc four (open with the old data, close, move the data,
// open: the output takes the new data).
struct DirectArc {
  std::string relatedPin, pin;     // Liberty related_pin and pin
  std::string timingType;          // combinational | rising_edge | falling_edge
  bool inputRises = true;
  std::vector<PinLevels> phases;
  // "A ^ -> X", "SLEEP_B ^ -> Q (D=1)": the arc as the report names it.
  std::string label() const;
  // Pins that are not the related pin, with their level at the measured edge.
  PinLevels sideLevels() const;
};

struct DirectPoint {
  DirectArc arc;
  double slew = 0;   // input_net_transition, s
  double load = 0;   // total_output_net_capacitance, F
  std::string place; // "" for a drawn point; a fixed one says where ("last slew, first load interval")
};

class DirectPointGenerator {
public:
  // The stated seed of the validation sample.  Each arc draws from its own
  // std::mt19937 seeded with seed + fnv1a(salt) + 7919 * (arc's position in
  // arcs), so adding points to one arc does not move the others' and cells
  // (salt = cell name) do not share their slews.
  static constexpr std::uint32_t kSeed = 20250505u;
  // Points closer than this (relative) to a grid value on either axis are
  // redrawn: a point on the grid would not test interpolation.
  static constexpr double kMinGridDistance = 0.03;

  // Every input edge of every arc of the cell: rise and fall of each
  // combinational arc; the latch enable arc opening with data 1 and with 0.
  static std::vector<DirectArc> arcsOf(const CellModel& cell);

  // perArc points per arc, log-uniform in [first, last] of each grid axis,
  // none within kMinGridDistance of a grid value.  Deterministic for a seed.
  static std::vector<DirectPoint> generate(const std::vector<DirectArc>& arcs, const CharGrid& grid, int perArc,
                                           std::uint32_t seed = kSeed, const std::string& salt = "");
  // The fixed list: for every arc, one point in each corner cell of the
  // table (first or last interval of each axis), at the middle of both
  // intervals, where bilinear interpolation of a curved table is furthest
  // from its grid points.  Together they lie in the last interval of each axis.
  static std::vector<DirectPoint> tableCorners(const std::vector<DirectArc>& arcs, const CharGrid& grid);
  static std::uint32_t fnv1a(const std::string& text);
  // True if v lies within kMinGridDistance (relative) of a value of axis.
  static bool nearGrid(double v, const std::vector<double>& axis);
};

}  // namespace js
