// Hand-written Liberty reader.  The kit's tt file is ~13 MB, so the tokenizer
// works on string_views into one buffer and allocates only when storing.
#include "liberty/LibertyParser.h"

#include <cerrno>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <string_view>

#include "util/Error.h"

namespace js {

namespace {


enum class Tok { Word, String, LParen, RParen, LBrace, RBrace, Colon, Semi, Comma, End };

struct Token {
  Tok kind = Tok::End;
  std::string_view text;
  int line = 0;
  bool newlineBefore = false;   // a real newline (not a "\" continuation) precedes it
};

const char* tokName(Tok k) {
  switch (k) {
    case Tok::Word: return "word";
    case Tok::String: return "string";
    case Tok::LParen: return "'('";
    case Tok::RParen: return "')'";
    case Tok::LBrace: return "'{'";
    case Tok::RBrace: return "'}'";
    case Tok::Colon: return "':'";
    case Tok::Semi: return "';'";
    case Tok::Comma: return "','";
    case Tok::End: return "end of file";
  }
  return "?";
}

inline bool isDelim(char c) {
  switch (c) {
    case ' ': case '\t': case '\r': case '\n': case '\f': case '\v':
    case '(': case ')': case '{': case '}': case ':': case ';': case ',': case '"':
      return true;
    default:
      return false;
  }
}

class Lexer {
public:
  Lexer(std::string_view text, const std::string& file) : s_(text), file_(file) {}

  std::string where(int line) const { return file_ + ":" + std::to_string(line); }

  const Token& peek() {
    if (!havePeek_) {
      peek_ = scan();
      havePeek_ = true;
    }
    return peek_;
  }
  Token next() {
    peek();
    havePeek_ = false;
    return peek_;
  }

private:
  // Returns true if pos_ is at "\" followed by optional blanks and a newline.
  bool atContinuation(size_t& after) const {
    size_t p = pos_ + 1;
    while (p < s_.size() && (s_[p] == ' ' || s_[p] == '\t' || s_[p] == '\r')) ++p;
    if (p < s_.size() && s_[p] == '\n') {
      after = p + 1;
      return true;
    }
    return false;
  }

  Token scan() {
    bool newline = false;
    for (;;) {
      if (pos_ >= s_.size()) return Token{Tok::End, {}, line_, true};
      char c = s_[pos_];
      if (c == '\n') {
        ++line_;
        ++pos_;
        newline = true;
      } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
        ++pos_;
      } else if (c == '\\') {
        size_t after;
        if (!atContinuation(after)) break;
        ++line_;   // continuation: line advances, but statement continues
        pos_ = after;
      } else if (c == '/' && pos_ + 1 < s_.size() && s_[pos_ + 1] == '*') {
        int startLine = line_;
        size_t end = s_.find("*/", pos_ + 2);
        if (end == std::string_view::npos)
          throw FlowError(303, where(startLine), "unterminated /* comment");
        for (size_t i = pos_; i < end; ++i)
          if (s_[i] == '\n') ++line_;
        pos_ = end + 2;
      } else if (c == '/' && pos_ + 1 < s_.size() && s_[pos_ + 1] == '/') {
        // Some tools write C++ comments; skip to end of line.
        while (pos_ < s_.size() && s_[pos_] != '\n') ++pos_;
      } else {
        break;
      }
    }
    Token t;
    t.line = line_;
    t.newlineBefore = newline;
    char c = s_[pos_];
    switch (c) {
      case '(': t.kind = Tok::LParen; break;
      case ')': t.kind = Tok::RParen; break;
      case '{': t.kind = Tok::LBrace; break;
      case '}': t.kind = Tok::RBrace; break;
      case ':': t.kind = Tok::Colon; break;
      case ';': t.kind = Tok::Semi; break;
      case ',': t.kind = Tok::Comma; break;
      case '"': {
        size_t start = ++pos_;
        while (pos_ < s_.size() && s_[pos_] != '"') {
          if (s_[pos_] == '\n') ++line_;
          else if (s_[pos_] == '\\' && pos_ + 1 < s_.size() && s_[pos_ + 1] != '\n') ++pos_;  // \" escape
          ++pos_;
        }
        if (pos_ >= s_.size())
          throw FlowError(306, where(t.line), "unterminated string");
        t.kind = Tok::String;
        t.text = s_.substr(start, pos_ - start);
        ++pos_;
        return t;
      }
      default: {
        size_t start = pos_;
        while (pos_ < s_.size() && !isDelim(s_[pos_])) {
          if (s_[pos_] == '/' && pos_ + 1 < s_.size() && s_[pos_ + 1] == '*') break;
          size_t after;
          if (s_[pos_] == '\\' && atContinuation(after)) break;
          ++pos_;
        }
        t.kind = Tok::Word;
        t.text = s_.substr(start, pos_ - start);
        return t;
      }
    }
    ++pos_;
    t.text = s_.substr(pos_ - 1, 1);
    return t;
  }

  std::string_view s_;
  const std::string& file_;
  size_t pos_ = 0;
  int line_ = 1;
  Token peek_;
  bool havePeek_ = false;
};

// Strings inside quotes may carry "\"+newline continuations (values(...) rows
// are split that way by some tools); drop them and keep the rest verbatim.
std::string unquote(const Token& t) {
  if (t.kind != Tok::String || t.text.find('\\') == std::string_view::npos)
    return std::string(t.text);
  std::string out;
  out.reserve(t.text.size());
  for (size_t i = 0; i < t.text.size(); ++i) {
    if (t.text[i] == '\\') {
      size_t p = i + 1;
      while (p < t.text.size() && (t.text[p] == ' ' || t.text[p] == '\t' || t.text[p] == '\r')) ++p;
      if (p < t.text.size() && t.text[p] == '\n') {
        i = p;
        continue;
      }
    }
    out += t.text[i];
  }
  return out;
}

class Parser {
public:
  Parser(std::string_view text, const std::string& file) : lex_(text, file) {}

  std::unique_ptr<LibertyGroup> parseTop() {
    Token name = lex_.next();
    if (name.kind == Tok::End)
      throw FlowError(304, lex_.where(name.line), "no Liberty group found");
    if (name.kind != Tok::Word) fail(name, "expected a group name");
    auto g = std::make_unique<LibertyGroup>();
    g->type = std::string(name.text);
    g->line = name.line;
    Token lp = lex_.next();
    if (lp.kind != Tok::LParen) fail(lp, "expected '(' after '" + g->type + "'");
    g->names = parseArgs();
    Token lb = lex_.next();
    if (lb.kind != Tok::LBrace) fail(lb, "expected '{' to open group '" + g->type + "'");
    parseBody(*g);
    Token rest = lex_.next();
    if (rest.kind == Tok::Semi) rest = lex_.next();
    if (rest.kind != Tok::End) fail(rest, "unexpected content after top-level group");
    return g;
  }

private:
  [[noreturn]] void fail(const Token& t, const std::string& msg) {
    std::string got = tokName(t.kind);
    if (t.kind == Tok::Word || t.kind == Tok::String) got += " '" + std::string(t.text) + "'";
    throw FlowError(302, lex_.where(t.line), msg + ", got " + got);
  }

  // After '(' : comma- (or blank-) separated values up to ')'.
  std::vector<std::string> parseArgs() {
    std::vector<std::string> args;
    for (;;) {
      Token t = lex_.next();
      if (t.kind == Tok::RParen) return args;
      if (t.kind == Tok::Comma) continue;
      if (t.kind == Tok::Word || t.kind == Tok::String) {
        args.push_back(unquote(t));
        continue;
      }
      if (t.kind == Tok::End)
        throw FlowError(307, lex_.where(t.line), "end of file inside '(...)'");
      fail(t, "expected a value or ')' in argument list");
    }
  }

  // Statements up to the matching '}'.
  void parseBody(LibertyGroup& g) {
    for (;;) {
      Token name = lex_.next();
      if (name.kind == Tok::RBrace) return;
      if (name.kind == Tok::Semi) continue;   // stray ';' is harmless
      if (name.kind == Tok::End)
        throw FlowError(308, lex_.where(g.line),
                        "group '" + g.type + "' is not closed before end of file");
      if (name.kind != Tok::Word) fail(name, "expected an attribute or group name");
      Token op = lex_.next();
      if (op.kind == Tok::Colon) {
        parseSimple(g, name);
      } else if (op.kind == Tok::LParen) {
        std::vector<std::string> args = parseArgs();
        const Token& after = lex_.peek();
        if (after.kind == Tok::LBrace) {
          lex_.next();
          auto child = std::make_unique<LibertyGroup>();
          child->type = std::string(name.text);
          child->names = std::move(args);
          child->line = name.line;
          parseBody(*child);
          g.groups.push_back(std::move(child));
        } else {
          if (after.kind == Tok::Semi) lex_.next();
          else if (!after.newlineBefore && after.kind != Tok::RBrace && after.kind != Tok::End)
            fail(after, "expected ';' after '" + std::string(name.text) + "(...)'");
          LibertyAttribute a;
          a.name = std::string(name.text);
          a.values = std::move(args);
          a.complex = true;
          a.line = name.line;
          g.attributes.push_back(std::move(a));
        }
      } else {
        fail(op, "expected ':' or '(' after '" + std::string(name.text) + "'");
      }
    }
  }

  // After ':' : one value, possibly several blank-separated words (e.g. an
  // unquoted function), ending at ';', '}' or a real newline.
  void parseSimple(LibertyGroup& g, const Token& name) {
    Token v = lex_.next();
    if (v.kind != Tok::Word && v.kind != Tok::String)
      fail(v, "expected a value after '" + std::string(name.text) + " :'");
    std::string value = unquote(v);
    for (;;) {
      const Token& t = lex_.peek();
      if (t.kind == Tok::Semi) {
        lex_.next();
        break;
      }
      if (t.kind == Tok::RBrace || t.kind == Tok::End || t.newlineBefore) break;  // missing ';'
      if (t.kind != Tok::Word && t.kind != Tok::String)
        fail(t, "expected ';' after value of '" + std::string(name.text) + "'");
      value += ' ';
      value += unquote(lex_.next());
    }
    LibertyAttribute a;
    a.name = std::string(name.text);
    a.values.push_back(std::move(value));
    a.line = name.line;
    g.attributes.push_back(std::move(a));
  }

  Lexer lex_;
};

}  // namespace

const LibertyAttribute* LibertyGroup::attribute(const std::string& name) const {
  for (const auto& a : attributes)
    if (a.name == name) return &a;
  return nullptr;
}

std::string LibertyGroup::value(const std::string& name, const std::string& fallback) const {
  const LibertyAttribute* a = attribute(name);
  if (!a || a->values.empty()) return fallback;
  return a->values.front();
}

std::vector<const LibertyGroup*> LibertyGroup::children(const std::string& type) const {
  std::vector<const LibertyGroup*> out;
  for (const auto& g : groups)
    if (g->type == type) out.push_back(g.get());
  return out;
}

const LibertyGroup* LibertyGroup::child(const std::string& type, const std::string& name) const {
  for (const auto& g : groups)
    if (g->type == type && !g->names.empty() && g->names.front() == name) return g.get();
  return nullptr;
}

std::unique_ptr<LibertyGroup> LibertyParser::parseFile(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw FlowError(301, path + ":0", "cannot open Liberty file");
  std::string text;
  in.seekg(0, std::ios::end);
  std::streamoff size = in.tellg();
  if (size > 0) {
    text.resize(static_cast<size_t>(size));
    in.seekg(0, std::ios::beg);
    in.read(&text[0], size);
    if (!in) throw FlowError(309, path + ":0", "cannot read Liberty file");
  }
  return parseText(text, path);
}

std::unique_ptr<LibertyGroup> LibertyParser::parseText(const std::string& text,
                                                       const std::string& nameForErrors) {
  Parser p(text, nameForErrors);
  return p.parseTop();
}

std::vector<double> LibertyParser::parseNumberList(const std::string& text) {
  return parseNumberList(text, "number list:0");
}

std::vector<double> LibertyParser::parseNumberList(const std::string& text,
                                                   const std::string& where) {
  std::vector<double> out;
  const char* p = text.c_str();
  for (;;) {
    while (*p == ' ' || *p == '\t' || *p == ',' || *p == '\n' || *p == '\r' || *p == '\\') ++p;
    if (!*p) return out;
    char* end = nullptr;
    errno = 0;
    double v = std::strtod(p, &end);
    if (end == p || errno == ERANGE)
      throw FlowError(305, where, "bad number in list \"" + text + "\"");
    out.push_back(v);
    p = end;
    if (*p && *p != ' ' && *p != '\t' && *p != ',' && *p != '\n' && *p != '\r' && *p != '\\')
      throw FlowError(324, where, "bad number in list \"" + text + "\"");
  }
}

}  // namespace js
