#include "cell/CellModelFile.h"

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

const char* const kHeader = "# joulescale cell model";

std::string roleName(PinRole role) {
  if (role == PinRole::Input) return "input";
  if (role == PinRole::Output) return "output";
  return pgTypeName(role);
}

std::string levelsText(const PinLevels& levels) {
  std::string s;
  for (const auto& kv : levels) s += (s.empty() ? "" : " ") + kv.first + "=" + (kv.second ? "1" : "0");
  return s;
}

}  // namespace

std::string CellModelFile::pathBeside(const std::string& csvPath) {
  std::string base = csvPath;
  if (base.size() > 4 && base.compare(base.size() - 4, 4, ".csv") == 0) base.resize(base.size() - 4);
  return base + ".cell";
}

std::string CellModelFile::toText(const CellModel& cell, const std::string& extrapolated) {
  std::string t = std::string(kHeader) + ": what the CSV beside it was measured from (decks/function.sp)\n";
  t += "cell\t" + cell.name + "\n";
  if (!extrapolated.empty()) t += "extrapolated\t" + extrapolated + "\n";
  t += "source\t" + cell.netlist.sourcePath + ":" + std::to_string(cell.netlist.sourceLine) + "\n";
  for (const auto& p : cell.pins) {
    t += "pin\t" + p.name + "\t" + roleName(p.role);
    if (p.isPg()) t += "\t" + cell.pgSupply.at(p.name);
    t += "\n";
  }
  t += "related_power_pin\t" + cell.relatedPowerPin() + "\n";
  for (const auto& f : cell.functions) {
    std::string truth;
    for (int v : f.truth) truth += v ? '1' : '0';
    t += "function\t" + f.pin + "\t" + f.function + "\t" + truth + "\n";
    if (f.latch)
      t += "latch\t" + f.pin + "\t" + f.latch->dataIn + "\t" + f.latch->enable + "\t" + f.latch->enablePin + "\t" +
           (f.latch->enableActiveHigh ? "1" : "0") + "\n";
  }
  for (const auto& a : cell.arcs)
    t += "arc\t" + a.pin + "\t" + a.relatedPin + "\t" + a.timingType + "\t" + a.timingSense + "\t" + a.when + "\t" +
         levelsText(a.sideInputs) + "\n";
  t += "subckt\n" + cell.netlist.text;
  if (!t.empty() && t.back() != '\n') t += "\n";
  return t;
}

CellModel CellModelFile::parse(const std::string& text, const std::string& where) {
  if (text.rfind(kHeader, 0) != 0) throw FlowError(120, where, "not a joulescale cell model file");
  size_t at = text.find("\nsubckt\n");
  if (at == std::string::npos) throw FlowError(121, where, "no subckt section");
  std::string head = text.substr(0, at), subckt = text.substr(at + 8);
  std::string name, source;
  std::vector<std::vector<std::string>> pins, functions, latches, arcs;
  std::string relatedPower;
  int lineNo = 0;
  for (const auto& line : split(head, '\n')) {
    ++lineNo;
    if (line.empty() || line[0] == '#') continue;
    std::vector<std::string> f = split(line, '\t');
    auto need = [&](size_t n) {
      if (f.size() < n)
        throw FlowError(122, where + ":" + std::to_string(lineNo),
                        "'" + f[0] + "' needs " + std::to_string(n - 1) + " fields, has " + std::to_string(f.size() - 1));
    };
    if (f[0] == "cell") need(2), name = f[1];
    else if (f[0] == "source") need(2), source = f[1];
    else if (f[0] == "pin") need(3), pins.push_back(f);
    else if (f[0] == "related_power_pin") need(2), relatedPower = f[1];
    else if (f[0] == "function") need(4), functions.push_back(f);
    else if (f[0] == "latch") need(6), latches.push_back(f);
    else if (f[0] == "arc") need(7), arcs.push_back(f);
    else if (f[0] == "extrapolated") need(2);   // the CSV's rows say the same, each by its temperature
    else throw FlowError(123, where + ":" + std::to_string(lineNo), "unknown record '" + f[0] + "'");
  }
  if (name.empty()) throw FlowError(124, where, "no cell record");
  CellModel cell = makeCellModel(NetlistReader::parseSubckt(subckt, name, where));
  cell.netlist.sourcePath = source;
  // The recorded pins and roles must be what the subckt gives today.
  if (pins.size() != cell.pins.size())
    throw FlowError(125, where, std::to_string(pins.size()) + " pins recorded, the subckt has " +
                                    std::to_string(cell.pins.size()));
  for (size_t i = 0; i < pins.size(); ++i)
    if (pins[i][1] != cell.pins[i].name || pins[i][2] != roleName(cell.pins[i].role))
      throw FlowError(129, where, "pin " + pins[i][1] + " (" + pins[i][2] + ") recorded, the subckt gives " +
                                      cell.pins[i].name + " (" + roleName(cell.pins[i].role) + ")");
  if (!relatedPower.empty() && relatedPower != cell.relatedPowerPin())
    throw FlowError(126, where, "related power pin " + relatedPower + " recorded, the subckt gives " +
                                    cell.relatedPowerPin());
  for (const auto& f : functions) {
    OutputFunction of;
    of.pin = f[1];
    of.function = f[2];
    for (char c : f[3]) of.truth.push_back(c == '1' ? 1 : 0);
    for (const auto& l : latches)
      if (l[1] == of.pin) of.latch = LatchInfo{l[2], l[3], l[4], l[5] == "1"};
    cell.functions.push_back(of);
  }
  for (const auto& f : arcs) {
    TimingArc a{f[1], f[2], f[3], f[4], f[5], {}};
    for (const auto& kv : splitWhitespace(f[6])) {
      size_t eq = kv.find('=');
      if (eq == std::string::npos) throw FlowError(127, where, "side input '" + kv + "' is not PIN=0|1");
      a.sideInputs[kv.substr(0, eq)] = kv.substr(eq + 1) == "1";
    }
    cell.arcs.push_back(a);
  }
  return cell;
}

CellModel CellModelFile::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text))
    throw FlowError(128, path, "no cell model beside the CSV (joulescale characterise writes it)");
  return parse(text, path);
}

}  // namespace js
