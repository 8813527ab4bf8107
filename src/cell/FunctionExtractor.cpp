// Logic function, latch and arcs from settled output levels.  Pure table
// work: the SPICE function deck has already produced level[u][v].
#include "cell/FunctionExtractor.h"

#include <algorithm>
#include <set>

#include "util/Error.h"

namespace js {

namespace {


// Widest table functionString and classify accept (2^16 vectors).
constexpr size_t kMaxInputs = 16;

bool bit(size_t v, size_t i) { return (v >> i) & 1u; }

// "A=1 B=0" for error messages.
std::string vectorText(const std::vector<std::string>& inputs, size_t v) {
  if (inputs.empty()) return "(no inputs)";
  std::string s;
  for (size_t i = 0; i < inputs.size(); ++i) {
    if (i) s += ' ';
    s += inputs[i] + "=" + (bit(v, i) ? "1" : "0");
  }
  return s;
}

// Liberty when string over all inputs except `skip`, in input order.
std::string whenText(const std::vector<std::string>& inputs, size_t v, size_t skip) {
  std::string s;
  for (size_t i = 0; i < inputs.size(); ++i) {
    if (i == skip) continue;
    if (!s.empty()) s += '&';
    s += (bit(v, i) ? "" : "!") + inputs[i];
  }
  return s;
}

PinLevels sideLevels(const std::vector<std::string>& inputs, size_t v, size_t skip) {
  PinLevels m;
  for (size_t i = 0; i < inputs.size(); ++i)
    if (i != skip) m[inputs[i]] = bit(v, i);
  return m;
}

// A product term: the inputs in `mask` must equal the bits of `val`.
struct Implicant {
  size_t val = 0;
  size_t mask = 0;
  bool covers(size_t v) const { return (v & mask) == val; }
  int literals() const { return __builtin_popcountll(mask); }
  bool operator<(const Implicant& o) const {
    return mask != o.mask ? mask < o.mask : val < o.val;
  }
};

// Quine-McCluskey prime implicants of the on-set.
std::vector<Implicant> primeImplicants(size_t n, const std::vector<size_t>& onSet) {
  const size_t full = (n >= 64) ? ~size_t{0} : ((size_t{1} << n) - 1);
  std::set<Implicant> current;
  for (size_t m : onSet) current.insert({m, full});
  std::set<Implicant> primes;
  while (!current.empty()) {
    std::set<Implicant> next;
    std::set<Implicant> merged;
    for (auto a = current.begin(); a != current.end(); ++a) {
      for (auto b = std::next(a); b != current.end(); ++b) {
        if (a->mask != b->mask) continue;
        size_t diff = a->val ^ b->val;
        if (__builtin_popcountll(diff) != 1) continue;
        next.insert({a->val & ~diff, a->mask & ~diff});
        merged.insert(*a);
        merged.insert(*b);
      }
    }
    for (const Implicant& i : current)
      if (!merged.count(i)) primes.insert(i);
    current = std::move(next);
  }
  return {primes.begin(), primes.end()};
}

// Smallest set of primes covering the on-set (fewest terms, then fewest
// literals).  Exhaustive after the essential primes when few remain, greedy
// otherwise; cells have at most a handful of inputs.
std::vector<Implicant> minimalCover(const std::vector<Implicant>& primes,
                                    const std::vector<size_t>& onSet) {
  std::vector<Implicant> chosen;
  for (size_t m : onSet) {
    const Implicant* only = nullptr;
    int count = 0;
    for (const Implicant& p : primes)
      if (p.covers(m)) { only = &p; ++count; }
    if (count == 1 && std::find_if(chosen.begin(), chosen.end(), [&](const Implicant& c) {
                        return c.val == only->val && c.mask == only->mask;
                      }) == chosen.end())
      chosen.push_back(*only);
  }
  auto uncovered = [](const std::vector<Implicant>& cover, const std::vector<size_t>& ms) {
    std::vector<size_t> out;
    for (size_t m : ms)
      if (std::none_of(cover.begin(), cover.end(), [&](const Implicant& c) { return c.covers(m); }))
        out.push_back(m);
    return out;
  };
  std::vector<size_t> left = uncovered(chosen, onSet);
  if (left.empty()) return chosen;

  std::vector<Implicant> rest;
  for (const Implicant& p : primes)
    if (std::any_of(left.begin(), left.end(), [&](size_t m) { return p.covers(m); }))
      rest.push_back(p);

  if (rest.size() <= 20) {
    for (size_t k = 1; k <= rest.size(); ++k) {
      std::vector<Implicant> best;
      int bestLits = 0;
      std::vector<bool> pick(rest.size(), false);
      std::fill(pick.begin(), pick.begin() + static_cast<long>(k), true);
      do {
        std::vector<Implicant> trial;
        int lits = 0;
        for (size_t i = 0; i < rest.size(); ++i)
          if (pick[i]) { trial.push_back(rest[i]); lits += rest[i].literals(); }
        if (uncovered(trial, left).empty() && (best.empty() || lits < bestLits)) {
          best = trial;
          bestLits = lits;
        }
      } while (std::prev_permutation(pick.begin(), pick.end()));
      if (!best.empty()) {
        chosen.insert(chosen.end(), best.begin(), best.end());
        return chosen;
      }
    }
  }
  while (!left.empty()) {
    const Implicant* best = nullptr;
    size_t bestCount = 0;
    for (const Implicant& p : rest) {
      size_t c = static_cast<size_t>(std::count_if(left.begin(), left.end(),
                                                   [&](size_t m) { return p.covers(m); }));
      if (c > bestCount) { best = &p; bestCount = c; }
    }
    chosen.push_back(*best);
    left = uncovered(chosen, left);
  }
  return chosen;
}

// level.at(out)[u][v] re-indexed to the cell's input order.
class LevelView {
public:
  LevelView(const std::vector<std::vector<int>>& table, std::vector<size_t> toSettled)
      : table_(table), toSettled_(std::move(toSettled)) {}
  int at(size_t u, size_t v) const { return table_[map(u)][map(v)]; }

private:
  size_t map(size_t cellVec) const {
    size_t s = 0;
    for (size_t i = 0; i < toSettled_.size(); ++i)
      if (bit(cellVec, i)) s |= size_t{1} << toSettled_[i];
    return s;
  }
  const std::vector<std::vector<int>>& table_;
  std::vector<size_t> toSettled_;
};

void addCombinationalArcs(CellModel& cell, const std::string& out, const std::vector<int>& truth) {
  const std::vector<std::string>& in = cell.inputs;
  const size_t n = in.size();
  for (size_t p = 0; p < n; ++p) {
    std::vector<size_t> states;  // vectors with input p low that sensitise p
    bool anyPos = false, anyNeg = false;
    for (size_t v = 0; v < truth.size(); ++v) {
      if (bit(v, p)) continue;
      int f0 = truth[v], f1 = truth[v | (size_t{1} << p)];
      if (f0 == f1) continue;
      states.push_back(v);
      (f1 ? anyPos : anyNeg) = true;
    }
    if (states.empty()) continue;  // output does not depend on p
    std::string sense = anyPos && anyNeg ? "non_unate" : anyPos ? "positive_unate" : "negative_unate";
    for (size_t v : states) {
      TimingArc arc;
      arc.pin = out;
      arc.relatedPin = in[p];
      arc.timingType = "combinational";
      arc.timingSense = sense;
      // One sensitising side state needs no condition; several get one arc each.
      arc.when = states.size() == 1 ? "" : whenText(in, v, p);
      arc.sideInputs = sideLevels(in, v, p);
      cell.arcs.push_back(std::move(arc));
    }
  }
}

void classifyLatch(CellModel& cell, const std::string& out, const LevelView& lv, size_t count) {
  const std::vector<std::string>& in = cell.inputs;
  const size_t n = in.size();
  auto fail = [&](const std::string& why) {
    throw FlowError(130, cell.name,
                    "output " + out + " holds state but is not a transparent latch: " + why);
  };
  // transparent[v]: the output after v does not depend on the vector before.
  std::vector<bool> transparent(count, true);
  for (size_t v = 0; v < count; ++v)
    for (size_t u = 1; u < count; ++u)
      if (lv.at(u, v) != lv.at(0, v)) transparent[v] = false;

  // The enable pin alone decides transparent vs hold.
  size_t en = n;
  bool activeHigh = true;
  for (size_t e = 0; e < n && en == n; ++e) {
    for (bool a : {true, false}) {
      bool ok = true;
      for (size_t v = 0; v < count && ok; ++v) ok = transparent[v] == (bit(v, e) == a);
      if (ok) { en = e; activeHigh = a; break; }
    }
  }
  if (en == n) fail("no single input selects hold vs follow");

  // The data pin is followed (or inverted) in every transparent vector.
  size_t data = n;
  bool inverted = false;
  for (size_t d = 0; d < n && data == n; ++d) {
    if (d == en) continue;
    for (bool inv : {false, true}) {
      bool ok = true;
      for (size_t v = 0; v < count && ok; ++v)
        if (transparent[v]) ok = lv.at(0, v) == (bit(v, d) != inv ? 1 : 0);
      if (ok) { data = d; inverted = inv; break; }
    }
  }
  if (data == n) fail("no data input is followed while " + in[en] + " is active");

  // While holding, the output keeps the value the transparent vector left.
  for (size_t u = 0; u < count; ++u) {
    if (!transparent[u]) continue;
    for (size_t v = 0; v < count; ++v)
      if (!transparent[v] && lv.at(u, v) != lv.at(0, u))
        fail("does not hold after " + vectorText(in, u) + " then " + vectorText(in, v));
  }

  OutputFunction fn;
  fn.pin = out;
  fn.function = inverted ? "IQ_N" : "IQ";
  LatchInfo li;
  li.dataIn = in[data];
  li.enablePin = in[en];
  li.enable = (activeHigh ? "" : "!") + in[en];
  li.enableActiveHigh = activeHigh;
  fn.latch = li;
  cell.functions.push_back(std::move(fn));

  TimingArc d;
  d.pin = out;
  d.relatedPin = in[data];
  d.timingType = "combinational";
  d.timingSense = inverted ? "negative_unate" : "positive_unate";
  d.sideInputs[in[en]] = activeHigh;
  cell.arcs.push_back(std::move(d));

  TimingArc e;
  e.pin = out;
  e.relatedPin = in[en];
  e.timingType = activeHigh ? "rising_edge" : "falling_edge";
  e.timingSense = "non_unate";
  cell.arcs.push_back(std::move(e));
}

}  // namespace

std::string FunctionExtractor::functionString(const std::vector<std::string>& inputs,
                                              const std::vector<int>& truth) {
  const size_t n = inputs.size();
  if (n > kMaxInputs)
    throw FlowError(131, "functionString", "too many inputs: " + std::to_string(n));
  if (truth.size() != (size_t{1} << n))
    throw FlowError(132, "functionString",
                    "truth table has " + std::to_string(truth.size()) + " entries for " +
                        std::to_string(n) + " inputs");
  std::vector<size_t> onSet;
  for (size_t v = 0; v < truth.size(); ++v)
    if (truth[v]) onSet.push_back(v);
  if (onSet.empty()) return "0";
  if (onSet.size() == truth.size()) return "1";

  std::vector<Implicant> cover = minimalCover(primeImplicants(n, onSet), onSet);
  std::sort(cover.begin(), cover.end());  // kit order: by input set, then polarity
  std::string s;
  for (const Implicant& c : cover) {
    if (!s.empty()) s += " | ";
    std::string term;
    for (size_t i = 0; i < n; ++i) {
      if (!bit(c.mask, i)) continue;
      if (!term.empty()) term += '&';
      term += (bit(c.val, i) ? "" : "!") + inputs[i];
    }
    s += "(" + term + ")";
  }
  return s;
}

void FunctionExtractor::classify(CellModel& cell, const SettledOutputs& settled) {
  const std::vector<std::string>& in = cell.inputs;
  const size_t n = in.size();
  if (n > kMaxInputs)
    throw FlowError(133, cell.name, "too many inputs: " + std::to_string(n));

  // Map the cell's input order onto the deck's vector bits.
  if (settled.inputs.size() != n)
    throw FlowError(134, cell.name,
                    "settled levels have " + std::to_string(settled.inputs.size()) +
                        " inputs, cell has " + std::to_string(n));
  std::vector<size_t> toSettled(n);
  for (size_t i = 0; i < n; ++i) {
    auto it = std::find(settled.inputs.begin(), settled.inputs.end(), in[i]);
    if (it == settled.inputs.end())
      throw FlowError(135, cell.name, "input " + in[i] + " missing from settled levels");
    toSettled[i] = static_cast<size_t>(it - settled.inputs.begin());
  }
  for (const std::string& o : settled.outputs)
    if (std::find(cell.outputs.begin(), cell.outputs.end(), o) == cell.outputs.end())
      throw FlowError(136, cell.name, "settled output " + o + " is not an output of the cell");

  const size_t count = size_t{1} << n;
  cell.functions.clear();
  cell.arcs.clear();
  for (const std::string& out : cell.outputs) {
    auto it = settled.level.find(out);
    if (it == settled.level.end())
      throw FlowError(137, cell.name, "no settled levels for output " + out);
    const auto& table = it->second;
    bool sizeOk = table.size() == count;
    for (const auto& row : table) sizeOk = sizeOk && row.size() == count;
    if (!sizeOk)
      throw FlowError(138, cell.name,
                      "levels of " + out + " are not " + std::to_string(count) + "x" +
                          std::to_string(count));
    LevelView lv(table, toSettled);
    for (size_t u = 0; u < count; ++u)
      for (size_t v = 0; v < count; ++v) {
        int x = lv.at(u, v);
        if (x != 0 && x != 1)
          throw FlowError(139, cell.name,
                          "output " + out + " is not a logic level (" + std::to_string(x) +
                              ") after " + vectorText(in, u) + " then " + vectorText(in, v));
      }

    bool combinational = true;
    for (size_t v = 0; v < count && combinational; ++v)
      for (size_t u = 1; u < count && combinational; ++u)
        combinational = lv.at(u, v) == lv.at(0, v);

    if (!combinational) {
      classifyLatch(cell, out, lv, count);
      continue;
    }
    OutputFunction fn;
    fn.pin = out;
    fn.truth.resize(count);
    for (size_t v = 0; v < count; ++v) fn.truth[v] = lv.at(0, v);
    fn.function = functionString(in, fn.truth);
    addCombinationalArcs(cell, out, fn.truth);
    cell.functions.push_back(std::move(fn));
  }
}

}  // namespace js
