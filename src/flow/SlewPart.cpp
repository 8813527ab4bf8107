#include "flow/SlewPart.h"

#include <algorithm>
#include <map>
#include <tuple>

#include "util/Error.h"

namespace js {

SlewPart SlewPart::parse(const std::string& text) {
  size_t slash = text.find('/');
  int k = 0, n = 0;
  try {
    size_t used = 0;
    if (slash != std::string::npos) {
      k = std::stoi(text.substr(0, slash), &used);
      if (used != slash) k = 0;
      n = std::stoi(text.substr(slash + 1), &used);
      if (used != text.size() - slash - 1) n = 0;
    }
  } catch (const std::exception&) {
    k = n = 0;
  }
  if (k < 1 || n < 1) throw FlowError(2301, "--part " + text, "expected K/N with whole numbers 1 <= K <= N");
  if (k > n) throw FlowError(2302, "--part " + text, "part K is past the number of parts N");
  return {k - 1, n};
}

std::string SlewPart::tag() const {
  return "part-" + std::to_string(index + 1) + "-of-" + std::to_string(count);
}

std::vector<size_t> SlewPart::rows(size_t slewCount) const {
  std::vector<size_t> r;
  for (size_t is = size_t(index); is < slewCount; is += size_t(count)) r.push_back(is);
  if (r.empty())
    throw FlowError(2303, tag(), "the grid has only " + std::to_string(slewCount) +
                                     " slew rows: this part would hold none (use fewer parts)");
  return r;
}

CharGrid SlewPart::subGrid(const CharGrid& grid) const {
  CharGrid g;
  g.loads = grid.loads;
  for (size_t is : rows(grid.slews.size())) g.slews.push_back(grid.slews[is]);
  return g;
}

bool SlewPart::holdsLeakage(size_t slewCount) const {
  return slewCount > 0 && (slewCount - 1) % size_t(count) == size_t(index);
}

std::vector<Measurement> SlewPart::join(const std::vector<std::vector<Measurement>>& parts) {
  // First-appearance ranks make the order independent of which part a row came from.
  std::map<std::string, size_t> arcRank, measureRank;
  auto rank = [](std::map<std::string, size_t>& m, const std::string& key) {
    return m.emplace(key, m.size()).first->second;
  };
  auto section = [](const Measurement& r) {
    if (r.table == "leakage_power") return 2;
    if (r.table == "rise_capacitance" || r.table == "fall_capacitance") return 1;
    return 0;
  };
  std::vector<Measurement> rows;
  for (const auto& p : parts)
    for (const auto& r : p) {
      rank(arcRank, r.pin + "|" + r.relatedPin + "|" + r.when);
      rank(measureRank, r.measure);
      rows.push_back(r);
    }
  auto key = [&](const Measurement& r) {
    return std::make_tuple(section(r), r.vdd, r.rails, r.temp, arcRank.at(r.pin + "|" + r.relatedPin + "|" + r.when),
                           r.inputNetTransition, r.totalOutputNetCapacitance, measureRank.at(r.measure));
  };
  std::stable_sort(rows.begin(), rows.end(),
                   [&](const Measurement& a, const Measurement& b) { return key(a) < key(b); });
  return rows;
}

std::vector<ConstraintRow> SlewPart::join(const std::vector<std::vector<ConstraintRow>>& parts) {
  std::map<std::pair<double, double>, size_t> pointRank;
  std::vector<ConstraintRow> rows;
  for (const auto& p : parts)
    for (const auto& r : p) {
      pointRank.emplace(std::make_pair(r.vdd, r.temp), pointRank.size());
      rows.push_back(r);
    }
  auto key = [&](const ConstraintRow& r) {
    return std::make_pair(pointRank.at({r.vdd, r.temp}), r.relatedPinTransition);
  };
  std::stable_sort(rows.begin(), rows.end(),
                   [&](const ConstraintRow& a, const ConstraintRow& b) { return key(a) < key(b); });
  return rows;
}

}  // namespace js
