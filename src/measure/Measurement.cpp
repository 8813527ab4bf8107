#include "measure/Measurement.h"

#include <cmath>
#include <cstdlib>
#include <set>

#include "corner/Corner.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

std::string MeasurementSet::statusName(int code) {
  switch (code) {
    case 0: return "ok";
    case 1: return "no_switch";
    case 2: return "meas_failed";
    case 3: return "step_budget";   // the edge needs more steps than a transient may take
    default: return "not_run";
  }
}


bool Measurement::extrapolated() const { return Corner::extrapolatedTemperature(temp); }

std::string MeasurementSet::extrapolatedNote(const std::vector<Measurement>& rows) {
  std::set<double> outside;
  for (const auto& r : rows)
    if (r.extrapolated()) outside.insert(r.temp);
  std::string temps;
  for (double t : outside) temps += (temps.empty() ? "" : " ") + formatDouble(t, 6);
  return temps.empty() ? "" : temps + " C outside -40..125 C: EXTRAPOLATED";
}

const std::vector<std::string>& MeasurementSet::csvColumns() {
  static const std::vector<std::string> cols = {
      "cell", "pin", "related_pin", "timing_type", "timing_sense", "when", "table", "vdd", "temp",
      "process", "input_net_transition", "total_output_net_capacitance", "value", "unit", "status",
      "measure", "rails", "extrapolated"};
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
           "," + r.measure + "," + r.rails + "," + (r.extrapolated() ? "yes" : "no") + "\n";
  }
  return out;
}

std::vector<Measurement> MeasurementSet::fromCsv(const std::string& text, const std::string& nameForErrors) {
  std::vector<Measurement> rows;
  int lineNo = 0;
  size_t columns = csvColumns().size();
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
    // A CSV written before the extrapolated column has 17 fields, before the
    // rails column 16: their rows say nothing the temperature does not.
    if (lineNo == 1) {
      std::vector<std::string> noFlag(csvColumns().begin(), csvColumns().end() - 1);
      std::vector<std::string> noRails(csvColumns().begin(), csvColumns().end() - 2);
      if (f != csvColumns() && f != noFlag && f != noRails)
        throw FlowError(810, where, "not a joulescale measurement CSV header");
      columns = f.size();
      continue;
    }
    if (f.size() != columns)
      throw FlowError(809, where, "expected " + std::to_string(columns) + " fields");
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
    if (f.size() > 16) r.rails = f[16];
    // The flag is the temperature's: a row that says otherwise is not ours.
    if (f.size() > 17 && f[17] != (r.extrapolated() ? "yes" : "no"))
      throw FlowError(815, where, "extrapolated is '" + f[17] + "' at " + formatDouble(r.temp, 6) + " C, which lies " +
                                      (r.extrapolated() ? "outside" : "inside") + " -40..125 C");
    rows.push_back(r);
  }
  return rows;
}

}  // namespace js
