// The committed sample datasheet (samples/datasheet, `make datasheets`): its
// delay-against-VDD plot marks the inversion voltages of reports/inversion.md
// (Liberty method) and writes "none" where the report has none; small.  And
// an inversion row whose two methods disagree (it missed the inversion gate)
// is neither drawn nor listed as a voltage by `joulescale datasheet`.
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <functional>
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

// One timing row of clkinvkapwr_2's arc A -> Y.
Measurement timingRow(const std::string& cell, const std::string& table, const std::string& process, double vdd,
                      double temp, double slew, double load, double value, const std::string& status = "ok") {
  Measurement r;
  r.cell = cell;
  r.pin = "Y";
  r.relatedPin = "A";
  r.timingType = "combinational";
  r.timingSense = "negative_unate";
  r.table = table;
  r.vdd = vdd;
  r.temp = temp;
  r.process = process;
  r.inputNetTransition = slew;
  r.totalOutputNetCapacitance = load;
  r.value = status == "ok" ? value : 0;
  r.unit = "s";
  r.status = status;
  r.measure = table + "__A__Y";
  return r;
}

// A grid's CSVs for clkinvkapwr_2 (written here, not simulated): each band's
// rows from rowsOf(band), and the cell model beside them.
void writeBands(const VtGrid& grid, const std::string& dir, const std::string& cell,
                const std::function<std::vector<Measurement>(size_t)>& rowsOf) {
  CellModel model = makeCellModel(NetlistReader::readCell(
      test::pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice", cell));
  model.functions = {{"Y", "!A", {1, 0}, {}}};
  model.arcs = {{"Y", "A", "combinational", "negative_unate", "", {}}};
  for (size_t b = 0; b < grid.bands.size(); ++b) {
    std::string csv = dir + "/" + grid.bandNames[b] + "/" + cell + ".csv";
    makeParentDirs(csv);
    writeFileAtomic(csv, MeasurementSet::toCsv(rowsOf(b)));
    writeFileAtomic(CellModelFile::pathBeside(csv), CellModelFile::toText(model));
  }
}

// One cell_fall table per grid point around the kit's middle point.
void writeGridResults(const VtGrid& grid, const std::string& dir, const std::string& cell) {
  writeBands(grid, dir, cell, [&](size_t b) {
    std::vector<Measurement> rows;
    for (double v : grid.bands[b].vdds)
      for (double t : grid.bands[b].temps)
        for (double slew : {1e-12, 1e-8})
          for (double load : {1e-16, 1e-12})
            rows.push_back(timingRow(cell, "cell_fall", grid.bands[b].process, v, t, slew, load,
                                     1e-10 * (1 + v) * (1 + 1e-3 * t)));
    return rows;
  });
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

namespace {

// The two-band grid's CSVs: each band's tables on its own axes (the low
// band's slews 1000x the high band's), a value that tells the slew and load
// it was read at, and at 0.30 V, -40 C no switching.
void writeBandResults(const VtGrid& grid, const std::string& dir, const std::string& cell) {
  writeBands(grid, dir, cell, [&](size_t b) {
    const double scale = grid.bandNames[b] == "low" ? 1000 : 1;
    std::vector<Measurement> rows;
    for (double v : grid.bands[b].vdds)
      for (double t : grid.bands[b].temps)
        for (const char* table : {"cell_fall", "cell_rise"})
          for (double slew : {1e-11, 1e-10, 1e-9})
            for (double load : {1e-15, 1e-14, 1e-13})
              // 1 ps per ps of input slew and 1 ps per fF of load, over a VDD term
              rows.push_back(timingRow(cell, table, grid.bands[b].process, v, t, slew * scale, load,
                                       (0.001 * slew * scale + 1e3 * load) / v,
                                       v == 0.30 && t == -40 ? "no_switch" : "ok"));
    return rows;
  });
}

}  // namespace

// Issue 48: delay against VDD from the lowest VDD that switches to the top of
// the grid, each VDD at a reference point inside its own table (the kit's
// middle point where the table holds it, else the middle of its band's axes),
// named; a point that did not switch is named with why and never filled.  The
// kit's middle point (122.5 ps) lies outside the low band's table
// (10 ns .. 1 us): under that one reference the low band had no value.
TEST(DatasheetReference, EachVddAtAPointInsideItsOwnTable) {
  const std::string cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  const std::string gridPath = test::casesDir() + "/grid/datasheet-bands.grid";
  const std::string dir = std::string(JS_BINARY_DIR) + "/datasheet-bands";
  VtGrid grid = VtGridReader::read(gridPath);
  writeBandResults(grid, dir + "/results", cell);
  const std::string inv = dir + "/inversion", out = dir + "/sheet";
  makeDirs(inv);
  writeFileAtomic(inv + "/" + cell + ".inversion.csv", inversionCsv(cell, "pass"));
  ASSERT_EQ(test::callCommand({"datasheet", "--cell", cell, "--grid", gridPath, "--results", dir + "/results",
                               "--inversion", inv, "--out", out, "--no-plots", "--corners",
                               test::sourceDir() + "/corners/lab-nominal.corner"}),
            0);
  std::string md, csv;
  ASSERT_TRUE(readFile(out + "/" + cell + ".md", md));
  ASSERT_TRUE(readFile(out + "/delay_vs_vdd.csv", csv));
  auto lines = split(csv, '\n');
  ASSERT_EQ(lines[0], "arc,table,temp,vdd,input_net_transition,total_output_net_capacitance,value,status,extrapolated");
  size_t rows = 0;
  for (size_t i = 1; i < lines.size(); ++i) {
    auto f = split(lines[i], ',');
    if (f.size() < 9) continue;
    ++rows;
    const double t = std::atof(f[2].c_str()), v = std::atof(f[3].c_str());
    const double slew = std::atof(f[4].c_str()), load = std::atof(f[5].c_str());
    SCOPED_TRACE(lines[i]);
    EXPECT_NE(f[7], "outside_table");
    // the low band's own middle; the high band holds the kit's middle point (122.5 ps, 14.06 fF)
    EXPECT_NEAR(slew, v < 1 ? 1e-7 : 122.474e-12, 1e-15);
    EXPECT_NEAR(load, v < 1 ? 1e-14 : 14.0627e-15, 1e-19);
    if (v == 0.30 && t == -40) {
      EXPECT_EQ(f[7], "no_switch");
      EXPECT_EQ(f[6], "") << "a point that did not switch is never filled";
    } else {
      ASSERT_EQ(f[7], "ok");
      EXPECT_NEAR(std::atof(f[6].c_str()), (0.001 * slew + 1e3 * load) / v, 1e-6 * std::atof(f[6].c_str()));
    }
  }
  EXPECT_EQ(rows, 2u * 2u * 4u);   // two tables, two temperatures, four VDDs
  EXPECT_NE(md.find("From the lowest VDD with a value, 0.30 V (every temperature and table from 0.35 V), to the top "
                    "of the grid, 1.80 V."),
            std::string::npos)
      << md;
  EXPECT_NE(md.find("| 0.30-0.35 | 100 ns | 10 fF | the middle of this band's own axes"), std::string::npos) << md;
  EXPECT_NE(md.find("| 1.20-1.80 | 122.5 ps | 14.06 fF | the middle of the kit's index grid"), std::string::npos) << md;
  EXPECT_NE(md.find("| 0.30 | -40 C | cell_fall `A -> Y`, cell_rise `A -> Y` | `no_switch` | the output did not switch"),
            std::string::npos)
      << md;
  EXPECT_EQ(md.find("outside_table"), std::string::npos) << md;
}

// Issue 59: a datasheet whose plots cannot be drawn is not written.  With
// matplotlib the command draws the four PNGs and writes the Markdown that
// links them; the same command where python3 cannot import matplotlib fails
// naming it (JS-2447, exit 1) and leaves neither the Markdown nor the PNGs of
// the run before; the plot data (CSVs) is there for a later run.
TEST(DatasheetPlots, WithoutMatplotlibNoDatasheetIsLeft) {
  const std::string cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  const std::string gridPath = test::casesDir() + "/grid/clkinv-inversion.grid";
  const std::string dir = std::string(JS_BINARY_DIR) + "/datasheet-no-matplotlib";
  const std::string inv = dir + "/inversion", out = dir + "/sheet", md = out + "/" + cell + ".md";
  std::string text;
  test::runShell("rm -rf " + shellQuote(dir), text);
  writeGridResults(VtGridReader::read(gridPath), dir + "/results", cell);
  makeDirs(inv);
  writeFileAtomic(inv + "/" + cell + ".inversion.csv", inversionCsv(cell, "pass"));
  const std::string cmd = shellQuote(std::string(JS_BINARY_DIR) + "/joulescale") + " datasheet --cell " + cell +
                          " --grid " + shellQuote(gridPath) + " --results " + shellQuote(dir + "/results") +
                          " --inversion " + shellQuote(inv) + " --out " + shellQuote(out) + " --corners " +
                          shellQuote(test::sourceDir() + "/corners/lab-nominal.corner");
  const char* pngs[] = {"delay_vs_vdd.png", "delay_vs_temp.png", "leakage_vs_temp.png", "capacitance_vs_vdd.png"};

  ASSERT_EQ(test::runShell(cmd, text), 0) << text;
  for (const char* png : pngs) EXPECT_TRUE(fileExists(out + "/" + png)) << png;
  EXPECT_TRUE(fileExists(out + "/inversion_markers.csv"));
  std::string sheet;
  ASSERT_TRUE(readFile(md, sheet));
  for (const char* png : pngs) EXPECT_NE(sheet.find(std::string("](") + png + ")"), std::string::npos) << png;

  const std::string hide = test::withoutMatplotlib(dir + "/python");
  EXPECT_EQ(test::runShell(hide + cmd, text), 1) << text;
  EXPECT_NE(text.find("JS-2447 " + out + ": matplotlib cannot be imported by python3"), std::string::npos) << text;
  EXPECT_NE(text.find("plot.py: matplotlib cannot be imported by "), std::string::npos) << text;
  EXPECT_EQ(text.find("datasheet ->"), std::string::npos) << text;
  EXPECT_FALSE(fileExists(md)) << "a Markdown linking plots that were not drawn";
  for (const char* png : pngs) EXPECT_FALSE(fileExists(out + "/" + png)) << png << " of the run before";
  EXPECT_FALSE(fileExists(out + "/inversion_markers.csv"));
  EXPECT_TRUE(fileExists(out + "/delay_vs_vdd.csv"));
  // No python3 at all (a PATH without it): named too, and no Markdown.
  EXPECT_EQ(test::runShell("PATH=" + shellQuote(dir + "/no-tools") + " " + cmd, text), 1) << text;
  EXPECT_NE(text.find("JS-2446 " + out + ": cannot run python3"), std::string::npos) << text;
  EXPECT_FALSE(fileExists(md));

  // --no-plots: a Markdown, linking no PNG.
  ASSERT_EQ(test::runShell(hide + cmd + " --no-plots", text), 0) << text;
  ASSERT_TRUE(readFile(md, sheet));
  EXPECT_EQ(sheet.find(".png"), std::string::npos) << sheet;
  EXPECT_NE(sheet.find("Not drawn (`--no-plots`); data: `delay_vs_temp.csv`."), std::string::npos) << sheet;
}
