#include "extract/LayoutExtractor.h"

#include <sys/wait.h>

#include <algorithm>
#include <cctype>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <sstream>
#include <tuple>

#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/SourceTree.h"
#include "util/TemplateText.h"

namespace js {

namespace {



// Runs `cmd` through the shell; its exit status and wall time.
int runTimed(const std::string& cmd, double& seconds) {
  auto t0 = std::chrono::steady_clock::now();
  int rc = std::system(cmd.c_str());
  seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
  return rc;
}

bool notFound(int rc) { return rc == -1 || (WIFEXITED(rc) && WEXITSTATUS(rc) == 127); }

std::string upper(std::string s) {
  for (char& c : s) c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
  return s;
}

// Element cards of one kind (C, R) inside the subckt text.
size_t countCards(const std::string& text, char kind) {
  size_t n = 0;
  for (const auto& line : split(text, '\n')) {
    std::string t = trim(line);
    if (!t.empty() && std::toupper(static_cast<unsigned char>(t[0])) == kind) ++n;
  }
  return n;
}


}  // namespace

LayoutExtractor::LayoutExtractor(std::string pdkRoot) : pdkRoot_(std::move(pdkRoot)) {}

std::string LayoutExtractor::magPath(const std::string& cell) const {
  return pdkRoot_ + "/sky130A/libs.ref/sky130_fd_sc_hd/mag/" + cell + ".mag";
}
std::string LayoutExtractor::kitNetlist() const {
  return pdkRoot_ + "/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice";
}
std::string LayoutExtractor::lvsSetup() const { return pdkRoot_ + "/sky130A/libs.tech/netgen/sky130A_setup.tcl"; }
std::string LayoutExtractor::magicRc() const { return pdkRoot_ + "/sky130A/libs.tech/magic/sky130A.magicrc"; }

std::string LayoutExtractor::scriptTemplatePath() {
  return sourceTreeDir() + "/tcl/extract_cell.tcl";
}

std::string LayoutExtractor::lvsVerdict(const std::string& report) {
  size_t at = report.rfind("Final result:");
  if (at == std::string::npos) return "Netgen wrote no final result";
  std::string tail = report.substr(at);
  if (tail.find("Property errors were found") != std::string::npos)
    return "devices match but their properties (w, l) differ";
  std::string first = trim(split(tail, '\n').front());
  if (first != "Final result: Circuits match uniquely.") return first.substr(14);
  return "";
}

bool LayoutExtractor::reorderPins(std::string& text, const std::string& cell, const std::vector<std::string>& pins) {
  std::vector<std::string> lines = split(text, '\n');
  for (auto& line : lines) {
    std::vector<std::string> toks = splitWhitespace(line);
    if (toks.size() < 2 || upper(toks[0]) != ".SUBCKT" || toks[1] != cell) continue;
    std::vector<std::string> have(toks.begin() + 2, toks.end()), want = pins;
    std::sort(have.begin(), have.end());
    std::sort(want.begin(), want.end());
    if (have != want) return false;
    line = ".subckt " + cell;
    for (const auto& p : pins) line += " " + p;
    std::string out;
    for (size_t i = 0; i < lines.size(); ++i) out += lines[i] + (i + 1 < lines.size() ? "\n" : "");
    text = out;
    return true;
  }
  return false;
}

std::string LayoutExtractor::netOfSubnode(const std::string& node) {
  size_t dot = node.rfind('.');
  if (dot == std::string::npos || dot == 0 || dot + 2 > node.size()) return node;
  char kind = node[dot + 1];
  if (kind != 't' && kind != 'n') return node;
  if (dot + 2 == node.size()) return node;
  for (size_t i = dot + 2; i < node.size(); ++i)
    if (!std::isdigit(static_cast<unsigned char>(node[i]))) return node;
  return node.substr(0, dot);
}

void LayoutExtractor::collapseSubnodes(Subckt& s) {
  for (auto& t : s.transistors)
    for (std::string* n : {&t.drain, &t.gate, &t.source, &t.bulk}) *n = netOfSubnode(*n);
}

std::string LayoutExtractor::canonicalElements(const std::string& text) {
  std::vector<std::string> lines = split(text, '\n');
  std::vector<std::vector<std::string>> caps, res;
  std::vector<std::string> head, tail;
  bool inElements = false, done = false;
  for (const auto& line : lines) {
    std::vector<std::string> toks = splitWhitespace(line);
    char kind = toks.empty() ? 0 : static_cast<char>(std::toupper(static_cast<unsigned char>(toks[0][0])));
    if (!done && (kind == 'C' || kind == 'R') && toks.size() == 4) {
      inElements = true;
      if (kind == 'C' && toks[2] < toks[1]) std::swap(toks[1], toks[2]);
      (kind == 'C' ? caps : res).push_back({toks[1], toks[2], toks[3]});
      continue;
    }
    if (inElements || (!toks.empty() && upper(toks[0]) == ".ENDS")) done = true;
    (done ? tail : head).push_back(line);
  }
  std::sort(caps.begin(), caps.end());
  std::sort(res.begin(), res.end());
  std::string out;
  for (const auto& l : head) out += l + "\n";
  for (size_t i = 0; i < res.size(); ++i)
    out += "R" + std::to_string(i) + " " + res[i][0] + " " + res[i][1] + " " + res[i][2] + "\n";
  for (size_t i = 0; i < caps.size(); ++i)
    out += "C" + std::to_string(i) + " " + caps[i][0] + " " + caps[i][1] + " " + caps[i][2] + "\n";
  for (size_t i = 0; i < tail.size(); ++i) out += tail[i] + (i + 1 < tail.size() ? "\n" : "");
  return out;
}

Extraction LayoutExtractor::extract(const std::string& cell, const std::string& outDir, bool resistance) const {
  // Magic and Netgen run in dir and the script cd's there: a relative --out would be resolved twice.
  const std::string dir = absolutePath(outDir);
  Extraction ex;
  ex.cell = cell;
  std::string mag = magPath(cell);
  if (!fileExists(mag)) throw FlowError(2101, cell, "no layout " + mag + " in the kit");
  Subckt kit = NetlistReader::readCell(reference(), cell);

  makeDirs(dir);
  std::string tmpl;
  if (!readFile(scriptTemplatePath(), tmpl))
    throw FlowError(2110, scriptTemplatePath(), "cannot read the Magic script template");
  std::string script = TemplateText(tmpl, scriptTemplatePath())
                           .fill({{"MAG", mag}, {"OUT", dir}, {"CELL", cell}, {"EXTRESIST", resistance ? "1" : "0"}});
  writeFileAtomic(dir + "/extract.tcl", script);
  std::string lvsFile = dir + "/" + cell + ".lvs.spice", simFile = dir + "/" + cell + ".sim.spice";
  std::remove(lvsFile.c_str());
  std::remove(simFile.c_str());
  // stdin from /dev/null: Magic's Tcl console would otherwise wait for input.
  int rc = runTimed("cd " + shellQuote(dir) + " && magic -dnull -noconsole -rcfile " + shellQuote(magicRc()) +
                        " extract.tcl </dev/null >magic.log 2>&1",
                    ex.magicSeconds);
  if (notFound(rc)) throw FlowError(2102, cell, "cannot run magic (is Magic on PATH?)");
  std::string log;
  readFile(dir + "/magic.log", log);
  if (log.find("JS_MAGIC_DONE") == std::string::npos || !fileExists(lvsFile) || !fileExists(simFile))
    throw FlowError(2103, cell, "Magic stopped before writing the netlists (see " + dir + "/magic.log)");

  // LVS on the device-only netlist against the kit's subckt of the same cell.
  ex.lvsReport = dir + "/lvs.out";
  std::remove(ex.lvsReport.c_str());
  rc = runTimed("cd " + shellQuote(dir) + " && netgen -batch lvs " + shellQuote(lvsFile + " " + cell) + " " +
                    shellQuote(reference() + " " + cell) + " " + shellQuote(lvsSetup()) + " " +
                    shellQuote(ex.lvsReport) + " >netgen.log 2>&1",
                ex.netgenSeconds);
  if (notFound(rc)) throw FlowError(2104, cell, "cannot run netgen (is Netgen on PATH?)");
  std::string report;
  if (!readFile(ex.lvsReport, report))
    throw FlowError(2108, cell, "Netgen wrote no report (see " + dir + "/netgen.log)");
  std::string verdict = lvsVerdict(report);
  if (!verdict.empty())
    throw FlowError(2105, cell,
                    "extracted layout does not match " + reference() + ": " + verdict + " (" + ex.lvsReport + ")");

  // The simulated netlist comes from the same extraction; its devices must be
  // the LVS netlist's, terminal for terminal (the parasitics only add R and C).
  std::string simText;
  if (!readFile(simFile, simText)) throw FlowError(2109, simFile, "cannot read the extracted netlist");
  if (!reorderPins(simText, cell, kit.pins))
    throw FlowError(2106, simFile, "the extracted pins differ from the kit subckt's pins");
  simText = canonicalElements(simText);
  Subckt sim = NetlistReader::parseSubckt(simText, cell, simFile);
  Subckt lvs = NetlistReader::readCell(lvsFile, cell);
  collapseSubnodes(sim);
  // With extresist, Magic drops the '#' of generated net names (a_113_47#).
  for (Subckt* s : {&sim, &lvs})
    for (auto& t : s->transistors)
      for (std::string* n : {&t.drain, &t.gate, &t.source, &t.bulk})
        if (!n->empty() && n->back() == '#') n->pop_back();
  // Not by name: the two ext2spice runs need not number the devices alike.
  auto key = [](const Transistor& t) { return std::tie(t.drain, t.gate, t.source, t.bulk, t.model, t.w, t.l); };
  auto byName = [&](const Transistor& a, const Transistor& b) { return key(a) < key(b); };
  std::sort(sim.transistors.begin(), sim.transistors.end(), byName);
  std::sort(lvs.transistors.begin(), lvs.transistors.end(), byName);
  bool same = sim.transistors.size() == lvs.transistors.size();
  for (size_t i = 0; same && i < sim.transistors.size(); ++i) same = key(sim.transistors[i]) == key(lvs.transistors[i]);
  if (!same) throw FlowError(2107, simFile, "its transistors differ from the LVS-checked netlist's");

  ex.transistors = sim.transistors.size();
  ex.capacitors = countCards(sim.text, 'C');
  ex.resistors = countCards(sim.text, 'R');
  std::ostringstream out;
  out << "* " << cell << " extracted by Magic from " << mag << "\n"
      << "* devices with ad/as/pd/ps, " << ex.capacitors << " capacitances, " << ex.resistors
      << " resistances (extresist " << (resistance ? "on" : "off") << "); LVS against " << reference()
      << ": match\n* w, l, pd, ps in um and ad, as in um^2: read under .option scale=1e-6\n"
      << sim.text;
  ex.netlistPath = dir + "/" + cell + ".spice";
  writeFileAtomic(ex.netlistPath, out.str());
  return ex;
}

}  // namespace js
