// The commands of the joulescale binary, registered as Yosys registers its
// passes: each command's file holds its name, one-line summary, help text
// and entry point together, and registers them with one static object.
#pragma once
#include <string>
#include <vector>

namespace js {

struct Command {
  std::string name;      // characterise
  std::string summary;   // one line for `joulescale --help`
  std::string help;      // usage and options for `joulescale NAME --help`
  // Takes the arguments after the binary name (argv[0] is the command word)
  // and returns the exit code; errors are thrown as FlowError.
  int (*run)(int argc, char** argv) = nullptr;
};

class CommandRegistry {
public:
  static void add(Command command);
  static const Command* find(const std::string& name);
  static const std::vector<Command>& all();   // sorted by name
};

// `static const CommandRegistration reg{{"name", "summary", kHelp, run}};`
struct CommandRegistration {
  explicit CommandRegistration(Command command) { CommandRegistry::add(std::move(command)); }
};

// Runs a command by its word (argv[0]): prints its help for -h/--help, one
// error line for a FlowError; returns the exit code.  What main() and the
// tests both call.
int dispatchCommand(int argc, char** argv);

}  // namespace js
