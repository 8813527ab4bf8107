// Issue 58: the input-pin internal power and the leakage of each `when`
// state, played back against runs of their own (verify/PowerPlayback), and
// the report's gates (verify/PowerPlaybackReport).  Fast: the decks, the
// reading of the Liberty and the gates; the runs are in PowerPlaybackTest
// and PowerStatesCaseTest.
#include <gtest/gtest.h>

#include <cmath>
#include <map>

#include "TestSupport.h"
#include "cell/CellModel.h"
#include "cell/Netlist.h"
#include "corner/Corner.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/ReportFigure.h"
#include "verify/PowerPlayback.h"
#include "verify/PowerPlaybackReport.h"

using namespace js;

namespace {

CellModel kitCell(const std::string& name) {
  const std::string netlist = test::pdkRoot() + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
  if (!fileExists(netlist)) throw std::runtime_error("needs the sky130A kit (PDK_ROOT=" + test::pdkRoot() + ")");
  return makeCellModel(NetlistReader::readCell(netlist, "sky130_fd_sc_hd__" + name));
}

// The latch as the characteriser's function extraction gives it
// (`sky130_fd_sc_hd__lpflow_inputisolatch_1.cell`): Q = IQ, transparent while SLEEP_B is 1.
CellModel latchCell() {
  CellModel m = kitCell("lpflow_inputisolatch_1");
  OutputFunction f;
  f.pin = "Q";
  f.function = "IQ";
  f.latch = LatchInfo{"D", "SLEEP_B", "SLEEP_B", true};
  m.functions = {f};
  return m;
}

Corner labNominal() { return CornerReader::read(test::sourceDir() + "/corners/lab-nominal.corner"); }

PowerPlayback playback() { return PowerPlayback("kit.spice", "models.lib", "no-cache", "models"); }

// The deck line of one source ("V_A A 0 ...").
std::string source(const std::string& deck, const std::string& pin) {
  for (const auto& l : split(deck, '\n'))
    if (l.rfind("V_" + pin + " " + pin + " 0 ", 0) == 0) return l.substr(pin.size() * 2 + 6);
  return "";
}

// A Liberty in our writer's form with one nand2-like cell: input-pin groups
// on A and B, four leakage states.  `edit` changes its text.
std::string miniLiberty(const std::string& from = "", const std::string& to = "") {
  std::string text = R"LIB(library ("mini") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  power_lut_template ("power_inputs_2") {
    variable_1 : "input_transition_time";
    index_1("1, 2");
  }
  cell ("sky130_fd_sc_hd__nand2_1") {
    leakage_power () {
      value : 0.0000621;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.000217;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.000225;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.005456;
      when : "A&B";
    }
    pin ("A") {
      direction : "input";
      internal_power () {
        when : "!B";
        rise_power ("power_inputs_2") {
          index_1 ("0.01, 1.5");
          values ("-0.003239, -0.003189");
        }
        fall_power ("power_inputs_2") {
          index_1 ("0.01, 1.5");
          values ("0.003760, 0.003758");
        }
      }
    }
    pin ("B") {
      direction : "input";
      internal_power () {
        when : "!A";
        rise_power ("power_inputs_2") {
          index_1 ("0.01, 1.5");
          values ("-0.003251, -0.003250");
        }
        fall_power ("power_inputs_2") {
          index_1 ("0.01, 1.5");
          values ("0.003316, 0.003250");
        }
      }
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
    }
  }
}
)LIB";
  if (!from.empty()) {
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::runtime_error("no '" + from + "' in the mini Liberty");
    text.replace(at, from.size(), to);
  }
  const std::string path = std::string(JS_BINARY_DIR) + "/test-work/power-states/mini.lib";
  makeDirs(std::string(JS_BINARY_DIR) + "/test-work/power-states");
  writeFileAtomic(path, text);
  return path;
}

PowerPlaybackResult energyRow(double error, const std::string& status = "ok") {
  PowerPlaybackResult r;
  r.cell = "sky130_fd_sc_hd__nand2_1";
  r.arc = "A ^ when !B";
  r.when = "!B";
  r.table = "rise_power";
  r.slew = 1e-10;
  r.directEnergy = -3.2e-15;
  r.libertyEnergy = r.libertyInternal = r.directEnergy * (1 - error);
  r.error = error;
  r.status = status;
  return r;
}

LeakagePlaybackResult leakageRow(double error, const std::string& status = "ok") {
  LeakagePlaybackResult r;
  r.cell = "sky130_fd_sc_hd__lpflow_clkinvkapwr_2";
  r.when = "A";
  r.directPower = 8.18e-12;
  r.libertyPower = r.directPower * (1 + error);
  r.error = error;
  r.status = status;
  return r;
}

PowerPlaybackRun runWith(double outputError, double inputError, double leakageError) {
  PowerPlaybackRun run;
  run.outputEdges.push_back(energyRow(outputError));
  run.outputEdges.back().arc = "A ^ -> Y";
  run.inputEdges.push_back(energyRow(inputError));
  run.leakage.push_back(leakageRow(leakageError));
  return run;
}

}  // namespace

TEST(PowerStatePlayback, WhenIsAConjunctionOfPinLiterals) {
  const CellModel nand = kitCell("nand2_1");
  EXPECT_EQ(whenLevels("!B", nand, "t"), (PinLevels{{"B", false}}));
  EXPECT_EQ(whenLevels("A&!B", nand, "t"), (PinLevels{{"A", true}, {"B", false}}));
  EXPECT_EQ(whenLevels(" !A & B ", nand, "t"), (PinLevels{{"A", false}, {"B", true}}));
  EXPECT_EQ(whenLevels("!Y", nand, "t"), (PinLevels{{"Y", false}}));   // read; setting it up is refused (below)
  EXPECT_TRUE(whenLevels("", nand, "t").empty());
  for (const char* bad : {"A|B", "!C", "(A)", "A&", "!!A", "A*B"}) {
    SCOPED_TRACE(bad);
    EXPECT_EQ(test::flowErrorCode([&] { whenLevels(bad, nand, "t"); }), 3423);
  }
  for (const char* twice : {"A&A", "A & !B & !A"}) EXPECT_EQ(test::flowErrorCode([&] { whenLevels(twice, nand, "t"); }), 3426);
}

// nand2_1, pin A in `!B`: B held low by a DC source, A from 0 up and down
// once, each edge's window measured on every power pin; Y's level checked.
TEST(PowerStatePlayback, InputDeckSetsTheStateItsWhenNames) {
  const CellModel nand = kitCell("nand2_1");
  const Corner corner = labNominal();
  const Thresholds th;
  const std::string deck = playback().inputDeck(nand, "A", "!B", 0.3e-9, corner, th);
  EXPECT_EQ(source(deck, "B"), "0");
  // full ramp 0.3 ns / 0.6 = 0.5 ns; window max(2 ns, 10 ramps) = 5 ns; the
  // rise at 1 ns, the fall one window and 1 ns later
  EXPECT_EQ(source(deck, "A"), "PWL(0 0 1e-09 0 1.5e-09 1.8 7e-09 1.8 7.5e-09 0)");
  for (const char* m : {"q_rise_VPWR", "i0_rise_VPWR", "i1_rise_VPWR", "q_fall_VPWR", "q_rise_VPB", "q_fall_VPB",
                        "v0_Y", "v1_Y", "v2_Y", "vlo_Y", "vhi_Y"})
    EXPECT_NE(deck.find("meas tran " + std::string(m) + " "), std::string::npos) << m;
  EXPECT_NE(deck.find("INTEG i(V_VPWR) FROM=9e-10 TO=6e-09"), std::string::npos) << deck;
  EXPECT_NE(deck.find("INTEG i(V_VPWR) FROM=6.9e-09 TO=1.2e-08"), std::string::npos) << deck;
  EXPECT_EQ(deck.find("V_VGND"), deck.find("V_VGND VGND 0 0"));
  // The other state: B high (A then moves Y; the run says so, the deck does not decide it).
  EXPECT_EQ(source(playback().inputDeck(nand, "A", "B", 0.3e-9, corner, th), "B"), "1.8");
}

TEST(PowerStatePlayback, AWhenThatDoesNotSetTheStateIsRefused) {
  const CellModel nand = kitCell("nand2_1");
  const Corner corner = labNominal();
  const Thresholds th;
  PowerPlayback p = playback();
  EXPECT_EQ(test::flowErrorCode([&] { p.inputDeck(nand, "A", "", 1e-10, corner, th); }), 3429);     // B unset
  EXPECT_EQ(test::flowErrorCode([&] { p.inputDeck(nand, "A", "!A", 1e-10, corner, th); }), 3428);   // the pin itself
  EXPECT_EQ(test::flowErrorCode([&] { p.inputDeck(nand, "A", "!B&!Y", 1e-10, corner, th); }), 3427);   // Y holds no state
  EXPECT_EQ(test::flowErrorCode([&] { p.leakageDeck(nand, "A", corner); }), 3429);
  EXPECT_EQ(test::flowErrorCode([&] { p.leakageDeck(nand, "A|B", corner); }), 3423);
  EXPECT_EQ(source(p.leakageDeck(nand, "A&!B", corner), "A"), "1.8");
  EXPECT_EQ(source(p.leakageDeck(nand, "A&!B", corner), "B"), "0");
}

// A latch state: open with the data that gives Q's level, close, then the
// inputs to the state's levels; the pulse (or the hold) follows.
TEST(PowerStatePlayback, ALatchStateIsSetUpByOpeningAndClosingTheLatch) {
  const CellModel latch = latchCell();
  const Corner corner = labNominal();
  const Thresholds th;
  PowerPlayback p = playback();
  // D moving while closed with Q = 0
  std::string deck = p.inputDeck(latch, "D", "!SLEEP_B&!Q", 0.3e-9, corner, th);
  EXPECT_EQ(source(deck, "SLEEP_B"), "PWL(0 1.8 2e-09 1.8 2.1e-09 0)");
  EXPECT_EQ(source(deck, "D"), "PWL(0 0 7e-09 0 7.5e-09 1.8 1.3e-08 1.8 1.35e-08 0)");
  EXPECT_NE(deck.find("meas tran v0_Q FIND v(Q) AT=6.9e-09"), std::string::npos) << deck;
  // the enable pulsing with D = 0 and Q = 0: opened for the set-up, closed, then its own pulse
  deck = p.inputDeck(latch, "SLEEP_B", "!D&!Q", 0.3e-9, corner, th);
  EXPECT_EQ(source(deck, "D"), "0");
  EXPECT_EQ(source(deck, "SLEEP_B"),
            "PWL(0 1.8 2e-09 1.8 2.1e-09 0 7e-09 0 7.5e-09 1.8 1.3e-08 1.8 1.35e-08 0)");
  // leakage with Q = 1 and D = 0: D = 1 while open, 0 after closing
  deck = p.leakageDeck(latch, "!D&!SLEEP_B&Q", corner);
  EXPECT_EQ(source(deck, "SLEEP_B"), "PWL(0 1.8 2e-09 1.8 2.1e-09 0)");
  EXPECT_EQ(source(deck, "D"), "PWL(0 1.8 4e-09 1.8 4.1e-09 0)");
  EXPECT_NE(deck.find("ib_VPWR AVG i(V_VPWR) FROM=0.000800006 TO=0.001000006"), std::string::npos) << deck;
  // transparent: D gives Q, nothing to close
  deck = p.leakageDeck(latch, "D&SLEEP_B&Q", corner);
  EXPECT_EQ(source(deck, "SLEEP_B"), "1.8");
  EXPECT_EQ(source(deck, "D"), "1.8");
}

TEST(PowerStatePlayback, TheLibertyGroupsAreReadAndAMissingOneIsAnError) {
  const CellModel nand = kitCell("nand2_1");
  const Corner corner = labNominal();
  const Thresholds th;
  PowerPlayback p = playback();
  const std::string lib = miniLiberty();
  EXPECT_EQ(PowerPlayback::inputGroups(lib, nand.name, "A"), (std::vector<std::string>{"!B"}));
  EXPECT_EQ(PowerPlayback::inputGroups(lib, nand.name, "B"), (std::vector<std::string>{"!A"}));
  EXPECT_TRUE(PowerPlayback::inputGroups(lib, nand.name, "Y").empty());
  EXPECT_EQ(PowerPlayback::leakageStates(lib, nand.name),
            (std::vector<std::string>{"!A&!B", "A&!B", "!A&B", "A&B"}));
  EXPECT_EQ(test::flowErrorCode([&] { PowerPlayback::inputGroups(lib, nand.name, "C"); }), 3413);
  EXPECT_EQ(test::flowErrorCode([&] { PowerPlayback::leakageStates(lib, "sky130_fd_sc_hd__nor2_1"); }), 3412);
  // Each is refused before anything runs.
  EXPECT_EQ(test::flowErrorCode([&] { p.runInput(nand, "A", "B", 1e-10, corner, th, lib); }), 3415);
  EXPECT_EQ(test::flowErrorCode([&] { p.runLeakage(nand, "A", corner, lib); }), 3424);
  EXPECT_EQ(test::flowErrorCode([&] { p.runLeakage(nand, "A&B", corner, miniLiberty("0.005456", "\"5.456 fW\"")); }),
            3430);
  EXPECT_EQ(test::flowErrorCode([&] { p.runLeakage(nand, "A&B", corner, miniLiberty("0.005456", "\"abc\"")); }), 3430);
  EXPECT_EQ(test::flowErrorCode([&] { p.runLeakage(nand, "A&B", corner, miniLiberty("\"1nW\"", "\"1nJ\"")); }),
            3425);
  EXPECT_EQ(test::flowErrorCode([&] {
              p.runInput(nand, "A", "!B", 1e-10, corner, th, miniLiberty("        fall_power (\"power_inputs_2\") {\n"
                                                                          "          index_1 (\"0.01, 1.5\");\n"
                                                                          "          values (\"0.003760, 0.003758\");\n"
                                                                          "        }\n",
                                                                          ""));
            }),
            3415);
  EXPECT_EQ(test::flowErrorCode([&] { p.runInput(nand, "A", "!B", 1e-10, corner, th, "no-such.lib"); }), 3418);
}

// Each gate just past its bound on either side fails; just inside it passes.
TEST(PowerPlaybackReport, GateJustPastItsBoundOnEitherSideFails) {
  for (double e : {0.0501, -0.0501}) {
    for (int kind = 0; kind < 3; ++kind) {
      PowerPlaybackRun run = runWith(kind == 0 ? e : 0.01, kind == 1 ? e : 0.01, kind == 2 ? e : 0.01);
      auto gates = ReportFigure::parse(PowerPlaybackReport::gateLines(run, 0.05));
      ASSERT_EQ(gates.size(), 3u);
      for (int k = 0; k < 3; ++k) {
        EXPECT_TRUE(gates[k].gate);
        EXPECT_EQ(gates[k].met(), k != kind) << e << " " << gates[k].line();
      }
      EXPECT_EQ(PowerPlaybackReport::exitCode(run, 0.05), 5);
    }
  }
  for (double e : {0.0499, -0.0499}) {
    PowerPlaybackRun run = runWith(e, e, e);
    auto gates = ReportFigure::parse(PowerPlaybackReport::gateLines(run, 0.05));
    ASSERT_EQ(gates.size(), 3u);
    for (const auto& g : gates) EXPECT_TRUE(g.met()) << g.line();
    EXPECT_EQ(gates[0].id, PowerPlaybackReport::kOutputGate);
    EXPECT_EQ(gates[1].id, PowerPlaybackReport::kInputGate);
    EXPECT_EQ(gates[2].id, PowerPlaybackReport::kLeakageGate);
    EXPECT_EQ(PowerPlaybackReport::exitCode(run, 0.05), 0);
  }
  // The worst of several, in either order.
  PowerPlaybackRun run = runWith(0.01, 0.01, 0.01);
  run.inputEdges.push_back(energyRow(-0.06));
  run.inputEdges.push_back(energyRow(0.02));
  EXPECT_NEAR(ReportFigure::parse(PowerPlaybackReport::gateLines(run, 0.05))[1].value, 6.0, 1e-9);
  std::swap(run.inputEdges.front(), run.inputEdges.back());
  EXPECT_NEAR(ReportFigure::parse(PowerPlaybackReport::gateLines(run, 0.05))[1].value, 6.0, 1e-9);
}

// A run that is not ok, or a kind with nothing played back, is never a
// pass: its gate line is not one that parses (UnmetList fails on it), and
// the command exits 3.
TEST(PowerPlaybackReport, ARunNotOkOrNothingPlayedIsNotJudged) {
  for (const char* status : {"output_moved", "not_settled", "meas_failed", "run_failed"}) {
    PowerPlaybackRun run = runWith(0.01, 0.01, 0.01);
    run.inputEdges.push_back(energyRow(0, status));
    run.leakage.push_back(leakageRow(0, status));
    const std::string lines = PowerPlaybackReport::gateLines(run, 0.05);
    auto gates = ReportFigure::parse(lines);
    ASSERT_EQ(gates.size(), 1u) << lines;
    EXPECT_EQ(gates[0].id, PowerPlaybackReport::kOutputGate);
    EXPECT_NE(lines.find("`input-power-playback-worst-error`: not judged (1 of 2 runs not ok)"), std::string::npos)
        << lines;
    EXPECT_EQ(PowerPlaybackReport::exitCode(run, 0.05), 3);
  }
  PowerPlaybackRun run = runWith(0.01, 0.01, 0.01);
  run.leakage.clear();
  const std::string lines = PowerPlaybackReport::gateLines(run, 0.05);
  EXPECT_EQ(ReportFigure::parse(lines).size(), 2u);
  EXPECT_NE(lines.find("`leakage-playback-worst-error`: not judged (nothing played back)"), std::string::npos);
  EXPECT_EQ(PowerPlaybackReport::exitCode(run, 0.05), 3);
  EXPECT_EQ(PowerPlaybackReport::exitCode(PowerPlaybackRun{}, 0.05), 3);
}

TEST(PowerPlaybackReport, TheReportNamesItsCommandAndHoldsEveryRow) {
  PowerPlaybackRun run = runWith(0.01, -0.02, 0.03);
  run.inputEdges.push_back(energyRow(0.5));
  const std::string md = PowerPlaybackReport::markdown(run, 0.05, "results/lab-nominal/x.lib", "lab-nominal",
                                                       "joulescale power-playback --cell nand2_1");
  EXPECT_EQ(md.find("# Internal power and leakage against direct runs\n\nWritten by `joulescale power-playback "
                    "--cell nand2_1` (`make power-playback`)"),
            0u)
      << md;
  EXPECT_NE(md.find("| nand2_1 | A ^ | `!B` | rise_power | 0.1 | -3.2 | -1.6 | +50.00 % **past the bound** |"),
            std::string::npos)
      << md;
  EXPECT_NE(md.find("| lpflow_clkinvkapwr_2 | `A` | 8.18 | 8.425 | +3.00 % |"), std::string::npos) << md;
  EXPECT_EQ(ReportFigure::parse(md).size(), 3u);
}

// Issue 58's floor for an input pin's edge near zero: max(5 %, 0.02 fJ).
// Just past and just inside each term, either sign; a factor of 2 on the
// smallest lab group (0.092 fJ) is past it; the report's two input gates
// carry the terms (relative from 0.4 fJ up, fJ below).
TEST(PowerPlaybackReport, InputEdgeBoundIsFivePercentOrTwoHundredthsOfAFemtojoule) {
  auto row = [](double direct, double liberty) {
    PowerPlaybackResult r = energyRow(0);
    r.directEnergy = direct;
    r.libertyEnergy = liberty;
    r.error = (liberty - direct) / std::fabs(direct);
    return r;
  };
  const double fJ = 1e-15;
  for (double sign : {1.0, -1.0}) {
    EXPECT_TRUE(PowerPlayback::inputWithin(row(sign * 1.0 * fJ, sign * 1.0499 * fJ)));
    EXPECT_FALSE(PowerPlayback::inputWithin(row(sign * 1.0 * fJ, sign * 1.0501 * fJ)));
    EXPECT_FALSE(PowerPlayback::inputWithin(row(sign * 1.0 * fJ, sign * 0.9499 * fJ)));
    EXPECT_TRUE(PowerPlayback::inputWithin(row(sign * 0.092 * fJ, sign * (0.092 + 0.0199) * fJ)));
    EXPECT_FALSE(PowerPlayback::inputWithin(row(sign * 0.092 * fJ, sign * (0.092 + 0.0201) * fJ)));
    EXPECT_FALSE(PowerPlayback::inputWithin(row(sign * 0.092 * fJ, sign * (0.092 - 0.0201) * fJ)));
    EXPECT_FALSE(PowerPlayback::inputWithin(row(sign * 0.092 * fJ, sign * 0.184 * fJ)));   // a factor of 2
  }
  PowerPlaybackRun run;
  run.inputEdges = {row(-3.2 * fJ, -3.25 * fJ), row(0.092 * fJ, 0.0967 * fJ)};
  std::map<std::string, ReportFigure> gates;
  for (const auto& f : ReportFigure::parse(PowerPlaybackReport::gateLines(run, PowerPlayback::kBound))) gates[f.id] = f;
  ASSERT_TRUE(gates.count(PowerPlaybackReport::kInputGate));
  ASSERT_TRUE(gates.count(PowerPlaybackReport::kInputAbsGate));
  EXPECT_NEAR(gates[PowerPlaybackReport::kInputGate].value, 100 * 0.05 / 3.2, 0.005);   // three digits
  EXPECT_NEAR(gates[PowerPlaybackReport::kInputAbsGate].value, 0.0047, 1e-9);
  EXPECT_EQ(gates[PowerPlaybackReport::kInputAbsGate].unit, "fJ");
  EXPECT_TRUE(gates[PowerPlaybackReport::kInputAbsGate].met());
  EXPECT_EQ(PowerPlaybackReport::exitCode(run, PowerPlayback::kBound), 3);   // no output edge or leakage: not judged
  run.inputEdges[1] = row(0.092 * fJ, 0.184 * fJ);
  gates.clear();
  for (const auto& f : ReportFigure::parse(PowerPlaybackReport::gateLines(run, PowerPlayback::kBound))) gates[f.id] = f;
  EXPECT_FALSE(gates[PowerPlaybackReport::kInputAbsGate].met());
}

// reports/power-playback.md is the command's: it names it, holds the three
// gates (judged: each parses; UnmetList judges whether it is met) and rows of
// every kind of input-pin group the writer emits for the lab cells: a side
// input's state (nand2_1) and the latch's states.
TEST(PowerPlaybackReport, TheCommittedReportIsTheCommandsAndHoldsItsGates) {
  std::string md;
  ASSERT_TRUE(readFile(test::sourceDir() + "/reports/power-playback.md", md)) << "reports/power-playback.md is missing";
  EXPECT_EQ(md.find("# Internal power and leakage against direct runs\n\nWritten by `joulescale power-playback "), 0u);
  std::map<std::string, ReportFigure> gates;
  for (const auto& f : ReportFigure::parse(md)) gates[f.id] = f;
  for (const char* id : {PowerPlaybackReport::kOutputGate, PowerPlaybackReport::kInputGate,
                         PowerPlaybackReport::kLeakageGate}) {
    ASSERT_TRUE(gates.count(id)) << id;
    EXPECT_TRUE(gates[id].gate) << id;
    EXPECT_EQ(gates[id].target, 100 * PowerPlayback::kBound) << id;
  }
  for (const char* row : {"| nand2_1 | A ^ | `!B` | rise_power |", "| nand2_1 | A v | `!B` | fall_power |",
                          "| lpflow_inputisolatch_1 | D ^ |", "| lpflow_inputisolatch_1 | SLEEP_B ^ |",
                          "| lpflow_clkinvkapwr_2 | `A` |", "| lpflow_clkinvkapwr_2 | `!A` |"})
    EXPECT_NE(md.find(row), std::string::npos) << row;
}

// A slew off the table's axis would compare an extrapolated value: refused,
// never a number (the mini Liberty's axis is 0.01-1.5 ns; nothing is run).
TEST(PowerStatePlayback, ASlewOffTheTablesAxisIsNotANumber) {
  const CellModel nand = kitCell("nand2_1");
  const Corner corner = labNominal();
  const Thresholds th;
  for (double slew : {0.005e-9, 3e-9}) {
    auto rows = playback().runInput(nand, "A", "!B", slew, corner, th, miniLiberty());
    ASSERT_EQ(rows.size(), 2u);
    for (const auto& r : rows) {
      EXPECT_EQ(r.status, "off_axis") << slew;
      EXPECT_FALSE(r.ok());
    }
  }
}
