#include "util/FileUtil.h"

#include <sys/stat.h>
#include <unistd.h>

#include <cerrno>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <sstream>

#include "util/Error.h"

namespace js {

bool readFile(const std::string& path, std::string& out) {
  std::ifstream in(path, std::ios::binary);
  if (!in) return false;
  std::ostringstream ss;
  ss << in.rdbuf();
  out = ss.str();
  return true;
}

void writeFileAtomic(const std::string& path, const std::string& text) {
  std::string tmp = path + ".tmp." + std::to_string(::getpid());
  {
    std::ofstream out(tmp, std::ios::binary | std::ios::trunc);
    if (!out) throw FlowError(601, path, std::string("cannot write output: ") + std::strerror(errno));
    out << text;
    out.flush();
    if (!out) {
      std::remove(tmp.c_str());
      throw FlowError(604, path, "write failed");
    }
  }
  if (std::rename(tmp.c_str(), path.c_str()) != 0) {
    std::remove(tmp.c_str());
    throw FlowError(605, path, std::string("cannot rename into place: ") + std::strerror(errno));
  }
}

void makeDirs(const std::string& path) {
  if (path.empty()) return;
  std::string cur;
  for (size_t i = 0; i <= path.size(); ++i) {
    if (i == path.size() || path[i] == '/') {
      if (!cur.empty() && ::mkdir(cur.c_str(), 0755) != 0 && errno != EEXIST)
        throw FlowError(602, cur, std::string("cannot create directory: ") + std::strerror(errno));
    }
    if (i < path.size()) cur += path[i];
  }
  struct stat st;
  if (::stat(path.c_str(), &st) != 0 || !S_ISDIR(st.st_mode))
    throw FlowError(606, path, "not a directory");
}

void requireWritableDir(const std::string& path) {
  makeDirs(path);
  if (::access(path.c_str(), W_OK) != 0)
    throw FlowError(603, path, std::string("output directory is not writable: ") + std::strerror(errno));
}

void makeParentDirs(const std::string& path) {
  size_t slash = path.find_last_of('/');
  if (slash != std::string::npos && slash > 0) makeDirs(path.substr(0, slash));
}

std::string absolutePath(const std::string& path) {
  if (path.empty() || path[0] == '/') return path;
  char buf[4096];
  if (!::getcwd(buf, sizeof buf)) throw FlowError(607, path, "cannot read the working directory");
  std::string p = path;
  while (p.rfind("./", 0) == 0) p = p.substr(2);
  return std::string(buf) + "/" + p;
}

std::string reportPath(const std::string& path, const std::string& root, const std::string& shownRoot) {
  std::string abs = absolutePath(path), cwd = absolutePath(".");
  if (cwd.size() > 2 && cwd.compare(cwd.size() - 2, 2, "/.") == 0) cwd.resize(cwd.size() - 2);
  if (abs.rfind(cwd + "/", 0) == 0) return abs.substr(cwd.size() + 1);
  if (!root.empty()) {
    std::string r = absolutePath(root);
    while (r.size() > 1 && r.back() == '/') r.pop_back();
    if (abs.rfind(r + "/", 0) == 0) return shownRoot + abs.substr(r.size());
  }
  return abs;
}

bool fileExists(const std::string& path) {
  struct stat st;
  return ::stat(path.c_str(), &st) == 0;
}

std::string formatDouble(double v, int digits) {
  char buf[64];
  std::snprintf(buf, sizeof buf, "%.*g", digits, v);
  return buf;
}

std::string trim(const std::string& s) {
  size_t b = s.find_first_not_of(" \t\r\n");
  if (b == std::string::npos) return "";
  size_t e = s.find_last_not_of(" \t\r\n");
  return s.substr(b, e - b + 1);
}

std::string chop(std::string s) {
  if (!s.empty() && s.back() == '\n') s.pop_back();
  return s;
}

std::string joinNumbers(const std::vector<double>& values) {
  std::string out;
  for (double v : values) out += (out.empty() ? "" : " ") + formatDouble(v, 10);
  return out;
}

std::vector<std::string> splitWhitespace(const std::string& s) {
  std::vector<std::string> out;
  std::istringstream in(s);
  std::string w;
  while (in >> w) out.push_back(w);
  return out;
}

std::vector<std::string> split(const std::string& s, char sep) {
  std::vector<std::string> out;
  std::string cur;
  for (char c : s) {
    if (c == sep) {
      out.push_back(cur);
      cur.clear();
    } else {
      cur += c;
    }
  }
  out.push_back(cur);
  return out;
}

std::string shellQuote(const std::string& s) {
  std::string out = "'";
  for (char c : s) out += (c == '\'') ? std::string("'\\''") : std::string(1, c);
  return out + "'";
}

std::string formatNumber(const char* printfFormat, double v) {
  char buf[64];
  std::snprintf(buf, sizeof buf, printfFormat, v);
  return buf;
}

}  // namespace js
