// joulescale liberty: one cell's Liberty at a named corner from its CSV.
// joulescale merge:   the per-cell files of a corner as one library.
#include <cstdio>
#include <string>
#include <vector>

#include "util/CommandLine.h"
#include "cell/CellName.h"
#include "flow/Characteriser.h"
#include "app/Commands.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyWriter.h"
#include "table/CellTables.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

constexpr int kErrCommandLine = 1000;
constexpr int kErrNoKit = 1011;
constexpr int kErrConstraintsCsv = 1240;

const char* kUsage =
    "usage: joulescale liberty --cell NAME --corner FILE --csv FILE --out FILE.lib [--cache DIR]\n"
    "                         [--constraints FILE.constraints.csv]   (a latch's setup/hold/min_pulse_width)\n"
    "       joulescale merge --corner FILE --out FILE.lib IN.lib...\n";

struct Args {
  std::string cell, corner, csv, out, cache = "cache";
  std::string constraints;   // optional: joulescale constraints' CSV
  std::vector<std::string> inputs;
};

Args parseArgs(int argc, char** argv, bool merge) {
  Args a;
  CommandLine cl(argc, argv, kErrCommandLine, kUsage);
  while (cl.next()) {
    if (cl.is("--corner")) a.corner = cl.value();
    else if (cl.is("--out")) a.out = cl.value();
    else if (!merge && cl.is("--cell")) a.cell = cl.value();
    else if (!merge && cl.is("--csv")) a.csv = cl.value();
    else if (!merge && cl.is("--cache")) a.cache = cl.value();
    else if (!merge && cl.is("--constraints")) a.constraints = cl.value();
    else if (merge && !cl.arg().empty() && cl.arg()[0] != '-') a.inputs.push_back(cl.arg());
    else cl.unknown();
  }
  if (a.corner.empty() || a.out.empty()) cl.fail("--corner and --out are required");
  if (!merge && (a.cell.empty() || a.csv.empty())) cl.fail("--cell and --csv are required");
  if (merge && a.inputs.empty()) cl.fail("no input Liberty files");
  return a;
}


KitLibrary readKit(const Corner& corner) {
  std::string path = kitLibertyPath(pdkRootFromEnv(), corner.kitCorner);
  if (!fileExists(path))
    throw FlowError(kErrNoKit, corner.sourcePath,
                    "kit_corner " + corner.kitCorner + ": no kit Liberty at " + path);
  return KitLibrary::read(path);
}

void makeParentDir(const std::string& path) {
  size_t slash = path.find_last_of('/');
  if (slash != std::string::npos && slash > 0) makeDirs(path.substr(0, slash));
}

std::string extrapolatedText(const Corner& c) {
  return c.extrapolated() ? ", EXTRAPOLATED beyond -40..125 C" : "";
}

int runLiberty(const Args& a) {
  Corner corner = CornerReader::read(a.corner);
  std::string cell = fullCellName(a.cell);
  KitLibrary kit = readKit(corner);
  LibertyWriter writer(kit, corner);

  std::string csvText;
  if (!readFile(a.csv, csvText)) throw FlowError(1002, a.csv, "cannot read measurement CSV");
  std::vector<Measurement> rows = MeasurementSet::fromCsv(csvText, a.csv);

  Characteriser flow(FlowPaths::fromEnvironment(a.cache));
  CellEntry entry;
  entry.model = flow.cellModel(cell);
  entry.tables = TableAssembler::assemble(rows, entry.model, writer.vdd(), writer.temperature(),
                                          corner.process, a.csv);
  if (!a.constraints.empty()) {
    std::string text;
    if (!readFile(a.constraints, text)) throw FlowError(kErrConstraintsCsv, a.constraints, "cannot read constraints CSV");
    TableAssembler::addConstraints(entry.tables, ConstraintRowSet::fromCsv(text, a.constraints),
                                   entry.model, a.constraints);
  }
  entry.area = kit.area(cell);
  if (!entry.model.arcs.empty()) {
    const TimingArc& first = entry.model.arcs.front();
    try {
      entry.kitGrid = kit.delayGrid(cell, first.pin, first.relatedPin);
    } catch (const FlowError&) {
      // No kit arc to compare with: the comment then says "measured grid".
    }
  }
  std::string text = writer.writeLibrary(LibertyWriter::libraryName(corner, cell), {entry});
  makeParentDir(a.out);
  writeFileAtomic(a.out, text);
  for (const auto& n : writer.notes()) std::fprintf(stderr, "JS-1020 %s: note: %s\n", corner.name.c_str(), n.c_str());
  std::printf("[%s] %s: Liberty with %zu arcs, %zu constraint groups, header from kit %s%s -> %s\n",
              corner.name.c_str(), cell.c_str(), entry.tables.arcs.size(), entry.tables.constraints.size(),
              corner.kitCorner.c_str(), extrapolatedText(corner).c_str(),
              a.out.c_str());
  return 0;
}

int runMerge(const Args& a) {
  Corner corner = CornerReader::read(a.corner);
  KitLibrary kit = readKit(corner);
  LibertyWriter writer(kit, corner);
  std::string text = writer.mergeLibraries(LibertyWriter::libraryName(corner), a.inputs);
  makeParentDir(a.out);
  writeFileAtomic(a.out, text);
  std::printf("[%s] merged %zu Liberty files%s -> %s\n", corner.name.c_str(), a.inputs.size(),
              extrapolatedText(corner).c_str(), a.out.c_str());
  return 0;
}

}  // namespace

int runLibertyCommand(int argc, char** argv) {
  bool merge = std::string(argv[0]) == "merge";
  Args a = parseArgs(argc, argv, merge);
  try {
    return merge ? runMerge(a) : runLiberty(a);
  } catch (const FlowError&) {
    // An older output would now describe other inputs: take it away, so no
    // file that looks complete is left behind.
    std::remove(a.out.c_str());
    throw;
  }
}

}  // namespace js
