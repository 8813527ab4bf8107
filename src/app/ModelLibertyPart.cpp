// The Liberty of one cell at a corner that was never simulated, from its V/T
// model file (docs/vt-model.md): the model is evaluated on the kit's index
// grid (slews x the model's slew_scale at that VDD) and handed to the same
// table assembler and Liberty writer as measured rows.  Pin capacitance and
// leakage come from the model file's side fits.  Writes FILE.lib and
// FILE.corner (the one-point corner, for `joulescale direct --corner`).
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <string>
#include <vector>

#include "app/ModelLiberty.h"
#include "cell/CellModelFile.h"
#include "corner/VtGrid.h"
#include "fit/VtModel.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyWriter.h"
#include "table/CellTables.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

double number(CommandLine& cl, const std::string& flag, const std::string& v) {
  char* end = nullptr;
  double x = std::strtod(v.c_str(), &end);
  if (v.empty() || *end) cl.fail(90, flag + " needs a number, got '" + v + "'");
  return x;
}

}  // namespace

constexpr int kModelRefine = 2;

int runModelLiberty(int argc, char** argv) {
  std::string modelPath, out;
  double vdd = NAN, temp = NAN;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--model")) modelPath = cl.value();
    else if (cl.is("--vdd")) vdd = number(cl, "--vdd", cl.value());
    else if (cl.is("--temp")) temp = number(cl, "--temp", cl.value());
    else if (cl.is("--out")) out = cl.value();
    else cl.unknown();
  }
  if (modelPath.empty() || out.empty() || std::isnan(vdd) || std::isnan(temp))
    cl.fail(91, "--model FILE.vtm, --vdd V, --temp T and --out FILE.lib are required together");
  if (!(vdd > 0 && vdd <= 2.0)) cl.fail(92, "--vdd out of 0..2 V");
  VtCellModel m = VtModelFile::read(modelPath);
  CellModel cell = CellModelFile::parse(m.cellModelText, modelPath);

  Corner corner;
  char name[64];
  std::snprintf(name, sizeof name, "vt_model_%s", PvtPoint{m.process, vdd, temp, {}}.tag().c_str());
  corner.name = name;
  corner.process = m.process;
  corner.vdds = {vdd};
  corner.temps = {temp};
  corner.kitCorner = m.kitCorner;
  corner.slewScale = std::stod(formatNumber("%.4g", m.slewScaleAt(vdd, temp)));
  corner.sourcePath = modelPath;
  corner.description = "from the V/T model " + modelPath + m.rangeNote(vdd, temp);
  KitLibrary kit = KitLibrary::forCorner(corner);
  // The model's own index (the kit's at its plan), the slew axis scaled as at
  // its fit points, each interval split in two as at lab-nominal: OpenSTA's
  // bilinear interpolation on the 7 x 7 put clkinvkapwr_2's transitions 6 %
  // off direct runs at 0.875 V, 50 C where the model itself was within 3.6 %.
  corner.slewRefine = corner.loadRefine = kModelRefine;
  CharGrid grid;
  std::vector<double> slews;
  for (double s : m.kitSlews) slews.push_back(std::stod(formatNumber("%.4g", s * corner.slewScale)));
  grid.slews = Corner::refineAxis(slews, kModelRefine);
  grid.loads = Corner::refineAxis(m.kitLoads, kModelRefine);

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
  for (const auto& t : m.tables)
    for (double s : grid.slews)
      for (double l : grid.loads) {
        VtPrediction p = m.predict(t, vdd, temp, s, l);
        if (!p.ok || (!t.isDelay() && !(p.value > 0)))
          throw FlowError(3521, modelPath, m.cell + " " + t.key() + ": the model gives no value at slew " +
                                               formatDouble(s) + " s, load " + formatDouble(l) + " F");
        Measurement r = row(t.table, t.pin, t.relatedPin, s, l, p.value, "s");
        r.timingType = t.timingType;
        r.timingSense = t.timingSense;
        r.when = t.when;
        rows.push_back(r);
      }
  for (const auto& sd : m.side) {
    double v = m.sideAt(sd, vdd, temp);
    if (std::isnan(v))
      throw FlowError(3522, modelPath, m.cell + " " + sd.kind + " " + sd.pin + sd.when + ": no measured point reaches " +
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
  entry.tables = TableAssembler::assemble(rows, cell, writer.vdd(), writer.temperature(), corner.process, modelPath);
  entry.area = kit.area(cell.name);
  std::string text = writer.writeLibrary(LibertyWriter::libraryName(corner, cell.name), {entry});
  makeParentDirs(out);
  writeFileAtomic(out, text);
  std::string cornerPath = out.size() > 4 && out.compare(out.size() - 4, 4, ".lib") == 0
                               ? out.substr(0, out.size() - 4) + ".corner"
                               : out + ".corner";
  writeFileAtomic(cornerPath, cornerFileText(corner));
  std::printf("[%s] %s: Liberty from the V/T model at %g V, %g C (slew_scale %g)%s -> %s (+ %s)\n", corner.name.c_str(),
              m.cell.c_str(), vdd, temp, corner.slewScale, m.rangeNote(vdd, temp).c_str(), out.c_str(),
              cornerPath.c_str());
  return 0;
}

}  // namespace js
