#include "verify/StaDelay.h"

#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/StaSession.h"

namespace js {

namespace {

const double kNs = 1e-9, kPf = 1e-12;   // units fixed by set_cmd_units in the templates

std::string num(double v) { return formatDouble(v, 10); }

double number(const std::string& s, const std::string& where) {
  char* end = nullptr;
  double v = std::strtod(s.c_str(), &end);
  if (s.empty() || !end || *end) throw FlowError(1313, where, "not a number in OpenSTA output: '" + s + "'");
  return v;
}

}  // namespace

std::string StaDelay::cellVerilog(const CellModel& cell, const std::string& top) {
  std::string ports, decl, conns;
  for (const auto& p : cell.pins) {
    if (p.isPg()) continue;
    ports += (ports.empty() ? "" : ", ") + p.name;
    decl += std::string("  ") + (p.role == PinRole::Output ? "output " : "input ") + p.name + ";\n";
    conns += (conns.empty() ? "" : ", ") + std::string(".") + p.name + "(" + p.name + ")";
  }
  return "module " + top + " (" + ports + ");\n" + decl + "  " + cell.name + " u (" + conns + ");\nendmodule\n";
}

std::string StaDelay::chainVerilog(const ChainSpec& chain, const std::vector<CellModel>& models,
                                   const std::string& top) {
  std::ostringstream v;
  v << "module " << top << " (in, out);\n  input in;\n  output out;\n";
  for (size_t k = 0; k + 1 < chain.stages.size(); ++k) v << "  wire " << ChainSpec::netAfter(chain, k) << ";\n";
  for (size_t k = 0; k < chain.stages.size(); ++k) {
    const ChainStage& st = chain.stages[k];
    std::string conns;
    for (const auto& p : models[k].pins) {
      if (p.isPg()) continue;
      std::string net;
      if (p.name == st.inPin) net = k == 0 ? "in" : ChainSpec::netAfter(chain, k - 1);
      else if (p.name == st.outPin) net = ChainSpec::netAfter(chain, k);
      else if (st.ties.count(p.name)) net = st.ties.at(p.name) ? "1'b1" : "1'b0";
      else throw FlowError(1321, chain.name, "pin " + p.name + " of " + st.cell + " is neither on the path nor tied");
      conns += (conns.empty() ? "" : ", ") + std::string(".") + p.name + "(" + net + ")";
    }
    v << "  " << st.cell << " u" << k + 1 << " (" << conns << ");\n";
  }
  v << "endmodule\n";
  return v.str();
}

std::vector<std::vector<StaEdge>> StaDelay::parseDcalc(const std::string& output, size_t points) {
  std::vector<std::vector<StaEdge>> out(points);
  static const std::regex edgeRe(R"(^(\S+) ([\^v]) -> (\S+) ([\^v])$)");
  static const std::regex valueRe(R"(^(Delay|Slew) = (\S+)$)");
  long current = -1;
  StaEdge* edge = nullptr;
  bool haveDelay = false, haveSlew = false;
  for (const auto& raw : split(output, '\n')) {
    std::string line = trim(raw);
    std::smatch m;
    if (line.rfind("JS_POINT ", 0) == 0) {
      current = std::atol(line.c_str() + 9);
      if (current < 0 || size_t(current) >= points) throw FlowError(1322, "report_dcalc", "bad point index " + line);
      edge = nullptr;
    } else if (current >= 0 && std::regex_match(line, m, edgeRe)) {
      out[current].push_back({m[1], m[3], m[2] == "^", m[4] == "^", 0, 0});
      edge = &out[current].back();
      haveDelay = haveSlew = false;
    } else if (edge && std::regex_match(line, m, valueRe)) {
      // the first Delay and Slew of a block; later lines (driver waveform) repeat it
      if (m[1] == "Delay" && !haveDelay) edge->delay = number(m[2], "report_dcalc") * kNs, haveDelay = true;
      if (m[1] == "Slew" && !haveSlew) edge->slew = number(m[2], "report_dcalc") * kNs, haveSlew = true;
    }
  }
  return out;
}

std::vector<StaPath> StaDelay::parsePaths(const std::string& output) {
  std::vector<StaPath> out;
  // "   cap    slew    delay    time ^ u3/X (cell)" (cap may be missing on input pins)
  static const std::regex pinRe(R"(^(?:(\S+)\s+)?(\S+)\s+(\S+)\s+(\S+)\s+([\^v])\s+(\S+)\s+\((\S+)\)$)");
  static const std::regex arrivalRe(R"(^(\S+)\s+data arrival time$)");
  StaPath* path = nullptr;
  for (const auto& raw : split(output, '\n')) {
    std::string line = trim(raw);
    std::smatch m;
    if (line.rfind("JS_PATH ", 0) == 0) {
      out.push_back(StaPath{});
      path = &out.back();
      path->inputRises = line.substr(8) == "rise";
    } else if (path && std::regex_match(line, m, arrivalRe)) {
      path->found = true;
      path->arrival = number(m[1], "report_checks") * kNs;
    } else if (path && !path->found && std::regex_match(line, m, pinRe)) {
      std::string pin = m[6], owner = m[7];
      bool rises = m[5] == "^";
      double slew = number(m[2], "report_checks") * kNs, time = number(m[4], "report_checks") * kNs;
      if (pin.find('/') != std::string::npos) {
        // cell pins: keep outputs (a delay other than 0 or a cap column), skip inputs
        if (m[1].matched) path->stages.push_back({pin, rises, time, slew});
      } else if (pin == owner) {   // port "out (out)"
        path->outputRises = rises;
        path->outputSlew = slew;
      }
    }
  }
  return out;
}

std::vector<std::vector<StaEdge>> StaDelay::cellArcs(const std::string& liberty, const CellModel& cell,
                                                     const std::vector<StaArcQuery>& queries,
                                                     const std::string& workDir) {
  std::string calls;
  for (size_t i = 0; i < queries.size(); ++i)
    calls += "js_point " + std::to_string(i) + " " + queries[i].relatedPin + " " + queries[i].pin + " " +
             num(queries[i].slew / kNs) + " " + num(queries[i].load / kPf) + "\n";
  std::string out = StaSession::run("dcalc_cell.tcl",
                                    {{"LIBERTY", absolutePath(liberty)}, {"VERILOG", "cell.v"}, {"TOP", "js_cell"},
                                     {"POINT_CALLS", calls}},
                                    {{"cell.v", cellVerilog(cell, "js_cell")}}, workDir, cell.name + " in " + liberty);
  return parseDcalc(out, queries.size());
}

std::vector<StaPath> StaDelay::chainPaths(const std::string& liberty, const ChainSpec& chain,
                                          const std::vector<CellModel>& models, double slew, double load,
                                          const std::string& workDir) {
  std::string out = StaSession::run("chain_path.tcl",
                                    {{"LIBERTY", absolutePath(liberty)}, {"VERILOG", "chain.v"}, {"TOP", "js_chain"},
                                     {"SLEW", num(slew / kNs)}, {"LOAD", num(load / kPf)}, {"INPUT", "in"},
                                     {"OUTPUT", "out"}},
                                    {{"chain.v", chainVerilog(chain, models, "js_chain")}}, workDir,
                                    "chain in " + liberty);
  std::vector<StaPath> paths = parsePaths(out);
  if (paths.size() != 2) throw FlowError(1323, workDir + "/sta.log", "expected a rise and a fall path report");
  return paths;
}

}  // namespace js
