#include "verify/SdfCheck.h"

#include <sys/wait.h>

#include <climits>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <regex>
#include <set>
#include <sstream>

#include "util/Error.h"
#include "util/FileUtil.h"
#include "verify/StaSession.h"
#include "verilog/VerilogModelWriter.h"

namespace js {

namespace {


std::string num(double v) { return formatDouble(v, 10); }

std::string absolute(const std::string& path) {
  char* real = ::realpath(path.c_str(), nullptr);
  if (!real) throw FlowError(2070, path, "no such file");
  std::string out = real;
  std::free(real);
  return out;
}


int runShell(const std::string& cmd, const std::string& logFile, std::string& log) {
  int rc = std::system((cmd + " >" + shellQuote(logFile) + " 2>&1").c_str());
  readFile(logFile, log);
  if (rc == -1) return -1;
  return WIFEXITED(rc) ? WEXITSTATUS(rc) : -1;
}

bool problemLine(const std::string& log) {
  for (const auto& l : split(log, '\n')) {
    std::string lower = l;
    for (auto& c : lower) c = char(std::tolower(static_cast<unsigned char>(c)));
    if (lower.find("warning") != std::string::npos || lower.find("error") != std::string::npos ||
        lower.find("sorry") != std::string::npos)
      return true;
  }
  return false;
}

// A Verilog reference to a net or pin (escaped when needed).
std::string vname(const std::string& n) {
  bool plain = !n.empty() && (std::isalpha(static_cast<unsigned char>(n[0])) || n[0] == '_');
  for (char c : n) plain = plain && (std::isalnum(static_cast<unsigned char>(c)) || c == '_');
  return plain ? n : "\\" + n + " ";
}

}  // namespace

double SdfDifference::relative() const {
  return ref == 0 ? std::fabs(ours - ref) : std::fabs(ours - ref) / std::fabs(ref);
}

bool IcarusResult::clean() const { return !problemLine(compileLog) && !problemLine(runLog); }

SdfComparison SdfCheck::compare(const SdfFile& ours, const SdfFile& ref) {
  SdfComparison c;
  std::set<std::string> seen;
  for (const auto& r : ref.entries) {
    seen.insert(r.key());
    const SdfEntry* o = ours.find(r.key());
    if (!o) {
      c.missing.push_back("only in OpenSTA's: " + r.key());
      continue;
    }
    bool io = r.kind == "IOPATH";
    (io ? c.iopaths : c.checks)++;
    if (o->values.size() != r.values.size()) {
      c.missing.push_back("value count differs: " + r.key());
      continue;
    }
    for (size_t k = 0; k < r.values.size(); ++k) {
      const SdfTriple &a = o->values[k], &b = r.values[k];
      if (a.present != b.present) {
        c.missing.push_back("value present in one file only: " + r.key());
        continue;
      }
      if (!a.present) continue;
      std::string edge = io ? (k == 0 ? " rise" : " fall") : "";
      for (int mm = 0; mm < 2; ++mm) {
        SdfDifference d{r.key() + edge + (mm ? " max" : " min"), mm ? a.max : a.min, mm ? b.max : b.min};
        (io ? c.values : c.checkValues)++;
        SdfDifference& worst = io ? c.worst : c.worstCheck;
        if (d.relative() > worst.relative() || worst.key.empty()) worst = d;
        if (io && d.relative() > 0.02) c.over.push_back(d);
      }
    }
  }
  for (const auto& o : ours.entries)
    if (!seen.count(o.key())) c.missing.push_back("only in ours: " + o.key());
  return c;
}

std::string SdfCheck::openStaSdf(const std::string& liberty, const std::string& netlist, const std::string& top,
                                 const SdfOptions& options, const std::string& workDir) {
  std::string text;
  if (!readFile(netlist, text)) throw FlowError(2073, netlist, "cannot read netlist");
  StaSession::run("write_sdf.tcl",
                  {{"LIBERTY", absolute(liberty)}, {"VERILOG", "netlist.v"}, {"TOP", top},
                   {"INPUT_SLEW", num(options.inputSlew * 1e9)}, {"OUTPUT_LOAD", num(options.outputLoad * 1e12)},
                   {"SDF", "opensta.sdf"}},
                  {{"netlist.v", text}}, workDir, "OpenSTA write_sdf");
  return workDir + "/opensta.sdf";
}

AnnotationResult SdfCheck::annotate(const std::string& liberty, const std::string& netlist, const GateNetlist& gates,
                                    const std::string& sdf, const SdfWriter& ours, const std::string& clock,
                                    const std::string& to, const std::string& workDir) {
  std::string text;
  if (!readFile(netlist, text)) throw FlowError(2080, netlist, "cannot read netlist");
  AnnotationResult r;
  r.staLog = StaSession::run("read_sdf.tcl",
                             {{"LIBERTY", absolute(liberty)}, {"VERILOG", "netlist.v"}, {"TOP", gates.top()},
                              {"SDF", absolute(sdf)}, {"CLOCK", clock}, {"TO", "{" + to + "}"}},
                             {{"netlist.v", text}}, workDir, "OpenSTA read_sdf of " + sdf);
  // "cell arcs  35  35  0", "cell setup arcs  5  5  0": the last column is not annotated
  static const std::regex countRe(R"(^cell (?:\w+ )?arcs\s+(\d+)\s+(\d+)\s+(\d+)\s*$)");
  for (const auto& line : split(r.staLog, '\n')) {
    std::smatch m;
    std::string t = trim(line);
    if (std::regex_match(t, m, countRe)) r.notAnnotated += size_t(std::atol(m[3].str().c_str()));
  }
  std::vector<StaPath> paths = StaDelay::parsePaths(r.staLog);
  if (paths.size() != 2 || !paths[0].found || !paths[1].found)
    throw FlowError(2074, workDir + "/sta.log", "expected a rising and a falling path to " + to);
  for (const StaPath& p : paths) {
    AnnotatedPath a;
    a.inputRises = p.inputRises;
    a.staArrival = p.arrival;
    std::string prevNet = gates.canonical(clock);
    for (const StaPathStage& st : p.stages) {
      size_t slash = st.pin.rfind('/');
      std::string inst = st.pin.substr(0, slash), outPin = st.pin.substr(slash + 1);
      const GateInstance* g = gates.instance(inst);
      if (!g) throw FlowError(2075, workDir + "/sta.log", "unknown instance " + inst);
      const SdfIoPath* io = nullptr;
      std::string related;
      for (const auto& [pin, net] : g->pins)
        if (net == prevNet && (io = ours.ioPath(inst, pin, outPin))) {
          related = pin;
          break;
        }
      if (!io) throw FlowError(2076, workDir + "/sta.log", "no IOPATH of ours into " + st.pin + " from net " + prevNet);
      const SdfValue& v = st.rises ? io->rise : io->fall;
      a.ourSum += ours.written(v.v[1]);
      a.stages.push_back(inst + "/" + related + "->" + outPin + (st.rises ? " ^" : " v"));
      prevNet = g->net(outPin);
    }
    r.paths.push_back(a);
  }
  return r;
}

std::vector<ClockArrival> SdfCheck::clockArrivals(const LibertyLibrary& lib, const GateNetlist& gates,
                                                  const SdfWriter& ours, const std::string& clock, bool clockRises) {
  std::string clockNet = gates.canonical(clock);
  std::map<std::string, const GateInstance*> driver;
  std::map<std::string, std::string> driverPin;
  for (const auto& g : gates.instances()) {
    const LibCell* c = lib.cell(g.cell);
    if (!c) throw FlowError(2077, gates.top() + "/" + g.name, "cell " + g.cell + " is not in " + lib.path());
    for (const LibPin* o : c->outputs()) {
      std::string n = g.net(o->name);
      if (!n.empty()) driver[n] = &g, driverPin[n] = o->name;
    }
  }
  struct Hop {
    const GateInstance* g;
    std::string in, out;
  };
  // Back from a net to the clock port through combinational cells only.
  std::function<bool(const std::string&, std::vector<Hop>&, int)> back = [&](const std::string& net,
                                                                             std::vector<Hop>& hops, int depth) {
    if (net == clockNet) return true;
    if (depth > 64 || !driver.count(net)) return false;
    const GateInstance* g = driver[net];
    const LibCell* c = lib.cell(g->cell);
    if (c->hasLatch) return false;
    for (const LibTiming* t : c->delayArcs(driverPin[net])) {
      if (!t->combinational()) continue;
      hops.push_back({g, t->relatedPin, driverPin[net]});
      if (back(g->net(t->relatedPin), hops, depth + 1)) return true;
      hops.pop_back();
    }
    return false;
  };
  std::vector<ClockArrival> out;
  for (const auto& g : gates.instances()) {
    const LibCell* c = lib.cell(g.cell);
    if (!c->hasLatch) continue;
    auto vars = split(c->latch.enable, '!');
    std::string enable = trim(vars.back());
    std::vector<Hop> hops;
    if (!back(g.net(enable), hops, 0)) continue;   // not clocked from this port
    ClockArrival a;
    a.pin = g.name + "/" + enable;
    a.clockRises = clockRises;
    bool level = clockRises;
    for (auto it = hops.rbegin(); it != hops.rend(); ++it) {
      const LibCell* hc = lib.cell(it->g->cell);
      const LibTiming* arc = nullptr;
      for (const LibTiming* t : hc->delayArcs(it->out))
        if (t->relatedPin == it->in) arc = t;
      if (arc->timingSense == "negative_unate") level = !level;
      else if (arc->timingSense != "positive_unate")
        throw FlowError(2072, gates.top() + "/" + it->g->name, "non-unate arc on the clock path");
      const SdfIoPath* io = ours.ioPath(it->g->name, it->in, it->out);
      if (!io) throw FlowError(2078, gates.top() + "/" + it->g->name, "no IOPATH " + it->in + "->" + it->out);
      a.expected += ours.written((level ? io->rise : io->fall).v[1]);
      a.path.push_back(it->g->name + "/" + it->in + "->" + it->out + (level ? " ^" : " v"));
    }
    a.pinRises = level;
    out.push_back(a);
  }
  return out;
}

IcarusResult SdfCheck::icarus(const LibertyLibrary& lib, const std::string& netlist, const GateNetlist& gates,
                              const std::string& sdf, const SdfWriter& ours, const std::string& clock,
                              const std::string& work) {
  IcarusResult r;
  makeDirs(work);
  const std::string workDir = absolute(work);   // the logs are written after a cd
  // our models for the cells the netlist uses
  VerilogModelWriter writer(lib);
  std::set<std::string> cells;
  for (const auto& g : gates.instances()) cells.insert(g.cell);
  std::string models;
  for (const auto& c : cells) models += writer.module(c);
  writeFileAtomic(workDir + "/models.v", models);
  std::vector<ClockArrival> rise = clockArrivals(lib, gates, ours, clock, true);
  std::vector<ClockArrival> fall = clockArrivals(lib, gates, ours, clock, false);
  if (rise.empty()) throw FlowError(2079, netlist, "no latch enable is clocked from port " + clock);
  // The testbench: every input but the clock held at 1 (the clock enable is
  // on), four clock edges 10 ns apart; every clock pin's change is printed.
  const double kHalf = 10.0;   // ns
  std::ostringstream tb;
  tb << "`timescale 1ns / 1fs\nmodule js_sdf_tb;\n";
  std::string conns;
  for (const auto& p : gates.ports()) {
    std::string range = p.msb < 0 ? "" : "[" + std::to_string(p.msb) + ":" + std::to_string(p.lsb) + "] ";
    int width = p.msb < 0 ? 1 : std::abs(p.msb - p.lsb) + 1;
    if (p.input) tb << "  reg " << range << vname(p.name) << " = " << (p.name == clock ? "0" : "{" + std::to_string(width) + "{1'b1}}") << ";\n";
    else tb << "  wire " << range << vname(p.name) << ";\n";
    conns += (conns.empty() ? "" : ", ") + std::string(".") + vname(p.name) + "(" + vname(p.name) + ")";
  }
  tb << "  " << vname(gates.top()) << " dut (" << conns << ");\n";
  tb << "  initial begin\n    $sdf_annotate(\"" << absolute(sdf) << "\", dut);\n";
  for (int k = 1; k <= 4; ++k) tb << "    #" << kHalf << " " << vname(clock) << " = " << (k % 2) << ";\n";
  tb << "    #" << kHalf << " $finish;\n  end\n";
  for (const auto& a : rise) {
    size_t slash = a.pin.rfind('/');
    std::string ref = "dut." + vname(a.pin.substr(0, slash)) + "." + a.pin.substr(slash + 1);
    tb << "  always @(" << ref << ") $display(\"JS_EDGE " << a.pin << " %b %0.6f\", " << ref << ", $realtime);\n";
  }
  tb << "endmodule\n";
  writeFileAtomic(workDir + "/tb.v", tb.str());
  std::string text;
  if (!readFile(netlist, text)) throw FlowError(2081, netlist, "cannot read netlist");
  writeFileAtomic(workDir + "/netlist.v", text);
  std::string q = shellQuote(workDir);
  // -Tmax: the (min::max) triples' max, the corner OpenSTA reports
  int rc = runShell("cd " + q + " && iverilog -Tmax -gspecify -o sim.vvp tb.v netlist.v models.v",
                    workDir + "/iverilog.log", r.compileLog);
  if (rc != 0) throw FlowError(2071, workDir + "/iverilog.log", "iverilog failed (is it on PATH?): " + trim(r.compileLog));
  rc = runShell("cd " + q + " && vvp -n sim.vvp", workDir + "/vvp.log", r.runLog);
  if (rc != 0) throw FlowError(2084, workDir + "/vvp.log", "vvp failed: " + trim(r.runLog));
  r.arrivals = rise;
  r.arrivals.insert(r.arrivals.end(), fall.begin(), fall.end());
  // Each edge after the first clock edge belongs to the latest clock edge before it.
  static const std::regex edgeRe(R"(^JS_EDGE (\S+) ([01xz]) (\S+)$)");
  for (const auto& line : split(r.runLog, '\n')) {
    std::smatch m;
    std::string t = trim(line);
    if (!std::regex_match(t, m, edgeRe)) continue;
    double time = std::atof(m[3].str().c_str());
    int k = int(std::floor(time / kHalf + 1e-12));
    if (k < 1 || k > 4) continue;
    bool clockRises = k % 2 == 1;
    double after = (time - k * kHalf) * 1e-9;
    for (auto& a : r.arrivals)
      if (a.pin == m[1].str() && a.clockRises == clockRises) {
        bool level = m[2].str() == "1";
        // keep the first mismatch if any edge disagrees
        bool ok = level == a.pinRises && std::fabs(after - a.expected) < 0.5e-15;
        if (a.simulated < 0 || !ok) a.simulated = level == a.pinRises ? after : -2;
      }
  }
  return r;
}

std::string SdfCheck::report(const SdfComparison& cmp, const AnnotationResult& ann, const IcarusResult& ica,
                             const std::vector<std::string>& extrapolations, const std::string& command) {
  std::ostringstream s;
  char buf[512];
  s << "# SDF for the gated-clock design: ours against OpenSTA and Icarus\n\n";
  s << "Regenerate: `make sdf` (its last step: `" << command << "`)\n\n";
  s << "Design: `tests/cases/sdf/gated_clock.sv` synthesised by Yosys (`tcl/yosys_gated_clock.tcl`) onto our "
       "lab-nominal Liberty; SDF from our tables by `joulescale sdf` (src/sdf/SdfWriter).\n\n";
  s << "## 1. Against OpenSTA write_sdf (same netlist, Liberty, input slew, output load)\n\n";
  std::snprintf(buf, sizeof buf,
                "%zu IOPATHs (%zu values: rise/fall x min/max) compared; worst |difference| %.4f %% at `%s` "
                "(ours %.6f ns, OpenSTA %.6f ns); bound 2 %%: **%s**.\n\n",
                cmp.iopaths, cmp.values, cmp.worst.relative() * 100, cmp.worst.key.c_str(), cmp.worst.ours,
                cmp.worst.ref, cmp.pass(0.02) ? "met" : "NOT met");
  s << buf;
  std::snprintf(buf, sizeof buf, "%zu timing checks (%zu values) compared; worst |difference| %.4f %% at `%s`.\n\n",
                cmp.checks, cmp.checkValues, cmp.worstCheck.relative() * 100, cmp.worstCheck.key.c_str());
  s << buf;
  for (const auto& m : cmp.missing) s << "- " << m << "\n";
  s << "OpenSTA also writes an INTERCONNECT of 0 for every net; we write none (no wire), which is the same delay.\n\n";
  s << "## 2. OpenSTA read_sdf of our SDF\n\n";
  std::snprintf(buf, sizeof buf, "Warnings and errors: 0 (the session fails on any).  Cell and check arcs left "
                                 "unannotated: %zu.\n\n",
                ann.notAnnotated);
  s << buf << "| output edge | report_checks arrival (ns) | sum of our IOPATHs (ns) | difference (ps) | path |\n|---|---|---|---|---|\n";
  for (const auto& p : ann.paths) {
    std::string path;
    for (const auto& st : p.stages) path += (path.empty() ? "" : ", ") + st;
    std::snprintf(buf, sizeof buf, "| %s | %.6f | %.6f | %.4f | %s |\n", p.inputRises ? "rise" : "fall",
                  p.staArrival * 1e9, p.ourSum * 1e9, (p.staArrival - p.ourSum) * 1e12, path.c_str());
    s << buf;
  }
  s << "\n## 3. Icarus -gspecify, $sdf_annotate of our delay-only SDF onto our Verilog models\n\n";
  s << "Icarus implements no timing checks and warns on each, so it reads the same SDF written with "
       "`--delays-only`; OpenSTA reads the full one above.  Compile and run logs: "
    << (ica.clean() ? "no warning or error" : "**warnings or errors present**") << ".\n\n";
  s << "| clock pin | clock edge | pin edge | SDF path sum (ns) | Icarus (ns) | exact |\n|---|---|---|---|---|---|\n";
  for (const auto& a : ica.arrivals) {
    std::snprintf(buf, sizeof buf, "| %s | %s | %s | %.6f | %s | %s |\n", a.pin.c_str(), a.clockRises ? "rise" : "fall",
                  a.pinRises ? "rise" : "fall", a.expected * 1e9,
                  a.simulated < 0 ? "not seen" : formatDouble(a.simulated * 1e9, 9).c_str(),
                  a.simulated >= 0 && std::fabs(a.simulated - a.expected) < 0.5e-15 ? "yes" : "**no**");
    s << buf;
  }
  s << "\n## Extrapolated lookups\n\n";
  if (extrapolations.empty()) s << "None: every lookup lies on the tables' axes.\n";
  for (const auto& e : extrapolations) s << "- " << e << "\n";
  return s.str();
}

}  // namespace js
