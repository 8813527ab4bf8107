#include "liberty/LibertyFunction.h"

#include <cctype>
#include <vector>

#include "util/Error.h"

namespace js {

struct LibertyFunction::Node {
  char op = 'v';   // v variable, c constant, ! not, & and, | or, ^ xor
  std::string name;
  bool constant = false;
  std::shared_ptr<const Node> a, b;
};

namespace {

using NodeP = std::shared_ptr<const LibertyFunction::Node>;

class Parser {
public:
  Parser(const std::string& text, const std::string& where) : s_(text), where_(where) {}

  NodeP parseAll() {
    NodeP n = parseOr();
    skip();
    if (i_ != s_.size()) fail("unexpected '" + std::string(1, s_[i_]) + "'");
    return n;
  }

private:
  void skip() {
    while (i_ < s_.size() && std::isspace(static_cast<unsigned char>(s_[i_]))) ++i_;
  }
  [[noreturn]] void fail(const std::string& what) const {
    throw FlowError(2010, where_, "function \"" + s_ + "\": " + what + " at character " + std::to_string(i_ + 1));
  }
  static NodeP make(char op, NodeP a, NodeP b = nullptr) {
    auto n = std::make_shared<LibertyFunction::Node>();
    n->op = op;
    n->a = std::move(a);
    n->b = std::move(b);
    return n;
  }
  NodeP parseOr() {
    NodeP n = parseXor();
    for (;;) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '|' || s_[i_] == '+')) {
        ++i_;
        n = make('|', n, parseXor());
      } else {
        return n;
      }
    }
  }
  NodeP parseXor() {
    NodeP n = parseAnd();
    for (;;) {
      skip();
      if (i_ < s_.size() && s_[i_] == '^') {
        ++i_;
        n = make('^', n, parseAnd());
      } else {
        return n;
      }
    }
  }
  bool startsPrimary() {
    skip();
    if (i_ >= s_.size()) return false;
    char c = s_[i_];
    return c == '(' || c == '!' || std::isalnum(static_cast<unsigned char>(c)) || c == '_';
  }
  NodeP parseAnd() {
    NodeP n = parseUnary();
    for (;;) {
      skip();
      if (i_ < s_.size() && (s_[i_] == '&' || s_[i_] == '*')) {
        ++i_;
        n = make('&', n, parseUnary());
      } else if (startsPrimary()) {   // juxtaposition
        n = make('&', n, parseUnary());
      } else {
        return n;
      }
    }
  }
  NodeP parseUnary() {
    skip();
    if (i_ < s_.size() && s_[i_] == '!') {
      ++i_;
      return make('!', parseUnary());
    }
    NodeP n = parsePrimary();
    for (;;) {
      skip();
      if (i_ < s_.size() && s_[i_] == '\'') {
        ++i_;
        n = make('!', n);
      } else {
        return n;
      }
    }
  }
  NodeP parsePrimary() {
    skip();
    if (i_ >= s_.size()) fail("expression ends early");
    if (s_[i_] == '(') {
      ++i_;
      NodeP n = parseOr();
      skip();
      if (i_ >= s_.size() || s_[i_] != ')') fail("missing ')'");
      ++i_;
      return n;
    }
    size_t start = i_;
    while (i_ < s_.size() && (std::isalnum(static_cast<unsigned char>(s_[i_])) || s_[i_] == '_' || s_[i_] == '[' ||
                              s_[i_] == ']'))
      ++i_;
    if (start == i_) fail("expected a pin name");
    auto n = std::make_shared<LibertyFunction::Node>();
    std::string word = s_.substr(start, i_ - start);
    if (word == "0" || word == "1") {
      n->op = 'c';
      n->constant = word == "1";
    } else {
      n->name = word;
    }
    return n;
  }

  const std::string& s_;
  std::string where_;
  size_t i_ = 0;
};

bool evalNode(const LibertyFunction::Node& n, const std::map<std::string, bool>& lv, const std::string& text) {
  switch (n.op) {
    case 'v': {
      auto it = lv.find(n.name);
      if (it == lv.end()) throw FlowError(2011, "function \"" + text + "\"", "no level for " + n.name);
      return it->second;
    }
    case 'c': return n.constant;
    case '!': return !evalNode(*n.a, lv, text);
    case '&': return evalNode(*n.a, lv, text) && evalNode(*n.b, lv, text);
    case '|': return evalNode(*n.a, lv, text) || evalNode(*n.b, lv, text);
    default: return evalNode(*n.a, lv, text) != evalNode(*n.b, lv, text);
  }
}

std::string verilogNode(const LibertyFunction::Node& n) {
  switch (n.op) {
    case 'v': return n.name;
    case 'c': return n.constant ? "1'b1" : "1'b0";
    case '!': return "~" + verilogNode(*n.a);
    default: return "(" + verilogNode(*n.a) + " " + std::string(1, n.op) + " " + verilogNode(*n.b) + ")";
  }
}

void collect(const LibertyFunction::Node& n, std::set<std::string>& out) {
  if (n.op == 'v') out.insert(n.name);
  if (n.a) collect(*n.a, out);
  if (n.b) collect(*n.b, out);
}

}  // namespace

LibertyFunction LibertyFunction::parse(const std::string& text, const std::string& where) {
  LibertyFunction f;
  f.text_ = text;
  Parser p(text, where);
  f.root_ = p.parseAll();
  return f;
}

bool LibertyFunction::eval(const std::map<std::string, bool>& levels) const {
  if (!root_) throw FlowError(2012, "function", "empty function");
  return evalNode(*root_, levels, text_);
}

std::string LibertyFunction::verilog() const { return root_ ? verilogNode(*root_) : ""; }

std::set<std::string> LibertyFunction::variables() const {
  std::set<std::string> out;
  if (root_) collect(*root_, out);
  return out;
}

}  // namespace js
