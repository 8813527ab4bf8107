// ../shared/cases/c-cold-interp (issue 56): points between the index points
// of the libraries written at cold-near-threshold (lpflow_isobufsrc_4,
// lpflow_clkinvkapwr_2) and ff_n40C_1v95 (nand2_1), each with its
// transistor-level value from the case.  Each point is judged by the gate
// over what is written: where reports/unmet.md leaves its arc out for the
// gate between index points (verify/HeldBackGate), the Liberty written
// through the product path holds no timing group for that arc; otherwise
// OpenSTA on it is within max(5 %, 2 ps) of the case's value.  Every row of
// the case's tables is read; a row that does not parse fails.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <regex>

#include "LabLibrary.h"
#include "cell/CellModelFile.h"
#include "cell/CellName.h"
#include "TestSupport.h"
#include "corner/LeftOut.h"
#include "liberty/LibertyLibrary.h"
#include "util/ErrorBound.h"
#include "util/FileUtil.h"
#include "verify/HeldBackGate.h"
#include "verify/StaDelay.h"

using namespace js;

namespace {

struct CasePoint {
  std::string corner, cell, relatedPin, pin, value;   // value: cell_rise | cell_fall | rise_transition | fall_transition
  bool inputRises = true;
  double slew = 0, load = 0, expected = 0;             // s, F, s
  std::string line;
};

double withUnit(const std::string& text, const std::string& where) {
  static const std::regex number(R"(^\s*([0-9.]+)\s*(µs|us|ns|ps|fF)\s*$)");
  std::smatch m;
  if (!std::regex_match(text, m, number)) throw std::runtime_error(where + ": '" + text + "' is not a value with a unit");
  const double v = std::stod(m[1]);
  const std::string u = m[2];
  return v * (u == "µs" || u == "us" ? 1e-6 : u == "ns" ? 1e-9 : u == "ps" ? 1e-12 : 1e-15);
}

// "SLEEP ^ -> X"
void parseArc(const std::string& text, CasePoint& p) {
  static const std::regex arc(R"(^\s*`?([A-Z_]+) (\^|v) -> ([A-Z_]+)`?\s*$)");
  std::smatch m;
  if (!std::regex_match(text, m, arc)) throw std::runtime_error(p.line + ": arc '" + text + "' does not parse");
  p.relatedPin = m[1];
  p.inputRises = m[2] == "^";
  p.pin = m[3];
}

std::vector<std::string> cells(const std::string& row) {
  std::vector<std::string> out;
  for (const auto& c : split(row, '|')) out.push_back(trim(c));
  // "| a | b |" splits into "", a, b, "".
  if (!out.empty() && out.front().empty()) out.erase(out.begin());
  if (!out.empty() && out.back().empty()) out.pop_back();
  return out;
}

std::vector<CasePoint> readCase(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw std::runtime_error("cannot read " + path);
  std::vector<CasePoint> out;
  std::string corner = "cold-near-threshold";
  int lineNo = 0;
  for (const auto& line : split(text, '\n')) {
    ++lineNo;
    if (line.rfind("## ", 0) == 0 && line.find("ff_n40C_1v95") != std::string::npos) corner = "ff_n40C_1v95";
    if (line.rfind("| ", 0) != 0 || line.find("---") != std::string::npos || line.rfind("| cell ", 0) == 0 ||
        line.rfind("| arc ", 0) == 0)
      continue;
    std::vector<std::string> c = cells(line);
    CasePoint p;
    p.corner = corner;
    p.line = path + ":" + std::to_string(lineNo);
    if (corner == "cold-near-threshold") {
      // | cell | arc | value | side | slew | load | expected |
      if (c.size() != 7) throw std::runtime_error(p.line + ": expected 7 columns");
      p.cell = fullCellName(c[0]);
      parseArc(c[1], p);
      p.value = c[2];
      p.slew = withUnit(c[4], p.line);
      p.load = withUnit(c[5], p.line);
      p.expected = withUnit(c[6], p.line);
    } else {
      // | arc | slew | load | expected |: nand2_1, the input rising, Y falls (a delay)
      if (c.size() != 4) throw std::runtime_error(p.line + ": expected 4 columns");
      p.cell = fullCellName("nand2_1");
      parseArc(c[0], p);
      p.value = "cell_fall";
      p.slew = withUnit(c[1], p.line);
      p.load = withUnit(c[2], p.line);
      p.expected = withUnit(c[3], p.line);
    }
    if (p.value != "cell_rise" && p.value != "cell_fall" && p.value != "rise_transition" &&
        p.value != "fall_transition")
      throw std::runtime_error(p.line + ": value '" + p.value + "' is not a timing table");
    out.push_back(p);
  }
  return out;
}

// timing() groups of pin `pin` with related_pin `related` in the cell's Liberty.
size_t timingGroups(const std::string& lib, const std::string& cell, const std::string& related,
                    const std::string& pin) {
  LibertyLibrary written = LibertyLibrary::read(lib);
  const LibCell* c = written.cell(cell);
  size_t n = 0;
  if (c)
    for (const auto& t : c->timings) n += t.pin == pin && t.relatedPin == related;
  return n;
}

bool haveTools() {
  return std::system("command -v sta >/dev/null 2>&1 && command -v ngspice >/dev/null 2>&1") == 0 &&
         fileExists(test::pdkRoot() + "/sky130A/libs.tech/combined/sky130.lib.spice");
}

// The cells each corner's library is written for: the CI corner sample's at
// cold-near-threshold (CornerSampleTest, the same directory and cache).
std::vector<std::string> writtenCells(const std::string& corner) {
  if (corner == "cold-near-threshold")
    return {"sky130_fd_sc_hd__lpflow_clkinvkapwr_2", "sky130_fd_sc_hd__lpflow_isobufsrc_4",
            "sky130_fd_sc_hd__lpflow_inputiso0p_1"};
  return {"sky130_fd_sc_hd__nand2_1"};
}

}  // namespace

TEST(ColdInterpCase, ReadsEveryRowOfTheCase) {
  const std::string path = test::sourceDir() + "/../shared/cases/c-cold-interp/README.md";
  ASSERT_TRUE(fileExists(path)) << "the case is not beside the tree: " << path;
  std::vector<CasePoint> points = readCase(path);
  ASSERT_EQ(points.size(), 9u);
  EXPECT_EQ(points[0].cell, "sky130_fd_sc_hd__lpflow_isobufsrc_4");
  EXPECT_EQ(points[0].relatedPin, "SLEEP");
  EXPECT_NEAR(points[0].slew, 10.67e-6, 1e-12);
  EXPECT_NEAR(points[0].load, 0.5e-15, 1e-21);
  EXPECT_NEAR(points[0].expected, 5.133e-6, 1e-12);
  EXPECT_EQ(points[3].cell, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  EXPECT_EQ(points[8].corner, "ff_n40C_1v95");
  EXPECT_EQ(points[8].relatedPin, "B");
  EXPECT_NEAR(points[8].expected, 29.34e-12, 1e-16);
}

TEST(ColdInterpCase, EveryPointIsWithinTheBoundOrItsArcIsLeftOutByTheGate) {
  ASSERT_TRUE(haveTools()) << "needs ngspice, sta and the sky130A kit (PDK_ROOT=" << test::pdkRoot() << ")";
  const std::string path = test::sourceDir() + "/../shared/cases/c-cold-interp/README.md";
  std::vector<CasePoint> points = readCase(path);
  ASSERT_EQ(points.size(), 9u);
  const LeftOutList leftOut = LeftOutList::readDefault();
  const std::vector<std::string>& gates = HeldBackGate::gateIds();
  const ErrorBound bound;
  size_t compared = 0, leftOutByGate = 0;
  for (const std::string corner : {"cold-near-threshold", "ff_n40C_1v95"}) {
    const std::string dir = std::string(JS_BINARY_DIR) + "/corner-sample/" + corner;
    const std::vector<std::string> written = writtenCells(corner);
    Corner c = CornerReader::read(test::sourceDir() + "/corners/" + corner + ".corner");
    // A corner whose every cell the list leaves out writes no library (merge
    // has nothing to merge); the arcs' own rows are still read below.
    bool anyWritten = false;
    for (const auto& cell : written) anyWritten = anyWritten || !leftOut.cell(c, cell);
    if (anyWritten) test::labLibrary(dir, corner, written);
    else
      for (const auto& cell : written) std::remove((dir + "/" + cell + ".lib").c_str());   // no older file read as written
    for (const auto& p : points) {
      if (p.corner != corner) continue;
      SCOPED_TRACE(p.line + " " + p.cell + " " + p.relatedPin + "->" + p.pin + " " + p.value);
      ASSERT_NE(std::find(written.begin(), written.end(), p.cell), written.end());
      const std::string lib = dir + "/" + p.cell + ".lib";
      const LeftOutItem* item = leftOut.arc(c, p.cell, p.relatedPin, p.pin);
      if (!item) item = leftOut.cell(c, p.cell);
      if (item) {
        // Left out by the gate between index points, with a measured error past its bound.
        EXPECT_NE(std::find(gates.begin(), gates.end(), item->gate), gates.end()) << item->describe();
        EXPECT_NE(item->gate, "heldback-unjudged-cells") << "not judged is not a verdict: " << item->describe();
        if (fileExists(lib)) EXPECT_EQ(timingGroups(lib, p.cell, p.relatedPin, p.pin), 0u) << lib;
        ++leftOutByGate;
        continue;
      }
      std::string text;
      ASSERT_TRUE(readFile(lib, text)) << lib << " was not written and no row leaves " << p.cell << " out";
      CellModel model = CellModelFile::read(CellModelFile::pathBeside(dir + "/" + p.cell + ".csv"));
      auto edges = StaDelay::cellArcs(lib, model, {StaArcQuery{p.relatedPin, p.pin, p.slew, p.load}},
                                      dir + "/sta-c-cold-interp");
      ASSERT_EQ(edges.size(), 1u);
      const bool outputRises = p.value == "cell_rise" || p.value == "rise_transition";
      const StaEdge* e = nullptr;
      for (const auto& x : edges[0])
        if (x.inputRises == p.inputRises && x.outputRises == outputRises) e = &x;
      ASSERT_NE(e, nullptr) << "OpenSTA has no " << (p.inputRises ? "rising" : "falling") << " input edge to a "
                            << (outputRises ? "rising" : "falling") << " output";
      const double sta = p.value.rfind("cell_", 0) == 0 ? e->delay : e->slew;
      EXPECT_TRUE(bound.within(sta, p.expected))
          << "OpenSTA " << sta << " s against the case's transistor level " << p.expected << " s ("
          << 100 * (sta - p.expected) / p.expected << " %, " << 1e12 * (sta - p.expected) << " ps)";
      ++compared;
    }
  }
  EXPECT_EQ(compared + leftOutByGate, points.size());
}
