// The argument loop every joulescale command shares: flags with one value
// each; a missing value or an unknown flag is a FlowError naming the flag and
// pointing at the command's help.
#pragma once
#include <string>

#include "util/Error.h"

namespace js {

class CommandLine {
public:
  // argv[0] is the command word; argv[first..argc) are its arguments.
  CommandLine(int argc, char** argv, int first = 1)
      : argc_(argc), argv_(argv), next_(first), command_(argc > 0 ? argv[0] : "joulescale") {}

  // Moves to the next argument; false when there is none.
  bool next() {
    if (next_ >= argc_) return false;
    arg_ = argv_[next_++];
    return true;
  }
  const std::string& arg() const { return arg_; }
  bool is(const char* flag) const { return arg_ == flag; }
  // The value after the current flag.
  std::string value() {
    if (next_ >= argc_) throw FlowError(1, "command line", arg_ + " needs a value" + hint());
    return argv_[next_++];
  }
  [[noreturn]] void unknown() const {
    throw FlowError(2, "command line", "unknown argument '" + arg_ + "'" + hint());
  }
  // A command's own complaint about its arguments, with its own number.
  [[noreturn]] void fail(int code, const std::string& what) const {
    throw FlowError(code, "command line", what + hint());
  }
  std::string hint() const { return " (joulescale " + command_ + " --help)"; }

private:
  int argc_;
  char** argv_;
  int next_;
  std::string command_;
  std::string arg_;
};

}  // namespace js
