#include "corner/LeftOut.h"

#include "cell/CellName.h"
#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/SourceTree.h"

namespace js {

std::string vtRegion(double vdd) {
  if (vdd < 0.5) return "below-0p5v";
  if (vdd <= 1.0) return "0p5-1p0v";
  return "above-1p0v";
}

const std::vector<std::string>& vtRegions() {
  static const std::vector<std::string> regions = {"below-0p5v", "0p5-1p0v", "above-1p0v"};
  return regions;
}

std::string LeftOutItem::text() const {
  std::string s = product;
  for (const std::string* part : {&corner, &cell, &relatedPin, &pin, &region})
    if (!part->empty()) s += " " + (part == &cell ? shortCellName(*part) : *part);
  return s;
}

std::string LeftOutItem::describe() const { return text() + " (" + gate + " " + measured + ", " + where + ")"; }

std::string LeftOutItem::reportLine(const std::string& what) const {
  return "- `" + text() + "` (`" + gate + "`, " + measured + " when listed, " + where + "): " + what + "\n";
}

namespace {

// "| `a b` | `gate` | 7.00 % | ..." -> its cells, trimmed.
std::vector<std::string> tableCells(const std::string& line) {
  std::vector<std::string> cells;
  for (const auto& c : split(line, '|')) cells.push_back(trim(c));
  if (!cells.empty() && cells.front().empty()) cells.erase(cells.begin());
  if (!cells.empty() && cells.back().empty()) cells.pop_back();
  return cells;
}

// `text` -> text; "" when the cell is not one backquoted word group.
std::string backquoted(const std::string& cell) {
  if (cell.size() < 3 || cell.front() != '`' || cell.back() != '`') return "";
  std::string in = cell.substr(1, cell.size() - 2);
  return in.find('`') == std::string::npos ? in : "";
}

LeftOutItem parseItem(const std::string& itemText, const std::string& where) {
  std::vector<std::string> t = splitWhitespace(itemText);
  LeftOutItem item;
  item.where = where;
  if (t.empty()) throw FlowError(3606, where, "empty item");
  item.product = t[0];
  if (item.product == "liberty") {
    if (t.size() != 2 && t.size() != 3 && t.size() != 5)
      throw FlowError(3603, where,
                      "`liberty` takes CORNER, CORNER CELL or CORNER CELL RELATED PIN, got '" + itemText + "'");
    item.corner = t[1];
    if (t.size() >= 3) item.cell = fullCellName(t[2]);
    if (t.size() == 5) item.relatedPin = t[3], item.pin = t[4];
  } else if (item.product == "vt-model") {
    if (t.size() != 3) throw FlowError(3607, where, "`vt-model` takes CELL REGION, got '" + itemText + "'");
    item.cell = fullCellName(t[1]);
    item.region = t[2];
    bool known = false;
    for (const auto& r : vtRegions()) known = known || r == item.region;
    if (!known) throw FlowError(3604, where, "no V/T region '" + item.region + "' (below-0p5v, 0p5-1p0v, above-1p0v)");
  } else if (item.product == "pocv") {
    if (t.size() != 2) throw FlowError(3608, where, "`pocv` takes CORNER, got '" + itemText + "'");
    item.corner = t[1];
  } else {
    throw FlowError(3602, where, "unknown product '" + item.product + "' (liberty, vt-model, pocv)");
  }
  return item;
}

}  // namespace

LeftOutList LeftOutList::parse(const std::string& markdown, const std::string& path) {
  LeftOutList list;
  bool inSection = false, headerSeen = false;
  std::vector<std::string> lines = split(markdown, '\n');
  for (size_t i = 0; i < lines.size(); ++i) {
    const std::string l = trim(lines[i]);
    if (l.rfind("## ", 0) == 0) {
      inSection = trim(l.substr(3)) == "Left out";
      continue;
    }
    if (!inSection || l.empty() || l[0] != '|') continue;
    std::string where = path + ":" + std::to_string(i + 1);
    std::vector<std::string> cells = tableCells(l);
    if (!headerSeen) {   // the header row, then its |---| rule
      if (cells.size() < 3 || cells[0] != "item" || cells[1] != "gate" || cells[2] != "measured")
        throw FlowError(3605, where, "the Left out table starts with | item | gate | measured | ...");
      headerSeen = true;
      continue;
    }
    if (l.rfind("|---", 0) == 0 || l.rfind("| ---", 0) == 0) continue;
    if (cells.size() < 3) throw FlowError(3601, where, "a row needs an item, a gate and a measured error");
    std::string itemText = backquoted(cells[0]), gate = backquoted(cells[1]);
    if (itemText.empty()) throw FlowError(3615, where, "the item is not in backquotes: " + cells[0]);
    if (gate.empty()) throw FlowError(3616, where, "the gate is not a backquoted figure id: " + cells[1]);
    if (cells[2].empty() || cells[2] == "-") throw FlowError(3617, where, "no measured error");
    LeftOutItem item = parseItem(itemText, where);
    item.gate = gate;
    item.measured = cells[2];
    list.items_.push_back(item);
  }
  return list;
}

LeftOutList LeftOutList::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(3600, path, "cannot read the list of what is left out");
  return parse(text, reportPath(path));
}

std::string LeftOutList::defaultPath() { return sourceTreeDir() + "/reports/unmet.md"; }

std::string LeftOutList::cornerId(const Corner& corner) {
  return corner.netlist == "kit" ? corner.name : corner.name + "@" + corner.netlist;
}

LeftOutList LeftOutList::forGates(const std::vector<std::string>& gates) const {
  LeftOutList out;
  for (const auto& it : items_)
    for (const auto& g : gates)
      if (it.gate == g) {
        out.items_.push_back(it);
        break;
      }
  return out;
}

const LeftOutItem* LeftOutList::cell(const Corner& corner, const std::string& cell) const {
  const std::string id = cornerId(corner), full = fullCellName(cell);
  for (const auto& it : items_)
    if (it.product == "liberty" && it.corner == id && it.relatedPin.empty() && (it.cell.empty() || it.cell == full))
      return &it;
  return nullptr;
}

const LeftOutItem* LeftOutList::arc(const Corner& corner, const std::string& cell, const std::string& relatedPin,
                                    const std::string& pin) const {
  const std::string id = cornerId(corner), full = fullCellName(cell);
  for (const auto& it : items_)
    if (it.product == "liberty" && it.corner == id && it.cell == full && it.relatedPin == relatedPin && it.pin == pin)
      return &it;
  return nullptr;
}

const LeftOutItem* LeftOutList::vtModel(const std::string& cell, double vdd) const {
  return vtModelRegion(cell, vtRegion(vdd));
}

const LeftOutItem* LeftOutList::vtModelRegion(const std::string& cell, const std::string& region) const {
  const std::string full = fullCellName(cell);
  for (const auto& it : items_)
    if (it.product == "vt-model" && it.cell == full && it.region == region) return &it;
  return nullptr;
}

std::vector<LeftOutItem> LeftOutList::pocv(const Corner& corner) const {
  const std::string id = cornerId(corner);
  std::vector<LeftOutItem> rows;
  for (const auto& it : items_)
    if (it.product == "pocv" && it.corner == id) rows.push_back(it);
  return rows;
}

}  // namespace js
