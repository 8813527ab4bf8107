#include "corner/IndexAxes.h"

#include <cmath>
#include <cstdlib>

#include "corner/Corner.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

double parseNumber(const std::string& w, const std::string& where) {
  char* end = nullptr;
  double v = std::strtod(w.c_str(), &end);
  if (w.empty() || !end || *end) throw FlowError(3001, where, "'" + w + "' is not a number");
  return v;
}

std::vector<double> parseNumbers(const std::vector<std::string>& words, size_t from, const std::string& where) {
  std::vector<double> out;
  for (size_t i = from; i < words.size(); ++i) out.push_back(parseNumber(words[i], where));
  return out;
}

std::string restAfter(const std::string& line, size_t nWords) {
  size_t p = 0;
  for (size_t k = 0; k < nWords; ++k) {
    p = line.find_first_not_of(" \t", p);
    p = line.find_first_of(" \t", p);
    if (p == std::string::npos) return "";
  }
  return trim(line.substr(p));
}

// Geometric points from lo to hi, 4 significant digits (as Corner::refineAxis).
std::vector<double> geometric(double lo, double hi, size_t n) {
  std::vector<double> out;
  for (size_t k = 0; k < n; ++k) {
    double v = lo * std::pow(hi / lo, double(k) / double(n - 1));
    double scale = std::pow(10.0, std::floor(std::log10(v)) - 3);
    out.push_back(std::round(v / scale) * scale);
  }
  return out;
}

}  // namespace

const char* HeldBackArc::termName(int term) {
  static const char* const names[kTerms] = {"delay_relative", "delay_absolute", "transition_relative",
                                            "transition_absolute"};
  return names[term];
}

size_t HeldBackArc::points() const {
  size_t n = 0;
  for (const auto& t : terms) n += t.points;
  return n;
}

bool HeldBackArc::within(const ErrorBound& bound) const {
  for (int k = 0; k < kTerms; ++k)
    if (terms[k].points && std::fabs(terms[k].worst) > (relativeTerm(k) ? bound.relative : bound.absolute))
      return false;
  return points() > 0;
}

bool CellAxes::judged() const {
  return denseSlews > 0 && denseLoads > 0 && !heldBack.empty() && unjudgedSlewIntervals == 0 &&
         unjudgedLoadIntervals == 0;
}

const CellAxes* IndexAxes::cell(const std::string& name) const {
  auto it = cells.find(name);
  return it == cells.end() ? nullptr : &it->second;
}

IndexAxes IndexAxes::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(3000, path, "cannot read the axes file (make choose-grid writes it)");
  return parse(text, path);
}

IndexAxes IndexAxes::parse(const std::string& text, const std::string& path) {
  IndexAxes a;
  a.path = path;
  CellAxes* current = nullptr;
  int lineNo = 0;
  for (const auto& raw : split(text, '\n')) {
    ++lineNo;
    std::string line = trim(raw.substr(0, raw.find('#')));
    if (line.empty()) continue;
    std::string where = path + ":" + std::to_string(lineNo);
    std::vector<std::string> w = splitWhitespace(line);
    const std::string& key = w[0];
    auto need = [&](size_t n) {
      if (w.size() < n) throw FlowError(3002, where, "'" + key + "' needs " + std::to_string(n - 1) + " value(s)");
    };
    if (key == "span_slew") {
      need(3);
      a.spanSlewMin = parseNumber(w[1], where);
      a.spanSlewMax = parseNumber(w[2], where);
      a.spanText = restAfter(line, 3);
    } else if (key == "cell") {
      need(2);
      current = &a.cells[w[1]];
    } else if (!current) {
      throw FlowError(3003, where, "'" + key + "' before any 'cell' line");
    } else if (key == "slews" || key == "loads") {
      need(3);
      std::vector<double> v = parseNumbers(w, 1, where);
      for (size_t i = 1; i < v.size(); ++i)
        if (!(v[i] > v[i - 1])) throw FlowError(3004, where, key + " must rise strictly");
      if (v.front() <= 0 || v.size() > kMaxPoints)
        throw FlowError(3005, where, key + ": positive values, at most " + std::to_string(kMaxPoints));
      (key == "slews" ? current->slews : current->loads) = v;
    } else if (key == "dense" || key == "candidates") {
      need(3);
      size_t s = size_t(parseNumber(w[1], where)), l = size_t(parseNumber(w[2], where));
      if (key == "dense") current->denseSlews = s, current->denseLoads = l;
      else current->candidateSlews = s, current->candidateLoads = l;
    } else if (key == "worst_delay_error" || key == "worst_transition_error") {
      need(2);
      double v = parseNumber(w[1], where);
      std::string at = restAfter(line, 2);
      if (key == "worst_delay_error") current->worstDelayError = v, current->worstDelayAt = at;
      else current->worstTransitionError = v, current->worstTransitionAt = at;
    } else if (key == "unjudged_intervals") {
      need(3);
      current->unjudgedSlewIntervals = size_t(parseNumber(w[1], where));
      current->unjudgedLoadIntervals = size_t(parseNumber(w[2], where));
    } else if (key == "heldback") {
      // heldback RELATED PIN TERM WORST POINTS at WHERE...
      need(6);
      int term = -1;
      for (int k = 0; k < HeldBackArc::kTerms; ++k)
        if (w[3] == HeldBackArc::termName(k)) term = k;
      if (term < 0) throw FlowError(3009, where, "unknown held-back term '" + w[3] + "'");
      if (current->heldBack.empty() || current->heldBack.back().relatedPin != w[1] ||
          current->heldBack.back().pin != w[2])
        current->heldBack.push_back(HeldBackArc{w[1], w[2], {}});
      HeldBackTerm& t = current->heldBack.back().terms[term];
      t.worst = parseNumber(w[4], where);
      t.points = size_t(parseNumber(w[5], where));
      t.at = w.size() > 6 && w[6] == "at" ? restAfter(line, 7) : "";
    } else if (key == "target") {
      need(2);
      current->target = parseNumber(w[1], where);
    } else {
      throw FlowError(3006, where, "unknown key '" + key + "'");
    }
  }
  for (const auto& kv : a.cells)
    if (kv.second.slews.empty() || kv.second.loads.empty())
      throw FlowError(3007, path, kv.first + " has no slews or loads line");
  return a;
}

std::string IndexAxes::toText() const {
  std::string s =
      "# Index points chosen from measured interpolation error; written by `joulescale choose-grid`\n"
      "# (make choose-grid CORNER=...).  Per cell: the chosen axes (s, F), the measured grid the choice\n"
      "# was made on, and the worst bilinear interpolation error at the held-back points: the\n"
      "# design target's (worst_*) and, per arc and term of the bound max(5 %, 2 ps), the gate's (heldback).\n";
  if (spanSlewMax > 0)
    s += "span_slew " + formatDouble(spanSlewMin, 6) + " " + formatDouble(spanSlewMax, 6) + " " + spanText + "\n";
  for (const auto& kv : cells) {
    const CellAxes& c = kv.second;
    s += "\ncell " + kv.first + "\n";
    s += "slews " + joinNumbers(c.slews) + "\n";
    s += "loads " + joinNumbers(c.loads) + "\n";
    s += "candidates " + std::to_string(c.candidateSlews) + " " + std::to_string(c.candidateLoads) + "\n";
    s += "dense " + std::to_string(c.denseSlews) + " " + std::to_string(c.denseLoads) + "\n";
    s += "target " + formatDouble(c.target, 6) + "\n";
    s += "worst_delay_error " + formatDouble(c.worstDelayError, 4) + " " + c.worstDelayAt + "\n";
    s += "worst_transition_error " + formatDouble(c.worstTransitionError, 4) + " " + c.worstTransitionAt + "\n";
    if (c.denseSlews == 0) continue;
    s += "unjudged_intervals " + std::to_string(c.unjudgedSlewIntervals) + " " +
         std::to_string(c.unjudgedLoadIntervals) + "\n";
    for (const auto& a : c.heldBack)
      for (int k = 0; k < HeldBackArc::kTerms; ++k)
        s += "heldback " + a.relatedPin + " " + a.pin + " " + HeldBackArc::termName(k) + " " +
             formatDouble(a.terms[k].worst, 4) + " " + std::to_string(a.terms[k].points) +
             (a.terms[k].points ? " at " + a.terms[k].at : "") + "\n";
  }
  return s;
}

bool IndexAxes::farFromKit(const Corner& corner) {
  return corner.outsideKitVoltages() || corner.slewScale != 1.0 || corner.loadScale != 1.0;
}

namespace {

// Each value replaced by the dense grid's value it was written from (within
// 1e-6 of it): the file keeps 6 digits, and a kit point must stay the very
// number the kit's table has (the kit comparison matches points exactly).
void snapTo(std::vector<double>& axis, const std::vector<double>& dense) {
  for (double& v : axis)
    for (double d : dense)
      if (std::fabs(v - d) <= 1e-6 * std::fabs(d)) v = d;
}

}  // namespace

CharGrid IndexAxes::gridFor(const Corner& corner, const std::string& cell, const CharGrid& kitGrid) {
  if (!corner.axesFile.empty()) {
    IndexAxes a = read(corner.axesFile);
    if (const CellAxes* c = a.cell(cell)) {
      CharGrid g{c->slews, c->loads};
      if (!farFromKit(corner) || a.spanSlewMax > a.spanSlewMin) {
        const CharGrid d = dense(candidates(corner, kitGrid, a.spanSlewMin, a.spanSlewMax));
        snapTo(g.slews, d.slews);
        snapTo(g.loads, d.loads);
      }
      return g;
    }
  }
  return corner.scaleGrid(kitGrid);
}

CharGrid IndexAxes::candidates(const Corner& corner, const CharGrid& kitGrid, double spanMin, double spanMax) {
  if (!farFromKit(corner)) return CharGrid{Corner::refineAxis(kitGrid.slews, 2), Corner::refineAxis(kitGrid.loads, 2)};
  if (!(spanMin > 0 && spanMax > spanMin))
    throw FlowError(3008, corner.sourcePath, "a corner far from the kit needs a measured slew span first");
  std::vector<double> loads = kitGrid.loads;
  for (double& l : loads) l *= corner.loadScale;
  return CharGrid{geometric(spanMin, spanMax, kMaxPoints), Corner::refineAxis(loads, 2)};
}

CharGrid IndexAxes::dense(const CharGrid& c) {
  return CharGrid{Corner::refineAxis(c.slews, 2), Corner::refineAxis(c.loads, 2)};
}

}  // namespace js
