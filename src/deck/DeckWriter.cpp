#include "deck/DeckWriter.h"

#include "deck/DeckCards.h"
#include "deck/PulseStimulus.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

Deck DeckWriter::write(const CellModel& cell, const Corner& corner, const CharGrid& grid,
                       const Thresholds& th, const std::string& modelLib, bool withLeakage) {
  if (cell.outputs.size() > 1 || (cell.outputs.empty() && !cell.arcs.empty()))
    throw FlowError(405, cell.name, "timing deck supports one output, cell has " +
                                        std::to_string(cell.outputs.size()));
  Deck deck;
  deck.cell = cell.name;
  deck.corner = corner;
  deck.grid = grid;
  deck.thresholds = th;
  deck.kinds = TimingProcedure::plan(cell);
  if (withLeakage && corner.runs("leakage")) deck.leakageStates = LeakageProcedure::plan(cell);
  if (corner.runs("capacitance")) deck.capacitanceProbes = CapacitanceProcedure::plan(cell, deck.kinds);
  if (corner.runs("power")) deck.inputPowerProbes = PowerProcedure::plan(cell);

  SupplyCards supplies = supplyCards(cell, corner, corner.vdds.at(0));
  DeckFragment timing = TimingProcedure::write(cell, deck.kinds, corner, grid, th);
  DeckFragment leakage = LeakageProcedure::write(cell, deck.leakageStates, corner, supplies.powerPins);
  DeckFragment capacitance = CapacitanceProcedure::write(cell, deck.capacitanceProbes, corner, grid);
  DeckFragment inputPower = PowerProcedure::write(cell, deck.inputPowerProbes, corner, grid);
  deck.resultColumns = timing.columns;
  deck.leakageColumns = leakage.columns;
  deck.capacitanceColumns = capacitance.columns;

  std::vector<double> ramps;
  for (double s : grid.slews) ramps.push_back(th.fullRamp(s));
  TemplateText tDeck = TemplateText::load("timing.sp");
  deck.text = tDeck.fill({{"CELL", cell.name},
                          {"PROCESS", corner.process},
                          {"MODEL_LIB", modelLib},
                          {"SUBCKT", chop(cell.netlist.text)},
                          {"SUPPLIES", chop(supplies.sources)},
                          {"SUPPLY_ALTERS", chop(supplies.alters)},
                          {"RAIL_LOOP_ENDS", supplies.loopEnds},
                          {"STIMULUS", chop(PulseStimulus::sources(cell))},
                          {"DUT", dutCard(cell)},
                          // no output (decap, bleeder): the load sits idle on the ground rail
                          {"OUTPUT", cell.outputs.empty() ? cell.relatedGroundPin() : cell.outputs[0]},
                          {"NPOINTS", std::to_string(deck.pointCount())},
                          {"NLEAK", std::to_string(corner.supplyPoints().size() * corner.temps.size())},
                          {"LEAKAGE_VECTORS", chop(leakage.vectors)},
                          {"RESULT_VECTORS", chop(timing.vectors)},
                          {"VDD_LIST", joinNumbers(corner.vdds)},
                          {"TEMP_LIST", joinNumbers(corner.temps)},
                          {"RAMP_LIST", joinNumbers(ramps)},
                          {"TRANSIENT_BLOCKS", chop(timing.blocks)},
                          {"LEAKAGE_BLOCKS", chop(leakage.blocks)},
                          {"RESULT_FILE", TimingProcedure::resultFile},
                          {"RESULT_COLUMNS", timing.columnList()},
                          {"LEAKAGE_FILE", LeakageProcedure::resultFile},
                          {"LEAKAGE_COLUMNS", leakage.columnList()},
                          {"NCAP", std::to_string(CapacitanceProcedure::rowCount(corner, grid))},
                          {"CAPACITANCE_VECTORS", chop(capacitance.vectors)},
                          {"CAPACITANCE_BLOCKS", chop(capacitance.blocks)},
                          {"CAPACITANCE_FILE", CapacitanceProcedure::resultFile},
                          {"CAPACITANCE_COLUMNS", capacitance.columnList()},
                          {"NPOWER", std::to_string(PowerProcedure::rowCount(corner, grid))},
                          {"INPUT_POWER_VECTORS", chop(inputPower.vectors)},
                          {"INPUT_POWER_BLOCKS", chop(inputPower.blocks)},
                          {"INPUT_POWER_FILE", PowerProcedure::resultFile},
                          {"INPUT_POWER_COLUMNS", inputPower.columnList()}});
  return deck;
}

std::vector<Measurement> DeckWriter::read(const Deck& deck, const WrdataTable& results, const WrdataTable& leakage,
                                          const WrdataTable& capacitance, const WrdataTable& inputPower) {
  std::vector<Measurement> rows =
      TimingProcedure::read(deck.cell, deck.kinds, deck.corner, deck.grid, deck.thresholds, results);
  for (auto& r : CapacitanceProcedure::read(deck.cell, deck.capacitanceProbes, deck.corner, deck.grid, capacitance))
    rows.push_back(std::move(r));
  for (auto& r : LeakageProcedure::read(deck.cell, deck.leakageStates, deck.corner, leakage))
    rows.push_back(std::move(r));
  for (auto& r : PowerProcedure::read(deck.cell, deck.inputPowerProbes, deck.corner, deck.grid, inputPower))
    rows.push_back(std::move(r));
  return rows;
}

std::vector<Measurement> DeckWriter::read(const Deck& deck, const std::string& dir) {
  return read(deck, WrdataTable::read(dir + "/" + TimingProcedure::resultFile),
              WrdataTable::read(dir + "/" + LeakageProcedure::resultFile),
              WrdataTable::read(dir + "/" + CapacitanceProcedure::resultFile),
              WrdataTable::read(dir + "/" + PowerProcedure::resultFile));
}

}  // namespace js
