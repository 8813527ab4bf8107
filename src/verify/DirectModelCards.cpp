#include "verify/DirectModelCards.h"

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

// The file an `.include` word names (quotes dropped), relative to the
// including file's folder.
std::string includedPath(std::string word, const std::string& from) {
  if (word.size() >= 2 && (word.front() == '"' || word.front() == '\'')) word = word.substr(1, word.size() - 2);
  return word[0] == '/' ? word : dirOf(from) + "/" + word;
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
    else if (inside && w[0] == ".include" && w.size() >= 2) s.includes.push_back(includedPath(w[1], modelLib));
  }
  if (!found) throw FlowError(2470, modelLib, "no .lib section '" + section + "'");
  return s;
}

// The device names a file defines as subcircuits or models.
std::set<std::string> definedIn(const std::string& path) {
  std::set<std::string> names;
  std::string text;
  if (readFile(path, text))
    for (const auto& raw : split(text, '\n')) {
      std::vector<std::string> w = splitWhitespace(raw);
      if (w.size() >= 2 && (w[0] == ".subckt" || w[0] == ".model")) names.insert(w[1]);
    }
  return names;
}

bool isContinuous(const std::string& path) { return path.find("/continuous/") != std::string::npos; }
std::string baseName(const std::string& path) { return path.substr(path.rfind('/') + 1); }
// The kit's discrete models come one device to a file family,
// sky130_fd_pr__<device>__<corner>.pm3.spice beside its __mismatch.corner.spice.
bool isDeviceFile(const std::string& path) { return baseName(path).rfind("sky130_fd_pr__", 0) == 0; }

// The files a section loads, in order: an include that is not a device file
// nor a continuous one is followed into its own includes (corners/tt.spice,
// all.spice); device files are listed unread.
void flatten(const std::string& path, std::vector<std::string>& out, int depth) {
  if (isContinuous(path) || isDeviceFile(path) || depth > 8) {
    out.push_back(path);
    return;
  }
  std::string text;
  if (!readFile(path, text)) return;
  for (const auto& raw : split(text, '\n')) {
    std::vector<std::string> w = splitWhitespace(raw);
    if (w.size() >= 2 && w[0] == ".include") flatten(includedPath(w[1], path), out, depth + 1);
  }
}

}  // namespace

std::string DirectModelCards::wholeSection(const std::string& modelLib, const std::string& section) {
  return ".lib \"" + modelLib + "\" " + section;
}

std::string DirectModelCards::forDevices(const std::string& modelLib, const std::string& section,
                                         const std::set<std::string>& devices) {
  // Every direct deck asks: the library, its includes and the continuous
  // files (2 MB) are read once per (library, section, devices) in a process.
  static std::mutex mu;
  static std::map<std::string, std::string> memo;
  std::string key = modelLib + "\n" + section;
  for (const auto& d : devices) key += "\n" + d;
  std::lock_guard<std::mutex> lock(mu);
  auto it = memo.find(key);
  if (it != memo.end()) return it->second;
  return memo[key] = select(modelLib, section, devices);
}

std::string DirectModelCards::select(const std::string& modelLib, const std::string& section,
                                     const std::set<std::string>& devices) {
  Section s = readSection(modelLib, section);
  std::vector<std::string> files;
  for (const auto& f : s.includes) flatten(f, files, 0);
  std::set<std::string> missing = devices;
  std::vector<std::string> keep;
  for (const auto& f : files) {
    const std::string name = baseName(f);
    bool wanted = false;
    if (isContinuous(f)) {
      for (const auto& d : definedIn(f))
        if (devices.count(d)) wanted = true, missing.erase(d);
      // Parameter files and the global models are read by every device's cards.
      if (name.rfind("parameters", 0) == 0 || name == "models_global.spice") wanted = true;
    } else if (isDeviceFile(f)) {
      for (const auto& d : devices)
        if (name.rfind(d + "__", 0) == 0) wanted = true, missing.erase(d);
    }
    if (wanted) keep.push_back(f);
  }
  if (!missing.empty()) return wholeSection(modelLib, section);
  std::string out = "* The cards of section " + section + " of " + modelLib + " that define the cell's devices\n";
  for (const auto& p : s.params) out += p + "\n";
  for (const auto& f : keep) out += ".include \"" + f + "\"\n";
  return chop(out);
}

}  // namespace js
