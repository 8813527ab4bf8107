#include "sdf/SdfReader.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <memory>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


// An S-expression: an atom or a list.
struct Node {
  std::string atom;
  bool list = false;
  std::vector<Node> items;
  int line = 0;
};

class Parser {
public:
  Parser(const std::string& s, const std::string& file) : s_(s), file_(file) {}
  Node parse() {
    skip();
    Node n = item();
    skip();
    if (i_ < s_.size()) fail("text after the DELAYFILE");
    return n;
  }

private:
  [[noreturn]] void fail(const std::string& what) const {
    throw FlowError(2046, file_ + ":" + std::to_string(line_), what);
  }
  void skip() {
    for (;;) {
      while (i_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[i_]))) line_ += s_[i_++] == '\n';
      if (s_.compare(i_, 2, "//") == 0) {
        while (i_ < s_.size() && s_[i_] != '\n') ++i_;
        continue;
      }
      return;
    }
  }
  Node item() {
    skip();
    if (i_ >= s_.size()) fail("unexpected end of file");
    Node n;
    n.line = line_;
    if (s_[i_] == '(') {
      ++i_;
      n.list = true;
      for (;;) {
        skip();
        if (i_ >= s_.size()) fail("unclosed '('");
        if (s_[i_] == ')') {
          ++i_;
          return n;
        }
        n.items.push_back(item());
      }
    }
    if (s_[i_] == ')') fail("unexpected ')'");
    if (s_[i_] == '"') {
      size_t e = s_.find('"', i_ + 1);
      if (e == std::string::npos) fail("unterminated string");
      n.atom = s_.substr(i_ + 1, e - i_ - 1);
      i_ = e + 1;
      return n;
    }
    size_t st = i_;
    while (i_ < s_.size() && !std::isspace(static_cast<unsigned char>(s_[i_])) && s_[i_] != '(' && s_[i_] != ')') {
      if (s_[i_] == '\\' && i_ + 1 < s_.size()) ++i_;   // escaped character
      ++i_;
    }
    n.atom = s_.substr(st, i_ - st);
    return n;
  }

  const std::string& s_;
  std::string file_;
  size_t i_ = 0;
  int line_ = 1;
};

std::string head(const Node& n) { return n.list && !n.items.empty() && !n.items[0].list ? n.items[0].atom : ""; }

std::string unescape(const std::string& s) {
  std::string out;
  for (size_t i = 0; i < s.size(); ++i) {
    if (s[i] == '\\' && i + 1 < s.size()) ++i;
    out += s[i];
  }
  return out;
}

// "(0.1::0.2)", "(0.1:0.15:0.2)", "(0.1)" or "()".
SdfTriple triple(const Node& n, const std::string& where) {
  SdfTriple t;
  if (!n.list) throw FlowError(2047, where, "expected a value in parentheses");
  if (n.items.empty()) return t;
  std::string text;
  for (const auto& i : n.items) text += i.atom;
  auto parts = split(text, ':');
  auto num = [&](const std::string& p, double& v) {
    if (p.empty()) return false;
    char* end = nullptr;
    v = std::strtod(p.c_str(), &end);
    if (*end) throw FlowError(2048, where, "not a number: " + p);
    return true;
  };
  t.present = true;
  if (parts.size() == 1) {
    num(parts[0], t.min);
    t.typ = t.max = t.min;
  } else if (parts.size() == 3) {
    bool a = num(parts[0], t.min), b = num(parts[1], t.typ), c = num(parts[2], t.max);
    if (!a) t.min = b ? t.typ : t.max;
    if (!c) t.max = b ? t.typ : t.min;
    if (!b) t.typ = t.max;
  } else {
    throw FlowError(2049, where, "bad triple " + text);
  }
  return t;
}

// "A" or "(posedge A)" -> port and edge.
void port(const Node& n, std::string& name, std::string& edge) {
  if (n.list && n.items.size() == 2) {
    edge = n.items[0].atom;
    name = unescape(n.items[1].atom);
  } else {
    edge.clear();
    name = unescape(n.atom);
  }
}

void walkCell(const Node& cell, SdfFile& out, const std::string& file) {
  std::string instance;
  for (const auto& part : cell.items)
    if (head(part) == "INSTANCE") instance = part.items.size() > 1 ? unescape(part.items[1].atom) : "";
  for (const auto& part : cell.items) {
    std::string h = head(part);
    if (h != "DELAY" && h != "TIMINGCHECK") continue;
    std::vector<const Node*> groups;
    if (h == "DELAY") {
      for (const auto& g : part.items)
        if (head(g) == "ABSOLUTE" || head(g) == "INCREMENT") groups.push_back(&g);
    } else {
      groups.push_back(&part);
    }
    for (const Node* g : groups)
      for (const auto& e0 : g->items) {
        if (!e0.list) continue;
        const Node* e = &e0;
        std::string where = file + ":" + std::to_string(e->line);
        std::string k = head(*e);
        if (k == "COND" && e->items.size() >= 3) {
          e = &e->items.back();
          k = head(*e);
        }
        if (k == "INTERCONNECT") {
          ++out.interconnects;
          for (size_t i = 3; i < e->items.size(); ++i) {
            SdfTriple t = triple(e->items[i], where);
            if (t.present) out.maxInterconnect = std::max({out.maxInterconnect, std::fabs(t.min), std::fabs(t.max)});
          }
          continue;
        }
        if (e->items.size() < 3) continue;
        SdfEntry en;
        en.instance = instance;
        en.kind = k;
        std::string edge;
        if (k == "IOPATH") {
          port(e->items[1], en.from, en.fromEdge);
          port(e->items[2], en.to, edge);
          for (size_t i = 3; i < e->items.size(); ++i) en.values.push_back(triple(e->items[i], where));
        } else if (k == "WIDTH" || k == "PERIOD") {
          port(e->items[1], en.from, edge);
          en.from = edge + " " + en.from;
          en.values.push_back(triple(e->items[2], where));
        } else {
          std::string e1, e2;
          port(e->items[1], en.from, e1);
          port(e->items[2], en.to, e2);
          en.from = e1 + " " + en.from;
          en.to = e2 + " " + en.to;
          for (size_t i = 3; i < e->items.size(); ++i) en.values.push_back(triple(e->items[i], where));
        }
        out.entries.push_back(en);
      }
  }
}

}  // namespace

const SdfEntry* SdfFile::find(const std::string& key) const {
  for (const auto& e : entries)
    if (e.key() == key) return &e;
  return nullptr;
}

SdfFile SdfReader::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(2045, path, "cannot read SDF file");
  return parse(text, path);
}

SdfFile SdfReader::parse(const std::string& text, const std::string& file) {
  Node root = Parser(text, file).parse();
  if (head(root) != "DELAYFILE") throw FlowError(2050, file, "not an SDF DELAYFILE");
  SdfFile out;
  for (const auto& n : root.items) {
    std::string h = head(n);
    if (h == "DESIGN" && n.items.size() > 1) out.design = n.items[1].atom;
    else if (h == "TIMESCALE" && n.items.size() > 1) out.timescale = n.items[1].atom;
    else if (h == "CELL") walkCell(n, out, file);
  }
  return out;
}

}  // namespace js
