#include "verify/HeldBackGate.h"

#include <cmath>
#include <limits>
#include <map>

#include "cell/CellName.h"
#include "util/FileUtil.h"

namespace js {

namespace {

std::string shown(int term, double worst) {
  return HeldBackArc::relativeTerm(term) ? formatNumber("%+.2f %%", 100 * worst)
                                         : formatNumber("%+.2f ps", 1e12 * worst);
}

ReportFigure termFigure(int term, double worstMagnitude, const ErrorBound& bound) {
  const bool relative = HeldBackArc::relativeTerm(term);
  return ReportFigure{HeldBackGate::gateIds()[size_t(term)], relative ? 100 * worstMagnitude : 1e12 * worstMagnitude,
                      relative ? "%" : "ps", "<=", relative ? 100 * bound.relative : 1e12 * bound.absolute, true};
}

std::string whyNotJudged(const CellAxes* r) {
  if (!r) return "no dense grid measured at this corner (its corner file names no axes record for the cell)";
  if (r->denseSlews == 0 || r->denseLoads == 0) return "no dense grid measured (the axes record says `dense 0 0`)";
  if (r->heldBack.empty()) return "no held-back record per arc in the axes file";
  return std::to_string(r->unjudgedSlewIntervals) + " slew and " + std::to_string(r->unjudgedLoadIntervals) +
         " load intervals lie between neighbouring dense points: no held-back point inside";
}

int termOfGate(const std::string& gate) {
  for (int k = 0; k < HeldBackArc::kTerms; ++k)
    if (HeldBackGate::gateIds()[size_t(k)] == gate) return k;
  return -1;
}

}  // namespace

const std::vector<std::string>& HeldBackGate::gateIds() {
  static const std::vector<std::string> ids = {"heldback-worst-delay-error", "heldback-worst-delay-abs-error",
                                               "heldback-worst-transition-error",
                                               "heldback-worst-transition-abs-error", "heldback-unjudged-cells"};
  return ids;
}

std::string HeldBackVerdict::markdown() const {
  return ReportFigure::linesWithSources(figures, worstRows) + leftOutLines;
}

HeldBackVerdict HeldBackGate::judge(const std::vector<HeldBackEntry>& entries, const LeftOutList& leftOut,
                                    const ErrorBound& bound) {
  const LeftOutList ours = leftOut.forGates(gateIds());
  HeldBackVerdict v;
  struct Term {
    double worst = 0;   // magnitude
    size_t points = 0;
    std::string row;
  } terms[HeldBackArc::kTerms];
  size_t unjudged = 0, judgedCells = 0;
  // A left-out item's figure on its own gate: the worst over the arcs it covers.
  struct ItemFigure {
    const LeftOutItem* item;
    double worst = 0;        // a term's gate: the worst magnitude; heldback-unjudged-cells: cells not judged
    bool measured = false;
  };
  std::vector<ItemFigure> items;
  auto itemFigure = [&](const LeftOutItem* item) -> ItemFigure& {
    for (auto& f : items)
      if (f.item == item) return f;
    items.push_back(ItemFigure{item});
    return items.back();
  };
  for (const auto& e : entries) {
    const LeftOutItem* cellOut = ours.cell(e.corner, e.cell);
    const std::string name = LeftOutList::cornerId(e.corner) + " " + shortCellName(e.cell);
    if (!e.record || !e.record->judged()) {
      if (cellOut) {
        ItemFigure& f = itemFigure(cellOut);
        if (termOfGate(cellOut->gate) < 0) f.worst += 1, f.measured = true;
        continue;
      }
      ++unjudged;
      v.misses.push_back(name + ": not judged between its index points: " + whyNotJudged(e.record));
      continue;
    }
    ++judgedCells;
    if (cellOut && termOfGate(cellOut->gate) < 0) itemFigure(cellOut).measured = true;   // judged now: 0 more
    for (const auto& arc : e.record->heldBack) {
      const LeftOutItem* item = ours.arc(e.corner, e.cell, arc.relatedPin, arc.pin);
      if (!item && cellOut && termOfGate(cellOut->gate) >= 0) item = cellOut;
      if (item) {
        ItemFigure& f = itemFigure(item);
        const int k = termOfGate(item->gate);
        if (k >= 0 && arc.terms[k].points) {
          f.worst = std::max(f.worst, std::fabs(arc.terms[k].worst));
          f.measured = true;
        }
        continue;
      }
      for (int k = 0; k < HeldBackArc::kTerms; ++k) {
        const HeldBackTerm& t = arc.terms[k];
        if (!t.points) continue;
        Term& g = terms[k];
        g.points += t.points;
        const std::string row = name + " `" + arc.label() + "` " + shown(k, t.worst) + " (" + t.at + ")";
        // Strictly larger: of equal values the first row is named.
        if (std::fabs(t.worst) > g.worst || g.row.empty()) g.worst = std::fabs(t.worst), g.row = row;
        if (std::fabs(t.worst) > (HeldBackArc::relativeTerm(k) ? bound.relative : bound.absolute))
          v.misses.push_back(row + ": past the bound max(5 %, 2 ps)");
      }
    }
  }
  // Nothing judged is no pass: NaN prints a gate line no check reads as met.
  const double nothing = std::numeric_limits<double>::quiet_NaN();
  for (int k = 0; k < HeldBackArc::kTerms; ++k) {
    ReportFigure f = termFigure(k, judgedCells ? terms[k].worst : nothing, bound);
    if (judgedCells && !terms[k].points) {
      v.leftOutLines += "- `" + f.id + "`: no held-back point judged on this term of the bound\n";
      continue;
    }
    v.figures.push_back(f);
    v.worstRows.push_back(terms[k].row);
  }
  if (!judgedCells) v.misses.push_back("no cell at any corner is judged between its index points");
  v.figures.push_back(ReportFigure{gateIds().back(), double(unjudged), "cells", "<=", 0, true});
  v.worstRows.push_back("");
  for (const auto& f : items) {
    const int k = termOfGate(f.item->gate);
    if (k < 0 && f.measured) {
      v.leftOutLines += ReportFigure{gateIds().back(), f.worst, "cells", "<=", 0, true}.leftOutLine(f.item->text());
      continue;
    }
    if (k < 0 || !f.measured) {
      // Not judged (or its gate's term has no point): nothing to compare yet.
      v.leftOutLines += ReportFigure::notCheckedLine(f.item->text(), f.item->gate);
      continue;
    }
    v.leftOutLines += termFigure(k, f.worst, bound).leftOutLine(f.item->text());
  }
  return v;
}

}  // namespace js
