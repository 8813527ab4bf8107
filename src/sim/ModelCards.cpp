#include "sim/ModelCards.h"

#include <map>
#include <mutex>
#include <vector>

#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

struct Section {
  std::vector<std::string> params;     // .param lines, verbatim
  std::vector<std::string> includes;   // resolved paths, in order
};

std::string dirOf(const std::string& path) {
  size_t slash = path.rfind('/');
  return slash == std::string::npos ? "." : path.substr(0, slash);
}

Section readSection(const std::string& modelLib, const std::string& section) {
  std::string text;
  if (!readFile(modelLib, text)) throw FlowError(2471, modelLib, "model library unreadable");
  Section s;
  bool inside = false, found = false;
  for (const auto& raw : split(text, '\n')) {
    std::string line = trim(raw);
    std::vector<std::string> w = splitWhitespace(line);
    if (w.empty()) continue;
    if (w[0] == ".lib" && w.size() == 2 && w[1] == section) inside = found = true;
    else if (w[0] == ".endl" && inside) inside = false;
    else if (inside && w[0] == ".param") s.params.push_back(line);
    else if (inside && w[0] == ".include" && w.size() >= 2) {
      std::string f = w[1];
      if (f.size() >= 2 && (f.front() == '"' || f.front() == '\'')) f = f.substr(1, f.size() - 2);
      s.includes.push_back(f[0] == '/' ? f : dirOf(modelLib) + "/" + f);
    }
  }
  if (!found) throw FlowError(2470, modelLib, "no .lib section '" + section + "'");
  return s;
}

// The device names a file defines as subcircuits or models.
std::set<std::string> definedIn(const std::string& path) {
  static std::mutex mu;
  static std::map<std::string, std::set<std::string>> memo;
  std::lock_guard<std::mutex> lock(mu);
  auto it = memo.find(path);
  if (it != memo.end()) return it->second;
  std::set<std::string> names;
  std::string text;
  if (readFile(path, text))
    for (const auto& raw : split(text, '\n')) {
      std::vector<std::string> w = splitWhitespace(raw);
      if (w.size() >= 2 && (w[0] == ".subckt" || w[0] == ".model")) names.insert(w[1]);
    }
  return memo[path] = names;
}

bool isContinuous(const std::string& path) { return path.find("/continuous/") != std::string::npos; }

}  // namespace

std::string ModelCards::wholeSection(const std::string& modelLib, const std::string& section) {
  return ".lib \"" + modelLib + "\" " + section;
}

std::string ModelCards::forDevices(const std::string& modelLib, const std::string& section,
                                   const std::set<std::string>& devices) {
  Section s = readSection(modelLib, section);
  std::set<std::string> missing = devices;
  std::vector<std::string> keep;
  for (const auto& f : s.includes) {
    if (!isContinuous(f)) continue;
    std::string name = f.substr(f.rfind('/') + 1);
    bool defines = false;
    for (const auto& d : definedIn(f))
      if (devices.count(d)) defines = true, missing.erase(d);
    // Parameter files and the global models are read by every device's cards.
    if (defines || name.rfind("parameters", 0) == 0 || name == "models_global.spice") keep.push_back(f);
  }
  if (!missing.empty()) return wholeSection(modelLib, section);
  std::string out = "* The cards of section " + section + " of " + modelLib + " that define the cell's devices\n";
  for (const auto& p : s.params) out += p + "\n";
  for (const auto& f : keep) out += ".include \"" + f + "\"\n";
  return chop(out);
}

}  // namespace js
