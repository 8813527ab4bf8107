// One error type for the whole flow: a number, a place (file:line, cell,
// arc...) and a message.  The app prints it as one line and exits non-zero.
#pragma once
#include <stdexcept>
#include <string>

namespace js {

class FlowError : public std::runtime_error {
public:
  FlowError(int code, std::string where, const std::string& what)
      : std::runtime_error(what), code_(code), where_(std::move(where)) {}
  int code() const { return code_; }
  const std::string& where() const { return where_; }
  // "JS-<code> <where>: <what>"
  std::string line() const {
    return "JS-" + std::to_string(code_) + " " + where_ + ": " + what();
  }

private:
  int code_;
  std::string where_;
};

}  // namespace js
