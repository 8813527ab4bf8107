// Issue 49: a point outside -40..125 C is flagged in every output that holds
// it -- each CSV row (`extrapolated` column), the cell-model sidecar beside the
// CSV (an `extrapolated` record) and the Liberty -- and nothing is flagged
// inside the range, both ends included.  Fast tests on hand-made rows; the
// slow one runs ../shared/cases/c-extrapolated through the product commands.
#include <gtest/gtest.h>

#include <cmath>

#include "TestSupport.h"
#include "cell/CellModelFile.h"
#include "cell/Netlist.h"
#include "corner/Corner.h"
#include "measure/Measurement.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

namespace {

Measurement row(double temp) {
  Measurement r;
  r.cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  r.pin = "Y";
  r.relatedPin = "A";
  r.timingType = "combinational";
  r.timingSense = "negative_unate";
  r.table = "cell_fall";
  r.vdd = 1.8;
  r.temp = temp;
  r.process = "tt";
  r.inputNetTransition = 1e-10;
  r.totalOutputNetCapacitance = 1e-14;
  r.value = 2e-11;
  r.unit = "s";
  r.status = "ok";
  r.measure = "cell_fall__A__Y";
  return r;
}

// The last field of each data line of a CSV.
std::vector<std::string> flags(const std::string& csv) {
  std::vector<std::string> out;
  auto lines = split(csv, '\n');
  for (size_t i = 1; i < lines.size(); ++i)
    if (!lines[i].empty()) out.push_back(split(lines[i], ',').back());
  return out;
}

}  // namespace

TEST(Extrapolated, TheRangeIsMinus40To125BothEndsInside) {
  for (double t : {-40.0, 0.0, 25.0, 125.0}) EXPECT_FALSE(Corner::extrapolatedTemperature(t)) << t;
  for (double t : {-41.0, -40.001, 125.001, 125.5, 130.0}) EXPECT_TRUE(Corner::extrapolatedTemperature(t)) << t;
}

// Each row says it by its own temperature: a CSV of mixed temperatures flags
// exactly the rows outside, in either order.
TEST(Extrapolated, EveryCsvRowOutsideTheRangeIsFlaggedAndNoOtherRow) {
  const std::vector<double> temps = {-41, -40, 25, 125, 125.5, 130};
  for (bool reversed : {false, true}) {
    std::vector<Measurement> rows;
    for (double t : temps) rows.push_back(row(t));
    if (reversed) std::reverse(rows.begin(), rows.end());
    const std::string csv = MeasurementSet::toCsv(rows);
    EXPECT_EQ(split(csv, '\n')[0].substr(split(csv, '\n')[0].rfind(',') + 1), "extrapolated");
    const std::vector<std::string> f = flags(csv);
    ASSERT_EQ(f.size(), rows.size());
    for (size_t i = 0; i < rows.size(); ++i)
      EXPECT_EQ(f[i], Corner::extrapolatedTemperature(rows[i].temp) ? "yes" : "no") << rows[i].temp;
    // Read back: the rows keep their temperature, and with it the flag.
    std::vector<Measurement> back = MeasurementSet::fromCsv(csv, "mixed.csv");
    ASSERT_EQ(back.size(), rows.size());
    for (size_t i = 0; i < rows.size(); ++i) EXPECT_EQ(back[i].extrapolated(), rows[i].extrapolated());
  }
  // The note for the sidecar names each temperature outside once; none inside.
  EXPECT_EQ(MeasurementSet::extrapolatedNote({row(130), row(-41), row(130), row(25)}),
            "-41 130 C outside -40..125 C: EXTRAPOLATED");
  EXPECT_EQ(MeasurementSet::extrapolatedNote({row(-40), row(125)}), "");
}

// A flag that contradicts its row's temperature is a numbered error naming
// the line; a CSV from before the column (17 or 16 fields) still reads.
TEST(Extrapolated, AFlagThatContradictsTheTemperatureIsAnError) {
  const std::string csv = MeasurementSet::toCsv({row(25), row(130)});
  for (const auto& [from, to] : std::vector<std::pair<std::string, std::string>>{{",no\n", ",yes\n"},
                                                                                   {",yes\n", ",no\n"},
                                                                                   {",no\n", ",maybe\n"}}) {
    std::string bad = csv;
    bad.replace(bad.find(from), from.size(), to);
    SCOPED_TRACE(to);
    EXPECT_EQ(test::flowErrorCode([&] { MeasurementSet::fromCsv(bad, "bad.csv"); }), 815);
  }
  try {
    std::string bad = csv;
    bad.replace(bad.find(",yes\n"), 5, ",no\n");
    MeasurementSet::fromCsv(bad, "bad.csv");
    ADD_FAILURE() << "no error";
  } catch (const FlowError& e) {
    EXPECT_EQ(e.where(), "bad.csv:3");
    EXPECT_NE(std::string(e.what()).find("130 C, which lies outside -40..125 C"), std::string::npos) << e.what();
  }
  // Without the column: the header and each row one field shorter.
  std::string old;
  for (const auto& line : split(csv, '\n'))
    if (!line.empty()) old += line.substr(0, line.rfind(',')) + "\n";
  std::vector<Measurement> back = MeasurementSet::fromCsv(old, "old.csv");
  ASSERT_EQ(back.size(), 2u);
  EXPECT_FALSE(back[0].extrapolated());
  EXPECT_TRUE(back[1].extrapolated());
}

// The sidecar: an `extrapolated` record when the note says so, none otherwise;
// the file reads back either way.
TEST(Extrapolated, TheSidecarSaysItAndReadsBack) {
  const std::string netlist = test::pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  ASSERT_TRUE(fileExists(netlist)) << "needs the sky130A kit (PDK_ROOT=" << test::pdkRoot() << ")";
  CellModel model = makeCellModel(NetlistReader::readCell(netlist, "sky130_fd_sc_hd__lpflow_clkinvkapwr_2"));
  const std::string flagged = CellModelFile::toText(model, MeasurementSet::extrapolatedNote({row(130)}));
  EXPECT_NE(flagged.find("\nextrapolated\t130 C outside -40..125 C: EXTRAPOLATED\n"), std::string::npos) << flagged;
  const std::string plain = CellModelFile::toText(model, MeasurementSet::extrapolatedNote({row(125)}));
  EXPECT_EQ(plain.find("xtrapolated"), std::string::npos) << plain;
  EXPECT_EQ(CellModelFile::parse(flagged, "t130.cell").name, model.name);
  EXPECT_EQ(CellModelFile::parse(plain, "t125.cell").name, model.name);
  // A record without its text is a malformed line, as any other.
  std::string bad = flagged;
  bad.replace(bad.find("extrapolated\t"), std::string("extrapolated\t130 C outside -40..125 C: EXTRAPOLATED").size(),
              "extrapolated");
  EXPECT_EQ(test::flowErrorCode([&] { CellModelFile::parse(bad, "bad.cell"); }), 122);
}

// ../shared/cases/c-extrapolated through the product: characterise, then
// liberty, at 125, -40 (inside, both ends), 125.5, -41 and 130 C (outside).
TEST(ExtrapolatedCase, SharedCaseFlagsEveryOutputOutsideTheRangeAndNothingInside) {
  const std::string caseDir = test::sourceDir() + "/../shared/cases/c-extrapolated";
  ASSERT_TRUE(fileExists(caseDir + "/README.md")) << "the case is not beside the tree: " << caseDir;
  const std::string cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  const std::string work = std::string(JS_BINARY_DIR) + "/test-work/c-extrapolated";
  for (const auto& [name, outside] : std::vector<std::pair<std::string, bool>>{
           {"t125", false}, {"t-40", false}, {"t125.5", true}, {"t-41", true}, {"t130", true}}) {
    SCOPED_TRACE(name);
    const std::string corner = caseDir + "/" + name + ".corner", out = work + "/" + name;
    makeDirs(out);
    ASSERT_EQ(test::callCommand({"characterise", "--cell", "lpflow_clkinvkapwr_2", "--corner", corner, "--out", out,
                                 "--cache", test::testCache(), "-q"}),
              0);
    const std::string csvPath = out + "/" + cell + ".csv", lib = out + "/cell.lib";
    ASSERT_EQ(test::callCommand({"liberty", "--cell", "lpflow_clkinvkapwr_2", "--corner", corner, "--csv", csvPath,
                                 "--out", lib}),
              0);
    std::string csv, sidecar, liberty;
    ASSERT_TRUE(readFile(csvPath, csv));
    ASSERT_TRUE(readFile(CellModelFile::pathBeside(csvPath), sidecar));
    ASSERT_TRUE(readFile(lib, liberty));
    // Every row, its flag; the sidecar; the Liberty.
    const std::vector<std::string> f = flags(csv);
    ASSERT_GT(f.size(), 20u);
    for (const auto& x : f) EXPECT_EQ(x, outside ? "yes" : "no");
    EXPECT_EQ(sidecar.find("\nextrapolated\t") != std::string::npos, outside) << sidecar.substr(0, 400);
    EXPECT_EQ(liberty.find("EXTRAPOLATED") != std::string::npos, outside);
    for (const auto& r : MeasurementSet::fromCsv(csv, csvPath)) EXPECT_EQ(r.extrapolated(), outside);
  }
}
