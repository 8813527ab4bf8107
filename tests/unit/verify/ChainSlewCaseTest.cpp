// ../shared/cases/c-ff-chain-slew (issue 57): the output transition that
// lpflow_clkinvkapwr_2 hands to nand2_1 in the lab chain at ff_n40C_1v95,
// from one direct ngspice run per row of the case (kit netlist, ff models,
// 1.95 V, -40 C, the case's load), held to the case's transistor-level value.
// Where that transition lies below the first slew index nand2_1's tables
// have at the corner, OpenSTA would read them off their axes: the chain
// cannot be judged there, so reports/unmet.md must leave the chain's cells
// out at that corner (the direct check then does not run it, and nothing is
// written that a path through those cells would read).  Every row of the
// case's table is read; a row that does not parse fails.
#include <gtest/gtest.h>

#include <algorithm>
#include <regex>

#include "TestSupport.h"
#include "corner/IndexAxes.h"
#include "corner/LeftOut.h"
#include "liberty/KitLibrary.h"
#include "sim/RunCache.h"
#include "util/ErrorBound.h"
#include "util/FileUtil.h"
#include "verify/DirectAgreement.h"
#include "verify/DirectSummary.h"

using namespace js;

namespace {

struct Row {
  bool inputRises = true;
  double slew = 0, expected = 0;
};

double picoseconds(const std::string& text, const std::string& where) {
  static const std::regex ps(R"(^\s*([0-9.]+)\s*ps\s*$)");
  std::smatch m;
  if (!std::regex_match(text, m, ps)) throw std::runtime_error(where + ": '" + text + "' is not a value in ps");
  return std::stod(m[1]) * 1e-12;
}

void readCase(const std::string& path, std::vector<Row>& rows, double& load) {
  std::string text;
  if (!readFile(path, text)) throw std::runtime_error("cannot read " + path);
  std::smatch m;
  if (!std::regex_search(text, m, std::regex(R"(loaded by ([0-9.]+) fF)")))
    throw std::runtime_error(path + ": no 'loaded by N fF'");
  load = std::stod(m[1]) * 1e-15;
  int lineNo = 0;
  for (const auto& line : split(text, '\n')) {
    ++lineNo;
    if (line.rfind("| A ", 0) != 0) continue;
    const std::string where = path + ":" + std::to_string(lineNo);
    std::vector<std::string> c;
    for (const auto& x : split(line, '|')) c.push_back(trim(x));
    // "", edge, slew, expected, ""
    if (c.size() != 5) throw std::runtime_error(where + ": expected 3 columns");
    Row r;
    if (c[1].rfind("A rise", 0) == 0) r.inputRises = true;
    else if (c[1].rfind("A fall", 0) == 0) r.inputRises = false;
    else throw std::runtime_error(where + ": edge '" + c[1] + "'");
    r.slew = picoseconds(c[2], where);
    r.expected = picoseconds(c[3], where);
    rows.push_back(r);
  }
}

}  // namespace

TEST(ChainSlewCase, ReadsEveryRowOfTheCase) {
  const std::string path = test::sourceDir() + "/../shared/cases/c-ff-chain-slew/README.md";
  ASSERT_TRUE(fileExists(path)) << "the case is not beside the tree: " << path;
  std::vector<Row> rows;
  double load = 0;
  readCase(path, rows, load);
  ASSERT_EQ(rows.size(), 3u);
  EXPECT_NEAR(load, 1.986e-15, 1e-21);
  EXPECT_TRUE(rows[0].inputRises);
  EXPECT_NEAR(rows[0].slew, 10e-12, 1e-18);
  EXPECT_NEAR(rows[0].expected, 7.20e-12, 1e-18);
  EXPECT_FALSE(rows[2].inputRises);
}

TEST(ChainSlewCase, ASlewBelowTheWrittenAxisLeavesTheChainOutAtThatCorner) {
  ASSERT_EQ(std::system("command -v ngspice >/dev/null 2>&1"), 0) << "ngspice is not on PATH";
  const std::string path = test::sourceDir() + "/../shared/cases/c-ff-chain-slew/README.md";
  std::vector<Row> rows;
  double load = 0;
  readCase(path, rows, load);
  ASSERT_EQ(rows.size(), 3u);
  const Corner corner = CornerReader::read(test::sourceDir() + "/corners/ff_n40C_1v95.corner");
  FlowPaths paths = FlowPaths::fromEnvironment(test::testCache());
  DirectAgreement check(paths);
  CellModel inv = check.cellModel("sky130_fd_sc_hd__lpflow_clkinvkapwr_2");
  CharGrid g;
  Thresholds th;
  check.grid(inv, corner, g, th);
  DirectDeck deck(paths.netlist(), paths.modelLib(), test::testCache(), RunCache::modelIdentity(paths.modelDir()));
  const ErrorBound bound;
  double fastest = 0;
  for (const auto& r : rows) {
    DirectPoint p;
    for (const auto& a : DirectPointGenerator::arcsOf(inv))
      if (a.relatedPin == "A" && a.inputRises == r.inputRises) p.arc = a;
    ASSERT_EQ(p.arc.relatedPin, "A");
    p.slew = r.slew;
    p.load = load;
    p.place = "c-ff-chain-slew";
    DirectResult d = deck.runPoint(inv, p, corner, th);
    ASSERT_TRUE(d.ok()) << d.status << " " << d.detail;
    SCOPED_TRACE(p.arc.label() + " at " + std::to_string(r.slew));
    EXPECT_TRUE(bound.within(d.transition, r.expected))
        << "direct " << d.transition << " s against the case's " << r.expected << " s";
    fastest = fastest == 0 ? d.transition : std::min(fastest, d.transition);
  }
  // nand2_1's first slew index at this corner (chosen axes, or the kit's refined grid).
  KitLibrary kit = KitLibrary::read(paths.kitLiberty(corner.kitCorner));
  CellModel nand = check.cellModel("sky130_fd_sc_hd__nand2_1");
  const double axisStart = IndexAxes::gridFor(corner, nand.name, kit.cellGrid(nand)).slews.front();
  EXPECT_GT(fastest, 0);
  if (fastest < axisStart) {
    const LeftOutList leftOut = LeftOutList::readDefault();
    const LeftOutItem* item = DirectSummary::chainLeftOut(ChainSpec::labChain(), corner, leftOut);
    ASSERT_NE(item, nullptr) << "clkinvkapwr_2 gives nand2_1 " << fastest << " s, below its axis start " << axisStart
                             << " s at " << corner.name << ", and reports/unmet.md does not leave the chain out there";
    std::printf("chain left out at %s: %s\n", corner.name.c_str(), item->describe().c_str());
  }
}
