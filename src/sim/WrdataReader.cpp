#include "sim/WrdataReader.h"

#include <cstdlib>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

WrdataTable WrdataTable::read(const std::string& path) {
  std::string text;
  if (!readFile(path, text)) throw FlowError(801, path, "cannot read ngspice result file");
  return parse(text, path);
}

WrdataTable WrdataTable::parse(const std::string& text, const std::string& nameForErrors) {
  WrdataTable t;
  t.name_ = nameForErrors;
  std::vector<std::string> names;
  int lineNo = 0;
  for (const auto& line : split(text, '\n')) {
    ++lineNo;
    auto words = splitWhitespace(line);
    if (words.empty()) continue;
    std::string where = nameForErrors + ":" + std::to_string(lineNo);
    if (names.empty()) {
      // wr_singlescale writes the scale name first, then every vector
      // including the scale again.
      names = words;
      if (names.size() >= 2 && names[0] == names[1]) names.erase(names.begin());
      else if (!names.empty()) names.erase(names.begin());
      for (const auto& n : names) {
        if (t.columns_.count(n)) throw FlowError(811, where, "duplicate column " + n);
        t.columns_[n] = {};
      }
      continue;
    }
    if (words.size() != names.size() + 1)
      throw FlowError(812, where, "expected " + std::to_string(names.size() + 1) + " numbers, found " +
                                      std::to_string(words.size()));
    for (size_t i = 0; i < names.size(); ++i) {
      const std::string& w = words[i + 1];
      char* end = nullptr;
      double v = std::strtod(w.c_str(), &end);
      if (end == w.c_str() || *end != '\0') throw FlowError(813, where, "not a number: " + w);
      t.columns_[names[i]].push_back(v);
    }
    ++t.rows_;
  }
  if (names.empty()) throw FlowError(814, nameForErrors, "empty result file");
  return t;
}

const std::vector<double>& WrdataTable::column(const std::string& name) const {
  auto it = columns_.find(name);
  if (it == columns_.end()) throw FlowError(802, name_, "no column " + name);
  return it->second;
}

}  // namespace js
