// The product path for planted faults (test code only).  A fault is a patch
// file under tests/cases/faults/ that says in its first lines that it is a
// deliberate test bug.  A source patch is applied to a copy of the source
// tree, and the copy is built (joulescale only); its binary reads the copy's
// own deck templates (util/SourceTree.h).  A netlist patch is applied to a
// copy of the kit's netlist file, given to `characterise --netlist`.  Then
// characterise -> liberty (that binary) -> validation (DirectAgreement in
// this process: OpenSTA on that Liberty against one-point ngspice runs of
// the kit's own netlist with this tree's decks, so the reference never
// shares the fault).
#pragma once
#include <gtest/gtest.h>

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <string>
#include <vector>

#include "TestSupport.h"
#include "corner/Corner.h"
#include "flow/FlowPaths.h"
#include "measure/Measurement.h"
#include "util/FileUtil.h"
#include "verify/DirectAgreement.h"

namespace js::faults {

const std::string kClkinv = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
const std::string kClkbuf = "sky130_fd_sc_hd__lpflow_clkbufkapwr_8";

inline std::string workDir() { return std::string(JS_BINARY_DIR) + "/planted-faults"; }
inline FlowPaths paths() { return FlowPaths::fromEnvironment(test::testCache()); }
inline std::string mainBinary() { return std::string(JS_BINARY_DIR) + "/joulescale"; }

// lab-nominal is the lab's 13x13 corner (corners/); hot-7x7 is hot sign-off
// (ss, 1.60 V, 100 C) on the kit's own 7x7 grid (tests/cases/faults/).
inline std::string cornerPath(const std::string& name) {
  if (name == "lab-nominal") return test::sourceDir() + "/corners/lab-nominal.corner";
  return test::casesDir() + "/faults/" + name + ".corner";
}
inline Corner corner(const std::string& name) { return CornerReader::read(cornerPath(name)); }

inline std::string patchFile(const std::string& name) { return test::casesDir() + "/faults/" + name + ".patch"; }

// What a patch says of itself: its lines before the first diff line (which
// `patch` skips).
inline std::string patchPreamble(const std::string& name) {
  std::string text, preamble;
  if (!readFile(patchFile(name), text)) return "";
  for (const auto& line : split(text, '\n')) {
    if (line.rfind("--- ", 0) == 0 || line.rfind("diff ", 0) == 0) break;
    preamble += line + "\n";
  }
  return preamble;
}

// patch -p1 in `dir`; exact context only (a patch that no longer fits the
// tree fails here, it is never applied somewhere else).
inline ::testing::AssertionResult applyPatch(const std::string& name, const std::string& dir) {
  std::string out, patch = patchFile(name);
  if (!fileExists(patch)) return ::testing::AssertionFailure() << "no patch " << patch;
  std::string cmd = "patch -p1 --batch --forward --fuzz=0 -d " + shellQuote(dir) + " -i " + shellQuote(patch);
  if (test::runShell(cmd, out) != 0) return ::testing::AssertionFailure() << cmd << "\n" << out;
  return ::testing::AssertionSuccess();
}

inline std::string cacheValue(const std::string& cacheText, const std::string& key) {
  for (const auto& line : split(cacheText, '\n'))
    if (line.rfind(key + ":", 0) == 0) return line.substr(line.find('=') + 1);
  return "";
}

// The longest common folder of two absolute paths.
inline std::filesystem::path commonFolder(const std::filesystem::path& a, const std::filesystem::path& b) {
  std::filesystem::path out;
  for (auto i = a.begin(), j = b.begin(); i != a.end() && j != b.end() && *i == *j; ++i, ++j) out /= *i;
  return out;
}

// A copy of this source tree (its files as git lists them: tracked and not
// ignored) with patch `name` applied, built like this build (joulescale
// only).  The copy and its build folder lie as this tree and this build do
// relative to each other, so the compiler cache (CMakeLists.txt) finds every
// object the patch did not change.  Returns the copy's joulescale, "" after a
// failure.
inline std::string patchedBinary(const std::string& name) {
  namespace fs = std::filesystem;
  const fs::path source = fs::weakly_canonical(test::sourceDir()), build = fs::weakly_canonical(JS_BINARY_DIR);
  const fs::path common = commonFolder(source, build);
  const fs::path root = fs::path(workDir()) / name / "tree";
  const fs::path copySource = root / source.lexically_relative(common);
  const fs::path copyBuild = root / build.lexically_relative(common);
  std::error_code ec;
  fs::remove_all(fs::path(workDir()) / name, ec);
  fs::create_directories(copySource);

  std::string files;
  int rc = test::runShell("git -C " + shellQuote(source.string()) + " ls-files --cached --others --exclude-standard",
                          files);
  if (rc != 0) {
    ADD_FAILURE() << "git cannot list the source tree " << source << ":\n" << files;
    return "";
  }
  size_t copied = 0;
  for (const auto& rel : split(files, '\n')) {
    if (rel.empty()) continue;
    fs::path from = source / rel, inBuild = from.lexically_relative(build);
    // a file deleted in the work tree, or one of this build's (a build folder inside the tree)
    if (!fs::is_regular_file(from) || (!inBuild.empty() && *inBuild.begin() != "..")) continue;
    fs::create_directories((copySource / rel).parent_path());
    fs::copy_file(from, copySource / rel, fs::copy_options::overwrite_existing);
    ++copied;
  }
  if (copied == 0) {
    ADD_FAILURE() << "git lists no file in " << source;
    return "";
  }
  if (!applyPatch(name, copySource.string())) {
    ADD_FAILURE() << applyPatch(name, copySource.string()).message();
    return "";
  }

  std::string cacheText;
  if (!readFile((build / "CMakeCache.txt").string(), cacheText)) {
    ADD_FAILURE() << "no CMakeCache.txt in " << build;
    return "";
  }
  std::string log = (fs::path(workDir()) / name / "build.log").string(), out;
  std::string configure = "cmake -S " + shellQuote(copySource.string()) + " -B " + shellQuote(copyBuild.string()) +
                          " -DCMAKE_BUILD_TYPE=" + shellQuote(cacheValue(cacheText, "CMAKE_BUILD_TYPE")) +
                          " -DCMAKE_CXX_COMPILER=" + shellQuote(cacheValue(cacheText, "CMAKE_CXX_COMPILER")) +
                          " -DCMAKE_CXX_FLAGS=" + shellQuote(cacheValue(cacheText, "CMAKE_CXX_FLAGS"));
  std::string make = "cmake --build " + shellQuote(copyBuild.string()) + " --target joulescale -j 2";
  auto start = std::chrono::steady_clock::now();
  rc = test::runShell("{ " + configure + " && " + make + "; } > " + shellQuote(log) + " 2>&1", out);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
  if (rc != 0) {
    std::string text;
    readFile(log, text);
    ADD_FAILURE() << "the patched copy does not build (" << log << "):\n"
                  << text.substr(text.size() > 4000 ? text.size() - 4000 : 0);
    return "";
  }
  std::printf("planted fault %s: copy built in %.0f s\n", name.c_str(), seconds);   // for the report
  return (copyBuild / "joulescale").string();
}

// A copy of the kit's netlist file with patch `name` applied, in a folder
// of its own (`tag`: tests running at once each have theirs).
inline std::string patchedKitNetlist(const std::string& name, const std::string& tag) {
  std::string dir = workDir() + "/" + tag, out;
  std::string kit = paths().netlist();
  EXPECT_EQ(test::runShell("rm -rf " + shellQuote(dir) + " && mkdir -p " + shellQuote(dir) + " && cp " +
                               shellQuote(kit) + " " + shellQuote(dir + "/"),
                           out),
            0)
      << out;
  if (!applyPatch(name, dir)) {
    ADD_FAILURE() << applyPatch(name, dir).message();
    return "";
  }
  std::string path = dir + "/" + std::filesystem::path(kit).filename().string();
  EXPECT_TRUE(fileExists(path)) << path;
  return path;
}

struct ProductRun {
  std::string dir, csv, lib;
  std::vector<Measurement> rows;
};

// `binary` characterise (-> CSV, every point ok: no simulator error) and
// liberty (-> one cell's Liberty).
inline ProductRun runProduct(const std::string& binary, const std::string& cell, const std::string& cornerName,
                             const std::string& tag, const std::string& netlist = "") {
  ProductRun r;
  r.dir = workDir() + "/" + tag;
  makeDirs(r.dir);
  std::string cmd = shellQuote(binary) + " characterise -q --cell " + cell + " --corner " +
                    shellQuote(cornerPath(cornerName)) + " --out " + shellQuote(r.dir) + " --cache " +
                    shellQuote(test::testCache());
  if (!netlist.empty()) cmd += " --netlist " + shellQuote(netlist);
  std::string out;
  EXPECT_EQ(test::runShell(cmd, out), 0) << cmd << "\n" << out;
  r.csv = r.dir + "/" + cell + ".csv";
  std::string text;
  EXPECT_TRUE(readFile(r.csv, text)) << r.csv;
  r.rows = MeasurementSet::fromCsv(text, r.csv);
  EXPECT_FALSE(r.rows.empty()) << r.csv;
  for (const auto& row : r.rows)
    EXPECT_EQ(row.status, "ok") << "a simulator failure in " << r.csv << ": " << row.table << " slew "
                                << row.inputNetTransition << " load " << row.totalOutputNetCapacitance;
  r.lib = r.dir + "/" + cell + ".lib";
  cmd = shellQuote(binary) + " liberty --cell " + cell + " --corner " + shellQuote(cornerPath(cornerName)) +
        " --csv " + shellQuote(r.csv) + " --out " + shellQuote(r.lib);
  EXPECT_EQ(test::runShell(cmd, out), 0) << cmd << "\n" << out;
  return r;
}

// Validation points on the run's own index grid (read from its CSV): there
// OpenSTA reads table values, so the interpolation error of a coarse grid
// (issue 11, items 1-2) can neither hide a fault nor fail the clean baseline.
// Per arc and input edge: the two fastest slews at the heaviest load and the
// second slowest slew at the middle load; every delay far above the 10 ps
// floor.  The same points for every fault of a cell at a corner (the direct
// runs are cached).
inline std::vector<DirectPoint> gridPoints(const std::string& cell, const ProductRun& run) {
  std::set<double> slewSet, loadSet;
  for (const auto& r : run.rows)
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
    for (size_t i : {size_t(0), size_t(1)}) points.push_back({arc, s[i], l.back(), "grid"});
    points.push_back({arc, s[s.size() - 2], l[l.size() / 2], "grid"});
  }
  return points;
}

inline std::string describe(const CellAgreement& r) {
  std::string s;
  for (const auto& a : r.arcs)
    s += "\n  " + r.corner + " " + a.arc + ": delay " + formatDouble(a.worstDelayError * 100, 3) + " % " +
         formatDouble(a.worstDelayAbsError * 1e12, 3) + " ps, transition " + formatDouble(a.worstTransitionError * 100, 3) +
         " % " + formatDouble(a.worstTransitionAbsError * 1e12, 3) + " ps, " + std::to_string(a.pastBound) + " of " +
         std::to_string(a.judged) + " past the bound, " + std::to_string(a.failed) + " failed, " +
         std::to_string(a.outsideAxes) + " off the axes, " + std::to_string(a.mismatched) + " edge-mismatched, " +
         (a.pass ? "pass" : "FAIL");
  return s;
}

inline CellAgreement validate(const ProductRun& run, const std::string& cell, const std::string& cornerName,
                              const std::vector<DirectPoint>& points) {
  DirectAgreement::Options o;
  o.jobs = 2;
  o.workDir = workDir() + "/sta";
  DirectAgreement da(paths(), o);
  CellAgreement r = da.compareCell(run.lib, cell, corner(cornerName), points);
  std::printf("validation of %s:%s\n", run.lib.c_str(), describe(r).c_str());   // the figures for the report
  return r;
}

// The fault-free path (this build's binary, the kit's netlist): its run and
// the validation points, after checking that it passes on every arc.
struct Baseline {
  ProductRun run;
  std::vector<DirectPoint> points;
};
inline Baseline cleanBaseline(const std::string& cell, const std::string& cornerName) {
  Baseline b;
  // a folder per test: tests running at once write their own files (the runs are shared by the run cache)
  std::string test = ::testing::UnitTest::GetInstance()->current_test_info()->name();
  b.run = runProduct(mainBinary(), cell, cornerName, "clean-" + cell + "-" + cornerName + "-" + test);
  b.points = gridPoints(cell, b.run);
  CellAgreement r = validate(b.run, cell, cornerName, b.points);
  EXPECT_FALSE(r.arcs.empty());
  for (const auto& a : r.arcs) EXPECT_TRUE(a.pass) << "the clean baseline fails" << describe(r);
  return b;
}

// How a fault must show on its arc: by a value outside the tolerance, never
// by a simulator failure or a point off the table's axes.
enum class By { Delay, Transition };

// The arc's worst delay (or transition) is past max(5 %, 2 ps) on either term.
inline bool pastBoundOn(const ArcSummary& a, By what, const ErrorBound& b) {
  return what == By::Delay ? std::fabs(a.worstDelayError) > b.relative || std::fabs(a.worstDelayAbsError) > b.absolute
                           : std::fabs(a.worstTransitionError) > b.relative ||
                                 std::fabs(a.worstTransitionAbsError) > b.absolute;
}

inline void expectCaught(const CellAgreement& r, const std::string& arcLabel, By what) {
  const ArcSummary* a = r.arc(arcLabel);
  ASSERT_NE(a, nullptr) << arcLabel << describe(r);
  EXPECT_FALSE(a->pass) << arcLabel << describe(r);
  EXPECT_EQ(a->failed, 0u) << "caught by a simulator failure, not by a value" << describe(r);
  EXPECT_EQ(a->outsideAxes, 0u) << "caught off the table's axes, not by a value" << describe(r);
  EXPECT_TRUE(pastBoundOn(*a, what, r.bound)) << arcLabel << " not past the bound by its "
                                              << (what == By::Delay ? "delay" : "transition") << describe(r);
}

// On the grid: the table values are wrong, not the interpolation between them.
inline void expectTableValuesWrong(const CellAgreement& r, const std::string& arcLabel) {
  const ArcSummary* a = r.arc(arcLabel);
  ASSERT_NE(a, nullptr) << arcLabel << describe(r);
  EXPECT_EQ(a->mismatched, 0u) << describe(r);
  EXPECT_GT(a->outOfTolerance, 0u) << describe(r);
  EXPECT_EQ(a->interpolationOnly, 0u) << describe(r);
}

inline void expectPasses(const CellAgreement& r, const std::string& arcLabel) {
  const ArcSummary* a = r.arc(arcLabel);
  ASSERT_NE(a, nullptr) << arcLabel << describe(r);
  EXPECT_TRUE(a->pass) << arcLabel << " (untouched by the fault)" << describe(r);
}

// The named arcs are caught by table values (expectCaught); every other arc passes.
inline void expectCaughtOnlyOn(const CellAgreement& r, const std::set<std::string>& arcs, By what) {
  for (const auto& label : arcs) {
    expectCaught(r, label, what);
    expectTableValuesWrong(r, label);
  }
  for (const auto& a : r.arcs)
    if (!arcs.count(a.arc)) expectPasses(r, a.arc);
}

}  // namespace js::faults
