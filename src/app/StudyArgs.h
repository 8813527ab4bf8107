// Command line of the study commands (device, trip): --out DIR [--cache DIR]
// [--report FILE] [--jobs N].  FlowError 1140 on anything else.
#pragma once
#include <algorithm>
#include <cstdlib>
#include <string>

#include "util/Error.h"

namespace js {

struct StudyArgs {
  std::string outDir, cacheDir = "cache", reportPath;
  unsigned jobs = 2;

  static StudyArgs parse(int argc, char** argv, const std::string& command) {
    const std::string usage = command + " --out DIR [--cache DIR] [--report FILE] [--jobs N]";
    StudyArgs a;
    for (int i = 1; i < argc; ++i) {
      std::string arg = argv[i];
      auto value = [&]() -> std::string {
        if (i + 1 >= argc) throw FlowError(1140, "command line", arg + " needs a value");
        return argv[++i];
      };
      if (arg == "--out") a.outDir = value();
      else if (arg == "--cache") a.cacheDir = value();
      else if (arg == "--report") a.reportPath = value();
      else if (arg == "--jobs") a.jobs = unsigned(std::max(1, std::atoi(value().c_str())));
      else throw FlowError(1140, "command line", "unknown argument '" + arg + "' (" + usage + ")");
    }
    if (a.outDir.empty()) throw FlowError(1140, "command line", command + " needs --out DIR");
    return a;
  }
};

}  // namespace js
