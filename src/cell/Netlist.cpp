// SPICE subckt reader for the kit netlist.  Only what the kit uses: .subckt /
// .ends, X/M transistor cards, '+' continuations, '*' comments and
// `.option scale`.  Everything else inside a subckt (resistors, diodes,
// subckt instances) stays in the verbatim text but is not a Transistor.
#include "cell/Netlist.h"

#include <cctype>
#include <charconv>
#include <filesystem>
#include <fstream>
#include <optional>
#include <sstream>

#include "util/Error.h"

namespace js {

namespace {


std::string lower(std::string s) {
  for (char& c : s) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
  return s;
}

bool iequals(const std::string& a, const std::string& b) { return lower(a) == lower(b); }

bool containsNoCase(const std::string& hay, const std::string& needle) {
  return lower(hay).find(lower(needle)) != std::string::npos;
}

// One logical card: a first line plus its '+' continuations.
struct Card {
  std::string text;        // continuations joined with a space, comments stripped
  int line = 0;            // 1-based line of the first physical line
  size_t begin = 0;        // byte offset of the first physical line
  size_t end = 0;          // byte offset just past the last physical line (incl. '\n')
};

// Drops an inline comment: ';' anywhere, '$' when it starts a word (ngspice).
std::string stripInlineComment(const std::string& s) {
  for (size_t i = 0; i < s.size(); ++i) {
    if (s[i] == ';') return s.substr(0, i);
    if (s[i] == '$' && (i == 0 || std::isspace(static_cast<unsigned char>(s[i - 1]))))
      return s.substr(0, i);
  }
  return s;
}

size_t firstNonBlank(const std::string& s) {
  size_t i = 0;
  while (i < s.size() && (s[i] == ' ' || s[i] == '\t')) ++i;
  return i;
}

std::vector<Card> splitCards(const std::string& text, const std::string& path) {
  std::vector<Card> cards;
  size_t pos = 0;
  int lineNo = 0;
  while (pos < text.size()) {
    size_t nl = text.find('\n', pos);
    size_t next = nl == std::string::npos ? text.size() : nl + 1;
    std::string line = text.substr(pos, (nl == std::string::npos ? text.size() : nl) - pos);
    ++lineNo;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    size_t nb = firstNonBlank(line);
    if (nb == line.size() || line[nb] == '*') {
      // Blank and comment lines may sit between a card and its continuation.
      pos = next;
      continue;
    }
    if (line[nb] == '+') {
      if (cards.empty())
        throw FlowError(102, path + ":" + std::to_string(lineNo),
                        "continuation line '+' with no card before it");
      cards.back().text += " " + stripInlineComment(line.substr(nb + 1));
      cards.back().end = next;
    } else {
      Card c;
      c.text = stripInlineComment(line.substr(nb));
      c.line = lineNo;
      c.begin = pos;
      c.end = next;
      cards.push_back(std::move(c));
    }
    pos = next;
  }
  return cards;
}

// Whitespace tokens, with "w = 1u" glued into "w=1u".
std::vector<std::string> tokenize(const std::string& card) {
  std::string glued;
  glued.reserve(card.size());
  for (size_t i = 0; i < card.size(); ++i) {
    char c = card[i];
    if (c == '=') {
      while (!glued.empty() && std::isspace(static_cast<unsigned char>(glued.back())))
        glued.pop_back();
      glued += '=';
      while (i + 1 < card.size() && std::isspace(static_cast<unsigned char>(card[i + 1]))) ++i;
    } else {
      glued += c;
    }
  }
  std::vector<std::string> out;
  std::istringstream in(glued);
  std::string tok;
  while (in >> tok) out.push_back(tok);
  return out;
}

bool isDotCard(const std::vector<std::string>& toks, const char* name) {
  return !toks.empty() && iequals(toks[0], name);
}

// `.option(s) ... scale=X ...` -> X, if present.
std::optional<double> optionScale(const std::vector<std::string>& toks) {
  if (!(isDotCard(toks, ".option") || isDotCard(toks, ".options"))) return std::nullopt;
  for (size_t i = 1; i < toks.size(); ++i) {
    std::string t = lower(toks[i]);
    if (t.rfind("scale=", 0) == 0) {
      double v = 0;
      if (NetlistReader::parseNumber(t.substr(6), v)) return v;
    }
  }
  return std::nullopt;
}

Transistor parseTransistor(const std::vector<std::string>& toks, const std::vector<std::string>& pos,
                           double scale, const std::string& where) {
  Transistor t;
  t.name = toks[0];
  t.drain = pos[0];
  t.gate = pos[1];
  t.source = pos[2];
  t.bulk = pos[3];
  t.model = pos[4];
  bool haveW = false, haveL = false;
  for (const std::string& tok : toks) {
    size_t eq = tok.find('=');
    if (eq == std::string::npos) continue;
    std::string key = lower(tok.substr(0, eq));
    if (key != "w" && key != "l") continue;
    double v = 0;
    if (!NetlistReader::parseNumber(tok.substr(eq + 1), v))
      throw FlowError(104, where, "bad number in '" + tok + "' on " + t.name);
    (key == "w" ? t.w : t.l) = v * scale;
    (key == "w" ? haveW : haveL) = true;
  }
  if (!haveW || !haveL)
    throw FlowError(105, where, "transistor " + t.name + " lacks w= or l=");
  return t;
}

Subckt parseImpl(const std::string& text, const std::string& cellName, const std::string& path,
                 std::optional<double> scaleOverride) {
  std::vector<Card> cards = splitCards(text, path);
  double scale = NetlistReader::kKitScale;
  if (scaleOverride) {
    scale = *scaleOverride;
  } else {
    // A scale card applies to the whole deck wherever it sits.
    for (const Card& c : cards)
      if (c.text[0] == '.')
        if (auto s = optionScale(tokenize(c.text))) scale = *s;
  }

  size_t i = 0;
  for (; i < cards.size(); ++i) {
    if (cards[i].text[0] != '.') continue;  // only dot cards can open a subckt
    std::vector<std::string> toks = tokenize(cards[i].text);
    if (isDotCard(toks, ".subckt") && toks.size() >= 2 && iequals(toks[1], cellName)) break;
  }
  if (i == cards.size())
    throw FlowError(101, cellName,
                    "cell '" + cellName + "' not found in " + path);

  Subckt sc;
  {
    std::vector<std::string> head = tokenize(cards[i].text);
    sc.name = head[1];
    for (size_t k = 2; k < head.size(); ++k) {
      // Default parameters (params: / x=y) are not pins.
      if (iequals(head[k], "params:") || head[k].find('=') != std::string::npos) break;
      sc.pins.push_back(head[k]);
    }
  }
  sc.sourcePath = path;
  sc.sourceLine = cards[i].line;
  size_t begin = cards[i].begin;

  for (size_t k = i + 1; k < cards.size(); ++k) {
    const Card& c = cards[k];
    std::string where = path + ":" + std::to_string(c.line);
    std::vector<std::string> toks = tokenize(c.text);
    if (toks.empty()) continue;
    if (isDotCard(toks, ".ends")) {
      sc.text = text.substr(begin, c.end - begin);
      return sc;
    }
    if (isDotCard(toks, ".subckt"))
      throw FlowError(106, where,
                      "nested .subckt inside " + sc.name + " is not supported");
    char kind = static_cast<char>(std::toupper(static_cast<unsigned char>(toks[0][0])));
    if (kind != 'X' && kind != 'M') continue;
    std::vector<std::string> pos;
    for (size_t t = 1; t < toks.size(); ++t)
      if (toks[t].find('=') == std::string::npos) pos.push_back(toks[t]);
    if (kind == 'M') {
      if (pos.size() != 5)
        throw FlowError(107, where,
                        "MOSFET " + toks[0] + " needs d g s b model, got " +
                            std::to_string(pos.size()) + " fields");
      sc.transistors.push_back(parseTransistor(toks, pos, scale, where));
    } else if (pos.size() == 5 && containsNoCase(pos[4], "fet")) {
      // Kit transistors are X cards of the sky130_fd_pr fet subckts.
      sc.transistors.push_back(parseTransistor(toks, pos, scale, where));
    }
  }
  throw FlowError(103, path + ":" + std::to_string(sc.sourceLine),
                  "subckt " + sc.name + " has no .ends");
}

}  // namespace

bool Transistor::isPmos() const { return containsNoCase(model, "pfet"); }

const Transistor* Subckt::widest(const std::string& model) const {
  const Transistor* w = nullptr;
  for (const auto& t : transistors)
    if (t.model == model && (!w || t.w > w->w)) w = &t;
  return w;
}

bool NetlistReader::parseNumber(const std::string& token, double& value) {
  const char* b = token.data();
  const char* e = b + token.size();
  if (b != e && *b == '+') ++b;  // from_chars rejects a leading '+'
  double v = 0;
  auto [ptr, ec] = std::from_chars(b, e, v, std::chars_format::general);
  if (ec != std::errc() || ptr == b) return false;
  std::string rest = lower(std::string(ptr, e));
  double mult = 1.0;
  size_t used = 0;
  if (rest.rfind("meg", 0) == 0) { mult = 1e6; used = 3; }
  else if (rest.rfind("mil", 0) == 0) { mult = 25.4e-6; used = 3; }
  else if (!rest.empty()) {
    used = 1;
    switch (rest[0]) {
      case 't': mult = 1e12; break;
      case 'g': mult = 1e9; break;
      case 'k': mult = 1e3; break;
      case 'm': mult = 1e-3; break;
      case 'u': mult = 1e-6; break;
      case 'n': mult = 1e-9; break;
      case 'p': mult = 1e-12; break;
      case 'f': mult = 1e-15; break;
      case 'a': mult = 1e-18; break;
      default: used = 0; break;
    }
  }
  // SPICE ignores unit letters after the suffix ("1uF", "5V").
  for (size_t k = used; k < rest.size(); ++k)
    if (!std::isalpha(static_cast<unsigned char>(rest[k]))) return false;
  value = v * mult;
  return true;
}

Subckt NetlistReader::parseSubckt(const std::string& text, const std::string& cellName,
                                  const std::string& pathForErrors) {
  return parseImpl(text, cellName, pathForErrors, std::nullopt);
}

Subckt NetlistReader::parseSubckt(const std::string& text, const std::string& cellName,
                                  const std::string& pathForErrors, double scale) {
  return parseImpl(text, cellName, pathForErrors, scale);
}

Subckt NetlistReader::readCell(const std::string& path, const std::string& cellName) {
  std::error_code ec;
  // ifstream happily "opens" a directory and then reads nothing.
  if (std::filesystem::is_directory(path, ec))
    throw FlowError(100, path, "netlist path " + path + " is a directory");
  std::ifstream in(path, std::ios::binary);
  if (!in) throw FlowError(108, path, "cannot open netlist " + path);
  std::ostringstream buf;
  buf << in.rdbuf();
  if (in.bad()) throw FlowError(109, path, "cannot read netlist " + path);
  return parseSubckt(buf.str(), cellName, path);
}

}  // namespace js
