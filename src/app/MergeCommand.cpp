// joulescale merge: the per-cell Liberty files of a corner as one library.
#include <cstdio>
#include <string>
#include <vector>

#include "app/Command.h"
#include "corner/Corner.h"
#include "corner/LeftOut.h"
#include "liberty/KitLibrary.h"
#include "liberty/LibertyWriter.h"
#include "util/CommandLine.h"
#include "util/Error.h"
#include "util/FileUtil.h"

namespace js {

namespace {

const char* kHelp =
    "usage: joulescale merge --corner FILE --out FILE.lib [--left-out FILE.md] IN.lib...\n"
    "\n"
    "Merges the per-cell libraries of one corner into one library with one\n"
    "header.  Every input must have been written for this corner; the cell list\n"
    "is stated in the library's comment.  A cell that the \"Left out\" table of\n"
    "--left-out (default: the source tree's reports/unmet.md) names at this corner\n"
    "is not merged, and its missing file is no error; an input that still holds a\n"
    "left-out arc is refused (JS-3612).  The last line counts the cells merged and\n"
    "names those left out.\n";

int runMerge(int argc, char** argv) {
  std::string cornerPath, out, leftOutPath = LeftOutList::defaultPath();
  std::vector<std::string> inputs;
  CommandLine cl(argc, argv);
  while (cl.next()) {
    if (cl.is("--corner")) cornerPath = cl.value();
    else if (cl.is("--out")) out = cl.value();
    else if (cl.is("--left-out")) leftOutPath = cl.value();
    else if (!cl.arg().empty() && cl.arg()[0] != '-') inputs.push_back(cl.arg());
    else cl.unknown();
  }
  if (cornerPath.empty() || out.empty()) cl.fail(17, "--corner and --out are required");
  if (inputs.empty()) cl.fail(18, "no input Liberty files");
  try {
    Corner corner = CornerReader::read(cornerPath);
    KitLibrary kit = KitLibrary::forCorner(corner);
    LibertyWriter writer(kit, corner);
    MergedLibrary merged = writer.mergeLibraries(LibertyWriter::libraryName(corner), inputs, LeftOutList::read(leftOutPath));
    const std::string& text = merged.text;
    for (const auto& n : writer.notes()) std::fprintf(stderr, "JS-3614 %s: note: %s\n", corner.name.c_str(), n.c_str());
    // Say which cells a previous library of this name had and this one lacks:
    // a merged library never loses cells silently.
    std::string old;
    if (readFile(out, old)) {
      std::string lost;
      size_t at = 0;
      while ((at = old.find("\n  cell (\"", at)) != std::string::npos) {
        size_t from = at + 10, to = old.find('"', from);
        std::string name = old.substr(from, to - from);
        if (text.find("\n  cell (\"" + name + "\")") == std::string::npos) lost += (lost.empty() ? "" : " ") + name;
        at = to;
      }
      if (!lost.empty())
        std::fprintf(stderr, "JS-1040 %s: note: replaced; the previous library also had %s\n", out.c_str(),
                     lost.c_str());
    }
    makeParentDirs(out);
    writeFileAtomic(out, text);
    // What was merged, not what was asked for; the cells left out by name.
    std::string leftOut;
    for (const auto& cell : merged.leftOut) leftOut += (leftOut.empty() ? "" : ", ") + cell;
    if (!leftOut.empty()) leftOut = " (left out " + std::to_string(merged.leftOut.size()) + ": " + leftOut + ")";
    std::printf("[%s%s] merged %zu %s%s -> %s\n", corner.name.c_str(), corner.rangeNote().c_str(),
                merged.cells.size(), merged.cells.size() == 1 ? "cell" : "cells", leftOut.c_str(), out.c_str());
  } catch (const FlowError&) {
    std::remove(out.c_str());
    throw;
  }
  return 0;
}

const CommandRegistration registration{
    {"merge", "one library per corner from the cells' Liberty files", kHelp, runMerge}};

}  // namespace

}  // namespace js
