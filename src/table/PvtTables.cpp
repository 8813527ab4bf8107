#include "table/PvtTables.h"

#include <algorithm>
#include <cmath>

#include "util/FileUtil.h"

namespace js {

namespace {

bool same(double a, double b) { return std::fabs(a - b) <= 1e-9 * std::max(1.0, std::fabs(a)); }

bool at(const Measurement& r, const PvtPoint& p) {
  return r.process == p.process && same(r.vdd, p.vdd) && same(r.temp, p.temp) && r.rails == p.railsText();
}

}  // namespace


std::vector<PvtPoint> PvtTables::points(const std::vector<Measurement>& rows) {
  std::vector<PvtPoint> out;
  for (const auto& r : rows) {
    bool known = false;
    for (const auto& p : out) known = known || at(r, p);
    if (!known) out.push_back({r.process, r.vdd, r.temp, PvtPoint::parseRails(r.rails)});
  }
  return out;
}

std::vector<Measurement> PvtTables::rowsAt(const std::vector<Measurement>& rows, const PvtPoint& p) {
  std::vector<Measurement> out;
  for (const auto& r : rows)
    if (at(r, p)) out.push_back(r);
  return out;
}

std::vector<CellTables> PvtTables::assembleAll(const std::vector<Measurement>& rows, const CellModel& cell,
                                               const std::string& where) {
  std::vector<CellTables> out;
  for (const auto& p : points(rows))
    out.push_back(TableAssembler::assemble(rowsAt(rows, p), cell, p.vdd, p.temp, p.process,
                                           where + " at " + p.tag()));
  return out;
}

std::vector<ArcRecord> PvtTables::arcRecords(const std::vector<CellTables>& perPoint) {
  std::vector<ArcRecord> out;
  if (perPoint.empty()) return out;
  for (size_t a = 0; a < perPoint.front().arcs.size(); ++a) {
    ArcRecord rec;
    rec.arc = perPoint.front().arcs[a].arc;
    for (const auto& t : perPoint) {
      rec.pvt.push_back({t.process, t.vdd, t.temp, {}});
      rec.tables.push_back(t.arcs.at(a));
    }
    out.push_back(std::move(rec));
  }
  return out;
}

}  // namespace js
