#include "deck/CapacitanceProcedure.h"

#include <cmath>
#include <sstream>

#include "deck/PointRow.h"
#include "deck/PulseStimulus.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {
namespace {
std::string num(double v) { return formatDouble(v, 10); }
}  // namespace

std::vector<CapacitanceProbe> CapacitanceProcedure::plan(const CellModel& cell,
                                                            const std::vector<TransientKind>& kinds) {
  std::vector<CapacitanceProbe> probes;
  for (const auto& in : cell.inputs) {
    bool found = false;
    for (const auto& kind : kinds) {
      for (size_t e = 1; e < kind.phases.size() && !found; ++e)
        if (kind.phases[e].at(in) && !kind.phases[e - 1].at(in)) {
          CapacitanceProbe probe{in, kind.phases[e - 1], cell.inputRailPin()};
          probe.sides.erase(in);
          probes.push_back(probe);
          found = true;
        }
      if (found) break;
    }
    if (!found) {  // an input no arc uses: others low
      CapacitanceProbe probe{in, {}, cell.inputRailPin()};
      for (const auto& other : cell.inputs)
        if (other != in) probe.sides[other] = false;
      probes.push_back(probe);
    }
  }
  return probes;
}

size_t CapacitanceProcedure::rowCount(const Corner& corner, const CharGrid& grid) {
  return corner.supplyPoints().size() * corner.temps.size() * grid.slews.size();
}

DeckFragment CapacitanceProcedure::write(const CellModel& cell, const std::vector<CapacitanceProbe>& probes,
                                         const Corner& corner, const CharGrid& grid) {
  TemplateText tCapacitance = TemplateText::load("capacitance_transient.sp");
  const std::string nt = std::to_string(corner.temps.size());
  const std::string ns = std::to_string(grid.slews.size());
  DeckFragment f;
  std::ostringstream vectors, blocks;
  const size_t ncap = rowCount(corner, grid);
  f.columns.push_back("cap_index");
  for (const auto& probe : probes) {
    for (const char* t : {"rise_capacitance__", "fall_capacitance__"}) {
      vectors << "let " << t << probe.pin << " = vector(" << ncap << ")*0\n";
      f.columns.push_back(t + probe.pin);
    }
    vectors << "let capstatus__" << probe.pin << " = vector(" << ncap << ")*0 - 1\n";
    f.columns.push_back("capstatus__" + probe.pin);
    std::vector<PinLevels> phases(4, probe.sides);
    phases[1][probe.pin] = true;
    phases[0][probe.pin] = phases[2][probe.pin] = phases[3][probe.pin] = false;
    std::string sides;
    for (const auto& kv : probe.sides) sides += (sides.empty() ? "" : " ") + kv.first + "=" + (kv.second ? "1" : "0");
    blocks << tCapacitance.fill({{"PIN", probe.pin},
                                    {"SIDES", sides.empty() ? "none" : sides},
                                    {"LOAD", num(load)},
                                    {"STIMULUS", chop(PulseStimulus::alterLines(cell, phases, "capacitance of " + probe.pin))},
                                    {"NTEMP", nt},
                                    {"NSLEW", ns}});
  }
  f.vectors = vectors.str();
  f.blocks = blocks.str();
  return f;
}

std::vector<Measurement> CapacitanceProcedure::read(const std::string& cell,
                                                    const std::vector<CapacitanceProbe>& probes,
                                                    const Corner& corner, const CharGrid& grid,
                                                    const WrdataTable& results) {
  const auto supplyPoints = corner.supplyPoints();
  const size_t nv = supplyPoints.size(), nt = corner.temps.size(), ns = grid.slews.size();
  std::vector<Measurement> rows;
  if (results.rows() != nv * nt * ns)
    throw FlowError(803, cell, "capacitance file has " + std::to_string(results.rows()) +
                                        " rows, expected " + std::to_string(nv * nt * ns));
  for (size_t iv = 0; iv < nv; ++iv)
    for (size_t it = 0; it < nt; ++it)
      for (const auto& probe : probes)
        for (const char* table : {"rise_capacitance", "fall_capacitance"})
          for (size_t is = 0; is < ns; ++is) {
            size_t q = (iv * nt + it) * ns + is;
            Measurement r = pointRow(cell, corner, supplyPoints[iv], corner.temps[it]);
            r.pin = probe.pin;
            r.table = table;
            r.inputNetTransition = grid.slews[is];
            r.totalOutputNetCapacitance = load;
            r.unit = "F";
            r.measure = std::string(table) + "__" + probe.pin;
            r.status = MeasurementSet::statusName(int(std::lround(results.column("capstatus__" + probe.pin)[q])));
            // charge drawn from the input source over its ramp, per volt of its swing
            const auto& rails = supplyPoints[iv].rails;
            double swing = probe.rail.empty() ? r.vdd
                           : rails.count(probe.rail) ? rails.at(probe.rail)
                                                     : corner.supplyVoltage(probe.rail, r.vdd);
            r.value = r.status == "ok" ? std::fabs(results.column(r.measure)[q]) / swing : 0.0;
            rows.push_back(r);
          }
  return rows;
}

}  // namespace js
