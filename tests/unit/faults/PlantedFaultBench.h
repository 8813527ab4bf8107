// The product path for planted faults (test code only): characterise (the
// joulescale binary, with --netlist or --decks pointing at a changed copy)
// -> Liberty (the joulescale binary, or in process with a LibertyWriter
// subclass that plants a writer bug) -> validation (DirectAgreement: OpenSTA
// on that Liberty against one-point ngspice runs of the kit's own netlist
// with the source tree's decks, so the reference never shares the fault).
#pragma once
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <functional>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "TestSupport.h"
#include "cell/CellModelFile.h"
#include "cell/Netlist.h"
#include "corner/Corner.h"
#include "flow/FlowPaths.h"
#include "liberty/CellEntryBuilder.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyWriter.h"
#include "measure/Measurement.h"
#include "util/FileUtil.h"
#include "verify/DirectAgreement.h"

namespace js::faults {

const std::string kClkinv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";

inline std::string workDir() { return std::string(JS_BINARY_DIR) + "/planted-faults"; }
inline FlowPaths paths() { return FlowPaths::fromEnvironment(test::testCache()); }

// lab-nominal is the lab's 13x13 corner (corners/); hot-7x7 is hot sign-off
// (ss, 1.60 V, 100 C) on the kit's own 7x7 grid (tests/cases/faults/).
inline std::string cornerPath(const std::string& name) {
  if (name == "lab-nominal") return test::sourceDir() + "/corners/lab-nominal.corner";
  return test::casesDir() + "/faults/" + name + ".corner";
}
inline Corner corner(const std::string& name) { return CornerReader::read(cornerPath(name)); }

inline std::string replaceAll(std::string s, const std::string& from, const std::string& to) {
  for (size_t at = 0; (at = s.find(from, at)) != std::string::npos; at += to.size()) s.replace(at, from.size(), to);
  return s;
}

// A copy of decks/ with one template edited: what a bug in that template is.
inline std::string deckCopy(const std::string& tag, const std::string& file,
                            const std::function<std::string(const std::string&)>& edit) {
  std::string dir = workDir() + "/" + tag + "-decks", out;
  EXPECT_EQ(test::runShell("rm -rf '" + dir + "' && mkdir -p '" + dir + "' && cp -R '" + test::sourceDir() +
                               "/decks/.' '" + dir + "/'",
                           out),
            0)
      << out;
  std::string text;
  EXPECT_TRUE(readFile(dir + "/" + file, text)) << file;
  std::string changed = edit(text);
  EXPECT_NE(changed, text) << "decks/" << file << " no longer reads that way: update the fault";
  writeFileAtomic(dir + "/" + file, changed);
  return dir;
}

// A netlist holding only `cell`, with the length of each named transistor doubled.
inline std::string netlistWithLongerDevices(const std::string& cell, const std::set<std::string>& devices,
                                            const std::string& tag) {
  Subckt s = NetlistReader::readCell(paths().netlist(), cell);
  std::string out;
  size_t changedDevices = 0;
  for (const auto& line : split(s.text, '\n')) {
    auto words = splitWhitespace(line);
    if (words.empty() || !devices.count(words[0])) {
      out += line + "\n";
      continue;
    }
    std::string changed;
    for (const auto& w : words) {
      double l = 0;
      if (w.rfind("l=", 0) == 0 && NetlistReader::parseNumber(w.substr(2), l))
        changed += " l=" + formatDouble(2 * l * 1e6, 8) + "u";   // kit cards are in um under scale=1e-6
      else
        changed += (changed.empty() ? "" : " ") + w;
    }
    ++changedDevices;
    out += changed + "\n";
  }
  EXPECT_EQ(changedDevices, devices.size()) << "the kit netlist no longer has those devices: update the fault";
  std::string path = workDir() + "/" + tag + ".spice";
  makeDirs(workDir());
  writeFileAtomic(path, out);
  return path;
}

struct Characterised {
  std::string dir, csv;
};

// joulescale characterise (the binary); extra: e.g. {"--decks", dir}.
inline Characterised characterise(const std::string& cell, const std::string& cornerName, const std::string& tag,
                                  const std::vector<std::string>& extra = {}) {
  Characterised c;
  c.dir = workDir() + "/" + tag;
  makeDirs(c.dir);
  std::string cmd = std::string(JS_BINARY_DIR) + "/joulescale characterise -q --cell " + cell + " --corner '" +
                    cornerPath(cornerName) + "' --out '" + c.dir + "' --cache '" + test::testCache() + "'";
  for (const auto& e : extra) cmd += " '" + e + "'";
  std::string out;
  EXPECT_EQ(test::runShell(cmd, out), 0) << cmd << "\n" << out;
  c.csv = c.dir + "/" + cell + ".csv";
  return c;
}

// joulescale liberty (the binary).
inline std::string libertyByCommand(const std::string& cell, const std::string& cornerName, const Characterised& c) {
  std::string lib = c.dir + "/" + cell + ".lib", out;
  std::string cmd = std::string(JS_BINARY_DIR) + "/joulescale liberty --cell " + cell + " --corner '" +
                    cornerPath(cornerName) + "' --csv '" + c.csv + "' --out '" + lib + "'";
  EXPECT_EQ(test::runShell(cmd, out), 0) << cmd << "\n" << out;
  return lib;
}

// What the liberty command writes, in process, with `make` choosing the
// writer (LibertyWriter, or a subclass with a planted bug).
using WriterFactory = std::function<std::unique_ptr<LibertyWriter>(const KitLibrary&, const Corner&)>;
inline std::string libertyText(const std::string& cornerName, const Characterised& c, const WriterFactory& make) {
  Corner k = corner(cornerName);
  KitLibrary kit = KitLibrary::forCorner(k);
  CellModel model = CellModelFile::read(CellModelFile::pathBeside(c.csv));
  std::string csvText;
  EXPECT_TRUE(readFile(c.csv, csvText)) << c.csv;
  std::vector<Measurement> rows = MeasurementSet::fromCsv(csvText, c.csv);
  std::unique_ptr<LibertyWriter> writer = make(kit, k);
  CellEntry entry =
      CellEntryBuilder::fromRows(kit, model, rows, writer->vdd(), writer->temperature(), k.process, c.csv);
  return writer->writeLibrary(LibertyWriter::libraryName(k, model.name), {entry});
}

inline std::vector<Measurement> csvRows(const Characterised& c) {
  std::string text;
  EXPECT_TRUE(readFile(c.csv, text)) << c.csv;
  return MeasurementSet::fromCsv(text, c.csv);
}

// Validation points on the run's own index grid (read from its CSV): there
// OpenSTA reads table values, so the interpolation error of a coarse grid
// (issue 11, items 1-2) can neither hide a fault nor fail the clean baseline.
// Per arc and input edge: the two fastest slews at the heaviest load (where
// clkinvkapwr_2's rise and fall are balanced) and the second slowest slew at
// the middle load (where they are not); every delay far above the 10 ps
// floor.  A point out of tolerance gets DirectAgreement's grid check at the
// four grid points around it, the same ones for every fault at a corner
// (cached): a fault costs at most six more ngspice runs per edge.
inline std::vector<DirectPoint> gridPoints(const std::string& cell, const Characterised& run) {
  std::set<double> slewSet, loadSet;
  for (const auto& r : csvRows(run))
    if (r.table == "cell_rise" || r.table == "cell_fall") {
      slewSet.insert(r.inputNetTransition);
      loadSet.insert(r.totalOutputNetCapacitance);
    }
  std::vector<double> s(slewSet.begin(), slewSet.end()), l(loadSet.begin(), loadSet.end());
  std::vector<DirectPoint> points;
  if (s.size() < 3 || l.size() < 3) {
    ADD_FAILURE() << run.csv << ": no timing grid";
    return points;
  }
  DirectAgreement da(paths());
  for (const auto& arc : DirectPointGenerator::arcsOf(da.cellModel(cell))) {
    for (size_t i : {size_t(0), size_t(1)}) points.push_back({arc, s[i], l.back()});
    points.push_back({arc, s[s.size() - 2], l[l.size() / 2]});
  }
  return points;
}

inline std::string describe(const CellAgreement& r) {
  std::string s;
  for (const auto& a : r.arcs)
    s += "\n  " + r.corner + " " + a.arc + ": delay " + formatDouble(a.worstDelayError * 100, 3) + " %, transition " +
         formatDouble(a.worstTransitionError * 100, 3) + " %, " + std::to_string(a.failed) + " failed, " +
         std::to_string(a.outsideAxes) + " off the axes, " + std::to_string(a.mismatched) + " edge-mismatched";
  return s;
}

inline CellAgreement validate(const std::string& lib, const std::string& cell, const std::string& cornerName,
                              const std::vector<DirectPoint>& points) {
  DirectAgreement::Options o;
  o.jobs = 2;
  o.workDir = workDir() + "/sta";
  DirectAgreement da(paths(), o);
  CellAgreement r = da.compareCell(lib, cell, corner(cornerName), points);
  std::printf("validation of %s:%s\n", lib.c_str(), describe(r).c_str());   // the figures for the report
  return r;
}

inline void expectClean(const CellAgreement& r) {
  ASSERT_FALSE(r.arcs.empty());
  for (const auto& a : r.arcs) EXPECT_TRUE(a.pass) << describe(r);
}

// The named arc fails by a value outside its tolerance (delay or transition,
// as `what` says), never by a failed run.
enum class By { Delay, Transition, Either };
inline void expectCaught(const CellAgreement& r, const std::string& arcLabel, By what) {
  const ArcSummary* a = r.arc(arcLabel);
  ASSERT_NE(a, nullptr) << arcLabel << describe(r);
  EXPECT_FALSE(a->pass) << arcLabel << describe(r);
  EXPECT_EQ(a->failed, 0u) << "caught by a simulator failure, not by a value" << describe(r);
  EXPECT_EQ(a->outsideAxes, 0u) << "caught off the table's axes, not by a value" << describe(r);
  EXPECT_EQ(a->mismatched, 0u) << describe(r);
  bool delay = std::fabs(a->worstDelayError) > r.tolerance, transition = std::fabs(a->worstTransitionError) > r.tolerance;
  bool caught = what == By::Delay ? delay : what == By::Transition ? transition : delay || transition;
  EXPECT_TRUE(caught) << arcLabel << " not out of tolerance by the value expected" << describe(r);
  // on the grid: the table values are wrong, not the interpolation between them
  EXPECT_GT(a->outOfTolerance, 0u) << describe(r);
  EXPECT_EQ(a->interpolationOnly, 0u) << describe(r);
}

inline void expectPasses(const CellAgreement& r, const std::string& arcLabel) {
  const ArcSummary* a = r.arc(arcLabel);
  ASSERT_NE(a, nullptr) << arcLabel << describe(r);
  EXPECT_TRUE(a->pass) << arcLabel << " (untouched by the fault)" << describe(r);
}

}  // namespace js::faults
