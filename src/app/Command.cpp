#include "app/Command.h"

#include <algorithm>
#include <cstdio>

#include "util/Error.h"

namespace js {

namespace {
std::vector<Command>& registry() {
  static std::vector<Command> commands;
  return commands;
}
}  // namespace

void CommandRegistry::add(Command command) {
  auto& r = registry();
  r.push_back(std::move(command));
  std::sort(r.begin(), r.end(), [](const Command& a, const Command& b) { return a.name < b.name; });
}

const Command* CommandRegistry::find(const std::string& name) {
  for (const auto& c : registry())
    if (c.name == name) return &c;
  return nullptr;
}

const std::vector<Command>& CommandRegistry::all() { return registry(); }

int dispatchCommand(int argc, char** argv) {
  const Command* command = CommandRegistry::find(argv[0]);
  if (!command) {
    std::fprintf(stderr, "JS-3 command line: unknown command '%s' (joulescale --help lists them)\n", argv[0]);
    return 2;
  }
  for (int i = 1; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "-h" || a == "--help") {
      std::printf("%s", command->help.c_str());
      return 0;
    }
  }
  try {
    return command->run(argc, argv);
  } catch (const FlowError& e) {
    std::fprintf(stderr, "%s\n", e.line().c_str());
    return e.code() < 100 ? 2 : 1;   // JS-1..99: the command line itself
  }
}

}  // namespace js
