#include "verify/DirectPoints.h"

#include <cmath>
#include <random>

#include "util/Error.h"

namespace js {

std::string DirectArc::label() const {
  std::string s = relatedPin + (inputRises ? " ^" : " v") + " -> " + pin;
  if (timingType != "combinational" && !phases.empty()) {
    std::string sides;
    for (const auto& kv : sideLevels()) sides += (sides.empty() ? "" : " ") + kv.first + "=" + (kv.second ? "1" : "0");
    if (!sides.empty()) s += " (" + sides + ")";
  }
  return s;
}

PinLevels DirectArc::sideLevels() const {
  PinLevels sides = phases.empty() ? PinLevels{} : phases.back();
  sides.erase(relatedPin);
  return sides;
}

std::vector<DirectArc> DirectPointGenerator::arcsOf(const CellModel& cell) {
  std::vector<DirectArc> out;
  for (const auto& arc : cell.arcs) {
    const OutputFunction* f = nullptr;
    for (const auto& fn : cell.functions)
      if (fn.pin == arc.pin) f = &fn;
    if (!f) throw FlowError(1317, cell.name, "no function for output " + arc.pin);
    if (arc.timingType == "combinational") {
      for (bool rise : {true, false}) {
        DirectArc d{arc.relatedPin, arc.pin, arc.timingType, rise, {}};
        PinLevels before = arc.sideInputs, after = arc.sideInputs;
        before[arc.relatedPin] = !rise;
        after[arc.relatedPin] = rise;
        d.phases = {before, after};
        out.push_back(d);
      }
    } else if (f->latch && (arc.timingType == "rising_edge" || arc.timingType == "falling_edge")) {
      const LatchInfo& latch = *f->latch;
      bool open = latch.enableActiveHigh;
      for (bool data : {true, false}) {
        DirectArc d{arc.relatedPin, arc.pin, arc.timingType, open, {}};
        PinLevels p = arc.sideInputs;
        p[latch.enablePin] = open;
        p[latch.dataIn] = !data;
        d.phases.push_back(p);   // transparent, old data
        p[latch.enablePin] = !open;
        d.phases.push_back(p);   // closed
        p[latch.dataIn] = data;
        d.phases.push_back(p);   // data moves while closed
        p[latch.enablePin] = open;
        d.phases.push_back(p);   // opens: the measured edge
        out.push_back(d);
      }
    } else {
      throw FlowError(1318, cell.name, "no direct stimulus for " + arc.timingType + " arc " + arc.relatedPin +
                                           " -> " + arc.pin);
    }
  }
  return out;
}

namespace {
void requireIntervals(const CharGrid& grid) {
  if (grid.slews.size() < 2 || grid.loads.size() < 2)
    throw FlowError(1309, "direct points", "grid needs at least two values per axis");
}
}  // namespace

bool DirectPointGenerator::nearGrid(double v, const std::vector<double>& axis) {
  for (double g : axis)
    if (std::fabs(v - g) <= kMinGridDistance * g) return true;
  return false;
}

std::uint32_t DirectPointGenerator::fnv1a(const std::string& text) {
  std::uint32_t h = 2166136261u;
  for (unsigned char c : text) h = (h ^ c) * 16777619u;
  return h;
}

std::vector<DirectPoint> DirectPointGenerator::generate(const std::vector<DirectArc>& arcs, const CharGrid& grid,
                                                        int perArc, std::uint32_t seed, const std::string& salt) {
  requireIntervals(grid);
  std::vector<DirectPoint> out;
  for (size_t a = 0; a < arcs.size(); ++a) {
    std::mt19937 rng(seed + (salt.empty() ? 0u : fnv1a(salt)) + 7919u * std::uint32_t(a));
    // u in (0, 1) from the raw 32-bit draws: the same on every standard library.
    auto uniform = [&]() { return (double(rng()) + 0.5) / 4294967296.0; };
    auto draw = [&](const std::vector<double>& axis) {
      double lo = std::log(axis.front()), hi = std::log(axis.back());
      for (int tries = 0; tries < 1000; ++tries) {
        double v = std::exp(lo + (hi - lo) * uniform());
        if (v > axis.front() && v < axis.back() && !nearGrid(v, axis)) return v;
      }
      throw FlowError(1319, "direct points", "no off-grid value found in 1000 draws");
    };
    for (int i = 0; i < perArc; ++i) {
      DirectPoint p;
      p.arc = arcs[a];
      p.slew = draw(grid.slews);
      p.load = draw(grid.loads);
      out.push_back(p);
    }
  }
  return out;
}

std::vector<DirectPoint> DirectPointGenerator::tableCorners(const std::vector<DirectArc>& arcs, const CharGrid& grid) {
  requireIntervals(grid);
  auto middle = [](const std::vector<double>& axis, bool last) {
    size_t i = last ? axis.size() - 2 : 0;
    return 0.5 * (axis[i] + axis[i + 1]);
  };
  std::vector<DirectPoint> out;
  for (const auto& arc : arcs)
    for (bool lastSlew : {false, true})
      for (bool lastLoad : {false, true})
        out.push_back({arc, middle(grid.slews, lastSlew), middle(grid.loads, lastLoad),
                       std::string(lastSlew ? "last" : "first") + " slew, " + (lastLoad ? "last" : "first") +
                           " load interval"});
  return out;
}

}  // namespace js
