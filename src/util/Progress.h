// Progress lines of a long run, on stderr: "[label] what (elapsed s)".
// Quiet with -q.  One object per command run, passed to what runs long.
#pragma once
#include <chrono>
#include <cstdio>
#include <string>

namespace js {

class Progress {
public:
  explicit Progress(std::string label = "", bool quiet = false)
      : label_(std::move(label)), quiet_(quiet), start_(std::chrono::steady_clock::now()) {}
  void say(const std::string& what) const {
    if (quiet_) return;
    std::fprintf(stderr, "[%s] %s (%.1f s)\n", label_.c_str(), what.c_str(), elapsed());
  }
  double elapsed() const {
    return std::chrono::duration<double>(std::chrono::steady_clock::now() - start_).count();
  }
  bool quiet() const { return quiet_; }
  const std::string& label() const { return label_; }

private:
  std::string label_;
  bool quiet_;
  std::chrono::steady_clock::time_point start_;
};

}  // namespace js
