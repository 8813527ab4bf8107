// Index points chosen per cell at one corner from measured interpolation
// error (`joulescale choose-grid`, corners/<corner>.axes).  The corner file
// names the file (`axes = ...`); the flow then measures each listed cell on
// its chosen axes instead of the kit grid.  The file also records how the
// choice was made: the dense measured axes, the held-back error, and for a
// corner far from every kit point the slew span the axes were built over.
#pragma once
#include <map>
#include <string>
#include <vector>

#include "corner/CharGrid.h"
#include "util/ErrorBound.h"

namespace js {

struct Corner;

// The worst held-back error of one arc (both edges, every table) on one term
// of the requirements' bound (ErrorBound): relative where the measured value
// is at or above the crossover (40 ps), absolute below.
struct HeldBackTerm {
  double worst = 0;     // signed, interpolated - measured: a fraction (relative) or s (absolute)
  size_t points = 0;    // held-back points judged on this term
  std::string at;       // "cell_fall at slew 1.067e-05 s load 5e-16 F"
};

struct HeldBackArc {
  enum Term { DelayRelative, DelayAbsolute, TransitionRelative, TransitionAbsolute, kTerms };
  std::string relatedPin, pin;
  HeldBackTerm terms[kTerms];
  // delay_relative, delay_absolute, transition_relative, transition_absolute
  static const char* termName(int term);
  static bool relativeTerm(int term) { return term == DelayRelative || term == TransitionRelative; }
  size_t points() const;
  // Every judged point within the bound, and at least one judged.
  bool within(const ErrorBound& bound) const;
  std::string label() const { return relatedPin + "->" + pin; }
};

struct CellAxes {
  std::vector<double> slews, loads;            // chosen, SI
  size_t denseSlews = 0, denseLoads = 0;       // the measured grid the choice was made on
  size_t candidateSlews = 0, candidateLoads = 0;
  double worstDelayError = 0;                  // signed, over held-back points with |delay| > 10 ps
  double worstTransitionError = 0;             // signed, over every held-back point
  std::string worstDelayAt, worstTransitionAt; // "cell_rise A->X at slew .. load .."
  double target = 0.02;
  // The accuracy gate over the held-back points (issue 56): per arc, and the
  // intervals of the chosen axes with no held-back dense point inside (an
  // interval between two neighbouring dense points is not judged).
  std::vector<HeldBackArc> heldBack;
  size_t unjudgedSlewIntervals = 0, unjudgedLoadIntervals = 0;
  // Measured on a dense grid, with a record per arc and no unjudged interval.
  bool judged() const;
};

struct IndexAxes {
  std::string path;
  // Far from every kit point: the slew axis spans the fastest..slowest output
  // transition the span cells produce at the corner (both edges); 0 = kit axes.
  double spanSlewMin = 0, spanSlewMax = 0;
  std::string spanText;                        // how the span was measured
  std::map<std::string, CellAxes> cells;

  const CellAxes* cell(const std::string& name) const;
  // FlowError 3000 (unreadable), 3001 (syntax) naming file:line.
  static IndexAxes read(const std::string& path);
  static IndexAxes parse(const std::string& text, const std::string& path);
  std::string toText() const;

  // The grid the flow measures a cell on at this corner: the chosen axes when
  // the corner names an axes file listing the cell, else the kit grid with
  // the corner's scale and refine (Corner::scaleGrid).
  static CharGrid gridFor(const Corner& corner, const std::string& cell, const CharGrid& kitGrid);
  // True when the corner is far from every kit point (supply outside the kit's
  // range, or a scaled kit grid): its axes are built from a measured span.
  static bool farFromKit(const Corner& corner);
  // The 13-point starting grid and the dense grid of the choice.  Near the
  // kit: kit points with one point between each pair (13 of the kit's 7),
  // dense: three between.  Far: 13 geometric slews over the span (loads: the
  // kit's, one between each pair), dense: one more between each pair.
  static CharGrid candidates(const Corner& corner, const CharGrid& kitGrid, double spanMin, double spanMax);
  static CharGrid dense(const CharGrid& candidates);
  static constexpr size_t kMaxPoints = 13;
};

}  // namespace js
