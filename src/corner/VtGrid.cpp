#include "corner/VtGrid.h"

#include <algorithm>
#include <cmath>
#include <set>

#include "corner/PvtPoint.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

bool same(double a, double b) { return std::fabs(a - b) < 1e-9; }

std::vector<double> sortedUnique(std::vector<double> v) {
  std::sort(v.begin(), v.end());
  v.erase(std::unique(v.begin(), v.end(), same), v.end());
  return v;
}

}  // namespace

std::vector<double> VtGrid::vdds() const {
  std::vector<double> v;
  for (const auto& b : bands) v.insert(v.end(), b.vdds.begin(), b.vdds.end());
  return sortedUnique(v);
}

std::vector<double> VtGrid::temps() const {
  std::vector<double> t;
  for (const auto& b : bands) t.insert(t.end(), b.temps.begin(), b.temps.end());
  return sortedUnique(t);
}

std::vector<Corner> VtGrid::points() const {
  // The band's own points (Corner::points): the same corner, so the per-cell
  // and the merged libraries of a point carry the same header.
  std::vector<Corner> out;
  for (double v : vdds())
    for (double t : temps())
      for (const Corner& c : bandOf(v).points())
        if (same(c.vdds[0], v) && same(c.temps[0], t)) out.push_back(c);
  return out;
}

const Corner& VtGrid::bandOf(double vdd) const {
  for (const auto& b : bands)
    for (double v : b.vdds)
      if (same(v, vdd)) return b;
  throw FlowError(2406, sourcePath, "no band of grid " + name + " holds VDD " + formatDouble(vdd) + " V");
}

std::string VtGrid::bandNameOf(double vdd) const {
  const Corner& b = bandOf(vdd);
  return bandNames.at(size_t(&b - &bands.front()));
}

Corner VtGrid::point(const std::string& tag) const {
  for (const auto& p : points())
    if (p.pvt().tag() == tag) return p;
  std::string known;
  auto all = points();
  if (!all.empty()) known = " (e.g. " + all.front().pvt().tag() + " .. " + all.back().pvt().tag() + ")";
  throw FlowError(2407, sourcePath, "grid " + name + " has no point " + tag + known);
}

double VtGrid::stepAt(double vdd) const {
  std::vector<double> v = vdds();
  double step = 1e30;
  for (size_t i = 0; i + 1 < v.size(); ++i)
    if (vdd >= v[i] - 1e-9 && vdd <= v[i + 1] + 1e-9) step = std::min(step, v[i + 1] - v[i]);
  return step;
}

double VtGrid::nearestVdd(double want) const {
  const std::vector<double> v = vdds();
  double best = v.front();
  for (double x : v)
    if (std::fabs(x - want) < std::fabs(best - want)) best = x;
  return best;
}

bool VtGrid::extrapolated() const {
  for (const auto& b : bands)
    if (b.extrapolated()) return true;
  return false;
}

VtGrid VtGridReader::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(2400, path, "cannot read grid file");
  return parse(text, path);
}

VtGrid VtGridReader::parse(const std::string& text, const std::string& path) {
  // Each band is parsed as a corner whose text is the shared top plus its own
  // section, other lines blanked: CornerReader's messages keep the grid
  // file's line numbers.
  std::vector<std::string> lines = split(text, '\n');
  std::vector<std::string> shared(lines.size());
  struct Section {
    std::string name;
    int line;
    std::vector<std::string> text;
  };
  std::vector<Section> sections;
  VtGrid g;
  g.sourcePath = path;
  int nameLine = -1;
  for (size_t i = 0; i < lines.size(); ++i) {
    std::string line = trim(lines[i].substr(0, lines[i].find('#')));
    std::string where = path + ":" + std::to_string(i + 1);
    if (!line.empty() && line[0] == '[') {
      if (line.back() != ']' || line.compare(0, 6, "[band ") != 0 || trim(line.substr(6, line.size() - 7)).empty())
        throw FlowError(2401, where, "expected a section '[band NAME]'");
      std::string band = trim(line.substr(6, line.size() - 7));
      for (const auto& s : sections)
        if (s.name == band) throw FlowError(2402, where, "band '" + band + "' given twice");
      sections.push_back({band, int(i + 1), std::vector<std::string>(lines.size())});
      continue;
    }
    if (sections.empty()) {
      shared[i] = lines[i];
      size_t eq = line.find('=');
      if (eq != std::string::npos && trim(line.substr(0, eq)) == "name") {
        g.name = trim(line.substr(eq + 1));
        nameLine = int(i);
      }
    } else {
      size_t eq = line.find('=');
      if (eq != std::string::npos && trim(line.substr(0, eq)) == "name")
        throw FlowError(2403, where, "a band takes its name from its section header, not 'name ='");
      sections.back().text[i] = lines[i];
    }
  }
  if (g.name.empty()) throw FlowError(2404, path, "missing field 'name'");
  if (sections.empty()) throw FlowError(2405, path, "no '[band NAME]' section: a grid needs at least one band");
  std::set<long> seen;
  for (const auto& s : sections) {
    std::vector<std::string> own = shared;
    for (size_t i = 0; i < own.size(); ++i)
      if (!s.text[i].empty()) own[i] = s.text[i];
    // Every band carries the grid's name: its points are then named as the
    // grid's (<grid>__<tag>), in the per-cell and the merged libraries alike.
    own[nameLine] = "name = " + g.name;
    std::string joined;
    for (const auto& l : own) joined += l + "\n";
    Corner c = CornerReader::parse(joined, path);
    c.sourcePath = path;
    c.description = (c.description.empty() ? g.name : c.description) + "; band " + s.name;
    for (double v : c.vdds)
      if (!seen.insert(std::lround(v * 1e6)).second)
        throw FlowError(2408, path + ":" + std::to_string(s.line),
                        "VDD " + formatDouble(v) + " V is in more than one band (or twice in band '" + s.name + "')");
    if (c.sweptRails().size())
      throw FlowError(2409, path + ":" + std::to_string(s.line), "a grid band sweeps VDD only: no rail with several voltages");
    g.bands.push_back(c);
    g.bandNames.push_back(s.name);
  }
  return g;
}

std::string cornerFileText(const Corner& c) {
  std::string s = "# Written by joulescale from " + (c.sourcePath.empty() ? std::string("a grid") : c.sourcePath) +
                  "; edit the grid file, not this one.\n";
  s += "name = " + c.name + "\n";
  if (!c.description.empty()) s += "description = " + c.description + "\n";
  s += "process = " + c.process + "\n";
  s += "vdd = " + joinNumbers(c.vdds) + "\n";
  s += "temperature = " + joinNumbers(c.temps) + "\n";
  for (const auto& kv : c.supplies) s += "supply." + kv.first + " = " + joinNumbers(kv.second) + "\n";
  s += "kit_corner = " + c.kitCorner + "\n";
  if (c.slewScale != 1.0) s += "slew_scale = " + formatDouble(c.slewScale) + "\n";
  if (c.loadScale != 1.0) s += "load_scale = " + formatDouble(c.loadScale) + "\n";
  if (c.slewRefine != 1) s += "slew_refine = " + std::to_string(c.slewRefine) + "\n";
  if (c.loadRefine != 1) s += "load_refine = " + std::to_string(c.loadRefine) + "\n";
  auto picks = [](const std::vector<int>& v) {
    std::string t;
    for (int i : v) t += (t.empty() ? "" : " ") + std::to_string(i);
    return t;
  };
  if (!c.slewPick.empty()) s += "slew_pick = " + picks(c.slewPick) + "\n";
  if (c.windowTries != Corner{}.windowTries) s += "window_tries = " + std::to_string(c.windowTries) + "\n";
  if (c.procedures != Corner::allProcedures()) {
    std::string list;
    for (const auto& p : c.procedures) list += (list.empty() ? "" : " ") + p;
    s += "procedures = " + list + "\n";
  }
  if (!c.loadPick.empty()) s += "load_pick = " + picks(c.loadPick) + "\n";
  return s;
}

}  // namespace js
