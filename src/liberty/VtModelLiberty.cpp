#include "liberty/VtModelLiberty.h"

#include <cmath>
#include <cstdio>
#include <vector>

#include "cell/CellModelFile.h"
#include "corner/VtGrid.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyWriter.h"
#include "table/CellTables.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

VtModelLibertyText VtModelLiberty::write(const VtCellModel& m, double vdd, double temp, const std::string& source,
                                         const LeftOutList& leftOut) {
  if (const LeftOutItem* item = leftOut.vtModel(m.cell, vdd))
    throw FlowError(3660, m.cell + " at " + formatDouble(vdd) + " V",
                    "left out, not written: " + item->describe());
  if (!m.design)
    throw FlowError(3585, source, "no design chosen: `joulescale vt-model` chooses it on the plan's selection points "
                                  "(a --fit-only model has none)");
  const VtDesign design = *m.design;
  CellModel cell = CellModelFile::parse(m.cellModelText, source);
  Corner corner;
  char name[64];
  std::snprintf(name, sizeof name, "vt_model_%s", PvtPoint{m.process, vdd, temp, {}}.tag().c_str());
  corner.name = name;
  corner.process = m.process;
  corner.vdds = {vdd};
  corner.temps = {temp};
  corner.kitCorner = m.kitCorner;
  corner.slewScale = std::stod(formatNumber("%.4g", m.slewScaleAt(vdd, temp)));
  corner.sourcePath = source;
  corner.description = "from the V/T model " + source + m.rangeNote(vdd, temp);
  KitLibrary kit = KitLibrary::forCorner(corner);
  corner.slewRefine = corner.loadRefine = kRefine;
  CharGrid grid;
  std::vector<double> slews;
  for (double s : m.kitSlews) slews.push_back(std::stod(formatNumber("%.4g", s * corner.slewScale)));
  grid.slews = Corner::refineAxis(slews, kRefine);
  grid.loads = Corner::refineAxis(m.kitLoads, kRefine);

  std::vector<Measurement> rows;
  auto row = [&](const std::string& table, const std::string& pin, const std::string& related, double slew,
                 double load, double value, const std::string& unit) {
    Measurement r;
    r.cell = m.cell;
    r.pin = pin;
    r.relatedPin = related;
    r.table = table;
    r.vdd = vdd;
    r.temp = temp;
    r.process = m.process;
    r.inputNetTransition = slew;
    r.totalOutputNetCapacitance = load;
    r.value = value;
    r.unit = unit;
    r.status = "ok";
    r.measure = "vt_model";
    return r;
  };
  // One edge model per arc edge: its delay and transition come from the same prediction.
  for (const auto& delay : m.tables) {
    if (!delay.isDelay()) continue;
    const VtTable& trans = m.tables.at(delay.partner);
    VtEdgeModel edge(m, delay, vdd, temp);
    for (double s : grid.slews)
      for (double l : grid.loads) {
        VtPrediction d, tr;
        edge.predict(s, l, design, d, tr);
        for (const VtTable* t : {&delay, &trans}) {
          const VtPrediction& p = t == &delay ? d : tr;
          if (!p.ok || (t == &trans && !(p.value > 0)))
            throw FlowError(3521, source, m.cell + " " + t->key() + ": the model gives no value at slew " +
                                              formatDouble(s) + " s, load " + formatDouble(l) + " F");
          Measurement r = row(t->table, t->pin, t->relatedPin, s, l, p.value, "s");
          r.timingType = t->timingType;
          r.timingSense = t->timingSense;
          r.when = t->when;
          rows.push_back(r);
        }
      }
  }
  for (const auto& sd : m.side) {
    double v = m.sideAt(sd, vdd, temp);
    if (std::isnan(v))
      throw FlowError(3522, source, m.cell + " " + sd.kind + " " + sd.pin + sd.when + ": no measured point reaches " +
                                           formatDouble(vdd) + " V, " + formatDouble(temp) + " C");
    if (sd.kind == "leakage_power") {
      Measurement r = row(sd.kind, "", "", 0, 0, v, "W");
      r.when = sd.when;
      rows.push_back(r);
    } else {
      for (double s : grid.slews) rows.push_back(row(sd.kind, sd.pin, "", s, 1e-15, v, "F"));
    }
  }

  LibertyWriter writer(kit, corner);
  CellEntry entry;
  entry.model = cell;
  entry.tables = TableAssembler::assemble(rows, cell, writer.vdd(), writer.temperature(), corner.process, source);
  entry.area = kit.area(cell.name);
  return {corner, writer.writeLibrary(LibertyWriter::libraryName(corner, cell.name), {entry})};
}

}  // namespace js
