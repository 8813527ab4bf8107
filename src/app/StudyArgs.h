// Command line of the study commands (device, trip): --out DIR [--cache DIR]
// [--report FILE] [--jobs N].
#pragma once
#include <algorithm>
#include <cstdlib>
#include <string>

#include "util/CommandLine.h"
#include "util/FileUtil.h"

namespace js {

struct StudyArgs {
  std::string outDir, cacheDir = "cache", reportPath;
  unsigned jobs = 2;

  static StudyArgs parse(int argc, char** argv, const std::string& command) {
    StudyArgs a;
    CommandLine cl(argc, argv);
    while (cl.next()) {
      if (cl.is("--out")) a.outDir = cl.value();
      else if (cl.is("--cache")) a.cacheDir = cl.value();
      else if (cl.is("--report")) a.reportPath = cl.value();
      else if (cl.is("--jobs")) a.jobs = unsigned(std::max(1, std::atoi(cl.value().c_str())));
      else cl.unknown();
    }
    if (a.outDir.empty()) cl.fail(19, command + " needs --out DIR");
    requireWritableDir(a.outDir);
    return a;
  }
};

}  // namespace js
