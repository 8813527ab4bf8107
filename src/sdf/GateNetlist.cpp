#include "sdf/GateNetlist.h"

#include <cctype>
#include <cstdlib>
#include <functional>
#include <set>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {


struct Tok {
  std::string text;
  int line = 0;
  bool ident = false;
};

std::vector<Tok> tokenize(const std::string& s, const std::string& file) {
  std::vector<Tok> out;
  int line = 1;
  size_t i = 0;
  while (i < s.size()) {
    char c = s[i];
    if (c == '\n') { ++line; ++i; continue; }
    if (std::isspace(static_cast<unsigned char>(c))) { ++i; continue; }
    if (s.compare(i, 2, "//") == 0) { while (i < s.size() && s[i] != '\n') ++i; continue; }
    if (s.compare(i, 2, "/*") == 0 || s.compare(i, 2, "(*") == 0) {
      std::string end = s[i] == '/' ? "*/" : "*)";
      size_t e = s.find(end, i + 2);
      if (e == std::string::npos) throw FlowError(2033, file + ":" + std::to_string(line), "unterminated comment");
      for (size_t k = i; k < e; ++k) line += s[k] == '\n';
      i = e + 2;
      continue;
    }
    if (c == '`') {   // compiler directives (`timescale...): the rest of the line
      while (i < s.size() && s[i] != '\n') ++i;
      continue;
    }
    if (c == '\\') {   // escaped identifier, up to white space
      size_t st = ++i;
      while (i < s.size() && !std::isspace(static_cast<unsigned char>(s[i]))) ++i;
      out.push_back({s.substr(st, i - st), line, true});
      continue;
    }
    if (std::isalpha(static_cast<unsigned char>(c)) || c == '_' || c == '$') {
      size_t st = i;
      while (i < s.size() && (std::isalnum(static_cast<unsigned char>(s[i])) || s[i] == '_' || s[i] == '$')) ++i;
      out.push_back({s.substr(st, i - st), line, true});
      continue;
    }
    if (std::isdigit(static_cast<unsigned char>(c))) {   // 12, 1'h0, 4'b0101
      size_t st = i;
      while (i < s.size() && std::isdigit(static_cast<unsigned char>(s[i]))) ++i;
      if (i < s.size() && s[i] == '\'') {
        ++i;
        while (i < s.size() && (std::isalnum(static_cast<unsigned char>(s[i])) || s[i] == '_')) ++i;
      }
      out.push_back({s.substr(st, i - st), line, false});
      continue;
    }
    out.push_back({std::string(1, c), line, false});
    ++i;
  }
  return out;
}

// "4'b01x1" / "1'h0" -> bits msb first as nets "1'b0"/"1'b1".
std::vector<std::string> constantBits(const std::string& t, const std::string& where) {
  size_t q = t.find('\'');
  if (q == std::string::npos) throw FlowError(2034, where, "bare number '" + t + "' as a net");
  int width = std::atoi(t.substr(0, q).c_str());
  char base = char(std::tolower(static_cast<unsigned char>(t[q + 1])));
  std::string digits = t.substr(q + 2);
  unsigned long long v = 0;
  int radix = base == 'b' ? 2 : base == 'h' ? 16 : base == 'd' ? 10 : base == 'o' ? 8 : 0;
  if (!radix || width <= 0 || width > 64) throw FlowError(2035, where, "constant '" + t + "' not supported");
  for (char d : digits) {
    if (d == '_') continue;
    int x = std::isdigit(static_cast<unsigned char>(d)) ? d - '0' : std::tolower(static_cast<unsigned char>(d)) - 'a' + 10;
    if (x < 0 || x >= radix) throw FlowError(2036, where, "constant '" + t + "' has x/z or a bad digit");
    v = v * unsigned(radix) + unsigned(x);
  }
  std::vector<std::string> bits;
  for (int b = width - 1; b >= 0; --b) bits.push_back(((v >> b) & 1) ? "1'b1" : "1'b0");
  return bits;
}

class Parser {
public:
  Parser(const std::string& text, const std::string& file) : t_(tokenize(text, file)), file_(file) {}

  std::vector<GatePort> ports;

  void parse(std::string& top, std::vector<std::string>& inputs, std::vector<std::string>& outputs,
             std::vector<GateInstance>& instances, std::vector<std::pair<std::string, std::string>>& assigns) {
    expect("module");
    top = ident();
    if (peek("(")) {   // port list: names only (ANSI headers are not Yosys output)
      next();
      while (!peek(")")) {
        next();
      }
      next();
    }
    expect(";");
    while (!peek("endmodule")) {
      if (at_ >= t_.size()) fail("missing endmodule");
      std::string w = t_[at_].text;
      if (w == "input" || w == "output" || w == "wire" || w == "inout") {
        next();
        if (w == "inout") failSubset("inout ports");
        declaration(w, inputs, outputs);
      } else if (w == "assign") {
        next();
        auto lhs = bits();
        expect("=");
        auto rhs = bits();
        expect(";");
        if (lhs.size() != rhs.size()) fail("assign of " + std::to_string(rhs.size()) + " bits to " + std::to_string(lhs.size()));
        for (size_t k = 0; k < lhs.size(); ++k) assigns.push_back({lhs[k], rhs[k]});
      } else if (w == "reg" || w == "always" || w == "initial" || w == "module") {
        failSubset("'" + w + "' in a gate-level netlist");
      } else {
        instances.push_back(instance());
      }
    }
    next();
    if (at_ < t_.size()) failSubset("more than one module");
  }

private:
  bool peek(const std::string& s) const { return at_ < t_.size() && t_[at_].text == s && !(t_[at_].ident && s == "("); }
  const Tok& next() {
    if (at_ >= t_.size()) fail("unexpected end of file");
    return t_[at_++];
  }
  void expect(const std::string& s) {
    if (at_ >= t_.size() || t_[at_].text != s) fail("expected '" + s + "'");
    ++at_;
  }
  std::string ident() {
    if (at_ >= t_.size() || !t_[at_].ident) fail("expected a name");
    return t_[at_++].text;
  }
  std::string where() const {
    return file_ + ":" + std::to_string(at_ < t_.size() ? t_[at_].line : (t_.empty() ? 0 : t_.back().line));
  }
  [[noreturn]] void fail(const std::string& what) const {
    std::string near = at_ < t_.size() ? " near '" + t_[at_].text + "'" : "";
    throw FlowError(2031, where(), what + near);
  }
  [[noreturn]] void failSubset(const std::string& what) const { throw FlowError(2032, where(), what); }

  int number() {
    const Tok& k = next();
    if (k.text.empty() || !std::isdigit(static_cast<unsigned char>(k.text[0]))) fail("expected a number");
    return std::atoi(k.text.c_str());
  }

  void declaration(const std::string& kind, std::vector<std::string>& inputs, std::vector<std::string>& outputs) {
    int msb = -1, lsb = -1;
    if (peek("[")) {
      next();
      msb = number();
      expect(":");
      lsb = number();
      expect("]");
    }
    for (;;) {
      std::string n = ident();
      std::vector<std::string> b;
      if (msb < 0) b.push_back(n);
      else {
        int step = msb >= lsb ? -1 : 1;
        for (int k = msb;; k += step) {
          b.push_back(n + "[" + std::to_string(k) + "]");
          if (k == lsb) break;
        }
      }
      widths_[n] = msb < 0 ? std::vector<std::string>{n} : b;
      if (kind != "wire") ports.push_back({n, kind == "input", msb, lsb});
      if (kind == "input") inputs.insert(inputs.end(), b.begin(), b.end());
      if (kind == "output") outputs.insert(outputs.end(), b.begin(), b.end());
      if (peek(",")) { next(); continue; }
      expect(";");
      return;
    }
  }

  // A net expression: name, name[k], name[a:b], constant, {a, b, ...}; bits msb first.
  std::vector<std::string> bits() {
    if (peek("{")) {
      next();
      std::vector<std::string> out;
      for (;;) {
        auto b = bits();
        out.insert(out.end(), b.begin(), b.end());
        if (peek(",")) { next(); continue; }
        expect("}");
        return out;
      }
    }
    if (at_ < t_.size() && !t_[at_].ident) {
      std::string c = next().text;
      return constantBits(c, where());
    }
    std::string n = ident();
    if (peek("[")) {
      next();
      int a = number();
      if (peek(":")) {
        next();
        int b = number();
        expect("]");
        std::vector<std::string> out;
        int step = a >= b ? -1 : 1;
        for (int k = a;; k += step) {
          out.push_back(n + "[" + std::to_string(k) + "]");
          if (k == b) break;
        }
        return out;
      }
      expect("]");
      return {n + "[" + std::to_string(a) + "]"};
    }
    auto it = widths_.find(n);
    if (it != widths_.end()) return it->second;
    return {n};   // undeclared scalar: implicit wire
  }

  GateInstance instance() {
    GateInstance g;
    g.cell = ident();
    if (peek("#")) failSubset("parameters on instance of " + g.cell);
    g.name = ident();
    expect("(");
    while (!peek(")")) {
      expect(".");
      std::string pin = ident();
      expect("(");
      std::vector<std::string> b;
      if (!peek(")")) b = bits();
      expect(")");
      if (b.size() > 1) failSubset("vector connection on " + g.name + "." + pin);
      if (!b.empty()) g.pins.push_back({pin, b[0]});
      if (peek(",")) next();
    }
    expect(")");
    expect(";");
    return g;
  }

  std::vector<Tok> t_;
  std::string file_;
  size_t at_ = 0;
  std::map<std::string, std::vector<std::string>> widths_;
};

}  // namespace

std::string GateInstance::net(const std::string& pin) const {
  for (const auto& p : pins)
    if (p.first == pin) return p.second;
  return "";
}

GateNetlist GateNetlist::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(2030, path, "cannot read netlist");
  return parse(text, path);
}

GateNetlist GateNetlist::parse(const std::string& text, const std::string& file) {
  GateNetlist n;
  std::vector<std::pair<std::string, std::string>> assigns;
  Parser parser(text, file);
  parser.parse(n.top_, n.inputs_, n.outputs_, n.instances_, assigns);
  n.ports_ = parser.ports;
  // Union of assigned bits; a port bit (or a constant) names the set.
  std::map<std::string, std::string> parent;
  std::function<std::string(const std::string&)> find = [&](const std::string& x) -> std::string {
    auto it = parent.find(x);
    if (it == parent.end() || it->second == x) return x;
    std::string r = find(it->second);
    parent[x] = r;
    return r;
  };
  std::set<std::string> ports(n.inputs_.begin(), n.inputs_.end());
  ports.insert(n.outputs_.begin(), n.outputs_.end());
  auto rank = [&](const std::string& x) { return isConstant(x) ? 3 : std::count(n.inputs_.begin(), n.inputs_.end(), x) ? 2 : ports.count(x) ? 1 : 0; };
  for (const auto& [a, b] : assigns) {
    std::string ra = find(a), rb = find(b);
    if (ra == rb) continue;
    if (isConstant(ra) && isConstant(rb)) throw FlowError(2037, file, "assign ties 1'b0 to 1'b1");
    if (rank(ra) >= rank(rb)) parent[rb] = ra;
    else parent[ra] = rb;
  }
  for (const auto& kv : parent) n.alias_[kv.first] = find(kv.first);
  for (auto& g : n.instances_)
    for (auto& p : g.pins) p.second = n.canonical(p.second);
  for (auto& b : n.inputs_) b = n.canonical(b);
  for (auto& b : n.outputs_) b = n.canonical(b);
  return n;
}

std::string GateNetlist::canonical(const std::string& bit) const {
  auto it = alias_.find(bit);
  return it == alias_.end() ? bit : it->second;
}

const GateInstance* GateNetlist::instance(const std::string& name) const {
  for (const auto& g : instances_)
    if (g.name == name) return &g;
  return nullptr;
}

}  // namespace js
