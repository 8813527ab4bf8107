// Planted faults (test code only): each must make the validation fail on the
// named arc by a value outside its tolerance, never by a simulator error.
// The reference is always independent of the fault: direct one-point ngspice
// runs of the kit's own netlist (DirectAgreement), or the kit's tables
// (KitAgreement's rise/fall balance).
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <map>

#include "TestSupport.h"
#include "flow/Characteriser.h"
#include "cell/CellModelFile.h"
#include "cell/Netlist.h"
#include "deck/DeckWriter.h"
#include "liberty/KitLibrary.h"
#include "measure/Measurement.h"
#include "sim/RunCache.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/DirectAgreement.h"
#include "verify/KitAgreement.h"

using namespace js;

namespace {

const std::string kPrefix = "sky130_fd_sc_hd__";
std::string workDir() { return std::string(JS_BINARY_DIR) + "/planted-faults"; }
Corner corner(const std::string& name) {
  return CornerReader::read(test::sourceDir() + "/corners/" + name + ".corner");
}
FlowPaths paths(const std::string& netlist = "") {
  FlowPaths p = FlowPaths::fromEnvironment(test::testCache());
  p.netlistFile = netlist;
  return p;
}

// A netlist file holding only `cell`, with the length of each named
// transistor doubled.
std::string netlistWithLongerDevices(const std::string& cell, const std::vector<std::string>& devices,
                                     const std::string& tag) {
  Subckt s = NetlistReader::readCell(paths().netlist(), cell);
  std::string out;
  for (const auto& line : split(s.text, '\n')) {
    auto words = splitWhitespace(line);
    bool hit = !words.empty() && std::find(devices.begin(), devices.end(), words[0]) != devices.end();
    if (!hit) {
      out += line + "\n";
      continue;
    }
    std::string changed;
    for (const auto& w : words) {
      if (w.rfind("l=", 0) == 0) {
        double l = 0;
        EXPECT_TRUE(NetlistReader::parseNumber(w.substr(2), l)) << w;
        changed += " l=" + formatDouble(2 * l * 1e6, 8) + "u";  // kit cards are in um under scale=1e-6
      } else {
        changed += (changed.empty() ? "" : " ") + w;
      }
    }
    out += changed + "\n";
  }
  std::string path = workDir() + "/" + tag + ".spice";
  makeDirs(workDir());
  writeFileAtomic(path, out);
  return path;
}

// Characterise `cell` at `cornerName` (optionally from another netlist, with
// the deck text edited), write its CSV and Liberty; returns the Liberty path.
std::string characteriseToLiberty(const std::string& cell, const std::string& cornerName, const std::string& tag,
                                  const std::string& netlist = "",
                                  const std::function<std::string(const std::string&)>& editDeck = nullptr,
                                  std::vector<Measurement>* rowsOut = nullptr) {
  FlowPaths p = paths(netlist);
  Characteriser flow(p);
  CellModel model = flow.cellModel(cell);
  Corner c = corner(cornerName);
  KitLibrary kit = KitLibrary::read(p.kitLiberty(c.kitCorner));
  Thresholds th = kit.thresholds();
  CharGrid grid = c.scaleGrid(kit.cellGrid(model));
  Deck deck = DeckWriter::write(model, c, grid, th, p.modelLib());
  if (editDeck) deck.text = editDeck(deck.text);
  RunCache cache(p.cacheDir, RunCache::modelIdentity(p.modelDir()));
  bool hit = false;
  double seconds = 0;
  std::string dir = cache.runOrReuse(deck.text, Deck::outputFiles(), tag, hit, seconds);
  std::vector<Measurement> rows = DeckWriter::read(deck, dir);
  if (rowsOut) *rowsOut = rows;
  std::string outDir = workDir() + "/" + tag;
  makeDirs(outDir);
  std::string csv = outDir + "/" + cell + ".csv", lib = outDir + "/" + cell + ".lib";
  writeFileAtomic(csv, MeasurementSet::toCsv(rows));
  writeFileAtomic(CellModelFile::pathBeside(csv), CellModelFile::toText(model));
  std::string cmd = std::string(JS_BINARY_DIR) + "/joulescale liberty --cell " + cell + " --corner " +
                    c.sourcePath + " --csv " + csv + " --out " + lib +
                    " > " + outDir + "/liberty.log 2>&1";
  EXPECT_EQ(std::system(cmd.c_str()), 0) << cmd;
  return lib;
}

// Edits inside the timing group of `relatedPin` in a one-output cell's Liberty.
std::string editTimingGroup(const std::string& libText, const std::string& relatedPin,
                            const std::function<std::string(const std::string&)>& edit) {
  size_t at = 0;
  while ((at = libText.find("timing () {", at)) != std::string::npos) {
    size_t depth = 0, end = at;
    for (size_t i = libText.find('{', at); i < libText.size(); ++i) {
      if (libText[i] == '{') ++depth;
      if (libText[i] == '}' && --depth == 0) {
        end = i + 1;
        break;
      }
    }
    std::string group = libText.substr(at, end - at);
    if (group.find("related_pin : \"" + relatedPin + "\";") != std::string::npos)
      return libText.substr(0, at) + edit(group) + libText.substr(end);
    at = end;
  }
  ADD_FAILURE() << "no timing group for " << relatedPin;
  return libText;
}

std::string replaceAll(std::string s, const std::string& from, const std::string& to) {
  for (size_t at = 0; (at = s.find(from, at)) != std::string::npos; at += to.size()) s.replace(at, from.size(), to);
  return s;
}

std::string writeVariant(const std::string& lib, const std::string& tag,
                         const std::function<std::string(const std::string&)>& edit) {
  std::string text;
  EXPECT_TRUE(readFile(lib, text));
  std::string path = workDir() + "/" + tag + ".lib";
  writeFileAtomic(path, edit(text));
  return path;
}

CellAgreement direct(const std::string& lib, const std::string& cell, const std::string& cornerName) {
  DirectAgreement::Options o;
  o.jobs = 2;
  DirectAgreement da(paths(), o);
  Corner c = corner(cornerName);
  return da.compareCell(lib, cell, c, da.samplePoints(cell, c, 4));
}

// The arc fails by a value: out of tolerance or a mismatched edge, never a failed run.
void expectCaught(const CellAgreement& r, const std::string& arcLabel) {
  const ArcSummary* a = r.arc(arcLabel);
  ASSERT_NE(a, nullptr) << arcLabel;
  EXPECT_FALSE(a->pass) << arcLabel;
  EXPECT_EQ(a->failed, 0u) << "caught by a simulator failure, not by a value";
  bool outOfTolerance = std::fabs(a->worstDelayError) > r.tolerance ||
                        std::fabs(a->worstTransitionError) > r.tolerance || a->mismatched > 0;
  EXPECT_TRUE(outOfTolerance) << arcLabel << " delay " << a->worstDelayError << " transition "
                              << a->worstTransitionError;
}

void expectClean(const CellAgreement& r) {
  for (const auto& a : r.arcs) EXPECT_TRUE(a.pass) << a.arc << " delay " << a.worstDelayError;
}

}  // namespace

TEST(PlantedFault, TemperatureNeverAppliedIsCaughtHot) {
  const std::string cell = kPrefix + "lpflow_clkinvkapwr_2";
  std::string good = characteriseToLiberty(cell, "tt_100C_1v80", "temp-good");
  expectClean(direct(good, cell, "tt_100C_1v80"));
  // the loop forgets `set temp`: every point is simulated at the default 27 C
  std::string bad = characteriseToLiberty(cell, "tt_100C_1v80", "temp-never-applied", "", [](const std::string& t) {
    std::string out = replaceAll(t, "    set temp=$temp_v\n", "");
    EXPECT_NE(out, t) << "the deck no longer sets temp that way: update the fault";
    return out;
  });
  CellAgreement r = direct(bad, cell, "tt_100C_1v80");
  expectCaught(r, "A ^ -> Y");
  expectCaught(r, "A v -> Y");
}

TEST(PlantedFault, LongerOutputPmosInClkbufkapwrIsCaughtOnRise) {
  const std::string cell = kPrefix + "lpflow_clkbufkapwr_8";
  // the output stage: PMOS from KAPWR driven by the internal node
  std::string netlist = netlistWithLongerDevices(
      cell, {"X7", "X8", "X9", "X12", "X13", "X14", "X15", "X16"}, "clkbuf-long-pmos");
  std::vector<Measurement> goodRows, badRows;
  std::string good = characteriseToLiberty(cell, "lab-nominal", "clkbuf-good", "", nullptr, &goodRows);
  std::string bad = characteriseToLiberty(cell, "lab-nominal", "clkbuf-long-pmos", netlist, nullptr, &badRows);
  expectClean(direct(good, cell, "lab-nominal"));
  CellAgreement r = direct(bad, cell, "lab-nominal");
  expectCaught(r, "A ^ -> X");  // X rises: the slowed edge

  // and against the kit's tables: the rise/fall balance, not the median
  KitLibrary kit = KitLibrary::read(kitLibertyPath(test::pdkRoot(), "tt_025C_1v80"));
  auto goodBalance = KitAgreement::checkRiseFallBalance(goodRows, kit);
  auto badBalance = KitAgreement::checkRiseFallBalance(badRows, kit);
  EXPECT_TRUE(KitAgreement::allPass(goodBalance));
  EXPECT_FALSE(KitAgreement::allPass(badBalance));
}

TEST(PlantedFault, SwappedRiseAndFallTablesAreCaught) {
  const std::string cell = kPrefix + "nand2_1";
  std::vector<Measurement> rows;
  std::string good = characteriseToLiberty(cell, "lab-nominal", "nand2-good", "", nullptr, &rows);
  // the fault goes on an arc whose rise and fall differ by more than the
  // tolerance at every grid point (checked here, from our own rows)
  std::map<std::pair<double, double>, double> rise, fall;
  for (const auto& r : rows)
    if (r.relatedPin == "A" && (r.table == "cell_rise" || r.table == "cell_fall"))
      (r.table == "cell_rise" ? rise : fall)[{r.inputNetTransition, r.totalOutputNetCapacitance}] = r.value;
  double smallest = 1e9;
  for (const auto& kv : rise) smallest = std::min(smallest, std::fabs(kv.second / fall.at(kv.first) - 1.0));
  ASSERT_GT(smallest, 0.05);
  std::string bad = writeVariant(good, "nand2-swapped", [](const std::string& text) {
    return editTimingGroup(text, "A", [](std::string g) {
      g = replaceAll(g, "cell_rise (", "@CR@ (");
      g = replaceAll(g, "cell_fall (", "cell_rise (");
      g = replaceAll(g, "@CR@ (", "cell_fall (");
      g = replaceAll(g, "rise_transition (", "@RT@ (");
      g = replaceAll(g, "fall_transition (", "rise_transition (");
      return replaceAll(g, "@RT@ (", "fall_transition (");
    });
  });
  CellAgreement r = direct(bad, cell, "lab-nominal");
  expectCaught(r, "A ^ -> Y");
  expectCaught(r, "A v -> Y");
  const ArcSummary* other = r.arc("B ^ -> Y");
  ASSERT_NE(other, nullptr);
  EXPECT_TRUE(other->pass) << "the untouched arc stays clean";
}

TEST(PlantedFault, LoadAxisOffByThousandIsCaught) {
  const std::string cell = kPrefix + "nand2_1";
  std::string good = characteriseToLiberty(cell, "lab-nominal", "nand2-good");
  expectClean(direct(good, cell, "lab-nominal"));
  // the B arc's load index written in fF under the pF header
  std::string bad = writeVariant(good, "nand2-load-fF", [](const std::string& text) {
    return editTimingGroup(text, "B", [](std::string g) {
      std::string out;
      for (const auto& line : split(g, '\n')) {
        size_t at = line.find("index_2 (\"");
        if (at == std::string::npos) {
          out += line + "\n";
          continue;
        }
        std::string list = line.substr(at + 10, line.find('"', at + 10) - at - 10);
        std::string scaled;
        for (const auto& v : split(list, ','))
          scaled += (scaled.empty() ? "" : ", ") + formatDouble(std::atof(v.c_str()) * 1000.0, 8);
        out += line.substr(0, at) + "index_2 (\"" + scaled + "\");\n";
      }
      out.pop_back();
      return out;
    });
  });
  CellAgreement r = direct(bad, cell, "lab-nominal");
  expectCaught(r, "B ^ -> Y");
  expectCaught(r, "B v -> Y");
  EXPECT_TRUE(r.arc("A ^ -> Y")->pass);
}

TEST(PlantedFault, WrongTimingSenseIsCaught) {
  const std::string cell = kPrefix + "lpflow_clkinvkapwr_2";
  std::string good = characteriseToLiberty(cell, "lab-nominal", "clkinv-good");
  expectClean(direct(good, cell, "lab-nominal"));
  std::string bad = writeVariant(good, "clkinv-positive", [](const std::string& text) {
    return editTimingGroup(text, "A", [](const std::string& g) {
      return replaceAll(g, "timing_sense : negative_unate", "timing_sense : positive_unate");
    });
  });
  CellAgreement r = direct(bad, cell, "lab-nominal");
  expectCaught(r, "A ^ -> Y");
  EXPECT_GT(r.arc("A ^ -> Y")->mismatched, 0u);
}

TEST(PlantedFault, LongerTransistorInAnotherCellIsCaught) {
  const std::string cell = kPrefix + "nand2_1";
  // X3: the series NMOS gated by A; pulls Y down when A rises
  std::string netlist = netlistWithLongerDevices(cell, {"X3"}, "nand2-long-x3");
  std::string bad = characteriseToLiberty(cell, "lab-nominal", "nand2-long-x3", netlist);
  CellAgreement r = direct(bad, cell, "lab-nominal");
  expectCaught(r, "A ^ -> Y");
}
