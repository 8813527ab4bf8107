// The argument loop every joulescale command shares: flags with one value
// each, unknown flags and missing values as FlowError naming the flag and the
// command's usage.
#pragma once
#include <string>

#include "util/Error.h"

namespace js {

class CommandLine {
public:
  // argv[first..argc) are the arguments; errorCode is the command's own.
  CommandLine(int argc, char** argv, int errorCode, std::string usage, int first = 1)
      : argc_(argc), argv_(argv), next_(first), errorCode_(errorCode), usage_(std::move(usage)) {}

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
    if (next_ >= argc_) throw FlowError(errorCode_, "command line", arg_ + " needs a value\n" + usage_);
    return argv_[next_++];
  }
  [[noreturn]] void unknown() const {
    throw FlowError(errorCode_, "command line", "unknown argument '" + arg_ + "'\n" + usage_);
  }
  [[noreturn]] void fail(const std::string& what) const {
    throw FlowError(errorCode_, "command line", what + "\n" + usage_);
  }

private:
  int argc_;
  char** argv_;
  int next_;
  int errorCode_;
  std::string usage_;
  std::string arg_;
};

}  // namespace js
