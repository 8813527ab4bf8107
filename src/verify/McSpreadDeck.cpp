#include "verify/McSpreadDeck.h"

#include <cmath>
#include <set>
#include <sstream>

#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/TemplateText.h"

namespace js {

namespace {

const double kUnset = 1e29;

std::string num(double v) { return formatDouble(v, 10); }

// Input source on node `node` taking `levels` in phases; with P phases the
// edge into phase j (1-based) sits at (4 - P + j) * js_tph, so the last edge
// of every item is at 3 * js_tph.
std::string pwlSource(const std::string& name, const std::string& node, const std::vector<bool>& levels,
                      double ramp) {
  auto lvl = [](bool b) { return std::string(b ? "{js_vdd}" : "0"); };
  bool changes = false;
  for (size_t k = 1; k < levels.size(); ++k) changes |= levels[k] != levels[k - 1];
  if (!changes) return name + " " + node + " 0 " + lvl(levels[0]) + "\n";
  std::string pwl = "0 " + lvl(levels[0]);
  size_t p = levels.size();
  for (size_t j = 1; j < p; ++j) {
    if (levels[j] == levels[j - 1]) continue;
    std::string t = formatDouble(double(4 - p + j), 3) + "*js_tph";
    pwl += " {" + t + "} " + lvl(levels[j - 1]) + " {" + t + "+" + num(ramp) + "} " + lvl(levels[j]);
  }
  return name + " " + node + " 0 PWL(" + pwl + ")\n";
}

std::string lowerName(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

}  // namespace

std::string McSpreadDeck::resultFile(size_t config) { return "mc_spread_c" + std::to_string(config) + ".txt"; }

double McSpreadDeck::phaseLength(double vdd) {
  // 4 ns at 1.2 V and above (the slowest lab arc at 1.8 V, the latch's
  // enable at its reference load, takes about 0.5 ns), growing 250-fold
  // down to 0.6 V, where that arc takes about 0.5 us; a point that has not
  // settled is reported, never measured.  Two significant digits.
  double t = 4e-9;
  if (vdd < 1.2) t *= std::pow(250.0, (1.2 - vdd) / 0.6);
  double dec = std::pow(10.0, std::floor(std::log10(t)) - 1);
  return std::round(t / dec) * dec;
}

std::vector<SpreadConfig> McSpreadDeck::configs(const std::vector<std::string>& modes,
                                                const std::vector<double>& vdds) {
  std::vector<SpreadConfig> out;
  for (size_t m = 0; m < modes.size(); ++m)
    for (size_t i = 0; i < vdds.size(); ++i) {
      double v = (m % 2 == 0) ? vdds[i] : vdds[vdds.size() - 1 - i];
      out.push_back({modes[m], v, phaseLength(v)});
    }
  return out;
}

std::vector<SpreadItem> McSpreadDeck::items(const std::vector<SpreadCell>& cells) {
  std::vector<SpreadItem> out;
  size_t a = 0, l = 0;
  for (size_t c = 0; c < cells.size(); ++c) {
    for (const auto& arc : DirectPointGenerator::arcsOf(cells[c].cell)) {
      SpreadItem it;
      it.cellIndex = c;
      it.arc = arc;
      it.column = "a" + std::to_string(a++);
      out.push_back(it);
    }
    for (const auto& st : LeakageProcedure::plan(cells[c].cell)) {
      SpreadItem it;
      it.cellIndex = c;
      it.leakage = true;
      it.state = st;
      it.column = "l" + std::to_string(l++);
      out.push_back(it);
    }
  }
  return out;
}

std::string McSpreadDeck::write(const std::vector<SpreadCell>& cells, const std::vector<SpreadConfig>& configs,
                                const std::string& modelLib, double temp, unsigned seed, int sampleIndex,
                                std::vector<SpreadItem>* itemsOut) {
  if (cells.empty() || configs.empty()) throw FlowError(2220, "spread deck", "no cell or no configuration");
  std::vector<SpreadItem> list = items(cells);
  std::ostringstream subckts, supplies, stimulus, instances, loads;
  std::string cellNames;
  for (const auto& c : cells) {
    subckts << c.cell.netlist.text << (c.cell.netlist.text.back() == '\n' ? "" : "\n");
    cellNames += (cellNames.empty() ? "" : " ") + c.cell.name;
  }
  // Shared supplies for the arc instances: every power pin name of any cell.
  std::set<std::string> powerNames;
  for (const auto& c : cells)
    for (const auto& p : c.cell.pins)
      if (p.isPg() && !p.isGround()) powerNames.insert(p.name);
  for (const auto& n : powerNames) supplies << "V_" << n << " " << n << " 0 {js_vdd}\n";

  for (const auto& it : list) {
    const SpreadCell& sc = cells[it.cellIndex];
    const CellModel& cell = sc.cell;
    double ramp = sc.th.fullRamp(sc.slew);
    const std::vector<PinLevels>& phases = it.leakage ? it.state.phases : it.arc.phases;
    std::string prefix = it.column + "_";
    std::string line = "X" + it.column;
    for (const auto& p : cell.netlist.pins) {
      const Pin* pin = cell.findPin(p);
      if (pin && pin->isPg()) {
        if (pin->isGround()) line += " 0";
        else if (it.leakage) {
          line += " " + prefix + p;
          supplies << "V_" << prefix << p << " " << prefix << p << " 0 {js_vdd}\n";
        } else line += " " + p;
      } else line += " " + prefix + p;
    }
    instances << line << " " << cell.name << "\n";
    for (const auto& in : cell.inputs) {
      std::vector<bool> levels;
      for (const auto& ph : phases) {
        auto f = ph.find(in);
        if (f == ph.end())
          throw FlowError(2223, cell.name, (it.leakage ? "leakage state " + it.state.when : "arc " + it.arc.label()) +
                                                   " leaves input " + in + " open");
        levels.push_back(f->second);
      }
      stimulus << pwlSource("V_" + prefix + in, prefix + in, levels, ramp);
    }
    if (!it.leakage) loads << "C" << it.column << " " << prefix << it.arc.pin << " 0 " << num(sc.load) << "\n";
  }

  TemplateText tConfig = TemplateText::load("mc_spread_config.sp");
  std::ostringstream configText;
  for (size_t k = 0; k < configs.size(); ++k) {
    const SpreadConfig& cf = configs[k];
    std::string sw;
    if (k == 0) {   // the section as loaded: tt_mm, MC_PR_SWITCH=0, MC_MM_SWITCH=1
      if (cf.prSwitch() != 0) sw += "alterparam MC_PR_SWITCH=" + std::to_string(cf.prSwitch()) + "\n";
      if (cf.mmSwitch() != 1) sw += "alterparam MC_MM_SWITCH=" + std::to_string(cf.mmSwitch()) + "\n";
    } else {
      const SpreadConfig& pv = configs[k - 1];
      if (cf.prSwitch() != pv.prSwitch()) sw += "alterparam MC_PR_SWITCH=" + std::to_string(cf.prSwitch()) + "\n";
      if (cf.mmSwitch() != pv.mmSwitch()) sw += "alterparam MC_MM_SWITCH=" + std::to_string(cf.mmSwitch()) + "\n";
      if (cf.vdd != pv.vdd) sw += "alterparam js_vdd=" + num(cf.vdd) + "\n";
      if (cf.tph != pv.tph) sw += "alterparam js_tph=" + num(cf.tph) + "\n";
    }
    if (!sw.empty() || k > 0)
      sw += "* reset re-reads the circuit (same seed, same draws) and reverts temp and options: set again below\nreset\n";
    double tstop = 4 * cf.tph, tstep = cf.tph / kStepsPerPhase, tEdge = 3 * cf.tph, tOpen = 2.5 * cf.tph;
    std::ostringstream meas, collect;
    std::string columns;
    for (const auto& it : list) {
      const SpreadCell& sc = cells[it.cellIndex];
      std::string c = it.column;
      auto add = [&](const std::string& name, const std::string& card) {
        meas << "let " << name << " = 1e30\nmeas tran " << name << " " << card << "\n";
        collect << "let " << name << " = {$tplot}." << name << "\n";
        columns += (columns.empty() ? "" : " ") + name;
      };
      if (it.leakage) {
        // Power drawn from every power pin over the last 20 % of the last phase.
        for (const auto& p : sc.cell.pins) {
          if (!p.isPg() || p.isGround()) continue;
          std::string n = "i" + c + "_" + lowerName(p.name);
          add(n, "AVG i(v_" + lowerName(c + "_" + p.name) + ") FROM=" + num(3.8 * cf.tph) + " TO=" + num(tstop));
        }
        continue;
      }
      std::string out = "v(" + c + "_" + it.arc.pin + ")", in = "v(" + c + "_" + it.arc.relatedPin + ")";
      double vin = sc.th.inputRise * cf.vdd, vout = sc.th.outputRise * cf.vdd;
      double lo = sc.th.slewLower * cf.vdd, hi = sc.th.slewUpper * cf.vdd;
      add("d" + c, "TRIG " + in + " VAL=" + num(vin) + " " + (it.arc.inputRises ? "RISE" : "FALL") + "=1 TD=" +
                       num(tOpen) + " TARG " + out + " VAL=" + num(vout) + " CROSS=1 TD=" + num(tOpen));
      add("tr" + c, "TRIG " + out + " VAL=" + num(lo) + " RISE=1 TD=" + num(tOpen) + " TARG " + out + " VAL=" +
                        num(hi) + " RISE=1 TD=" + num(tOpen));
      add("tf" + c, "TRIG " + out + " VAL=" + num(hi) + " FALL=1 TD=" + num(tOpen) + " TARG " + out + " VAL=" +
                        num(lo) + " FALL=1 TD=" + num(tOpen));
      add("vb" + c, "FIND " + out + " AT=" + num(tEdge));
      add("ve" + c, "FIND " + out + " AT=" + num(tstop - tstep));
    }
    configText << tConfig.fill({{"K", std::to_string(k)},
                                {"MODE", cf.mode},
                                {"VDD", num(cf.vdd)},
                                {"PR", std::to_string(cf.prSwitch())},
                                {"MM", std::to_string(cf.mmSwitch())},
                                {"SWITCH", sw.empty() ? "* (the switches as loaded)" : chop(sw)},
                                {"TEMP", num(temp)},
                                {"TSTEP", num(tstep)},
                                {"TSTOP", num(tstop)},
                                {"MEASURES", chop(meas.str())},
                                {"COLLECT", chop(collect.str())},
                                {"RESULT_FILE", resultFile(k)},
                                {"COLUMNS", columns}});
  }
  if (itemsOut) *itemsOut = list;
  return TemplateText::load("mc_spread.sp")
      .fill({{"SAMPLE", std::to_string(sampleIndex)},
             {"NCONFIG", std::to_string(configs.size())},
             {"CELLS", cellNames},
             {"SEED", std::to_string(seed)},
             {"VDD0", num(configs[0].vdd)},
             {"TPH0", num(configs[0].tph)},
             {"MODEL_LIB", modelLib},
             {"SUBCKTS", chop(subckts.str())},
             {"SUPPLIES", chop(supplies.str())},
             {"STIMULUS", chop(stimulus.str())},
             {"INSTANCES", chop(instances.str())},
             {"LOADS", chop(loads.str())},
             {"CONFIGS", chop(configText.str())}});
}

std::vector<std::vector<SpreadValue>> McSpreadDeck::read(const WrdataTable& t, const std::vector<SpreadItem>& items,
                                                         const std::vector<SpreadCell>& cells,
                                                         const SpreadConfig& cf, const std::string& name) {
  if (t.rows() != 1) throw FlowError(2221, name, "expected 1 row, found " + std::to_string(t.rows()));
  auto col = [&](const std::string& c) {
    const auto& v = t.column(c);
    if (v.empty()) throw FlowError(2224, name, "empty column " + c);
    return v[0];
  };
  double tstop = 4 * cf.tph;
  bool finished = col("t_end") >= tstop * (1 - 1e-6);
  std::vector<std::vector<SpreadValue>> out;
  for (const auto& it : items) {
    const SpreadCell& sc = cells[it.cellIndex];
    std::vector<SpreadValue> vals;
    if (it.leakage) {
      SpreadValue v{"leakage_power", "ok", 0};
      for (const auto& p : sc.cell.pins) {
        if (!p.isPg() || p.isGround()) continue;
        double i = col("i" + it.column + "_" + lowerName(p.name));
        if (i >= kUnset) v.status = "meas_failed";
        else v.value += -i * cf.vdd;
      }
      if (!finished) v.status = "not_converged";
      vals.push_back(v);
      out.push_back(vals);
      continue;
    }
    double vb = col("vb" + it.column), ve = col("ve" + it.column), d = col("d" + it.column);
    double rail = cf.vdd;
    auto near = [&](double v, double target) { return v < kUnset && std::fabs(v - target) <= kSettle * rail; };
    std::string status = "ok";
    bool rises = near(vb, 0);
    if (!finished) status = "not_converged";
    else if (!near(vb, 0) && !near(vb, rail)) status = "not_settled";
    else if (!near(ve, rises ? rail : 0)) status = near(ve, rises ? 0 : rail) ? "no_switch" : "not_settled";
    double tr = col("tr" + it.column), tf = col("tf" + it.column);
    double trans = rises ? tr : tf;
    if (status == "ok" && (d >= kUnset || trans >= kUnset)) status = "meas_failed";
    vals.push_back({rises ? "cell_rise" : "cell_fall", status, d});
    vals.push_back({rises ? "rise_transition" : "fall_transition", status, trans / sc.th.slewDerate});
    out.push_back(vals);
  }
  return out;
}

}  // namespace js
