// The committed sample datasheet (samples/datasheet, `make datasheets`): its
// delay-against-VDD plot marks the inversion voltages of reports/inversion.md
// (Liberty method) and writes "none" where the report has none; small.  And
// an inversion row whose two methods disagree (it missed the inversion gate)
// is neither drawn nor listed as a voltage by `joulescale datasheet`.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <map>

#include "TestSupport.h"
#include "cell/CellModel.h"
#include "cell/CellModelFile.h"
#include "cell/Netlist.h"
#include "corner/VtGrid.h"
#include "measure/Measurement.h"
#include "util/Error.h"
#include "util/FileUtil.h"

using namespace js;

TEST(DatasheetSample, MarkersSitAtTheReportVoltages) {
  const std::string dir = test::sourceDir() + "/samples/datasheet";
  std::string markers, report;
  ASSERT_TRUE(readFile(dir + "/inversion_markers.csv", markers));
  ASSERT_TRUE(readFile(test::sourceDir() + "/reports/inversion.md", report));
  // Report rows: | cell | `arc` | table | cold/hot C | slew | load | Liberty | direct | diff | result |
  std::map<std::string, std::string> liberty;   // "arc|table|cold|hot" -> Liberty column
  for (const auto& line : split(report, '\n')) {
    if (line.rfind("| sky130_fd_sc_hd__lpflow_clkinvkapwr_2 |", 0) != 0) continue;
    auto f = split(line, '|');
    ASSERT_GE(f.size(), 10u) << line;
    std::string arc = trim(f[2]), pair = trim(f[4]);
    arc = arc.substr(1, arc.size() - 2);
    auto t = split(pair.substr(0, pair.find(' ')), '/');
    liberty[arc + "|" + trim(f[3]) + "|" + t[0] + "|" + t[1]] = trim(f[7]);
  }
  ASSERT_FALSE(liberty.empty());
  size_t checked = 0;
  for (const auto& line : split(markers, '\n')) {
    auto f = split(line, ',');
    if (f.size() < 5 || f[0] == "arc") continue;
    std::string key = f[0] + "|" + f[1] + "|" + f[2] + "|" + f[3];
    ASSERT_TRUE(liberty.count(key)) << "no report row for marker " << line;
    const std::string& want = liberty[key];
    if (want.rfind("none in range", 0) == 0) {
      EXPECT_EQ(f[4], "") << line;
    } else {
      EXPECT_NEAR(std::atof(f[4].c_str()), std::atof(want.c_str()), 0.0005) << line << " vs " << want;
    }
    ++checked;
  }
  EXPECT_EQ(checked, 6u);   // cell_fall and cell_rise, three pairs each
  std::string out;
  ASSERT_EQ(test::runShell("du -sk '" + dir + "' | cut -f1", out), 0);
  EXPECT_LT(std::atoi(out.c_str()), 1024) << "sample datasheet is " << out << " kB";
}

namespace {

// A grid's CSVs for clkinvkapwr_2 (written here, not simulated): one timing
// table per grid point around the kit's middle point, and the cell model beside.
void writeGridResults(const VtGrid& grid, const std::string& dir, const std::string& cell) {
  CellModel model = makeCellModel(NetlistReader::readCell(
      test::pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", cell));
  model.functions = {{"Y", "!A", {1, 0}, {}}};
  model.arcs = {{"Y", "A", "combinational", "negative_unate", "", {}}};
  for (size_t b = 0; b < grid.bands.size(); ++b) {
    std::vector<Measurement> rows;
    for (double v : grid.bands[b].vdds)
      for (double t : grid.bands[b].temps)
        for (double slew : {1e-12, 1e-8})
          for (double load : {1e-16, 1e-12}) {
            Measurement r;
            r.cell = cell;
            r.pin = "Y";
            r.relatedPin = "A";
            r.timingType = "combinational";
            r.timingSense = "negative_unate";
            r.table = "cell_fall";
            r.vdd = v;
            r.temp = t;
            r.process = grid.bands[b].process;
            r.inputNetTransition = slew;
            r.totalOutputNetCapacitance = load;
            r.value = 1e-10 * (1 + v) * (1 + 1e-3 * t);
            r.unit = "s";
            r.status = "ok";
            r.measure = "cell_fall__A__Y";
            rows.push_back(r);
          }
    std::string csv = dir + "/" + grid.bandNames[b] + "/" + cell + ".csv";
    makeParentDirs(csv);
    writeFileAtomic(csv, MeasurementSet::toCsv(rows));
    writeFileAtomic(CellModelFile::pathBeside(csv), CellModelFile::toText(model));
  }
}

// `joulescale inversion`'s CSV: the fall row passes; the rise row's `pass` column as given.
std::string inversionCsv(const std::string& cell, const std::string& risePass) {
  const std::string head = cell + ",";
  return "cell,arc,table,temp_cold,temp_hot,input_net_transition,total_output_net_capacitance,method,crossing_index,"
         "vdd,status,vdd_min,vdd_max,pass,extrapolated\n" +
         head + "A ^ -> Y,cell_fall,-40,25,1.2e-10,1.4e-14,liberty,1,1.2123,crossing,1.15,1.4,pass,no\n" + head +
         "A ^ -> Y,cell_fall,-40,25,1.2e-10,1.4e-14,direct,1,1.2101,crossing,1.15,1.4,pass,no\n" + head +
         "A v -> Y,cell_rise,-40,25,1.2e-10,1.4e-14,liberty,1,1.3377,crossing,1.15,1.4," + risePass + ",no\n" + head +
         "A v -> Y,cell_rise,-40,25,1.2e-10,1.4e-14,direct,0,,none_in_range,1.15,1.4," + risePass + ",no\n";
}

}  // namespace

TEST(DatasheetSample, AnInversionRowThatDisagreesIsLeftOut) {
  const std::string cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  const std::string gridPath = test::casesDir() + "/grid/clkinv-inversion.grid";
  const std::string dir = std::string(JS_BINARY_DIR) + "/datasheet-left-out";
  VtGrid grid = VtGridReader::read(gridPath);
  writeGridResults(grid, dir + "/results", cell);
  auto sheet = [&](const std::string& risePass, std::string& md, std::string& plotted) {
    const std::string inv = dir + "/inversion-" + risePass, out = dir + "/sheet-" + risePass;
    makeDirs(inv);
    writeFileAtomic(inv + "/" + cell + ".inversion.csv", inversionCsv(cell, risePass));
    EXPECT_EQ(test::callCommand({"datasheet", "--cell", cell, "--grid", gridPath, "--results", dir + "/results",
                                 "--inversion", inv, "--out", out, "--no-plots", "--corners",
                                 test::sourceDir() + "/corners/lab-nominal.corner"}),
              0);
    ASSERT_TRUE(readFile(out + "/" + cell + ".md", md));
    ASSERT_TRUE(readFile(out + "/inversion.csv", plotted));
  };
  // Both rows agree: both voltages are listed and handed to the plot.
  std::string md, plotted;
  sheet("pass", md, plotted);
  EXPECT_NE(md.find("| `A v -> Y` cell_rise | -40/25 C | 1.338 V | none in range (up to 1.4 V) |"), std::string::npos) << md;
  EXPECT_NE(plotted.find("A v -> Y,cell_rise,-40,25,liberty,1.3377,crossing"), std::string::npos) << plotted;
  EXPECT_EQ(md.find("left out"), std::string::npos);
  // The rise row disagrees (and a `pass` column that is neither word counts the same): that row only is left out.
  for (const char* planted : {"fail", "garbled"}) {
    sheet(planted, md, plotted);
    EXPECT_NE(md.find("| `A ^ -> Y` cell_fall | -40/25 C | 1.212 V | 1.210 V |"), std::string::npos) << planted << md;
    EXPECT_NE(plotted.find("A ^ -> Y,cell_fall,-40,25,liberty,1.2123,crossing"), std::string::npos) << planted;
    EXPECT_NE(md.find("| `A v -> Y` cell_rise | -40/25 C | left out: Liberty and direct runs disagree"), std::string::npos)
        << planted << md;
    EXPECT_NE(md.find("1 inversion rows are left out"), std::string::npos) << planted;
    EXPECT_EQ(md.find("1.338 V"), std::string::npos) << planted;
    EXPECT_EQ(plotted.find("cell_rise"), std::string::npos) << planted << plotted;
  }
}
