#include "util/TemplateText.h"

#include <set>

#include "util/Error.h"
#include "util/FileUtil.h"
#include "util/SourceTree.h"

namespace js {

namespace {
std::string& chosenDir() {
  static std::string dir;
  return dir;
}
}  // namespace

void TemplateText::useTemplateDir(const std::string& dir) { chosenDir() = dir; }

std::string TemplateText::templateDir() {
  if (!chosenDir().empty()) return chosenDir();
  return sourceTreeDir() + "/decks";
}

TemplateText TemplateText::load(const std::string& name) {
  std::string path = templateDir() + "/" + name;
  std::string text;
  if (!readFile(path, text)) throw FlowError(503, path, "cannot read deck template");
  return TemplateText(text, path);
}

std::string TemplateText::fill(const std::map<std::string, std::string>& values) const {
  std::string out;
  out.reserve(text_.size() * 2);
  std::set<std::string> used;
  size_t pos = 0;
  while (true) {
    size_t open = text_.find("{{", pos);
    if (open == std::string::npos) {
      out.append(text_, pos, std::string::npos);
      break;
    }
    size_t close = text_.find("}}", open + 2);
    if (close == std::string::npos)
      throw FlowError(502, name_, "unterminated {{ slot");
    out.append(text_, pos, open - pos);
    std::string key = text_.substr(open + 2, close - open - 2);
    auto it = values.find(key);
    if (it == values.end()) throw FlowError(504, name_, "slot {{" + key + "}} left unfilled");
    out += it->second;
    used.insert(key);
    pos = close + 2;
  }
  for (const auto& kv : values)
    if (!used.count(kv.first))
      throw FlowError(505, name_, "template has no slot {{" + kv.first + "}}");
  return out;
}

}  // namespace js
