// Small file helpers.  Outputs are written to a temporary name and renamed,
// so a file that exists under its final name is always complete.
#pragma once
#include <string>
#include <vector>

namespace js {

bool readFile(const std::string& path, std::string& out);
// Throws FlowError 601 naming the path if it cannot be written.
void writeFileAtomic(const std::string& path, const std::string& text);
void makeDirs(const std::string& path);   // throws FlowError 602
// makeDirs, then FlowError 603 unless a file can be created there: checked
// before a long run, so a bad --out fails in a second, not after ngspice.
void requireWritableDir(const std::string& path);
// The directory part of a path ("" for a bare name); makeDirs of it.
void makeParentDirs(const std::string& path);
bool fileExists(const std::string& path);
// The path made absolute against the working directory (no symlinks resolved):
// what a tool that runs in another directory (OpenSTA in its work folder) needs.
std::string absolutePath(const std::string& path);
// How a report names a file: relative to the working directory (the
// repository, when run by make) when it lies under it; a file under
// `root` otherwise as `shownRoot` + the rest (results/validate/x.csv).
std::string reportPath(const std::string& path, const std::string& root = "", const std::string& shownRoot = "");
std::string formatDouble(double v, int digits = 10);   // %.{digits}g
std::string formatNumber(const char* printfFormat, double v);   // one double, e.g. "%.2f"
std::string trim(const std::string& s);
// Single-quoted for /bin/sh, embedded quotes escaped.
std::string shellQuote(const std::string& s);
// A filled template slot without its last newline (the template has its own).
std::string chop(std::string s);
// "1e-11 2e-11": numbers as a deck's foreach list (formatDouble, 10 digits).
std::string joinNumbers(const std::vector<double>& values);
std::vector<std::string> splitWhitespace(const std::string& s);
std::vector<std::string> split(const std::string& s, char sep);

}  // namespace js
