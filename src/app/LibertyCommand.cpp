// joulescale liberty: one cell's Liberty at a named corner from its CSV and
// the cell-model sidecar beside it (no ngspice).  A corner with several
// (vdd, temp) points gives one library per point.
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "app/Command.h"
#include "app/ModelLiberty.h"
#include "cell/CellModelFile.h"
#include "cell/CellName.h"
#include "corner/Corner.h"
#include "corner/LeftOut.h"
#include "liberty/CellEntryBuilder.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyWriter.h"
#include "measure/ConstraintRow.h"
#include "table/CellTables.h"
#include "table/PvtTables.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale liberty --cell NAME --corner FILE --csv FILE --out FILE.lib\n"
    "                          [--constraints FILE.constraints.csv] [--point TAG] [--left-out FILE.md]\n"
    "\n"
    "Writes the cell's Liberty from its measurement CSV and the cell model beside\n"
    "it (FILE.cell, written by characterise); runs no simulation.  The header,\n"
    "units, thresholds and index templates follow the corner's kit_corner.\n"
    "--constraints adds a latch's setup/hold/min_pulse_width groups.  A corner\n"
    "with several vdd or temperature values gives one library per point,\n"
    "FILE__<tag>.lib (tag e.g. tt_0p60V_n40C).  A failed point refuses the cell.\n"
    "--point TAG writes only that point of the corner, to FILE itself (a V/T\n"
    "grid's point whose neighbours did not switch still gets its library).\n"
    "What missed an accuracy gate is not written: the \"Left out\" table of\n"
    "--left-out (default: the source tree's reports/unmet.md) names cells and arcs\n"
    "per corner.  A left-out cell gets no file (an older one is removed; JS-3610\n"
    "on stderr, exit 0); a left-out arc's timing group is not written (JS-3611).\n"
    "\n"
    "   or: joulescale liberty --model FILE.vtm --vdd V --temp T --out FILE.lib [--left-out FILE.md]\n"
    "Writes the cell's Liberty at any (VDD, T) from its V/T model (docs/vt-model.md)\n"
    "and FILE.corner, the one-point corner for `joulescale direct --corner`.  Where the\n"
    "Left out table names `vt-model CELL REGION` for V's region, nothing is written\n"
    "(an older FILE.lib and FILE.corner are removed) and it exits 1 (JS-3660).\n";

struct Args {
  std::string cell, corner, csv, out, constraints, point, leftOut = LeftOutList::defaultPath();
};

std::string pointPath(const std::string& out, const Corner& point) {
  std::string stem = out;
  if (stem.size() > 4 && stem.compare(stem.size() - 4, 4, ".lib") == 0) stem.resize(stem.size() - 4);
  return stem + "__" + point.pvt().tag() + ".lib";
}

// One library at one PVT point; returns the path written.
std::string writeOne(const Args& a, const Corner& corner, const KitLibrary& kit, const CellModel& model,
                     const std::vector<Measurement>& rows, const std::vector<ConstraintRow>& constraintRows,
                     const std::string& out, const LeftOutList& leftOut) {
  LibertyWriter writer(kit, corner);
  CellEntry entry = CellEntryBuilder::fromRows(kit, model, rows, writer.vdd(), writer.temperature(), corner.process, a.csv);
  for (const auto& l : writer.leaveOutArcs(entry, leftOut))
    std::fprintf(stderr, "JS-3611 %s: %s\n", corner.name.c_str(), l.c_str());
  if (!a.constraints.empty())
    TableAssembler::addConstraints(entry.tables, constraintRows, model, a.constraints);
  std::string text = writer.writeLibrary(LibertyWriter::libraryName(corner, model.name), {entry});
  makeParentDirs(out);
  writeFileAtomic(out, text);
  for (const auto& n : writer.notes()) std::fprintf(stderr, "JS-1020 %s: note: %s\n", corner.name.c_str(), n.c_str());
  std::printf("[%s] %s: Liberty with %zu arcs, %zu constraint groups, header from kit %s%s -> %s\n",
              corner.name.c_str(), model.name.c_str(), entry.tables.arcs.size(), entry.tables.constraints.size(),
              corner.kitCorner.c_str(), corner.rangeNote().c_str(),
              out.c_str());
  return out;
}

int runLiberty(int argc, char** argv) {
  for (int i = 1; i < argc; ++i)   // from a V/T model instead of a CSV (issue 13)
    if (std::string(argv[i]) == "--model") return runModelLiberty(argc, argv);
  Args a;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--corner")) a.corner = cl.value();
    else if (cl.is("--out")) a.out = cl.value();
    else if (cl.is("--cell")) a.cell = cl.value();
    else if (cl.is("--csv")) a.csv = cl.value();
    else if (cl.is("--constraints")) a.constraints = cl.value();
    else if (cl.is("--point")) a.point = cl.value();
    else if (cl.is("--left-out")) a.leftOut = cl.value();
    else cl.unknown();
  }
  if (a.corner.empty() || a.out.empty()) cl.fail(15, "--corner and --out are required");
  if (a.cell.empty() || a.csv.empty()) cl.fail(16, "--cell and --csv are required");
  std::vector<std::string> written;
  try {
    Corner corner = CornerReader::read(a.corner);
    std::string cell = fullCellName(a.cell);
    KitLibrary kit = KitLibrary::forCorner(corner);
    CellModel model = CellModelFile::read(CellModelFile::pathBeside(a.csv));
    if (model.name != cell)
      throw FlowError(1012, CellModelFile::pathBeside(a.csv), "cell model of " + model.name + ", asked for " + cell);
    LeftOutList leftOut = LeftOutList::read(a.leftOut);
    // Not written: no file of this cell where it is left out may be left to
    // look current.  A point of a grid is a corner of its own name
    // (lab-vt__tt_0p90V_125C): the list may leave the cell out there alone.
    auto leftOutAt = [&](const Corner& c, const std::vector<std::string>& paths) {
      const LeftOutItem* item = leftOut.cell(c, cell);
      if (!item) return false;
      for (const auto& path : paths) std::remove(path.c_str());
      std::fprintf(stderr, "JS-3610 %s %s: left out, not written: %s\n", c.name.c_str(), cell.c_str(),
                   item->describe().c_str());
      return true;
    };
    std::vector<std::string> every = {a.out};
    for (const Corner& p : corner.points()) every.push_back(pointPath(a.out, p));
    if (leftOutAt(corner, every)) return 0;
    std::string csvText;
    if (!readFile(a.csv, csvText)) throw FlowError(1013, a.csv, "cannot read measurement CSV");
    std::vector<Measurement> rows = MeasurementSet::fromCsv(csvText, a.csv);
    std::vector<ConstraintRow> constraintRows;
    if (!a.constraints.empty()) {
      std::string text;
      if (!readFile(a.constraints, text)) throw FlowError(1240, a.constraints, "cannot read constraints CSV");
      constraintRows = ConstraintRowSet::fromCsv(text, a.constraints);
    }
    std::vector<Corner> points = corner.points();
    if (!a.point.empty()) {   // one point, written to --out itself
      std::vector<Corner> one;
      for (const Corner& p : points)
        if (p.pvt().tag() == a.point) one.push_back(p);
      if (one.empty()) throw FlowError(2413, a.corner, "corner " + corner.name + " has no point " + a.point);
      points = one;
      corner = one.front();
      rows = PvtTables::rowsAt(rows, corner.pvt());
    }
    if (points.size() == 1) {
      if (leftOutAt(corner, {a.out})) return 0;
      written.push_back(a.out);
      writeOne(a, corner, kit, model, rows, constraintRows, a.out, leftOut);
    } else {
      for (const Corner& p : points) {
        if (leftOutAt(p, {pointPath(a.out, p)})) continue;
        written.push_back(pointPath(a.out, p));
        std::vector<ConstraintRow> pointConstraints;
        for (const auto& r : constraintRows)
          if (std::fabs(r.vdd - p.vdds[0]) < 1e-9 && std::fabs(r.temp - p.temps[0]) < 1e-9)
            pointConstraints.push_back(r);
        writeOne(a, p, kit, model, PvtTables::rowsAt(rows, p.pvt()), pointConstraints, written.back(), leftOut);
      }
    }
  } catch (const FlowError&) {
    // An older output would now describe other inputs: take it away, so no
    // file that looks complete is left behind.
    std::remove(a.out.c_str());
    for (const auto& w : written) std::remove(w.c_str());
    throw;
  }
  return 0;
}

const CommandRegistration registration{
    {"liberty", "one cell's Liberty from its CSV and cell model (one library per PVT point)", kHelp, runLiberty}};

}  // namespace

}  // namespace js
