// joulescale: characterise sky130 lpflow cells with ngspice.  Each command
// lives in its own file (src/app/*Command.cpp) and registers itself.
#include <cstdio>
#include <cstring>
#include <string>

#include "app/Command.h"

namespace {

void listCommands(FILE* out) {
  std::fprintf(out, "usage: joulescale COMMAND [options]   (joulescale COMMAND --help for its options)\n\n");
  for (const auto& c : js::CommandRegistry::all()) std::fprintf(out, "  %-14s %s\n", c.name.c_str(), c.summary.c_str());
  std::fprintf(out, "\nCell NAMEs are kit names with or without the sky130_fd_sc_hd__ prefix.\n"
                    "PDK_ROOT (default /opt/pdk) must hold sky130A.\n");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    listCommands(stderr);
    return 2;
  }
  if (!std::strcmp(argv[1], "-h") || !std::strcmp(argv[1], "--help") || !std::strcmp(argv[1], "help")) {
    listCommands(stdout);
    return 0;
  }
  return js::dispatchCommand(argc - 1, argv + 1);
}
