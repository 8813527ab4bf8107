#include "device/JunctionDeck.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <map>
#include <sstream>

#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {

std::string num(double v) { return formatDouble(v, 10); }

std::vector<std::string> tokens(const std::string& line) {
  std::istringstream in(line);
  std::vector<std::string> t;
  for (std::string s; in >> s;) t.push_back(s);
  return t;
}

}  // namespace

std::vector<JunctionDevice> JunctionDeck::devicesAt(const std::string& text, const std::string& cell,
                                                    const std::string& drainNet) {
  std::vector<JunctionDevice> out;
  std::istringstream in(text);
  bool inCell = false;
  for (std::string line; std::getline(in, line);) {
    auto t = tokens(line);
    if (t.empty()) continue;
    if (t[0] == ".subckt" && t.size() > 1) inCell = t[1] == cell;
    if (t[0] == ".ends") inCell = false;
    if (!inCell || (t[0][0] != 'X' && t[0][0] != 'x') || t.size() < 6) continue;
    if (t[1] != drainNet && t[3] != drainNet) continue;
    JunctionDevice d;
    d.name = t[0];
    d.model = t[5];
    d.pmos = d.model.find("pfet") != std::string::npos;
    std::map<std::string, double> kv;
    for (size_t i = 6; i < t.size(); ++i) {
      size_t eq = t[i].find('=');
      if (eq != std::string::npos) kv[t[i].substr(0, eq)] = std::atof(t[i].substr(eq + 1).c_str());
    }
    for (const char* k : {"w", "l", "ad", "as", "pd", "ps"})
      if (!kv.count(k)) throw FlowError(3202, cell + " " + d.name, std::string("extracted card has no ") + k);
    d.w = kv["w"];
    d.l = kv["l"];
    // Drain at drainNet: the card's source side is the drain when drainNet is its third terminal.
    bool flip = t[1] != drainNet;
    d.ad = kv[flip ? "as" : "ad"];
    d.pd = kv[flip ? "ps" : "pd"];
    d.as = kv[flip ? "ad" : "as"];
    d.ps = kv[flip ? "pd" : "ps"];
    out.push_back(d);
  }
  if (out.empty()) throw FlowError(3203, cell, "no extracted transistor has a terminal on " + drainNet);
  return out;
}

std::string JunctionDeck::write(const std::string& cell, const std::vector<JunctionDevice>& devices,
                                const std::vector<double>& temps, double vds, const std::string& modelLib,
                                const std::string& process) {
  TemplateText tN = TemplateText::load("junction_instance_n.sp");
  TemplateText tP = TemplateText::load("junction_instance_p.sp");
  TemplateText tStore = TemplateText::load("junction_store.sp");
  std::string devs, vectors, store, columns, tempList;
  // Instance k < n: the kit's card (w, l); k >= n: the same with its extracted geometry.
  const size_t n = devices.size();
  for (size_t k = 0; k < 2 * n; ++k) {
    const JunctionDevice& d = devices[k % n];
    std::string geometry = k < n ? "" : " ad=" + num(d.ad) + " pd=" + num(d.pd) + " as=" + num(d.as) +
                                            " ps=" + num(d.ps);
    std::string K = std::to_string(k);
    devs += (d.pmos ? tP : tN).fill({{"K", K}, {"MODEL", d.model}, {"W", num(d.w)}, {"L", num(d.l)},
                                     {"GEOMETRY", geometry}});
    vectors += "let id_" + K + " = vector(" + std::to_string(temps.size()) + ")\nlet is_" + K + " = vector(" +
               std::to_string(temps.size()) + ")\n";
    store += tStore.fill({{"K", K}});
    columns += (columns.empty() ? "" : " ") + ("id_" + K) + " is_" + K;
  }
  for (double t : temps) tempList += (tempList.empty() ? "" : " ") + num(t);
  return TemplateText::load("junction_iv.sp")
      .fill({{"CELL", cell},
             {"VDS", num(vds)},
             {"MODEL_LIB", modelLib},
             {"PROCESS", process},
             {"DEVICES", chop(devs)},
             {"NTEMPS", std::to_string(temps.size())},
             {"RESULT_VECTORS", chop(vectors)},
             {"TEMP_LIST", tempList},
             {"STORE", chop(store)},
             {"RESULT_FILE", resultFile},
             {"COLUMNS", columns}});
}

std::vector<std::vector<JunctionCurrents>> JunctionDeck::read(const WrdataTable& table, size_t devices,
                                                              const std::vector<double>& temps,
                                                              const std::string& name) {
  if (table.rows() != temps.size())
    throw FlowError(3204, name, "expected " + std::to_string(temps.size()) + " rows, found " +
                                    std::to_string(table.rows()));
  for (size_t i = 0; i < temps.size(); ++i)
    if (std::fabs(table.column("temp_pt")[i] - temps[i]) > 1e-9)
      throw FlowError(3205, name, "row " + std::to_string(i) + " is not at " + num(temps[i]) + " C");
  std::vector<std::vector<JunctionCurrents>> out(devices);
  for (size_t k = 0; k < devices; ++k)
    for (size_t i = 0; i < temps.size(); ++i) {
      auto col = [&](const char* what, size_t inst) {
        return std::fabs(table.column(what + std::to_string(inst))[i]);
      };
      out[k].push_back({temps[i], col("id_", k), col("is_", k), col("id_", k + devices), col("is_", k + devices)});
    }
  return out;
}

std::pair<double, double> JunctionDeck::largestVmShifts(const std::vector<VtcPoint>& kit,
                                                        const std::vector<VtcPoint>& extracted) {
  double maxColdLow = 0, maxWarm = 0;
  for (size_t i = 0; i < kit.size() && i < extracted.size(); ++i) {
    const VtcPoint& a = kit[i];
    const VtcPoint& b = extracted[i];
    if (!a.ok() || !b.ok()) continue;
    const double d = (b.vm - a.vm) * 1e3;
    if (a.temp < 0 && a.vdd <= 0.6) maxColdLow = std::max(maxColdLow, std::fabs(d));
    if (a.temp > 0) maxWarm = std::max(maxWarm, std::fabs(d));
  }
  return {maxColdLow, maxWarm};
}

std::pair<double, double> JunctionDeck::drainRatioRange(const std::vector<std::vector<JunctionCurrents>>& currents,
                                                        size_t t) {
  double lo = 1e300, hi = 0;
  for (const auto& dev : currents)
    if (dev[t].drainPlain > 0) {
      lo = std::min(lo, dev[t].drainExtracted / dev[t].drainPlain);
      hi = std::max(hi, dev[t].drainExtracted / dev[t].drainPlain);
    }
  return {lo, hi};
}

}  // namespace js
