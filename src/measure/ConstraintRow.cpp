#include "measure/ConstraintRow.h"

#include <cstdlib>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {
}  // namespace

std::string ConstraintRowSet::toCsv(const std::vector<ConstraintRow>& rows) {
  std::string out =
      "cell,pin,related_pin,timing_type,table,vdd,temp,process,related_pin_transition,"
      "constrained_pin_transition,value,unit,status\n";
  for (const auto& r : rows)
    out += r.cell + "," + r.pin + "," + r.relatedPin + "," + r.timingType + "," + r.table + "," +
           formatDouble(r.vdd, 6) + "," + formatDouble(r.temp, 6) + "," + r.process + "," +
           formatDouble(r.relatedPinTransition, 8) + "," + formatDouble(r.constrainedPinTransition, 8) + "," +
           (r.status == "ok" ? formatDouble(r.value, 9) : std::string()) + ",s," + r.status + "\n";
  return out;
}

std::vector<ConstraintRow> ConstraintRowSet::fromCsv(const std::string& text, const std::string& where) {
  static const char* const kHeader =
      "cell,pin,related_pin,timing_type,table,vdd,temp,process,related_pin_transition,"
      "constrained_pin_transition,value,unit,status";
  std::vector<ConstraintRow> rows;
  std::vector<std::string> lines = split(text, '\n');
  size_t lineNo = 0;
  bool header = false;
  auto number = [&](const std::string& f, const std::string& what) {
    char* end = nullptr;
    double v = std::strtod(f.c_str(), &end);
    if (f.empty() || !end || *end != '\0')
      throw FlowError(1225, where + ":" + std::to_string(lineNo),
                      "bad number '" + f + "' for " + what);
    return v;
  };
  for (std::string l : lines) {
    ++lineNo;
    if (!l.empty() && l.back() == '\r') l.pop_back();
    if (trim(l).empty()) continue;
    if (!header) {
      if (l != kHeader)
        throw FlowError(1226, where + ":" + std::to_string(lineNo),
                        "not a constraints CSV (header differs from joulescale constraints')");
      header = true;
      continue;
    }
    std::vector<std::string> f = split(l, ',');
    if (f.size() != 13)
      throw FlowError(1227, where + ":" + std::to_string(lineNo),
                      std::to_string(f.size()) + " fields, expected 13");
    ConstraintRow r;
    r.cell = f[0];
    r.pin = f[1];
    r.relatedPin = f[2];
    r.timingType = f[3];
    r.table = f[4];
    r.vdd = number(f[5], "vdd");
    r.temp = number(f[6], "temp");
    r.process = f[7];
    r.relatedPinTransition = number(f[8], "related_pin_transition");
    r.constrainedPinTransition = number(f[9], "constrained_pin_transition");
    r.status = f[12];
    if (f[11] != "s")
      throw FlowError(1228, where + ":" + std::to_string(lineNo), "unit '" + f[11] + "', expected 's'");
    // A failed point has no value; an ok one must have one.
    if (r.status == "ok") r.value = number(f[10], "value");
    else if (r.status.empty())
      throw FlowError(1229, where + ":" + std::to_string(lineNo), "empty status");
    rows.push_back(r);
  }
  if (!header) throw FlowError(1232, where, "empty constraints CSV");
  return rows;
}

}  // namespace js
