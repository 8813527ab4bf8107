// Planted faults through the product path (issue 11, item 5): each fault is
// planted where a real bug would be -- a deck template (a copy of decks/
// given to `characterise --decks`), the netlist (`--netlist`), the Liberty
// writer (a LibertyWriter subclass) -- and characterise -> Liberty ->
// validation must fail on the named arc by a value outside its tolerance,
// at hot-7x7 (the kit's 7x7 grid) and at lab-nominal (13x13), while the
// clean run on the same path passes.  clkinvkapwr_2 only: the fastest cell.
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <map>

#include "PlantedFaultBench.h"
#include "verify/KitAgreement.h"

using namespace js;
using namespace js::faults;

namespace {

// ---- writer bugs: subclasses of the product's writer ------------------------

// Every delay table passes through `edit` on its way out: a writer bug in
// what it writes (the template names, units and values are the product's).
template <class Edit>
class TableEditWriter : public LibertyWriter {
public:
  using LibertyWriter::LibertyWriter;

protected:
  void writeTable(const CellEntry& c, const ArcTables& a, const NldmTable& t) override {
    NldmTable wrong = t;
    Edit{}(wrong);
    LibertyWriter::writeTable(c, a, wrong);
  }
};

// cell_rise written from the fall table and back, likewise the transitions.
struct SwapEdges {
  void operator()(NldmTable& t) const {
    static const std::map<std::string, std::string> other = {{"cell_rise", "cell_fall"},
                                                             {"cell_fall", "cell_rise"},
                                                             {"rise_transition", "fall_transition"},
                                                             {"fall_transition", "rise_transition"}};
    t.name = other.at(t.name);
  }
};
using SwappedEdgesWriter = TableEditWriter<SwapEdges>;

// The load index converted to fF while the header says pF (x1000).
struct LoadInFemtofarads {
  void operator()(NldmTable& t) const {
    for (double& l : t.index2) l *= 1000.0;
  }
};
using LoadInFemtofaradsWriter = TableEditWriter<LoadInFemtofarads>;

// Delays and transitions written in ps while the header says ns (x1000).
struct TimeInPicoseconds {
  void operator()(NldmTable& t) const {
    for (auto& row : t.values)
      for (double& v : row) v *= 1000.0;
  }
};
using TimeInPicosecondsWriter = TableEditWriter<TimeInPicoseconds>;

// timing_sense inverted on the way out.
class InvertedSenseWriter : public LibertyWriter {
public:
  using LibertyWriter::LibertyWriter;

protected:
  void writeTiming(const CellEntry& c, const ArcTables& a) override {
    ArcTables wrong = a;
    EXPECT_EQ(a.arc.timingSense, "negative_unate");
    wrong.arc.timingSense = "positive_unate";
    LibertyWriter::writeTiming(c, wrong);
  }
};

template <class W>
WriterFactory writerOf() {
  return [](const KitLibrary& kit, const Corner& c) { return std::make_unique<W>(kit, c); };
}

std::string writeLib(const std::string& text, const Characterised& c, const std::string& tag) {
  std::string path = c.dir + "/" + tag + ".lib";
  writeFileAtomic(path, text);
  return path;
}

void writerBugsAt(const std::string& cornerName) {
  Characterised clean = characterise(kClkinv, cornerName, "clean-" + cornerName);
  std::string cleanLib = libertyByCommand(kClkinv, cornerName, clean);
  // The in-process path is the command's: the product writer writes the same text.
  std::string cleanText;
  ASSERT_TRUE(readFile(cleanLib, cleanText));
  EXPECT_EQ(libertyText(cornerName, clean, writerOf<LibertyWriter>()), cleanText);

  std::vector<DirectPoint> points = gridPoints(kClkinv, clean);
  expectClean(validate(cleanLib, kClkinv, cornerName, points));

  {
    SCOPED_TRACE("rise and fall tables swapped by the writer");
    // Visible only where rise and fall differ: at a validation point by more
    // than the tolerance (our own clean rows say so).
    std::map<std::pair<double, double>, double> rise, fall;
    for (const auto& row : csvRows(clean))
      if (row.table == "cell_rise" || row.table == "cell_fall")
        (row.table == "cell_rise" ? rise : fall)[{row.inputNetTransition, row.totalOutputNetCapacitance}] = row.value;
    double largest = 0;
    for (const auto& p : points) {
      std::pair<double, double> at{p.slew, p.load};
      ASSERT_TRUE(rise.count(at) && fall.count(at));
      largest = std::max(largest, std::fabs(fall.at(at) / rise.at(at) - 1.0));
    }
    ASSERT_GT(largest, 0.05);
    CellAgreement r =
        validate(writeLib(libertyText(cornerName, clean, writerOf<SwappedEdgesWriter>()), clean, "swapped"),
                 kClkinv, cornerName, points);
    expectCaught(r, "A ^ -> Y", By::Delay);
    expectCaught(r, "A v -> Y", By::Delay);
  }
  {
    SCOPED_TRACE("delays and transitions written in ps under the ns header");
    CellAgreement r =
        validate(writeLib(libertyText(cornerName, clean, writerOf<TimeInPicosecondsWriter>()), clean, "time-ps"),
                 kClkinv, cornerName, points);
    expectCaught(r, "A ^ -> Y", By::Delay);
    expectCaught(r, "A v -> Y", By::Delay);
  }
  {
    SCOPED_TRACE("load index written in fF under the pF header");
    // The load axis moves 1000x up: a validation load below its new first
    // point is one OpenSTA would extrapolate to, which the axis check refuses
    // before comparing (issue 11, item 3); a load inside it reads a value far
    // out of tolerance.  Every point is caught one of the two ways, none by a
    // simulator failure.
    CellAgreement r =
        validate(writeLib(libertyText(cornerName, clean, writerOf<LoadInFemtofaradsWriter>()), clean, "load-fF"),
                 kClkinv, cornerName, points);
    for (const char* label : {"A ^ -> Y", "A v -> Y"}) {
      const ArcSummary* a = r.arc(label);
      ASSERT_NE(a, nullptr) << label;
      EXPECT_FALSE(a->pass) << describe(r);
      EXPECT_EQ(a->failed, 0u) << describe(r);
      EXPECT_GT(a->points, 0u);
      for (const auto& p : r.points) {
        if (p.point.arc.label() != label) continue;
        bool offAxes = p.status == "outside_axes";
        bool byValue = p.status == "ok" && std::fabs(p.delayError) > r.tolerance;
        EXPECT_TRUE(offAxes || byValue) << label << " at slew " << p.point.slew << " load " << p.point.load << ": "
                                        << p.status << describe(r);
      }
    }
  }
  {
    SCOPED_TRACE("timing_sense inverted by the writer");
    CellAgreement r =
        validate(writeLib(libertyText(cornerName, clean, writerOf<InvertedSenseWriter>()), clean, "sense"),
                 kClkinv, cornerName, points);
    for (const char* label : {"A ^ -> Y", "A v -> Y"}) {
      const ArcSummary* a = r.arc(label);
      ASSERT_NE(a, nullptr) << label;
      EXPECT_FALSE(a->pass) << describe(r);
      EXPECT_EQ(a->failed, 0u) << describe(r);
      // every point: OpenSTA's output edge is not the transistors'
      EXPECT_EQ(a->mismatched, a->points) << describe(r);
    }
  }
}

// ---- deck bug: output transition between the wrong thresholds ---------------

// The transient template measures output transitions between 10 % and 90 %
// of VDD; the header (and OpenSTA) say 20-80 %.  Delays stay right.
void transitionThresholdsAt(const std::string& cornerName) {
  std::string decks = deckCopy("thresholds-" + cornerName, "timing_transient.sp", [](const std::string& t) {
    std::string out = replaceAll(t, "let vlo = {{SLEW_LOWER}}*vdd_now", "let vlo = ({{SLEW_LOWER}} - 0.1)*vdd_now");
    return replaceAll(out, "let vhi = {{SLEW_UPPER}}*vdd_now", "let vhi = ({{SLEW_UPPER}} + 0.1)*vdd_now");
  });
  Characterised bad = characterise(kClkinv, cornerName, "thresholds-" + cornerName, {"--decks", decks});
  CellAgreement r = validate(libertyByCommand(kClkinv, cornerName, bad), kClkinv, cornerName, gridPoints(kClkinv, bad));
  for (const char* label : {"A ^ -> Y", "A v -> Y"}) {
    expectCaught(r, label, By::Transition);
    const ArcSummary* a = r.arc(label);
    ASSERT_NE(a, nullptr);
    // a 10-90 % edge is longer than the 20-80 % one: the table is too slow
    EXPECT_GT(a->worstTransitionError, r.tolerance) << describe(r);
    EXPECT_LE(std::fabs(a->worstDelayError), r.tolerance) << "delays are measured at 50 %" << describe(r);
  }
}

// ---- netlist bug: the output PMOS twice as long ------------------------------

// X0-X2: the PMOS from KAPWR to Y.  Y rises (A falls) slower; the Liberty
// describes a cell the kit does not have.
std::vector<Measurement> longerPmosAt(const std::string& cornerName) {
  std::string netlist = netlistWithLongerDevices(kClkinv, {"X0", "X1", "X2"}, "clkinv-long-pmos");
  Characterised bad = characterise(kClkinv, cornerName, "long-pmos-" + cornerName, {"--netlist", netlist});
  CellAgreement r = validate(libertyByCommand(kClkinv, cornerName, bad), kClkinv, cornerName, gridPoints(kClkinv, bad));
  expectCaught(r, "A v -> Y", By::Delay);
  expectPasses(r, "A ^ -> Y");   // Y falls through the NMOS: untouched
  return csvRows(bad);
}

}  // namespace

TEST(PlantedFault, WriterBugsAtHot7x7) { writerBugsAt("hot-7x7"); }
TEST(PlantedFault, WriterBugsAtLabNominal) { writerBugsAt("lab-nominal"); }

TEST(PlantedFault, TransitionBetween10And90PercentAtHot7x7) { transitionThresholdsAt("hot-7x7"); }
TEST(PlantedFault, TransitionBetween10And90PercentAtLabNominal) { transitionThresholdsAt("lab-nominal"); }

TEST(PlantedFault, LongerPmosAtHot7x7) { longerPmosAt("hot-7x7"); }
TEST(PlantedFault, LongerPmosAtLabNominal) {
  std::vector<Measurement> badRows = longerPmosAt("lab-nominal");
  // and against the kit's tables: the rise/fall balance
  KitLibrary kit = KitLibrary::read(kitLibertyPath(test::pdkRoot(), "tt_025C_1v80"));
  EXPECT_TRUE(KitAgreement::allPass(
      KitAgreement::checkRiseFallBalance(csvRows(characterise(kClkinv, "lab-nominal", "clean-lab-nominal")), kit)));
  EXPECT_FALSE(KitAgreement::allPass(KitAgreement::checkRiseFallBalance(badRows, kit)));
}

// The loop forgets `set temp`: every point is simulated at ngspice's default
// 27 C.  Hot only: at lab-nominal (25 C) the fault is 2 C and within any tolerance.
TEST(PlantedFault, TemperatureNeverSetAtHot7x7) {
  std::string decks = deckCopy("temp-never-set", "timing.sp", [](const std::string& t) {
    return replaceAll(t, "    set temp=$temp_v\n", "");
  });
  Characterised bad = characterise(kClkinv, "hot-7x7", "temp-never-set", {"--decks", decks});
  CellAgreement r = validate(libertyByCommand(kClkinv, "hot-7x7", bad), kClkinv, "hot-7x7", gridPoints(kClkinv, bad));
  expectCaught(r, "A ^ -> Y", By::Delay);
  expectCaught(r, "A v -> Y", By::Delay);
}

// A deck folder that is not one is refused before anything runs.
TEST(DecksOption, FolderWithoutSpiceinitIsRefused) {
  std::string out;
  std::string dir = workDir() + "/not-decks";
  makeDirs(dir);
  std::string cmd = std::string(JS_BINARY_DIR) + "/joulescale characterise --cell " + kClkinv + " --corner '" +
                    cornerPath("hot-7x7") + "' --out '" + workDir() + "' --decks '" + dir + "'";
  EXPECT_NE(test::runShell(cmd, out), 0);
  EXPECT_NE(out.find("JS-53 "), std::string::npos) << out;
  EXPECT_NE(out.find("not a deck template folder"), std::string::npos) << out;
}
