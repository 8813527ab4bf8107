#include "measure/Measurement.h"

#include <cmath>
#include <cstdlib>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

std::string MeasurementSet::statusName(int code) {
  switch (code) {
    case 0: return "ok";
    case 1: return "no_switch";
    case 2: return "meas_failed";
    default: return "not_run";
  }
}

std::vector<Measurement> MeasurementSet::fromDeck(const Deck& deck, const WrdataTable& results,
                                                  const WrdataTable& leakage, const WrdataTable& capacitance) {
  const size_t nv = deck.corner.vdds.size(), nt = deck.corner.temps.size();
  const size_t ns = deck.grid.slews.size(), nl = deck.grid.loads.size();
  if (results.rows() != deck.pointCount())
    throw FlowError(803, deck.cell, "result file has " + std::to_string(results.rows()) +
                                        " rows, deck has " + std::to_string(deck.pointCount()) + " points");
  if (leakage.rows() != nv * nt)
    throw FlowError(803, deck.cell, "leakage file has " + std::to_string(leakage.rows()) + " rows, expected " +
                                        std::to_string(nv * nt));
  std::vector<Measurement> rows;
  const Thresholds& th = deck.thresholds;
  for (size_t iv = 0; iv < nv; ++iv)
    for (size_t it = 0; it < nt; ++it)
      for (const auto& kind : deck.kinds) {
        const auto& status = results.column("status__" + kind.name);
        for (size_t is = 0; is < ns; ++is)
          for (size_t il = 0; il < nl; ++il) {
            size_t p = ((iv * nt + it) * ns + is) * nl + il;
            int code = int(std::lround(status[p]));
            double vdd = deck.corner.vdds[iv];
            for (const auto& m : kind.measures) {
              Measurement r;
              r.cell = deck.cell;
              r.pin = m.pin;
              r.relatedPin = m.relatedPin;
              r.timingType = m.timingType;
              r.timingSense = m.timingSense;
              r.when = m.when;
              r.table = m.table;
              r.vdd = vdd;
              r.temp = deck.corner.temps[it];
              r.process = deck.corner.process;
              r.inputNetTransition = deck.grid.slews[is];
              r.totalOutputNetCapacitance = deck.grid.loads[il];
              r.measure = m.name;
              r.status = statusName(code);
              double raw = results.column(m.name)[p];
              if (m.table == "rise_transition" || m.table == "fall_transition") {
                r.unit = "s";
                r.value = raw / th.slewDerate;
              } else {
                r.unit = "s";
                r.value = raw;
              }
              if (r.status != "ok") r.value = 0.0;
              rows.push_back(r);
            }
          }
      }
  if (capacitance.rows() != nv * nt * ns)
    throw FlowError(803, deck.cell, "capacitance file has " + std::to_string(capacitance.rows()) +
                                        " rows, expected " + std::to_string(nv * nt * ns));
  for (size_t iv = 0; iv < nv; ++iv)
    for (size_t it = 0; it < nt; ++it)
      for (const auto& probe : deck.capacitanceProbes)
        for (const char* table : {"rise_capacitance", "fall_capacitance"})
          for (size_t is = 0; is < ns; ++is) {
            size_t q = (iv * nt + it) * ns + is;
            Measurement r;
            r.cell = deck.cell;
            r.pin = probe.pin;
            r.table = table;
            r.vdd = deck.corner.vdds[iv];
            r.temp = deck.corner.temps[it];
            r.process = deck.corner.process;
            r.inputNetTransition = deck.grid.slews[is];
            r.totalOutputNetCapacitance = Deck::capacitanceLoad;
            r.unit = "F";
            r.measure = std::string(table) + "__" + probe.pin;
            r.status = statusName(int(std::lround(capacitance.column("capstatus__" + probe.pin)[q])));
            // charge drawn from the input source over its ramp, per volt
            r.value = r.status == "ok" ? std::fabs(capacitance.column(r.measure)[q]) / r.vdd : 0.0;
            rows.push_back(r);
          }
  for (size_t iv = 0; iv < nv; ++iv)
    for (size_t it = 0; it < nt; ++it) {
      size_t q = iv * nt + it;
      for (const auto& state : deck.leakageStates) {
        Measurement r;
        r.cell = deck.cell;
        r.when = state.when;
        r.table = "leakage_power";
        r.vdd = deck.corner.vdds[iv];
        r.temp = deck.corner.temps[it];
        r.process = deck.corner.process;
        r.unit = "W";
        r.measure = state.name;
        r.status = statusName(int(std::lround(leakage.column("lkstatus__" + state.name)[q])));
        r.value = r.status == "ok" ? leakage.column(state.name)[q] : 0.0;
        rows.push_back(r);
      }
    }
  return rows;
}

std::vector<Measurement> MeasurementSet::fromRunDir(const Deck& deck, const std::string& dir) {
  return fromDeck(deck, WrdataTable::read(dir + "/" + Deck::resultFile),
                  WrdataTable::read(dir + "/" + Deck::leakageFile),
                  WrdataTable::read(dir + "/" + Deck::capacitanceFile));
}

const std::vector<std::string>& MeasurementSet::csvColumns() {
  static const std::vector<std::string> cols = {
      "cell", "pin", "related_pin", "timing_type", "timing_sense", "when", "table", "vdd", "temp",
      "process", "input_net_transition", "total_output_net_capacitance", "value", "unit", "status",
      "measure"};
  return cols;
}

std::string MeasurementSet::toCsv(const std::vector<Measurement>& rows) {
  std::string out;
  for (size_t i = 0; i < csvColumns().size(); ++i) out += (i ? "," : "") + csvColumns()[i];
  out += "\n";
  for (const auto& r : rows) {
    // when strings use & and ! only: no commas or quotes to escape
    out += r.cell + "," + r.pin + "," + r.relatedPin + "," + r.timingType + "," + r.timingSense + "," +
           r.when + "," + r.table + "," + formatDouble(r.vdd, 6) + "," + formatDouble(r.temp, 6) + "," +
           r.process + "," + formatDouble(r.inputNetTransition, 8) + "," +
           formatDouble(r.totalOutputNetCapacitance, 8) + "," +
           (r.status == "ok" ? formatDouble(r.value, 9) : std::string()) + "," + r.unit + "," + r.status +
           "," + r.measure + "\n";
  }
  return out;
}

std::vector<Measurement> MeasurementSet::fromCsv(const std::string& text, const std::string& nameForErrors) {
  std::vector<Measurement> rows;
  int lineNo = 0;
  auto number = [&](const std::string& s, const std::string& where) {
    char* end = nullptr;
    double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end != '\0') throw FlowError(804, where, "not a number: '" + s + "'");
    return v;
  };
  for (const auto& line : split(text, '\n')) {
    ++lineNo;
    if (line.empty()) continue;
    auto f = split(line, ',');
    std::string where = nameForErrors + ":" + std::to_string(lineNo);
    if (f.size() != csvColumns().size())
      throw FlowError(804, where, "expected " + std::to_string(csvColumns().size()) + " fields");
    if (lineNo == 1) {
      if (f != csvColumns()) throw FlowError(804, where, "not a joulescale measurement CSV header");
      continue;
    }
    Measurement r;
    r.cell = f[0]; r.pin = f[1]; r.relatedPin = f[2]; r.timingType = f[3]; r.timingSense = f[4];
    r.when = f[5]; r.table = f[6];
    r.vdd = number(f[7], where);
    r.temp = number(f[8], where);
    r.process = f[9];
    r.inputNetTransition = number(f[10], where);
    r.totalOutputNetCapacitance = number(f[11], where);
    r.status = f[14];
    r.value = r.status == "ok" ? number(f[12], where) : 0.0;
    r.unit = f[13];
    r.measure = f[15];
    rows.push_back(r);
  }
  return rows;
}

}  // namespace js
